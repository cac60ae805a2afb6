import sys

import pytest

from mekar import train


def test_command_keeps_its_log_and_fails_on_exit(tmp_path):
    out = train.command([sys.executable, "-c", "print('margin_ui = 0.5')"], tmp_path, "ok", "a step")
    assert "margin_ui" in out and (tmp_path / "ok.log").read_text().strip() == "margin_ui = 0.5"
    with pytest.raises(train.TrainError, match="a step failed \\(3\\)"):
        train.command([sys.executable, "-c", "import sys; print('no lock'); sys.exit(3)"], tmp_path, "bad", "a step")
    with pytest.raises(train.TrainError, match="a step"):
        train.command([str(tmp_path / "missing_program")], tmp_path, "none", "a step")


def test_figures_of_needs_every_figure():
    found = train.figures_of("sample_s = 1.4e-08\nmargin_ui = 0.48\n", "the evaluator", ["margin_ui"])
    assert found["margin_ui"] == pytest.approx(0.48) and found["sample_s"] == pytest.approx(1.4e-8)
    with pytest.raises(train.TrainError, match="printed no \\['inner_eye_mv'\\]"):
        train.figures_of("margin_ui = 0.48\n", "the evaluator", ["margin_ui", "inner_eye_mv"])
    with pytest.raises(train.TrainError, match="printed no"):
        train.figures_of("margin_ui = garbled\n", "the evaluator", ["margin_ui"])


def test_bring_up_refuses_channels_without_the_16db_one_first(tmp_path):
    context = {"folder": tmp_path, "corner": "typical"}
    for channels in (["19db"], ["19db", "16db"], ["16db", "21db"]):
        with pytest.raises(train.TrainError, match="must start with 16db"):
            train.bring_up(context, channels)


# a stand-in for the verilated bench: writes a codes file with the status given, then exits as given
FAKE_BENCH = """#!{python}
import json, sys
codes = next(arg.split("=", 1)[1] for arg in sys.argv if arg.startswith("+codes="))
if {write}:
    found = dict(tap_m1=-9, tap_0=63, tap_p1=-18, spacing=4, h1=7, dlev=70, thr=[0] * 6, trim=[0] * 6,
                 amp_trim=[3, -2],
                 status={status}, lock_us=108.6)
    json.dump(found, open(codes, "w"))
sys.exit({exit})
"""


def fake_bench(tmp_path, status, exit, write=True):
    path = tmp_path / f"bench_{status}_{exit}_{int(write)}"
    path.write_text(FAKE_BENCH.format(python=sys.executable, status=status, exit=exit, write=write))
    path.chmod(0o755)
    return {"bench": path}


def test_bring_up_on_returns_the_codes_of_a_lock_and_of_a_failed_bring_up(tmp_path):
    locked = train.bring_up_on(fake_bench(tmp_path, 6, 0), "p.txt", tmp_path, "16db")
    assert locked["status"] == 6 and locked["tap_p1"] == -18
    unlocked = train.bring_up_on(fake_bench(tmp_path, 15, 1), "p.txt", tmp_path, "16db")
    assert unlocked["status"] == 15 and unlocked["tap_0"] == 63


def test_bring_up_on_refuses_a_status_that_contradicts_the_exit(tmp_path):
    with pytest.raises(train.TrainError, match="failed \\(1\\)"):
        train.bring_up_on(fake_bench(tmp_path, 6, 1), "p.txt", tmp_path, "16db")
    with pytest.raises(train.TrainError, match="holds status 15"):
        train.bring_up_on(fake_bench(tmp_path, 15, 0), "p.txt", tmp_path, "16db")


def test_bring_up_on_fails_without_a_codes_file(tmp_path):
    with pytest.raises(train.TrainError, match="failed \\(1\\)"):
        train.bring_up_on(fake_bench(tmp_path, 15, 1, write=False), "p.txt", tmp_path, "16db")
    with pytest.raises(train.TrainError, match="wrote no"):
        train.bring_up_on(fake_bench(tmp_path, 6, 0, write=False), "p.txt", tmp_path, "16db")
