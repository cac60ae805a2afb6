import json
import math
import subprocess
import sys

import pytest

from mekar import budget

CODES = {"tap_m1": -6, "tap_0": 63, "tap_p1": -21, "spacing": 8, "h1": 10, "dlev": 40, "amp_trim": [7, -12]}


# ratios

def test_ratios_of_known_parts():
    found = budget.ratios(0.3, 0.0, 0.4, 1.0, 0.5, 2.0)
    assert found["total_noise_mv"] == pytest.approx(0.5)
    assert found["noise_ratio"] == pytest.approx(1.0)
    assert found["jitter_ratio"] == pytest.approx(0.25)


def test_slicer_noise_is_referred_through_the_amplifier_gain():
    # 0.8 mV at the slicer input behind a gain of 2 is 0.4 mV at the summing node
    found = budget.ratios(0.3, 0.0, 0.8, 2.0, 0.5, 0.0)
    assert found["slicer_referred_mv"] == pytest.approx(0.4)
    assert found["total_noise_mv"] == pytest.approx(0.5)
    assert budget.ratios(0.3, 0.0, 0.8, 4.0, 0.5, 0.0)["slicer_referred_mv"] == pytest.approx(0.2)

    # the amplifier's own noise is at its input already
    found = budget.ratios(0.0, 0.3, 0.8, 2.0, 0.5, 0.0)
    assert found["total_noise_mv"] == pytest.approx(0.5)


def test_noise_ratio_is_an_rms_ratio():
    # twice the allowance halves the ratio, and four times the power doubles it
    assert budget.ratios(1.0, 0.0, 0.0, 2.5, 0.5, 0.0)["noise_ratio"] == pytest.approx(2.0)
    assert budget.ratios(1.0, 0.0, 0.0, 2.5, 1.0, 0.0)["noise_ratio"] == pytest.approx(1.0)
    assert budget.ratios(2.0, 0.0, 0.0, 2.5, 1.0, 0.0)["noise_ratio"] == pytest.approx(2.0)


def test_parts_add_in_power_in_either_order():
    one = budget.ratios(1.05, 0.2, 0.38, 1.0, 0.5, 16.0)
    other = budget.ratios(0.38, 0.2, 1.05, 1.0, 0.5, 16.0)
    third = budget.ratios(0.2, 1.05, 0.38, 1.0, 0.5, 16.0)
    assert one["total_noise_mv"] == pytest.approx(math.sqrt(1.05 ** 2 + 0.2 ** 2 + 0.38 ** 2))
    assert one["total_noise_mv"] == pytest.approx(other["total_noise_mv"])
    assert one["total_noise_mv"] == pytest.approx(third["total_noise_mv"])
    assert one["jitter_ratio"] == pytest.approx(2.0)


def test_ratios_refuse_garbled_figures():
    with pytest.raises(budget.BudgetError, match="allowance is zero"):
        budget.ratios(1.0, 0.1, 0.4, 2.0, 0.0, 1.0)
    with pytest.raises(budget.BudgetError, match="gain is zero"):
        budget.ratios(1.0, 0.1, 0.4, 0.0, 0.5, 1.0)
    for bad in (float("nan"), -0.1, "0.4", None, float("inf"), True):
        with pytest.raises(budget.BudgetError, match="finite, non-negative"):
            budget.ratios(1.0, 0.1, bad, 2.0, 0.5, 1.0)
        with pytest.raises(budget.BudgetError, match="amplifier"):
            budget.ratios(1.0, bad, 0.4, 2.0, 0.5, 1.0)
        with pytest.raises(budget.BudgetError, match="amplifier gain"):
            budget.ratios(1.0, 0.1, 0.4, bad, 0.5, 1.0)
    with pytest.raises(budget.BudgetError, match="jitter"):
        budget.ratios(1.0, 0.1, 0.4, 2.0, 0.5, -1.0)


# codes

