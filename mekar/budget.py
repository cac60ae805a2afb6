"""Noise and jitter budget of the slice against the model's 1 mV rms at the pads and 8 ps rms."""
import argparse
import math
import os
import pathlib
import sys

from mekar import decks, frontend, progress, rawfile, sensitivity, spice, train

CODE_KEYS = {"tap_m1": (-63, 63), "tap_0": (-63, 63), "tap_p1": (-63, 63), "spacing": (0, 15),
             "h1": (0, 127), "dlev": (0, 127)}
MODEL_JITTER_PS = 8.0


class BudgetError(RuntimeError):
    pass


def check_codes(codes):
    """The trained codes as plain integers, or a clear refusal."""
    if not isinstance(codes, dict):
        raise BudgetError(f"codes must be a mapping of names to integers, not {type(codes).__name__}")
    found = {}
    for key, (low, high) in CODE_KEYS.items():
        if key not in codes:
            raise BudgetError(f"codes lack {key!r}")
        value = codes[key]
        if isinstance(value, bool) or not isinstance(value, int):
            raise BudgetError(f"code {key} = {value!r} is not an integer")
        if not low <= value <= high:
            raise BudgetError(f"code {key} = {value} is outside {low} to {high}")
        found[key] = value
    trims = codes.get("amp_trim")
    if trims is None:
        raise BudgetError("codes lack 'amp_trim'")
    if not isinstance(trims, (list, tuple)) or len(trims) != 2:
        raise BudgetError(f"amp_trim = {trims!r} is not one code for each of the two amplifiers")
    for value in trims:
        if isinstance(value, bool) or not isinstance(value, int) or not -31 <= value <= 31:
            raise BudgetError(f"amp_trim = {trims!r} holds a code that is not an integer from -31 to 31")
    found["amp_trim"] = list(trims)
    return found


def read_codes(path, corner):
    """The codes of a trained.json that a lane or model run wrote at this corner, thresholds included."""
    try:
        codes = train.load(path, corner)["codes"]
    except train.TrainError as error:
        raise BudgetError(str(error)) from None
    check_codes(codes)
    return codes


