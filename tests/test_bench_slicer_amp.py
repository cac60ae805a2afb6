import math

import numpy as np
import pytest

from mekar import spice

BENCH = spice.ROOT / "benches" / "slicer_amp.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
SUMMING_OHMS = 950.0
SUMMING_FARADS = 200e-15
ONE_DB = 10 ** (-1 / 20)

# bias and slicers that do nothing
QUIET_CELLS = """
.subckt bias vcm nbias pbias vdd vss
vcm vcm vss 0.85
vn nbias vss 0.64
vp pbias vss 0.29
.ends bias
.subckt slicer in_p in_n clk q qb t0 t1 t2 t3 t4 t5 t6 t7 nbias vdd vss
rq q vss 1k
rqb qb vss 1k
.ends slicer
"""


def without_cells(path):
    """The deck without its title and its includes, so that stand-ins take the cells' place."""
    text = path.read_text()
    if ".control" not in text:
        raise AssertionError(f"{path} has no .control block")
    return "\n".join(line for line in text.splitlines()[1:] if not line.lower().startswith(".include"))


def amplifier(gain=2.5, droop=0.0, pole=4e9, noise_ohms=200.0, cin=50e-15, limit_up=0.5, limit_down=0.5,
              step_up=4e-3, step_down=4e-3, bit4=16.0, offset=0.0, cm=0.85, cm_slope=0.0, current=1.5e-3,
              kick_up=0.0, kick_down=0.0, kick_a=0.0, kick_b=0.0, kick_own=0.0):
    """A known amplifier: gain `gain` falling by `droop` a code step, one pole from noise_ohms into a capacitor,
    tanh compression to limit_up or limit_down at the output, an output step per code on either side, a DC
    supply current, and a differential kick current into its inputs of kick_up or kick_down, by the input's
    sign, times the pulses of kick_shape."""
    load = 1 / (2 * math.pi * pole * noise_ohms)
    shape = " ".join(f"{time:.4e} {level}" for time, level in kick_shape(kick_a, kick_b, kick_own))
    code = f"(v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + {bit4}*v(a4)) / 1.2 * (v(a_neg) > 0.6 ? -1 : 1)"
    return f"""
.subckt slicer_amp in_p in_n out_p out_n a0 a1 a2 a3 a4 a_neg nbias pbias vdd vss
cin_p in_p vss {cin}
cin_n in_n vss {cin}
isupply vdd vss dc {current}
bcode code vss v = {code}
bgain gain vss v = {gain} * (1 - {droop} * abs(v(code)))
bcore core vss v = (v(in_p) - v(in_n) >= 0 ? {limit_up} * tanh(v(gain) * (v(in_p) - v(in_n)) / {limit_up})
+ : {limit_down} * tanh(v(gain) * (v(in_p) - v(in_n)) / {limit_down}))
+ + {offset} + (v(code) >= 0 ? {step_up} : {step_down}) * v(code)
bhalf_p half_p vss v = {cm} + {cm_slope} * v(code) + v(core) / 2
bhalf_n half_n vss v = {cm} + {cm_slope} * v(code) - v(core) / 2
rn_p half_p out_p {noise_ohms}
rn_n half_n out_n {noise_ohms}
cl_p out_p vss {load}
cl_n out_n vss {load}
vshape shape vss pwl({shape})
bkick in_n in_p i = (v(in_p) - v(in_n) >= 0 ? {kick_up} : {kick_down}) * v(shape)
.ends slicer_amp
"""


def measure(standin, folder, cells=QUIET_CELLS):
    deck = "slicer_amp bench measurement on a known amplifier\n.param vdd=1.2\n" + without_cells(BENCH) \
        + "\n" + cells + standin + "\n.end\n"
    return spice.figures(spice.run(deck, folder))


def tanh_one_db():
    """x where tanh(x) / x falls to 1 dB below 1."""
    low, high = 0.01, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > ONE_DB:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def band_noise(ohms, pole, low=1e6, high=4e9):
    """Integrated noise of one resistor through its own first-order pole, V rms."""
    return math.sqrt(4 * BOLTZMANN * KELVIN * ohms * pole * (math.atan(high / pole) - math.atan(low / pole)))


