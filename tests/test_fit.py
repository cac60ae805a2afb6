import math

import numpy as np
import pytest

from mekar import decks, fit, prbs, rawfile, timing

UI = fit.UI
GRID = np.arange(1, 2049) / fit.FFT_PERIOD

# the lane's legs swing +-400 mV each, so a symbol is +-800 mV differential open-circuit
LEVEL = 0.8


def pole_pulse(t, delay, corner, amplitude=1.0):
    """Response of a delay and a first-order pole to the transmitter's trapezoid symbol."""
    tau = 1 / (2 * math.pi * corner)
    ramp = timing.TX_RAMP

    def ramp_response(x):
        x = np.maximum(x, 0)
        return (x - tau * (1 - np.exp(-x / tau))) / ramp

    x = t - delay
    shape = ramp_response(x) - ramp_response(x - ramp) - ramp_response(x - UI) + ramp_response(x - UI - ramp)
    return amplitude * LEVEL * shape


def pole(freq, delay, corner, gain=1.0):
    return gain * np.exp(-2j * np.pi * freq * delay) / (1 + 1j * freq / corner)


# pulses

# The longer delay turns the first bin's phase past 90 degrees, as the channel's 13 ns does.
@pytest.mark.parametrize("delay", [3.2e-9, 17.3e-9])
def test_pulse_of_a_delay_and_a_pole(delay):
    corner = 2e9
    h = fit.pulse(GRID, pole(GRID, delay, corner))
    t = np.arange(len(h)) * fit.STEP
    expected = pole_pulse(t, delay, corner)
    assert np.abs(h - expected).max() < 0.004 * expected.max()
    top, at = fit.peak(h)
    assert top == pytest.approx(expected.max(), rel=0.005)
    assert at == pytest.approx(t[np.argmax(expected)], abs=fit.STEP)


def test_pulse_time_reference_gain_and_sign():
    delay, corner = 3.2e-9, 2e9
    base = fit.pulse(GRID, pole(GRID, delay, corner))
    later = fit.pulse(GRID, pole(GRID, delay + UI, corner))
    doubled = fit.pulse(GRID, pole(GRID, delay, corner, gain=2.0))
    flipped = fit.pulse(GRID, pole(GRID, delay, corner, gain=-1.0))
    shift = int(round(UI / fit.STEP))
    assert np.allclose(later[shift:], base[:-shift], atol=1e-6)
    assert fit.peak(doubled)[0] == pytest.approx(2 * fit.peak(base)[0], rel=1e-9)
    assert fit.peak(flipped)[0] < 0.01 * fit.peak(base)[0]
    assert fit.peak(-flipped)[0] == pytest.approx(fit.peak(base)[0], rel=1e-9)


def test_pulse_of_a_flat_channel_is_the_symbol_from_time_zero():
    h = fit.pulse(GRID, np.ones(GRID.size))
    t = np.arange(len(h)) * fit.STEP
    middle = (t > timing.TX_RAMP + 50e-12) & (t < UI - 50e-12)
    assert np.allclose(h[middle], LEVEL, rtol=0.02)
    assert np.abs(h[(t > UI + timing.TX_RAMP + 100e-12) & (t < 20e-9)]).max() < 0.02
    # half way up the first ramp
    assert np.interp(timing.TX_RAMP / 2, t, h) == pytest.approx(LEVEL / 2, rel=0.03)


def pwl_values(text, times):
    numbers = [float(word) for word in text[4:-1].split()]
    return np.interp(times, numbers[0::2], numbers[1::2])


def test_symbol_matches_the_lane_pwl():
    """Bits 1, 0, 1 through the lane's own PWL equal the sum of three symbols from the start of data."""
    points = decks.tx_wave([1, 0, 1])
    t = timing.DATA_START + np.arange(-12, 95) * fit.STEP
    lane_source = pwl_values(decks.pwl(points, timing.TX_CM, 2), t) - pwl_values(decks.pwl(points, timing.TX_CM, -2), t)
    full = np.arange(1, 4097) / fit.FFT_PERIOD
    h = fit.pulse(full, np.ones(full.size))
    steps = np.arange(len(h)) * fit.STEP

    def symbol(x):
        return np.interp(x, steps, h, left=0.0)

    relative = t - timing.DATA_START
    summed = symbol(relative) - symbol(relative - UI) + symbol(relative - 2 * UI)
    # the band-limited corners ring by up to 2 % of a 1.6 V edge; one step of shift would leave 0.25 V
    assert np.abs(summed - lane_source).max() < 0.04 * LEVEL
    assert fit.symbol_level() == pytest.approx(LEVEL)


def test_pulse_refuses_a_wrong_grid_or_shape():
    with pytest.raises(fit.FitError, match="grid"):
        fit.pulse(GRID * 1.01, np.ones(GRID.size))
    with pytest.raises(fit.FitError, match="does not match"):
        fit.pulse(GRID, np.ones(GRID.size - 1))
    with pytest.raises(fit.FitError, match="not finite"):
        fit.pulse(GRID, np.full(GRID.size, np.nan))


