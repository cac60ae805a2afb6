"""Transistor lane: PRBS7 through the board channel into the whole receive slice."""
import argparse
import json
import os
import pathlib
import sys

import numpy as np

from mekar import measure, prbs, spice
from mekar.timing import (BIT_RATE, CLOCK_PERIOD, CLOCK_RAMP, CLOCK_SWING, DATA_START, PHASE_CLOCKS, SLICERS, TX_CM,
                          TX_RAMP, TX_SWING, UI, WORD_PERIOD)

ROOT = spice.ROOT


class LaneError(RuntimeError):
    pass


# codes

def bits(value, width):
    """Two's complement bits of value, LSB first; fails outside the range."""
    low, high = -(1 << (width - 1)), (1 << (width - 1)) - 1
    if not low <= value <= high:
        raise LaneError(f"code {value} is outside {width}-bit two's complement")
    return [(value >> index) & 1 for index in range(width)]


def tap_bits(weight):
    """Sign and magnitude of a tap weight: six magnitude bits, then the sign bit."""
    if not -63 <= weight <= 63:
        raise LaneError(f"tap weight {weight} is outside -63..63")
    magnitude = abs(weight)
    return [(magnitude >> index) & 1 for index in range(6)] + [int(weight < 0)]


TAP_KEYS = ("tap_m1", "tap_0", "tap_p1")


def check_codes(codes):
    """The logic's codes at lock: tap weights, spacing, h1, dlev and the six thresholds as sent."""
    missing = [key for key in TAP_KEYS + ("spacing", "h1", "dlev", "thr") if key not in codes]
    if missing:
        raise LaneError(f"codes lack {missing}")
    for key in TAP_KEYS:
        tap_bits(int(codes[key]))
    if not 0 <= int(codes["spacing"]) <= 15:
        raise LaneError(f"spacing code {codes['spacing']} is outside 0..15")
    if len(codes["thr"]) != len(SLICERS):
        raise LaneError(f"{len(codes['thr'])} thresholds for {len(SLICERS)} slicers")
    for value in codes["thr"]:
        bits(int(value), 8)
    return codes


# stimulus

def tx_wave(sequence, start=DATA_START, swing=TX_SWING):
    """Differential PWL points of an NRZ stream that starts at 0 V differential."""
    points = [(0.0, 0.0), (start, 0.0)]
    level = 0.0
    for index, bit in enumerate(sequence):
        edge = start + index * UI
        target = swing / 2 if bit else -swing / 2
        if target != level:
            points.append((edge + TX_RAMP, target))
            level = target
        points.append((edge + UI, level))
    return points


def pwl(points, centre, sign):
    body = " ".join(f"{time:.6e} {centre + sign * value / 2:.6f}" for time, value in points)
    return f"PWL({body})"


def code_sources(prefix_bits):
    """Static code bits, each from a source through 1 kohm as a register's output would be."""
    lines = []
    for net, value in prefix_bits:
        lines.append(f"v{net} {net}_src 0 {{{value}*vdd}}")
        lines.append(f"r{net} {net}_src {net} 1k")
    return lines


def code_nets(codes):
    check_codes(codes)
    nets = []
    taps = [("cm", codes["tap_m1"]), ("c0", codes["tap_0"]), ("cp", codes["tap_p1"])]
    for prefix, weight in taps:
        values = tap_bits(int(weight))
        nets += [(f"{prefix}{index}", values[index]) for index in range(6)]
        nets.append((f"{prefix}_neg", values[6]))
    nets += [(f"sp{index}", (int(codes["spacing"]) >> index) & 1) for index in range(4)]
    for name, value in zip(SLICERS, codes["thr"]):
        nets += [(f"t_{name}{index}", bit) for index, bit in enumerate(bits(int(value), 8))]
    return nets


