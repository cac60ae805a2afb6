"""Slicer input noise and clock-path jitter from impulse sensitivity runs."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

from mekar import decks, frontend, measure, rawfile, spice, timing

BOLTZMANN = frontend.BOLTZMANN
ROOT = spice.ROOT

# one slicer on a 200 ohm summing node, as in the slicer bench
SLICER_SOURCE_OHMS = 200
SLICER_NODE_F = 80e-15
CLOCK_START = 10e-12
CLOCK_EDGE = 30e-12
DECISION_AFTER = 120e-12
EARLY_AFTER = 80e-12
GAIN_STEP = 1e-4
SLICER_CHARGE = 5e-18
SLICER_STEP = 5e-12
INJECTION_LEAD = 15e-12
SLICER_DEVICES = [
    ("xminp", "xp", "tail", "nsg13_lv_nmos"), ("xminn", "xn", "tail", "nsg13_lv_nmos"),
    ("xmthp", "xn", "taux", "nsg13_lv_nmos"), ("xmthn", "xp", "taux", "nsg13_lv_nmos"),
    ("xmlnp", "outn", "xp", "nsg13_lv_nmos"), ("xmlnn", "outp", "xn", "nsg13_lv_nmos"),
    ("xmlpp", "outn", "vdd", "nsg13_lv_pmos"), ("xmlpn", "outp", "vdd", "nsg13_lv_pmos"),
    ("xmtail", "tail", "vss", "nsg13_lv_nmos"), ("xmtaux", "taux", "vss", "nsg13_lv_nmos"),
]
INTEGRATING = ["xminp", "xminn", "xmthp", "xmthn"]
DAC_LOW = 1e3
DAC_HIGH = 1e11

# clock buffer drains, each node with the devices whose channel ends on it
CLOCK_NODES = {
    "bp": [("xm1np", "n"), ("xm1pp", "p")],
    "bn": [("xm1nn", "n"), ("xm1pn", "p")],
    "cp": [("xm2np", "n"), ("xm2pp", "p"), ("xmxnn", "n"), ("xmxpn", "p")],
    "cn": [("xm2nn", "n"), ("xm2pn", "p"), ("xmxnp", "n"), ("xmxpp", "p")],
    "clk": [("xm3nn", "n"), ("xm3pn", "p"), ("xmonn", "n"), ("xmopn", "p")],
    "clkb": [("xm3np", "n"), ("xm3pp", "p"), ("xmonp", "n"), ("xmopp", "p")],
}
CLOCK_DELAY = 0.1e-9
NOISE_STEP = 4e-12
NOISE_EDGES = 14
SKIP_EDGES = 5
MIN_EDGES = 10
SETTLING_FLOOR = 0.01e-12
UNSETTLED_VARIANCE = 0.05
CALIBRATION_OHMS = 1e3
CALIBRATION_F = 0.2e-12
CALIBRATION_TIME = 0.4e-6
CALIBRATION_TOLERANCE = 0.15

LINEARITY_TOLERANCE = 0.1
DECISION_TOLERANCE = 0.2


class SensitivityError(RuntimeError):
    pass


# sums over the sensitivity functions

def noise_variance(times, sensitivity, density):
    """Variance of a linear functional of a white current noise with a time-varying density.

    sensitivity is the output per coulomb injected at each time and density the
    one-sided current density (A^2/Hz) there. White noise of one-sided density
    S has a two-sided density S/2, so the variance is the integral of
    sensitivity^2 * S / 2 over time.
    """
    times = measure.as_scale(times, "injection times")
    sensitivity = measure.as_array(sensitivity, "sensitivity")
    density = measure.as_array(density, "noise density")
    measure.same_length(("injection times", times), ("sensitivity", sensitivity), ("noise density", density))
    if np.any(density < 0):
        raise SensitivityError("a noise density below zero")
    return float(np.trapezoid(sensitivity ** 2 * density / 2, times))


def integration_estimate(t, gm, densities, window):
    """Input noise variance of an integrating pair, from its charge over a window.

    The signal charge is vin times the integral of one input device's gm; each
    integrating device adds the integral of its two-sided density to the
    differential charge's variance.
    """
    t = measure.as_scale(t, "time")
    gm = measure.as_array(gm, "gm")
    measure.same_length(("time", t), ("gm", gm))
    start, stop = window
    if not t[0] <= start < stop <= t[-1]:
        raise SensitivityError(f"window {start:.4g} to {stop:.4g} s is outside the record or empty")
    grid = np.linspace(start, stop, 400)
    signal = np.trapezoid(np.interp(grid, t, gm), grid)
    if signal <= 0:
        raise SensitivityError("the input pair has no transconductance over the window")
    noise = 0.0
    for name, density in densities.items():
        density = measure.as_array(density, f"density of {name}")
        measure.same_length(("time", t), (f"density of {name}", density))
        noise += np.trapezoid(np.interp(grid, t, density) / 2, grid)
    return float(noise / signal ** 2)


def first_crossing(t, v, level, rising=True, after=None):
    t = measure.as_scale(t, "time")
    v = measure.as_array(v, "waveform")
    measure.same_length(("time", t), ("waveform", v))
    above = v > level if rising else v < level
    start = 0 if after is None else int(np.searchsorted(t, after))
    for index in range(max(start, 1), len(t)):
        if above[index] and not above[index - 1]:
            fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
            return float(t[index - 1] + fraction * (t[index] - t[index - 1]))
    raise SensitivityError(f"the waveform never {'rises above' if rising else 'falls below'} {level:.4g} V")


def check_linear(single, double, name):
    """A doubled charge must give twice the change."""
    if single == 0:
        raise SensitivityError(f"an injection into {name} changed nothing; the run did not see it")
    ratio = double / (2 * single)
    if abs(ratio - 1) > LINEARITY_TOLERANCE:
        raise SensitivityError(f"{name} is not linear at the injected charge: twice the charge gave "
                               f"{ratio:.3f} of twice the change")
    return ratio


# running decks

def run_batch(named, folder, jobs):
    """Run named decks, at most `jobs` at a time; return their logs by name."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(spice.run, deck, folder, name) for name, deck in named.items()}
        return {name: future.result() for name, future in futures.items()}


