import math

import numpy as np
import pytest

from mekar import sensitivity

KT = sensitivity.BOLTZMANN * 300.0


# variance from a sensitivity function

def test_integrator_over_a_window():
    # current noise on 10 fF for 30 ps: the voltage variance is (S/2) T / C^2
    capacitance, window, density = 10e-15, 30e-12, 4 * KT * 2e-3
    times = np.linspace(0, 60e-12, 601)
    gamma = np.where(times <= window, 1 / capacitance, 0.0)
    found = sensitivity.noise_variance(times, gamma, np.full(times.size, density))
    assert found == pytest.approx(density / 2 * window / capacitance ** 2, rel=0.01)


def test_density_is_taken_as_one_sided():
    times = np.linspace(0, 1e-9, 11)
    found = sensitivity.noise_variance(times, np.ones(times.size), np.full(times.size, 2.0))
    assert found == pytest.approx(1e-9)


def test_density_and_sensitivity_weighted_in_time():
    # density ramps up while the sensitivity ramps down: the integral of t (1 - t) over [0, 1] is 1/6
    times = np.linspace(0, 1, 2001)
    found = sensitivity.noise_variance(times, np.sqrt(1 - times), 2 * times)
    assert found == pytest.approx(1 / 6, rel=1e-4)
    found = sensitivity.noise_variance(times, np.sqrt(times), 2 * times)
    assert found == pytest.approx(1 / 3, rel=1e-4)


def test_variance_refuses_bad_input():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(sensitivity.SensitivityError, match="below zero"):
        sensitivity.noise_variance(times, np.ones(11), -np.ones(11))
    with pytest.raises(ValueError, match="lengths differ"):
        sensitivity.noise_variance(times, np.ones(10), np.ones(11))
    with pytest.raises(ValueError, match="NaN"):
        sensitivity.noise_variance(times, np.full(11, np.nan), np.ones(11))
    with pytest.raises(ValueError, match="increasing"):
        sensitivity.noise_variance(times[::-1], np.ones(11), np.ones(11))


# hand estimate of an integrating pair

def test_integration_estimate_of_four_equal_devices():
    # four devices of density 4kT gm over T: 4 (2kT gm T) / (gm T)^2 = 8kT / (gm T)
    gm, window = 5e-3, 30e-12
    t = np.linspace(0, 100e-12, 1001)
    gm_wave = np.where((t >= 10e-12) & (t <= 10e-12 + window), gm, 0.0)
    densities = {name: 4 * KT * gm_wave for name in ("a", "b", "c", "d")}
    found = sensitivity.integration_estimate(t, gm_wave, densities, (10e-12, 10e-12 + window))
    assert found == pytest.approx(8 * KT / (gm * window), rel=0.02)
    # twice the gm over the same window halves the variance
    doubled = {name: 2 * value for name, value in densities.items()}
    found = sensitivity.integration_estimate(t, 2 * gm_wave, doubled, (10e-12, 10e-12 + window))
    assert found == pytest.approx(4 * KT / (gm * window), rel=0.02)


def test_integration_estimate_refuses_bad_windows():
    t = np.linspace(0, 100e-12, 101)
    gm = np.full(t.size, 1e-3)
    with pytest.raises(sensitivity.SensitivityError, match="outside the record or empty"):
        sensitivity.integration_estimate(t, gm, {"a": gm}, (50e-12, 40e-12))
    with pytest.raises(sensitivity.SensitivityError, match="outside the record or empty"):
        sensitivity.integration_estimate(t, gm, {"a": gm}, (50e-12, 140e-12))
    with pytest.raises(sensitivity.SensitivityError, match="no transconductance"):
        sensitivity.integration_estimate(t, 0 * gm, {"a": gm}, (10e-12, 40e-12))


# crossings, slopes and linearity

def test_crossings_in_either_direction():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.6 + 0.6 * np.cos(2 * math.pi * 0.5e9 * t)
    assert sensitivity.first_crossing(t, v, 0.6, rising=False) == pytest.approx(0.5e-9, abs=2e-12)
    assert sensitivity.first_crossing(t, v, 0.6, rising=True) == pytest.approx(1.5e-9, abs=2e-12)
    assert sensitivity.first_crossing(t, v, 0.6, rising=False, after=1e-9) == pytest.approx(2.5e-9, abs=2e-12)
    with pytest.raises(sensitivity.SensitivityError, match="never rises"):
        sensitivity.first_crossing(t, v, 1.5)


