"""Checks of the measurements in benches/ffe.sp, benches/ffe_sweeps.sp and benches/ffe_taps.sp.

The benches run as written on linear fake cells from tests/cases/ffe, whose
answers follow in closed form from the fakes' netlists.
"""
import cmath
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benchlog import figure, figures_from

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ffe"

FAKES = {
    "bias": "fake_bias.sp",
    "rx_term": "fake_rx_term.sp",
    "ffe_buf": "fake_ffe_buf.sp",
    "ffe_delay": "fake_ffe_delay.sp",
    "ffe_taps": "fake_ffe_taps.sp",
    "slicer_amp": "fake_slicer_amp.sp",
}
BASE = {"vdd": 1.2, "gu": 20e-6, "v0m": 0.3, "v00": 0.35, "v0p": 0.4, "kcm": 0.004, "kpre": 0.0, "kpost": 0.0,
        "cin": 30e-15, "bit5": 32, "gsec": 0.9, "cbase": 100e-15, "cunit": 4e-15,
        "iu_m": 20e-6, "iu_0": 25e-6, "iu_p": 30e-6, "neg0": 1.0}
LOAD_F = 20e-15 + 60e-15 + 20e-15  # fake's own, two fake amplifiers, summing bus in spice/ffe.sp


def run(tmp_path, bench, cells, params, status=None):
    """Run a bench with fake leaf cells, as signoff supplies them, and the real ffe level.
    ngspice's exit status goes to status["code"] when a dict is given."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on the PATH")
    (tmp_path / "spice").mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "spice" / "ffe.sp", tmp_path / "spice" / "ffe.sp")
    for cell in cells:
        shutil.copy(CASES / FAKES[cell], tmp_path / "spice" / f"{cell}.sp")
    cells_text = "".join((CASES / FAKES[cell]).read_text() for cell in cells)
    (tmp_path / "cells.sp").write_text(cells_text)
    deck = (ROOT / "benches" / bench).read_text()
    title, body = deck.split("\n", 1)
    # signoff drops a deck's own include of a leaf cell and supplies the cell itself
    body = re.sub(r"^\.include spice/(?!ffe\.sp)\S+\n", "", body, flags=re.M)
    header = ".include cells.sp\n" + "".join(f".param {k}={v}\n" for k, v in params.items())
    (tmp_path / "run.sp").write_text(title + "\n" + header + body)
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    if status is not None:
        status["code"] = result.returncode
    return figures_from(log), log


# closed forms of the fakes

def buffer(f):
    s = 2j * math.pi * f
    r1, r2, c1 = 1e3, 1e3, 0.2e-12
    return r2 * (1 + s * r1 * c1) / (r2 * (1 + s * r1 * c1) + r1)


def section(f, p, code):
    tau = 1e3 * (p["cbase"] + code * p["cunit"])
    return p["gsec"] / (1 + 2j * math.pi * f * tau) ** 4


def load(f):
    return 1e3 / (1 + 2j * math.pi * f * 1e3 * LOAD_F)


def group_delay_ps(p, code):
    turn = section(510e6, p, code) / section(490e6, p, code)
    return -cmath.phase(turn) / (2 * math.pi * 20e6) * 1e12


def p1db_mv(v0):
    lo, hi = 0.1, 2.0
    for _ in range(60):
        x = (lo + hi) / 2
        if math.tanh(x) / x > 0.891:
            lo = x
        else:
            hi = x
    return 2e3 * x * v0


def linear_mv(p):
    """Summing-node output amplitude where the main tap alone at +63 falls 1 dB below its
    small-signal line, the smaller side; the buffer and sections are linear."""
    low, high = 0.1, 2.0
    for _ in range(60):
        x = (low + high) / 2
        if math.tanh(x) / x > 10 ** (-1 / 20):
            low = x
        else:
            high = x
    gain = 2 * p["gu"] * 63 * 1e3
    return 1e3 * gain * p["v00"] * min(1, p["neg0"]) * math.tanh(x)


def db(x):
    return 20 * math.log10(abs(x))


def trimmed(p):
    delays = [group_delay_ps(p, code) for code in range(16)]
    return delays, min(range(16), key=lambda k: abs(delays[k] - 500))


def summing(f, p, code, wm, w0, wp):
    h = buffer(f) * (wm + w0 * section(f, p, code) + wp * section(f, p, code) ** 2)
    return 2 * p["gu"] * h * load(f)


# the ffe bench's code cases as (pre, main, post): reset, start, three trained, two light, two retrain
CM_CASES = [(0, 0, 0), (0, 63, 0), (-13, 63, -18), (-12, 63, -22), (-13, 63, -22), (0, 40, 0), (-5, 30, -5),
            (0, 63, -18), (0, 63, -22)]


def fake_cm(p, case):
    pre, main, post = case
    return 0.85 + p["kcm"] * (main - post) / 63 + p["kpre"] * pre / 63 + p["kpost"] * post / 63


def farthest(p, cases):
    return max((fake_cm(p, case) for case in cases), key=lambda cm: abs(cm - 0.85))


def expected_cm(p):
    return {
        "cm_reset_v": fake_cm(p, CM_CASES[0]),
        "cm_start_v": fake_cm(p, CM_CASES[1]),
        "cm_trained_v": farthest(p, CM_CASES[2:5]),
        "cm_light_v": farthest(p, CM_CASES[5:7]),
        "cm_retrain_v": farthest(p, CM_CASES[7:9]),
    }


def load_noise_mv(temp_c=27.0, f_low=1e6, f_high=4e9):
    """The fake's two 1 kohm loads, each with LOAD_F to ground, integrated from f_low to f_high."""
    kt = 1.380649e-23 * (temp_c + 273.15)
    pole = 1 / (2 * math.pi * 1e3 * LOAD_F)
    one = 4 * kt * 1e3 * pole * (math.atan(f_high / pole) - math.atan(f_low / pole))
    return 1e3 * math.sqrt(2 * one)


