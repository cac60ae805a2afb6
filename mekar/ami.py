"""The AMI receiver library in pyibis-ami on a channel's impulse at the pads, and its inner eye."""
import argparse
import json
import pathlib
import subprocess
import sys

import numpy as np

from mekar import measure, prbs, spice

ROOT = spice.ROOT
AMI_FILE = ROOT / "ami" / "mekar_rx.ami"
LIBRARY = "mekar_rx_ami.so"
CODE_KEYS = ("tap_m1", "tap_0", "tap_p1", "h1", "dlev", "spacing")
PERIOD = 127
# PRBS7 periods sent: the first two settle, the next two are the eye, the last covers the channel's delay
PERIODS = 5


class AmiError(RuntimeError):
    pass


def build(folder):
    """The library from source, into this run's folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["make", "--no-print-directory", "ami", f"AMI_BUILD={folder}"], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-6:]
        raise AmiError(f"building the AMI library failed ({done.returncode}): " + " | ".join(tail))
    return folder / LIBRARY


def receiver_data(path):
    """Step and pad impulse of a parameter file that carries the receiver's responses."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise AmiError(f"no receiver data file {path}")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            found[words[0]] = words[1:]
    for key in ("response_step_s", "pad_impulse", "ui_s"):
        if key not in found:
            raise AmiError(f"{path} has no {key}; write it with python3 -m mekar.fit")
    try:
        step = float(found["response_step_s"][0])
        ui = float(found["ui_s"][0])
        impulse = np.array([float(value) for value in found["pad_impulse"]])
    except ValueError as error:
        raise AmiError(f"{path}: a value does not parse: {error}") from None
    if not np.all(np.isfinite(impulse)) or step <= 0:
        raise AmiError(f"{path}: the pad impulse or its step is not usable")
    return {"step": step, "ui": ui, "impulse": impulse}


def box_pulse(impulse, step, ui):
    """Response to one +1 bit from t = 0 to one UI: the impulse's trapezoidal integral over the last UI."""
    per_ui = int(round(ui / step))
    if abs(per_ui * step - ui) > 1e-6 * ui:
        raise AmiError(f"the step {step:.4g} s does not divide the UI")
    impulse = np.asarray(impulse, dtype=float)
    integral = np.concatenate(([0.5 * impulse[0] * step], 0.5 * impulse[0] * step
                               + np.cumsum(0.5 * (impulse[1:] + impulse[:-1])) * step))
    shifted = np.concatenate((np.zeros(per_ui), integral[:-per_ui]))
    return integral - shifted


def stream(pulse, symbols, per_ui):
    """Superposition of one pulse per symbol, one UI apart, as long as the symbols last."""
    train = np.zeros(len(symbols) * per_ui)
    train[::per_ui] = symbols
    return np.convolve(train, pulse)[:len(train)]


def inner_eye_at(samples, bits, first, count=2 * PERIOD + 1):
    """Inner eye of samples already taken after the DFE, over count bits from first."""
    if first + count > len(samples):
        raise AmiError(f"{len(samples)} samples do not reach bit {first + count}")
    return measure.inner_eye(samples[first:first + count], bits[first:first + count], 0.0)


def linear_eye(pulse, step, ui, even_s, skew_s, h1_v):
    """Inner eye of the FFE's linear pulse on PRBS7, each bit at its phase's instant, after h1."""
    times = np.arange(len(pulse)) * step
    bits = np.array(prbs.prbs7(PERIOD * 4))
    symbols = 2.0 * bits - 1
    samples = []
    for n in range(2 * PERIOD - 1, 4 * PERIOD):
        at = (even_s if n % 2 == 0 else even_s + skew_s) + np.arange(n + 1)[::-1] * ui
        cursors = np.interp(at, times, pulse, left=0.0, right=0.0)
        samples.append(float(np.dot(cursors, symbols[:n + 1])))
    truth = bits[2 * PERIOD - 1:4 * PERIOD]
    return measure.inner_eye(np.array(samples), truth, h1_v)


