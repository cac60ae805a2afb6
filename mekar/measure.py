"""Waveform measurements for the MEKAR benches."""

import numpy as np

from mekar.prbs import as_bits


def as_array(values, name, complex_ok=False):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def same_length(*pairs):
    lengths = {name: len(array) for name, array in pairs}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


def as_scale(values, name, positive=False):
    scale = as_array(values, name)
    if scale.size < 2:
        raise ValueError(f"{name} needs at least two points")
    if np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
        raise ValueError(f"{name} must be increasing")
    if positive and scale[0] <= 0:
        raise ValueError(f"{name} must be positive, starts at {scale[0]}")
    return scale


def in_record(t, value, name):
    """Check that `value` lies in the record t[0]..t[-1] and clip it there.

    ngspice ends a run on its last breakpoint with rounding (4.9999999999999996e-06
    for 5 us), so we allow a part in 1e9 of the record's span.
    """
    slack = 1e-9 * (t[-1] - t[0])
    try:
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} are not numbers: {value!r}") from None
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise ValueError(f"{name} is empty or not finite")
    if value.min() < t[0] - slack or value.max() > t[-1] + slack:
        raise ValueError(
            f"{name} {value.min():.6g} to {value.max():.6g} falls outside the record "
            f"{t[0]:.6g} to {t[-1]:.6g}")
    return np.clip(value, t[0], t[-1])


def as_number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, not {number}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, not {number}")
    return number


def inner_eye(samples, decisions, h1):
    """Inner eye height at the slicer after h1 subtraction, in the unit of `samples`.

    samples[k] is the summing-node differential voltage when bit k is sampled
    and decisions[k] the bit that was sent. A previous 1 is taken to add +h1,
    so h1 * (2 d[k-1] - 1) is removed before the worst 1 and the worst 0 are
    compared. The first sample has no previous bit and is not used. A negative
    result means the eye is closed.
    """
    samples = as_array(samples, "samples")
    decisions = as_bits(decisions, "decisions").astype(int)
    same_length(("samples", samples), ("decisions", decisions))
    h1 = as_number(h1, "h1")

    level = samples[1:] - h1 * (2 * decisions[:-1] - 1)
    current = decisions[1:]
    if not current.any() or current.all():
        raise ValueError("inner eye needs both 1 and 0 among the decisions after the first")
    return float(level[current == 1].min() - level[current == 0].max())


def sample_waveform(t, v, times):
    """Linear interpolation of v(t) at `times`, which must lie inside the record."""
    t = as_scale(t, "t")
    v = as_array(v, "v")
    same_length(("t", t), ("v", v))
    return np.interp(in_record(t, times, "sampling times"), t, v)


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, bit_rate):
    """Energy per bit in pJ from a supply's branch current over [t_start, t_stop].

    `i_supply` is the ngspice branch current i(vdd) as written, which is
    negative while the source delivers power, so the power is -vdd * i. The
    average power over the window (trapezoidal) is divided by `bit_rate` in
    bit/s. A window whose average delivered power is not positive fails,
    which catches a current passed with the wrong sign. `vdd` is a number or a
    waveform on the same time points.
    """
    t = as_scale(t, "t")
    current = as_array(i_supply, "i_supply")
    same_length(("t", t), ("i_supply", current))
    if np.ndim(vdd) == 0:
        supply = np.full_like(t, as_number(vdd, "vdd", positive=True))
    else:
        supply = as_array(vdd, "vdd")
        same_length(("t", t), ("vdd", supply))
    bit_rate = as_number(bit_rate, "bit_rate", positive=True)
    t_start, t_stop = in_record(
        t, [as_number(t_start, "t_start"), as_number(t_stop, "t_stop")], "window")
    if t_stop <= t_start:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is empty")

    # Interpolate only at the window's ends. Inner points are used as written,
    # which keeps a step on a repeated time point sharp.
    power = -supply * current
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    power = np.concatenate(
        ([np.interp(t_start, t, power)], power[inside], [np.interp(t_stop, t, power)]))
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    average = energy / (t_stop - t_start)
    if average <= 0:
        raise ValueError(
            f"average delivered power is {average:.4g} W; the supply current must be "
            "ngspice's i(source), negative when the source delivers power")
    return average / bit_rate * 1e12


def time_average(t, v, t_start, t_stop):
    """Trapezoidal mean of a waveform over [t_start, t_stop], the window's ends interpolated."""
    t = as_scale(t, "t")
    v = as_array(v, "waveform")
    same_length(("t", t), ("waveform", v))
    t_start, t_stop = in_record(t, [as_number(t_start, "t_start"), as_number(t_stop, "t_stop")], "window")
    if t_stop <= t_start:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is empty")
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (t_stop - t_start))