def test_window_and_cut_tail():
    pulses = {}
    for code in fit.SPACINGS:
        pulses[("m1", code)] = fit.pulse(GRID, pole(GRID, 10e-9 + code * 1e-12, 2e9))
    start, count = fit.window(pulses)
    assert start * fit.STEP == pytest.approx(10e-9 + 0.4e-9 - fit.PRECURSOR_UI * UI, abs=0.2e-9)
    assert count == fit.WINDOW_UI * 32
    assert fit.tail_fraction(pulses[("m1", 0)], start, count) < 1e-3
    # an echo of a tenth, 80 UI later, is cut whole
    echo = fit.pulse(GRID, pole(GRID, 10e-9, 2e9) + 0.1 * pole(GRID, 10e-9 + 80 * UI, 2e9))
    assert fit.tail_fraction(echo, start, count) == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_window_starts_at_the_earliest_pre_tap_peak_in_either_order(order):
    pulses = {("m1", code): fit.pulse(GRID, pole(GRID, 10e-9 + order * code * 20e-12, 2e9)) for code in fit.SPACINGS}
    start, _ = fit.window(pulses)
    earliest = min(fit.peak(h)[1] for h in pulses.values())
    assert start * fit.STEP == pytest.approx(earliest - fit.PRECURSOR_UI * UI, abs=fit.STEP)


def test_spacing_delay_from_tap_transfers():
    transfers = {}
    for code in fit.SPACINGS:
        transfers[("m1", code)] = pole(GRID, 0.3e-9, 3e9)
        transfers[("0", code)] = pole(GRID, 0.3e-9 + 450e-12 + code * 10e-12, 3e9)
    delays = fit.spacing_delays(GRID, transfers)
    assert delays[0] == pytest.approx(450e-12, rel=1e-6)
    assert delays[5] == pytest.approx(500e-12, rel=1e-6)


# tap transfers on the coarse grid

FINE = np.arange(1, fit.FREQ_BINS + 1) * fit.FREQ_STEP
COARSE = np.arange(0, fit.FREQ_BINS + 1, fit.FFE_STRIDE) * fit.FREQ_STEP


@pytest.mark.parametrize("delay, corner, gain", [(1.1e-9, 2.5e9, 0.8), (0.3e-9, 1e9, -2.0)])
def test_interpolated_transfer_matches_the_whole_grid(delay, corner, gain):
    exact = pole(FINE, delay, corner, gain)
    found = fit.interpolate_transfer(COARSE, pole(COARSE, delay, corner, gain), FINE)
    assert np.max(np.abs(found - exact)) < 2e-3 * abs(gain)
    assert np.abs(found[0]) == pytest.approx(abs(gain), rel=1e-3)
    pulses = fit.pulse(FINE, found), fit.pulse(FINE, exact)
    assert np.max(np.abs(pulses[0] - pulses[1])) < 2e-3 * np.max(np.abs(pulses[1]))


def test_interpolated_transfer_keeps_the_delay():
    # a delay in the wrong sense, or half of it, would move the 500 MHz group delay by far more than 1 ps
    found = fit.interpolate_transfer(COARSE, pole(COARSE, 0.8e-9, 20e9), FINE)
    index = int(np.argmin(np.abs(FINE - 500e6)))
    turn = np.angle(found[index + 1] / found[index - 1])
    assert -turn / (2 * np.pi * (FINE[index + 1] - FINE[index - 1])) == pytest.approx(0.8e-9 + 1 / (2 * np.pi * 20e9),
                                                                                      abs=1e-12)


def test_interpolated_transfer_refuses_gaps_zeros_and_shapes():
    transfer = pole(COARSE, 1e-9, 2e9)
    with pytest.raises(fit.FitError, match="outside the simulated"):
        fit.interpolate_transfer(COARSE[1:], transfer[1:], FINE)
    with pytest.raises(fit.FitError, match="outside the simulated"):
        fit.interpolate_transfer(COARSE[:-1], transfer[:-1], FINE)
    with pytest.raises(fit.FitError, match="zero or not finite"):
        fit.interpolate_transfer(COARSE, np.where(COARSE == COARSE[5], 0, transfer), FINE)
    with pytest.raises(fit.FitError, match="zero or not finite"):
        fit.interpolate_transfer(COARSE, np.where(COARSE == COARSE[5], np.nan, transfer), FINE)
    with pytest.raises(fit.FitError, match="does not match"):
        fit.interpolate_transfer(COARSE, transfer[:-1], FINE)
    with pytest.raises(fit.FitError, match="do not rise"):
        fit.interpolate_transfer(COARSE[::-1], transfer[::-1], FINE)


# noise gram

def test_noise_gram_of_flat_transfers():
    ones = np.ones(GRID.size)
    gram = fit.noise_gram(GRID, [ones, 2 * ones, -ones])
    power = fit.NOISE_RMS ** 2
    assert gram[0, 0] == pytest.approx(power, rel=1e-9)
    assert gram[1, 1] == pytest.approx(4 * power, rel=1e-9)
    assert gram[0, 2] == pytest.approx(-power, rel=1e-9)
    assert gram[1, 2] == gram[2, 1]


