"""Training on the model: block benches, the model's parameters, bring-up through the logic, model figures."""
import argparse
import json
import os
import pathlib
import subprocess
import sys

from mekar import decks, fit, progress, spice

ROOT = spice.ROOT
TRAINED_KEYS = ("corner", "codes", "sample_s", "lsb_v", "latencies", "figures")


class TrainError(RuntimeError):
    pass


def load(path, corner=None):
    """A trained.json written by an earlier bring-up."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrainError(f"no trained codes file {path}")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TrainError(f"{path} is not JSON: {error}") from None
    missing = [key for key in TRAINED_KEYS if key not in found]
    if missing:
        raise TrainError(f"{path} lacks {missing}")
    if corner is not None and found["corner"] != corner:
        raise TrainError(f"{path} was trained at {found['corner']}, not {corner}")
    return found


def command(arguments, folder, name, what):
    """Run one step, keep its output in the run folder, and fail with its last lines."""
    log = pathlib.Path(folder) / f"{name}.log"
    try:
        done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise TrainError(f"{what}: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-8:]
        raise TrainError(f"{what} failed ({done.returncode}), see {log}: " + " | ".join(tail))
    return done.stdout


def figures_of(text, what, needed=()):
    found = spice.figures(text)
    missing = [name for name in needed if name not in found]
    if missing:
        raise TrainError(f"{what} printed no {missing}")
    return found


def build(folder):
    """The model's evaluator and the logic's bench, from source, into this run's folder."""
    folder = pathlib.Path(folder)
    command(["make", "--no-print-directory", "model", f"MODEL_BUILD={folder / 'model'}"], folder,
            "build_model", "building the model")
    command(["make", "--no-print-directory", "logic-build", f"LOGIC_BUILD={folder / 'logic'}",
             f"MODEL_BUILD={folder / 'model'}", "LOGIC_OPT=-O0"], folder, "build_logic", "building the logic bench")
    return tools_in(folder)


def bring_up_on(tools, params, folder, name):
    """The logic trains the model lane on one parameter file; returns its codes at lock."""
    codes_path = pathlib.Path(folder) / f"codes_{name}.json"
    trace_path = pathlib.Path(folder) / f"trace_{name}.csv"
    try:
        command([str(tools["bench"]), "+verilator+quiet", f"+params={params}", f"+codes={codes_path}",
                 f"+trace={trace_path}"], folder, f"train_{name}", f"training on {params}")
        failure = None
    except TrainError as error:
        failure = error
    if not codes_path.is_file():
        raise failure or TrainError(f"training on {params} wrote no {codes_path}")
    codes = json.loads(codes_path.read_text())
    for key in ("tap_m1", "tap_0", "tap_p1", "spacing", "h1", "dlev", "thr", "trim", "amp_trim", "status", "lock_us"):
        if key not in codes:
            raise failure or TrainError(f"{codes_path} lacks {key}")

    # The bench exits non-zero when the logic ends without lock, after writing the codes it holds.
    if failure and codes["status"] == LOCKED:
        raise failure
    if not failure and codes["status"] != LOCKED:
        raise TrainError(f"{codes_path} holds status {codes['status']}, but the training reported a lock")
    return codes


def evaluate(tools, params, codes, folder, name, sigma_mv=None):
    arguments = [str(tools["eval"]), str(params)]
    for key, flag in (("tap_m1", "--tap-m1"), ("tap_0", "--tap-0"), ("tap_p1", "--tap-p1"),
                      ("spacing", "--spacing"), ("h1", "--h1"), ("dlev", "--dlev")):
        arguments += [flag, str(int(codes[key]))]
    arguments += ["--bathtub", str(pathlib.Path(folder) / f"bathtub_{name}.csv")]
    if sigma_mv is not None:
        arguments += ["--sigma-mv", f"{sigma_mv:.6g}"]
    needed = ["sample_s", "main_mv", "h1_mv", "inner_eye_mv", "margin_ui"]
    if sigma_mv is not None:
        needed.append("margin_sim_ui")
    return figures_of(command(arguments, folder, f"eval_{name}", f"evaluating the model on {params}"),
                      f"the model's evaluator on {params}", needed)


