"""The tap cells' share of the ffe bench's noise at the summing node, sorted by what each device connects to."""
import argparse
import math
import os
import pathlib
import re
import sys

from mekar.extract import ExtractError, logical_lines, parse_instance

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
ENTRY = re.compile(r"^onoise_total(?:_(\S.*?))? = (\S+)\s*$")
INPUTS = {"xm_p", "xm_n", "x0_p", "x0_n", "xp_p", "xp_n"}
SUMMING = {"sum_p", "sum_n"}
SUPPLIES = {"vdd", "vss"}
AGREEMENT = 0.02


class Refused(Exception):
    pass


def subcircuits(text, source):
    """Every .subckt of a netlist as (ports, [(name, nodes, model)])."""
    found, current = {}, None
    try:
        lines = logical_lines(text, source)
    except ExtractError as error:
        raise Refused(str(error)) from error
    for index, line, raw in lines:
        where = f"{source}:{index}"
        if line is None:
            if raw.strip().lower().startswith(".ends"):
                current = None
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = found[words[1].lower()] = (ports, [])
        elif keyword.startswith("."):
            continue
        elif current is not None:
            devices = current[1]
            if keyword[0] == "x":
                try:
                    name, nodes, model, _, _ = parse_instance(words, where)
                except ExtractError as error:
                    raise Refused(str(error)) from error
                devices.append((name.lower(), [node.lower() for node in nodes], model.lower()))
            else:
                # a primitive element: its first two nodes, four for a MOSFET, which is all the sorting reads
                count = 4 if keyword[0] == "m" else 2
                devices.append((keyword, [word.lower() for word in words[1:1 + count]], keyword[0]))
    return found


def flatten(circuits, top):
    """Leaf devices of one subcircuit as {path: (model, nodes)}, nodes named in the top's own scope."""
    if top not in circuits:
        raise Refused(f"the netlist holds no .subckt {top}")
    leaves = {}

    def walk(cell, prefix, mapping, depth):
        if depth > 20:
            raise Refused(f"{top}: subcircuits nest deeper than 20 levels")
        for name, nodes, model in circuits[cell][1]:
            local = [mapping.get(node, node if node in ("0", "gnd") else prefix + node) for node in nodes]
            path = prefix + name
            if model in circuits:
                inner_ports = circuits[model][0]
                if len(inner_ports) != len(local):
                    raise Refused(f"{path}: {len(local)} nodes for {model}, which has {len(inner_ports)} ports")
                walk(model, path + ".", dict(zip(inner_ports, local)), depth + 1)
            else:
                leaves[path] = (model, local)

    ports = circuits[top][0]
    walk(top, "", {port: port for port in ports}, 0)
    return ports, leaves


def classify(ports, leaves):
    """Each leaf device's share: gate (a diffusion on a tap input), finger (a diffusion on the summing node
    and the other off the supplies) or load (the rest: summing load, its sources, the loops, the mirror)."""
    missing = sorted((INPUTS | SUMMING | SUPPLIES) - set(ports))
    if missing:
        raise Refused(f"the tap cells have no port {', '.join(missing)}")
    inputs, summing, supplies = INPUTS, SUMMING, SUPPLIES | {"0", "gnd"}
    kinds = {}
    for path, (model, nodes) in leaves.items():
        kind = "load"
        if model in MOS_MODELS or model == "m":
            if len(nodes) < 4:
                raise Refused(f"{path}: a transistor with {len(nodes)} nodes")
            drain, source = nodes[0], nodes[2]
            if inputs & {drain, source}:
                kind = "gate"
            elif drain in summing and source not in supplies or source in summing and drain not in supplies:
                kind = "finger"
        kinds[path] = kind
    return kinds


def contributions(text, source):
    """Total output noise and each source's contribution, from ngspice's print of the noise2 plot.
    A name that others extend with '_' is a device's own total (wrong for OSDI devices) and is left out."""
    total, parts = None, {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or not line.startswith("onoise_total"):
            continue
        found = ENTRY.match(line)
        value = None
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                value = None
        if value is None or not math.isfinite(value) or value < 0:
            raise Refused(f"{source}:{number}: cannot read {line.strip()!r}")
        if found.group(1) is None:
            total = value
        else:
            parts[found.group(1).lower()] = value
    if total is None:
        raise Refused(f"{source}: no onoise_total")
    names = sorted(parts)
    own_totals = {name for name, following in zip(names, names[1:]) if following.startswith(name + "_")}
    return total, {name: value for name, value in parts.items() if name not in own_totals}


def shares(total, parts, instance, kinds):
    """rms noise of each kind, and of the rest of the deck, in volts."""
    instance = instance.lower().rstrip(".") + "."
    paths = sorted(kinds, key=len, reverse=True)
    power = {"gate": 0.0, "finger": 0.0, "load": 0.0, "outside": 0.0}
    for name, value in parts.items():
        rest = name.split(".", 1)[1] if re.match(r"^[a-z]\.", name) else name
        if not rest.startswith(instance):
            power["outside"] += value * value
            continue
        rest = rest[len(instance):]
        owner = next((path for path in paths if rest == path or rest.startswith(path + ".")
                      or rest.startswith(path + "_")), None)
        if owner is None:
            raise Refused(f"no device of the tap cells owns the noise source {name}")
        power[kinds[owner]] += value * value
    if power["gate"] + power["finger"] + power["load"] == 0:
        raise Refused(f"no noise source lies inside {instance.rstrip('.')}")
    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > AGREEMENT * total:
        raise Refused(f"the sources add up to {summed:.4g} V against onoise_total {total:.4g} V")
    return {kind: math.sqrt(value) for kind, value in power.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--instance", required=True, help="the tap cells' instance path in the deck, e.g. xffe.xtaps")
    parser.add_argument("--parts", help="ngspice's print of the noise2 plot (default $SIGNOFF_DIR/ffe_noise_parts.txt)")
    parser.add_argument("--netlist", help="the cells the run used (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="ffe_taps")
    args = parser.parse_args(argv)
    try:
        parts_path = args.parts or (os.environ.get("SIGNOFF_DIR") and
                                    str(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "ffe_noise_parts.txt"))
        netlist_path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not parts_path or not netlist_path:
            raise Refused("give --parts and --netlist, or run under signoff")
        for path in (parts_path, netlist_path):
            if not pathlib.Path(path).is_file():
                raise Refused(f"no file {path}")
        circuits = subcircuits(pathlib.Path(netlist_path).read_text(), netlist_path)
        ports, leaves = flatten(circuits, args.cell.lower())
        kinds = classify(ports, leaves)
        total, parts = contributions(pathlib.Path(parts_path).read_text(), parts_path)
        found = shares(total, parts, args.instance, kinds)
    except Refused as error:
        print(f"load_noise: error: {error}", file=sys.stderr)
        return 1
    print(f"load_noise_mv = {1e3 * found['load']:.6g}")
    print(f"gate_noise_mv = {1e3 * found['gate']:.6g}")
    print(f"finger_noise_mv = {1e3 * found['finger']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
