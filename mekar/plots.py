"""Plots for the documents: the lane's eye, the model's bathtubs and the training trace."""
import argparse
import csv
import json
import pathlib
import sys

import numpy as np

from mekar import lane

ROOT = lane.ROOT
IMAGES = ROOT / "doc" / "img"


class PlotError(RuntimeError):
    pass


def eye_traces(t, v, first_sample, stop, ui=lane.UI, points=120):
    """Two-UI traces of v centred on each sampling instant."""
    grid = np.linspace(-ui, ui, points)
    centres = np.arange(first_sample, stop - ui, ui)
    if len(centres) < 4:
        raise ValueError("too few sampling instants for an eye")
    return grid, np.array([np.interp(centre + grid, t, v) for centre in centres])


def read_table(path, needed):
    """Columns of a CSV with a header row, as float arrays; every needed column must be there."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise PlotError(f"{path} has too few rows")
    names = rows[0]
    missing = [name for name in needed if name not in names]
    if missing:
        raise PlotError(f"{path} lacks the columns {missing}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise PlotError(f"{path} has a garbled value: {error}") from None
    if data.shape[1] != len(names):
        raise PlotError(f"{path} has rows of {data.shape[1]} values for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def eye(run, out):
    folder = pathlib.Path(run)
    figures = json.loads((folder / "figures.json").read_text())
    waves = lane.read_columns(folder / "lane.txt")
    t = waves["time"]
    v = (waves["v(xslice.sum_p)"] - waves["v(xslice.sum_n)"]) * 1e3
    grid, traces = eye_traces(t, v, figures["first_sample_s"], figures["stop_s"])

    plot = pyplot()
    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=80)
    for trace in traces:
        axes.plot(grid * 1e12, trace, color="tab:blue", linewidth=0.5, antialiased=False)
    h1 = figures["h1_mv"]
    for level in (h1, -h1):
        axes.axhline(level, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("summing node, differential (mV)")
    axes.set_title(f"{figures['corner']}: {int(figures['bits'])} bits, {int(figures['errors'])} errors, "
                   f"inner eye {figures['inner_eye_mv']:.0f} mV (schematic)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def bathtub(run, out):
    folder = pathlib.Path(run)
    plot = pyplot()
    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=80)
    for channel, colour in (("16db", "tab:blue"), ("19db", "tab:orange")):
        table = read_table(folder / f"bathtub_{channel}.csv", ["phase_ui", "log10_ber"])
        axes.plot(table["phase_ui"], table["log10_ber"], color=colour, label=f"{channel[:2]} dB channel")
    axes.axhline(-12, color="black", linewidth=0.8, linestyle="--")
    axes.set_ylim(-20, 0)
    axes.set_xlabel("sampling phase from the model's instant (UI)")
    axes.set_ylabel("log10 estimated BER")
    axes.set_title(f"{folder.name}: model, 1 mV rms at the pads, 8 ps rms jitter", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def trace(run, out):
    folder = pathlib.Path(run)
    table = read_table(folder / "trace_16db.csv", ["time_us", "tap_m1", "tap_0", "tap_p1", "h1", "dlev", "spacing"])
    plot = pyplot()
    figure, (codes, spacing) = plot.subplots(2, 1, figsize=(6, 4.4), dpi=80, sharex=True,
                                             gridspec_kw={"height_ratios": [3, 1]})
    for name in ("tap_m1", "tap_0", "tap_p1", "h1", "dlev"):
        codes.step(table["time_us"], table[name], where="post", label=name, linewidth=1)
    codes.set_ylabel("code")
    codes.legend(fontsize=7, ncol=5, loc="lower right")
    codes.grid(alpha=0.3)
    codes.set_title(f"{folder.name}: bring-up on the model, 16 dB channel", fontsize=9)
    spacing.step(table["time_us"], table["spacing"], where="post", color="tab:gray", linewidth=1)
    spacing.set_ylabel("spacing")
    spacing.set_xlabel("time from reset (us)")
    spacing.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


KINDS = {"eye": eye, "bathtub": bathtub, "trace": trace}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("run", help="a lane or model run folder")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    KINDS[args.kind](args.run, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, lane.LaneError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