def test_noise_gram_of_a_pole_and_a_short_sweep():
    corner = 1e9
    gram = fit.noise_gram(GRID, [pole(GRID, 0.0, corner)])
    expected = fit.NOISE_RMS ** 2 / fit.NOISE_BAND * corner * math.atan(fit.NOISE_BAND / corner)
    assert gram[0, 0] == pytest.approx(expected, rel=1e-3)
    with pytest.raises(fit.FitError, match="short of the noise band"):
        fit.noise_gram(GRID[:100], [np.ones(100)])


# large-signal curves

def test_tanh_fit_recovers_gain_and_saturation():
    vin = np.arange(-0.5, 0.5001, 0.01)
    vout = 0.003 + 0.35 * np.tanh(1.6 * vin / 0.35)
    gain, level, worst = fit.tanh_fit(vin, vout)
    assert gain == pytest.approx(1.6, rel=0.01)
    assert level == pytest.approx(0.35, rel=0.01)
    assert worst < 0.005


def test_tanh_fit_refuses_a_negative_or_garbled_curve():
    vin = np.arange(-0.5, 0.5001, 0.01)
    with pytest.raises(fit.FitError, match="sign"):
        fit.tanh_fit(vin, -np.tanh(vin))
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.tanh_fit(vin[::-1], np.tanh(vin))
    with pytest.raises(fit.FitError, match="not finite"):
        fit.tanh_fit(vin, np.where(vin > 0.2, np.nan, vin))


def test_weights_relative_to_full_code_and_monotonic():
    found = {}
    for tap in fit.TAPS:
        for code in fit.TAP_CODES:
            found[(tap, code)] = {"gain": 0.03 * code, "sat": 0.006 * code, "misfit": 0.0}
    params = fit.curve_parameters(found)
    assert params["weight_0"] == pytest.approx([code / 63 for code in fit.TAP_CODES])
    assert params["sat_p1"][-1] == pytest.approx(0.378)
    found[("p1", 16)]["gain"] = 0.03 * 40
    with pytest.raises(fit.FitError, match="p1.*monotonic"):
        fit.curve_parameters(found)


# threshold DAC

def test_staircase_sets_each_level_in_the_precharge_before_its_edge():
    points = fit.staircase([0.1, -0.2, 0.3], 2)
    times, values = np.array(points).T
    edges = fit.cycle_edge(np.arange(2, 5))
    held = np.interp(edges, times, values)
    assert held == pytest.approx([0.1, -0.2, 0.3])

    # every level is in place well before its edge and after the previous cycle's evaluation
    for index in (1, 2):
        change = edges[index] - 0.35 * timing.CLOCK_PERIOD
        assert np.interp(change - 1e-12, times, values) == pytest.approx([0.1, -0.2, 0.3][index - 1])
        assert change > edges[index - 1] + 0.5 * timing.CLOCK_PERIOD


def test_code_steps_give_each_bit_its_levels():
    rows = fit.code_steps([(0.0, -64), (5e-9, 64)])
    assert [row[0][1] for row in rows] == decks.bits(-64, 8)
    assert [row[-1][1] for row in rows] == decks.bits(64, 8)
    assert rows[7][1:] == [(5e-9, 1), (5e-9 + fit.DAC_EDGE, 0)]


def test_first_flip_of_a_rising_staircase():
    levels = np.linspace(-0.6, 0.6, 25)
    decisions = (levels > 0.137).astype(int)
    assert fit.first_flip(levels, decisions) == pytest.approx(0.125)
    with pytest.raises(fit.FitError, match="does not flip"):
        fit.first_flip(levels, (levels > 0.7).astype(int))
    with pytest.raises(fit.FitError, match="does not flip"):
        fit.first_flip(levels, (levels > -0.7).astype(int))


@pytest.mark.parametrize("hysteresis", [0.0, 0.004, -0.004])
def test_up_down_flips_take_out_the_hysteresis(hysteresis):
    levels = fit.fine_levels(0.1)
    half = len(levels) // 2
    step = levels[1] - levels[0]
    threshold = 0.1 + 0.3 * step
    decisions = np.concatenate([(levels[:half] > threshold + hysteresis).astype(int),
                                (levels[half:] > threshold - hysteresis).astype(int)])
    assert fit.up_down_flips(levels, decisions) == pytest.approx(threshold, abs=0.5 * step)
    with pytest.raises(fit.FitError, match="both ways"):
        fit.up_down_flips(levels, np.ones(levels.size, dtype=int))


