"""Deck text that the lane, the fit and the front-end benches share, and the context they are built in."""
import os
import pathlib
import re

import numpy as np

from mekar import spice
from mekar.timing import CLOCK_PERIOD, CLOCK_RAMP, CLOCK_SWING, DATA_START, SLICERS, TX_CM, TX_RAMP, TX_SWING, UI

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
AMP_PHASES = ("e", "o")
AMP_BITS = 5


def amp_bits(code):
    """Sign and magnitude of an amplifier's offset code: five magnitude bits, then the sign bit."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise LaneError(f"amplifier offset code {code!r} is not an integer")
    limit = (1 << AMP_BITS) - 1
    if not -limit <= code <= limit:
        raise LaneError(f"amplifier offset code {code} is outside -{limit}..{limit}")
    magnitude = abs(int(code))
    return [(magnitude >> index) & 1 for index in range(AMP_BITS)] + [int(code < 0)]


def check_codes(codes):
    """The logic's codes at lock: tap weights, spacing, h1, dlev, the six thresholds as sent and the
    amplifiers' offset codes (even, odd)."""
    missing = [key for key in TAP_KEYS + ("spacing", "h1", "dlev", "thr", "amp_trim") if key not in codes]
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
    if not isinstance(codes["amp_trim"], (list, tuple)) or len(codes["amp_trim"]) != len(AMP_PHASES):
        raise LaneError(f"amp_trim {codes['amp_trim']!r} is not one code for each of {len(AMP_PHASES)} amplifiers")
    for value in codes["amp_trim"]:
        amp_bits(value)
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
    for phase, value in zip(AMP_PHASES, codes["amp_trim"]):
        nets += list(zip(amp_nets(phase), amp_bits(value)))
    return nets


def amp_nets(phase):
    """Code nets of one phase's amplifier at the slice's pins, LSB first, then the sign."""
    return [f"amp_{phase}{index}" for index in range(AMP_BITS)] + [f"amp_{phase}_neg"]


def slice_instance(nets):
    order = ["pad_p", "pad_n", "ck_p", "ck_n", "rst", "cal", "sp0", "sp1", "sp2", "sp3"]
    order += [f"{prefix}{index}" for prefix in ("cm", "c0", "cp") for index in list(range(6)) + ["_neg"]]
    order += [f"t_{name}{index}" for name in SLICERS for index in range(8)]
    order += [net for phase in AMP_PHASES for net in amp_nets(phase)]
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
    """Operating-point hints for an ffe_taps block: summing nets, common-mode loops and sign inverters.

    Without them (and the line's in ffe_hints) the first Newton step meets a
    singular rppd node, and every operating point of the extracted tap cells
    falls back on gmin stepping, about 9 s against 1.5 s at typical. Each
    tap's sign inverter starts at its output for the sign bit given (pre,
    main, post); its output is xt0.pos in the schematic and xt0_pos in the
    extraction, and ngspice ignores, with a warning, the name that is absent.
    """
    hints = [f".nodeset v({summing[0]})=0.85 v({summing[1]})=0.85",
             f".nodeset v({taps}pg)=0.33 v({taps}o1)=0.7 v({taps}od)=0.7 v({taps}ct)=0.22 v({taps}vamp)=0.44",
             f".nodeset v({taps}cms)=0.85 v({taps}ref)=0.85 v({taps}line)=0.38",
             f".nodeset v({taps}ref2)=0.85 v({taps}ko)=1.1 v({taps}n3)=0"]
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


# front end

def ffe_instance(negative=(False, False, False)):
    ports = ["pad_p", "pad_n", "sum_p", "sum_n", "cal", "sp0", "sp1", "sp2", "sp3"]
    ports += [f"{prefix}{index}" for prefix in ("cm", "c0", "cp") for index in list(range(6)) + ["_neg"]]
    ports += ["vcm", "nbias", "pbias", "vdd", "0"]
    return ["xffe " + " ".join(ports[:21]), "+ " + " ".join(ports[21:]) + " ffe",
            *ffe_hints("xffe.", negative=negative)]


# each phase's amplifier and slicer input nets, as in spice/slice.sp
PHASE_NETS = {"even": ("e", "se_p", "se_n", "clk"), "odd": ("o", "so_p", "so_n", "clkb")}
SLICE_WIRE_F = 5e-15


def amp_instance(name, inputs, outputs, codes):
    """An amplifier wired as in spice/slice.sp, crossed at both ports, between the nets (plus, minus) of
    its input and of its output."""
    return (f"{name} {inputs[1]} {inputs[0]} {outputs[1]} {outputs[0]} {' '.join(codes)} "
            "nbias pbias vdd 0 slicer_amp")


# An amplifier's internal nodes at typical. Without them the operating point of the FFE with both amplifiers
# fell back on gmin stepping, 23 s of CPU against 5 s with them at typical on the extracted tap cells.
AMP_NODES = {"top": 1.11, "gate": 0.645, "tail": 0.26, "line": 0.38, "od": 0.52, "ct": 0.22, "cms": 0.856,
             "ref": 0.847, "vx": 0.635}
AMP_OUTPUT_CM = 0.856