def test_codes_are_checked():
    assert budget.check_codes(dict(CODES, extra=1)) == CODES
    with pytest.raises(budget.BudgetError, match="lack 'dlev'"):
        budget.check_codes({key: value for key, value in CODES.items() if key != "dlev"})
    with pytest.raises(budget.BudgetError, match="not an integer"):
        budget.check_codes(dict(CODES, h1="10"))
    with pytest.raises(budget.BudgetError, match="not an integer"):
        budget.check_codes(dict(CODES, spacing=True))
    with pytest.raises(budget.BudgetError, match="outside -63 to 63"):
        budget.check_codes(dict(CODES, tap_p1=-64))
    with pytest.raises(budget.BudgetError, match="outside 0 to 15"):
        budget.check_codes(dict(CODES, spacing=16))
    with pytest.raises(budget.BudgetError, match="mapping"):
        budget.check_codes([1, 2, 3])


def test_amplifier_codes_are_checked():
    with pytest.raises(budget.BudgetError, match="lack 'amp_trim'"):
        budget.check_codes({key: value for key, value in CODES.items() if key != "amp_trim"})
    with pytest.raises(budget.BudgetError, match="one code for each"):
        budget.check_codes(dict(CODES, amp_trim=[1]))
    for bad in ([0, 32], [-32, 0], [0, 1.0], [True, 0]):
        with pytest.raises(budget.BudgetError, match="-31 to 31"):
            budget.check_codes(dict(CODES, amp_trim=bad))


def test_codes_from_a_trained_file(tmp_path):
    path = tmp_path / "trained.json"
    trained = {"corner": "slow", "codes": dict(CODES, spacing=1, thr=[10, -10, 50, 10, -10, 50]),
               "sample_s": 1.4e-8, "lsb_v": 2e-3, "latencies": {"even": 2.5e-10, "odd": 2.6e-10}, "figures": {}}
    path.write_text(json.dumps(trained))
    codes = budget.read_codes(path, "slow")
    assert codes["spacing"] == 1 and codes["thr"][2] == 50
    with pytest.raises(budget.BudgetError, match="trained at slow, not fast"):
        budget.read_codes(path, "fast")
    path.write_text(json.dumps(dict(trained, codes={key: value for key, value in trained["codes"].items()
                                                   if key != "tap_m1"})))
    with pytest.raises(budget.BudgetError, match="lack 'tap_m1'"):
        budget.read_codes(path, "slow")
    path.write_text("{\"corner\": {")
    with pytest.raises(budget.BudgetError, match="not JSON"):
        budget.read_codes(path, "slow")
    with pytest.raises(budget.BudgetError, match="no trained codes file"):
        budget.read_codes(tmp_path / "none.json", "slow")


# context

def test_context_without_a_slicer_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ffe_buf a b\n.ends ffe_buf\n")
    context = {"corner": "typical", "folder": tmp_path, "prelude": [], "vdd": 1.2, "temp": 27.0,
               "netlist": cells}
    with pytest.raises(budget.BudgetError, match="has no slicer"):
        budget.prepare(context)
    cells.write_text(".subckt slicer a b\n.ends slicer\n")
    with pytest.raises(budget.BudgetError, match="has no slicer_amp"):
        budget.prepare(context)
    cells.write_text(".subckt slicer a b\n.ends slicer\n.subckt slicer_amp a b\n.ends slicer_amp\n")
    assert budget.prepare(context)["slicer"] is True and budget.prepare(context)["slicer_amp"] is True
    with pytest.raises(budget.BudgetError, match="lacks 'vdd'"):
        budget.prepare({key: value for key, value in context.items() if key != "vdd"})
    with pytest.raises(budget.BudgetError, match="no cell netlist"):
        budget.prepare(dict(context, netlist=tmp_path / "none.spice"))


def test_command_exits_non_zero_on_bad_codes(tmp_path):
    path = tmp_path / "trained.json"
    path.write_text(json.dumps({"corner": "typical", "codes": dict(CODES, tap_0=99, thr=[0] * 6), "sample_s": 1.4e-8,
                                "lsb_v": 2e-3, "latencies": {"even": 1.75e-10, "odd": 1.81e-10}, "figures": {}}))
    done = subprocess.run([sys.executable, "-m", "mekar.budget", "--corner", "typical", "--codes", str(path),
                           "--folder", str(tmp_path)], capture_output=True, text=True, cwd=budget.spice.ROOT)
    assert done.returncode != 0
    assert "tap_0 = 99 is outside" in done.stderr
    assert "noise_ratio =" not in done.stdout