def test_settle_time_of_each_direction():
    first, step_at = 4, fit.cycle_edge(4) - 0.5e-9
    edges = fit.cycle_edge(first + np.arange(30))

    # up: the threshold rises from -0.1 to 0.1 through the input at 0.026 between the 7th and 8th edge
    decisions = (edges < edges[7] - 0.1e-9).astype(int)
    share, time, early = fit.settle_time(0.026, decisions, (-0.1, 0.1), first, step_at)
    assert share == pytest.approx(0.63) and not early
    assert time == pytest.approx(0.5 * (edges[6] + edges[7]) - step_at)

    # down: decisions go from 0 to 1
    share, time, early = fit.settle_time(-0.026, 1 - decisions, (0.1, -0.1), first, step_at)
    assert share == pytest.approx(0.63) and time == pytest.approx(0.5 * (edges[6] + edges[7]) - step_at)

    # a change by the first edge only bounds the time
    share, time, early = fit.settle_time(0.026, np.zeros(30, dtype=int), (-0.1, 0.1), first, step_at)
    assert early and time == pytest.approx(0.25e-9)
    with pytest.raises(fit.FitError, match="never changed"):
        fit.settle_time(0.026, np.ones(30, dtype=int), (-0.1, 0.1), first, step_at)
    with pytest.raises(fit.FitError, match="go back"):
        fit.settle_time(0.026, np.array([1, 0, 1] + [0] * 27), (-0.1, 0.1), first, step_at)
    with pytest.raises(fit.FitError, match="outside it"):
        fit.settle_time(0.15, decisions, (-0.1, 0.1), first, step_at)


def test_settle_fit_of_first_order_points():
    tau, delay = 11e-9, 0.4e-9
    points = [(share, delay - tau * math.log(1 - share), False) for share in (0.5, 0.8)]
    assert fit.settle_fit(points, 0.5e-9)[:2] == pytest.approx((tau, delay))
    found = fit.settle_fit(points[:1], 0.5e-9)
    assert found[0] == pytest.approx((delay - tau * math.log(0.5)) / math.log(2)) and found[2]
    bound = fit.settle_fit([(0.63, 0.25e-9, True)], 0.5e-9)
    assert bound == pytest.approx((0.5e-9 / -math.log(0.37), 0.0, False))
    with pytest.raises(fit.FitError, match="larger share first"):
        fit.settle_fit([(0.5, 10e-9, False), (0.8, 5e-9, False)], 0.5e-9)


@pytest.mark.parametrize("rise, fall", [(8e-9, 12e-9), (12e-9, 8e-9)])
def test_dac_figures_take_the_slower_direction(rise, fall):
    settles = [(1, 0.63, rise, False), (-1, 0.63, fall, False)]
    found = fit.dac_figures((-0.13, 0.14), (-0.128, 0.128), settles, 0.5e-9)
    assert found["dac_lsb_v"] == pytest.approx(0.002)
    slower = max(rise, fall) / -math.log(0.37)
    assert found["dac_tau_s"] == pytest.approx(slower)
    assert found["settle_s"] == pytest.approx(slower * math.log(128))
    assert found["tau_resolved"] == 1

    # a step of the wrong sign is kept as it is
    assert fit.dac_figures((0.14, -0.13), (0.128, -0.128), settles, 0.5e-9)["dac_lsb_v"] == pytest.approx(-0.002)


def test_threshold_deck_drives_each_slicer_alone():
    context = {"corner": "typical", "prelude": ["* models"], "vdd": 1.2}
    slicers = [(fit.staircase([0.1, 0.2], 2), [(0.0, 64)]), ([(0.0, 0.05)], [(0.0, -64), (3.5e-9, 64)])]
    deck = fit.threshold_deck(context, "fine", slicers, 6)
    assert "x1 in_p1 in_n1 clk1 q1 qb1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 nbias vdd 0 slicer" in deck
    assert "vip1 ip1 scm PWL(0.000000e+00 0.025000)" in deck and "vin1 in1 scm PWL(0.000000e+00 -0.025000)" in deck
    assert "vt1_7 t1_7_src 0 PWL(0.000000e+00 1.2 3.500000e-09 1.2 3.520000e-09 0)" in deck
    assert "wrdata fine.txt v(q0) v(q1)" in deck and "tran 10p 6.100000e-09 0 1e-10" in deck


# slicer offset from the ramp

def test_ramp_flips_average_both_directions():
    edges = fit.SLICER_CLOCK_START + np.arange(200) * timing.CLOCK_PERIOD
    inputs = fit.slicer_ramp_input(edges)
    offset, hysteresis = 0.011, 0.003
    state, decisions = 0, []
    for value in inputs:
        state = int(value > offset + (-hysteresis if state else hysteresis))
        decisions.append(state)
    times = np.sort(np.concatenate([edges + 0.5e-9, edges + 0.99e-9]))
    q = np.repeat(np.array(decisions, dtype=float) * 1.2, 2)
    found = fit.ramp_flips(times, q, 1.2)
    assert found == pytest.approx(offset, abs=1.5e-3)


def test_ramp_flips_out_of_range():
    edges = fit.SLICER_CLOCK_START + np.arange(200) * timing.CLOCK_PERIOD
    times = np.sort(np.concatenate([edges + 0.5e-9, edges + 0.99e-9]))
    with pytest.raises(fit.FitError, match="out of the ramp"):
        fit.ramp_flips(times, np.zeros(times.size), 1.2)


