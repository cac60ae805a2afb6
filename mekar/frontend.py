"""Front-end checks at trained codes: noise at the summing node and calibration feedthrough."""
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

from mekar import decks, measure, prbs, rawfile, spice, timing, train

ROOT = spice.ROOT
CELLS = ["rx_term", "bias", "ffe_buf", "ffe_delay", "ffe_taps", "slicer_amp", "slicer"]
BOLTZMANN = 1.380649e-23

NOISE_LOW = 1e6
NOISE_HIGH = 4e9
SWEEP_HIGH = 4.5e9
POINTS_PER_DECADE = 40
MODEL_NOISE = 1e-3
MODEL_BAND = 4e9
SOURCE_OHMS = 100.0

FEED_BITS = 60
COMPARISON_SHORTER = 10
MIN_BITS = 20
ARRIVAL_MV = 50.0
QUIET_START = 7e-9
RESET_RELEASE = 3e-9


class FrontEndError(RuntimeError):
    pass


# integration and waveform figures

def band_power(freq, density, low, high):
    """Integral of a power density over [low, high], each segment taken as a power law.

    A power law is exact for flat and first-order roll-off regions, so a
    coarse log sweep still integrates right. Segments with a zero end fall
    back to the trapezoid. The band edges are interpolated the same way.
    """
    freq = measure.as_scale(freq, "frequency", positive=True)
    density = measure.as_array(density, "noise density")
    measure.same_length(("frequency", freq), ("noise density", density))
    if np.any(density < 0):
        raise FrontEndError("a power density below zero; pass squared densities")
    low, high = measure.band(freq, low, high)

    # cut the sweep to the band
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate(([power_law_at(freq, density, low)], density[inside],
                             [power_law_at(freq, density, high)]))

    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if f2 <= f1:
            continue
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def power_law_at(freq, density, f):
    index = int(np.clip(np.searchsorted(freq, f), 1, len(freq) - 1))
    f1, f2, s1, s2 = freq[index - 1], freq[index], density[index - 1], density[index]
    if s1 <= 0 or s2 <= 0:
        return float(np.interp(f, freq, density))
    return float(s1 * (s2 / s1) ** (math.log(f / f1) / math.log(f2 / f1)))


