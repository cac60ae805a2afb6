import sys

import pytest

from mekar import budget, progress


def test_a_stage_is_one_line_on_standard_error(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["mekar/lane.py", "--corner", "slow"])
    progress.say("fit at slow")
    progress.say("training on the model")
    out, err = capsys.readouterr()
    assert out == ""
    assert err == "lane: fit at slow\nlane: training on the model\n"


def test_budget_says_each_run_before_it_starts(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["mekar/budget.py"])
    started = []

    def part(figures):
        def run(*arguments):
            started.append(capsys.readouterr().err.splitlines())
            return figures
        return run

    monkeypatch.setattr(budget, "frontend_noise", part({"frontend_noise_mv": 0.3, "allowance_mv": 0.5,
                                                        "sum_cm_v": 0.85}))
    monkeypatch.setattr(budget, "amp_noise", part({"amp_noise_mv": 0.0, "amp_gain": 2.0}))
    monkeypatch.setattr(budget, "slicer_noise", part({"slicer_noise_mv": 0.8}))
    monkeypatch.setattr(budget, "clock_jitter", part({"clock_jitter_ps": 2.0}))
    found = budget.budget({"corner": "fast"}, {}, jobs=2)
    assert started == [["budget: front-end noise at fast"], ["budget: amplifier noise"], ["budget: slicer noise"],
                       ["budget: clock-path jitter"]]
    assert found["noise_ratio"] == pytest.approx(1.0)
    out, err = capsys.readouterr()
    assert out == "" and err == ""