def kick_shape(level_a, level_b, own):
    """100 ps pulses with 10 ps ramps: `own` at the even phase's instants (1.05 and 2.05 ns), which the bench
    must not read, level_a and level_b at the odd phase's (1.55 and 2.55 ns)."""
    points = [(0.0, 0.0)]
    for start, level in ((1.05e-9, own), (1.55e-9, level_a), (2.05e-9, own), (2.55e-9, level_b)):
        points += [(start - 5e-12, 0.0), (start + 5e-12, level), (start + 95e-12, level), (start + 105e-12, 0.0)]
    return points


def kick_at(shape, window, cin):
    """Worst differential summing-node voltage (V per A of kick current) in one read window, the shape taken as
    steps at its ramps' midpoints, each settling through the summing load's first-order pole. Both amplifiers'
    inputs load the node."""
    tau = SUMMING_OHMS * (SUMMING_FARADS + 2 * cin)
    times = np.linspace(window, window + 100e-12, 201)
    values = np.zeros_like(times)
    for (start, before), (end, after) in zip(shape[:-1], shape[1:]):
        if after != before:
            middle = (start + end) / 2
            values += (after - before) * np.where(times > middle, 1 - np.exp(-(times - middle) / tau), 0.0)
    return 2 * SUMMING_OHMS * np.max(np.abs(values))