def gain_db_at(freq, transfer, f):
    freq = measure.as_scale(freq, "frequency", positive=True)
    magnitude = np.abs(measure.as_array(transfer, "transfer", complex_ok=True))
    measure.same_length(("frequency", freq), ("transfer", magnitude))
    if not freq[0] <= f <= freq[-1]:
        raise FrontEndError(f"{f:.4g} Hz is outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    value = np.interp(np.log(f), np.log(freq), magnitude)
    if value <= 0:
        raise FrontEndError(f"the transfer is zero at {f:.4g} Hz")
    return float(20 * np.log10(value))


def arrival(t, pad, level):
    """First time the pad differential leaves +-level."""
    t = measure.as_scale(t, "time")
    pad = measure.as_array(pad, "pad differential")
    measure.same_length(("time", t), ("pad differential", pad))
    outside = np.nonzero(np.abs(pad) > level)[0]
    if outside.size == 0:
        raise FrontEndError(f"the pads never leave +-{level * 1e3:.0f} mV; no data arrived")
    return float(t[outside[0]])


def residual(t, v, period, quiet, window, step=1e-12):
    """Peak and rms of v over a window after its clock-synchronous part is removed.

    The part of v that repeats every clock period (slicer kickback and the
    offset) is averaged over the whole periods of the quiet span, before data
    arrives, and subtracted. Returns peak (largest absolute value of either
    sign) and rms over the window, the same peak over the quiet span itself
    (the method's floor), the peak of the periodic part about its mean, and
    that mean.
    """
    t = measure.as_scale(t, "time")
    v = measure.as_array(v, "waveform")
    measure.same_length(("time", t), ("waveform", v))
    quiet_start, quiet_stop = (measure.in_record(t, value, "quiet span") for value in quiet)
    start, stop = (measure.in_record(t, value, "window") for value in window)
    if not start < stop:
        raise FrontEndError(f"window {start:.4g} to {stop:.4g} s is empty")
    points = int(round(period / step))
    periods = int((quiet_stop - quiet_start) // period)
    if periods < 3:
        raise FrontEndError(f"{periods} clock periods before data are too few to take the kickback from")

    # periodic part from the quiet periods
    grid = quiet_start + np.arange(periods * points) * step
    template = np.interp(grid, t, v).reshape(periods, points).mean(axis=0)
    phases = np.arange(points + 1) * step
    closed = np.append(template, template[0])

    def about(low, high):
        inside = (t > low) & (t < high)
        if np.count_nonzero(inside) < 10:
            raise FrontEndError(f"only {np.count_nonzero(inside)} points from {low:.4g} to {high:.4g} s")
        times = np.concatenate(([low], t[inside], [high]))
        values = np.interp(times, t, v) - np.interp((times - quiet_start) % period, phases, closed)
        squares = values ** 2
        mean_square = np.sum(0.5 * (squares[1:] + squares[:-1]) * np.diff(times)) / (high - low)
        return float(np.max(np.abs(values))), float(np.sqrt(mean_square))

    peak, rms = about(start, stop)
    floor, _ = about(quiet_start, quiet_start + periods * period)
    level = float(template.mean())
    return {"peak": peak, "rms": rms, "floor": floor,
            "kickback": float(np.max(np.abs(template - level))), "level": level}


# codes and cells

def codes_for(corner, path):
    try:
        return train.load(path, corner)["codes"]
    except train.TrainError as error:
        raise FrontEndError(str(error)) from None


def need_cells(context, cells):
    missing = [cell for cell in cells if not decks.has_subckt(context["netlist"], cell)]
    if missing:
        raise FrontEndError(f"the netlist {context['netlist']} lacks {missing}")


# noise

def front_end_lines(context, codes, cal):
    """Pads on a 100 ohm differential source, termination, bias, FFE, both amplifiers and their slicers."""
    nets = decks.code_nets(codes)
    return ["vdd vdd 0 {vdd}", *decks.code_sources(nets + [("cal", cal)]),

            # source resistors are noiseless, so only the receiver's noise reaches the output
            "vin src_p src_n dc 0 ac 1",
            f"rsp src_p pad_p {SOURCE_OHMS / 2:g} noisy=0",
            f"rsn src_n pad_n {SOURCE_OHMS / 2:g} noisy=0",

            "xbias vcm nbias pbias vdd 0 bias",
            "xterm pad_p pad_n vcm vdd 0 rx_term",
            *decks.ffe_instance(decks.code_signs(codes)), decks.FFE_ITERATIONS,
            *decks.amp_stage(context)]


def noise_deck(context, codes):
    sweep = f"dec {POINTS_PER_DECADE} {NOISE_LOW:.6g} {SWEEP_HIGH:.6g}"
    lines = [f"MEKAR front-end noise at {context['corner']}", *context["prelude"],
             *front_end_lines(context, codes, 0),
             ".control",
             "op", "let cm = (v(sum_p) + v(sum_n)) / 2", "echo sum_cm = $&cm",
             f"ac {sweep}",
             "write frontend_ac.raw v(sum_p) v(sum_n) v(pad_p) v(pad_n) v(src_p) v(src_n)",
             f"noise v(sum_p,sum_n) vin {sweep}",
             "setplot noise1",
             "write frontend_noise.raw onoise_spectrum",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def isolation_deck(context, codes):
    sweep = f"dec {POINTS_PER_DECADE} {NOISE_LOW:.6g} {SWEEP_HIGH:.6g}"
    lines = [f"MEKAR front-end transfer with the calibration short at {context['corner']}", *context["prelude"],
             *front_end_lines(context, codes, 1),
             ".control",
             f"ac {sweep}",
             "write isolation_ac.raw v(sum_p) v(sum_n) v(pad_p) v(pad_n)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def worst_gain_db(ac, low, high):
    """Largest pad-to-summing-node gain over [low, high], in dB."""
    freq = measure.as_scale(ac.scale, "frequency", positive=True)
    transfer = (ac["v(sum_p)"] - ac["v(sum_n)"]) / (ac["v(pad_p)"] - ac["v(pad_n)"])
    low, high = measure.band(freq, low, high)
    inside = (freq >= low) & (freq <= high)
    magnitude = np.abs(transfer)
    edges = np.interp(np.log([low, high]), np.log(freq), magnitude)
    worst = max(edges.max(), magnitude[inside].max() if inside.any() else 0.0)
    if worst <= 0:
        raise FrontEndError("the transfer with the calibration short is zero everywhere")
    return float(20 * np.log10(worst))


def noise_figures(ac, noise, temp):
    freq = ac.scale
    pad = ac["v(pad_p)"] - ac["v(pad_n)"]
    out = ac["v(sum_p)"] - ac["v(sum_n)"]
    source = ac["v(src_p)"] - ac["v(src_n)"]
    if np.any(np.abs(pad) == 0):
        raise FrontEndError("the pad differential is zero at some frequency")
    transfer = out / pad

    frontend = band_power(noise.scale, np.abs(noise["onoise_spectrum"]) ** 2, NOISE_LOW, NOISE_HIGH)
    model = band_power(freq, np.abs(transfer) ** 2, NOISE_LOW, NOISE_HIGH) * MODEL_NOISE ** 2 / MODEL_BAND

    # the source's own 4kTR through the source-to-output transfer, for reference
    kelvin = temp + 273.15
    resistor = band_power(freq, 4 * BOLTZMANN * kelvin * SOURCE_OHMS * np.abs(out / source) ** 2,
                          NOISE_LOW, NOISE_HIGH)
    return {
        "frontend_noise_mv": 1e3 * math.sqrt(frontend),
        "source_noise_mv": 1e3 * math.sqrt(model),
        "gain_1ghz_db": gain_db_at(freq, transfer, 1e9),
        "source_resistor_noise_mv": 1e3 * math.sqrt(resistor),
    }


# amplifier noise

def amp_noise_deck(context, codes, common):
    """Both amplifiers at their trained codes, each with its three slicers in precharge, each input on its own
    noiseless source at the summing node's common mode; AC and noise at each phase's slicer inputs."""
    nets = [(net, value) for net, value in decks.code_nets(codes) if net.startswith(("amp_", "t_"))]
    sweep = f"dec {POINTS_PER_DECADE} {NOISE_LOW:.6g} {SWEEP_HIGH:.6g}"
    lines = [f"MEKAR amplifier noise at {context['corner']}", *context["prelude"],
             "vdd vdd 0 {vdd}", *decks.code_sources(nets), "xbias vcm nbias pbias vdd 0 bias",
             f"vcm scm 0 {common:.6f}"]
    for letter, plus, minus, clock in decks.PHASE_NETS.values():
        slicers = [name for name in timing.SLICERS if name[0] == letter]
        lines += [f"vin_{letter} d_{letter} 0 dc 0 ac 1",
                  f"ein_{letter}p in_{letter}p scm d_{letter} 0 0.5", f"ein_{letter}n in_{letter}n scm d_{letter} 0 -0.5",
                  decks.amp_instance(f"xamp_{letter}", (f"in_{letter}p", f"in_{letter}n"), (plus, minus),
                                     decks.amp_nets(letter)),
                  f"cw_{plus} {plus} 0 {decks.SLICE_WIRE_F:.4g}", f"cw_{minus} {minus} 0 {decks.SLICE_WIRE_F:.4g}",
                  f"v{clock} {clock} 0 0"]
        for name in slicers:
            thresholds = " ".join(f"t_{name}{index}" for index in range(8))
            lines.append(f"xs_{name} {plus} {minus} {clock} q_{name} qb_{name} {thresholds} nbias vdd 0 slicer")
    lines += [".control", f"ac {sweep}", "write amp_ac.raw v(se_p) v(se_n) v(so_p) v(so_n)"]

    # each noise run adds a spectrum plot and an integrated one, so the spectra are noise1 and noise3
    for index, (letter, plus, minus, _) in enumerate(decks.PHASE_NETS.values()):
        lines += [f"noise v({plus},{minus}) vin_{letter} {sweep}", f"setplot noise{2 * index + 1}",
                  f"write amp_noise_{letter}.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def amp_noise_figures(ac, noises):
    """Each amplifier's gain at the sweep's lowest frequency and its output noise to 4 GHz over that gain."""
    freq = measure.as_scale(ac.scale, "frequency", positive=True)
    found = {}
    for (letter, plus, minus, _), phase in zip(decks.PHASE_NETS.values(), decks.PHASE_NETS):
        gain = float(np.abs(ac[f"v({plus})"] - ac[f"v({minus})"])[0])
        if not gain > 0:
            raise FrontEndError(f"the {phase} amplifier passes nothing at {freq[0]:.3g} Hz")
        noise = noises[letter]
        power = band_power(noise.scale, np.abs(noise["onoise_spectrum"]) ** 2, NOISE_LOW, NOISE_HIGH)
        found[f"amp_gain_{phase}"] = gain
        found[f"amp_noise_{phase}_mv"] = 1e3 * math.sqrt(power) / gain
    return found


def run_amp_noise(context, codes, common):
    folder = context["folder"]
    log = spice.run(amp_noise_deck(context, codes, common), folder, name="amp_noise")
    solver_check(log)
    try:
        ac = rawfile.read_raw(folder / "amp_ac.raw")
        noises = {letter: rawfile.read_raw(folder / f"amp_noise_{letter}.raw") for letter in ("e", "o")}
    except rawfile.RawFileError as error:
        raise FrontEndError(str(error)) from None
    return amp_noise_figures(ac, noises)


def solver_check(log):
    if re.search(r"using\s+klu", log, re.I):
        raise FrontEndError("ngspice used KLU, which breaks .noise; the run must use SPARSE")


def run_noise(context, codes):
    folder = context["folder"]
    log = spice.run(noise_deck(context, codes), folder, name="noise")
    solver_check(log)
    try:
        ac = rawfile.read_raw(folder / "frontend_ac.raw")
        noise = rawfile.read_raw(folder / "frontend_noise.raw")
    except rawfile.RawFileError as error:
        raise FrontEndError(str(error)) from None
    found = noise_figures(ac, noise, context["temp"])
    found["sum_cm_v"] = spice.figures(log).get("sum_cm", float("nan"))
    if not math.isfinite(found["sum_cm_v"]):
        raise FrontEndError("the noise run printed no summing-node common mode")
    return found, ["summing node load: both amplifiers at the trained codes, each with its three slicers, "
                   "clocks held low (precharge)",
                   "frontend_noise_mv excludes the 100 ohm source, whose resistors are noiseless in the run"]


# calibration feedthrough

def latch_nodesets():
    """Start every slicer's latch decided.

    Without it the operating point lands on the latches' symmetric point,
    and at some threshold codes gmin and source stepping both fail on it.
    """
    return ".nodeset " + " ".join(f"v(xslice.q_{name})=0 v(xslice.qb_{name})={{vdd}}" for name in timing.SLICERS)


def feedthrough_deck(context, codes, cal, sequence, stop):
    nets = decks.code_nets(codes)
    points = decks.tx_wave(sequence)
    lines = [f"MEKAR calibration feedthrough at {context['corner']}, cal {cal}", *context["prelude"],
             f".include {context['channel']}",
             "vdd vdd 0 {vdd}",
             *decks.code_sources(nets + [("cal", cal)]),
             f"vtxp txp_src 0 {decks.pwl(points, timing.TX_CM, 2)}",
             f"vtxn txn_src 0 {decks.pwl(points, timing.TX_CM, -2)}",
             "rtxp txp_src tx_p 50", "rtxn txn_src tx_n 50",
             "xchannel tx_p tx_n pad_p pad_n channel_16db",
             *decks.clock_sources(0.0),
             f"vrst rst_src 0 PWL(0 {{vdd}} {RESET_RELEASE:.6e} {{vdd}} {RESET_RELEASE + 50e-12:.6e} 0)",
             "rrst rst_src rst 100",
             *decks.slice_instance(nets + [("rst", 0), ("cal", 0)]),
             latch_nodesets(),
             ".control",
             f"tran 5p {stop:.6e} 0 10p",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"wrdata feed_{cal}.txt v(xslice.sum_p) v(xslice.sum_n) v(pad_p) v(pad_n)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def feedthrough_window(waves, stop):
    """Residual figures of one run, from the data's arrival at the pads to the end."""
    t = waves["time"]
    pad = waves["v(pad_p)"] - waves["v(pad_n)"]
    summing = waves["v(xslice.sum_p)"] - waves["v(xslice.sum_n)"]
    start = arrival(t, pad, ARRIVAL_MV * 1e-3)
    stop = min(stop, t[-1])
    if stop - start < MIN_BITS * timing.UI:
        raise FrontEndError(f"data reach the pads at {start * 1e9:.2f} ns, which leaves fewer than "
                            f"{MIN_BITS} bits before the end of the run")
    found = residual(t, summing, timing.CLOCK_PERIOD, (QUIET_START, start - timing.UI), (start, stop))
    found["arrival"] = start
    return found


def run_feedthrough(context, codes, bits=FEED_BITS):
    need_cells(context, ["clk_buf", "dfe_select", "demux", "slicer"])

    # small-signal isolation of the short, which the transient cannot resolve below its floor
    spice.run(isolation_deck(context, codes), context["folder"], name="isolation")
    try:
        ac = rawfile.read_raw(context["folder"] / "isolation_ac.raw")
    except rawfile.RawFileError as error:
        raise FrontEndError(str(error)) from None
    found = {"cal_gain_db": worst_gain_db(ac, NOISE_LOW, NOISE_HIGH)}

    for cal in (1, 0):
        # the comparison run with the short open only needs the data peak, so it is shorter
        sent = bits if cal else bits - COMPARISON_SHORTER
        stop = timing.DATA_START + sent * timing.UI
        sequence = prbs.prbs7(sent + 2)
        spice.run(feedthrough_deck(context, codes, cal, sequence, stop), context["folder"], name=f"feed_{cal}")
        waves = decks.read_columns(context["folder"] / f"feed_{cal}.txt")
        figures = feedthrough_window(waves, stop)
        if cal:
            found.update(cal_residual_mv=1e3 * figures["peak"], cal_residual_rms_mv=1e3 * figures["rms"],
                         cal_floor_mv=1e3 * figures["floor"], kickback_mv=1e3 * figures["kickback"],
                         cal_level_mv=1e3 * figures["level"], data_arrival_ns=1e9 * figures["arrival"])
        else:
            found["data_peak_mv"] = 1e3 * figures["peak"]

    notes = [f"PRBS7 runs of {bits} bits with the short closed and {bits - COMPARISON_SHORTER} bits with it "
             "open; figures from the data's arrival at the pads to the end of each run",
             "the clock-synchronous part (kickback, offset), averaged over the clock periods before "
             "data arrive, is removed first; cal_floor_mv is the same peak over those periods",
             "cal_gain_db is the largest pad-to-summing-node gain with the short closed, 1 MHz to 4 GHz"]
    return found, notes


# command

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("check", choices=["noise", "feedthrough"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", help="trained.json of a lane or model run at this corner; "
                        "by default the logic trains the model at this corner first")
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "frontend" / args.check / args.corner
    if args.codes:
        codes = codes_for(args.corner, args.codes)
    else:
        trained = train.bring_up(decks.context_for(args.corner, pathlib.Path(folder) / "train", 0), ["16db"])
        codes = trained["codes"]
    context = decks.block_context_for(args.corner, folder, CELLS if args.check == "noise" else spice.CELLS)
    if args.check == "noise":
        found, notes = run_noise(context, codes)
    else:
        found, notes = run_feedthrough(context, codes)
    for line in notes:
        print(line)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FrontEndError, decks.LaneError, train.TrainError, spice.SpiceError, rawfile.RawFileError, ValueError,
            RuntimeError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        sys.exit(1)