def figure(log, key, name):
    found = spice.figures(log)
    if key not in found:
        raise SensitivityError(f"run {name} printed no {key}")
    return found[key]


def pulse_timing(charge, centre):
    """Height and start of the injection pulse."""
    # a 1 ps ramp, 1 ps top and 1 ps ramp carry twice the top current for 1 ps
    return charge / 2e-12, centre - 1.5e-12


def pulse_line(node_plus, node_minus, charge, centre):
    height, start = pulse_timing(charge, centre)
    return f"iinj {node_plus} {node_minus} PULSE(0 {height:.6e} {start:.6e} 1p 1p 1p 1)"


def context_for(corner, folder):
    return decks.block_context_for(corner, folder, spice.CELLS)


# slicer

def slicer_circuit(context, offset):
    common = 0.849 + 0.41 * (context["vdd"] - 1.2)
    zeros = " ".join(["zero"] * 8)
    return [f"MEKAR slicer impulse sensitivity at {context['corner']}", *context["prelude"],
            f"vdd vdd 0 {context['vdd']}",
            "vnbias nbias 0 0.64",
            "vzero zero 0 0",
            f"vinp sp 0 {common + offset / 2:.9f}",
            f"vinn sn 0 {common - offset / 2:.9f}",
            f"rsp sp in_p {SLICER_SOURCE_OHMS}", f"rsn sn in_n {SLICER_SOURCE_OHMS}",
            f"cwsp in_p 0 {SLICER_NODE_F:.4g}", f"cwsn in_n 0 {SLICER_NODE_F:.4g}",
            f"vclk ck 0 PULSE(0 {context['vdd']} {CLOCK_START:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} 470p 1n)",
            "rclk ck clk 100",
            f"xs in_p in_n clk q qb {zeros} nbias vdd 0 slicer",

            # the selection latch's inputs, as in the slicer bench
            "xlqn lq q 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
            "xlqp lq q vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
            "xlbn lb qb 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
            "xlbp lb qb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
            "cwq q 0 3f", "cwqb qb 0 3f",
            f".nodeset v(q)=0 v(qb)={context['vdd']}",
            ".option reltol=1e-4", ".option klu"]


