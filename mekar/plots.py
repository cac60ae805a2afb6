"""Eye plot of the summing node from a lane run's waveform file."""
import argparse
import json
import pathlib
import sys

import numpy as np

from mekar import lane

ROOT = lane.ROOT


def eye_traces(t, v, first_sample, stop, ui=lane.UI, points=120):
    """Two-UI traces of v centred on each sampling instant."""
    grid = np.linspace(-ui, ui, points)
    centres = np.arange(first_sample, stop - ui, ui)
    if len(centres) < 4:
        raise ValueError("too few sampling instants for an eye")
    return grid, np.array([np.interp(centre + grid, t, v) for centre in centres])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="lane run folder with lane.txt and figures.json")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "eye_typical.png"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.run)
    figures = json.loads((folder / "figures.json").read_text())
    waves = lane.read_columns(folder / "lane.txt")
    t = waves["time"]
    v = (waves["v(xslice.sum_p)"] - waves["v(xslice.sum_n)"]) * 1e3
    grid, traces = eye_traces(t, v, figures["first_sample_s"], figures["stop_s"])

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=80)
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
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