def band(freq, f_lo, f_hi):
    f_lo = as_number(f_lo, "f_lo", positive=True)
    f_hi = as_number(f_hi, "f_hi", positive=True)
    if f_hi <= f_lo:
        raise ValueError(f"band {f_lo:.4g} to {f_hi:.4g} Hz is empty")

    # ngspice rounds a sweep's end points, which we allow for to a part in 1e9
    if f_lo < freq[0] * (1 - 1e-9) or f_hi > freq[-1] * (1 + 1e-9):
        raise ValueError(
            f"band {f_lo:.4g} to {f_hi:.4g} Hz is outside the data "
            f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return min(max(f_lo, freq[0]), freq[-1]), min(max(f_hi, freq[0]), freq[-1])


def return_loss_db(freq, zin, f_lo, f_hi, z0=100.0):
    """Worst return loss over [f_lo, f_hi] in positive dB from the complex input impedance.

    The band edges are taken by interpolation of |gamma| in log frequency as
    well as every point inside. A perfect match returns inf.
    """
    freq = as_scale(freq, "freq", positive=True)
    zin = as_array(zin, "zin", complex_ok=True)
    same_length(("freq", freq), ("zin", zin))
    z0 = as_number(z0, "z0", positive=True)
    f_lo, f_hi = band(freq, f_lo, f_hi)

    # worst reflection, points and band edges
    gamma = np.abs((zin - z0) / (zin + z0))
    inside = gamma[(freq >= f_lo) & (freq <= f_hi)]
    edges = np.interp(np.log([f_lo, f_hi]), np.log(freq), gamma)
    worst = max(edges.max(), inside.max() if inside.size else 0.0)
    if worst == 0:
        return float("inf")
    return float(-20 * np.log10(worst))


def boost_db(freq, h, f_hf=1e9):
    """|H(f_hf)| over |H| at the lowest frequency of the sweep, in dB.

    |H| is interpolated in log frequency at f_hf. The sweep must start low
    enough to stand for DC.
    """
    freq = as_scale(freq, "freq", positive=True)
    h = as_array(h, "h", complex_ok=True)
    same_length(("freq", freq), ("h", h))
    f_hf = as_number(f_hf, "f_hf", positive=True)
    if f_hf <= freq[0] or f_hf > freq[-1] * (1 + 1e-9):
        raise ValueError(
            f"f_hf {f_hf:.4g} Hz must lie above the lowest point and inside "
            f"the data {freq[0]:.4g} to {freq[-1]:.4g} Hz")

    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise ValueError("|H| is zero at the lowest frequency")
    high = np.interp(np.log(min(f_hf, freq[-1])), np.log(freq), magnitude)
    if high == 0:
        raise ValueError(f"|H| is zero at {f_hf:.4g} Hz")
    return float(20 * np.log10(high / magnitude[0]))


def crossing_time(t, v, level, t_after, rising=True, name="waveform"):
    """Time of the first crossing of `level` after `t_after`, linearly interpolated."""
    sign = 1.0 if rising else -1.0
    start = np.searchsorted(t, t_after)
    above = sign * (v[start:] - level) >= 0
    edges = np.flatnonzero(~above[:-1] & above[1:])
    if edges.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"{name} has no {direction} crossing of {level:.4g} after {t_after:.4g} s")
    k = start + edges[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def crossing_delay(t, a, b, level=None, t_after=None, rising=True):
    """Time of b's first crossing minus a's, both after `t_after`, in seconds.

    With no `level`, each waveform is cut at the middle of its own range after
    `t_after` (the 50 % point). Edges are rising unless `rising` is False.
    """
    t = as_scale(t, "t")
    a = as_array(a, "a")
    b = as_array(b, "b")
    same_length(("t", t), ("a", a), ("b", b))
    t_after = t[0] if t_after is None else float(in_record(t, as_number(t_after, "t_after"), "t_after"))

    times = []
    for name, v in (("a", a), ("b", b)):
        if level is None:
            tail = v[t >= t_after]
            cut = 0.5 * (tail.min() + tail.max())
        else:
            cut = as_number(level, "level")
        times.append(crossing_time(t, v, cut, t_after, rising, name))
    return times[1] - times[0]


def rising_crossings(t, v, level):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def eye_centre(t, v, bits, ui, t0, h1=0.0, steps=100):
    """Sampling phase in [0, ui) with the largest inner eye, and that eye.

    Bit k of `bits` occupies [t0 + k ui, t0 + (k + 1) ui) of the record, so the
    phase is measured from the start of a bit's interval. The waveform is
    sampled at `steps` phases and each is judged by inner_eye with `h1`.
    Returns (phase in s, eye height in the unit of v).
    """
    t = as_scale(t, "t")
    v = as_array(v, "v")
    same_length(("t", t), ("v", v))
    bits = as_bits(bits, "bits")
    ui = as_number(ui, "ui", positive=True)
    t0 = as_number(t0, "t0")
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < 2:
        raise ValueError(f"steps must be an integer of at least 2, not {steps!r}")
    try:
        in_record(t, [t0, t0 + len(bits) * ui], "bits")
    except ValueError:
        raise ValueError(
            f"{len(bits)} bits from {t0:.6g} s do not fit in the record {t[0]:.6g} to {t[-1]:.6g} s") from None

    # phase sweep
    phases = np.arange(steps) * ui / steps
    starts = t0 + np.arange(len(bits)) * ui
    eyes = np.array([inner_eye(np.interp(starts + phase, t, v), bits, h1) for phase in phases])

    # An ideal eye is flat on top. We take the middle of the best run of phases.
    best = eyes.max()
    tolerance = 1e-9 * (np.ptp(v) + abs(best))
    top = eyes >= best - tolerance
    first = int(np.argmax(top))
    last = first
    while last + 1 < steps and top[last + 1]:
        last += 1
    if first == 0 or last == steps - 1:
        raise ValueError(
            f"the best phase lies at the edge of the UI that starts at t0 = {t0:.4g} s; "
            "move t0 by about half a UI so the eye centre falls inside")
    middle = (first + last) // 2
    return float(phases[middle]), float(eyes[middle])
