"""Lane codes from transistor runs of the front end: tap weights, h1, data level, spacing, sampling phase."""
import argparse
import concurrent.futures
import json
import pathlib
import sys

import numpy as np

from mekar import lane, prbs, spice

ROOT = spice.ROOT
UI = lane.UI
CURSORS = 24
PRECURSORS = 4
PHASES = 20


class CodesError(RuntimeError):
    pass


def latency(t, v, sequence, start, longest=50):
    """Whole UIs from a bit's start to its largest response, by correlation with the bits sent."""
    symbols = 2.0 * np.asarray(sequence, dtype=float) - 1
    count = len(symbols)
    if count < 2 * longest:
        raise CodesError(f"{count} bits are too few to find a latency of up to {longest} UI")
    rows = np.arange(longest, count)
    times = start + (rows + 0.5) * UI
    if times[-1] > t[-1]:
        raise CodesError("the record ends before the last bit")
    values = np.interp(times, t, v)
    score = [abs(np.dot(values - values.mean(), symbols[rows - lag])) for lag in range(longest)]
    return int(np.argmax(score))


def fit_cursors(t, v, sequence, start, first=0, phases=PHASES, cursors=CURSORS):
    """Least-squares pulse cursors h[phase, j] of v at start + (k + first + j) UI + phase for bit k.

    Bits are taken as +-1 and a constant is fitted too. Samples whose cursor
    window reaches before the first bit are skipped.
    """
    symbols = 2.0 * np.asarray(sequence, dtype=float) - 1
    skip = first + cursors
    rows = np.arange(skip, len(symbols))
    if len(rows) == 0:
        raise CodesError(f"{len(symbols)} bits do not reach past the cursor window")
    design = np.stack([symbols[rows - first - j] for j in range(cursors)] + [np.ones(len(rows))], axis=1)
    if design.shape[0] < 2 * design.shape[1]:
        raise CodesError(f"{design.shape[0]} samples are too few to fit {cursors} cursors")
    table = np.zeros((phases, cursors))
    for index in range(phases):
        times = start + rows * UI + index * UI / phases
        if times[-1] > t[-1]:
            raise CodesError("the record ends before the last fitted sample")
        values = np.interp(times, t, v)
        solution, *_ = np.linalg.lstsq(design, values, rcond=None)
        table[index] = solution[:cursors]
    return table


def peak_distortion(cursors, main):
    """Inner eye estimate (differential, peak to peak) with h1 cancelled by the DFE."""
    others = np.abs(cursors).sum() - abs(cursors[main]) - abs(cursors[main + 1])
    return 2 * (cursors[main] - others)


def choose_weights(responses, weights=range(-63, 1, 3)):
    """Pre and post weights (main at +63) whose combined response gives the widest eye."""
    pre, main, post = responses
    best = None
    for pre_weight in weights:
        for post_weight in weights:
            combined = (pre_weight * pre + 63 * main + post_weight * post) / 63
            for phase in range(combined.shape[0]):
                row = combined[phase]
                centre = int(np.argmax(row[:-1]))
                eye = peak_distortion(row, centre)
                if best is None or eye > best[0]:
                    best = (eye, pre_weight, post_weight, phase, centre)
    return best


def ffe_spacing(context):
    """The spacing code that the ffe bench trims to 500 ps at this corner."""
    deck = (ROOT / "benches" / "ffe.sp").read_text()
    title, _, body = deck.partition("\n")
    log = spice.run("\n".join([title, *context["prelude"][:2], body]), context["folder"], name="ffe")
    found = spice.figures(log)
    if "spacing_code" not in found:
        raise CodesError("the ffe bench printed no spacing_code")
    return int(found["spacing_code"])


def derive(corner, folder, lsb_mv, spacing=None, jobs=3):
    context = lane.context_for(corner, folder, 0)
    if spacing is None:
        spacing = ffe_spacing(context)
    count = 140
    sequence = prbs.prbs7(count)
    stop = lane.DATA_START + count * UI
    start = lane.DATA_START

    # each tap alone at full weight
    base = {"h1": 0, "dlev": 0, "spacing": spacing}

    def alone(name):
        codes = dict(base, tap_m1=0, tap_0=0, tap_p1=0)
        codes[name] = 63
        return front_end(context, codes, sequence, stop, name)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        waves = list(pool.map(alone, ("tap_m1", "tap_0", "tap_p1")))
    first = latency(*waves[1], sequence, start) - PRECURSORS
    responses = [fit_cursors(t, v, sequence, start, first) for t, v in waves]

    eye, pre_weight, post_weight, phase, centre = choose_weights(responses)

    # all taps together, refitted, so h1 and the level carry the real compression
    codes = dict(base, tap_m1=pre_weight, tap_0=63, tap_p1=post_weight)
    t, v = front_end(context, codes, sequence, stop, "trained")
    table = fit_cursors(t, v, sequence, start, first)
    row = table[phase]
    centre = int(np.argmax(row[:-1]))
    main, h1 = row[centre], row[centre + 1]
    if h1 <= 0:
        raise CodesError(f"the first post-cursor is {h1 * 1e3:.1f} mV; the DFE expects a positive h1")
    return {
        "tap_m1": pre_weight, "tap_0": 63, "tap_p1": post_weight,
        "h1": int(round(h1 * 1e3 / lsb_mv)), "dlev": int(round(main * 1e3 / lsb_mv)),
        "spacing": spacing, "lsb_mv": lsb_mv,
        "centre_ps": round((first + centre + phase / PHASES) * UI * 1e12, 1),
        "main_mv": round(main * 1e3, 2), "h1_mv": round(h1 * 1e3, 2),
        "eye_estimate_mv": round(peak_distortion(row, centre) * 1e3, 2),
    }


def front_end(context, codes, sequence, stop, name):
    deck = lane.lane_deck(context, codes, sequence, 0.0, stop, stop)
    deck = deck.replace("wrdata lane.txt", f"wrdata {name}.txt")
    spice.run(deck, context["folder"], name=name)
    waves = lane.read_columns(context["folder"] / f"{name}.txt")
    return waves["time"], waves["v(xslice.sum_p)"] - waves["v(xslice.sum_n)"]


GENERATOR = "written by python3 -m mekar.codes (make codes); do not edit"


def merge(paths, out):
    table = {"_generator": GENERATOR}
    for path in paths:
        found = json.loads(pathlib.Path(path).read_text())
        table.update({key: value for key, value in found.items() if not key.startswith("_")})
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(json.dumps(table, indent=2, sort_keys=True) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*")
    parser.add_argument("--lsb-mv", type=float, default=2.0)
    parser.add_argument("--spacing", type=int, help="spacing code; by default the ffe bench's trim at each corner")
    parser.add_argument("--out", default=str(lane.CODES))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--merge", nargs="+", metavar="JSON", help="join per-corner files into --out")
    args = parser.parse_args(argv)
    if args.merge:
        merge(args.merge, args.out)
        return 0
    if not args.corners:
        parser.error("name at least one corner")
    table = {"_generator": GENERATOR}
    for corner in args.corners:
        found = derive(corner, ROOT / "build" / "codes" / corner, args.lsb_mv, args.spacing, args.jobs)
        print(corner, found)
        table[corner] = found
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=2, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
