import json
import subprocess
import sys

import numpy as np
import pytest

from mekar import channel, plots


def test_read_table_columns(tmp_path):
    path = tmp_path / "bathtub.csv"
    path.write_text("phase_ui,log10_ber\n-0.5,-1.5\n0.0,-30\n0.5,-2\n")
    table = plots.read_table(path, ["phase_ui", "log10_ber"])
    assert list(table["phase_ui"]) == [-0.5, 0.0, 0.5]
    assert table["log10_ber"][1] == -30


def test_read_table_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="no file"):
        plots.read_table(tmp_path / "none.csv", ["a"])
    path = tmp_path / "t.csv"
    path.write_text("a,b\n1,2\n3,4\n")
    with pytest.raises(plots.PlotError, match="lacks the columns"):
        plots.read_table(path, ["a", "c"])
    path.write_text("a,b\n1,2\n3,x\n")
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_table(path, ["a"])
    path.write_text("a,b\n1,2,3\n3,4,5\n")
    with pytest.raises(plots.PlotError, match="rows of 3 values"):
        plots.read_table(path, ["a"])


# run folders

def test_bench_folder_takes_the_folder_or_the_signoff_layout(tmp_path):
    direct = tmp_path / "direct"
    direct.mkdir()
    (direct / "figures.json").write_text("{}")
    assert plots.bench_folder(direct, "lane", "figures.json") == direct
    bench = tmp_path / "out" / "spec" / "lane" / "slow"
    bench.mkdir(parents=True)
    (bench / "figures.json").write_text("{}")
    assert plots.bench_folder(tmp_path / "out", "lane", "figures.json") == bench


def test_bench_folder_refuses_missing_and_ambiguous(tmp_path):
    with pytest.raises(plots.PlotError, match="no run folder"):
        plots.bench_folder(tmp_path / "none", "lane", "figures.json")
    with pytest.raises(plots.PlotError, match="holds 0 lane runs"):
        plots.bench_folder(tmp_path, "lane", "figures.json")
    for corner in ("typical", "slow"):
        folder = tmp_path / "spec" / "lane" / corner
        folder.mkdir(parents=True)
        (folder / "figures.json").write_text("{}")
    with pytest.raises(plots.PlotError, match="holds 2 lane runs"):
        plots.bench_folder(tmp_path, "lane", "figures.json")


def test_netlist_source_names_the_extracted_cells():
    assert plots.netlist_source({"slicer": "schematic", "ffe_taps": "extracted"}, "f") == \
        "ffe_taps extracted, the rest schematic"
    assert plots.netlist_source({"ffe_taps": "schematic", "slicer": "schematic"}, "f") == \
        "every cell from its schematic"
    with pytest.raises(plots.PlotError, match="records no source"):
        plots.netlist_source(None, "f")
    with pytest.raises(plots.PlotError, match="unknown cell sources"):
        plots.netlist_source({"ffe_taps": "drawn"}, "f")


# channel loss from the committed subcircuits

def test_channel_loss_at_1ghz(tmp_path):
    loss = {}
    for name in ("19db", "16db"):
        freq, s21 = plots.channel_response(tmp_path, name)
        loss[name] = channel.loss_db(freq, s21, 1e9)
    assert loss["16db"] == pytest.approx(16.0, abs=0.1)
    assert loss["19db"] == pytest.approx(channel.loss_db([1e9], channel.channel_s21([1e9], "channel_19db"), 1e9),
                                         abs=0.05)
    assert loss["19db"] - loss["16db"] > 2


def test_channel_response_needs_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    with pytest.raises(plots.PlotError, match="no channel model"):
        plots.channel_response(tmp_path / "run", "16db")


def test_channel_response_refuses_garbled_output(tmp_path, monkeypatch):
    def garbled(deck, folder, name, minutes):
        (folder / f"{name}.txt").write_text("frequency v(rx_p)-v(rx_n) v(rx_p)-v(rx_n)\n1e7 x 0\n2e7 0.4 0\n")
    monkeypatch.setattr(plots.spice, "run", garbled)
    with pytest.raises(plots.PlotError, match="not numeric"):
        plots.channel_response(tmp_path, "16db")


# eye

def test_eye_traces_centre_on_the_sampling_instants():
    ui = 500e-12
    t = np.linspace(0, 20e-9, 4001)
    v = np.cos(np.pi * t / ui)
    grid, traces = plots.eye_traces(t, v, 2e-9, 20e-9, ui=ui, points=121)
    middle = np.argmin(np.abs(grid))
    assert np.allclose(np.abs(traces[:, middle]), 1, atol=1e-3)
    assert np.allclose(traces[:, middle], [(-1) ** k for k in range(len(traces))], atol=1e-3)
    assert np.allclose(traces[:, 0], -traces[:, middle], atol=1e-3)


@pytest.mark.parametrize("first_even", [1, 0])
def test_phase_traces_take_each_bit_at_its_own_phase_and_instant(first_even):
    ui, skew, first = 500e-12, 12e-12, 2e-9
    t = np.arange(0, 20e-9, 1e-12)

    # ramps that read 0, 2, 4, ... (even bits) and -1, -3, ... (odd bits) at each phase's own instants
    if first_even:
        table = {"even_mv": (t - first) / ui, "odd_mv": -(t - first - skew) / ui}
    else:
        table = {"even_mv": (t - first + skew) / ui - 1, "odd_mv": -(t - first) / ui - 1}
    figures = {"first_sample_s": first, "skew_s": skew, "first_sample_even": first_even}
    grid, traces = plots.phase_traces(t, table, figures, ui=ui)
    centres = np.array([np.interp(0.0, grid, trace) for trace in traces])
    even = centres[centres > -0.5]
    odd = centres[centres < -0.5]
    assert len(even) + len(odd) == len(centres) and len(even) >= 4 and len(odd) >= 4
    assert np.allclose(even, 2 * np.arange(len(even)), atol=1e-6)
    assert np.allclose(odd, -(2 * np.arange(len(odd)) + 1), atol=1e-6)


