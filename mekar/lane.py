"""Transistor lane: PRBS7 through the board channel into the whole receive slice."""
import argparse
import json
import os
import pathlib
import sys
import time

import numpy as np

from mekar import ami, decks, measure, prbs, progress, sampling, spice, train
from mekar.timing import BIT_RATE, CLOCK_PERIOD, DATA_START, UI, WORD_PERIOD

ROOT = spice.ROOT


# the lane

def decode_words(waves, vdd, after):
    """Bits of every word captured on clk_word rising after a time, dout0 first."""
    edges = measure.rising_crossings(waves["time"], waves["v(clk_word)"], vdd / 2)
    edges = edges[edges > after]
    if len(edges) < 2:
        raise decks.LaneError("clk_word has too few rising edges; the demux divider did not run")
    stream = []
    for edge in edges:
        for index in range(8):
            level = np.interp(edge, waves["time"], waves[f"v(dout{index})"])
            if abs(level - vdd / 2) < 0.25 * vdd:
                raise decks.LaneError(f"dout{index} at {edge * 1e9:.3f} ns is {level:.3f} V, not a logic level")
            stream.append(int(level > vdd / 2))
    return stream, edges


def sent_index(offset, edge, centre, period=127, pipeline=12):
    """Index in the sent sequence of dout0 of the word captured at edge.

    The alignment gives it modulo the PRBS period; the capture time, less a
    demux pipeline of about twelve bits, picks the period.
    """
    estimate = (edge - DATA_START - centre) / UI - pipeline
    return offset + period * int(round((estimate - offset) / period))


def sample_instants(first, stop, skew):
    """Sampling instant of every bit from first to stop; odd bits come skew later (the odd clock path)."""
    instants = np.arange(first, stop, UI)
    instants[1::2] += skew
    return instants


def lane_cursors(samples, symbols, before=2, after=10):
    """Cursors of the summing node at the sampling instants by least squares on the symbols sent.

    symbols[k] is +-1 for the bit sampled in samples[k]; cursor j multiplies
    symbols[k - j], from -before to after, with a constant. Returns the main
    cursor (j = 0) and h1 (j = 1).
    """
    samples = measure.as_array(samples, "samples")
    symbols = measure.as_array(symbols, "symbols")
    measure.same_length(("samples", samples), ("symbols", symbols))
    if not np.all(np.abs(symbols) == 1):
        raise decks.LaneError("symbols must be +1 or -1")
    rows = np.arange(after, len(samples) - before)
    columns = [symbols[rows - j] for j in range(-before, after + 1)] + [np.ones(len(rows))]
    design = np.stack(columns, axis=1)
    if design.shape[0] < 3 * design.shape[1]:
        raise decks.LaneError(f"{len(rows)} samples are too few to fit {design.shape[1]} cursors")
    solution, *_ = np.linalg.lstsq(design, samples[rows], rcond=None)
    return {"main": float(solution[before]), "h1": float(solution[before + 1])}


def slicer_inputs(waves):
    """Differential slicer inputs of each phase (its amplifier's output)."""
    found = {}
    for phase, (plus, minus) in decks.SLICER_INPUTS.items():
        for net in (plus, minus):
            if f"v({net})" not in waves:
                raise decks.LaneError(f"the lane run wrote no v({net})")
        found[phase] = waves[f"v({plus})"] - waves[f"v({minus})"]
    return found


def phase_samples(t, inputs, instants, bits):
    """Each bit's sample at its own phase's slicer inputs: even bits on the even amplifier, odd on the odd."""
    instants = measure.as_array(instants, "instants")
    bits = np.asarray(bits)
    if bits.shape != instants.shape:
        raise decks.LaneError(f"{bits.size} bit numbers for {instants.size} instants")
    samples = np.empty(instants.size)
    for phase, parity in (("even", 0), ("odd", 1)):
        chosen = bits % 2 == parity
        samples[chosen] = measure.sample_waveform(t, inputs[phase], instants[chosen])
    return samples


def block_currents(waves, start, stop, tolerance=1e-3):
    """Mean supply current of each kind of block in mA over a window, and their total.

    The blocks' meters together carry the whole of i(vdd), so a total that differs from it by more
    than the tolerance means a block takes vdd around its meter.
    """
    found = {}
    for block in decks.SUPPLY_METERS:
        name = f"i(v.xslice.vi_{block})"
        if name not in waves:
            raise decks.LaneError(f"the lane run wrote no {name}")
        found[f"current_{block}_ma"] = 1e3 * measure.time_average(waves["time"], waves[name], start, stop)
    total = -1e3 * measure.time_average(waves["time"], waves["i(vdd)"], start, stop)
    metered = sum(found.values())
    if total <= 0 or abs(metered - total) > tolerance * total:
        raise decks.LaneError(f"the blocks' meters carry {metered:.4f} mA of the supply's {total:.4f} mA")
    found["current_total_ma"] = total
    return found


