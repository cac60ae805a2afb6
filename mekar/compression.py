"""Large-signal curves of the front end and the slicer's resolve time, from short transients at one corner."""
import math

import numpy as np

from mekar import decks, spice, timing

CLOCK_PERIOD = timing.CLOCK_PERIOD
NODES = ("buf", "sec1", "sec2")
NODE_NETS = {"buf": "xm", "sec1": "x0", "sec2": "xp"}

# Slow bipolar pulses at the pads. The smallest is the linear reference, scaled to the other. The 16 dB channel
# leaves about +-0.32 V at the pads after a long run and takes about 600 ps from 10 to 60 % of a step, so the
# level reaches just past the first and the ramps are as slow as the second. Levels of 0.2 and 0.4 V together
# gave every node's saturation within 0.5 % of 0.4 V alone.
PAD_LEVELS = (0.01, 0.35)
PULSE_RAMP = 600e-12
PULSE_HOLD = 1e-9
PULSE_TAIL = 1.5e-9
PULSE_LEAD = 0.3e-9
PULSE_SPACING = 4

# a 10 ps limit on the time step took twice as long and moved no node by more than 0.3 % of its peak
PULSE_STEP = 25e-12

# the slope of a curve is taken where its linear signal is within this share of the largest
SLOPE_SHARE = 0.1

# slicer input sizes of the resolve run, each in a rising and a falling frame
RESOLVE_SIZES = (0.04, 0.02, 0.01, 0.005)
RESOLVE_REFERENCE = 0.02
FRAME_REPEAT = 2

# Delays of the latch driver's input after the clock source's edge, each in a rising and a falling frame. The
# latch's output then crosses from about 350 ps after clk at typical, and the last pair comes after the latch
# has closed at every corner. A clock buffer with slow edges closes the latch later: with the clock driver's
# width slip a rising output at 645 ps was still captured, so the sweep runs to 780 ps.
ALLOW_FIRST = 400e-12
ALLOW_STEP = 20e-12
ALLOW_DELAYS = 20
FIRST_FRAME = 4
ALLOW_FRAMES = 2 * ALLOW_DELAYS


class CompressionError(RuntimeError):
    pass


# node curves

def curve_fit(linear, actual, gain=None, share=SLOPE_SHARE):
    """Small-signal gain g and saturation S of actual = S tanh(g linear / S), and the largest misfit.

    Without a gain given, g is the least-squares slope through zero over the samples whose linear
    value is within share of the largest, so an inverting curve has a negative g. S is the
    least-squares fit over every sample with g held. A curve that does not compress within the samples
    gives an S far above them.
    """
    linear = np.asarray(linear, dtype=float)
    actual = np.asarray(actual, dtype=float)
    if linear.ndim != 1 or linear.shape != actual.shape or linear.size < 20:
        raise CompressionError(f"{linear.size} linear and {actual.size} actual samples are too few to fit a curve")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(actual))):
        raise CompressionError("a curve's samples hold a value that is not finite")
    reach = np.abs(linear).max()
    if reach == 0:
        raise CompressionError("the linear signal is zero throughout")
    if np.count_nonzero(linear > 0.5 * reach) < 3 or np.count_nonzero(linear < -0.5 * reach) < 3:
        raise CompressionError("the samples do not swing well into both signs")
    if gain is None:
        small = np.abs(linear) <= share * reach
        if np.count_nonzero(linear[small] > 0) < 3 or np.count_nonzero(linear[small] < 0) < 3:
            raise CompressionError(f"too few samples of both signs within {share * 100:.0f} % of the largest "
                                   "linear value")
        gain = float(np.dot(linear[small], actual[small]) / np.dot(linear[small], linear[small]))
    if gain == 0 or not math.isfinite(gain):
        raise CompressionError("the curve's small-signal gain is zero")
    drive = gain * linear

    def misfit(level):
        return float(np.sum((actual - level * np.tanh(drive / level)) ** 2))

    # golden-section search on log S, from half the largest output to a hundred times the largest drive
    low = math.log(0.5 * max(np.abs(actual).max(), 1e-12))
    high = math.log(100 * np.abs(drive).max())
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if misfit(math.exp(a)) < misfit(math.exp(b)):
            high = b
        else:
            low = a
    level = math.exp((low + high) / 2)
    worst = float(np.abs(actual - level * np.tanh(drive / level)).max())
    return float(gain), level, worst


