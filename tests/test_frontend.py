import json
import math
import subprocess
import sys

import numpy as np
import pytest

from mekar import frontend, rawfile

KT = frontend.BOLTZMANN * 300.0


def log_sweep(low, high, per_decade):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


# noise integration

def test_rc_noise_integrates_to_kt_over_c():
    resistance, capacitance = 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    freq = log_sweep(1e3, 1e14, 20)
    density = 4 * KT * resistance / (1 + (freq / corner) ** 2)
    total = frontend.band_power(freq, density, freq[0], freq[-1])
    assert total == pytest.approx(KT / capacitance, rel=2e-3)


def test_flat_density_over_a_band_off_the_grid():
    freq = log_sweep(1e5, 1e10, 7)
    density = np.full(freq.size, 2.5e-17)
    assert frontend.band_power(freq, density, 1e6, 4e9) == pytest.approx(2.5e-17 * (4e9 - 1e6), rel=1e-9)
    # a 1/f^2 roll-off from 1 to 2 GHz holds half of its 1 GHz density times 1 GHz
    rolled = np.where(freq < 1e9, 1e-16, 1e-16 * (1e9 / freq) ** 2)
    assert frontend.band_power(freq, rolled, 1e9, 2e9) == pytest.approx(1e-16 * 1e9 * 0.5, rel=1e-6)


def test_band_power_refuses_bad_input():
    freq = log_sweep(1e6, 1e9, 10)
    with pytest.raises(ValueError, match="outside the data"):
        frontend.band_power(freq, np.ones(freq.size), 1e6, 4e9)
    with pytest.raises(frontend.FrontEndError, match="below zero"):
        frontend.band_power(freq, -np.ones(freq.size), 1e6, 1e8)
    with pytest.raises(ValueError, match="lengths differ"):
        frontend.band_power(freq, np.ones(freq.size - 1), 1e6, 1e8)


def plot(vectors, is_complex):
    found = rawfile.RawPlot("t", "p", is_complex, "frequency")
    found.vectors = {name.lower(): np.asarray(value) for name, value in vectors.items()}
    return found