def ratios(frontend_mv, amp_mv, slicer_mv, amp_gain, allowance_mv, jitter_ps):
    """Root-sum-square noise referred to the summing node and both ratios; the noise ratio compares rms
    values, not powers.

    The front end's noise and the allowance are at the summing node and the amplifier's noise is
    referred to its input. The slicer's noise is at its own input, so it is divided by the amplifier's gain.
    """
    for name, value in (("front-end noise", frontend_mv), ("amplifier noise", amp_mv), ("slicer noise", slicer_mv),
                        ("amplifier gain", amp_gain), ("allowance", allowance_mv), ("jitter", jitter_ps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BudgetError(f"{name} {value!r} is not a finite, non-negative number")
    if allowance_mv == 0:
        raise BudgetError("the allowance is zero; the front end passes nothing from the pads")
    if amp_gain == 0:
        raise BudgetError("the amplifier's gain is zero")
    referred = slicer_mv / amp_gain
    total = math.sqrt(frontend_mv ** 2 + amp_mv ** 2 + referred ** 2)
    return {"slicer_referred_mv": referred, "total_noise_mv": total, "noise_ratio": total / allowance_mv,
            "jitter_ratio": jitter_ps / MODEL_JITTER_PS}


def prepare(context):
    """Fill in what the front-end noise deck needs on a context that decks.context_for built."""
    found = dict(context)
    for key in ("corner", "folder", "prelude", "vdd"):
        if key not in found:
            raise BudgetError(f"the context lacks {key!r}")
    found["folder"] = pathlib.Path(found["folder"]).resolve()
    if "temp" not in found:
        found["temp"] = float(os.environ.get("SIGNOFF_TEMP", spice.corner(found["corner"])["temp"]))
    if "netlist" not in found:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        found["netlist"] = pathlib.Path(netlist) if netlist else found["folder"] / "cells.spice"
    if not pathlib.Path(found["netlist"]).is_file():
        raise BudgetError(f"no cell netlist {found['netlist']}")
    found["slicer"] = decks.has_subckt(found["netlist"], "slicer")
    if not found["slicer"]:
        raise BudgetError(f"the netlist {found['netlist']} has no slicer, so its noise cannot be simulated")
    found["slicer_amp"] = decks.has_subckt(found["netlist"], "slicer_amp")
    if not found["slicer_amp"]:
        raise BudgetError(f"the netlist {found['netlist']} has no slicer_amp, so its noise cannot be simulated")
    return found


def frontend_noise(context, codes):
    """Summing-node noise of the front end and the noise that the model's input gives there, mV rms, and
    the summing node's common mode."""
    context = prepare(context)
    found, _ = frontend.run_noise(context, dict(codes, **check_codes(codes)))
    return {"frontend_noise_mv": found["frontend_noise_mv"], "allowance_mv": found["source_noise_mv"],
            "gain_1ghz_db": found["gain_1ghz_db"], "sum_cm_v": found["sum_cm_v"]}


def amp_noise(context, codes, common):
    """Each amplifier's input-referred noise and gain at the trained codes; the noisier one counts."""
    context = prepare(context)
    found = frontend.run_amp_noise(context, dict(codes, **check_codes(codes)), common)
    worst = max(("even", "odd"), key=lambda phase: found[f"amp_noise_{phase}_mv"])
    found["amp_noise_mv"] = found[f"amp_noise_{worst}_mv"]
    found["amp_gain"] = found[f"amp_gain_{worst}"]
    return found


def slicer_noise(context, jobs=1):
    return sensitivity.slicer_noise(prepare(context), jobs)


def clock_jitter(context, jobs=1):
    return sensitivity.clock_jitter(prepare(context), jobs)


def budget(context, codes, jobs=1):
    """Every figure of the budget at the context's corner and the given trained codes."""
    progress.say(f"front-end noise at {context['corner']}")
    found = frontend_noise(context, codes)
    progress.say("amplifier noise")
    found.update(amp_noise(context, codes, found["sum_cm_v"]))
    progress.say("slicer noise")
    found.update(slicer_noise(context, jobs))
    progress.say("clock-path jitter")
    found.update(clock_jitter(context, jobs))
    found.update(ratios(found["frontend_noise_mv"], found["amp_noise_mv"], found["slicer_noise_mv"],
                        found["amp_gain"], found["allowance_mv"], found["clock_jitter_ps"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--codes", help="trained.json of a lane or model run at this corner; without it the "
                        "bench fits the model and trains its own codes first")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MEKAR_JOBS", "2")))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or spice.ROOT / "build" / "budget" / args.corner).resolve()
    context = decks.context_for(args.corner, folder, 0)
    if args.codes:
        codes = read_codes(args.codes, args.corner)
    else:
        trained = train.bring_up(context, ["16db"])
        codes = trained["codes"]
    found = budget(context, codes, args.jobs)

    # The model's margin with the simulated noise in place of the assumed 1 mV. The model decides at the
    # slicer inputs, so the noise referred to the summing node goes back through the amplifier's gain.
    if not args.codes:
        found["margin_ui"] = trained["figures"]["margin_ui"]
        found["margin_sim_ui"] = train.margin_with_noise(folder, codes, found["total_noise_mv"] * found["amp_gain"])
    print("noise_ratio is an rms ratio: noise referred to the summing node (front end, amplifier and slicer over "
          "the amplifier's gain, root-sum-square) over the noise that 1 mV rms white to 4 GHz at the pads gives there")
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BudgetError, sensitivity.SensitivityError, frontend.FrontEndError, decks.LaneError, spice.SpiceError,
            rawfile.RawFileError, train.TrainError, ValueError, RuntimeError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