def slicer_stop(marks):
    return max(marks) + 2e-12 if marks else CLOCK_START + 0.6e-9


def slicer_deck(context, offset, injection=None, stop=None, waves=False, marks=()):
    lines = slicer_circuit(context, offset)
    if injection:
        lines.append(pulse_line(*injection))
    stop = stop or slicer_stop(marks)
    lines += [".control"]
    if waves:
        vectors = [f"@n.xs.{name}.{model}[{kind}]" for name, _, _, model in SLICER_DEVICES
                   for kind in ("sid", "gm")]
        lines += ["save all " + " ".join(vectors)]
    lines += [f"tran 0.5p {stop:.6e} 0 1p",
              "let decision = v(xs.outp) - v(xs.outn)",
              f"meas tran clock_cross when v(clk)={context['vdd'] / 2} rise=1"]
    for index, at in enumerate(marks):
        lines.append(f"meas tran mark{index} find decision at={at:.6e}")
    if waves:
        columns = ["v(clk)", "v(xs.xp)", "v(xs.xn)", "decision"]
        columns += [f"@n.xs.{name}.{model}[{kind}]" for name, _, _, model in SLICER_DEVICES
                    for kind in ("sid", "gm")]
        lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                  "wrdata slicer_waves.txt " + " ".join(columns)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def injection_deck(context, offset, ends, runs, marks):
    """One slicer deck that runs every injection of `runs`, each (name, charge, centre), across the same nodes."""
    if not runs:
        raise SensitivityError("an injection deck needs at least one run")
    lines = [*slicer_circuit(context, offset), pulse_line(*ends, *runs[0][1:]), ".control"]
    for name, charge, centre in runs:
        height, start = pulse_timing(charge, centre)
        lines += [f"alter @iinj[pulse] = [ 0 {height:.6e} {start:.6e} 1p 1p 1p 1 ]",
                  f"tran 0.5p {slicer_stop(marks):.6e} 0 1p",
                  f"let {name}_height = @iinj[pulse][1]",
                  f"let {name}_start = @iinj[pulse][2]",
                  f"print {name}_height",
                  f"print {name}_start",
                  "let decision = v(xs.outp) - v(xs.outn)"]
        lines += [f"meas tran {name}_mark{index} find decision at={at:.6e}" for index, at in enumerate(marks)]

        # drop the run's plot, which holds every node
        lines.append("destroy")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def injection_results(log, runs, marks, deck):
    """The decision at each mark of every run of an injection deck, after checking what was injected."""
    found = spice.figures(log)
    results = {}
    for name, charge, centre in runs:
        for key, expected in zip(("height", "start"), pulse_timing(charge, centre)):
            value = found.get(f"{name}_{key}")
            if value is None:
                raise SensitivityError(f"run {name} of deck {deck} printed no injection {key}")
            if not math.isclose(value, expected, rel_tol=1e-5):
                raise SensitivityError(f"run {name} of deck {deck} injected with a {key} of {value:.6g}, "
                                       f"not {expected:.6g}")
        values = []
        for index in range(len(marks)):
            value = found.get(f"{name}_mark{index}")
            if value is None:
                raise SensitivityError(f"run {name} of deck {deck} printed no {name}_mark{index}")
            if not math.isfinite(value):
                raise SensitivityError(f"run {name} of deck {deck} printed {name}_mark{index} = {value}")
            values.append(value)
        results[name] = values
    return results