def amp_hints(instances):
    """Operating-point hints for amplifiers, each (instance path with its trailing dot, output nets)."""
    hints = []
    for prefix, outputs in instances:
        hints.append(".nodeset " + " ".join(f"v({prefix}{node})={value}" for node, value in AMP_NODES.items()))
        hints.append(".nodeset " + " ".join(f"v({net})={AMP_OUTPUT_CM}" for net in outputs))
    return hints


def amp_stage(context, slicer_f=None):
    """Both amplifiers on the summing node, each with its three slicers, as in the slice.

    The amplifiers' codes come from the amp_* nets of the deck's code sources. With slicer_f given,
    each slicer input is that capacitance a side; else the real slicers, both clocks held low so every
    slicer sits in precharge, and their thresholds from the t_* nets.
    """
    if not context["slicer_amp"]:
        raise LaneError(f"the netlist {context.get('netlist')} has no slicer_amp")
    lines = [] if slicer_f is not None else ["vclk clk 0 0", "vclkb clkb 0 0"]
    if slicer_f is None and not context["slicer"]:
        raise LaneError(f"the netlist {context.get('netlist')} has no slicer, and no stand-in was given")
    for phase, (letter, plus, minus, clock) in PHASE_NETS.items():
        lines += [amp_instance(f"xamp_{letter}", ("sum_p", "sum_n"), (plus, minus), amp_nets(letter)),
                  *amp_hints([(f"xamp_{letter}.", (plus, minus))]),
                  f"cw_{plus} {plus} 0 {SLICE_WIRE_F:.4g}", f"cw_{minus} {minus} 0 {SLICE_WIRE_F:.4g}"]
        if slicer_f is not None:
            load = 3 * slicer_f
            lines += [f"cslicers_{plus} {plus} 0 {load:.4g}", f"cslicers_{minus} {minus} 0 {load:.4g}"]
            continue
        for name in SLICERS:
            if name[0] != letter:
                continue
            thresholds = " ".join(f"t_{name}{index}" for index in range(8))
            lines.append(f"xs_{name} {plus} {minus} {clock} q_{name} qb_{name} {thresholds} nbias vdd 0 slicer")
    return lines


# the lane deck

# each phase's slicer inputs, the outputs of its amplifier
SLICER_INPUTS = {"even": ("xslice.se_p", "xslice.se_n"), "odd": ("xslice.so_p", "xslice.so_n")}
SLICER_INPUT_VECTORS = [f"v({net})" for pair in SLICER_INPUTS.values() for net in pair]

# the 0 V sources in spice/slice.sp through which each kind of block takes vdd
SUPPLY_METERS = ("bias", "term", "ffe", "clk", "amp", "slicer", "select", "demux")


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
             *amp_hints([(f"xslice.xamp_{letter}.", (f"xslice.{plus}", f"xslice.{minus}"))
                         for letter, plus, minus, _ in PHASE_NETS.values()]),
             # Trapezoidal integration stalled on the pads' ESD diodes at the fast corner, so the lane uses Gear.
             # KLU stops the whole slice's transient at its first step since the redrawn tap cells and the
             # amplifiers, so the lane keeps the default solver.
             ".option method=gear", ".control",
             f"tran 5p {stop:.6e} 0 25p",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata lane.txt v(xslice.sum_p) v(xslice.sum_n) " + " ".join(SLICER_INPUT_VECTORS) + " v(clk_word) "
             + " ".join(f"v(dout{index})" for index in range(8)) + " i(vdd) v(ck_p) v(ck_n) "
             + " ".join(f"i(v.xslice.vi_{block})" for block in SUPPLY_METERS),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice output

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


# context

def has_subckt(path, name):
    text = pathlib.Path(path).read_text(errors="replace")
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.I | re.M) is not None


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


def block_context_for(corner, folder, cells):
    """Decks' prelude; under sign-off its header and cells, else our own from spice/."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for level in ("ffe.sp", "slice.sp"):
        if not (ROOT / "spice" / level).is_file():
            raise LaneError(f"missing level spice/{level}")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        found = context_for(corner, folder, 0)
        found["slicer"] = has_subckt(netlist, "slicer")
        found["slicer_amp"] = has_subckt(netlist, "slicer_amp")
        found["temp"] = float(os.environ.get("SIGNOFF_TEMP", spice.corner(corner)["temp"]))
        found["netlist"] = pathlib.Path(netlist)
        return found
    present = [cell for cell in cells if (ROOT / "spice" / f"{cell}.sp").is_file()]
    (folder / "header.spice").write_text(spice.header(corner))
    (folder / "cells.spice").write_text(spice.netlist(present))
    spice.spiceinit(folder)
    settings = spice.corner(corner)
    return {
        "corner": corner, "folder": folder, "vdd": settings["vdd"], "temp": float(settings["temp"]),
        "prelude": [f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}",
                    f".include {ROOT / 'spice' / 'ffe.sp'}", f".include {ROOT / 'spice' / 'slice.sp'}"],
        "slicer": "slicer" in present, "slicer_amp": "slicer_amp" in present, "netlist": folder / "cells.spice",
        "channel": ROOT / "channel" / "channel_16db.sp", "words": 0,
    }

