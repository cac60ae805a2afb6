"""Board channel: an RLGC ladder with skin and dielectric branches, written as ngspice subcircuits."""
import argparse
import functools
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = "python3 -m mekar.channel"

# construction of one leg (the differential pair is two equal uncoupled legs)
Z_LEG = 50.0
EPSILON_R = 4.0
LOSS_TANGENT = 0.02
R_DC = 9.7
LINE_LOSS_DB_PER_INCH = 0.17
F_REF = 1e9
DEBYE_BAND = (1e3, 1e12)
INCH = 0.0254
LIGHT = 2.99792458e8

# lumped ladder
SECTIONS = 24
FIT_BAND = (5e6, 8e9)
SHUNT_BLOCK = 50e3

# The top corner stays at 10 GHz. A branch much faster than the lane's 10 ps
# step makes trapezoidal integration ring until the time step collapses.
BRANCH_CORNERS = (1e7, 4e7, 1.6e8, 6.4e8, 2.6e9, 1e10)

# via and connector, one leg
VIA_L = 1.5e-9
VIA_C = 0.5e-12
VIA_LOSS_R = 100.0
VIA_LOSS_C = 1.0e-12

COUPLING_C = 100e-9
TARGET_DB = 16.0
CHANNELS = {"channel_16db": 2.0, "channel_19db": 2.4}


class ChannelError(ValueError):
    pass


# line equations

def permittivity(freq):
    """Wideband Debye (Djordjevic-Sarkar) permittivity, EPSILON_R and LOSS_TANGENT at F_REF."""
    low, high = DEBYE_BAND
    shape = lambda f: np.log((high + 1j * f) / (low + 1j * f)) / np.log(high / low)
    at_ref = shape(F_REF)
    step = LOSS_TANGENT * EPSILON_R / -at_ref.imag
    return EPSILON_R - step * at_ref.real + step * shape(np.asarray(freq, dtype=float))


