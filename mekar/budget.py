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
    return found


def read_codes(path, corner):
    """The codes of a trained.json that a lane or model run wrote at this corner, thresholds included."""
    try:
        codes = train.load(path, corner)["codes"]
    except train.TrainError as error:
        raise BudgetError(str(error)) from None
    check_codes(codes)
    return codes


def ratios(frontend_mv, slicer_mv, allowance_mv, jitter_ps):
    """Root-sum-square noise and both ratios; the noise ratio compares rms values, not powers."""
    for name, value in (("front-end noise", frontend_mv), ("slicer noise", slicer_mv),
                        ("allowance", allowance_mv), ("jitter", jitter_ps)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BudgetError(f"{name} {value!r} is not a finite, non-negative number")
    if allowance_mv == 0:
        raise BudgetError("the allowance is zero; the front end passes nothing from the pads")
    total = math.hypot(frontend_mv, slicer_mv)
    return {"total_noise_mv": total, "noise_ratio": total / allowance_mv,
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
    return found


def frontend_noise(context, codes):
    """Summing-node noise of the front end and the noise that the model's input gives there, mV rms."""
    context = prepare(context)
    found, _ = frontend.run_noise(context, dict(codes, **check_codes(codes)))
    return {"frontend_noise_mv": found["frontend_noise_mv"], "allowance_mv": found["source_noise_mv"],
            "gain_1ghz_db": found["gain_1ghz_db"]}


def slicer_noise(context, jobs=1):
    return sensitivity.slicer_noise(prepare(context), jobs)


def clock_jitter(context, jobs=1):
    return sensitivity.clock_jitter(prepare(context), jobs)


def budget(context, codes, jobs=1):
    """Every figure of the budget at the context's corner and the given trained codes."""
    progress.say(f"front-end noise at {context['corner']}")
    found = frontend_noise(context, codes)
    progress.say("slicer noise")
    found.update(slicer_noise(context, jobs))
    progress.say("clock-path jitter")
    found.update(clock_jitter(context, jobs))
    found.update(ratios(found["frontend_noise_mv"], found["slicer_noise_mv"], found["allowance_mv"],
                        found["clock_jitter_ps"]))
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

    # the model's margin with the simulated noise in place of the assumed 1 mV
    if not args.codes:
        found["margin_ui"] = trained["figures"]["margin_ui"]
        found["margin_sim_ui"] = train.margin_with_noise(folder, codes, found["total_noise_mv"])
    print("noise_ratio is an rms ratio: summing-node noise (front end and slicer, root-sum-square) over the "
          "noise that 1 mV rms white to 4 GHz at the pads gives there")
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
