"""Clock-to-sample latency of each phase, from slicers on the lane's clock buffer."""
import numpy as np

from mekar import spice
from mekar.decks import LaneError, clock_sources, code_sources, op_hints
from mekar.timing import CLOCK_PERIOD, PHASE_CLOCKS

LATENCY_LEVEL = 0.02
# The first cycles are left out: at the slow corner the clock buffer's bias is still settling.
LATENCY_CYCLES = range(4, 10)


def step_pulses(offsets, phase_delay, sign):
    """One leg of a +-20 mV input that steps up at each cycle's edge plus its offset."""
    low, high = 0.85 - sign * LATENCY_LEVEL / 2, 0.85 + sign * LATENCY_LEVEL / 2
    edge = 20e-12
    points = [(0.0, low)]
    for cycle, offset in zip(LATENCY_CYCLES, offsets):
        rise = cycle * CLOCK_PERIOD + phase_delay + offset
        fall = cycle * CLOCK_PERIOD + phase_delay + 0.75 * CLOCK_PERIOD
        if not points[-1][0] < rise < fall - edge:
            raise LaneError(f"latency offset {offset * 1e12:.0f} ps does not fit in a cycle")
        points += [(rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]
    return "PWL(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


def latency_deck(context, offsets):
    """Six slicers on the lane's clock buffer, each fed a 40 mV step once a cycle.

    offsets[phase][slicer][cycle] is the step's time after that phase's clock edge.
    The clock buffer carries the lane's load: three slicers per phase and the
    selection latches; the demux's clock load is its measured 18 fF a clock.
    """
    zero_bits = " ".join(["zero"] * 8)
    lines = [f"clock latency at {context['corner']}", *context["prelude"], "vdd vdd 0 {vdd}",
             "xbias vcm nbias pbias vdd 0 bias", *clock_sources(0.0),
             "xclk ck_p ck_n clk clkb vcm vdd 0 clk_buf",
             "cw_demux_clk clk 0 18f", "cw_demux_clkb clkb 0 18f",
             *code_sources([("zero", 0)])]
    for phase, delay in (("even", 0.0), ("odd", CLOCK_PERIOD / 2)):
        for index, row in enumerate(offsets[phase]):
            name = f"{phase}{index}"
            lines += [f"vp_{name} p_{name}_src 0 {step_pulses(row, delay, 1)}",
                      f"vn_{name} n_{name}_src 0 {step_pulses(row, delay, -1)}",
                      f"rp_{name} p_{name}_src p_{name} 200", f"rn_{name} n_{name}_src n_{name} 200",
                      f"x{name} p_{name} n_{name} {PHASE_CLOCKS[phase]} q_{name} qb_{name} {zero_bits} "
                      "nbias vdd 0 slicer"]
    latches = [("", f"{phase}{index}") for phase in offsets for index in range(len(offsets[phase]))]
    lines += ["xsel q_even0 q_even1 q_odd0 q_odd1 clk clkb de do vdd 0 dfe_select",
              *op_hints(latches, context["vdd"])]
    stop = (max(LATENCY_CYCLES) + 1.6) * CLOCK_PERIOD
    lines += [".control", f"tran 2p {stop:.6e} 0 20p"]
    for phase, delay in (("even", 0.0), ("odd", CLOCK_PERIOD / 2)):
        for index in range(len(offsets[phase])):
            for cycle in LATENCY_CYCLES:
                at = cycle * CLOCK_PERIOD + delay + 0.95 * CLOCK_PERIOD
                lines += [f"meas tran d_{phase}{index}_{cycle} find v(q_{phase}{index}) at={at:.6e}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def flip_point(decisions):
    """Midpoint between the last offset that gave 1 and the first that gave 0."""
    ordered = sorted(decisions)
    values = [value for _, value in ordered]
    if not values or values[0] != 1 or values[-1] != 0:
        raise LaneError("a step well before the sampling instant must give 1 and one well after it 0")
    first_zero = values.index(0)
    if any(values[first_zero:]):
        raise LaneError(f"decisions against step time are not monotonic: {values}")
    return (ordered[first_zero - 1][0] + ordered[first_zero][0]) / 2


def clock_latency(context, slicers=3):
    """Delay from each phase's clock crossing to the instant its slicers sample, in two passes."""
    folder = context["folder"] / "latency"
    count = slicers * len(LATENCY_CYCLES)
    grids = {phase: np.linspace(-150e-12, 700e-12, count) for phase in PHASE_CLOCKS}
    found = {}
    for attempt in ("coarse", "fine"):
        offsets = {phase: grids[phase].reshape(slicers, -1) for phase in PHASE_CLOCKS}
        log = spice.run(latency_deck(context, offsets), folder, name=attempt)
        values = spice.figures(log)
        for phase in PHASE_CLOCKS:
            decisions = []
            for index in range(slicers):
                for cycle_index, cycle in enumerate(LATENCY_CYCLES):
                    key = f"d_{phase}{index}_{cycle}"
                    if key not in values:
                        raise LaneError(f"latency run printed no {key}")
                    decisions.append((offsets[phase][index, cycle_index], int(values[key] > context["vdd"] / 2)))
            found[phase] = flip_point(decisions)
            step = grids[phase][1] - grids[phase][0]
            grids[phase] = np.linspace(found[phase] - step, found[phase] + step, count)
    return found