def run(context, codes, centre, lsb, latencies=None, reset_shift=0, words=None):
    """The transistor lane on the logic's codes, sampled at the model's instant centre (s after a bit starts)."""
    corner = context["corner"]
    vdd = context["vdd"]
    if not latencies:
        progress.say(f"clock latency at {corner}")
        latencies = sampling.clock_latency(context)
    latency = latencies["even"]
    skew = latencies["odd"] - latencies["even"]
    # even clock edge lands on the centre of a data bit, less the clock-to-sample latency
    target = DATA_START + centre - latency
    clock_delay = target % CLOCK_PERIOD
    reset_time = 8e-9 + clock_delay + CLOCK_PERIOD / 2 + reset_shift * CLOCK_PERIOD
    words = words or context["words"]
    settle = DATA_START + centre + 8 * UI
    stop = settle + (words + 3) * WORD_PERIOD
    sequence = prbs.prbs7(int(np.ceil((stop - DATA_START) / UI)) + 4)
    progress.say(f"transistor lane, {stop * 1e9:.1f} ns simulated")
    started = time.monotonic()
    spice.run(decks.lane_deck(context, codes, sequence, clock_delay, reset_time, stop), context["folder"], name="lane")
    progress.say(f"transistor lane done in {(time.monotonic() - started) / 60:.1f} min")
    waves = decks.read_columns(context["folder"] / "lane.txt")
    t = waves["time"]

    # bits out, aligned against the sequence sent
    stream, edges = decode_words(waves, vdd, settle + 2 * WORD_PERIOD)
    count = prbs.align_and_count(stream, prbs.prbs7(127), min_bits=127)
    first_bit = sent_index(count.offset, edges[0], centre)

    # each bit at its own phase's slicer inputs and instant; bit 0 is an even bit
    samples_at = sample_instants(DATA_START + centre, stop - UI, skew)
    index = np.arange(len(samples_at))
    keep = (samples_at > settle) & (index >= 1) & (index < len(sequence))
    inputs = slicer_inputs(waves)
    samples = phase_samples(t, inputs, samples_at[keep], index[keep])
    truth = np.array(sequence)[index[keep]]
    h1_volts = int(codes["h1"]) * lsb
    eye = measure.inner_eye(samples, truth, h1_volts)
    cursors = lane_cursors(samples, 2.0 * truth - 1)

    # slicer inputs around the compared bits, for the eye plot
    first_sample = float(samples_at[keep][0])
    first_even = int(index[keep][0] % 2 == 0)
    write_eye(context["folder"] / "eye.csv", t, inputs, first_sample - UI, stop - UI)

    # energy and each block's current over the compared words
    energy = measure.energy_per_bit(t, waves["i(vdd)"], vdd, edges[0], edges[-1], BIT_RATE)
    currents = block_currents(waves, edges[0], edges[-1])

    # summing node before data arrives, and its largest sample, which the amplifiers must take linearly
    differential = waves["v(xslice.sum_p)"] - waves["v(xslice.sum_n)"]
    before = (t > 4e-9) & (t < DATA_START + centre - 2 * UI)
    if not before.any():
        raise decks.LaneError("no time before data to measure the summing node's level")
    offset_mv = 1e3 * abs(np.mean(differential[before]))
    peak_mv = 1e3 * float(np.max(np.abs(measure.sample_waveform(t, differential, samples_at[keep]))))

    return {
        "errors": count.errors, "bits": count.bits, "inner_eye_mv": eye * 1e3, "energy_pj_per_bit": energy,
        "sum_offset_mv": offset_mv, "sum_peak_mv": peak_mv, "clock_latency_ps": latency * 1e12,
        "clock_latency_odd_ps": latencies["odd"] * 1e12, "clock_delay_ps": clock_delay * 1e12,
        "reset_ns": reset_time * 1e9, "dout0_even": int(first_bit % 2 == 0),
        "lane_main_mv": cursors["main"] * 1e3, "lane_h1_mv": cursors["h1"] * 1e3, **currents,
    }, {"corner": corner, "first_sample_s": first_sample, "first_sample_even": first_even, "stop_s": stop,
        "h1_mv": h1_volts * 1e3, "stream": stream, "skew_s": skew}


# the eye record

EYE_STEP = 5e-12