def expected_ffe(p):
    delays, code = trimmed(p)
    boost = lambda f: summing(f, p, code, 0, 63, -63)
    return {
        "spacing_code": code,
        "spacing_ps": delays[code],
        "boost_db": db(boost(1e9)) - db(boost(1e6)),
        "linear_mv": linear_mv(p),
        **expected_cm(p),
    }


def expected_sweeps(p):
    delays, code = trimmed(p)
    gm = p["gu"]
    main = lambda f: summing(f, p, code, 0, 63, 0)
    bw = 1 / (2 * math.pi * 1e3 * LOAD_F) / 1e9
    return {
        "spacing_code": code,
        "spacing_code0_ps": delays[0],
        "spacing_code15_ps": delays[15],
        "current_ma": 1.2 / 1.2e3 * 1e3 + 2 * 1.2 / 600 * 1e3 + 1.2 / 800 * 1e3,
        "bias_current_ma": 0.5,
        "sum_cm_v": 0.85 + 2 * p["kcm"],
        "gain1_db": db(section(1e6, p, code)),
        "loss1_db": db(section(1e6, p, code)) - db(section(1e9, p, code)),
        "gain2_db": db(section(1e6, p, code)),
        "loss2_db": db(section(1e6, p, code)) - db(section(1e9, p, code)),
        "buf_gain_db": db(buffer(1e6)),
        "buf_boost_db": db(buffer(1e9)) - db(buffer(1e6)),
        "bw_ghz": bw,
        "main_gain_full": 2 * gm * 63 * 1e3,
        "pad_to_sum_1g_db": db(main(1e9)),
        "r": p["gsec"],
        "sum_cm_min_v": min(0.85 + m * p["kcm"] for m in (-1, 0, 1, 2)),
        "sum_cm_max_v": max(0.85 + m * p["kcm"] for m in (-1, 0, 1, 2)),
        "p1db_pre_full_mv": p1db_mv(p["v0m"]),
        "p1db_pre_quarter_mv": p1db_mv(0.9 * p["v0m"]),
        "p1db_main_full_mv": p1db_mv(p["v00"]),
        "p1db_main_quarter_mv": p1db_mv(0.9 * p["v00"]),
        "p1db_post_full_mv": p1db_mv(p["v0p"]),
        "p1db_post_quarter_mv": p1db_mv(0.9 * p["v0p"]),
        **expected_codes(p),
    }


