import json
import math
import re

import pytest

from mekar import crossed, decks, lane, spice, train

LOCKED = """
[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 105
res = "wcs"
cap = "wcs"
"""

CROSSED = """
[[corner]]
name = "slow"
process = "ff"
vdd = 1.26
temp = -20
res = "bcs"
cap = "bcs"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -20
res = "wcs"
cap = "wcs"
"""


@pytest.fixture
def tables(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LOCKED)
    extra = tmp_path / "crossed.toml"
    extra.write_text(CROSSED)
    return limits, extra


@pytest.fixture
def models(tmp_path, monkeypatch):
    folder = tmp_path / "models"
    folder.mkdir()
    monkeypatch.setattr(spice, "pdk_models", lambda: folder)
    return folder


# corner lookup

def test_locked_corner_wins_over_a_crossed_one_of_the_same_name(tables):
    limits, extra = tables
    found = spice.corner("slow", limits, extra)
    assert (found["process"], found["temp"], found["res"]) == ("ss", 105, "wcs")


def test_crossed_corner_is_found_when_the_limits_lack_it(tables):
    limits, extra = tables
    found = spice.corner("slow_cold", limits, extra)
    assert (found["process"], found["vdd"], found["temp"], found["cap"]) == ("ss", 1.14, -20, "wcs")


def test_typical_gets_typical_passives(tables):
    limits, extra = tables
    found = spice.corner("typical", limits, extra)
    assert (found["res"], found["cap"]) == ("typ", "typ")


def test_unknown_corner_names_both_tables(tables):
    limits, extra = tables
    with pytest.raises(spice.SpiceError, match=r"unknown corner 'hot'.*'slow_cold'"):
        spice.corner("hot", limits, extra)


