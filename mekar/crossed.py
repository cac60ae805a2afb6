"""Block benches and the lane at the crossed corners, run by hand outside the sign-off."""
import argparse
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys
import tomllib

from mekar import spice

ROOT = spice.ROOT
CONFIGS = (ROOT / "signoff" / "mekar.toml", ROOT / "benches" / "design.toml")
BENCHES = ["bias", "rx_input", "clk_buf", "delay", "ffe", "ffe_sweeps", "slicer", "backend"]
FOLDER = ROOT / "build" / "crossed"

# figures that the comparison with the locked corners and the budgets needs
NEEDED = {
    "bias": ["iu_ua", "vcm_v", "startup_ok"],
    "rx_input": ["term_ohm", "return_loss_db"],
    "clk_buf": ["insertion_ps", "duty_pct", "duty_clkb_pct", "skew_ps"],
    "delay": ["spacing_ps", "gain1_db", "buf_compression_db", "sec1_compression_db", "max_code_step_ps"],
    "ffe": ["boost_db", "spacing_ps"],
    "ffe_sweeps": ["bw_ghz", "sum_cm_min_v", "sum_cm_max_v"],
    "slicer": ["offset_mv", "trim_range_mv"],
    "backend": ["bit_errors", "bit_errors_late_reset", "select_delay_ps"],
}

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\s\"']+)", re.I | re.M)


class CrossedError(RuntimeError):
    pass


def bench_decks(configs=CONFIGS, names=BENCHES):
    """Deck path of each named bench in the sign-off configuration or the design benches' one."""
    decks = {}
    for config in configs:
        try:
            with open(config, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossedError(f"cannot read {config}: {error}") from None
        for bench in table.get("bench", []):
            decks.setdefault(bench["name"], (config, bench.get("deck")))
    found = {}
    for name in names:
        if name not in decks:
            raise CrossedError(f"no bench {name!r} in {', '.join(str(config) for config in configs)}")
        config, deck = decks[name]
        if not deck:
            raise CrossedError(f"bench {name!r} in {config} runs a command, not a deck")
        found[name] = ROOT / deck
    return found


def own_cells(deck):
    """Leaf cells that a deck pulls in with its own .include of spice/CELL.sp."""
    found = set()
    for target in INCLUDE.findall(deck):
        path = pathlib.PurePosixPath(target)
        if path.parent.name == "spice" and path.suffix == ".sp" and path.stem in spice.CELLS:
            found.add(path.stem)
    return found


def cells_for(deck, cells=spice.CELLS):
    own = own_cells(deck)
    return [cell for cell in cells if cell not in own]


def assemble(deck, corner):
    """Title line, corner header, the leaf cells the deck lacks, then the rest of the deck."""
    title, newline, body = deck.partition("\n")
    if not newline:
        raise CrossedError("a deck needs a title line and a body")
    return "\n".join([title, spice.header(corner), spice.netlist(cells_for(deck)), body])


def run_bench(corner, bench, deck_path, folder, run=spice.run):
    """One bench at one corner; returns (figures, failure or None)."""
    try:
        deck = pathlib.Path(deck_path).read_text()
        log = run(assemble(deck, corner), pathlib.Path(folder) / corner / bench, name=bench)
    except (OSError, spice.SpiceError, CrossedError) as error:
        return {}, str(error)
    values = spice.figures(log)
    missing = [name for name in NEEDED.get(bench, []) if not math.isfinite(values.get(name, math.nan))]
    if not values:
        return values, "the deck printed no figure"
    if missing:
        return values, f"no finite {', '.join(missing)}"
    return values, None


def commit_line():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "circuits of an unknown commit (no git)"
    return f"circuits of commit {head}" + (" with local changes under spice/ or benches/" if dirty else "")


def run_benches(corners, benches, folder, jobs=2, run=spice.run, out=print):
    """Every bench at every corner; a failure is reported and the others still run."""
    decks = bench_decks(names=benches)
    for name in corners:
        spice.corner(name)
    plan = [(corner, bench) for corner in corners for bench in benches]
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_bench, corner, bench, decks[bench], folder, run) for corner, bench in plan]

        # print in plan order as runs finish
        for (corner, bench), future in zip(plan, futures):
            values, failure = future.result()
            out(f"== {corner} {bench}: {'FAIL ' + failure if failure else 'ran'}")
            for key, value in values.items():
                out(f"{key} = {value:.6g}")
            if failure:
                failures.append((corner, bench, failure))
    out("")
    if failures:
        for corner, bench, failure in failures:
            out(f"FAILED {corner} {bench}: {failure}")
    out(f"{len(plan) - len(failures)} of {len(plan)} bench runs printed their figures")
    return failures


def lane_command(corner, trained, folder, trained_at="typical"):
    return [sys.executable, "-m", "mekar.lane", "--corner", corner, "--trained", str(trained),
            "--trained-at", trained_at, "--folder", str(pathlib.Path(folder) / "lane" / corner)]


def run_lanes(corners, trained, folder, jobs=2, trained_at="typical", launch=subprocess.run, out=print):
    """The transistor lane at each corner on codes trained at another corner."""
    trained = pathlib.Path(trained)
    if not trained.is_file():
        raise CrossedError(f"no trained codes file {trained}; a full lane or model run at {trained_at} writes one")
    for name in corners:
        spice.corner(name)

    def one(corner):
        done = launch(lane_command(corner, trained, folder, trained_at), cwd=ROOT, capture_output=True, text=True)
        return done.returncode, done.stdout, done.stderr

    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, corner) for corner in corners]
        for corner, future in zip(corners, futures):
            code, stdout, stderr = future.result()
            values = spice.figures(stdout)
            failure = None
            if code != 0:
                failure = (stderr.strip().splitlines() or [f"exit {code}"])[-1]
            elif "errors" not in values or "bits" not in values:
                failure = "the lane printed no errors or bits"
            out(f"== {corner} lane, codes trained at {trained_at}: {'FAIL ' + failure if failure else 'ran'}")
            for key, value in values.items():
                out(f"{key} = {value:.6g}")
            if failure:
                failures.append((corner, "lane", failure))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=["benches", "lane"])
    parser.add_argument("--corners", nargs="+", help="corners to run (default: every crossed corner)")
    parser.add_argument("--benches", nargs="+", default=BENCHES, choices=BENCHES)
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--trained", help="trained.json of a lane or model run at the --trained-at corner")
    parser.add_argument("--trained-at", default="typical")
    parser.add_argument("--record", help="also write the output to this file")
    args = parser.parse_args(argv)
    corners = args.corners or list(spice.crossed_corners())

    lines = []

    def out(line):
        print(line, flush=True)
        lines.append(line)

    command = "python3 -m mekar.crossed " + " ".join(argv if argv is not None else sys.argv[1:])
    out(f"# made by {command} on the {commit_line()}")
    if args.part == "benches":
        failures = run_benches(corners, args.benches, args.folder, args.jobs, out=out)
    else:
        if not args.trained:
            raise CrossedError("the lane part needs --trained TRAINED.json")
        failures = run_lanes(corners, args.trained, args.folder, args.jobs, args.trained_at, out=out)
    if args.record:
        pathlib.Path(args.record).write_text("\n".join(lines) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossedError, spice.SpiceError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        sys.exit(1)
