import ast
import pathlib

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "mekar"

# Bottom to top. A module may import modules of its own layer and of the layers below, never one above.
LAYERS = [
    ("tools", ["__init__", "spice", "rawfile", "prbs", "measure", "progress", "channel", "extract", "flow",
               "lane_compare", "linear_range", "load_noise"]),
    ("timing", ["timing"]),
    ("decks", ["decks", "sampling", "compression"]),
    ("fit", ["fit"]),
    ("views", ["ami", "ami_data", "ibis", "views", "plots"]),
    ("training", ["train"]),
    ("benches", ["frontend", "sensitivity", "budget", "lane", "crossed"]),
]


def imports(source, package):
    """Modules of the package that a module's source imports, inside functions too."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == package and len(parts) > 1:
                    found.add(parts[1])
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = [package] + (node.module.split(".") if node.module else [])
            else:
                parts = (node.module or "").split(".")
            if parts[0] != package:
                continue
            if len(parts) > 1:
                found.add(parts[1])
            else:
                found |= {alias.name for alias in node.names}
    return found


def graph(sources, package):
    return {name: imports(text, package) for name, text in sources.items()}


def cycle(modules):
    """One import cycle as the modules along it, the first repeated at the end, or None."""
    state, path = {}, []

    def visit(name):
        state[name] = "open"
        path.append(name)
        for other in sorted(modules.get(name, ())):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        path.pop()
        state[name] = "done"
        return None

    for name in sorted(modules):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def upward(modules, layers):
    """Imports of a module in a higher layer than the importer's, or of one the table does not place."""
    level = {name: index for index, (_, names) in enumerate(layers) for name in names}
    found = []
    for name in sorted(modules):
        for other in sorted(modules[name]):
            if other not in level or name not in level or level[other] > level[name]:
                found.append((name, other))
    return found


def package_graph():
    return graph({path.stem: path.read_text() for path in PACKAGE.glob("*.py")}, "mekar")


def test_every_module_has_exactly_one_layer():
    placed = [name for _, names in LAYERS for name in names]
    assert len(placed) == len(set(placed))
    assert sorted(placed) == sorted(package_graph())


def test_no_module_imports_one_above_it():
    assert upward(package_graph(), LAYERS) == []


def test_the_package_has_no_import_cycle():
    assert cycle(package_graph()) is None


def test_the_graph_holds_the_package_imports():
    modules = package_graph()
    assert {"decks", "sampling", "train"} <= modules["lane"]
    assert {"decks", "fit"} <= modules["train"]
    assert modules["measure"] == {"prbs"}


# planted: a made-up package with a deliberate cycle, closed by an import inside a function

PLANTED = {
    "low": "import numpy\n",
    "middle": "from planted import low\n",
    "high": "from planted import middle\n\n\ndef main():\n    from planted import low\n",
    "first": "from planted import second\n",
    "second": "def run():\n    from planted.third import thing\n",
    "third": "import planted.first\n",
}
PLANTED_LAYERS = [("bottom", ["low", "first", "second", "third"]), ("top", ["middle", "high"])]


def test_planted_cycle_is_found():
    modules = graph(PLANTED, "planted")
    assert modules["second"] == {"third"}
    assert cycle(modules) == ["first", "second", "third", "first"]


def test_planted_upward_import_is_found():
    sources = dict(PLANTED, low="def main():\n    from . import high\n")
    assert upward(graph(sources, "planted"), PLANTED_LAYERS) == [("low", "high")]
    unplaced = dict(graph(PLANTED, "planted"), nowhere={"low"})
    assert upward(unplaced, PLANTED_LAYERS) == [("nowhere", "low")]


def test_planted_package_without_the_cycle_passes():
    modules = graph(dict(PLANTED, third="import numpy\n"), "planted")
    assert cycle(modules) is None
    assert upward(modules, PLANTED_LAYERS) == []


# A function that binds the name of a module it imports hides the module in its whole body, so a
# use of the module there fails with UnboundLocalError only when that line runs.

def shadowed(source, package):
    """(function, name) for every function that binds the name of one of the package's modules it imports."""
    modules = imports(source, package)
    found = []
    for node in ast.walk(ast.parse(source)):
        if not isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            continue
        bound = {arg.arg for arg in node.args.args + node.args.kwonlyargs}
        for inner in ast.walk(node):
            if isinstance(inner, ast.Name) and isinstance(inner.ctx, ast.Store):
                bound.add(inner.id)
        found += [(node.name, name) for name in sorted(bound & modules)]
    return found


def test_no_function_hides_a_module_of_the_package():
    hidden = {path.stem: shadowed(path.read_text(), "mekar") for path in PACKAGE.glob("*.py")}
    assert {name: found for name, found in hidden.items() if found} == {}


def test_planted_hidden_module_is_found():
    source = ("from planted import decks\n\n\ndef noise(folder):\n    waves = decks.read(folder)\n"
              "    decks, runs = {}, {}\n    return waves, runs\n\n\ndef batch(decks):\n    return decks\n")
    assert shadowed(source, "planted") == [("noise", "decks"), ("batch", "decks")]
    assert shadowed("from planted import decks\n\n\ndef fine(named):\n    return decks.read(named)\n",
                    "planted") == []