def pulse_train(levels=PAD_LEVELS, ramp=PULSE_RAMP, hold=PULSE_HOLD, tail=PULSE_TAIL, lead=PULSE_LEAD):
    """Differential PWL points at the pads and the start and end of each level's window.

    Each level ramps to +A, then to -A, then back to zero, and the tail lets the second section's
    output settle before the next level starts.
    """
    points = [(0.0, 0.0)]
    windows = []
    t = lead
    for level in levels:
        start = t
        for target, wait in ((level, hold), (-level, hold), (0.0, tail)):
            points += [(t, points[-1][1]), (t + ramp, target)]
            t += ramp + wait
        windows.append((start, t))
    points.append((t, 0.0))
    return points, windows


def pulse_setting():
    """Codes of the pulse run: the main tap alone at +63."""
    return {"tap_0": 63, "spacing": PULSE_SPACING}


def pulse_deck(context, front_end):
    """The pads on the lane's transmitter impedance and slow pulses of every level.

    front_end holds the lines of the bias, termination, FFE and slicer load at pulse_setting(), as in
    the fit's AC runs. The source is floating, so the termination's centre tap keeps the pads' common mode.
    """
    points, windows = pulse_train()

    # 50 ohm a leg into the 100 ohm termination halves the source
    source = " ".join(f"{time:.6e} {2 * value:.6f}" for time, value in points)
    nodes = " ".join(f"v(xffe.{net}_p) v(xffe.{net}_n)" for net in NODE_NETS.values())
    lines = [f"front-end large-signal pulses at {context['corner']}", *context["prelude"],
             *front_end,
             f"vin src_p src_n PWL({source})", "rsp src_p pad_p 50", "rsn src_n pad_n 50",
             ".option klu", ".control",
             f"tran {PULSE_STEP / 2:.3g} {windows[-1][1]:.6e} 0 {PULSE_STEP:.3g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"wrdata pulses.txt v(pad_p) v(pad_n) {nodes} v(sum_p) v(sum_n)", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def level_waves(t, v, windows, levels=PAD_LEVELS):
    """Each level's window of one node's differential, on the reference window's time grid.

    The first level is the linear reference. Returns (linear, actual) arrays of every larger level,
    the linear one being the reference scaled by the ratio of the levels, each less its value just
    before its pulse.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(windows) != len(levels) or len(levels) < 2:
        raise CompressionError(f"{len(windows)} windows for {len(levels)} levels")
    if t.size < 10 or t[-1] < windows[-1][1] - 1e-12:
        raise CompressionError("the pulse run ends before its last window")
    length = windows[0][1] - windows[0][0]
    grid = np.arange(0, length, PULSE_STEP)

    def window(index):
        start = windows[index][0]
        return np.interp(start + grid, t, v) - np.interp(start - PULSE_STEP, t, v)

    reference = window(0)
    linear, actual = [], []
    for index in range(1, len(levels)):
        linear.append(reference * levels[index] / levels[0])
        actual.append(window(index))
    return np.concatenate(linear), np.concatenate(actual)


def node_curves(waves, windows):
    """Gain and saturation of every node's curve against its own linear signal, and its misfit.

    The curve of a section's output holds the compression of everything ahead of it, because the
    linear reference is taken from the pads.
    """
    t = waves["time"]
    found = {}
    for node, net in NODE_NETS.items():
        names = [f"v(xffe.{net}_p)", f"v(xffe.{net}_n)"]
        for name in names:
            if name not in waves:
                raise CompressionError(f"the pulse run wrote no {name}")
        linear, actual = level_waves(t, waves[names[0]] - waves[names[1]], windows)

        # The model's pulses carry the small-signal gain, so S is fitted at unit gain. The free gain is
        # printed only, as a measure of how much of the compression a static curve cannot hold.
        _, level, worst = curve_fit(linear, actual, gain=1.0)
        gain, _, _ = curve_fit(linear, actual)
        found[node] = {"gain": gain, "sat": level, "misfit": worst, "peak": float(np.abs(linear).max())}
    return found


def measure_pulses(context, front_end):
    folder = context["folder"] / "pulses"
    deck, windows = pulse_deck(context, front_end)
    spice.run(deck, folder, name="pulses")
    return node_curves(read_waves(folder / "pulses.txt", "pulses", ["time"]), windows)


def read_waves(path, name, needed):
    """The columns of a run's wrdata file, each vector in needed present."""
    try:
        waves = decks.read_columns(path)
    except decks.LaneError as error:
        raise CompressionError(f"{name} run: {error}") from None
    for vector in needed:
        if vector not in waves:
            raise CompressionError(f"the {name} run wrote no {vector}")
    return waves


# resolve time and the selection latch's allowance

def resolve_fit(sizes, times, reference=RESOLVE_REFERENCE):
    """t0 and tau of t = t0 + tau ln(reference / |dv|) by least squares over the input sizes."""
    sizes = np.abs(np.asarray(sizes, dtype=float))
    times = np.asarray(times, dtype=float)
    if sizes.ndim != 1 or sizes.shape != times.shape or sizes.size < 3:
        raise CompressionError(f"{sizes.size} sizes and {times.size} resolve times are too few to fit")
    if not (np.all(np.isfinite(sizes)) and np.all(np.isfinite(times))) or np.any(sizes == 0):
        raise CompressionError("a resolve time or input size is missing or zero")
    if np.unique(sizes).size < 2:
        raise CompressionError("the resolve times need at least two input sizes")
    x = np.log(reference / sizes)
    tau, t0 = np.polyfit(x, times, 1)
    if tau <= 0:
        raise CompressionError(f"the resolve time does not grow as the input shrinks (tau {tau * 1e12:.3g} ps)")
    worst = float(np.abs(times - (t0 + tau * x)).max())
    return float(t0), float(tau), worst


def dead_band(t0, tau, allowance, reference=RESOLVE_REFERENCE):
    """The input whose resolve time equals the allowance."""
    if tau <= 0:
        raise CompressionError("tau must be positive")
    return reference * math.exp(-(allowance - t0) / tau)


def frame_start(frame):
    return frame * CLOCK_PERIOD


def resolve_frames():
    """Signed slicer input of every resolve frame, from FIRST_FRAME on."""
    values = []
    for size in RESOLVE_SIZES:
        values += [size * (1 if index % 2 == 0 else -1) for index in range(FRAME_REPEAT)]
    return values


def allowance_delays():
    return [ALLOW_FIRST + (index // 2) * ALLOW_STEP for index in range(ALLOW_FRAMES)]


def slicer_input(values, sign, common):
    """One leg of the resolve input: each frame's value is set in the precharge before its clock edge."""
    points = [(0.0, common - sign * values[0] / 2)]
    for index, value in enumerate(values):
        change = frame_start(FIRST_FRAME + index) - 0.35 * CLOCK_PERIOD
        level = common + sign * value / 2
        points += [(change, points[-1][1]), (change + 20e-12, level)]
    return "PWL(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def late_edge(delays, vdd):
    """The driver's input for the selection latch: in frame k it moves to k mod 2 at the frame's delay after
    the clock source's edge, so the latch's input moves to the other value."""
    points = [(0.0, vdd)]
    for index, delay in enumerate(delays):
        frame = FIRST_FRAME + index
        at = frame_start(frame) + delay
        level = vdd * (frame % 2)
        points += [(at - 15e-12, points[-1][1]), (at + 15e-12, level)]
    return "PWL(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


TIMING_LOADS = """* clock gates of another slicer: its two tails and four precharge devices
.subckt timing_slicer_clock ck vdd vss
xmt vss ck vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmp vdd ck vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
cwck ck vss 5f
.ends timing_slicer_clock"""


# The demux's first even flop on its own shift clock, two inverters behind clkb as in the demux; the rest of
# the demux's clock load is a wire's 18 fF, as in the latency run.
CAPTURE = ["xshift_b clkb shift_b vdd 0 demux_clock", "xshift shift_b shift vdd 0 demux_clock",
           "xflop d_even shift shift_b even1 vdd 0 demux_dff", "cw_demux_clk clk 0 18f", "cw_demux_clkb clkb 0 18f"]


def timing_prelude(context, title):
    return [f"{title} at {context['corner']}", *context["prelude"], TIMING_LOADS, "vdd vdd 0 {vdd}",
            "xbias vcm nbias pbias vdd 0 bias", *decks.code_sources([("zero", 0), ("one", 1)]),
            *decks.clock_sources(0.0), "xclk ck_p ck_n clk clkb vcm vdd 0 clk_buf"]


def resolve_deck(context):
    """One slicer on the lane's clock buffer, its input stepped through the resolve sizes, and the
    selection latch passing its q into the demux's first even flop.

    The odd latch passes a constant 1, so the even latch always selects the slicer. The other
    slicers' clock inputs are their gates alone.
    """
    vdd = context["vdd"]
    common = 0.849 + 0.41 * (vdd - 1.2)
    values = resolve_frames()
    zero = " ".join(["zero"] * 8)
    stop = frame_start(FIRST_FRAME + len(values) + 1)
    lines = [*timing_prelude(context, "slicer resolve time"),
             f"vsp sp 0 {slicer_input(values, 1, common)}", f"vsn sn 0 {slicer_input(values, -1, common)}",
             "rsp sp in_p 200", "rsn sn in_n 200", "cwsp in_p 0 80f", "cwsn in_n 0 80f",
             f"xdut in_p in_n clk q qb {zero} nbias vdd 0 slicer", "cwq q 0 3f", "cwqb qb 0 3f",
             *[f"xload{index} {'clk' if index < 3 else 'clkb'} vdd 0 timing_slicer_clock" for index in range(1, 6)],
             "xsel q zero one one clk clkb d_even d_odd vdd 0 dfe_select", *CAPTURE,
             f".nodeset v(q)=0 v(qb)={vdd:g}", ".control",
             f"tran 2p {stop:.6e} 0 10p",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata resolve.txt v(clk) v(q) v(d_even) v(even1)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def allowance_deck(context):
    """The selection latch and the demux's first even flop on the lane's clock buffer, the latch's +h1
    input fed an edge that comes later in every frame, through the latch's own output driver.

    The odd latch passes a constant 1, so the even latch always selects the swept input.
    """
    vdd = context["vdd"]
    stop = frame_start(FIRST_FRAME + ALLOW_FRAMES + 2)
    lines = [*timing_prelude(context, "selection latch allowance"),
             *[f"xload{index} {'clk' if index < 3 else 'clkb'} vdd 0 timing_slicer_clock" for index in range(6)],
             f"vlate late 0 {late_edge(allowance_delays(), vdd)}",
             "xdrive late hp vdd 0 dfe_select_drive",
             "xsel hp zero one one clk clkb d_even d_odd vdd 0 dfe_select", *CAPTURE,
             ".control", f"tran 5p {stop:.6e} 0 20p",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata allowance.txt v(clk) v(hp) v(d_even) v(even1)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level):
    """Times at which v crosses level, each with +1 rising or -1 falling, interpolated."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times, np.where(above[index + 1], 1, -1)


def clock_edges(t, clk, vdd):
    times, signs = crossings(t, clk, vdd / 2)
    return times[signs > 0]


def edge_after(t, v, level, after, before, direction):
    times, signs = crossings(t, v, level)
    inside = (times > after) & (times < before) & (signs == direction)
    return float(times[inside][0]) if inside.any() else None


def frame_edge(edges, frame):
    """The clock's rising crossing in a frame, which lies within its first half."""
    inside = edges[(edges >= frame_start(frame)) & (edges < frame_start(frame) + CLOCK_PERIOD / 2)]
    if inside.size != 1:
        raise CompressionError(f"frame {frame} holds {inside.size} rising clock edges in its first half")
    return float(inside[0])


def resolve_times(waves, vdd, output="v(d_even)"):
    """For each edge (+1 rising, -1 falling), the resolve sizes and the mean time of output's crossing
    after the clock over the frames of each size.

    A size whose output does not cross within a period of the clock in some frame has no resolve time
    and is left out, which a slow clock buffer does to the smallest inputs at slow. Every size below it
    must then stay undecided too, and at least one size must resolve.
    """
    t = waves["time"]
    edges = clock_edges(t, waves["v(clk)"], vdd)
    found = {1: {}, -1: {}}
    for index, value in enumerate(resolve_frames()):
        clock = frame_edge(edges, FIRST_FRAME + index)
        direction = 1 if value > 0 else -1
        at = edge_after(t, waves[output], vdd / 2, clock, clock + CLOCK_PERIOD, direction)
        found[direction].setdefault(abs(value), []).append(None if at is None else at - clock)
    result = {}
    for direction, rows in found.items():
        name = "rise" if direction > 0 else "fall"
        undecided = [size for size in rows if None in rows[size]]
        decided = [size for size in sorted(rows) if size not in undecided]
        if not decided:
            raise CompressionError(f"{output} did not {name} within a period of the clock for any input")
        if undecided and max(undecided) > min(decided):
            raise CompressionError(f"{output} did not {name} within a period of the clock for "
                                   f"{max(undecided) * 1e3:.1f} mV, though it did for {min(decided) * 1e3:.1f} mV")
        result[direction] = (np.array(decided), np.array([np.mean(rows[size]) for size in decided]))
    return result


def allowance(waves, vdd):
    """For each edge, the latest crossing of the selection latch's output after the clock that the
    demux still captures.

    In every pair of frames the latch's input rises in one and falls in the other, later than in the
    pair before, and the demux's first even flop is read half a period after its capture. The allowance
    lies midway between the latch output's crossings of the last frame captured and the first missed,
    which must not interleave. Taken at the latch's output, it does not depend on the edge that drives
    the latch.
    """
    t = waves["time"]
    edges = clock_edges(t, waves["v(clk)"], vdd)
    results = {1: [], -1: []}
    for index in range(ALLOW_FRAMES):
        frame = FIRST_FRAME + index
        clock = frame_edge(edges, frame)
        new = 1 - frame % 2
        direction = 1 if new else -1
        at = edge_after(t, waves["v(d_even)"], vdd / 2, clock - CLOCK_PERIOD / 2, clock + CLOCK_PERIOD, direction)
        held = float(np.interp(clock + 1.1 * CLOCK_PERIOD, t, waves["v(even1)"])) > vdd / 2
        captured = int(held) == new
        if captured and at is None:
            raise CompressionError(f"the demux took a new value in frame {frame} that the latch's output never showed")
        results[direction].append((None if at is None else at - clock, captured))
    found = {}
    for direction, rows in results.items():
        name = "rising" if direction > 0 else "falling"
        captured = [ok for _, ok in rows]
        if not captured[0] or captured[-1]:
            raise CompressionError(f"the sweep of the latch's {name} input does not hold the allowance: "
                                   + ("its earliest edge is missed" if not captured[0] else "its latest edge is captured"))
        first_miss = captured.index(False)
        if any(captured[first_miss:]):
            raise CompressionError(f"captures and misses of the {name} input interleave over the sweep: {captured}")

        # An input after the latch has closed never reaches its output. The output follows its input one for
        # one while the latch is open, so the first miss then counts half a step after the last capture.
        last = rows[first_miss - 1][0]
        miss = rows[first_miss][0]
        found[direction] = last + 0.5 * ALLOW_STEP if miss is None else 0.5 * (last + miss)
    return found


def worst_edge(resolve, allowed):
    """The edge whose dead band is wider, with its t0, tau, allowance and dead band."""
    bands = {direction: dead_band(resolve[direction]["t0"], resolve[direction]["tau"], allowed[direction])
             for direction in (1, -1)}
    direction = max(bands, key=lambda key: bands[key])
    return {"edge": direction, "t0": resolve[direction]["t0"], "tau": resolve[direction]["tau"],
            "allowance": allowed[direction], "dead_band": bands[direction]}


def timing_waves(context, name, deck, needed):
    folder = context["folder"] / name
    spice.run(deck, folder, name=name)
    return read_waves(folder / f"{name}.txt", name, needed)


def measure_resolve(context):
    """Resolve time to the selection latch's output against the slicer's input, fitted for each edge.

    The flop's captures in the same run are kept beside it, so the allowance can be checked against
    the real slicer's edges.
    """
    waves = timing_waves(context, "resolve", resolve_deck(context), ("v(clk)", "v(q)", "v(d_even)", "v(even1)"))
    vdd = context["vdd"]
    found = {}
    for direction, (sizes, times) in resolve_times(waves, vdd).items():
        t0, tau, worst = resolve_fit(sizes, times)
        found[direction] = {"t0": t0, "tau": tau, "misfit": worst, "sizes": sizes, "times": times}
    slicer = resolve_times(waves, vdd, "v(q)")
    found["slicer_20mv_s"] = max(float(np.interp(RESOLVE_REFERENCE, sizes, times)) for sizes, times in slicer.values())
    found["missed"] = missed_frames(waves, vdd)
    return found


def missed_frames(waves, vdd):
    """Signed inputs of the resolve frames whose decision the demux's flop did not get."""
    t = waves["time"]
    edges = clock_edges(t, waves["v(clk)"], vdd)
    missed = []
    for index, value in enumerate(resolve_frames()):
        clock = frame_edge(edges, FIRST_FRAME + index)
        held = float(np.interp(clock + 1.1 * CLOCK_PERIOD, t, waves["v(even1)"])) > vdd / 2
        if held != (value > 0):
            missed.append(value)
    return missed


def measure_allowance(context):
    waves = timing_waves(context, "allowance", allowance_deck(context), ("v(clk)", "v(d_even)", "v(even1)"))
    return allowance(waves, context["vdd"])


# parameter file

TAPS = ("m1", "0", "p1")


def keys():
    """Keys of the front end's curves and the resolve time, in the order written."""
    return ([f"tap_gain_{tap}" for tap in TAPS] + [f"sat_{node}" for node in NODES]
            + ["resolve_v", "resolve_s", "resolve_tau_s", "latch_allow_s"])


def parameters(nodes, resolve, allowed, tap_gains):
    """Parameter items from the pulse, resolve and allowance runs and each tap's full-code gain from its input.

    The resolve time and allowance are those of the edge with the wider dead band.
    """
    items = {}
    for tap in TAPS:
        gain = tap_gains[tap]
        if not gain > 0:
            raise CompressionError(f"tap {tap}'s full-code gain is {gain:.4g}; it must be positive")
        items[f"tap_gain_{tap}"] = float(gain)
    for node in NODES:
        items[f"sat_{node}"] = float(nodes[node]["sat"])
    edge = worst_edge(resolve, allowed)
    items.update({"resolve_v": RESOLVE_REFERENCE, "resolve_s": edge["t0"], "resolve_tau_s": edge["tau"],
                  "latch_allow_s": edge["allowance"]})
    return items


def figures(nodes, resolve, allowed):
    found = {}
    for node in NODES:
        found[f"node_gain_{node}"] = nodes[node]["gain"]
        found[f"sat_{node}_mv"] = nodes[node]["sat"] * 1e3
        found[f"curve_misfit_{node}_mv"] = nodes[node]["misfit"] * 1e3
    found["slicer_resolve_20mv_ps"] = resolve["slicer_20mv_s"] * 1e12
    for direction, name in ((1, "rise"), (-1, "fall")):
        fitted = resolve[direction]
        found[f"resolve_20mv_{name}_ps"] = fitted["t0"] * 1e12
        found[f"resolve_tau_{name}_ps"] = fitted["tau"] * 1e12
        found[f"resolve_misfit_{name}_ps"] = fitted["misfit"] * 1e12
        found[f"latch_allow_{name}_ps"] = allowed[direction] * 1e12
    found["dead_band_mv"] = worst_edge(resolve, allowed)["dead_band"] * 1e3
    found["resolve_frames_missed"] = len(resolve["missed"])
    return found