def write_eye(path, t, inputs, start, stop, step=EYE_STEP):
    """Each phase's slicer inputs, differential in mV, on an even grid from start to stop."""
    if not t[0] <= start < stop <= t[-1]:
        raise decks.LaneError(f"eye record {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    grid = start + step * np.arange(int(round((stop - start) / step)))
    even, odd = (np.interp(grid, t, inputs[phase]) * 1e3 for phase in ("even", "odd"))
    lines = ["time_ps,even_mv,odd_mv"] + [f"{time * 1e12:.1f},{first:.3f},{second:.3f}"
                                         for time, first, second in zip(grid, even, odd)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def percent_error(model, reference, name):
    """|model - reference| over |reference|, in per cent."""
    if not np.isfinite(model) or not np.isfinite(reference):
        raise decks.LaneError(f"{name}: no finite value to compare")
    if reference == 0:
        raise decks.LaneError(f"{name}: the transistor figure is zero")
    return float(100 * abs(model - reference) / abs(reference))


def describe(path):
    """Which netlist a finished lane run simulated, from its figures.json."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise decks.LaneError(f"no {path}; the lane run did not finish")
    try:
        record = json.loads(path.read_text())
        cells = record["cells"]
        extracted = [cell for cell, source in cells.items() if source == "extracted"]
        schematic = [cell for cell, source in cells.items() if source == "schematic"]
        return (f"lane at {record['corner']} on {record['netlist']}: "
                f"extracted {', '.join(extracted) or 'none'}; schematic {', '.join(schematic) or 'none'}")
    except (json.JSONDecodeError, KeyError, AttributeError, TypeError) as error:
        raise decks.LaneError(f"{path} is not a lane record: {error!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--describe", metavar="FIGURES_JSON", help="say which netlist a finished run simulated")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--words", type=int, default=15)
    parser.add_argument("--reset-shift", type=int, default=0,
                        help="release the divider reset this many clock periods later than usual")
    parser.add_argument("--trained", help="trained.json of an earlier run at this corner, in place of training")
    parser.add_argument("--trained-at", help="corner at which --trained was trained, if not this one")
    args = parser.parse_args(argv)
    if args.describe:
        print(describe(args.describe))
        return 0
    if args.trained_at and not args.trained:
        raise decks.LaneError("--trained-at needs --trained")
    folder = pathlib.Path(args.folder or ROOT / "build" / "lane" / args.corner)
    context = decks.context_for(args.corner, folder, args.words)

    trained_at = args.trained_at or args.corner
    model = train.load(args.trained, trained_at) if args.trained else train.bring_up(context, ["16db"])
    crossed = trained_at != args.corner

    # Codes from another corner keep their eye centre in the UI, but the clock-to-sample
    # latency is measured here, because it moves by up to 80 ps between corners.
    if crossed:
        print(f"codes and sampling point trained at {trained_at}, run at {args.corner}; "
              f"clock latency measured at {args.corner}")
    result, extra = run(context, model["codes"], model["sample_s"], model["lsb_v"],
                        latencies=None if crossed else model["latencies"], reset_shift=args.reset_shift)

    # model against transistors
    # The model's figures belong to the corner it was trained at, so no agreement is printed across corners.
    if crossed:
        print(f"no model agreement: the model figures are from {trained_at}")
    else:
        figures = model["figures"]
        result["eye_error_pct"] = percent_error(figures["inner_eye_mv"], result["inner_eye_mv"], "inner eye")
        result["main_error_pct"] = percent_error(figures["main_mv"], result["lane_main_mv"], "main cursor")
        result["h1_error_pct"] = percent_error(figures["h1_mv"], result["lane_h1_mv"], "h1")
        result["model_eye_mv"] = figures["inner_eye_mv"]

    # the AMI library on this run's own fit and codes
    ami_failure = None
    if crossed or args.trained:
        print("no AMI agreement: the codes and the receiver data come from an earlier run")
    else:
        progress.say("AMI library on this run's fit and codes")
        try:
            library = ami.build(folder / "ami")
            found, message = ami.run(library, folder / "params_16db.txt", model["codes"])
            print(message)
            result.update(found)
            result["ami_eye_error_pct"] = percent_error(found["ami_eye_mv"], result["inner_eye_mv"], "AMI eye")
        except ami.AmiError as error:
            ami_failure = error

    record = {key: float(value) for key, value in result.items()}
    record.update(extra)
    record["trained_at"] = trained_at
    record.update({"channel": context["channel"].stem, "netlist": context["netlist"], "cells": context["cells"],
                   "extracted": sorted(cell for cell, source in context["cells"].items() if source == "extracted")})
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    for key, value in result.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    if ami_failure:
        raise decks.LaneError(f"AMI library: {ami_failure}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.LaneError, spice.SpiceError, ValueError, RuntimeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