def test_known_amplifier(tmp_path):
    found = measure(amplifier(gain=2.5, pole=4e9, noise_ohms=200, cin=50e-15, limit_up=0.5, limit_down=0.5,
                              step_up=4e-3, step_down=4e-3, offset=3e-3, current=1.5e-3), tmp_path)
    assert found["gain"] == pytest.approx(2.5, rel=1e-3)
    assert found["bandwidth_ac_ghz"] == pytest.approx(4.0, rel=0.01)
    assert found["bandwidth_ghz"] == pytest.approx(4.0, rel=0.02)
    assert found["input_cap_ff"] == pytest.approx(50, rel=0.01)
    assert found["current_ma"] == pytest.approx(1.5, rel=1e-3)
    assert found["cm_v"] == pytest.approx(0.85, abs=1e-4)
    assert found["offset_mv"] == pytest.approx(3 / 2.5, rel=1e-3)
    assert found["dac_step_mv"] == pytest.approx(4 / 2.5, rel=1e-3)
    assert found["dac_step_min_mv"] == pytest.approx(4 / 2.5, rel=1e-3)
    assert found["dac_step_max_mv"] == pytest.approx(4 / 2.5, rel=1e-3)
    assert found["dac_range_mv"] == pytest.approx(31 * 4 / 2.5, rel=1e-3)
    assert found["gain_full_code"] == pytest.approx(2.5, rel=1e-3)
    expected_noise = math.sqrt(2) * band_noise(200, 4e9) / 2.5 * 1e3
    assert found["noise_mv"] == pytest.approx(expected_noise, rel=0.02)
    assert found["noise_full_code_mv"] == pytest.approx(expected_noise, rel=0.02)
    assert found["linear_mv"] == pytest.approx(tanh_one_db() * 0.5 / 2.5 * 1e3, rel=0.01)
    assert found["kickback_mv"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("up, down", [(0.4, 0.6), (0.6, 0.4)])
def test_linear_range_takes_the_worse_polarity(up, down, tmp_path):
    found = measure(amplifier(gain=2.0, limit_up=up, limit_down=down), tmp_path)
    assert found["linear_mv"] == pytest.approx(tanh_one_db() * min(up, down) / 2.0 * 1e3, rel=0.01)


@pytest.mark.parametrize("up, down", [(5e-3, 3e-3), (3e-3, 5e-3)])
def test_dac_range_takes_the_shorter_side(up, down, tmp_path):
    found = measure(amplifier(gain=2.0, step_up=up, step_down=down, cm_slope=1e-3, droop=0.01), tmp_path)
    assert found["dac_range_mv"] == pytest.approx(31 * min(up, down) / 2.0 * 1e3, rel=1e-3)
    assert found["dac_step_mv"] == pytest.approx(31 * (up + down) / 62 / 2.0 * 1e3, rel=1e-3)
    assert found["dac_step_min_mv"] == pytest.approx(min(up, down) / 2.0 * 1e3, rel=1e-3)
    assert found["dac_step_max_mv"] == pytest.approx(max(up, down) / 2.0 * 1e3, rel=1e-3)
    assert found["cm_dac_min_v"] == pytest.approx(0.85 - 0.031, abs=1e-5)
    assert found["cm_dac_max_v"] == pytest.approx(0.85 + 0.031, abs=1e-5)
    assert found["gain_full_code"] == pytest.approx(2.0 * 0.69, rel=1e-3)


def test_dac_glitch_shows_in_the_smallest_step(tmp_path):
    # bit 4 worth 14 steps: codes 15 to 16 move by -1 step, and 16 to 17 by 1
    found = measure(amplifier(gain=2.0, step_up=4e-3, step_down=4e-3, bit4=14.0), tmp_path)
    assert found["dac_step_min_mv"] == pytest.approx(-1 * 4 / 2.0, rel=1e-3)
    assert found["dac_step_max_mv"] == pytest.approx(4 / 2.0, rel=1e-3)


def test_reversed_dac_gives_negative_step_and_range(tmp_path):
    found = measure(amplifier(gain=2.0, step_up=-4e-3, step_down=-4e-3), tmp_path)
    assert found["dac_step_mv"] < 0
    assert found["dac_range_mv"] < 0


def test_noise_at_full_code_is_referred_through_its_own_gain(tmp_path):
    found = measure(amplifier(gain=2.5, droop=0.01, noise_ohms=300, pole=3e9), tmp_path)
    single = math.sqrt(2) * band_noise(300, 3e9) * 1e3
    assert found["noise_mv"] == pytest.approx(single / 2.5, rel=0.02)
    assert found["noise_full_code_mv"] == pytest.approx(single / (2.5 * 0.69), rel=0.02)
    assert found["bandwidth_ghz"] == pytest.approx(3.0, rel=0.02)


@pytest.mark.parametrize("up, down, level_a, level_b", [(2e-7, 1e-7, 1.0, 0.5), (1e-7, 2e-7, 0.5, 1.0)])
def test_kickback_takes_the_worse_sign_and_window(up, down, level_a, level_b, tmp_path):
    found = measure(amplifier(kick_up=up, kick_down=down, kick_a=level_a, kick_b=level_b, kick_own=3.0), tmp_path)
    shape = kick_shape(level_a, level_b, 3.0)
    per_amp = max(kick_at(shape, 1.6e-9, 50e-15), kick_at(shape, 2.6e-9, 50e-15))
    own = max(kick_at(shape, 1.1e-9, 50e-15), kick_at(shape, 2.1e-9, 50e-15))
    assert own > 2 * per_amp
    # both stand-ins kick, the odd phase's as well as the even one's
    assert found["kickback_mv"] == pytest.approx(2 * max(up, down) * per_amp * 1e3, rel=0.01)


def test_amplifier_without_gain_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        measure(amplifier(gain=0.0), tmp_path)


def test_missing_amplifier_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        measure("", tmp_path)


OFFSET_BENCH = spice.ROOT / "benches" / "slicer_amp_offset.sp"


def offset_run(standin, folder):
    deck = "slicer_amp offset measurement on a known amplifier\n.param vdd=1.2\n" + without_cells(OFFSET_BENCH) \
        + "\n" + QUIET_CELLS + standin + "\n.end\n"
    return spice.figures(spice.run(deck, folder))


@pytest.mark.parametrize("offset, trim", [(9.3e-3, -3), (-14.6e-3, 4), (0.5e-3, 0), (-0.5e-3, 0)])
def test_offset_and_its_cancelling_code(offset, trim, tmp_path):
    found = offset_run(amplifier(gain=2.0, offset=offset, step_up=4e-3, step_down=3e-3), tmp_path)
    assert found["offset_mv"] == pytest.approx(offset / 2.0 * 1e3, rel=1e-3)
    assert found["trim_code"] == trim
    step = 4e-3 if trim >= 0 else 3e-3
    assert found["residual_mv"] == pytest.approx((offset + step * trim) / 2.0 * 1e3, abs=1e-3)


@pytest.mark.parametrize("offset, trim", [(0.2, -31), (-0.2, 31)])
def test_offset_beyond_the_dac_stops_at_its_end(offset, trim, tmp_path):
    found = offset_run(amplifier(gain=2.0, offset=offset, step_up=4e-3, step_down=4e-3), tmp_path)
    assert found["trim_code"] == trim
    assert found["residual_mv"] == pytest.approx((offset + 4e-3 * trim) / 2.0 * 1e3, rel=1e-3)