def lane_folder(path, corner, cells, channel="channel_16db"):
    path.mkdir(parents=True)
    t = np.arange(0, 40e-9, 5e-12)
    bits = np.array([(k * 5 + 3) % 7 > 2 for k in range(len(t) // 100 + 1)])
    v = np.where(bits[(t // 500e-12).astype(int)], 100.0, -100.0)
    (path / "eye.csv").write_text("time_ps,even_mv,odd_mv\n"
                                  + "".join(f"{x * 1e12:.1f},{y:.3f},{-y:.3f}\n" for x, y in zip(t, v)))
    figures = {"corner": corner, "bits": 152, "errors": 0, "inner_eye_mv": 110.0, "energy_pj_per_bit": 14.0,
               "h1_mv": 20.0, "first_sample_s": 1.25e-9, "first_sample_even": 1, "skew_s": 6e-12,
               "channel": channel}
    if cells is not None:
        figures["cells"] = cells
    (path / "figures.json").write_text(json.dumps(figures))


def test_eye_plot_one_panel_a_corner(tmp_path):
    extracted = {"ffe_taps": "extracted", "slicer": "schematic"}
    for corner in ("typical", "slow"):
        lane_folder(tmp_path / corner / "spec" / "lane" / corner, corner, extracted)
    plots.eye_plot([tmp_path / "typical", tmp_path / "slow"], tmp_path / "eye.png")
    assert (tmp_path / "eye.png").stat().st_size > 1000


def test_eye_plot_refuses_unrecorded_or_mixed_sources(tmp_path):
    lane_folder(tmp_path / "old", "typical", None)
    with pytest.raises(plots.PlotError, match="records no source"):
        plots.eye_plot([tmp_path / "old"], tmp_path / "eye.png")
    lane_folder(tmp_path / "drawn", "typical", {"ffe_taps": "extracted"})
    lane_folder(tmp_path / "schematic", "slow", {"ffe_taps": "schematic"})
    with pytest.raises(plots.PlotError, match="differ in their cells"):
        plots.eye_plot([tmp_path / "drawn", tmp_path / "schematic"], tmp_path / "eye.png")
    lane_folder(tmp_path / "longer", "fast", {"ffe_taps": "extracted"}, channel="channel_19db")
    with pytest.raises(plots.PlotError, match="or channels"):
        plots.eye_plot([tmp_path / "drawn", tmp_path / "longer"], tmp_path / "eye.png")
    assert not (tmp_path / "eye.png").exists()


# model

def model_folder(path, skip=None):
    path.mkdir(parents=True)
    files = {
        "trained.json": json.dumps({"corner": "typical", "figures": {}, "cells": {"ffe_taps": "extracted"}}),
        "bathtub_16db.csv": "phase_ui,log10_ber\n-0.5,-1\n0,-30\n0.5,-1\n",
        "bathtub_19db.csv": "phase_ui,log10_ber\n-0.5,-1\n0,-20\n0.5,-1\n",
        "eval_16db.log": "margin_ui = 0.42\n",
        "eval_19db.log": "margin_ui = 0.32\n",
        "trace_16db.csv": "time_us,tap_m1,tap_0,tap_p1,h1,dlev,spacing\n0,0,0,0,0,40,0\n10,-3,20,-4,5,40,2\n"
                          "20,-12,47,-15,10,40,0\n",
        "codes_16db.json": json.dumps({"lock_us": 18.0}),
    }
    for name, text in files.items():
        if name != skip:
            (path / name).write_text(text)
    return path


def test_bathtub_and_trace_plots(tmp_path):
    model_folder(tmp_path / "spec" / "model" / "typical")
    plots.bathtub_plot(tmp_path, tmp_path / "bathtub.png")
    plots.trace_plot(tmp_path, tmp_path / "trace.png")
    assert (tmp_path / "bathtub.png").stat().st_size > 1000
    assert (tmp_path / "trace.png").stat().st_size > 1000


@pytest.mark.parametrize("skip, kind, message", [
    ("eval_19db.log", "bathtub", "no file"),
    ("bathtub_16db.csv", "bathtub", "no file"),
    ("codes_16db.json", "trace", "no file"),
    ("trained.json", "trace", "holds 0 model runs"),
])
def test_model_plots_need_every_file(tmp_path, skip, kind, message):
    model_folder(tmp_path / "spec" / "model" / "typical", skip=skip)
    with pytest.raises(plots.PlotError, match=message):
        plots.KINDS[kind](tmp_path, tmp_path / "out.png")


def test_bathtub_needs_the_margin_in_the_log(tmp_path):
    folder = model_folder(tmp_path / "model")
    (folder / "eval_16db.log").write_text("inner_eye_mv = 120\n")
    with pytest.raises(plots.PlotError, match="prints no"):
        plots.bathtub_plot(folder, tmp_path / "out.png")


def test_command_line_reports_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mekar.plots", "eye", str(tmp_path / "none"), "--out",
                           str(tmp_path / "eye.png")], cwd=plots.ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no run folder" in done.stderr
