import math

import numpy as np
import pytest

from mekar import compression as c, fit

VDD = 1.2


# node curves

def sweep():
    """Linear samples of both signs, a ramp and a wandering part, as a pulse run gives."""
    return np.concatenate([np.linspace(-0.5, 0.5, 401), 0.45 * np.sin(np.linspace(0, 20, 300))])


@pytest.mark.parametrize("gain, level", [(1.3, 0.25), (0.7, 0.5), (-0.8, 0.4)])
def test_a_known_tanh_gives_back_its_gain_and_saturation(gain, level):
    linear = sweep()
    actual = level * np.tanh(gain * linear / level)
    found, sat, worst = c.curve_fit(linear, actual)
    assert found == pytest.approx(gain, rel=0.02)
    assert sat == pytest.approx(level, rel=0.05)

    # with the gain held, the saturation comes back exactly
    held, sat, worst = c.curve_fit(linear, actual, gain=gain)
    assert held == gain
    assert sat == pytest.approx(level, rel=1e-4)
    assert worst < 1e-5


def test_a_linear_curve_gives_a_saturation_far_above_its_samples():
    linear = sweep()
    _, sat, worst = c.curve_fit(linear, 0.9 * linear)
    assert sat > 10 * np.abs(linear).max()
    assert worst < 1e-3


def test_a_curve_that_compresses_one_side_only_fits_in_between():
    linear = sweep()
    actual = np.where(linear > 0, 0.2 * np.tanh(linear / 0.2), linear)
    _, sat, _ = c.curve_fit(linear, actual, gain=1.0)
    _, both, _ = c.curve_fit(linear, 0.2 * np.tanh(linear / 0.2), gain=1.0)
    assert both < sat < 10 * both


@pytest.mark.parametrize("linear, actual, message", [
    (np.linspace(-0.5, 0.5, 10), np.linspace(-0.5, 0.5, 10), "too few"),
    (np.linspace(0.1, 0.5, 100), np.linspace(0.1, 0.5, 100), "both signs"),
    (np.zeros(100), np.zeros(100), "zero throughout"),
    (np.linspace(-0.5, 0.5, 100), np.full(100, np.nan), "not finite"),
    (np.linspace(-0.5, 0.5, 100), np.linspace(-0.5, 0.5, 99), "too few"),
])
def test_a_garbled_curve_is_refused(linear, actual, message):
    with pytest.raises(c.CompressionError, match=message):
        c.curve_fit(linear, actual)


# pulse run

def pulse_waves(sats, smoothing=150e-12, step=5e-12):
    """Node waveforms of a front end whose nodes are first-order low passes of the pads with the
    given saturations (buffer, first and second section)."""
    points, windows = c.pulse_train()
    t = np.arange(0, windows[-1][1] + step, step)
    pad = np.interp(t, [p[0] for p in points], [p[1] for p in points])
    linear = np.zeros_like(pad)
    for index in range(1, t.size):
        linear[index] = linear[index - 1] + (pad[index] - linear[index - 1]) * step / smoothing
    waves = {"time": t}
    for (node, net), sat in zip(c.NODE_NETS.items(), sats):
        actual = sat * np.tanh(0.8 * linear / sat)
        waves[f"v(xffe.{net}_p)"] = 0.9 + actual / 2
        waves[f"v(xffe.{net}_n)"] = 0.9 - actual / 2
    return waves, windows


def test_node_curves_come_back_from_the_pulse_run_each_at_its_own_node():
    sats = (0.9, 0.3, 0.2)
    waves, windows = pulse_waves(sats)
    found = c.node_curves(waves, windows)
    for node, sat in zip(c.NODES, sats):
        # the node's gain of 0.8 comes with its linear reference, so the curve holds it at 1
        assert found[node]["sat"] == pytest.approx(sat, rel=0.01), node
        assert found[node]["gain"] == pytest.approx(1.0, rel=0.01), node