def slicer_marks(context, log, waves):
    """The clock's crossing and two reading instants after the x nodes have reached mid-rail.

    The integration lasts from about 35 ps (typical, no integration capacitors) to over 100 ps (slow), so the
    instants follow the x nodes rather than the clock.
    """
    crossing = figure(log, "clock_cross", "zero")
    middle = (waves["v(xs.xp)"] + waves["v(xs.xn)"]) / 2
    half = first_crossing(waves["time"], middle, context["vdd"] / 2, rising=False, after=crossing)
    return crossing, half, (half + DECISION_AFTER, half + EARLY_AFTER)


def dac_noise_deck(context):
    common = 0.849 + 0.41 * (context["vdd"] - 1.2)
    zeros = " ".join(["zero"] * 8)
    lines = [f"MEKAR slicer threshold noise at {context['corner']}", *context["prelude"],
             f"vdd vdd 0 {context['vdd']}", "vnbias nbias 0 0.64", "vzero zero 0 0",
             f"vinp in_p 0 {common} ac 1", f"vinn in_n 0 {common}",
             "vclk clk 0 0",
             f"xs in_p in_n clk q qb {zeros} nbias vdd 0 slicer",
             f".nodeset v(q)=0 v(qb)={context['vdd']}",
             ".control",
             f"noise v(xs.dac_p,xs.dac_n) vinp dec 20 {DAC_LOW:.4g} {DAC_HIGH:.4g}",
             "setplot noise1",
             "write dac_noise.raw onoise_spectrum",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slicer_noise(context, jobs=1):
    """Input-referred rms noise of one slicer at zero threshold code, with its parts."""
    folder = pathlib.Path(context["folder"]) / "slicer_isf"

    # crossing, gain and the input that balances the latch
    logs = run_batch({"zero": slicer_deck(context, 0.0, waves=True)}, folder, 1)
    crossing, half, marks = slicer_marks(context, logs["zero"], decks.read_columns(folder / "slicer_waves.txt"))
    logs = run_batch({"zero": slicer_deck(context, 0.0, marks=marks),
                      "step": slicer_deck(context, GAIN_STEP, marks=marks)}, folder, jobs)
    outputs = {name: [figure(log, f"mark{index}", name) for index in range(2)] for name, log in logs.items()}
    gains = [(outputs["step"][index] - outputs["zero"][index]) / GAIN_STEP for index in range(2)]
    if gains[0] <= 0:
        raise SensitivityError(f"a positive input gave a gain of {gains[0]:.4g} at the decision instant")
    offset = -outputs["zero"][0] / gains[0]

    # waveforms of the balanced run
    logs = run_batch({"balanced": slicer_deck(context, offset, marks=marks, waves=True)}, folder, 1)
    base = [figure(logs["balanced"], f"mark{index}", "balanced") for index in range(2)]
    if abs(base[0]) > 0.2 * gains[0] * GAIN_STEP:
        raise SensitivityError(f"the balanced run still decides {base[0] * 1e3:.3g} mV at the decision instant")
    waves = decks.read_columns(folder / "slicer_waves.txt")

    # injections across each device, one deck a device
    times = np.arange(crossing - INJECTION_LEAD, marks[1] + 1e-15, SLICER_STEP)
    peak = int(np.argmin(np.abs(times - crossing - 20e-12)))
    batch, runs = {}, {}
    for name, drain, source, _ in SLICER_DEVICES:
        ends = [f"xs.{node}" if node not in ("vdd", "vss") else ("vdd" if node == "vdd" else "0")
                for node in (drain, source)]
        runs[name] = [(f"{name}_{index}", SLICER_CHARGE, at) for index, at in enumerate(times)]
        if name == "xminp":
            runs[name].append(("linearity", 2 * SLICER_CHARGE, times[peak]))
        batch[name] = injection_deck(context, offset, ends, runs[name], marks)
    logs = run_batch(batch, folder, jobs)
    results = {}
    for name, log in logs.items():
        results.update(injection_results(log, runs[name], marks, name))

    parts, early = {}, 0.0
    for name, _, _, model in SLICER_DEVICES:
        density = np.abs(np.interp(times, waves["time"], waves[f"@n.xs.{name}.{model}[sid]"]))
        for index, gain, target in ((0, gains[0], parts), (1, gains[1], None)):
            changes = np.array([results[f"{name}_{step}"][index] - base[index] for step in range(len(times))])
            variance = noise_variance(times, changes / SLICER_CHARGE / gain, density)
            if target is not None:
                target[name] = variance
            else:
                early += variance
        if name == "xminp":
            single = results[f"xminp_{peak}"][0] - base[0]
            double = results["linearity"][0] - base[0]
            check_linear(single, double, "xminp")

    total = sum(parts.values())
    if abs(math.sqrt(early / total) - 1) > DECISION_TOLERANCE:
        raise SensitivityError(f"the noise read {EARLY_AFTER * 1e12:.0f} ps after the x nodes reach mid-rail "
                               f"differs from the one read at {DECISION_AFTER * 1e12:.0f} ps by more than "
                               f"{DECISION_TOLERANCE:.0%}; the decision instant is not settled")

    # threshold ladders, static during a decision
    run_batch({"dac": dac_noise_deck(context)}, folder, 1)
    noise = rawfile.read_raw(folder / "dac_noise.raw")
    dac = frontend.band_power(noise.scale, np.abs(noise["onoise_spectrum"]) ** 2, DAC_LOW, DAC_HIGH)

    # integrating pairs alone, up to the x nodes' mid-rail
    densities = {name: np.abs(waves[f"@n.xs.{name}.{model}[sid]"])
                 for name, _, _, model in SLICER_DEVICES if name in INTEGRATING}
    estimate = integration_estimate(waves["time"], np.abs(waves["@n.xs.xminp.nsg13_lv_nmos[gm]"]), densities,
                                    (crossing, half))

    pairs = {
        "input": parts["xminp"] + parts["xminn"],
        "threshold": parts["xmthp"] + parts["xmthn"],
        "latch": sum(parts[name] for name in ("xmlnp", "xmlnn", "xmlpp", "xmlpn")),
        "tail": parts["xmtail"] + parts["xmtaux"],
    }
    found = {"slicer_noise_mv": 1e3 * math.sqrt(total + dac)}
    found.update({f"slicer_{name}_mv": 1e3 * math.sqrt(value) for name, value in pairs.items()})
    found.update({
        "slicer_dac_mv": 1e3 * math.sqrt(dac),
        "slicer_integration_mv": 1e3 * math.sqrt(estimate),
        "slicer_isf_integrating_mv": 1e3 * math.sqrt(pairs["input"] + pairs["threshold"]),
        "slicer_early_mv": 1e3 * math.sqrt(early + dac),
        "slicer_gain": gains[0],
        "slicer_window_ps": 1e12 * (half - crossing),
    })
    return found


# clock path

def clock_deck(context, stop, densities=None, seed=1, waves=False):
    """Clock buffer with its lane load; with densities, a random current at each drain node.

    With waves the run keeps the drain nodes and their devices' sid, otherwise clk alone.
    """
    zeros = " ".join(["zero"] * 8)
    common = 0.849 + 0.41 * (context["vdd"] - 1.2)
    lines = [f"MEKAR clock path at {context['corner']}", *context["prelude"],
             f"vdd vdd 0 {context['vdd']}", "vzero zero 0 0", f"vin in 0 {common}",
             "xbias vcm nbias pbias vdd 0 bias",
             *decks.clock_sources(CLOCK_DELAY),
             "xclk ck_p ck_n clk clkb vcm vdd 0 clk_buf",
             "cw_demux_clk clk 0 18f", "cw_demux_clkb clkb 0 18f"]
    latches = []
    for phase, clock in timing.PHASE_CLOCKS.items():
        for index in range(3):
            name = f"{phase}{index}"
            lines.append(f"x{name} in in {clock} q_{name} qb_{name} {zeros} nbias vdd 0 slicer")
            latches.append(("", name))
    lines += ["xsel q_even0 q_even1 q_odd0 q_odd1 clk clkb de do vdd 0 dfe_select",
              *decks.op_hints(latches, context["vdd"]), ".option reltol=1e-4", ".option klu"]
    if densities is not None:
        lines.append(f".option seed={int(seed)}")
        for net in clock_nets():
            lines.append(f"inoise_{net.split('.')[-1]} {net} 0 "
                         f"trrandom(2 {NOISE_STEP:.4g} 0 {random_sigma(densities[net]):.6e} 0)")
    if waves:
        columns = [f"v({net})" for net in clock_nets()]
        columns += [f"@n.xclk.{name}.nsg13_lv_{kind}mos[sid]" for devices in CLOCK_NODES.values()
                    for name, kind in devices]
        path = "clock_waves.txt"
    else:
        columns = ["v(clk)"]
        path = "clock_clean.txt" if densities is None else "clock_noisy.txt"
    lines += [".control", "save " + " ".join(columns),
              f"tran 1p {stop:.6e} 0 {NOISE_STEP:.4g}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"wrdata {path} " + " ".join(columns),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def random_sigma(density):
    """Step height of a held random current whose one-sided density is `density` below 1 / NOISE_STEP."""
    if not density >= 0:
        raise SensitivityError(f"noise density {density!r} is not a non-negative number")
    return math.sqrt(density / (2 * NOISE_STEP))


def calibration_deck(density, seed=1):
    lines = ["MEKAR random current calibration", f".option seed={int(seed)}",
             f"rcal a 0 {CALIBRATION_OHMS:g}", f"ccal a 0 {CALIBRATION_F:.4g}",
             f"ical a 0 trrandom(2 {NOISE_STEP:.4g} 0 {random_sigma(density):.6e} 0)",
             ".control", f"tran {NOISE_STEP:.4g} {CALIBRATION_TIME:.4g} 0 {NOISE_STEP:.4g}",
             "let square = v(a) * v(a)",
             f"meas tran mean_square avg square from={50 * CALIBRATION_OHMS * CALIBRATION_F:.4g} "
             f"to={CALIBRATION_TIME:.4g}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_density(t, waves, devices, stop, period=timing.CLOCK_PERIOD):
    """Sum of the devices' drain-current densities, averaged over the clock period that ends at stop."""
    t = measure.as_scale(t, "time")
    start = stop - period
    if start < t[0] or stop > t[-1]:
        raise SensitivityError(f"the period {start:.4g} to {stop:.4g} s is outside the record")
    grid = np.linspace(start, stop, 1001)
    total = sum(np.abs(np.interp(grid, t, waves[name])) for name in devices)
    return float(np.trapezoid(total, grid) / period)


def edge_jitter(clean, noisy, skip):
    """rms of the noisy run's edge times about the clean run's, after the first `skip` edges."""
    clean = measure.as_array(clean, "clean edges")
    noisy = measure.as_array(noisy, "noisy edges")
    if clean.size != noisy.size:
        raise SensitivityError(f"the noisy run has {noisy.size} clock edges and the clean one {clean.size}")
    if clean.size - skip < MIN_EDGES:
        raise SensitivityError(f"{clean.size - skip} edges after the first {skip} are too few for a jitter")
    shifts = noisy[skip:] - clean[skip:]
    if np.max(np.abs(shifts)) > timing.CLOCK_PERIOD / 4:
        raise SensitivityError("an edge of the noisy run has no partner in the clean run")
    return float(np.sqrt(np.mean(shifts ** 2)))


def settling_ratio(edges, period=timing.CLOCK_PERIOD):
    """Median ratio of one period's error to the one before, while both stand clear of the numerical floor."""
    edges = measure.as_array(edges, "clean edges")

    # the first period starts on the start-up edge, which does not follow the bias loop
    errors = np.abs(np.diff(edges) - period)[1:]
    clear = (errors[:-1] > SETTLING_FLOOR) & (errors[1:] > SETTLING_FLOOR)
    if np.count_nonzero(clear) < 3:
        raise SensitivityError(f"the clean run has {np.count_nonzero(clear)} pairs of periods off by more than "
                               f"{SETTLING_FLOOR * 1e12:.3g} ps, too few to tell how its bias settles")
    return float(np.median(errors[1:][clear] / errors[:-1][clear]))


def bias_settled(edges, skip):
    """The clean run's settling ratio, once it shows that the noise on the bias is nearly stationary by edge skip.

    The slow part of the jitter is the bias loop's response to the noise, which starts with the run and builds
    up as the clean run's own period error decays, so its variance at edge k lacks the ratio to the power 2k.
    """
    ratio = settling_ratio(edges)
    if ratio ** (2 * skip) > UNSETTLED_VARIANCE:
        raise SensitivityError(f"the clean run's period error shrinks by only {ratio:.3f} a period, so the noise on "
                               f"the bias lacks more than {UNSETTLED_VARIANCE:.0%} of its variance at edge {skip}")
    return ratio


def clock_jitter(context, jobs=1):
    """rms jitter of the clk rising edges that start the even slicers, from the clock buffer's devices."""
    folder = pathlib.Path(context["folder"]) / "clock_noise"

    # drain densities over the second clock period
    stop = CLOCK_DELAY + 2 * timing.CLOCK_PERIOD
    run_batch({"clean": clock_deck(context, stop, waves=True)}, folder, 1)
    waves = decks.read_columns(folder / "clock_waves.txt")
    densities = {net: cycle_density(waves["time"], waves,
                                    [f"@n.xclk.{name}.nsg13_lv_{kind}mos[sid]" for name, kind in devices], stop)
                 for net, devices in zip(clock_nets(), CLOCK_NODES.values())}

    # the same edges with and without the random currents
    stop = CLOCK_DELAY + (NOISE_EDGES + 0.5) * timing.CLOCK_PERIOD
    logs = run_batch({"long": clock_deck(context, stop), "noisy": clock_deck(context, stop, densities),
                      "calibration": calibration_deck(densities["clk"])}, folder, jobs)
    half = context["vdd"] / 2
    edges = {}
    for name, path in (("long", "clock_clean.txt"), ("noisy", "clock_noisy.txt")):
        found = decks.read_columns(folder / path)
        edges[name] = measure.rising_crossings(found["time"], found["v(clk)"], half)
    jitter = edge_jitter(edges["long"], edges["noisy"], SKIP_EDGES)
    ratio = bias_settled(edges["long"], SKIP_EDGES)

    # the random source against the density it stands for
    expected = densities["clk"] * CALIBRATION_OHMS / (4 * CALIBRATION_F)
    calibration = figure(logs["calibration"], "mean_square", "calibration") / expected
    if abs(calibration - 1) > CALIBRATION_TOLERANCE:
        raise SensitivityError(f"the random current gives {calibration:.3f} of its density's variance in the "
                               "calibration run")

    found = {"clock_jitter_ps": 1e12 * jitter, "clock_edges": len(edges["noisy"]) - SKIP_EDGES,
             "clock_settling_ratio": ratio, "clock_calibration": calibration}
    found.update({f"clock_{net.split('.')[-1]}_density": value for net, value in densities.items()})
    return found


def clock_nets():
    return [node if node in ("clk", "clkb") else f"xclk.{node}" for node in CLOCK_NODES]


# command

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("check", choices=["slicer", "clock"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MEKAR_JOBS", "2")))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "sensitivity" / args.check / args.corner).resolve()
    context = context_for(args.corner, folder)
    if args.check == "slicer":
        found = slicer_noise(context, args.jobs)
    else:
        found = clock_jitter(context, args.jobs)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SensitivityError, frontend.FrontEndError, decks.LaneError, spice.SpiceError, rawfile.RawFileError,
            ValueError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        sys.exit(1)