def test_noise_figures_of_a_flat_front_end():
    freq = log_sweep(1e6, 4.5e9, 40)
    ones = np.ones(freq.size, dtype=complex)
    # pads at half the source, summing node at half the pads
    ac = plot({"frequency": freq, "v(pad_p)": 0.25 * ones, "v(pad_n)": -0.25 * ones,
               "v(sum_p)": 0.125 * ones, "v(sum_n)": -0.125 * ones,
               "v(src_p)": 0.5 * ones, "v(src_n)": -0.5 * ones}, True)
    noise = plot({"frequency": freq, "onoise_spectrum": np.full(freq.size, 10e-9)}, False)
    found = frontend.noise_figures(ac, noise, 27.0)
    band = 4e9 - 1e6
    assert found["gain_1ghz_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert found["source_noise_mv"] == pytest.approx(0.5 * math.sqrt(band / 4e9), rel=1e-9)
    assert found["frontend_noise_mv"] == pytest.approx(1e3 * 10e-9 * math.sqrt(band), rel=1e-9)
    expected = 1e3 * 0.25 * math.sqrt(4 * frontend.BOLTZMANN * 300.15 * 100 * band)
    assert found["source_resistor_noise_mv"] == pytest.approx(expected, rel=1e-9)


def amp_plots(gains, densities):
    freq = log_sweep(1e6, 4.5e9, 40)
    ones = np.ones(freq.size, dtype=complex)
    ac = plot({"frequency": freq, "v(se_p)": 0.5 * gains[0] * ones, "v(se_n)": -0.5 * gains[0] * ones,
               "v(so_p)": 0.5 * gains[1] * ones, "v(so_n)": -0.5 * gains[1] * ones}, True)
    noises = {letter: plot({"frequency": freq, "onoise_spectrum": np.full(freq.size, density)}, False)
              for letter, density in zip("eo", densities)}
    return ac, noises


def test_amp_noise_is_its_output_noise_over_its_gain():
    band = 4e9 - 1e6
    found = frontend.amp_noise_figures(*amp_plots((2.0, 2.5), (10e-9, 20e-9)))
    assert found["amp_gain_even"] == pytest.approx(2.0) and found["amp_gain_odd"] == pytest.approx(2.5)
    assert found["amp_noise_even_mv"] == pytest.approx(1e3 * 10e-9 * math.sqrt(band) / 2.0, rel=1e-9)
    assert found["amp_noise_odd_mv"] == pytest.approx(1e3 * 20e-9 * math.sqrt(band) / 2.5, rel=1e-9)
    with pytest.raises(frontend.FrontEndError, match="odd amplifier passes nothing"):
        frontend.amp_noise_figures(*amp_plots((2.0, 0.0), (10e-9, 20e-9)))


@pytest.mark.parametrize("densities, worst", [((10e-9, 20e-9), "odd"), ((20e-9, 10e-9), "even")])
def test_budget_takes_the_noisier_amplifier_in_either_order(monkeypatch, tmp_path, densities, worst):
    from mekar import budget
    ac, noises = amp_plots((2.0, 2.5), densities)
    monkeypatch.setattr(frontend, "run_amp_noise", lambda context, codes, common: frontend.amp_noise_figures(ac, noises))
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt slicer a b\n.ends slicer\n.subckt slicer_amp a b\n.ends slicer_amp\n")
    context = {"corner": "typical", "folder": tmp_path, "prelude": [], "vdd": 1.2, "temp": 27.0, "netlist": cells}
    found = budget.amp_noise(context, CODES, 0.85)
    assert found["amp_noise_mv"] == pytest.approx(found[f"amp_noise_{worst}_mv"])
    assert found["amp_gain"] == pytest.approx(found[f"amp_gain_{worst}"])


def test_amp_noise_deck_drives_each_amplifier_alone():
    deck = frontend.amp_noise_deck(context(True), CODES, 0.861)
    assert "vcm scm 0 0.861000" in deck
    assert "xamp_e in_en in_ep se_n se_p amp_e0 amp_e1 amp_e2 amp_e3 amp_e4 amp_e_neg nbias pbias vdd 0 slicer_amp" in deck
    assert "xamp_o in_on in_op so_n so_p amp_o0" in deck
    assert "xs_ehp se_p se_n clk " in deck and "xs_oe so_p so_n clkb " in deck
    assert "noise v(se_p,se_n) vin_e" in deck and "noise v(so_p,so_n) vin_o" in deck
    assert deck.index("setplot noise1") < deck.index("write amp_noise_e.raw") < deck.index("setplot noise3")
    assert "vamp_o_neg amp_o_neg_src 0 {1*vdd}" in deck and "xffe" not in deck
    assert "klu" not in deck.lower()


def test_gain_outside_the_sweep_fails():
    freq = log_sweep(1e6, 5e8, 10)
    with pytest.raises(frontend.FrontEndError, match="outside the sweep"):
        frontend.gain_db_at(freq, np.ones(freq.size), 1e9)


def test_worst_gain_with_the_short_in_band_only():
    freq = log_sweep(1e6, 4.5e9, 40)
    ones = np.ones(freq.size, dtype=complex)
    for rising in (True, False):
        # 1e-3 at the low end and 1e-2 at 4 GHz, or the other way round; 1 above the band
        shape = np.interp(np.log(freq), np.log([1e6, 4e9]), [1e-3, 1e-2] if rising else [1e-2, 1e-3])
        shape = np.where(freq > 4.4e9, 1.0, shape)
        ac = plot({"frequency": freq, "v(pad_p)": 0.5 * ones, "v(pad_n)": -0.5 * ones,
                   "v(sum_p)": 0.5 * shape * ones, "v(sum_n)": -0.5 * shape * ones}, True)
        assert frontend.worst_gain_db(ac, 1e6, 4e9) == pytest.approx(-40.0, abs=0.01)


def test_klu_in_the_log_fails():
    frontend.solver_check("Using SPARSE 1.3 as Direct Linear Solver")
    with pytest.raises(frontend.FrontEndError, match="KLU"):
        frontend.solver_check("Using KLU as Direct Linear Solver")


# feedthrough figures

def synthetic(first, second):
    """2 mV offset, 3 mV kickback every 1 ns, and from 10 ns a 0.3 mV tone off the clock's harmonics."""
    t = np.linspace(0, 30e-9, 60001)
    v = 2e-3 + 3e-3 * np.exp(-(((t % 1e-9) - 0.2e-9) / 20e-12) ** 2)
    data = t >= 10e-9
    v[data] += 0.3e-3 * np.sin(2 * math.pi * 0.37e9 * (t[data] - 10e-9))
    v[np.argmin(np.abs(t - 10e-9 - 4 / 0.74e9))] += first
    v[np.argmin(np.abs(t - 10e-9 - 9 / 0.74e9))] += second
    return t, v


def test_residual_removes_the_kickback_and_finds_either_sign():
    for first, second in ((-0.8e-3, 0.5e-3), (0.8e-3, -0.5e-3), (0.5e-3, -0.8e-3)):
        t, v = synthetic(first, second)
        found = frontend.residual(t, v, 1e-9, (1e-9, 9e-9), (10e-9, 30e-9))
        assert found["level"] == pytest.approx(2e-3 + 3e-3 * math.sqrt(math.pi) * 20e-12 / 1e-9, rel=1e-3)
        assert found["kickback"] == pytest.approx(3e-3, rel=0.05)
        assert found["floor"] < 1e-5
        assert found["peak"] == pytest.approx(0.8e-3, rel=0.01)
        assert found["rms"] == pytest.approx(0.3e-3 / math.sqrt(2), rel=0.01)


def test_residual_ignores_what_comes_before_the_window():
    t, v = synthetic(0.0, 0.0)
    v[np.argmin(np.abs(t - 9.6e-9))] += 5e-3
    found = frontend.residual(t, v, 1e-9, (1e-9, 9e-9), (10e-9, 30e-9))
    assert found["peak"] == pytest.approx(0.3e-3, rel=0.01)


def test_residual_refuses_short_spans():
    t, v = synthetic(0.0, 0.0)
    with pytest.raises(frontend.FrontEndError, match="empty"):
        frontend.residual(t, v, 1e-9, (1e-9, 9e-9), (20e-9, 10e-9))
    with pytest.raises(frontend.FrontEndError, match="too few"):
        frontend.residual(t, v, 1e-9, (1e-9, 3e-9), (10e-9, 30e-9))
    with pytest.raises(ValueError, match="outside the record"):
        frontend.residual(t, v, 1e-9, (1e-9, 9e-9), (10e-9, 40e-9))


def test_arrival_of_the_data():
    t = np.linspace(0, 10e-9, 1001)
    pad = np.where(t >= 3e-9, -0.2, 0.001)
    assert frontend.arrival(t, pad, 0.05) == pytest.approx(3e-9, abs=1e-11)
    with pytest.raises(frontend.FrontEndError, match="no data arrived"):
        frontend.arrival(t, np.zeros(t.size), 0.05)


# decks

CODES = {"tap_m1": -6, "tap_0": 63, "tap_p1": -21, "h1": 10, "dlev": 40, "spacing": 8,
         "thr": [10, -10, 50, 10, -10, 50], "amp_trim": [4, -7]}


def context(slicer, slicer_amp=True):
    return {"corner": "typical", "prelude": ["* models"], "slicer": slicer, "slicer_amp": slicer_amp,
            "channel": "channel.sp", "netlist": "cells.spice"}


def test_noise_deck_source_and_load():
    deck = frontend.noise_deck(context(True), CODES)
    assert "rsp src_p pad_p 50 noisy=0" in deck and "rsn src_n pad_n 50 noisy=0" in deck
    assert "noise v(sum_p,sum_n) vin" in deck
    assert "vcal cal_src 0 {0*vdd}" in deck
    assert "klu" not in deck.lower()
    assert "xamp_e sum_n sum_p se_n se_p amp_e0 amp_e1 amp_e2 amp_e3 amp_e4 amp_e_neg nbias pbias vdd 0 slicer_amp" in deck
    assert "xamp_o sum_n sum_p so_n so_p amp_o0 amp_o1 amp_o2 amp_o3 amp_o4 amp_o_neg nbias pbias vdd 0 slicer_amp" in deck
    assert "xs_ee se_p se_n clk " in deck and "xs_oe so_p so_n clkb " in deck
    assert "vclk clk 0 0" in deck and "vclkb clkb 0 0" in deck

    # the trained amplifier codes: even +4, odd -7
    assert "vamp_e2 amp_e2_src 0 {1*vdd}" in deck and "vamp_e_neg amp_e_neg_src 0 {0*vdd}" in deck
    assert "vamp_o0 amp_o0_src 0 {1*vdd}" in deck and "vamp_o_neg amp_o_neg_src 0 {1*vdd}" in deck


def test_noise_deck_needs_the_slicers_and_amplifiers():
    with pytest.raises(frontend.decks.LaneError, match="no slicer,"):
        frontend.noise_deck(context(False), CODES)
    with pytest.raises(frontend.decks.LaneError, match="no slicer_amp"):
        frontend.noise_deck(context(True, False), CODES)


def test_feedthrough_deck_cal_level():
    sequence = [1, 0, 1, 1]
    assert "vcal cal_src 0 {1*vdd}" in frontend.feedthrough_deck(context(True), CODES, 1, sequence, 4e-9)
    deck = frontend.feedthrough_deck(context(True), CODES, 0, sequence, 4e-9)
    assert "vcal cal_src 0 {0*vdd}" in deck
    assert "v(xslice.q_oe)=0 v(xslice.qb_oe)={vdd}" in deck


# codes

def trained_file(path, corner="typical"):
    path.write_text(json.dumps({"corner": corner, "codes": CODES, "sample_s": 14.3e-9, "lsb_v": 2e-3,
                                "latencies": {"even": 175e-12, "odd": 181e-12}, "figures": {}}))
    return path


def test_missing_codes_file_or_corner_fails(tmp_path):
    with pytest.raises(frontend.FrontEndError, match="no trained codes file"):
        frontend.codes_for("typical", tmp_path / "none.json")
    path = trained_file(tmp_path / "trained.json")
    assert frontend.codes_for("typical", path)["tap_p1"] == -21
    with pytest.raises(frontend.FrontEndError, match="trained at typical, not slow"):
        frontend.codes_for("slow", path)
    path.write_text("{ not json")
    with pytest.raises(frontend.FrontEndError, match="not JSON"):
        frontend.codes_for("typical", path)


def test_command_exits_non_zero_without_codes(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mekar.frontend", "noise", "--corner", "slow",
                           "--codes", str(tmp_path / "none.json"), "--folder", str(tmp_path)],
                          capture_output=True, text=True, cwd=frontend.ROOT)
    assert done.returncode != 0
    assert "no trained codes file" in done.stderr
    assert "frontend_noise_mv" not in done.stdout
