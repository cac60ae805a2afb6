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