def expected_codes(p):
    """Each tap's weight, range and full-scale current at the printed codes."""
    found = {}
    load_1m = load(1e6).real
    for tap, v0, unit in (("pre", "v0m", "iu_m"), ("main", "v00", "iu_0"), ("post", "v0p", "iu_p")):
        for code in (1, 8, 16, 32, 63):
            weight = code if code < 32 else code - 32 + p["bit5"]
            found[f"weight_{tap}_c{code}"] = 2 * p["gu"] * weight * load_1m
            found[f"p1db_{tap}_c{code}_mv"] = p1db_mv((0.9 if code < 32 else 1) * p[v0])
        found[f"p1db_{tap}_vs_full_db"] = db(0.9)
        found[f"tap_fullscale_{tap}_ua"] = 63 * p[unit] * 1e6
    return found


TOLERANCE = {"_ps": 0.5, "_mv": 2.0, "_db": 0.05, "_v": 2e-4, "_ma": 1e-3, "_ghz": 0.01,
             "_ua": 0.05}


def tolerance(name, value):
    for suffix, tol in TOLERANCE.items():
        if name.endswith(suffix):
            return tol
    return max(1e-3, 2e-3 * abs(value))


# ffe bench

CHANGES = [{}, {"cbase": 120e-15, "kcm": -0.004, "gsec": 1.1}]


@pytest.mark.parametrize("changes", CHANGES)
def test_ffe_bench_known_answers(tmp_path, changes):
    params = dict(BASE, **changes)
    figures, log = run(tmp_path, "ffe.sp", FAKES, params)
    for name, value in expected_ffe(params).items():
        assert figure(figures, name) == pytest.approx(value, abs=tolerance(name, value)), name


def test_ffe_bench_prints_the_rows_figures_and_the_common_mode(tmp_path):
    figures, _ = run(tmp_path, "ffe.sp", FAKES, BASE)
    assert set(figures) == {"spacing_code", "spacing_ps", "boost_db", "linear_mv", "cm_reset_v", "cm_start_v",
                            "cm_trained_v", "cm_light_v", "cm_retrain_v", "sum_noise_mv"}


# Each group's worst case lands at every one of its places across these settings: the fake's CM moves
# with main minus post by kcm, with the pre tap by kpre and with the post tap by kpost.
WORST_ORDERS = [
    ({"kcm": 0.02, "kpre": -0.08, "kpost": 0.04}, 2, 6, 7),
    ({"kcm": 0.01, "kpre": 0.08, "kpost": -0.02}, 3, 5, 8),
    ({"kcm": 0.02, "kpre": 0.08, "kpost": 0.04}, 4, 5, 7),
    ({"kcm": 0.0, "kpre": 0.08, "kpost": 0.02}, 4, 6, 8),
]


@pytest.mark.parametrize("changes, trained, light, retrain", WORST_ORDERS)
def test_ffe_bench_common_mode_takes_the_case_farthest_from_the_target(tmp_path, changes, trained, light,
                                                                          retrain):
    params = dict(BASE, **changes)
    values = [fake_cm(params, case) for case in CM_CASES]
    away = [abs(value - 0.85) for value in values]
    for place, group in ((trained, range(2, 5)), (light, range(5, 7)), (retrain, range(7, 9))):
        assert all(away[place] > away[other] + 1e-3 for other in group if other != place)
    figures, _ = run(tmp_path, "ffe.sp", FAKES, params)
    assert figure(figures, "cm_trained_v") == pytest.approx(values[trained], abs=2e-4)
    assert figure(figures, "cm_light_v") == pytest.approx(values[light], abs=2e-4)
    assert figure(figures, "cm_retrain_v") == pytest.approx(values[retrain], abs=2e-4)