def slice_instance(nets):
    order = ["pad_p", "pad_n", "ck_p", "ck_n", "rst", "cal", "sp0", "sp1", "sp2", "sp3"]
    order += [f"{prefix}{index}" for prefix in ("cm", "c0", "cp") for index in list(range(6)) + ["_neg"]]
    order += [f"t_{name}{index}" for name in SLICERS for index in range(8)]
    order += [f"dout{index}" for index in range(8)] + ["eout0", "eout1", "clk_word", "vdd", "0"]
    known = {net for net, _ in nets} | {"pad_p", "pad_n", "ck_p", "ck_n", "rst", "cal", "vdd", "0", "clk_word",
                                        "eout0", "eout1"} | {f"dout{index}" for index in range(8)}
    missing = [net for net in order if net not in known]
    if missing:
        raise LaneError(f"slice ports without a driver: {missing}")
    lines, row = [], "xslice"
    for net in order:
        if len(row) > 90:
            lines.append(row)
            row = "+"
        row += " " + net
    lines.append(row + " mekar_slice")
    return lines


def clock_sources(delay):
    """1 GHz differential clock, rising crossing of ck_p at delay + n ns, through 50 ohm legs."""
    # open-circuit legs, so CLOCK_SWING lands differentially on the 100 ohm termination
    low, high = 0.85 - CLOCK_SWING / 2, 0.85 + CLOCK_SWING / 2
    width = CLOCK_PERIOD / 2 - CLOCK_RAMP
    # the first ramp starts at or after zero, so the operating point sees a settled clock
    start = (delay - CLOCK_RAMP / 2) % CLOCK_PERIOD
    return [
        f"vckp ckp_src 0 PULSE({low} {high} {start:.6e} {CLOCK_RAMP} {CLOCK_RAMP} {width:.6e} {CLOCK_PERIOD})",
        f"vckn ckn_src 0 PULSE({high} {low} {start:.6e} {CLOCK_RAMP} {CLOCK_RAMP} {width:.6e} {CLOCK_PERIOD})",
        "rckp ckp_src ck_p 50",
        "rckn ckn_src ck_n 50",
    ]


def op_hints(latches, vdd):
    """Aids for the operating point of a deck full of latches.

    At time zero half of the slicers evaluate a zero input, so their latches
    sit at a metastable point unless a nodeset picks a state; the trim
    capacitors' switch nodes float at DC, so every node also gets 1 Tohm to
    ground.
    """
    states = " ".join(f"v({prefix}q_{name})=0 v({prefix}qb_{name})={vdd}" for prefix, name in latches)
    return [f".nodeset {states}", ".option rshunt=1e12"]


def taps_hints(taps, summing, negative=(False, False, False)):
    """Operating-point hints for an ffe_taps block: summing nets, common-mode loop and sign inverters.

    Without them (and the line's in ffe_hints) the first Newton step meets a
    singular rppd node, and every operating point of the extracted tap cells
    falls back on gmin stepping, about 9 s against 1.5 s at typical. Each
    tap's sign inverter starts at its output for the sign bit given (pre,
    main, post); its output is xt0.pos in the schematic and xt0_pos in the
    extraction, and ngspice ignores, with a warning, the name that is absent.
    """
    hints = [f".nodeset v({summing[0]})=0.85 v({summing[1]})=0.85",
             f".nodeset v({taps}pg)=0.33 v({taps}o1)=0.7 v({taps}od)=0.7 v({taps}ct)=0.22 v({taps}vamp)=0.44",
             f".nodeset v({taps}cms)=0.85 v({taps}ref)=0.85 v({taps}line)=0.38"]
    for separator in ("_", "."):
        levels = [f"v({taps}xt{tap}{separator}pos)={0 if sign else 1.2}" for tap, sign in zip("m0p", negative)]
        hints.append(".nodeset " + " ".join(levels))
    return hints


# With the hints the FFE alone took 42 to 92 Newton iterations to its operating point in the ffe bench, and
# 121 in the fit before the sign inverters had theirs, near ngspice's default limit of 100, past which it
# falls back on gmin stepping. Decks of the FFE alone allow 500. The whole slice needs gmin stepping
# whatever the limit, so the lane keeps the default.
FFE_ITERATIONS = ".option itl1=500"


