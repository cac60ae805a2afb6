"""Checks of the measurements in benches/bias.sp and benches/ffe_delay.sp.

Each bench runs as written on fake cells from tests/cases/frontend whose
answers are known in closed form (or from one independent operating point).
"""
import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchlog import figure, figures_from

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "frontend"


def kit_header():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so the kit models cannot be found")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerMOSlv.lib").is_file():
        raise RuntimeError(f"no ihp-sg13g2 model cards under {models}")
    return (
        f".lib {models}/cornerMOSlv.lib mos_tt\n"
        f".lib {models}/cornerRES.lib res_typ\n"
        f".lib {models}/cornerCAP.lib cap_typ\n"
        ".temp 27\n"
    )


def run_deck(tmp_path, deck_text, cells, params, models=False):
    """Run a deck with fake cells in spice/ and return (figures, log)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on the PATH")
    (tmp_path / "spice").mkdir(parents=True, exist_ok=True)
    for cell, fake in cells.items():
        shutil.copy(CASES / fake, tmp_path / "spice" / f"{cell}.sp")
    env = dict(os.environ)
    if models:
        pdk_root = os.environ["PDK_ROOT"]
        spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        (tmp_path / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
        env["PDK"] = "ihp-sg13g2"
    title, body = deck_text.split("\n", 1)
    header = kit_header() if models else ""
    header += "".join(f".param {name}={value}\n" for name, value in params.items())
    (tmp_path / "run.sp").write_text(title + "\n" + header + body)
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    return figures_from(log), log


# ffe_delay bench on linear fakes

def lead(f):
    """Fake buffer lead network, R1 = R2 = 1k with 0.2 pF across R1."""
    s = 2j * math.pi * f
    r1, r2, c1 = 1e3, 1e3, 0.2e-12
    return r2 * (1 + s * r1 * c1) / (r1 + r2 + s * r1 * r2 * c1)


def section(f, tau):
    return 0.9 / (1 + 2j * math.pi * f * tau) ** 5


def group_delay_ps(tau):
    turn = section(510e6, tau) / section(490e6, tau)
    return -cmath.phase(turn) / (2 * math.pi * 20e6) * 1e12


def expected_delay_figures(cbase, cunit):
    taus = [1e3 * (cbase + code * cunit) for code in range(16)]
    delays = [group_delay_ps(tau) for tau in taus]
    best = min(range(16), key=lambda code: abs(delays[code] - 500))
    loss = lambda tau: 20 * math.log10(abs(section(1e6, tau)) / abs(section(1e9, tau)))
    return {
        "spacing_code": best,
        "spacing_ps": delays[best],
        "delay1_ps": delays[best],
        "delay2_ps": delays[best],
        "loss1_db": loss(taus[best]),
        "loss2_db": loss(taus[best]),
        "delay1_ps_code0": delays[0],
        "delay1_ps_code15": delays[15],
        "loss1_db_code15": loss(taus[15]),
        "gain1_db": 20 * math.log10(0.9),
        "gain2_db": 20 * math.log10(0.9),
        "buf_dc_gain": 0.5,
        "buf_boost_db": 20 * math.log10(abs(lead(1e9)) / abs(lead(1e6))),
        "max_code_step_ps": max(delays[k] - delays[k - 1] for k in range(1, 16)),
    }


def run_delay_bench(tmp_path, cbase, cunit):
    deck = (ROOT / "benches" / "ffe_delay.sp").read_text()
    cells = {"bias": "fake_bias_ideal.sp", "ffe_buf": "fake_ffe_buf.sp",
             "ffe_delay": "fake_ffe_delay.sp"}
    params = {"vdd": 1.2, "rpole": "1k", "cbase": cbase, "cunit": cunit}
    return run_deck(tmp_path, deck, cells, params)


@pytest.mark.parametrize("cbase, cunit", [(60e-15, 4e-15), (90e-15, 4e-15)])
def test_delay_bench_known_sections(tmp_path, cbase, cunit):
    figures, log = run_delay_bench(tmp_path, cbase, cunit)
    expected = expected_delay_figures(cbase, cunit)
    for name, value in expected.items():
        tolerance = 0.5 if "_ps" in name else 0.02
        if name == "buf_dc_gain":
            tolerance = 0.002
        assert figure(figures, name) == pytest.approx(value, abs=tolerance), name


def test_delay_bench_picks_code_in_both_orders(tmp_path):
    # The nearest code sits high for a light section and low for a heavy one.
    light = expected_delay_figures(60e-15, 4e-15)["spacing_code"]
    heavy = expected_delay_figures(90e-15, 4e-15)["spacing_code"]
    assert light > heavy
    figures, _ = run_delay_bench(tmp_path, 90e-15, 4e-15)
    assert figure(figures, "spacing_code") == heavy


def test_delay_bench_levels_currents_and_calibration(tmp_path):
    figures, _ = run_delay_bench(tmp_path, 60e-15, 4e-15)
    assert figure(figures, "current_ma") == pytest.approx(5.0, rel=1e-3)
    assert figure(figures, "buf_current_ma") == pytest.approx(1.0, rel=1e-3)
    assert figure(figures, "sections_current_ma") == pytest.approx(4.0, rel=1e-3)
    assert figure(figures, "pad_cm_v") == pytest.approx(0.85, abs=1e-4)
    assert figure(figures, "buf_out_cm_v") == pytest.approx(1.0, abs=1e-4)
    assert figure(figures, "sec1_out_cm_v") == pytest.approx(0.95, abs=1e-4)
    assert figure(figures, "sec2_out_cm_v") == pytest.approx(0.90, abs=1e-4)
    assert figure(figures, "cal_gate_diff_mv") == pytest.approx(0.2, rel=1e-3)
    assert figure(figures, "cal_out_diff_mv") == pytest.approx(0.1, rel=1e-3)
    feedthrough = 20 * math.log10(1e-3 * abs(lead(1e9)))
    assert figure(figures, "cal_feedthrough_db") == pytest.approx(feedthrough, abs=0.02)


def test_delay_bench_compression_sign_and_size(tmp_path):
    figures, _ = run_delay_bench(tmp_path, 60e-15, 4e-15)
    buffer = 20 * math.log10((math.tanh(0.35) / 0.35) / (math.tanh(0.01) / 0.01))
    section_1 = 20 * math.log10((math.tanh(0.7) / 0.7) / (math.tanh(0.04) / 0.04))
    assert figure(figures, "buf_compression_db") == pytest.approx(buffer, abs=0.02)
    assert figure(figures, "sec1_compression_db") == pytest.approx(section_1, abs=0.02)


def test_delay_bench_without_a_cell_fails(tmp_path):
    deck = (ROOT / "benches" / "ffe_delay.sp").read_text()
    cells = {"bias": "fake_bias_ideal.sp", "ffe_buf": "fake_ffe_buf.sp"}
    figures, log = run_deck(tmp_path, deck, cells, {"vdd": 1.2})
    assert "spacing_ps" not in figures
    assert re.search(r"could not find|can't find|error", log, re.I), log[-2000:]


# bias bench on fakes, with the kit's unit devices

def unit_currents_ua(tmp_path, vgs_n, vsg_p):
    deck = (
        "* unit devices at the fake bias levels\n"
        "vg g 0 {vgs}\nvd d 0 0.6\n"
        "xn d g 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u\n"
        "vdd vdd 0 1.2\nvgp gp 0 {1.2 - vsg}\nvdp dp 0 0\n"
        "xp dp gp vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u\n"
        ".control\nop\nlet n_ua = -i(vd) * 1e6\nlet p_ua = i(vdp) * 1e6\n"
        "echo n_ua = $&n_ua\necho p_ua = $&p_ua\n.endc\n.end\n"
    )
    figures, log = run_deck(tmp_path, deck, {}, {"vgs": vgs_n, "vsg": vsg_p}, models=True)
    return figure(figures, "n_ua"), figure(figures, "p_ua")


def run_bias_bench(tmp_path, fake):
    deck = (ROOT / "benches" / "bias.sp").read_text()
    return run_deck(tmp_path, deck, {"bias": fake}, {"vdd": 1.2}, models=True)


def test_bias_bench_known_levels(tmp_path):
    n_ua, p_ua = unit_currents_ua(tmp_path / "units", 0.6, 0.9)
    figures, log = run_bias_bench(tmp_path / "bench", "fake_bias_ramp.sp")
    assert n_ua > 10 and p_ua > 10
    assert figure(figures, "iu_ua") == pytest.approx(n_ua, rel=1e-3)
    assert figure(figures, "iu_pmos_ua") == pytest.approx(p_ua, rel=1e-3)
    assert figure(figures, "vcm_v") == pytest.approx(1.2 * 5 / 7, abs=1e-4)
    assert figure(figures, "vcm_rout_kohm") == pytest.approx(10 / 7, rel=1e-3)
    assert figure(figures, "current_ma") == pytest.approx(1.2 / 7, rel=1e-3)


def test_bias_bench_startup_time(tmp_path):
    # nbias follows the 100 ns ramp, so 90 % of Iu comes a few ns before its end.
    (tmp_path / "bench").mkdir()
    figures, log = run_bias_bench(tmp_path / "bench", "fake_bias_ramp.sp")
    assert figure(figures, "startup_ok") == 1
    assert 90 < figure(figures, "startup_ns") < 100


def test_bias_bench_stuck_loop_is_not_ok(tmp_path):
    figures, log = run_bias_bench(tmp_path, "fake_bias_stuck.sp")
    assert figure(figures, "iu_ua") > 10
    assert figure(figures, "startup_ok") == 0
    assert "t_start" in log and "failed" in log