def test_ffe_bench_load_noise_from_its_own_parts(tmp_path):
    # The fake's only noisy devices inside the tap cells are its two 1 kohm loads; the front end's
    # resistors reach the summing node through the fake's noiseless transconductance.
    figures, log = run(tmp_path, "ffe.sp", FAKES, BASE)
    result = subprocess.run([sys.executable, "-m", "mekar.load_noise", "--instance", "xffe.xtaps",
                             "--parts", str(tmp_path / "ffe_noise_parts.txt"), "--netlist", str(tmp_path / "cells.sp")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    found = figures_from(result.stdout)
    expected = load_noise_mv()
    assert figure(found, "load_noise_mv") == pytest.approx(expected, rel=0.01)
    assert figure(found, "gate_noise_mv") == 0 and figure(found, "finger_noise_mv") == 0
    assert figure(figures, "sum_noise_mv") > 1.05 * expected


def test_ffe_bench_load_noise_without_its_parts_fails(tmp_path):
    run(tmp_path, "ffe.sp", FAKES, BASE)
    (tmp_path / "ffe_noise_parts.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "mekar.load_noise", "--instance", "xffe.xtaps",
                             "--parts", str(tmp_path / "ffe_noise_parts.txt"), "--netlist", str(tmp_path / "cells.sp")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "load_noise_mv" not in result.stdout
    assert "no file" in result.stderr


@pytest.mark.parametrize("changes", [{"neg0": 0.8}, {"v00": 0.28, "neg0": 1.25}])
def test_ffe_bench_linear_range_takes_the_smaller_side(tmp_path, changes):
    # 0.35 V and 0.28 V of v0 on the two sides, in both orders, give the 0.28 V side
    params = dict(BASE, **changes)
    figures, _ = run(tmp_path, "ffe.sp", FAKES, params)
    expected = linear_mv(dict(BASE, v00=0.28))
    assert expected < linear_mv(BASE) - 50
    assert figure(figures, "linear_mv") == pytest.approx(expected, abs=1.0)


def test_ffe_bench_linear_range_beyond_the_sweep_fails(tmp_path):
    # a main tap that stays linear over the whole sweep leaves no 1 dB point
    status = {}
    figures, log = run(tmp_path, "ffe.sp", FAKES, dict(BASE, v00=50), status)
    assert status["code"] != 0
    assert "linear_mv" not in figures
    assert "ffe: error: the summing node stays within 1 dB" in log, log[-2000:]


@pytest.mark.parametrize("bench", ["ffe.sp", "ffe_sweeps.sp"])
def test_bench_picks_code_in_both_orders(tmp_path, bench):
    light = trimmed(BASE)[1]
    heavy = trimmed(dict(BASE, cbase=120e-15))[1]
    assert light > heavy
    figures, _ = run(tmp_path / "light", bench, FAKES, BASE)
    assert figure(figures, "spacing_code") == light
    figures, _ = run(tmp_path / "heavy", bench, FAKES, dict(BASE, cbase=120e-15))
    assert figure(figures, "spacing_code") == heavy


@pytest.mark.parametrize("bench", ["ffe.sp", "ffe_sweeps.sp"])
def test_bench_without_taps_fails(tmp_path, bench):
    cells = [cell for cell in FAKES if cell != "ffe_taps"]
    figures, log = run(tmp_path, bench, cells, BASE)
    assert not figures
    assert re.search(r"could not find|can't find|unknown subckt|error", log, re.I), log[-2000:]


# ffe_sweeps bench

@pytest.mark.parametrize("changes", CHANGES)
def test_sweeps_bench_known_answers(tmp_path, changes):
    params = dict(BASE, **changes)
    figures, log = run(tmp_path, "ffe_sweeps.sp", FAKES, params)
    for name, value in expected_sweeps(params).items():
        assert figure(figures, name) == pytest.approx(value, abs=tolerance(name, value)), name


def test_sweeps_bench_leaves_the_rows_figures_to_the_ffe_bench(tmp_path):
    figures, _ = run(tmp_path, "ffe_sweeps.sp", FAKES, BASE)
    assert "boost_db" not in figures and "spacing_ps" not in figures


def test_sweeps_bench_monotonic(tmp_path):
    figures, _ = run(tmp_path, "ffe_sweeps.sp", FAKES, BASE)
    for tap in ("pre", "main", "post"):
        assert figure(figures, f"weight_{tap}_monotonic") == 1
        assert figure(figures, f"weight_{tap}_step_min_lsb") == pytest.approx(1.0, abs=1e-3)


def test_sweeps_bench_flags_a_short_msb(tmp_path):
    # Bit 5 worth 30 steps makes code 32 weigh less than code 31, a step of -1
    # against a mean step of 61 / 63.
    figures, _ = run(tmp_path, "ffe_sweeps.sp", FAKES, dict(BASE, bit5=30))
    for tap in ("pre", "main", "post"):
        assert figure(figures, f"weight_{tap}_monotonic") == 0
        assert figure(figures, f"weight_{tap}_step_min_lsb") == pytest.approx(-63 / 61, abs=1e-3)


def test_sweeps_bench_flags_a_range_beyond_the_sweep(tmp_path):
    # A main tap that stays linear over the whole sweep leaves no 1 dB point,
    # and the failed search must show in the log.
    figures, log = run(tmp_path, "ffe_sweeps.sp", FAKES, dict(BASE, v00=50))
    assert len(re.findall(r"meas dc vneg .* failed", log)) == 5, log[-2000:]
    assert figure(figures, "p1db_pre_c63_mv") == pytest.approx(p1db_mv(BASE["v0m"]), abs=2)


# ffe_taps bench

def test_taps_bench_known_answers(tmp_path):
    figures, _ = run(tmp_path, "ffe_taps.sp", ["bias", "ffe_taps", "slicer_amp"], BASE)
    gain = 2 * BASE["gu"] * 63 * 1e3
    assert figure(figures, "current_ma") == pytest.approx(1.5, rel=1e-3)
    assert figure(figures, "monotonic") == 1
    assert figure(figures, "step_min_lsb") == pytest.approx(1.0, abs=1e-3)
    assert figure(figures, "step_max_lsb") == pytest.approx(1.0, abs=1e-3)
    for tap in ("pre", "main", "post"):
        assert figure(figures, f"{tap}_gain_full") == pytest.approx(gain, rel=1e-3)
        assert figure(figures, f"{tap}_gain_full_neg") == pytest.approx(-gain, rel=1e-3)
    assert figure(figures, "post_over_main") == pytest.approx(1.0, abs=1e-3)
    assert figure(figures, "sum_cm_min_v") == pytest.approx(0.85 - BASE["kcm"], abs=2e-4)
    assert figure(figures, "sum_cm_max_v") == pytest.approx(0.85 + BASE["kcm"], abs=2e-4)
    assert figure(figures, "bw_ghz") == pytest.approx(1 / (2 * math.pi * 1e3 * 100e-15) / 1e9,
                                                      abs=0.01)
    assert figure(figures, "tap_cin_ff") == pytest.approx(30.0, abs=0.1)
    x = p1db_mv(BASE["v00"]) / (2e3 * BASE["v00"])
    swing = 2e3 * gain * BASE["v00"] * math.tanh(x)
    assert figure(figures, "sum_p1db_out_mvpp") == pytest.approx(swing, abs=3)
    for tap, v0 in (("pre", "v0m"), ("main", "v00"), ("post", "v0p")):
        assert figure(figures, f"p1db_{tap}_code8_mv") == pytest.approx(p1db_mv(0.9 * BASE[v0]), abs=2)
        assert figure(figures, f"p1db_{tap}_code16_mv") == pytest.approx(p1db_mv(0.9 * BASE[v0]), abs=2)
        assert figure(figures, f"p1db_{tap}_code63_mv") == pytest.approx(p1db_mv(BASE[v0]), abs=2)


def test_taps_bench_flags_a_short_msb(tmp_path):
    # Bit 5 worth 30 units makes code 32 weigh less than code 31.
    figures, _ = run(tmp_path, "ffe_taps.sp", ["bias", "ffe_taps", "slicer_amp"], dict(BASE, bit5=30))
    assert figure(figures, "monotonic") == 0
    assert figure(figures, "step_min_lsb") < 0
