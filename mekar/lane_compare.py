"""Two lane runs with the divider reset released at different times: same bits, same order."""
import json
import pathlib
import sys


def main(argv=None):
    folders = [pathlib.Path(name) for name in (argv or sys.argv[1:])]
    if len(folders) != 2:
        print("usage: python3 -m mekar.lane_compare FIRST_RUN LATE_RUN", file=sys.stderr)
        return 2
    runs = []
    for folder in folders:
        path = folder / "figures.json"
        if not path.is_file():
            print(f"lane_compare: no {path}", file=sys.stderr)
            return 1
        runs.append(json.loads(path.read_text()))
    for folder, run in zip(folders, runs):
        print(f"{folder}: reset at {run['reset_ns']:.3f} ns, {int(run['errors'])} errors in "
              f"{int(run['bits'])} bits, dout0 even {int(run['dout0_even'])}")
    same = all(run["errors"] == 0 and run["dout0_even"] == 1 and run["bits"] >= 127 for run in runs)
    print(f"same_bits = {int(same)}")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