def configure(codes, data_path):
    """The parameter file's Model_Specific values set to the trained codes, through pyibis-ami's checks."""
    from pyibisami.ami.configurator import AMIParamConfigurator

    configurator = AMIParamConfigurator(AMI_FILE.read_text())
    if configurator.ami_parsing_errors:
        raise AmiError(f"{AMI_FILE.name} does not parse: {configurator.ami_parsing_errors}")
    missing = [key for key in CODE_KEYS if key not in codes]
    if missing:
        raise AmiError(f"codes lack {missing}")
    for key in CODE_KEYS:
        try:
            configurator.set_param_val(["Model_Specific", key], int(codes[key]))
        except Exception as error:  # traits reports a range miss as its own TraitError
            raise AmiError(f"{key} = {codes[key]} is refused by {AMI_FILE.name}: {error}") from None
    configurator.set_param_val(["Model_Specific", "rx_data"], str(data_path))
    return configurator


def run(library, data_path, codes):
    """Init and GetWave of the library on the file's pad impulse; eyes in mV and the library's message."""
    from pyibisami.ami.model import AMIModel

    data = receiver_data(data_path)
    step, ui = data["step"], data["ui"]
    per_ui = int(round(ui / step))
    configurator = configure(codes, data_path)

    # room after the channel's impulse for the FFE's own response
    impulse = np.concatenate((data["impulse"], np.zeros(32 * per_ui)))
    initializer = configurator.get_init(ui, step, impulse, ami_params=configurator.input_ami_params)
    model = AMIModel(str(library))
    model.initialize(initializer)
    message = model.msg.decode() if isinstance(model.msg, bytes) else str(model.msg)
    if not message.startswith("mekar_rx:") or message.startswith("mekar_rx: error"):
        raise AmiError(f"AMI_Init refused: {message}")
    found = parse_out(model.ami_params_out)

    # Init: the FFE's small-signal pulse
    init_pulse = box_pulse(np.array(model.initOut), step, ui)
    init_eye = linear_eye(init_pulse, step, ui, found["sample_instant_s"],
                          found["sample_odd_s"] - found["sample_instant_s"], found["h1_v"])

    # GetWave on PRBS7 at the pads, in one call, so that pyibis-ami keeps every clock time
    bits = np.array(prbs.prbs7(PERIOD * PERIODS))
    pad_pulse = box_pulse(data["impulse"], step, ui)
    wave = stream(pad_pulse, 2.0 * bits - 1, per_ui)
    out, clocks, _ = model.getWave(wave, bits_per_call=len(bits))
    clocks = np.asarray(clocks, dtype=float)
    ends = np.nonzero(clocks < 0)[0]
    clocks = clocks[:ends[0]] if ends.size else clocks
    if clocks.size < 4 * PERIOD or np.any(np.diff(clocks) <= 0):
        raise AmiError(f"GetWave gave {clocks.size} clock times, too few or not rising")
    if abs(clocks[0] + ui / 2 - found["sample_instant_s"]) > step:
        raise AmiError("GetWave's first clock time is not bit 0's sampling instant")
    times = np.arange(len(out)) * step
    samples = np.interp(clocks + ui / 2, times, out)
    eye = inner_eye_at(samples, bits, 2 * PERIOD - 1)
    return {"ami_eye_mv": eye * 1e3, "ami_init_eye_mv": init_eye * 1e3,
            "ami_sample_ps": found["sample_instant_s"] * 1e12}, message


def parse_out(text):
    """sample_instant_s and h1_v from the library's AMI_parameters_out."""
    text = text.decode() if isinstance(text, bytes) else str(text)
    found = {}
    for name in ("sample_instant_s", "sample_odd_s", "h1_v"):
        start = text.find(f"({name} ")
        if start < 0:
            raise AmiError(f"AMI_Init's output parameters lack {name}: {text!r}")
        value = text[start + len(name) + 2:text.find(")", start)]
        try:
            found[name] = float(value)
        except ValueError:
            raise AmiError(f"AMI_Init's {name} is {value!r}") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file with the tap responses and the pad impulse")
    parser.add_argument("--codes", required=True, help="codes JSON of a bring-up (tap_m1, ..., spacing)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "ami"))
    args = parser.parse_args(argv)
    codes = json.loads(pathlib.Path(args.codes).read_text())
    library = build(args.folder)
    figures, message = run(library, args.params, codes)
    print(message)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AmiError, ValueError, OSError) as error:
        print(f"ami: {error}", file=sys.stderr)
        sys.exit(1)
