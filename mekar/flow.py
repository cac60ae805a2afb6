"""Figures of the routed logic from the stock flow's own reports."""
import argparse
import json
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
PLATFORM = "ihp-sg13g2"
DESIGN = "mekar_logic"


class FlowError(Exception):
    pass


def read_json(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"no {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: {key} is {value!r}, not a number")
    return value


# final slack at each corner

CORNER_LINE = re.compile(r"^corner (\S+) setup (-?\d+(?:\.\d+)?) hold (-?\d+(?:\.\d+)?)$")


def corner_slacks(text, source="corner slack report"):
    """{corner: (setup, hold)} in ns from the final report's per-corner lines."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{source}: unread line {line.strip()!r}")
        found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"{source}: no line for corner {', '.join(missing)}")
    return found


def worst(values):
    """(corner, value) of the smallest slack."""
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]


def check_overall(slacks, metrics, source="6_report.json"):
    """The flow's own worst setup and hold slack must be the worst of the corners."""
    for index, check in enumerate(("setup", "hold")):
        overall = float(metric(metrics, f"finish__timing__{check}__ws", source))
        corner, value = worst({name: pair[index] for name, pair in slacks.items()})
        if abs(overall - value) > 0.001:
            raise FlowError(f"{source}: worst {check} slack {overall} ns, but {value} ns at {corner} in the corner report")


# violations

ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")


def antenna_count(text, source="routing log"):
    """Nets that break the antenna rule at the last check of the routing step."""
    found = [int(match.group(1)) for match in map(ANTENNA_LINE.match, text.splitlines()) if match]
    if not found:
        raise FlowError(f"{source}: no antenna check ('Found N net violations')")
    return found[-1]


UNROUTED_LINE = re.compile(r"^unrouted nets (\d+)$")


def unrouted_count(text, source="unrouted report"):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not UNROUTED_LINE.match(lines[0]):
        raise FlowError(f"{source}: expected one line 'unrouted nets N', found {lines[:3]!r}")
    return int(UNROUTED_LINE.match(lines[0]).group(1))


# derate as the timer holds it

DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*?)\s*(-?\d+(?:\.\d+)?)$")
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock", "-rise", "-fall"}


def derates(sdc_text, source="timer's SDC"):
    """{(type, side): factor} of the design-wide derates in an SDC written by the timer.

    A line without -cell_delay, -net_delay or -cell_check stands for cell and net delays both. Where
    several lines set one type and side, the factor nearest 1 is kept."""
    found = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        if "[" in line or "{" in line:
            raise FlowError(f"{source}: derate on objects: {line.strip()!r}")
        match = DERATE_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{source}: unread derate line {line.strip()!r}")
        flags, value = match.group(1).split(), float(match.group(2))
        unknown = set(flags) - DERATE_FLAGS
        if unknown:
            raise FlowError(f"{source}: derate with {sorted(unknown)}: {line.strip()!r}")
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        if len(sides) != 1:
            raise FlowError(f"{source}: derate line without one of -early and -late: {line.strip()!r}")
        side = sides[0]
        for kind in [kind for kind in ("cell_delay", "net_delay", "cell_check") if f"-{kind}" in flags] \
                or ["cell_delay", "net_delay"]:
            held = found.get((kind, side))
            found[(kind, side)] = value if held is None else (max(held, value) if side == "early" else min(held, value))
    return found


def derate_pct(factors):
    """The smallest derate of cell and net delays, early and late, in percent; 0 where one is missing."""
    margins = []
    for kind in ("cell_delay", "net_delay"):
        margins.append(1.0 - factors.get((kind, "early"), 1.0))
        margins.append(factors.get((kind, "late"), 1.0) - 1.0)
    return 100.0 * min(margins)


# one flow run

def folders(work):
    tail = pathlib.Path(PLATFORM) / DESIGN / "base"
    return {name: pathlib.Path(work) / name / tail for name in ("logs", "reports", "results")}


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text()


def figures(work):
    paths = folders(work)
    final = read_json(paths["logs"] / "6_report.json")
    routed = read_json(paths["logs"] / "5_2_route.json")
    slacks = corner_slacks(read_text(paths["reports"] / "6_corner_slack.rpt"), "6_corner_slack.rpt")
    check_overall(slacks, final)
    drc = int(metric(routed, "detailedroute__route__drc_errors", "5_2_route.json"))
    antennas = antenna_count(read_text(paths["logs"] / "5_2_route.log"), "5_2_route.log")
    unrouted = unrouted_count(read_text(paths["reports"] / "6_unrouted.rpt"), "6_unrouted.rpt")
    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"], result[f"hold_slack_{corner}_ns"] = slacks[corner]
    result["setup_slack_ns"] = worst({name: pair[0] for name, pair in slacks.items()})[1]
    result["hold_slack_ns"] = worst({name: pair[1] for name, pair in slacks.items()})[1]
    result["derate_pct"] = derate_pct(derates(read_text(paths["reports"] / "6_timer.sdc"), "6_timer.sdc"))
    result["drc"] = drc
    result["antennas"] = antennas
    result["unrouted"] = unrouted
    result["violations"] = drc + antennas + unrouted
    result["cells"] = int(metric(final, "finish__design__instance__count__stdcell", "6_report.json"))
    result["core_area_um2"] = float(metric(final, "finish__design__core__area", "6_report.json"))
    result["die_area_um2"] = float(metric(final, "finish__design__die__area", "6_report.json"))
    result["utilisation_pct"] = 100.0 * float(metric(final, "finish__design__instance__utilization", "6_report.json"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mekar.flow")
    parser.add_argument("work", help="WORK_HOME of the flow run (build/flow)")
    args = parser.parse_args(argv)
    result = figures(args.work)
    seconds = pathlib.Path(args.work) / "seconds"
    if seconds.is_file():
        result["flow_seconds"] = int(seconds.read_text().strip())
    for key, value in result.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