def test_linearity_check():
    assert sensitivity.check_linear(1e-3, 2.02e-3, "x") == pytest.approx(1.01)
    assert sensitivity.check_linear(-1e-3, -1.9e-3, "x") == pytest.approx(0.95)
    with pytest.raises(sensitivity.SensitivityError, match="not linear"):
        sensitivity.check_linear(1e-3, 1e-3, "x")
    with pytest.raises(sensitivity.SensitivityError, match="not linear"):
        sensitivity.check_linear(1e-3, -2e-3, "x")
    with pytest.raises(sensitivity.SensitivityError, match="changed nothing"):
        sensitivity.check_linear(0.0, 1e-3, "x")


# decks

CONTEXT = {"corner": "typical", "prelude": ["* models"], "vdd": 1.2}


def test_injected_pulse_carries_its_charge():
    line = sensitivity.pulse_line("xs.xp", "xs.tail", 5e-18, 100e-12)
    assert line.startswith("iinj xs.xp xs.tail PULSE(0 ")
    height, start, rise, top, fall = (line.split("(")[1].split()[1:6])
    assert float(start) == pytest.approx(98.5e-12)
    assert (rise, top, fall) == ("1p", "1p", "1p")
    # trapezoid: half a ramp, the top, half a ramp
    assert float(height) * 2e-12 == pytest.approx(5e-18)


def test_slicer_deck_input_and_marks():
    deck = sensitivity.slicer_deck(CONTEXT, 1e-4, marks=(0.25e-9, 0.21e-9))
    assert "vinp sp 0 0.849050000" in deck and "vinn sn 0 0.848950000" in deck
    assert "meas tran mark0 find decision at=2.500000e-10" in deck
    assert "meas tran mark1 find decision at=2.100000e-10" in deck
    assert "iinj" not in deck and "wrdata" not in deck
    deck = sensitivity.slicer_deck(CONTEXT, 0.0, ("xs.xp", "xs.tail", 5e-18, 1e-10), waves=True)
    assert "iinj xs.xp xs.tail" in deck
    assert "@n.xs.xminp.nsg13_lv_nmos[sid]" in deck and "@n.xs.xmlpn.nsg13_lv_pmos[gm]" in deck


def test_clock_deck_loads_and_sources():
    densities = {net: 2e-23 for net in sensitivity.clock_nets()}
    deck = sensitivity.clock_deck(CONTEXT, 3e-9, waves=True)
    assert deck.count(" slicer\n") == 6
    assert "xsel q_even0 q_even1 q_odd0 q_odd1 clk clkb" in deck
    assert "@n.xclk.xm3pn.nsg13_lv_pmos[sid]" in deck and "v(xclk.bp)" in deck
    assert "save v(xclk.bp) " in deck and "wrdata clock_waves.txt v(xclk.bp) " in deck
    assert "trrandom" not in deck
    deck = sensitivity.clock_deck(CONTEXT, 3e-9)
    assert "save v(clk)\n" in deck and "wrdata clock_clean.txt v(clk)\n" in deck
    assert "[sid]" not in deck and "trrandom" not in deck
    deck = sensitivity.clock_deck(CONTEXT, 3e-9, densities, seed=5)
    assert deck.count("trrandom(2 4e-12 0 ") == 6
    assert "inoise_bp xclk.bp 0 " in deck and "inoise_clkb clkb 0 " in deck
    assert ".option seed=5" in deck
    assert "save v(clk)\n" in deck and "wrdata clock_noisy.txt v(clk)\n" in deck


# injections batched in one deck

RUNS = [("late", 5e-18, 160e-12), ("early", 5e-18, 50e-12), ("middle", 5e-18, 125e-12),
        ("double", 10e-18, 50e-12)]
MARKS = (150e-12, 100e-12)


def test_injection_deck_alters_the_source_before_each_run():
    deck = sensitivity.injection_deck(CONTEXT, 0.0, ("xs.xp", "xs.tail"), RUNS, MARKS)
    assert deck.count("iinj xs.xp xs.tail PULSE(0 2.500000e-06 1.585000e-10 1p 1p 1p 1)") == 1
    assert deck.count("\ntran 0.5p 1.520000e-10 0 1p\n") == 4 and deck.count("\ndestroy\n") == 4
    control = deck.split(".control\n")[1]
    assert control.index("alter @iinj[pulse] = [ 0 2.500000e-06 1.585000e-10 1p 1p 1p 1 ]") \
        < control.index("meas tran late_mark0 find decision at=1.500000e-10") \
        < control.index("alter @iinj[pulse] = [ 0 2.500000e-06 4.850000e-11 1p 1p 1p 1 ]") \
        < control.index("meas tran early_mark1 find decision at=1.000000e-10") \
        < control.index("alter @iinj[pulse] = [ 0 5.000000e-06 4.850000e-11 1p 1p 1p 1 ]") \
        < control.index("print double_start")
    with pytest.raises(sensitivity.SensitivityError, match="at least one run"):
        sensitivity.injection_deck(CONTEXT, 0.0, ("xs.xp", "xs.tail"), [], MARKS)