def line_constants(freq, skin):
    """Series impedance and shunt admittance per metre of one leg."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    delay = np.sqrt(EPSILON_R) / LIGHT
    series = R_DC + skin * (1 + 1j) * np.sqrt(freq) + 1j * omega * Z_LEG * delay
    shunt = 1j * omega * delay / Z_LEG * permittivity(freq) / EPSILON_R
    return series, shunt


def line_abcd(freq, skin, length):
    series, shunt = line_constants(freq, skin)
    gamma = np.sqrt(series * shunt) * length
    impedance = np.sqrt(series / shunt)
    return abcd(np.cosh(gamma), impedance * np.sinh(gamma), np.sinh(gamma) / impedance, np.cosh(gamma))


def skin_for_line_loss(db_per_inch=LINE_LOSS_DB_PER_INCH):
    """Skin coefficient (ohm/m/sqrt(Hz)) that gives the line its loss per inch at F_REF."""
    low, high = 0.0, 1e-2
    for _ in range(80):
        middle = (low + high) / 2
        loss = loss_db([F_REF], s21_of(line_abcd([F_REF], middle, INCH)), F_REF)
        if loss > db_per_inch:
            high = middle
        else:
            low = middle
    if high == 1e-2:
        raise ChannelError(f"no skin coefficient reaches {db_per_inch} dB/inch")
    return (low + high) / 2


# ladder fit

def balanced_target(freq, skin):
    """Half the series loss plus half the shunt loss seen as an impedance, per metre.

    Putting this same impedance in the series arm and its dual (divided by
    Z_LEG squared) in the shunt arm keeps every section matched to Z_LEG, so
    the bulk L and C can leave the ladder for a lossless T line.
    """
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    delay = np.sqrt(EPSILON_R) / LIGHT
    extra = 1j * omega * Z_LEG * delay * (permittivity(freq) - EPSILON_R) / EPSILON_R
    return 0.5 * (R_DC + skin * (1 + 1j) * np.sqrt(freq) + extra)


def least_squares(columns, target):
    """Real coefficients that fit complex columns to a complex target, weighted to relative error."""
    matrix = np.array(columns).T / np.abs(target)[:, None]
    goal = target / np.abs(target)
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([goal.real, goal.imag]), rcond=None)
    return solution


def fit_branches(skin):
    """R0, the (R, L) pairs of the skin chain, and the inductance left to the T line, per metre.

    The chain cannot hold the dielectric's dispersion above F_REF, which
    needs a negative inductance, so that part shortens the T line instead.
    """
    freq = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)
    columns = [np.ones_like(freq)]
    for corner in BRANCH_CORNERS:
        ratio = 1j * freq / corner
        columns.append(ratio / (1 + ratio))
    columns.append(2j * np.pi * freq * 1e-9)
    solution = least_squares(columns, balanced_target(freq, skin))
    if np.any(solution[:-1] <= 0):
        raise ChannelError(f"ladder fit gave a negative element: {solution[:-1]}")
    pairs = [(r, r / (2 * np.pi * corner)) for r, corner in zip(solution[1:-1], BRANCH_CORNERS)]
    return solution[0], pairs, solution[-1] * 1e-9


# stages: ("series", parts), ("shunt", branches), ("tline", delay)

def section_series(r0, pairs, scale):
    return ("series", [("r", r0 * scale)] + [("rl", r * scale, l * scale) for r, l in pairs])


def section_shunt(r0, pairs, scale):
    # the dual of R0 is a conductance, so a large capacitor keeps the DC common mode off the ground
    conductance = r0 * scale / Z_LEG ** 2
    block = ("rc", 1 / conductance, conductance / (2 * np.pi * SHUNT_BLOCK))
    return ("shunt", [block] + [("rc", Z_LEG ** 2 / (r * scale), l * scale / Z_LEG ** 2)
                                for r, l in pairs])


def ladder(r0, pairs, length, sections):
    step = length / sections
    stages = [section_series(r0, pairs, step / 2)]
    for index in range(sections):
        stages.append(section_shunt(r0, pairs, step))
        stages.append(section_series(r0, pairs, step if index < sections - 1 else step / 2))
    return stages


def via(damping):
    return [("series", [("rl", damping, VIA_L)]),
            ("shunt", [("c", VIA_C), ("rc", VIA_LOSS_R, VIA_LOSS_C)]),
            ("series", [("rl", damping, VIA_L)])]


def channel_groups(length, skin, fit, damping, sections=None):
    r0, pairs, leftover = fit
    sections = sections or SECTIONS
    delay = length * (np.sqrt(EPSILON_R) / LIGHT + leftover / Z_LEG)
    half = ladder(r0, pairs, length / 2, sections // 2)
    return [("via and connector at the transmitter", via(damping)),
            (f"line loss, first {sections // 2} sections", half),
            ("line delay", [("tline", delay)]),
            (f"line loss, last {sections // 2} sections", half),
            ("via and connector at the receiver", via(damping)),
            ("coupling capacitor", [("series", [("c", COUPLING_C)])])]


def channel_stages(*args, **options):
    return [stage for _, group in channel_groups(*args, **options) for stage in group]


# two-port algebra

def abcd(a, b, c, d):
    return np.moveaxis(np.array([[a, b], [c, d]]), [0, 1], [-2, -1])


def part_impedance(part, omega):
    kind = part[0]
    if kind == "r":
        return np.full_like(omega, part[1], dtype=complex)
    if kind == "l":
        return 1j * omega * part[1]
    if kind == "c":
        return 1 / (1j * omega * part[1])
    if kind == "rl":
        return 1j * omega * part[2] * part[1] / (part[1] + 1j * omega * part[2])
    if kind == "rc":
        return part[1] + 1 / (1j * omega * part[2])
    raise ChannelError(f"unknown part {part!r}")


def stage_abcd(stage, freq):
    omega = 2 * np.pi * freq
    one, zero = np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex)
    kind, content = stage
    if kind == "series":
        return abcd(one, sum(part_impedance(part, omega) for part in content), zero, one)
    if kind == "shunt":
        return abcd(one, zero, sum(1 / part_impedance(part, omega) for part in content), one)
    if kind == "tline":
        angle = omega * content
        return abcd(np.cos(angle) + 0j, 1j * Z_LEG * np.sin(angle),
                    1j * np.sin(angle) / Z_LEG, np.cos(angle) + 0j)
    raise ChannelError(f"unknown stage {kind!r}")


def cascade(stages, freq):
    freq = np.asarray(freq, dtype=float)
    total = abcd(*(np.ones_like(freq, dtype=complex), np.zeros_like(freq, dtype=complex),
                   np.zeros_like(freq, dtype=complex), np.ones_like(freq, dtype=complex)))
    for stage in stages:
        total = total @ (stage if isinstance(stage, np.ndarray) else stage_abcd(stage, freq))
    return total


def s21_of(matrix, reference=Z_LEG):
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    return 2 / (a + b / reference + c * reference + d)


def s11_of(matrix, reference=Z_LEG):
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    return (a + b / reference - c * reference - d) / (a + b / reference + c * reference + d)


# design

def solve_via(skin, length=CHANNELS["channel_16db"], target=TARGET_DB):
    """Damping resistance across each via inductor that brings the channel to `target` dB at F_REF.

    A resistor across an inductor loses most when it equals the reactance, so
    the search stays above 2 pi F_REF VIA_L, where loss falls as it rises.
    """
    low = np.log(2 * np.pi * F_REF * VIA_L)
    high = np.log(1e6)
    fit = fit_branches(skin)
    loss = lambda value: loss_db([F_REF], s21_of(cascade(
        channel_stages(length, skin, fit, value), [F_REF])), F_REF)
    if not loss(np.exp(high)) < target < loss(np.exp(low)):
        raise ChannelError(f"the via loss cannot bring {length} m to {target} dB")
    for _ in range(80):
        middle = (low + high) / 2
        if loss(np.exp(middle)) > target:
            low = middle
        else:
            high = middle
    return float(np.exp((low + high) / 2))


@functools.lru_cache(maxsize=1)
def design():
    skin = skin_for_line_loss()
    fit = fit_branches(skin)
    via_damping = solve_via(skin)
    return {"skin": skin, "fit": fit, "via_damping": via_damping,
            "stages": {name: channel_stages(length, skin, fit, via_damping)
                       for name, length in CHANNELS.items()}}


def channel_s21(freq, name="channel_16db", built=None):
    """Complex Sdd21 of the generated subcircuit between 100 ohm differential ports.

    The differential voltage at a matched load is Sdd21 / 2 times the
    source's open-circuit differential voltage.
    """
    if name not in CHANNELS:
        raise ChannelError(f"unknown channel {name!r}; there are {sorted(CHANNELS)}")
    built = built or design()
    return s21_of(cascade(built["stages"][name], np.asarray(freq, dtype=float)))


def reference_s21(freq, name="channel_16db", built=None):
    """The same channel with the distributed line in place of ladder and T line."""
    built = built or design()
    freq = np.asarray(freq, dtype=float)
    ends = via(built["via_damping"])
    stages = ends + [line_abcd(freq, built["skin"], CHANNELS[name])] + ends + [
        ("series", [("c", COUPLING_C)])]
    return s21_of(cascade(stages, freq))


# measurements

def loss_db(freq, s21, at):
    """Insertion loss in dB (positive) at `at`, interpolated in dB across the grid."""
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.shape != s21.shape or freq.size == 0:
        raise ChannelError(f"frequency and S21 must be equal 1-D arrays, got {freq.shape} and {s21.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s21))):
        raise ChannelError("frequency or S21 holds NaN or infinite values")
    if np.any(np.abs(s21) == 0):
        raise ChannelError("S21 has a zero point")
    if freq.size > 1 and np.any(np.diff(freq) <= 0):
        raise ChannelError("frequency must increase")
    if not freq[0] <= at <= freq[-1]:
        raise ChannelError(f"{at:g} Hz is outside the grid {freq[0]:g} to {freq[-1]:g} Hz")
    return float(-np.interp(at, freq, 20 * np.log10(np.abs(s21))))


def pulse_spectrum(freq, width, edge, start):
    """Spectrum of a 1 V trapezoid pulse: `width` between 50 % points, `edge` 0 to 100 %, rising from `start`."""
    centre = start + edge / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def pulse_response(freq, h, width, edge, start):
    """Response (t, v) of transfer `h` to a 1 V trapezoid pulse, from an inverse FFT.

    `freq` must be the grid k * df for k = 1 .. K. The record is 1 / df long
    and periodic, so the channel's response must settle within it. The DC bin
    takes |h| of the first point because a record this short sees an
    AC-coupling capacitor as a short.
    """
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape or freq.size < 8:
        raise ChannelError(f"frequency and response must be equal 1-D arrays of 8 or more, got {freq.shape} and {h.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ChannelError("frequency or response holds NaN or infinite values")
    step = freq[0]
    if step <= 0 or np.max(np.abs(freq - step * np.arange(1, freq.size + 1))) > 1e-6 * step:
        raise ChannelError("frequency must be the uniform grid df, 2 df, 3 df, ... starting at df > 0")
    if width <= 0 or edge < 0 or start < 0:
        raise ChannelError(f"pulse needs width > 0, edge >= 0 and start >= 0, got {width}, {edge}, {start}")
    spectrum = np.concatenate([[abs(h[0]) * width], h * pulse_spectrum(freq, width, edge, start)])
    spectrum[-1] = spectrum[-1].real
    count = 2 * freq.size
    dt = 1 / (count * step)
    return np.arange(count) * dt, np.fft.irfft(spectrum, count) / dt


def pulse_mismatch(t_a, v_a, t_b, v_b):
    """Largest difference between two pulses on the times of the first, over the peak of the first."""
    t_a, v_a, t_b, v_b = (np.asarray(x, dtype=float) for x in (t_a, v_a, t_b, v_b))
    if t_a.shape != v_a.shape or t_b.shape != v_b.shape or t_a.size < 2 or t_b.size < 2:
        raise ChannelError("each pulse needs equal time and value arrays of two or more points")
    if np.any(np.diff(t_a) <= 0) or np.any(np.diff(t_b) <= 0):
        raise ChannelError("pulse times must increase")
    if t_a[0] < t_b[0] or t_a[-1] > t_b[-1]:
        raise ChannelError("the second pulse does not cover the times of the first")
    peak = np.max(np.abs(v_a))
    if peak == 0:
        raise ChannelError("the first pulse is flat zero")
    return float(np.max(np.abs(v_a - np.interp(t_a, t_b, v_b))) / peak)


# netlist

def number(value):
    return f"{value:.6g}"


def leg_elements(groups, leg, first, last):
    """Element lines of one leg from node `first` to node `last`, a comment above each group."""
    lines, node, count = [], first, 0
    stages = [(label, stage) for label, group in groups for stage in group]

    def name(kind):
        nonlocal count
        count += 1
        return f"{kind}{leg}{count}"

    for index, (label, (kind, content)) in enumerate(stages):
        if index == 0 or stages[index - 1][0] != label:
            lines.append(f"* {label}")
        if kind == "series":
            for part_index, part in enumerate(content):
                final = index == len(stages) - 1 and part_index == len(content) - 1
                end = last if final else f"{leg}_{count + 1}"
                if part[0] == "rl":
                    lines.append(f"{name('r')} {node} {end} {number(part[1])}")
                    lines.append(f"{name('l')} {node} {end} {number(part[2])}")
                else:
                    lines.append(f"{name(part[0])} {node} {end} {number(part[1])}")
                node = end
        elif kind == "shunt":
            for part in content:
                if part[0] == "rc":
                    middle = f"{leg}_{count + 1}"
                    lines.append(f"{name('r')} {node} {middle} {number(part[1])}")
                    lines.append(f"{name('c')} {middle} 0 {number(part[2])}")
                else:
                    lines.append(f"{name(part[0])} {node} 0 {number(part[1])}")
        elif kind == "tline":
            # rel=10 keeps the line from adding a breakpoint at every PWL corner it passes,
            # which costs half again as many time points
            end = f"{leg}_{count + 1}"
            lines.append(f"{name('t')} {node} 0 {end} 0 z0={number(Z_LEG)} td={number(content)} rel=10")
            node = end
        else:
            raise ChannelError(f"unknown stage {kind!r}")
    if node != last:
        raise ChannelError("the last stage must be a series part that ends the leg")
    return lines


def subcircuit(name, built):
    length = CHANNELS[name]
    groups = channel_groups(length, built["skin"], built["fit"], built["via_damping"])
    loss = loss_db([F_REF], channel_s21([F_REF], name, built), F_REF)
    lines = [f"* Generated by {GENERATOR}; do not edit by hand.",
             f"* {length:g} m of 100 ohm differential FR4-class stripline between two via-and-connector",
             f"* sections, AC-coupled at the receiver end. Loss {loss:.2f} dB at {F_REF / 1e9:g} GHz.",
             f"* Each leg is {Z_LEG:g} ohm: er {EPSILON_R:g} and tan d {LOSS_TANGENT:g} at {F_REF / 1e9:g} GHz (wideband Debye),",
             f"* Rdc {R_DC:g} ohm/m, skin resistance {built['skin'] * np.sqrt(F_REF):.1f} ohm/m at {F_REF / 1e9:g} GHz"
             f" rising as sqrt(f) ({LINE_LOSS_DB_PER_INCH:g} dB/inch at {F_REF / 1e9:g} GHz).",
             f"* The line's loss is a ladder of {SECTIONS} sections with its bulk delay moved to a lossless T line.",
             "* Each section carries half the loss in its series arm (Rdc/2 and an R||L chain for skin and",
             "* dielectric loss) and the dual half in its shunt arm (series R-C branches), so it stays matched",
             f"* to {Z_LEG:g} ohm. The Rdc dual is blocked below {SHUNT_BLOCK / 1e3:g} kHz to keep DC off the ground.",
             f"* Vias: {VIA_L * 1e9:g} nH on each side (damped by {built['via_damping']:.3g} ohm), "
             f"{VIA_C * 1e12:g} pF pad, {VIA_LOSS_R:g} ohm + {VIA_LOSS_C * 1e12:g} pF dielectric loss.",
             f".subckt {name} tx_p tx_n rx_p rx_n"]
    for leg in ("p", "n"):
        lines.append(f"* leg {leg}")
        lines += leg_elements(groups, leg, f"tx_{leg}", f"rx_{leg}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by lower-case name.

    A complex vector is written as two columns under the same name, so a
    repeated name is read back as one complex array.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChannelError(f"no ngspice data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ChannelError(f"{path} holds {len(lines)} lines, not a header and two or more rows")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ChannelError(f"{path} line {line_number} has {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ChannelError(f"{path} line {line_number} is not numeric: {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ChannelError(f"{path} holds NaN or infinite values")
    columns, index = {}, 0
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            columns[names[index]] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[names[index]] = data[:, index]
            index += 1
    return columns


# figures and files

def ladder_error(name, built, top=5e9):
    """Largest |Sdd21| error (dB) and phase error (degrees) of the subcircuit against the distributed line."""
    freq = np.arange(30e6, top + 1, 10e6)
    model, line = channel_s21(freq, name, built), reference_s21(freq, name, built)
    error_db = np.max(np.abs(20 * np.log10(np.abs(model / line))))
    error_deg = np.max(np.abs(np.degrees(np.angle(model / line))))
    return float(error_db), float(error_deg)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the board channel subcircuits.")
    parser.add_argument("--root", type=pathlib.Path, default=ROOT, help="project folder to write into")
    args = parser.parse_args(argv)

    built = design()
    print(f"skin_ohm_per_m_at_1ghz = {built['skin'] * np.sqrt(F_REF):.3f}")
    print(f"line_loss_db_per_inch = {loss_db([F_REF], s21_of(line_abcd([F_REF], built['skin'], INCH)), F_REF):.4f}")
    print(f"via_damping_ohm = {built['via_damping']:.3f}")
    print(f"via_loss_db = {loss_db([F_REF], s21_of(cascade(via(built['via_damping']), [F_REF])), F_REF):.3f}")
    for name in CHANNELS:
        path = args.root / "channel" / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(subcircuit(name, built))
        error_db, error_deg = ladder_error(name, built)
        print(f"{name}_loss_db = {loss_db([F_REF], channel_s21([F_REF], name, built), F_REF):.3f}")
        print(f"{name}_ladder_error_db = {error_db:.3f}")
        print(f"{name}_ladder_error_deg = {error_deg:.2f}")


if __name__ == "__main__":
    main()