def test_sigma_refuses_samples_without_mismatch():
    assert fit.sigma([1.0, -1.0, 1.0, -1.0], "x") == pytest.approx(math.sqrt(4 / 3))
    with pytest.raises(fit.FitError, match="did not act"):
        fit.sigma([0.002] * 8, "slicer offset")


# parameter file

def full_params():
    params = {"corner": "typical", "channel": "16db", "ui_s": UI, "step_s": fit.STEP, "pulse_start_s": 11e-9,
              "tap_codes": list(fit.TAP_CODES), "latency_even_s": 175e-12, "latency_odd_s": 181e-12,
              "dac_lsb_v": 0.002, "dac_tau_s": 11e-9, "slicer_offset_sigma_v": 0.008,
              "ffe_offset_sigma_v": 0.018, "amp_gain": 2.5, "amp_dac_lsb_v": 2e-3, "amp_offset_sigma_v": 4e-3}
    for tap in fit.TAPS:
        params[f"weight_{tap}"] = [code / 63 for code in fit.TAP_CODES]
        params[f"sat_{tap}"] = [0.006 * code for code in fit.TAP_CODES]
        for code in fit.SPACINGS:
            params[f"pulse_{tap}_{code}"] = [0.0, 0.1, 0.25, -0.01]
    for code in fit.SPACINGS:
        params[f"noise_gram_{code}"] = list(np.eye(3).flatten() * 1e-7)
    params.update({"tap_gain_m1": 1.8, "tap_gain_0": 1.7, "tap_gain_p1": 1.6, "sat_buf": 0.9, "sat_sec1": 0.3,
                   "sat_sec2": 0.2, "resolve_v": 0.02, "resolve_s": 300e-12, "resolve_tau_s": 40e-12,
                   "latch_allow_s": 450e-12})
    return params


def test_parameter_file_format(tmp_path):
    path = tmp_path / "typical_16db.txt"
    fit.write_params(path, full_params(), ["typical corner"])
    lines = path.read_text().splitlines()
    assert lines[0] == f"# {fit.GENERATOR}"
    assert "make params" in lines[0] and "do not edit" in lines[0]
    body = [line for line in lines if not line.startswith("#")]
    assert [line.split()[0] for line in body] == fit.keys()
    found = fit.read_params(path)
    assert found["corner"] == ["typical"]
    assert found["tap_codes"] == ["1", "8", "16", "32", "63"]
    assert [float(value) for value in found["pulse_p1_15"]] == [0.0, 0.1, 0.25, -0.01]
    assert len(found["noise_gram_3"]) == 9
    assert float(found["latency_odd_s"][0]) == 181e-12


def test_parameter_writer_refuses_missing_unknown_and_nan(tmp_path):
    params = full_params()
    del params["dac_tau_s"]
    with pytest.raises(fit.FitError, match="dac_tau_s"):
        fit.write_params(tmp_path / "a.txt", params)
    params = dict(full_params(), pulse_0_16=[0.0])
    with pytest.raises(fit.FitError, match="pulse_0_16"):
        fit.write_params(tmp_path / "b.txt", params)
    params = full_params()
    del params["sat_sec1"]
    with pytest.raises(fit.FitError, match="sat_sec1"):
        fit.write_params(tmp_path / "d.txt", params)
    params = dict(full_params(), dac_lsb_v=float("nan"))
    with pytest.raises(fit.FitError, match="not finite"):
        fit.write_params(tmp_path / "c.txt", params)


def test_committed_sigmas(tmp_path):
    path = tmp_path / "typical_16db.txt"
    fit.write_params(path, full_params())
    assert fit.committed_sigmas("typical", path) == {"slicer_offset_sigma_v": 0.008, "ffe_offset_sigma_v": 0.018}
    with pytest.raises(fit.FitError, match="make params"):
        fit.committed_sigmas("typical", tmp_path / "slow_16db.txt")
    path.write_text(path.read_text().replace("ffe_offset_sigma_v 0.018", "ffe_offset_sigma_v 18mV"))
    with pytest.raises(fit.FitError, match="does not parse"):
        fit.committed_sigmas("typical", path)


def test_committed_sigmas_of_a_file_from_before_the_amplifier(tmp_path):
    path = tmp_path / "typical_16db.txt"
    fit.write_params(path, full_params())
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("amp_")))
    assert fit.committed_sigmas("typical", path) == {"slicer_offset_sigma_v": 0.008, "ffe_offset_sigma_v": 0.018}
    with pytest.raises(fit.FitError, match="lacks"):
        fit.read_params(path)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("slicer_offset")))
    with pytest.raises(fit.FitError, match="slicer_offset_sigma_v"):
        fit.committed_sigmas("typical", path)


# ngspice output

def test_missing_or_garbled_raw_file(tmp_path):
    with pytest.raises(fit.FitError, match="wrote no ffe_ac.raw"):
        fit.read_plots(tmp_path / "ffe_ac.raw", 16, "tap transfers")
    garbled = tmp_path / "curves.raw"
    garbled.write_text("Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n")
    with pytest.raises(fit.FitError, match="curves.raw is garbled"):
        fit.read_plots(garbled, 15, "large-signal curves")


