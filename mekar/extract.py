"""The project's own extraction: parallel fingers of a flat extracted netlist merged into one instance each,
capacitor-only nets folded into their neighbours, and couplings under 0.1 fF moved to ground."""
import argparse
import pathlib
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
NODE_COUNTS = {"cap_cmim": 2, "cap_rfcmim": 3}
NODE_COUNTS.update({model: 4 for model in MOS_MODELS})
NODE_COUNTS.update({model: 3 for model in RESISTOR_MODELS})
JUNCTION_KEYS = ("ad", "pd", "as", "ps")

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s\$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class ExtractError(RuntimeError):
    pass


def number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        return None
    value = float(found.group(1))
    if found.group(2):
        value *= SCALE[found.group(2).lower()]
    return value


def same_value(text):
    """A parameter value as compared between fingers: 8u and 8e-6 are one size."""
    value = number(text)
    return text if value is None else f"{value:.9g}"


def format_scaled(value, scale, suffix):
    return f"{value / scale:.9g}{suffix}"


def logical_lines(text, source):
    """(line number, joined line or None, raw line); None marks comments, blanks and ends."""
    lines = []
    for index, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            # A continuation after a comment, a blank or .ends has no line it can
            # safely belong to, so it is refused rather than guessed.
            if not lines or lines[-1][1] is None:
                raise ExtractError(f"{source}:{index}: continuation line with no line to continue")
            start, joined, _ = lines[-1]
            joined = joined + " " + stripped[1:].strip()
            lines[-1] = (start, joined, joined)
        elif not stripped or stripped.startswith("*") or stripped.lower().split()[0] in (".ends", ".end"):
            lines.append((index, None, raw))
        else:
            stripped = INLINE_COMMENT.split(stripped, 1)[0]
            lines.append((index, stripped, stripped))
    return lines


class Device:
    def __init__(self, name, nodes, model, params, order, where):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.kind = model.lower()
        self.params = params
        self.order = order
        self.where = where
        multiplier = params.get("m", "1")
        self.m = number(multiplier)
        if self.m is None or self.m <= 0:
            raise ExtractError(f"{where}: {name} has a multiplier m={multiplier} that is no positive number")

    def key(self):
        sizes = tuple(sorted((name, same_value(value)) for name, value in self.params.items()
                             if name != "m" and not (self.kind in MOS_MODELS and name in JUNCTION_KEYS)))
        if self.kind in MOS_MODELS:
            drain, gate, source, bulk = self.nodes
            return (self.kind, gate, bulk, frozenset((drain, source)), sizes)
        if self.kind in RESISTOR_MODELS:
            first, second, bulk = self.nodes
            return (self.kind, frozenset((first, second)), bulk, sizes)
        # A MIM's plates are not interchangeable (the top plate comes first),
        # so it merges only with one of the same orientation.
        return (self.kind, tuple(self.nodes), sizes)