def ffe_hints(instance, summing=("sum_p", "sum_n"), negative=(False, False, False)):
    """Operating-point hints for an ffe instance; summing are the nets on its summing ports."""
    line = " ".join(f"v({instance}{node}_{side})=1.0" for node in ("xm", "x0", "xp") for side in "pn")
    return [*taps_hints(f"{instance}xtaps.", summing, negative), f".nodeset {line}"]


def code_signs(codes):
    """Sign bits of the pre, main and post weights, as the tap cells see them."""
    return tuple(int(codes[key]) < 0 for key in ("tap_m1", "tap_0", "tap_p1"))


# clock to sampling latency

LATENCY_LEVEL = 0.02
# The first cycles are left out: at the slow corner the clock buffer's bias is still settling.
LATENCY_CYCLES = range(4, 10)


def step_pulses(offsets, phase_delay, sign):
    """One leg of a +-20 mV input that steps up at each cycle's edge plus its offset."""
    low, high = 0.85 - sign * LATENCY_LEVEL / 2, 0.85 + sign * LATENCY_LEVEL / 2
    edge = 20e-12
    points = [(0.0, low)]
    for cycle, offset in zip(LATENCY_CYCLES, offsets):
        rise = cycle * CLOCK_PERIOD + phase_delay + offset
        fall = cycle * CLOCK_PERIOD + phase_delay + 0.75 * CLOCK_PERIOD
        if not points[-1][0] < rise < fall - edge:
            raise LaneError(f"latency offset {offset * 1e12:.0f} ps does not fit in a cycle")
        points += [(rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]
    return "PWL(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


def latency_deck(context, offsets):
    """Six slicers on the lane's clock buffer, each fed a 40 mV step once a cycle.

    offsets[phase][slicer][cycle] is the step's time after that phase's clock edge.
    The clock buffer carries the lane's load: three slicers per phase and the
    selection latches; the demux's clock load is its measured 18 fF a clock.
    """
    zero_bits = " ".join(["zero"] * 8)
    lines = [f"clock latency at {context['corner']}", *context["prelude"], "vdd vdd 0 {vdd}",
             "xbias vcm nbias pbias vdd 0 bias", *clock_sources(0.0),
             "xclk ck_p ck_n clk clkb vcm vdd 0 clk_buf",
             "cw_demux_clk clk 0 18f", "cw_demux_clkb clkb 0 18f",
             *code_sources([("zero", 0)])]
    for phase, delay in (("even", 0.0), ("odd", CLOCK_PERIOD / 2)):
        for index, row in enumerate(offsets[phase]):
            name = f"{phase}{index}"
            lines += [f"vp_{name} p_{name}_src 0 {step_pulses(row, delay, 1)}",
                      f"vn_{name} n_{name}_src 0 {step_pulses(row, delay, -1)}",
                      f"rp_{name} p_{name}_src p_{name} 200", f"rn_{name} n_{name}_src n_{name} 200",
                      f"x{name} p_{name} n_{name} {PHASE_CLOCKS[phase]} q_{name} qb_{name} {zero_bits} "
                      "nbias vdd 0 slicer"]
    latches = [("", f"{phase}{index}") for phase in offsets for index in range(len(offsets[phase]))]
    lines += ["xsel q_even0 q_even1 q_odd0 q_odd1 clk clkb de do vdd 0 dfe_select",
              *op_hints(latches, context["vdd"])]
    stop = (max(LATENCY_CYCLES) + 1.6) * CLOCK_PERIOD
    lines += [".control", f"tran 2p {stop:.6e} 0 20p"]
    for phase, delay in (("even", 0.0), ("odd", CLOCK_PERIOD / 2)):
        for index in range(len(offsets[phase])):
            for cycle in LATENCY_CYCLES:
                at = cycle * CLOCK_PERIOD + delay + 0.95 * CLOCK_PERIOD
                lines += [f"meas tran d_{phase}{index}_{cycle} find v(q_{phase}{index}) at={at:.6e}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def flip_point(decisions):
    """Midpoint between the last offset that gave 1 and the first that gave 0."""
    ordered = sorted(decisions)
    values = [value for _, value in ordered]
    if not values or values[0] != 1 or values[-1] != 0:
        raise LaneError("a step well before the sampling instant must give 1 and one well after it 0")
    first_zero = values.index(0)
    if any(values[first_zero:]):
        raise LaneError(f"decisions against step time are not monotonic: {values}")
    return (ordered[first_zero - 1][0] + ordered[first_zero][0]) / 2


def clock_latency(context, slicers=3):
    """Delay from each phase's clock crossing to the instant its slicers sample, in two passes."""
    folder = context["folder"] / "latency"
    count = slicers * len(LATENCY_CYCLES)
    grids = {phase: np.linspace(-150e-12, 700e-12, count) for phase in PHASE_CLOCKS}
    found = {}
    for attempt in ("coarse", "fine"):
        offsets = {phase: grids[phase].reshape(slicers, -1) for phase in PHASE_CLOCKS}
        log = spice.run(latency_deck(context, offsets), folder, name=attempt)
        values = spice.figures(log)
        for phase in PHASE_CLOCKS:
            decisions = []
            for index in range(slicers):
                for cycle_index, cycle in enumerate(LATENCY_CYCLES):
                    key = f"d_{phase}{index}_{cycle}"
                    if key not in values:
                        raise LaneError(f"latency run printed no {key}")
                    decisions.append((offsets[phase][index, cycle_index], int(values[key] > context["vdd"] / 2)))
            found[phase] = flip_point(decisions)
            step = grids[phase][1] - grids[phase][0]
            grids[phase] = np.linspace(found[phase] - step, found[phase] + step, count)
    return found


# the lane

def lane_deck(context, codes, sequence, clock_delay, reset_time, stop):
    nets = code_nets(codes)
    points = tx_wave(sequence)
    lines = [f"MEKAR lane at {context['corner']}", *context["prelude"],
             f".include {context['channel']}",
             "vdd vdd 0 {vdd}",
             *code_sources(nets + [("cal", 0)]),
             f"vtxp txp_src 0 {pwl(points, TX_CM, 2)}",
             f"vtxn txn_src 0 {pwl(points, TX_CM, -2)}",
             "rtxp txp_src tx_p 50", "rtxn txn_src tx_n 50",
             "xchannel tx_p tx_n pad_p pad_n channel_16db",
             *clock_sources(clock_delay),
             f"vrst rst_src 0 PWL(0 {{vdd}} {reset_time:.6e} {{vdd}} {reset_time + 50e-12:.6e} 0)",
             "rrst rst_src rst 100",
             *slice_instance(nets + [("rst", 0), ("cal", 0)]),
             *op_hints([("xslice.", name) for name in SLICERS], context["vdd"]),
             *ffe_hints("xslice.xffe.", ("xslice.sum_p", "xslice.sum_n"), code_signs(codes)),
             # Trapezoidal integration stalled on the pads' ESD diodes at the fast corner, so the lane uses Gear.
             ".option method=gear", ".control",
             f"tran 5p {stop:.6e} 0 25p",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata lane.txt v(xslice.sum_p) v(xslice.sum_n) v(clk_word) "
             + " ".join(f"v(dout{index})" for index in range(8)) + " i(vdd) v(ck_p) v(ck_n)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LaneError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise LaneError(f"{path} is empty")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise LaneError(f"{path} has a garbled line: {error}") from error
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise LaneError(f"{path} has {data.shape} values for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def rising_crossings(t, v, level):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def decode_words(waves, vdd, after):
    """Bits of every word captured on clk_word rising after a time, dout0 first."""
    edges = rising_crossings(waves["time"], waves["v(clk_word)"], vdd / 2)
    edges = edges[edges > after]
    if len(edges) < 2:
        raise LaneError("clk_word has too few rising edges; the demux divider did not run")
    stream = []
    for edge in edges:
        for index in range(8):
            level = np.interp(edge, waves["time"], waves[f"v(dout{index})"])
            if abs(level - vdd / 2) < 0.25 * vdd:
                raise LaneError(f"dout{index} at {edge * 1e9:.3f} ns is {level:.3f} V, not a logic level")
            stream.append(int(level > vdd / 2))
    return stream, edges


def sent_index(offset, edge, centre, period=127, pipeline=12):
    """Index in the sent sequence of dout0 of the word captured at edge.

    The alignment gives it modulo the PRBS period; the capture time, less a
    demux pipeline of about twelve bits, picks the period.
    """
    estimate = (edge - DATA_START - centre) / UI - pipeline
    return offset + period * int(round((estimate - offset) / period))


def sample_instants(first, stop, skew):
    """Sampling instant of every bit from first to stop; odd bits come skew later (the odd clock path)."""
    instants = np.arange(first, stop, UI)
    instants[1::2] += skew
    return instants


def lane_cursors(samples, symbols, before=2, after=10):
    """Cursors of the summing node at the sampling instants by least squares on the symbols sent.

    symbols[k] is +-1 for the bit sampled in samples[k]; cursor j multiplies
    symbols[k - j], from -before to after, with a constant. Returns the main
    cursor (j = 0) and h1 (j = 1).
    """
    samples = measure.as_array(samples, "samples")
    symbols = measure.as_array(symbols, "symbols")
    measure.same_length(("samples", samples), ("symbols", symbols))
    if not np.all(np.abs(symbols) == 1):
        raise LaneError("symbols must be +1 or -1")
    rows = np.arange(after, len(samples) - before)
    columns = [symbols[rows - j] for j in range(-before, after + 1)] + [np.ones(len(rows))]
    design = np.stack(columns, axis=1)
    if design.shape[0] < 3 * design.shape[1]:
        raise LaneError(f"{len(rows)} samples are too few to fit {design.shape[1]} cursors")
    solution, *_ = np.linalg.lstsq(design, samples[rows], rcond=None)
    return {"main": float(solution[before]), "h1": float(solution[before + 1])}


def run(context, codes, centre, lsb, latencies=None, reset_shift=0, words=None):
    """The transistor lane on the logic's codes, sampled at the model's instant centre (s after a bit starts)."""
    corner = context["corner"]
    vdd = context["vdd"]
    latencies = latencies or clock_latency(context)
    latency = latencies["even"]
    skew = latencies["odd"] - latencies["even"]
    # even clock edge lands on the centre of a data bit, less the clock-to-sample latency
    target = DATA_START + centre - latency
    clock_delay = target % CLOCK_PERIOD
    reset_time = 8e-9 + clock_delay + CLOCK_PERIOD / 2 + reset_shift * CLOCK_PERIOD
    words = words or context["words"]
    settle = DATA_START + centre + 8 * UI
    stop = settle + (words + 3) * WORD_PERIOD
    sequence = prbs.prbs7(int(np.ceil((stop - DATA_START) / UI)) + 4)
    spice.run(lane_deck(context, codes, sequence, clock_delay, reset_time, stop), context["folder"], name="lane")
    waves = read_columns(context["folder"] / "lane.txt")
    t = waves["time"]

    # bits out, aligned against the sequence sent
    stream, edges = decode_words(waves, vdd, settle + 2 * WORD_PERIOD)
    count = prbs.align_and_count(stream, prbs.prbs7(127), min_bits=127)
    first_bit = sent_index(count.offset, edges[0], centre)

    # summing node at each bit's own phase's instant; bit 0 is an even bit
    samples_at = sample_instants(DATA_START + centre, stop - UI, skew)
    index = np.arange(len(samples_at))
    keep = (samples_at > settle) & (index >= 1) & (index < len(sequence))
    differential = waves["v(xslice.sum_p)"] - waves["v(xslice.sum_n)"]
    samples = measure.sample_waveform(t, differential, samples_at[keep])
    truth = np.array(sequence)[index[keep]]
    h1_volts = int(codes["h1"]) * lsb
    eye = measure.inner_eye(samples, truth, h1_volts)
    cursors = lane_cursors(samples, 2.0 * truth - 1)

    # summing node around the compared bits, for the eye plot
    first_sample = float(samples_at[keep][0])
    write_eye(context["folder"] / "eye.csv", t, differential, first_sample - UI, stop - UI)

    # energy over the compared words
    energy = measure.energy_per_bit(t, waves["i(vdd)"], vdd, edges[0], edges[-1], BIT_RATE)

    # summing node before data arrives
    before = (t > 4e-9) & (t < DATA_START + centre - 2 * UI)
    if not before.any():
        raise LaneError("no time before data to measure the summing node's level")
    offset_mv = 1e3 * abs(np.mean(differential[before]))

    return {
        "errors": count.errors, "bits": count.bits, "inner_eye_mv": eye * 1e3, "energy_pj_per_bit": energy,
        "sum_offset_mv": offset_mv, "clock_latency_ps": latency * 1e12,
        "clock_latency_odd_ps": latencies["odd"] * 1e12, "clock_delay_ps": clock_delay * 1e12,
        "reset_ns": reset_time * 1e9, "dout0_even": int(first_bit % 2 == 0),
        "lane_main_mv": cursors["main"] * 1e3, "lane_h1_mv": cursors["h1"] * 1e3,
    }, {"corner": corner, "first_sample_s": first_sample, "stop_s": stop,
        "h1_mv": h1_volts * 1e3, "stream": stream, "skew_s": skew}


# provenance and the eye record

EYE_STEP = 5e-12


def cell_sources(text, cells):
    """Extracted or schematic, for each of the cells that the netlist defines.

    The sign-off tool writes a comment line ahead of an extracted cell
    ("* ffe_taps, extracted by the project"); a cell without one is taken
    from its schematic.
    """
    defined = {line.split()[1].lower() for line in text.splitlines()
               if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    present = [cell for cell in cells if cell in defined]
    if not present:
        raise LaneError(f"the netlist defines none of {list(cells)}")
    marked = {line[1:].split(",")[0].strip().lower() for line in text.splitlines()
              if line.startswith("*") and ", extracted" in line}
    return {cell: "extracted" if cell in marked else "schematic" for cell in present}


def write_eye(path, t, differential, start, stop, step=EYE_STEP):
    """The summing node, differential in mV, on an even grid from start to stop."""
    if not t[0] <= start < stop <= t[-1]:
        raise LaneError(f"eye record {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    grid = start + step * np.arange(int(round((stop - start) / step)))
    values = np.interp(grid, t, differential) * 1e3
    lines = ["time_ps,sum_mv"] + [f"{time * 1e12:.1f},{value:.3f}" for time, value in zip(grid, values)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def percent_error(model, reference, name):
    """|model - reference| over |reference|, in per cent."""
    if not np.isfinite(model) or not np.isfinite(reference):
        raise LaneError(f"{name}: no finite value to compare")
    if reference == 0:
        raise LaneError(f"{name}: the transistor figure is zero")
    return float(100 * abs(model - reference) / abs(reference))


def context_for(corner, folder, words):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if header and cells:
        prelude = [f".include {header}", f".include {cells}"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        (folder / "header.spice").write_text(spice.header(corner))
        (folder / "cells.spice").write_text(spice.netlist())
        prelude = [f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}"]
        vdd = spice.corner(corner)["vdd"]
    prelude += [f".include {ROOT / 'spice' / 'ffe.sp'}", f".include {ROOT / 'spice' / 'slice.sp'}"]
    spice.spiceinit(folder)
    channel = ROOT / "channel" / "channel_16db.sp"
    netlist = pathlib.Path(cells) if header and cells else folder / "cells.spice"
    sources = cell_sources(netlist.read_text(), spice.CELLS)
    return {"corner": corner, "folder": folder, "prelude": prelude, "vdd": vdd, "words": words,
            "channel": channel, "netlist": str(netlist), "cells": sources}


def describe(path):
    """Which netlist a finished lane run simulated, from its figures.json."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LaneError(f"no {path}; the lane run did not finish")
    try:
        record = json.loads(path.read_text())
        cells = record["cells"]
        extracted = [cell for cell, source in cells.items() if source == "extracted"]
        schematic = [cell for cell, source in cells.items() if source == "schematic"]
        return (f"lane at {record['corner']} on {record['netlist']}: "
                f"extracted {', '.join(extracted) or 'none'}; schematic {', '.join(schematic) or 'none'}")
    except (json.JSONDecodeError, KeyError, AttributeError, TypeError) as error:
        raise LaneError(f"{path} is not a lane record: {error!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--describe", metavar="FIGURES_JSON", help="say which netlist a finished run simulated")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--words", type=int, default=18)
    parser.add_argument("--reset-shift", type=int, default=0,
                        help="release the divider reset this many clock periods later than usual")
    parser.add_argument("--trained", help="trained.json of an earlier run at this corner, in place of training")
    parser.add_argument("--trained-at", help="corner at which --trained was trained, if not this one")
    args = parser.parse_args(argv)
    if args.describe:
        print(describe(args.describe))
        return 0
    if args.trained_at and not args.trained:
        raise LaneError("--trained-at needs --trained")
    folder = pathlib.Path(args.folder or ROOT / "build" / "lane" / args.corner)
    context = context_for(args.corner, folder, args.words)

    from mekar import train
    trained_at = args.trained_at or args.corner
    model = train.load(args.trained, trained_at) if args.trained else train.bring_up(context, ["16db"])
    crossed = trained_at != args.corner

    # Codes from another corner keep their eye centre in the UI, but the clock-to-sample
    # latency is measured here, because it moves by up to 80 ps between corners.
    if crossed:
        print(f"codes and sampling point trained at {trained_at}, run at {args.corner}; "
              f"clock latency measured at {args.corner}")
    result, extra = run(context, model["codes"], model["sample_s"], model["lsb_v"],
                        latencies=None if crossed else model["latencies"], reset_shift=args.reset_shift)

    # model against transistors
    # The model's figures belong to the corner it was trained at, so no agreement is printed across corners.
    if crossed:
        print(f"no model agreement: the model figures are from {trained_at}")
    else:
        figures = model["figures"]
        result["eye_error_pct"] = percent_error(figures["inner_eye_mv"], result["inner_eye_mv"], "inner eye")
        result["main_error_pct"] = percent_error(figures["main_mv"], result["lane_main_mv"], "main cursor")
        result["h1_error_pct"] = percent_error(figures["h1_mv"], result["lane_h1_mv"], "h1")
        result["model_eye_mv"] = figures["inner_eye_mv"]

    # the AMI library on this run's own fit and codes
    ami_failure = None
    if crossed or args.trained:
        print("no AMI agreement: the codes and the receiver data come from an earlier run")
    else:
        from mekar import ami
        try:
            library = ami.build(folder / "ami")
            found, message = ami.run(library, folder / "params_16db.txt", model["codes"])
            print(message)
            result.update(found)
            result["ami_eye_error_pct"] = percent_error(found["ami_eye_mv"], result["inner_eye_mv"], "AMI eye")
        except ami.AmiError as error:
            ami_failure = error

    record = {key: float(value) for key, value in result.items()}
    record.update(extra)
    record["trained_at"] = trained_at
    record.update({"channel": context["channel"].stem, "netlist": context["netlist"], "cells": context["cells"],
                   "extracted": sorted(cell for cell, source in context["cells"].items() if source == "extracted")})
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    for key, value in result.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    if ami_failure:
        raise LaneError(f"AMI library: {ami_failure}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, spice.SpiceError, ValueError, RuntimeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
