"""Corner headers and ngspice runs for decks outside the sign-off tool."""
import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mekar.limits.toml"
CROSSED = ROOT / "benches" / "crossed_corners.toml"
CELLS = ["rx_term", "bias", "ffe_buf", "ffe_delay", "ffe_taps", "slicer_amp", "slicer", "dfe_select", "demux", "clk_buf"]

CORNER_LIBS = {
    "cornerMOSlv.lib": "mos_{process}",
    "cornerRES.lib": "res_{res}",
    "cornerCAP.lib": "cap_{cap}",
    "cornerDIO.lib": "dio_{process}",
}


class SpiceError(RuntimeError):
    pass


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    models = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise SpiceError(f"no ngspice models under {models}")
    return models


def read_corners(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"no corner file {path}")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path} is not TOML: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SpiceError(f"a corner in {path} lacks {missing}")
        found[entry["name"]] = entry
    if not found:
        raise SpiceError(f"{path} holds no [[corner]] table")
    return found


def corners():
    return read_corners(LIMITS)


def crossed_corners(path=None):
    return read_corners(path or CROSSED)


def corner(name, limits=None, crossed=None):
    """A locked corner from the limits file, else a crossed one for hand runs."""
    table = read_corners(limits or LIMITS)
    if name not in table:
        # Read the crossed file only for a name the limits lack. A broken crossed file
        # then never stops a run at a locked corner.
        extra = crossed_corners(crossed)
        if name not in extra:
            raise SpiceError(f"unknown corner {name!r}; the limits name {sorted(table)} "
                             f"and the crossed corners {sorted(extra)}")
        table = extra
    found = dict(table[name])
    found.setdefault("res", "typ")
    found.setdefault("cap", "typ")
    return found


def header(name, seed=None):
    """Model lines for a corner, as the sign-off tool writes them."""
    found = corner(name)
    models = pdk_models()
    lines = [f"* {name}"]
    for library, section in CORNER_LIBS.items():
        section = section.format(**found)
        if seed is not None and not section.startswith("dio"):
            section += "_mismatch"
        lines.append(f".lib {models / library} {section}")
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {found['temp']}")
    lines.append(f".param vdd={found['vdd']}")
    return "\n".join(lines) + "\n"


def netlist(cells=CELLS):
    """The leaf cells, read from spice/CELL.sp."""
    parts = []
    for cell in cells:
        path = ROOT / "spice" / f"{cell}.sp"
        if not path.is_file():
            raise SpiceError(f"missing leaf cell {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def spiceinit(folder):
    models = pdk_models().parent / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {models / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", minutes=30):
    """Run one deck in its own folder; return the log. Any ngspice error fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{path} ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise SpiceError(f"{path} failed: {bad[:3] or done.returncode}")
    return log


def figures(log):
    """Lines 'name = number' of a log, as a dict."""
    found = {}
    for line in log.splitlines():
        left, sep, right = line.partition("=")
        if not sep:
            continue
        key = left.strip()
        try:
            value = float(right.split()[0])
        except (ValueError, IndexError):
            continue
        if key.replace("_", "").isalnum():
            found[key] = value
    return found