def parse_instance(tokens, where):
    name = tokens[0]
    params = {}
    order = []
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise ExtractError(f"{where}: cannot read parameter {token!r} of {name}")
            key = key.lower()
            if key in params:
                raise ExtractError(f"{where}: {name} gives {key} twice")
            params[key] = value
            order.append(key)
        elif params:
            raise ExtractError(f"{where}: {name} has {token!r} after its parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise ExtractError(f"{where}: {name} has no nodes and model")
    return name, positional[:-1], positional[-1], params, order


def merge(devices):
    first = devices[0]
    total = sum(device.m for device in devices)
    params = dict(first.params)
    if first.kind in MOS_MODELS:
        area = {}
        perimeter = {}
        for device in devices:
            missing = [key for key in JUNCTION_KEYS if key not in device.params]
            if missing:
                raise ExtractError(f"{device.where}: {device.name} lacks {', '.join(missing)}")
            values = {key: number(device.params[key]) for key in JUNCTION_KEYS}
            bad = [key for key, value in values.items() if value is None]
            if bad:
                raise ExtractError(f"{device.where}: {device.name} has {bad[0]}={device.params[bad[0]]}, no number")
            drain, source = device.nodes[0], device.nodes[2]
            area[drain] = area.get(drain, 0.0) + device.m * values["ad"]
            perimeter[drain] = perimeter.get(drain, 0.0) + device.m * values["pd"]
            area[source] = area.get(source, 0.0) + device.m * values["as"]
            perimeter[source] = perimeter.get(source, 0.0) + device.m * values["ps"]
        drain, source = first.nodes[0], first.nodes[2]
        # A finger with drain and source on one net shares that net's total
        # between its two sides.
        sides = 2.0 if drain == source else 1.0
        params["ad"] = format_scaled(area[drain] / total / sides, 1e-12, "p")
        params["pd"] = format_scaled(perimeter[drain] / total / sides, 1e-6, "u")
        params["as"] = format_scaled(area[source] / total / sides, 1e-12, "p")
        params["ps"] = format_scaled(perimeter[source] / total / sides, 1e-6, "u")
    params["m"] = f"{total:.9g}"
    order = first.order + ([] if "m" in first.order else ["m"])
    words = [first.name, *first.nodes, first.model] + [f"{key}={params[key]}" for key in order]
    return " ".join(words)


def merge_netlist(text, source="netlist"):
    """Returns the merged text, the instances read and the instances written."""
    entries = logical_lines(text, source)
    defined = set()
    for index, logical, _ in entries:
        if logical and logical.split()[0].lower() == ".subckt":
            tokens = logical.split()
            if len(tokens) < 2:
                raise ExtractError(f"{source}:{index}: .subckt with no name")
            defined.add(tokens[1].lower())

    # pass one: every line read, devices grouped in their subcircuit
    output = []
    groups = {}
    scope = None
    count_in = 0
    calls = 0
    for index, logical, raw in entries:
        where = f"{source}:{index}"
        if logical is None:
            lowered = raw.strip().lower()
            if lowered.startswith(".ends"):
                if scope is None:
                    raise ExtractError(f"{where}: .ends outside a subcircuit")
                scope = None
            output.append(raw)
            continue
        tokens = logical.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if scope is not None:
                raise ExtractError(f"{where}: .subckt inside subcircuit {scope}")
            scope = tokens[1]
            output.append(logical)
            continue
        if head.startswith("."):
            raise ExtractError(f"{where}: cannot handle {tokens[0]}")
        if head[0] in "cr":
            if len(tokens) < 4 or number(tokens[3]) is None:
                raise ExtractError(f"{where}: cannot read {logical!r}")
            output.append(logical)
            continue
        if head[0] != "x":
            raise ExtractError(f"{where}: cannot handle element {tokens[0]}")
        count_in += 1
        name, nodes, model, params, order = parse_instance(tokens, where)
        model_key = model.lower()
        if model_key in defined:
            calls += 1
            output.append(logical)
            continue
        if model_key not in NODE_COUNTS:
            raise ExtractError(f"{where}: {name} calls subcircuit {model}, which is neither defined here "
                               "nor a kit device")
        if len(nodes) != NODE_COUNTS[model_key]:
            raise ExtractError(f"{where}: {name} ({model}) has {len(nodes)} nodes, not {NODE_COUNTS[model_key]}")
        device = Device(name, nodes, model, params, order, where)
        key = (scope, device.key())
        if key in groups:
            groups[key].append(device)
        else:
            groups[key] = [device]
            output.append((key, logical))
    if scope is not None:
        raise ExtractError(f"{source}: subcircuit {scope} has no .ends")

    # pass two: each group written where its first finger stood
    lines = []
    for line in output:
        if isinstance(line, tuple):
            key, logical = line
            devices = groups[key]
            lines.append(logical if len(devices) == 1 else merge(devices))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", count_in, len(groups) + calls


def eliminate_floating(text, source="netlist"):
    """Removes the nets that only capacitors reach, each with Magic's tie to ground, by the star-mesh
    transform. A net with capacitors c_i to nets i is replaced by c_i c_j / sum(c) between every two of
    them, which is exact at every frequency. Returns the text and the number of nets removed."""
    lines = text.split("\n")
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    end = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None or end < start:
        raise ExtractError(f"{source}: no subcircuit to reduce")
    if any(line.lower().startswith(".subckt") for line in lines[start + 1:]):
        raise ExtractError(f"{source}: more than one subcircuit")
    ports = {node.lower() for node in lines[start].split()[2:]}

    caps, ties, kept, held = {}, {}, [], set()
    for line in lines[start + 1:end]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            kept.append(line)
            continue
        head = tokens[0][0].lower()
        if head == "c":
            a, b, value = tokens[1].lower(), tokens[2].lower(), number(tokens[3]) if len(tokens) > 3 else None
            if value is None:
                raise ExtractError(f"{source}: cannot read {line!r}")
            if a != b:
                pair = tuple(sorted((a, b)))
                caps[pair] = caps.get(pair, 0.0) + value
            continue
        if head == "r" and len(tokens) >= 4 and tokens[2] == "0" and (number(tokens[3]) or 0) >= 1e12:
            ties[tokens[1].lower()] = line
            continue
        kept.append(line)
        if head == "x":
            held.update(node.lower() for node in tokens[1:] if "=" not in node)
        else:
            held.update(node.lower() for node in tokens[1:3])

    floating = [net for net in ties if net not in held and net not in ports]
    neighbours = {}
    for a, b in caps:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    for net in floating:
        around = {other: caps.pop(tuple(sorted((net, other)))) for other in neighbours.pop(net, set())}
        total = sum(around.values())
        others = sorted(around)
        for other in others:
            neighbours[other].discard(net)
        for i, a in enumerate(others):
            for b in others[i + 1:]:
                pair = tuple(sorted((a, b)))
                caps[pair] = caps.get(pair, 0.0) + around[a] * around[b] / total
                neighbours[a].add(b)
                neighbours[b].add(a)
        del ties[net]

    body = kept + list(ties.values())
    body += [f"Cw{n} {a} {b} {value:.6g}" for n, ((a, b), value) in enumerate(sorted(caps.items()))]
    return "\n".join(lines[:start + 1] + body + lines[end:]), len(floating)


# coupling under this value is moved to ground at both ends
COUPLING_FLOOR = 1e-16


def ground_small_coupling(text, floor=COUPLING_FLOOR, ground=("vss", "vdd"), source="netlist"):
    """Replaces each capacitor under floor between two nets that are not ground by one from each net
    to the first ground net, so that every net keeps its total capacitance. Returns the text and the
    number of capacitors moved."""
    lines = text.split("\n")
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    end = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None:
        raise ExtractError(f"{source}: no subcircuit to reduce")
    # a ground that is no port would become a floating net of its own
    if ground[0].lower() not in {port.lower() for port in lines[start].split()[2:]}:
        raise ExtractError(f"{source}: {ground[0]} is no port of the subcircuit, so nothing can be grounded to it")
    quiet = {net.lower() for net in ground}
    to_ground, kept, moved = {}, [], 0
    for line in lines[:end]:
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "c" and not tokens[0].startswith("*"):
            value = number(tokens[3]) if len(tokens) > 3 else None
            if value is None:
                raise ExtractError(f"{source}: cannot read {line!r}")
            a, b = tokens[1].lower(), tokens[2].lower()
            if value < floor and a not in quiet and b not in quiet:
                to_ground[a] = to_ground.get(a, 0.0) + value
                to_ground[b] = to_ground.get(b, 0.0) + value
                moved += 1
                continue
        kept.append(line)
    kept += [f"Cg{n} {net} {ground[0]} {value:.6g}" for n, (net, value) in enumerate(sorted(to_ground.items()))]
    return "\n".join(kept + lines[end:]), moved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mekar.extract",
                                     description="merge parallel identical devices of a flat extracted netlist")
    parser.add_argument("netlist", help="flat netlist as signoff extract writes it")
    parser.add_argument("out", help="merged netlist to write")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.netlist)
    try:
        if not path.is_file():
            raise ExtractError(f"no netlist {path}")
        merged, count_in, count_out = merge_netlist(path.read_text(), str(path))
        merged, removed = eliminate_floating(merged, str(path))
        merged, grounded = ground_small_coupling(merged, source=str(path))
    except ExtractError as error:
        print(f"mekar.extract: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* generated by mekar/extract.py from {path}\n" + merged)
    print(f"mekar.extract: {count_in} instances in, {count_out} out, {removed} floating nets folded, "
          f"{grounded} couplings under {COUPLING_FLOOR * 1e15:g} fF grounded, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