def tools_in(folder):
    """The evaluator and logic bench that build() put into a run folder."""
    folder = pathlib.Path(folder)
    return {"eval": folder / "model" / "mekar_eval", "bench": folder / "logic" / "obj" / "Vlogic_tb"}


def bring_up(context, channels=None, unlocked=False):
    """Block benches at the corner, the model's parameters, training through the logic, model figures.

    The lane and budget benches need only the 16 dB channel's codes and the model's eye there, so they
    leave out the 19 dB channel. A bring-up that ends without lock stops them. With `unlocked` it gives
    the model's figures at the codes that the logic holds instead, with its status and no training time,
    so the model bench still shows how far a broken slice falls short.
    """
    folder = pathlib.Path(context["folder"])
    corner = context["corner"]
    channels = tuple(channels or CHANNELS)
    if channels[0] != "16db" or not set(channels) <= set(CHANNELS):
        raise TrainError(f"channels {channels} must start with 16db and be among {CHANNELS}")
    progress.say("building the model and the logic")
    tools = build(folder)

    # parameters of every channel from one set of block benches
    progress.say(f"fit at {corner}")
    files, fitted, _, notes = fit.run(corner, folder / "fit", list(channels))
    params = {}
    for channel in channels:
        params[channel] = folder / f"params_{channel}.txt"
        fit.write_params(params[channel], files[channel], notes[channel])

    # the logic trains each channel's lane
    progress.say("training on the model")
    codes = {channel: bring_up_on(tools, params[channel], folder, channel) for channel in channels}
    for channel in channels:
        if codes[channel]["status"] != LOCKED:
            progress.say(f"no lock on the {channel} channel, status {codes[channel]['status']}")
            if not unlocked:
                raise TrainError(f"training on {params[channel]} ended in status {codes[channel]['status']}, "
                                 "not in lock")
    model = {channel: evaluate(tools, params[channel], codes[channel], folder, channel) for channel in channels}

    main = model["16db"]
    figures = {
        "margin_ui": main["margin_ui"], "lock_status": codes["16db"]["status"],
        "inner_eye_mv": main["inner_eye_mv"], "main_mv": main["main_mv"], "h1_mv": main["h1_mv"],
        "sample_ps": main["sample_s"] * 1e12,
        "spacing": codes["16db"]["spacing"], "tap_m1": codes["16db"]["tap_m1"], "tap_0": codes["16db"]["tap_0"],
        "tap_p1": codes["16db"]["tap_p1"], "h1": codes["16db"]["h1"], "dlev": codes["16db"]["dlev"],
    }
    if codes["16db"]["status"] == LOCKED:
        figures["train_us"] = codes["16db"]["lock_us"]
    for key in ("latency_even_ps", "latency_odd_ps", "dac_lsb_mv", "dac_settle_ns"):
        figures[key] = fitted[key]
    if "19db" in model:
        figures["margin_19db_ui"] = model["19db"]["margin_ui"]

    trained = {"corner": corner, "codes": codes["16db"], "sample_s": main["sample_s"],
               "lsb_v": files["16db"]["dac_lsb_v"],
               "latencies": {"even": files["16db"]["latency_even_s"], "odd": files["16db"]["latency_odd_s"]},
               "figures": figures, "netlist": context["netlist"], "cells": context["cells"]}
    (folder / "trained.json").write_text(json.dumps(trained, indent=1) + "\n")
    return trained


def margin_with_noise(folder, codes, sigma_mv):
    """The model's 16 dB margin on a bring-up's own parameters, with sigma_mv of noise at the summing node."""
    folder = pathlib.Path(folder)
    found = evaluate(tools_in(folder), folder / "params_16db.txt", codes, folder, "16db_sim", sigma_mv=sigma_mv)
    return found["margin_sim_ui"]


CHANNELS = ("16db", "19db")
LOCKED = 6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "model" / args.corner)
    context = decks.context_for(args.corner, folder, 0)
    trained = bring_up(context, CHANNELS, unlocked=True)
    for key, value in trained["figures"].items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrainError, spice.SpiceError, ValueError, RuntimeError) as error:
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