def test_missing_or_garbled_crossed_file_fails(tables, tmp_path):
    limits, _ = tables
    with pytest.raises(spice.SpiceError, match="no corner file"):
        spice.corner("slow_cold", limits, tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(spice.SpiceError, match="not TOML"):
        spice.corner("slow_cold", limits, garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text('[[corner]]\nname = "odd"\nprocess = "ss"\n')
    with pytest.raises(spice.SpiceError, match="lacks"):
        spice.corner("odd", limits, partial)


def test_a_locked_corner_needs_no_crossed_file(tables, tmp_path):
    limits, _ = tables
    assert spice.corner("slow", limits, tmp_path / "none.toml")["temp"] == 105


def test_project_crossed_corners_are_the_four_crossings():
    locked = spice.corners()
    found = spice.crossed_corners()
    assert sorted(found) == ["fast_hot", "fast_wcs", "slow_bcs", "slow_cold"]
    assert not set(found) & set(locked)
    wanted = {"slow_cold": ("ss", 1.14, -20, "wcs"), "fast_hot": ("ff", 1.14, 105, "bcs"),
              "slow_bcs": ("ss", 1.14, 105, "bcs"), "fast_wcs": ("ff", 1.26, -20, "wcs")}
    for name, (process, vdd, temp, passives) in wanted.items():
        entry = spice.corner(name)
        assert (entry["process"], entry["vdd"], entry["temp"]) == (process, vdd, temp)
        assert entry["res"] == entry["cap"] == entry["hbt"] == passives
        assert set(entry) == set(locked["slow"])
    assert spice.corner("slow")["temp"] == 105 and spice.corner("fast")["vdd"] == 1.26


def test_header_of_a_crossed_corner(models):
    text = spice.header("fast_hot")
    assert "cornerMOSlv.lib mos_ff" in text and "cornerDIO.lib dio_ff" in text
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert ".temp 105" in text and ".param vdd=1.14" in text
    text = spice.header("slow_cold")
    assert "mos_ss" in text and "res_wcs" in text and ".temp -20" in text


# cells beside the deck

def test_own_cells_read_from_include_lines():
    deck = "title\n.include spice/slicer.sp\n.INCLUDE \"spice/bias.sp\"\n.inc spice/clk_buf.sp\n"
    assert crossed.own_cells(deck) == {"slicer", "bias", "clk_buf"}
    assert "slicer" not in crossed.cells_for(deck)
    assert len(crossed.cells_for(deck)) == len(spice.CELLS) - 3


def test_levels_comments_and_other_folders_are_not_own_cells():
    deck = "title\n.include spice/ffe.sp\n* .include spice/demux.sp\n.include tests/cases/slicer.sp\n"
    assert crossed.own_cells(deck) == set()
    assert crossed.cells_for(deck) == spice.CELLS


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def defined(text):
    names = SUBCKT.findall(text)
    for target in crossed.INCLUDE.findall(text):
        path = spice.ROOT / target
        if path.is_file():
            names += SUBCKT.findall(path.read_text())
    return names


@pytest.mark.parametrize("bench", crossed.BENCHES)
def test_assembled_deck_defines_every_subcircuit_once(bench, models):
    deck = crossed.bench_decks()[bench].read_text()
    text = crossed.assemble(deck, "slow_bcs")
    names = defined(text)
    assert sorted(set(names)) == sorted(names), f"{bench} defines a subcircuit twice"
    assert set(spice.CELLS) <= set(names)
    assert text.splitlines()[0] == deck.splitlines()[0]
    assert ".temp 105" in text and "res_bcs" in text


def test_bench_names_must_be_deck_benches_of_the_configuration():
    assert crossed.bench_decks()["delay"].name == "ffe_delay.sp"
    with pytest.raises(crossed.CrossedError, match="no bench"):
        crossed.bench_decks(names=["nothing"])
    with pytest.raises(crossed.CrossedError, match="command"):
        crossed.bench_decks(names=["lane"])


def test_ffe_sweeps_come_from_the_design_benches():
    decks = crossed.bench_decks(names=["ffe", "ffe_sweeps"])
    assert decks["ffe"] == spice.ROOT / "benches" / "ffe.sp"
    assert decks["ffe_sweeps"] == spice.ROOT / "benches" / "ffe_sweeps.sp"
    with pytest.raises(crossed.CrossedError, match="no bench 'ffe_sweeps'"):
        crossed.bench_decks(configs=crossed.CONFIGS[:1], names=["ffe_sweeps"])


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(crossed.CrossedError, match="cannot read"):
        crossed.bench_decks(configs=[crossed.CONFIGS[0], tmp_path / "none.toml"], names=["ffe"])
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[bench]\nname = ")
    with pytest.raises(crossed.CrossedError, match="cannot read"):
        crossed.bench_decks(configs=[garbled], names=["ffe"])


# bench runs

def fake_log(bench, skip=()):
    return "\n".join(f"{name} = 1.5" for name in crossed.NEEDED[bench] if name not in skip) + "\n"


def test_failing_benches_are_flagged_and_the_others_still_run(models, tmp_path):
    calls = []

    def run(deck, folder, name):
        corner = folder.parent.name
        calls.append((corner, name))
        if (corner, name) == ("fast_hot", "ffe"):
            raise spice.SpiceError("ffe.sp failed: ['Error: no convergence']")
        if (corner, name) == ("slow_bcs", "slicer"):
            return fake_log(name, skip=["offset_mv"])
        if (corner, name) == ("fast_wcs", "bias"):
            return fake_log(name).replace("vcm_v = 1.5", "vcm_v = nan")
        return fake_log(name)

    lines = []
    corners = ["slow_cold", "fast_hot", "slow_bcs", "fast_wcs"]
    failures = crossed.run_benches(corners, crossed.BENCHES, tmp_path, jobs=2, run=run, out=lines.append)
    assert sorted(calls) == sorted((corner, bench) for corner in corners for bench in crossed.BENCHES)
    assert [(corner, bench) for corner, bench, _ in failures] == [
        ("fast_hot", "ffe"), ("slow_bcs", "slicer"), ("fast_wcs", "bias")]
    assert "no convergence" in failures[0][2] and "offset_mv" in failures[1][2] and "vcm_v" in failures[2][2]
    text = "\n".join(lines)
    assert "== fast_hot ffe: FAIL" in text and "== fast_hot slicer: ran" in text
    assert "29 of 32 bench runs printed their figures" in text
    assert "boost_db = 1.5" in text


def test_a_deck_that_prints_nothing_fails(models, tmp_path):
    values, failure = crossed.run_bench("fast_hot", "clk_buf", crossed.bench_decks()["clk_buf"], tmp_path,
                                        run=lambda deck, folder, name: "no figures here\n")
    assert values == {} and failure == "the deck printed no figure"


def test_missing_deck_is_a_failure_not_a_crash(models, tmp_path):
    values, failure = crossed.run_bench("fast_hot", "bias", tmp_path / "none.sp", tmp_path,
                                        run=lambda deck, folder, name: fake_log("bias"))
    assert failure and "none.sp" in failure


def test_unknown_corner_fails_before_any_run(tmp_path):
    def run(deck, folder, name):
        raise AssertionError("no bench may run")
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        crossed.run_benches(["slow_hot"], ["bias"], tmp_path, run=run, out=lambda line: None)


# lane plumbing

def test_missing_trained_file_fails_before_any_lane(tmp_path):
    def launch(*args, **kwargs):
        raise AssertionError("no lane may run")
    with pytest.raises(crossed.CrossedError, match="no trained codes file"):
        crossed.run_lanes(["slow_cold"], tmp_path / "none.json", tmp_path, launch=launch)
    with pytest.raises(crossed.CrossedError, match="needs --trained"):
        crossed.main(["lane", "--folder", str(tmp_path)])


class Done:
    def __init__(self, returncode, stdout, stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def test_lanes_take_typical_codes_and_a_failing_one_is_flagged(tmp_path):
    trained = tmp_path / "trained.json"
    trained.write_text("{}")
    seen = []

    def launch(command, **kwargs):
        seen.append(command)
        corner = command[command.index("--corner") + 1]
        if corner == "fast_hot":
            return Done(1, "", "lane: latency run printed no d_even0_4\n")
        return Done(0, "errors = 0\nbits = 152\ninner_eye_mv = 120\n")

    lines = []
    failures = crossed.run_lanes(["slow_cold", "fast_hot", "fast_wcs"], trained, tmp_path, jobs=1,
                                 launch=launch, out=lines.append)
    assert len(seen) == 3
    for command in seen:
        assert command[command.index("--trained-at") + 1] == "typical"
        assert command[command.index("--trained") + 1] == str(trained)
    assert seen[0][seen[0].index("--folder") + 1] == str(tmp_path / "lane" / "slow_cold")
    assert failures == [("fast_hot", "lane", "lane: latency run printed no d_even0_4")]
    assert "== slow_cold lane, codes trained at typical: ran" in lines
    assert "== fast_wcs lane, codes trained at typical: ran" in lines


CODES = {"tap_m1": -6, "tap_0": 63, "tap_p1": -21, "spacing": 9, "h1": 11, "dlev": 47,
         "thr": [11, -12, 58, 10, -11, 57], "amp_trim": [5, -3]}


def typical_file(path):
    path.write_text(json.dumps({"corner": "typical", "codes": CODES, "sample_s": 2.5e-10, "lsb_v": 2e-3,
                                "latencies": {"even": 1.75e-10, "odd": 1.81e-10},
                                "figures": {"inner_eye_mv": 150.0, "main_mv": 200.0, "h1_mv": 60.0}}))
    return path


@pytest.fixture
def fake_lane(tmp_path, monkeypatch):
    calls = []

    def context(corner, folder, words):
        folder.mkdir(parents=True, exist_ok=True)
        return {"corner": corner, "folder": folder, "vdd": 1.14, "words": words,
                "channel": lane.ROOT / "channel" / "channel_16db.sp", "netlist": str(folder / "cells.spice"),
                "cells": {"ffe_taps": "extracted", "slicer": "schematic"}}

    def run(context, codes, centre, lsb, latencies=None, reset_shift=0, words=None):
        calls.append({"corner": context["corner"], "codes": codes, "centre": centre, "latencies": latencies})
        return {"errors": 0, "bits": 152, "inner_eye_mv": 120.0, "lane_main_mv": 190.0, "lane_h1_mv": 55.0}, {}

    monkeypatch.setattr(decks, "context_for", context)
    monkeypatch.setattr(lane, "run", run)
    return calls


def test_lane_runs_a_crossed_corner_on_typical_codes(tmp_path, fake_lane, capsys):
    trained = typical_file(tmp_path / "trained.json")
    folder = tmp_path / "lane"
    assert lane.main(["--corner", "slow_cold", "--trained", str(trained), "--trained-at", "typical",
                      "--folder", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "trained at typical, run at slow_cold" in out
    assert "eye_error_pct" not in out and "errors = 0" in out
    assert fake_lane[0]["codes"] == CODES and fake_lane[0]["centre"] == 2.5e-10
    assert fake_lane[0]["latencies"] is None
    assert json.loads((folder / "figures.json").read_text())["trained_at"] == "typical"


def test_lane_at_its_own_corner_keeps_the_agreement(tmp_path, fake_lane, capsys):
    trained = typical_file(tmp_path / "trained.json")
    assert lane.main(["--corner", "typical", "--trained", str(trained), "--folder", str(tmp_path / "lane")]) == 0
    out = capsys.readouterr().out
    assert fake_lane[0]["latencies"] == {"even": 1.75e-10, "odd": 1.81e-10}
    eye = float(re.search(r"eye_error_pct = (\S+)", out).group(1))
    assert math.isclose(eye, 25.0)


def test_lane_refuses_codes_of_another_corner_unless_told(tmp_path, fake_lane):
    trained = typical_file(tmp_path / "trained.json")
    with pytest.raises(train.TrainError, match="trained at typical, not slow_cold"):
        lane.main(["--corner", "slow_cold", "--trained", str(trained), "--folder", str(tmp_path / "lane")])
    with pytest.raises(train.TrainError, match="trained at typical, not fast"):
        lane.main(["--corner", "slow_cold", "--trained", str(trained), "--trained-at", "fast",
                   "--folder", str(tmp_path / "lane")])
    with pytest.raises(train.TrainError, match="no trained codes file"):
        lane.main(["--corner", "slow_cold", "--trained", str(tmp_path / "none.json"), "--trained-at", "typical",
                   "--folder", str(tmp_path / "lane")])
    with pytest.raises(decks.LaneError, match="needs --trained"):
        lane.main(["--corner", "slow_cold", "--trained-at", "typical", "--folder", str(tmp_path / "lane")])
    assert fake_lane == []