def printed(runs, marks, skip=()):
    lines = []
    for name, charge, centre in runs:
        height, start = sensitivity.pulse_timing(charge, centre)
        lines += [f"{name}_height = {height:.10e}", f"{name}_start = {start:.10e}"]
        lines += [f"{name}_mark{index}            =  {value:.6e}" for index, value in enumerate(marks[name])
                  if f"{name}_mark{index}" not in skip]
    return "\n".join(lines) + "\n"


def test_injection_results_by_run_name():
    marks = {"late": [3e-3, -1e-3], "early": [2e-3, 4e-3], "middle": [-5e-3, 1e-3], "double": [7e-3, 0.0]}
    for order in (RUNS, RUNS[::-1]):
        found = sensitivity.injection_results(printed(order, marks), RUNS, MARKS, "xminp")
        assert found == marks


def test_injection_results_refuse_missing_garbled_or_unaltered_runs():
    marks = {name: [1e-3, 2e-3] for name, _, _ in RUNS}
    log = printed(RUNS, marks, skip=("middle_mark1",))
    with pytest.raises(sensitivity.SensitivityError, match="middle of deck xminp printed no middle_mark1"):
        sensitivity.injection_results(log, RUNS, MARKS, "xminp")
    log = printed(RUNS, marks).replace("early_mark0            =  1.000000e-03", "early_mark0 = 1.0.0e-03")
    with pytest.raises(sensitivity.SensitivityError, match="printed no early_mark0"):
        sensitivity.injection_results(log, RUNS, MARKS, "xminp")
    log = printed(RUNS, marks).replace("early_mark0            =  1.000000e-03", "early_mark0 = nan")
    with pytest.raises(sensitivity.SensitivityError, match="printed early_mark0 = nan"):
        sensitivity.injection_results(log, RUNS, MARKS, "xminp")
    # a failed alter leaves the previous run's pulse in place
    log = printed(RUNS, marks).replace("early_start = 4.8500000000e-11", "early_start = 1.5850000000e-10")
    with pytest.raises(sensitivity.SensitivityError, match="early of deck xminp injected with a start"):
        sensitivity.injection_results(log, RUNS, MARKS, "xminp")
    log = printed(RUNS, marks).replace("double_height = 5.0000000000e-06", "")
    with pytest.raises(sensitivity.SensitivityError, match="printed no injection height"):
        sensitivity.injection_results(log, RUNS, MARKS, "xminp")


STANDIN = """.subckt sg13_lv_nmos d g s b w=1u l=1u ad=0 as=0 pd=0 ps=0
rds d s 1meg
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ad=0 as=0 pd=0 ps=0
rds d s 1meg
.ends
.subckt slicer in_p in_n clk q qb b0 b1 b2 b3 b4 b5 b6 b7 nbias vdd vss
cx xp vss 1f
rx xp vss 1e12
vt tail vss 0
eo outp vss xp vss 1
rn outn vss 1k
rq q vss 1k
rqb qb vss 1k
.ends
"""


def test_injection_deck_in_ngspice(tmp_path):
    # 5 aC out of 1 fF moves the stand-in's decision by -5 mV from the injection on. The time steps do not
    # land on the pulse's inner corners, so the charge comes out within about 4 % of its value.
    (tmp_path / "cells.sp").write_text(STANDIN)
    context = {"corner": "test", "prelude": [f".include {tmp_path / 'cells.sp'}"], "vdd": 1.2}
    deck = sensitivity.injection_deck(context, 0.0, ("xs.xp", "xs.tail"), RUNS, MARKS)
    log = sensitivity.run_batch({"standin": deck}, tmp_path, 1)["standin"]
    found = sensitivity.injection_results(log, RUNS, MARKS, "standin")
    expected = {"late": [0, 0], "early": [-5e-3, -5e-3], "middle": [-5e-3, 0], "double": [-10e-3, -10e-3]}
    for name, values in expected.items():
        assert found[name] == pytest.approx(values, rel=0.05, abs=1e-6), name


# random currents and jitter