def test_short_raw_file_names_what_is_missing(tmp_path):
    path = tmp_path / "curves.raw"
    path.write_text("Title: t\nDate: d\nPlotname: DC transfer characteristic\nFlags: real\n"
                    "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tvin\tvoltage\n\t1\tvout\tvoltage\n"
                    "Values:\n 0\t-0.1\n\t-0.2\n 1\t0.1\n\t0.2\n")
    with pytest.raises(fit.FitError, match="holds 1 plots where the large-signal curves need 15"):
        fit.read_plots(path, 15, "large-signal curves")


def test_garbled_waveform_table(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("time v(q0) v(q1)\n" + "0 0.8 0.9\n" * 12 + "1e-9 0.8 nine\n")
    with pytest.raises(fit.FitError, match="threshold DAC run: .*garbled"):
        fit.read_table(path, "threshold DAC run")
    with pytest.raises(fit.FitError, match="threshold DAC run: no waveform file"):
        fit.read_table(tmp_path / "none.txt", "threshold DAC run")


def test_missing_figure_in_a_log():
    with pytest.raises(fit.FitError, match="printed no ffe_offset_3"):
        fit.figure({"ffe_offset_0": 0.01}, "ffe_offset_3", "FFE offset")


# transient cursor fit of the cross-check

def synthetic(cursors, sequence, delay, start=1e-9):
    """Sum of shifted, linearly ramped pulses: an NRZ through a known FIR, sampled finely."""
    symbols = 2.0 * np.asarray(sequence) - 1
    t = np.arange(start - 1e-9, start + (len(sequence) + 8) * timing.UI, 5e-12)
    v = np.zeros_like(t)
    for k, symbol in enumerate(symbols):
        for j, value in enumerate(cursors):
            centre = start + (k + j) * timing.UI + delay
            v += symbol * value * np.clip(1 - np.abs(t - centre) / timing.UI, 0, None)
    return t, v


def test_fit_cursors_recovers_a_known_pulse():
    sequence = prbs.prbs7(160)
    cursors = [0.0, 0.01, 0.1, 0.03, -0.01]
    t, v = synthetic(cursors, sequence, delay=0.0)
    table = fit.fit_cursors(t, v, sequence, 1e-9, first=0, phases=10, cursors=8)
    assert table[0, :5] == pytest.approx(cursors, abs=1e-6)
    main = int(np.argmax(table[0]))
    assert main == 2 and table[0, main + 1] > 0


def test_fit_cursors_needs_enough_samples():
    sequence = prbs.prbs7(20)
    t, v = synthetic([0.1], sequence, 0.0)
    with pytest.raises(fit.FitError):
        fit.fit_cursors(t, v, sequence, 1e-9, cursors=12)


def test_fit_cursors_with_a_latency_window():
    sequence = prbs.prbs7(200)
    cursors = [0.0] * 20 + [0.02, 0.12, 0.04, 0.01]
    t, v = synthetic(cursors, sequence, delay=0.0)
    assert fit.latency(t, v, sequence, 1e-9, longest=40) == 21
    table = fit.fit_cursors(t, v, sequence, 1e-9, first=19, phases=4, cursors=8)
    assert table[0, :5] == pytest.approx([0.0, 0.02, 0.12, 0.04, 0.01], abs=1e-6)


def test_latency_needs_a_long_record():
    sequence = prbs.prbs7(60)
    t, v = synthetic([0.1], sequence, 0.0)
    with pytest.raises(fit.FitError):
        fit.latency(t, v, sequence, 1e-9, longest=40)


# amplifier keys

def test_amplifier_keys_refer_the_step_and_offset_to_the_input():
    found = fit.amplifier_keys(2.5, 4e-3, 10e-3)
    assert found == pytest.approx({"amp_gain": 2.5, "amp_dac_lsb_v": 1.6e-3, "amp_offset_sigma_v": 4e-3}, rel=1e-12)

    # another gain moves both, so the gain is not taken for the step or the sigma
    found = fit.amplifier_keys(2.0, 5e-3, 3e-3)
    assert found == pytest.approx({"amp_gain": 2.0, "amp_dac_lsb_v": 2.5e-3, "amp_offset_sigma_v": 1.5e-3}, rel=1e-12)


@pytest.mark.parametrize("figures, message", [
    ((2.5, -4e-3, 10e-3), "a higher code must move it down"),
    ((2.5, 0.0, 10e-3), "a higher code must move it down"),
    ((0.0, 4e-3, 10e-3), "gain is 0.0; it must be positive"),
    ((-2.5, 4e-3, 10e-3), "gain is -2.5; it must be positive"),
    ((2.5, 4e-3, -1e-3), "offset sigma is -0.001"),
    ((float("nan"), 4e-3, 10e-3), "gain is nan"),
    ((2.5, float("inf"), 10e-3), "dac_step_v is inf"),
    ((2.5, 4e-3, None), "offset_sigma_v is None, not a number"),
    ((2.5, "4e-3", 10e-3), "dac_step_v is '4e-3', not a number"),
])
def test_amplifier_keys_refuse_bad_figures(figures, message):
    with pytest.raises(fit.FitError, match=message):
        fit.amplifier_keys(*figures)


def test_amplifier_keys_open_in_the_model(tmp_path):
    import modelcase as mc
    mc.build()
    lib = mc.library()
    path = mc.write(tmp_path / "p.txt", mc.parameters(**fit.amplifier_keys(2.5, 4e-3, 10e-3)))
    assert lib.mekar_model_open(str(path).encode(), 0) == 0
    lib.mekar_model_close()


# slicer input and amplifier

def test_slicer_capacitance_of_both_inputs():
    assert fit.slicer_capacitance({"slicer_cin_p": 8e-15, "slicer_cin_n": 8.4e-15}) == pytest.approx(8.2e-15)
    with pytest.raises(fit.FitError, match="positive capacitance"):
        fit.slicer_capacitance({"slicer_cin_p": 8e-15, "slicer_cin_n": -8e-15})
    with pytest.raises(fit.FitError, match="read 8 and 12 fF"):
        fit.slicer_capacitance({"slicer_cin_p": 8e-15, "slicer_cin_n": 12e-15})
    with pytest.raises(fit.FitError, match="printed no slicer_cin_n"):
        fit.slicer_capacitance({"slicer_cin_p": 8e-15})


def test_zero_crossing_interpolates_and_needs_exactly_one():
    vin = np.linspace(-0.3, 0.3, 121)
    assert fit.zero_crossing(vin, 2.0 * (vin - 0.0123)) == pytest.approx(0.0123, abs=1e-12)
    assert fit.zero_crossing(vin, np.tanh(3 * (vin + 0.041))) == pytest.approx(-0.041, abs=1e-4)
    with pytest.raises(fit.FitError, match="0 times"):
        fit.zero_crossing(vin, vin + 1.0)
    with pytest.raises(fit.FitError, match="2 times"):
        fit.zero_crossing(vin, vin ** 2 - 0.01)
    with pytest.raises(fit.FitError, match="not finite"):
        fit.zero_crossing(vin, np.where(vin > 0.2, np.nan, vin))


def test_compression_point_of_a_tanh_on_either_side():
    vin = np.linspace(-0.4, 0.4, 161)
    gain, level = 2.0, 0.5
    # tanh(x) / x = 10^(-1/20) at x = 0.61246
    expected = 0.61246 * level / gain
    assert fit.compression_input(vin, level * np.tanh(gain * vin / level), gain) == pytest.approx(expected, rel=2e-3)

    # one side harder than the other: the smaller input counts, in either order
    soft = np.where(vin > 0, level * np.tanh(gain * vin / level), 2 * level * np.tanh(gain * vin / (2 * level)))
    hard = np.where(vin < 0, level * np.tanh(gain * vin / level), 2 * level * np.tanh(gain * vin / (2 * level)))
    assert fit.compression_input(vin, soft, gain) == pytest.approx(expected, rel=2e-3)
    assert fit.compression_input(vin, hard, gain) == pytest.approx(expected, rel=2e-3)
    with pytest.raises(fit.FitError, match="too short"):
        fit.compression_input(vin, gain * vin, gain)


def test_dac_step_is_the_fall_per_code():
    codes = (-31, -16, 0, 16, 31)
    step, worst = fit.dac_step(codes, [0.004 - 0.0036 * code for code in codes])
    assert step == pytest.approx(0.0036) and worst == pytest.approx(0, abs=1e-12)
    step, _ = fit.dac_step(codes, [0.0036 * code for code in codes])
    assert step == pytest.approx(-0.0036)
    with pytest.raises(fit.FitError, match="too few"):
        fit.dac_step((0, 0, 31), [0.0, 0.0, 0.1])


def sweep_plot(vin, vout, cm=0.85):
    return rawfile.RawPlot("amp", "DC transfer characteristic", False, "v-sweep",
                           {"v-sweep": vin, "vin": vin, "vout": vout, "cm": np.full(vin.size, cm)})


def amp_sweeps(gain=2.0, level=0.6, step_v=0.0036, offset_v=0.002):
    """Sweeps of an amplifier whose output is level tanh(gain (vin + offset) / level) less step_v a code."""
    vin = np.arange(-fit.AMP_SWEEP_V, fit.AMP_SWEEP_V + 1e-9, fit.AMP_SWEEP_STEP)
    plots = []
    for code in fit.AMP_DAC_CODES:
        shift = offset_v - code * step_v / gain
        plots.append(sweep_plot(vin, level * np.tanh(gain * (vin + shift) / level), 0.84 + 0.001 * code))
    return plots


def test_amp_curves_give_gain_step_and_range_of_a_known_amplifier():
    found = fit.amp_curves(amp_sweeps(), "amp.raw")
    assert found["gain"] == pytest.approx(2.0, rel=2e-3)
    assert found["sat"] == pytest.approx(0.6, rel=1e-2)
    assert found["dac_step"] == pytest.approx(0.0036, rel=2e-2)
    assert found["linear"] == pytest.approx(0.61246 * 0.6 / 2.0, rel=1e-2)
    assert found["output_cm"] == pytest.approx(0.84)
    assert found["crossings"][fit.AMP_DAC_CODES.index(0)] == pytest.approx(-0.002, abs=1e-5)
    keys = fit.amplifier_keys(found["gain"], found["dac_step"], 0.008)
    assert keys["amp_dac_lsb_v"] == pytest.approx(0.0018, rel=2e-2)
    assert keys["amp_offset_sigma_v"] == pytest.approx(0.004, rel=2e-3)

    # a DAC that moves the output up for a positive code is measured as it is, and the keys refuse it
    found = fit.amp_curves(amp_sweeps(step_v=-0.0036), "amp.raw")
    assert found["dac_step"] == pytest.approx(-0.0036, rel=2e-2)
    with pytest.raises(fit.FitError, match="must move it down"):
        fit.amplifier_keys(found["gain"], found["dac_step"], 0.008)


def test_amp_curves_refuse_a_sweep_without_zero_or_a_missing_vector():
    plots = amp_sweeps()
    vin = np.linspace(0.01, 0.3, 30)
    plots[0] = sweep_plot(vin, 2 * vin)
    with pytest.raises(fit.FitError, match="does not pass zero input"):
        fit.amp_curves(plots, "amp.raw")
    plots = amp_sweeps()
    del plots[2].vectors["cm"]
    with pytest.raises(fit.FitError, match="has no cm"):
        fit.amp_curves(plots, "amp.raw")


def test_amp_decks_load_the_amplifier_with_its_slicers():
    context = {"corner": "typical", "prelude": ["* models"], "vdd": 1.2, "slicer_input_f": 8e-15,
               "netlist": "cells.spice"}
    deck = fit.amp_deck(context, 0.8512)
    assert "vcm scm 0 0.851200" in deck
    assert "xdut in_n in_p out_n out_p t0 t1 t2 t3 t4 t_neg nbias pbias vdd 0 slicer_amp" in deck
    assert "cl_p out_p 0 2.9e-14" in deck
    assert deck.count("write amp.raw") == len(fit.AMP_DAC_CODES)

    # code -31 sets every magnitude bit and the sign, and code -16 clears bits 0 to 3
    first = deck.split("dc vsw")[0]
    assert all(f"alter vt{index} dc = 1.2" in first for index in range(5)) and "alter vt_neg dc = 1.2" in first
    second = deck.split("dc vsw")[1]
    assert all(f"alter vt{index} dc = 0" in second for index in range(4)) and "alter vt_neg" not in second


def test_curve_saturations_scale_with_the_amplifier_and_weights_do_not():
    found = {(tap, code): {"gain": 0.02 * code, "sat": 0.005 * code} for tap in fit.TAPS for code in fit.TAP_CODES}
    plain = fit.curve_parameters(found)
    scaled = fit.curve_parameters(found, 2.5)
    assert scaled["weight_0"] == plain["weight_0"]
    assert scaled["sat_p1"] == pytest.approx([2.5 * value for value in plain["sat_p1"]])
    with pytest.raises(fit.FitError, match="scale"):
        fit.curve_parameters(found, 0.0)


def test_tap_transfers_are_taken_at_the_slicer_inputs():
    context = {"corner": "typical", "prelude": [], "vdd": 1.2, "slicer_input_f": 8e-15, "slicer_amp": True,
               "slicer": True, "netlist": "cells.spice"}
    deck = fit.ffe_deck(context, "0")
    assert "write ffe_ac.raw v(pad_p) v(pad_n) v(sum_p) v(sum_n) v(se_p) v(se_n)" in deck
    assert "xamp_e sum_n sum_p se_n se_p" in deck and "xamp_o sum_n sum_p so_n so_p" in deck
    assert "cslicers_se_p se_p 0 2.4e-14" in deck and "xs_ee" not in deck
    with pytest.raises(fit.FitError, match="not been measured"):
        fit.ffe_deck({key: value for key, value in context.items() if key != "slicer_input_f"}, "0")


def test_amp_figures_check_the_sweep_gain_against_the_ac_runs():
    amp = {"gain": 2.0, "dac_misfit": 1e-4, "offsets": np.zeros(16), "sat": 0.6, "misfit": 0.01, "linear": 0.2,
           "input_cm": 0.85, "output_cm": 0.84}
    keys = fit.amplifier_keys(2.0, 0.0036, 0.007)
    found = fit.amp_figures(amp, keys, [2.02, 1.99, 2.0], 7.6e-15)
    assert found["amp_gain_ac_spread_pct"] == pytest.approx(1.0)
    assert found["amp_dac_lsb_mv"] == pytest.approx(1.8) and found["amp_offset_sigma_mv"] == pytest.approx(3.5)
    assert found["amp_linear_mv"] == pytest.approx(200.0) and found["slicer_input_ff"] == pytest.approx(7.6)
    assert fit.amp_figures(amp, keys, [1.98], 7.6e-15)["amp_gain_ac_spread_pct"] == pytest.approx(1.0)
