import json
import pathlib
import shutil

import pytest

from mekar import flow

CASES = pathlib.Path(__file__).parent / "cases" / "flow"
RUN = CASES / "run"
TAIL = pathlib.Path("ihp-sg13g2") / "mekar_logic" / "base"


def copy_run(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(RUN, work)
    return work


# whole run

def test_figures_of_a_run():
    result = flow.figures(RUN)
    assert result["setup_slack_slow_ns"] == pytest.approx(0.1234)
    assert result["setup_slack_fast_ns"] == pytest.approx(1.4255)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3102)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.0709)
    assert result["setup_slack_ns"] == pytest.approx(0.1234)
    assert result["hold_slack_ns"] == pytest.approx(0.0709)
    assert result["derate_pct"] == pytest.approx(5.0)
    assert (result["drc"], result["antennas"], result["unrouted"]) == (3, 1, 0)
    assert result["violations"] == 4
    assert result["cells"] == 6374
    assert result["utilisation_pct"] == pytest.approx(55.3914)


def test_main_prints_name_value_lines(capsys):
    assert flow.main([str(RUN)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.1234" in lines
    assert "hold_slack_ns = 0.0709" in lines
    assert "violations = 4" in lines


@pytest.mark.parametrize("missing", [
    pathlib.Path("logs") / TAIL / "6_report.json",
    pathlib.Path("logs") / TAIL / "5_2_route.json",
    pathlib.Path("logs") / TAIL / "5_2_route.log",
    pathlib.Path("reports") / TAIL / "6_corner_slack.rpt",
    pathlib.Path("reports") / TAIL / "6_unrouted.rpt",
    pathlib.Path("reports") / TAIL / "6_timer.sdc",
])
def test_a_missing_report_fails(tmp_path, missing):
    work = copy_run(tmp_path)
    (work / missing).unlink()
    with pytest.raises(flow.FlowError, match=missing.name):
        flow.figures(work)


def test_a_missing_metric_fails(tmp_path):
    work = copy_run(tmp_path)
    path = work / "logs" / TAIL / "5_2_route.json"
    metrics = json.loads(path.read_text())
    del metrics["detailedroute__route__drc_errors"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.figures(work)


def test_a_metric_that_is_not_a_number_fails(tmp_path):
    work = copy_run(tmp_path)
    path = work / "logs" / TAIL / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics["finish__timing__setup__ws"] = "ERR"
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(work)


def test_a_corner_report_that_disagrees_with_the_flow_fails(tmp_path):
    work = copy_run(tmp_path)
    path = work / "logs" / TAIL / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics["finish__timing__hold__ws"] = 0.3102
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match="worst hold slack"):
        flow.figures(work)


# slack at each corner

def test_worst_is_picked_in_both_orders():
    slacks = flow.corner_slacks((CASES / "corner_slack_swapped.rpt").read_text())
    assert flow.worst({name: pair[0] for name, pair in slacks.items()}) == ("fast", 0.25)
    assert flow.worst({name: pair[1] for name, pair in slacks.items()}) == ("slow", 0.02)
    assert flow.worst({"fast": -0.5, "slow": 0.1}) == ("fast", -0.5)
    assert flow.worst({"slow": -0.5, "fast": 0.1}) == ("slow", -0.5)


def test_negative_slack_keeps_its_sign():
    slacks = flow.corner_slacks("corner slow setup -1.0307 hold 0.2363\ncorner fast setup 1.4255 hold 0.0709\n")
    assert slacks["slow"] == (pytest.approx(-1.0307), pytest.approx(0.2363))


def test_a_garbled_slack_line_fails():
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.corner_slacks((CASES / "corner_slack_garbled.rpt").read_text())


def test_a_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.corner_slacks((CASES / "corner_slack_one.rpt").read_text())


# violations

def test_the_last_antenna_check_counts():
    text = (RUN / "logs" / TAIL / "5_2_route.log").read_text()
    assert flow.antenna_count(text) == 1
    assert flow.antenna_count("[INFO ANT-0002] Found 0 net violations.\n"
                              "[INFO ANT-0002] Found 7 net violations.\n") == 7


def test_no_antenna_check_fails():
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_count("[INFO DRT-0180] Post processing.\n")


def test_unrouted_report():
    assert flow.unrouted_count("unrouted nets 12\n") == 12
    for garbled in ("", "unrouted nets twelve\n", "unrouted nets 1\nunrouted nets 2\n"):
        with pytest.raises(flow.FlowError, match="unrouted nets N"):
            flow.unrouted_count(garbled)


# derate

def test_derate_of_cell_and_net_delays():
    assert flow.derate_pct(flow.derates((RUN / "reports" / TAIL / "6_timer.sdc").read_text())) == pytest.approx(5.0)
    assert flow.derate_pct(flow.derates((CASES / "derate_split.sdc").read_text())) == pytest.approx(2.0)


def test_a_missing_side_counts_as_no_derate():
    assert flow.derate_pct(flow.derates((CASES / "derate_late_only.sdc").read_text())) == pytest.approx(0.0)
    assert flow.derate_pct(flow.derates("")) == pytest.approx(0.0)


def test_a_derate_on_objects_fails():
    with pytest.raises(flow.FlowError, match="derate on objects"):
        flow.derates((CASES / "derate_on_cells.sdc").read_text())


def test_a_garbled_derate_line_fails():
    with pytest.raises(flow.FlowError, match="unread derate line"):
        flow.derates("set_timing_derate -early\n")
    with pytest.raises(flow.FlowError, match="one of -early and -late"):
        flow.derates("set_timing_derate 1.05\n")
