"""Synthetic parameter files and runners for the lane model's tests."""
import ctypes
import pathlib
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
EVALUATOR = BUILD / "mekar_eval"
LIBRARY = BUILD / "libmekar_model.so"

UI = 500e-12
STEPS = 32
STEP = UI / STEPS
LENGTH = 20 * STEPS + 1
PEAK = 10 * STEPS
TAPS = ("m1", "0", "p1")
NODES = ("buf", "sec1", "sec2")

# The committed parameter files were fitted before the amplifier, so the tests that read them read a
# copy with these amplifier keys in place of any the file holds.
AMPLIFIER = {"amp_gain": 2.5, "amp_dac_lsb_v": 1.6e-3, "amp_offset_sigma_v": 4e-3}


def build():
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"make model failed:\n{result.stdout}\n{result.stderr}"


def triangle(amplitude, rise=UI, fall=UI, peak=PEAK):
    """Pulse table rising over `rise` to `amplitude` at sample `peak`, then falling over `fall`."""
    t = (np.arange(LENGTH) - peak) * STEP
    shape = np.where(t < 0, 1 + t / rise, 1 - t / fall)
    return amplitude * np.clip(shape, 0, None)


def cursors(values, peak=PEAK):
    """Pulse table holding the given values at whole UIs from the peak ({-1: pre, 0: main, 1: post})
    and zero elsewhere, so each value is a spike one table step wide."""
    table = np.zeros(LENGTH)
    for offset, value in values.items():
        table[peak + offset * STEPS] = value
    return table


def parameters(main=None, pre=None, post=None, **changes):
    """Parameter items of a clean linear lane; `changes` replaces items, None drops one."""
    zero = np.zeros(LENGTH)
    pulses = {"m1": pre if pre is not None else zero, "0": main if main is not None else triangle(0.1),
              "p1": post if post is not None else zero}
    items = {
        "corner": "typical", "channel": "16db", "ui_s": UI, "step_s": STEP, "pulse_start_s": 0.0,
        "tap_codes": [1, 8, 16, 32, 63],
        "latency_even_s": 175e-12, "latency_odd_s": 175e-12,
        "dac_lsb_v": 2e-3, "dac_tau_s": 0.0, "slicer_offset_sigma_v": 3e-3, "ffe_offset_sigma_v": 10e-3,
        "resolve_v": 0.02, "resolve_s": 200e-12, "resolve_tau_s": 25e-12, "latch_allow_s": 1e-9,
        "amp_gain": 1.0, "amp_dac_lsb_v": 2e-3, "amp_offset_sigma_v": 0.0,
    }
    for tap, node in zip(TAPS, NODES):
        items[f"weight_{tap}"] = [code / 63 for code in items["tap_codes"]]
        items[f"sat_{tap}"] = [1e6] * 5
        items[f"tap_gain_{tap}"] = 1.8
        items[f"sat_{node}"] = 1e6
        for spacing in range(16):
            items[f"pulse_{tap}_{spacing}"] = pulses[tap]
    for spacing in range(16):
        items[f"noise_gram_{spacing}"] = np.diag([0.0, 0.25e-6, 0.0]).ravel()
    for key, value in changes.items():
        if value is None:
            items.pop(key, None)
        else:
            items[key] = value
    return items


def text(items):
    lines = ["# synthetic lane for the model's tests"]
    for key, value in items.items():
        if isinstance(value, str):
            lines.append(f"{key} {value}")
        else:
            values = np.atleast_1d(np.asarray(value, dtype=float))
            lines.append(key + " " + " ".join(f"{number:.17g}" for number in values))
    return "\n".join(lines) + "\n"


def write(path, items):
    path = pathlib.Path(path)
    path.write_text(text(items))
    return path


def committed(folder, name="typical_16db.txt", amplifier=AMPLIFIER):
    """A copy of a committed parameter file in `folder`, with the given amplifier keys."""
    source = ROOT / "model" / "params" / name
    lines = [line for line in source.read_text().splitlines() if (line.split() or [""])[0] not in amplifier]
    lines += [f"{key} {value:.17g}" for key, value in amplifier.items()]
    path = pathlib.Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def evaluate(params, *arguments, check=True):
    """Figures printed by the evaluator, or the finished process when check is False."""
    result = subprocess.run([str(EVALUATOR), str(params), *map(str, arguments)], capture_output=True, text=True,
                            timeout=120)
    if not check:
        return result
    assert result.returncode == 0, f"mekar_eval failed:\n{result.stderr}"
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def library():
    lib = ctypes.CDLL(str(LIBRARY))
    lib.mekar_model_open.argtypes = [ctypes.c_char_p, ctypes.c_int]
    lib.mekar_model_set_offset.argtypes = [ctypes.c_int, ctypes.c_double]
    lib.mekar_model_set_amp_offset.argtypes = [ctypes.c_int, ctypes.c_double]
    lib.mekar_model_word.argtypes = [ctypes.c_int] * 13 + [ctypes.POINTER(ctypes.c_int)] * 2
    for name in ("offset", "amp_offset", "sample_s", "time_s"):
        getattr(lib, f"mekar_model_{name}").restype = ctypes.c_double
    lib.mekar_model_offset.argtypes = [ctypes.c_int]
    lib.mekar_model_amp_offset.argtypes = [ctypes.c_int]
    lib.mekar_model_best.argtypes = [ctypes.c_int] * 2 + [ctypes.POINTER(ctypes.c_int)] * 4
    for name in ("margin", "eye"):
        getattr(lib, f"mekar_model_{name}").restype = ctypes.c_double
        getattr(lib, f"mekar_model_{name}").argtypes = [ctypes.c_int] * 5
    return lib


def best(lib, spacing, swing):
    """Codes from mekar_model_best on the open lane, as (tap_m1, tap_0, tap_p1, h1)."""
    found = [ctypes.c_int() for _ in range(4)]
    assert lib.mekar_model_best(spacing, swing, *map(ctypes.byref, found)) == 0
    return tuple(value.value for value in found)


class Lane:
    """The DPI-C functions through ctypes, one word at a time."""

    def __init__(self, lib, params, noise_seed=0):
        self.lib = lib
        assert lib.mekar_model_open(str(params).encode(), noise_seed) == 0
        self.taps = (0, 63, 0)
        self.spacing = 0
        self.cal_short = 0
        self.thresholds = [0] * 6
        self.amp = (0, 0)

    def word(self, **changes):
        for name, value in changes.items():
            setattr(self, name, value)
        dout, eout = ctypes.c_int(), ctypes.c_int()
        self.lib.mekar_model_word(*self.taps, self.spacing, self.cal_short, *self.thresholds, *self.amp,
                                  ctypes.byref(dout), ctypes.byref(eout))
        return dout.value, eout.value

    def bits(self, words, **changes):
        """Received bits, dout0 of the first word first, and the eout pairs."""
        received, errors = [], []
        for _ in range(words):
            dout, eout = self.word(**changes)
            received += [(dout >> j) & 1 for j in range(8)]
            errors.append((eout & 1, (eout >> 1) & 1))
        return np.array(received), errors

    def close(self):
        self.lib.mekar_model_close()