def test_the_pulse_run_refuses_a_missing_node_or_a_short_record():
    waves, windows = pulse_waves((0.9, 0.3, 0.2))
    short = {name: values[: values.size // 2] for name, values in waves.items()}
    with pytest.raises(c.CompressionError, match="ends before"):
        c.node_curves(short, windows)
    del waves["v(xffe.x0_n)"]
    with pytest.raises(c.CompressionError, match="x0_n"):
        c.node_curves(waves, windows)


def test_a_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(c.CompressionError, match="pulses run: no waveform file"):
        c.read_waves(tmp_path / "pulses.txt", "pulses", ["time"])
    garbled = tmp_path / "resolve.txt"
    rows = "\n".join(f" {index * 1e-12:.6e}  {0.1 * index:.6e}  0.0" for index in range(20))
    garbled.write_text(" time v(clk) v(q)\n" + rows + "\n 2.0e-11 0.6 volts\n")
    with pytest.raises(c.CompressionError, match="resolve run: .*garbled"):
        c.read_waves(garbled, "resolve", ["v(clk)"])
    garbled.write_text(" time v(clk) v(q)\n" + rows + "\n")
    assert c.read_waves(garbled, "resolve", ["v(clk)", "v(q)"])["v(clk)"][3] == pytest.approx(0.3)
    with pytest.raises(c.CompressionError, match="wrote no v\\(d_even\\)"):
        c.read_waves(garbled, "resolve", ["v(clk)", "v(d_even)"])


def test_the_pulse_train_and_its_deck():
    points, windows = c.pulse_train()
    assert len(windows) == len(c.PAD_LEVELS)
    assert all(earlier[1] <= later[0] for earlier, later in zip(windows, windows[1:]))
    levels = [value for _, value in points]
    assert max(levels) == pytest.approx(max(c.PAD_LEVELS))
    assert min(levels) == pytest.approx(-max(c.PAD_LEVELS))
    context = {"corner": "typical", "prelude": [".include header.spice"]}
    deck, _ = c.pulse_deck(context, ["xffe pad_p pad_n sum_p sum_n ffe"])
    source = next(line for line in deck.splitlines() if line.startswith("vin src_p src_n PWL("))
    values = [float(word) for word in source[len("vin src_p src_n PWL("):-1].split()][1::2]

    # 50 ohm a leg into the 100 ohm termination halves the source
    assert max(values) == pytest.approx(2 * max(c.PAD_LEVELS))
    assert "v(xffe.xp_p)" in deck and "v(sum_p)" in deck


# resolve time and allowance

def test_resolve_fit_gives_back_t0_and_tau_in_either_order():
    sizes = np.array([0.04, 0.02, 0.01, 0.005])
    times = 300e-12 + 40e-12 * np.log(0.02 / sizes)
    for order in (slice(None), slice(None, None, -1)):
        t0, tau, worst = c.resolve_fit(sizes[order], times[order])
        assert t0 == pytest.approx(300e-12, rel=1e-9)
        assert tau == pytest.approx(40e-12, rel=1e-9)
        assert worst < 1e-15


@pytest.mark.parametrize("sizes, times, message", [
    ([0.04, 0.02, 0.01], [300e-12, 280e-12, 260e-12], "does not grow"),
    ([0.02, 0.02, 0.02], [300e-12, 301e-12, 302e-12], "two input sizes"),
    ([0.04, 0.02], [260e-12, 300e-12], "too few"),
    ([0.04, 0.0, 0.01], [260e-12, 300e-12, 330e-12], "missing or zero"),
    ([0.04, 0.02, 0.01], [260e-12, np.nan, 330e-12], "missing or zero"),
])
def test_a_garbled_resolve_fit_is_refused(sizes, times, message):
    with pytest.raises(c.CompressionError, match=message):
        c.resolve_fit(sizes, times)


def test_dead_band_is_the_input_that_resolves_at_the_allowance():
    assert c.dead_band(300e-12, 40e-12, 380e-12) == pytest.approx(0.02 * math.exp(-2), rel=1e-12)
    assert c.dead_band(300e-12, 40e-12, 260e-12) == pytest.approx(0.02 * math.exp(1), rel=1e-12)


def ramp_wave(t, changes, start_level):
    """A logic waveform from (time, level) changes, each a 10 ps ramp centred on its time."""
    times, levels = [t[0]], [start_level]
    for at, level in changes:
        times += [at - 5e-12, at + 5e-12]
        levels += [levels[-1], level]
    times.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, times, levels)


def clock_wave(t, frames, offset=120e-12):
    changes = []
    for frame in range(frames):
        edge = c.frame_start(frame) + offset
        changes += [(edge, VDD), (edge + c.CLOCK_PERIOD / 2, 0.0)]
    return ramp_wave(t, changes, 0.0), offset


def resolve_waves(rise, fall, missed_below=0.0):
    """The resolve run of a slicer whose latch output crosses at t0 + tau ln(20 mV / |dv|) after the
    clock, rise and fall each (t0, tau); the flop misses inputs smaller than missed_below."""
    values = c.resolve_frames()
    frames = c.FIRST_FRAME + len(values) + 1
    t = np.arange(0, c.frame_start(frames), 1e-12)
    clk, offset = clock_wave(t, frames)
    changes, captures = [], []
    for index, value in enumerate(values):
        t0, tau = rise if value > 0 else fall
        clock = c.frame_start(c.FIRST_FRAME + index) + offset
        changes.append((clock + t0 + tau * math.log(0.02 / abs(value)), VDD if value > 0 else 0.0))
        seen = value > 0 if abs(value) >= missed_below else values[index - 1] > 0
        captures.append((clock + 0.6 * c.CLOCK_PERIOD, VDD if seen else 0.0))
    start = 0.0 if values[0] > 0 else VDD
    return {"time": t, "v(clk)": clk, "v(d_even)": ramp_wave(t, changes, start),
            "v(even1)": ramp_wave(t, captures, start)}


def test_resolve_times_of_each_edge_and_the_frames_missed():
    waves = resolve_waves((300e-12, 40e-12), (340e-12, 30e-12), missed_below=0.008)
    found = c.resolve_times(waves, VDD)
    for direction, (t0, tau) in ((1, (300e-12, 40e-12)), (-1, (340e-12, 30e-12))):
        sizes, times = found[direction]
        assert sizes.tolist() == sorted(c.RESOLVE_SIZES)
        fitted = c.resolve_fit(sizes, times)
        assert fitted[0] == pytest.approx(t0, abs=0.5e-12)
        assert fitted[1] == pytest.approx(tau, abs=0.5e-12)
    small = min(c.RESOLVE_SIZES)
    assert sorted(c.missed_frames(waves, VDD)) == [-small, small]


def test_resolve_times_refuse_a_slicer_that_never_moves():
    waves = resolve_waves((300e-12, 40e-12), (340e-12, 30e-12))
    waves["v(d_even)"] = np.zeros_like(waves["time"])
    with pytest.raises(c.CompressionError, match="did not rise"):
        c.resolve_times(waves, VDD)


@pytest.mark.parametrize("rise, fall, edge", [((300e-12, 40e-12), (340e-12, 30e-12), -1),
                                              ((340e-12, 30e-12), (300e-12, 40e-12), 1)])
def test_the_wider_dead_band_is_taken_in_either_order(rise, fall, edge):
    resolve = {1: {"t0": rise[0], "tau": rise[1]}, -1: {"t0": fall[0], "tau": fall[1]}}
    found = c.worst_edge(resolve, {1: 400e-12, -1: 400e-12})
    assert found["edge"] == edge
    t0, tau = (rise, fall)[edge < 0]
    assert found["dead_band"] == pytest.approx(0.02 * math.exp(-(400e-12 - t0) / tau), rel=1e-12)


def allowance_waves(capture=560e-12, delay=100e-12, close=None, interleave=False):
    """The allowance run of a latch whose output follows its input delay later while open, into a flop
    that samples capture after the clock; with close, inputs after it never reach the output."""
    frames = c.FIRST_FRAME + c.ALLOW_FRAMES + 2
    t = np.arange(0, c.frame_start(frames), 1e-12)
    clk, offset = clock_wave(t, frames)
    changes, captures = [], []
    level = previous = 0.0
    for index, late in enumerate(c.allowance_delays()):
        frame = c.FIRST_FRAME + index
        clock = c.frame_start(frame) + offset
        new = VDD * (1 - frame % 2)
        at = clock + late - 130e-12 + delay

        # once the input comes after the latch has closed, the latch opens on the previous frame's input
        if close is not None and late - 130e-12 > close:
            changes.append((clock + delay, previous))
            seen = level = previous
        else:
            changes.append((at, new))
            seen = new if at < clock + capture else level
            level = new
        previous = new
        if interleave and index == c.ALLOW_FRAMES - 3:
            seen = new
        captures.append((clock + capture + 20e-12, seen))
    return {"time": t, "v(clk)": clk, "v(d_even)": ramp_wave(t, changes, 0.0), "v(even1)": ramp_wave(t, captures, 0.0)}


def test_allowance_of_each_edge_is_where_the_flop_stops_capturing():
    found = c.allowance(allowance_waves(capture=520e-12), VDD)
    for direction in (1, -1):
        assert found[direction] == pytest.approx(520e-12, abs=c.ALLOW_STEP / 2 + 1e-12)
    later = c.allowance(allowance_waves(capture=560e-12), VDD)
    assert later[1] == pytest.approx(560e-12, abs=c.ALLOW_STEP / 2 + 1e-12)


def test_allowance_when_the_latch_closes_before_the_flop_samples():
    found = c.allowance(allowance_waves(capture=700e-12, close=420e-12), VDD)
    for direction in (1, -1):
        assert found[direction] == pytest.approx(420e-12 + 100e-12, abs=c.ALLOW_STEP + 1e-12)


@pytest.mark.parametrize("changes, message", [({"capture": 200e-12}, "earliest edge is missed"),
                                              ({"capture": 900e-12}, "latest edge is captured"),
                                              ({"capture": 520e-12, "interleave": True}, "interleave")])
def test_an_allowance_sweep_that_does_not_bracket_it_fails(changes, message):
    with pytest.raises(c.CompressionError, match=message):
        c.allowance(allowance_waves(**changes), VDD)


# parameter file

def fitted_runs():
    nodes = {node: {"gain": 0.9, "sat": sat, "misfit": 0.01} for node, sat in zip(c.NODES, (0.9, 0.3, 0.2))}
    resolve = {1: {"t0": 300e-12, "tau": 40e-12, "misfit": 1e-12}, -1: {"t0": 340e-12, "tau": 30e-12, "misfit": 1e-12},
               "slicer_20mv_s": 250e-12, "missed": []}
    return nodes, resolve, {1: 450e-12, -1: 430e-12}


def test_parameters_carry_each_node_and_the_worse_edge():
    nodes, resolve, allowed = fitted_runs()
    items = c.parameters(nodes, resolve, allowed, {"m1": 1.8, "0": 1.7, "p1": 1.6})
    assert list(items) == c.keys()
    assert (items["sat_buf"], items["sat_sec1"], items["sat_sec2"]) == (0.9, 0.3, 0.2)
    assert (items["tap_gain_m1"], items["tap_gain_0"], items["tap_gain_p1"]) == (1.8, 1.7, 1.6)

    # rise: 20 mV e^-(150/40); fall: 20 mV e^-(90/30), the wider
    assert (items["resolve_s"], items["resolve_tau_s"], items["latch_allow_s"]) == (340e-12, 30e-12, 430e-12)
    figures = c.figures(nodes, resolve, allowed)
    assert figures["dead_band_mv"] == pytest.approx(20 * math.exp(-3), rel=1e-9)
    with pytest.raises(c.CompressionError, match="must be positive"):
        c.parameters(nodes, resolve, allowed, {"m1": 1.8, "0": 0.0, "p1": 1.6})


def test_a_parameter_file_without_the_new_keys_is_refused(tmp_path):
    assert fit.keys()[-len(c.keys()):] == c.keys()
    path = tmp_path / "old.txt"
    path.write_text("\n".join(f"{key} 1" for key in fit.keys() if key not in c.keys()) + "\n")
    with pytest.raises(fit.FitError, match="tap_gain_m1"):
        fit.read_params(path)


def undecided_below(monkeypatch, limit):
    """Make the latch output of every resolve frame with an input below limit never cross."""
    values = c.resolve_frames()
    original = c.edge_after

    def edge_after(t, v, level, start, stop, direction):
        index = round((start - 120e-12) / c.CLOCK_PERIOD) - c.FIRST_FRAME
        if 0 <= index < len(values) and abs(values[index]) < limit:
            return None
        return original(t, v, level, start, stop, direction)

    monkeypatch.setattr(c, "edge_after", edge_after)


def test_resolve_times_leave_out_the_sizes_that_never_resolve(monkeypatch):
    waves = resolve_waves((300e-12, 40e-12), (340e-12, 30e-12))
    undecided_below(monkeypatch, 0.008)
    found = c.resolve_times(waves, VDD)
    for direction, (t0, tau) in ((1, (300e-12, 40e-12)), (-1, (340e-12, 30e-12))):
        sizes, times = found[direction]
        assert sizes.tolist() == sorted(c.RESOLVE_SIZES)[1:]
        fitted = c.resolve_fit(sizes, times)
        assert fitted[1] == pytest.approx(tau, abs=0.5e-12)


def test_resolve_times_refuse_a_larger_input_undecided_than_a_smaller_one(monkeypatch):
    waves = resolve_waves((300e-12, 40e-12), (340e-12, 30e-12))
    values = c.resolve_frames()
    original = c.edge_after

    def edge_after(t, v, level, start, stop, direction):
        index = round((start - 120e-12) / c.CLOCK_PERIOD) - c.FIRST_FRAME
        if 0 <= index < len(values) and abs(values[index]) == max(c.RESOLVE_SIZES):
            return None
        return original(t, v, level, start, stop, direction)

    monkeypatch.setattr(c, "edge_after", edge_after)
    with pytest.raises(c.CompressionError, match="though it did for"):
        c.resolve_times(waves, VDD)