def test_random_step_height():
    # a held random current of sigma over steps of T has a one-sided density 2 sigma^2 T
    sigma = sensitivity.random_sigma(4e-18)
    assert 2 * sigma ** 2 * sensitivity.NOISE_STEP == pytest.approx(4e-18)
    assert sensitivity.random_sigma(16e-18) == pytest.approx(2 * sigma)
    for bad in (-1e-20, float("nan")):
        with pytest.raises(sensitivity.SensitivityError, match="non-negative"):
            sensitivity.random_sigma(bad)


def test_cycle_density_averages_one_period():
    t = np.linspace(0, 3e-9, 3001)
    waves = {"a": np.where((t % 1e-9) < 0.25e-9, 4e-23, 0.0), "b": np.full(t.size, -1e-23)}
    assert sensitivity.cycle_density(t, waves, ["a"], 2e-9) == pytest.approx(1e-23, rel=0.01)
    assert sensitivity.cycle_density(t, waves, ["a", "b"], 2.5e-9) == pytest.approx(2e-23, rel=0.01)
    with pytest.raises(sensitivity.SensitivityError, match="outside the record"):
        sensitivity.cycle_density(t, waves, ["a"], 0.5e-9)


def test_edge_jitter_about_the_clean_run():
    clean = np.arange(60) * 1e-9 + 0.2e-9
    shifts = np.where(np.arange(60) % 2 == 0, 1e-12, -1e-12)
    shifts[:8] = 50e-12
    assert sensitivity.edge_jitter(clean, clean + shifts, 8) == pytest.approx(1e-12)
    assert sensitivity.edge_jitter(clean, clean + 2 * shifts, 8) == pytest.approx(2e-12)
    assert sensitivity.edge_jitter(clean[:18], clean[:18] + shifts[:18], 8) == pytest.approx(1e-12)
    with pytest.raises(sensitivity.SensitivityError, match="9 edges after the first 8 are too few"):
        sensitivity.edge_jitter(clean[:17], clean[:17] + shifts[:17], 8)
    with pytest.raises(sensitivity.SensitivityError, match="59 clock edges and the clean one 60"):
        sensitivity.edge_jitter(clean, clean[:-1], 8)
    with pytest.raises(sensitivity.SensitivityError, match="no partner"):
        sensitivity.edge_jitter(clean, clean + 0.5e-9, 8)


def test_calibration_deck_expects_the_same_density():
    deck = sensitivity.calibration_deck(4e-18)
    sigma = float(deck.split("trrandom(2 4e-12 0 ")[1].split()[0])
    assert sigma == pytest.approx(sensitivity.random_sigma(4e-18), rel=1e-6)
    assert "rcal a 0 1000" in deck and "ccal a 0 2e-13" in deck


# settling of the clean run

def settling_edges(ratio, count=16, first=9e-12):
    # a startup edge, then periods whose error shrinks by ratio each period
    errors = np.concatenate([[90e-12], first * ratio ** np.arange(count - 2)])
    return 0.2e-9 + np.concatenate([[0.0], np.cumsum(1e-9 + errors)])


def test_settling_ratio_of_the_period_error():
    assert sensitivity.settling_ratio(settling_edges(0.64)) == pytest.approx(0.64, rel=1e-6)
    assert sensitivity.settling_ratio(settling_edges(0.32)) == pytest.approx(0.32, rel=1e-6)
    # a run that is early and settles from below gives the same ratio
    early = 0.2e-9 + np.concatenate([[0.0], np.cumsum(1e-9 - np.diff(settling_edges(0.64)) + 1e-9)])
    assert sensitivity.settling_ratio(early) == pytest.approx(0.64, rel=1e-6)
    # a numerical floor does not pull the ratio
    edges = settling_edges(0.64, count=30) + np.where(np.arange(30) % 2 == 0, 1e-16, -1e-16)
    assert sensitivity.settling_ratio(edges) == pytest.approx(0.64, rel=1e-3)
    with pytest.raises(sensitivity.SensitivityError, match="too few to tell"):
        sensitivity.settling_ratio(settling_edges(0.05))
    with pytest.raises(ValueError, match="NaN"):
        sensitivity.settling_ratio(np.full(16, np.nan))


def test_bias_settled_before_the_first_counted_edge():
    assert sensitivity.bias_settled(settling_edges(0.64), 5) == pytest.approx(0.64, rel=1e-6)
    assert sensitivity.bias_settled(settling_edges(0.70), 5) == pytest.approx(0.70, rel=1e-6)
    with pytest.raises(sensitivity.SensitivityError, match="shrinks by only 0.800 a period"):
        sensitivity.bias_settled(settling_edges(0.80), 5)
    with pytest.raises(sensitivity.SensitivityError, match="shrinks by only 1.000"):
        sensitivity.bias_settled(settling_edges(1.0), 5)
