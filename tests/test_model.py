"""Lane model: known answers from synthetic parameter files."""
import math
import subprocess
import sys

import numpy as np
import pytest

import modelcase as mc
from mekar import measure, prbs

CODES = ("--tap-m1", 0, "--tap-0", 63, "--tap-p1", 0, "--spacing", 0)


@pytest.fixture(scope="module")
def lib():
    mc.build()
    return mc.library()


@pytest.fixture
def lane(lib):
    opened = []

    def start(params, noise_seed=0):
        found = mc.Lane(lib, params, noise_seed)
        opened.append(found)
        return found

    yield start
    for found in opened:
        found.close()


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def solve(function, low, high):
    """Root of an increasing function by bisection."""
    for _ in range(200):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# inner eye and cursors

def test_single_cursor_eye_is_twice_the_cursor(lib, tmp_path):
    params = mc.write(tmp_path / "p.txt", mc.parameters(main=mc.triangle(0.1)))
    found = mc.evaluate(params, *CODES, "--h1", 0)
    assert found["inner_eye_mv"] == pytest.approx(200.0, abs=1e-6)
    assert found["main_mv"] == pytest.approx(100.0, abs=1e-6)
    assert found["h1_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["sample_s"] == pytest.approx(mc.PEAK * mc.STEP, abs=1e-15)


def test_h1_and_precursor_move_the_eye(lib, tmp_path):
    # main 100 mV, pre-cursor -10 mV, post-cursor 30 mV against an h1 of 12 steps of 2 mV
    main = mc.cursors({-1: -0.010, 0: 0.100, 1: 0.030})
    params = mc.write(tmp_path / "p.txt", mc.parameters(main=main))
    found = mc.evaluate(params, *CODES, "--h1", 12)
    assert found["main_mv"] == pytest.approx(100.0, abs=1e-6)
    assert found["h1_mv"] == pytest.approx(30.0, abs=1e-6)

    # 2 x (100 - 10 - (30 - 24)); a doubled h1 gives 144 and a swapped sign 120
    assert found["inner_eye_mv"] == pytest.approx(168.0, abs=1e-6)

    # h1 code 15 cancels the post-cursor exactly
    assert mc.evaluate(params, *CODES, "--h1", 15)["inner_eye_mv"] == pytest.approx(180.0, abs=1e-6)


def test_taps_add_with_their_signs_and_curves(lib, tmp_path):
    # the post tap's pulse lands one UI after the main one, so post -21 cancels part of h1
    main = mc.cursors({0: 0.100, 1: 0.030})
    post = mc.cursors({0: 0.090}, peak=mc.PEAK + mc.STEPS)
    weights = [0.02, 0.15, 0.3, 0.55, 1.0]
    params = mc.write(tmp_path / "p.txt", mc.parameters(main=main, post=post, weight_p1=weights))
    found = mc.evaluate(params, *CODES[:5], -21, *CODES[6:], "--h1", 0)
    post_weight = 0.3 + (21 - 16) / (32 - 16) * (0.55 - 0.3)
    h1 = 0.030 - post_weight * 0.090
    assert found["h1_mv"] == pytest.approx(h1 * 1e3, abs=1e-6)
    assert found["inner_eye_mv"] == pytest.approx(2 * (0.100 - abs(h1)) * 1e3, abs=1e-6)

    # the pre tap's pulse lands one UI before the main one, so pre -6 adds a pre-cursor
    pre = mc.cursors({0: 0.050}, peak=mc.PEAK - mc.STEPS)
    params = mc.write(tmp_path / "r.txt", mc.parameters(main=main, pre=pre, post=post, weight_p1=weights))
    found = mc.evaluate(params, "--tap-m1", -6, *CODES[2:5], -21, *CODES[6:], "--h1", 0)
    pre_cursor = -6 / 63 * 0.050
    assert found["inner_eye_mv"] == pytest.approx(2e3 * (0.100 - abs(h1) - abs(pre_cursor)), abs=1e-6)

    # a saturating main tap at code 40: y = S tanh(W x / S)
    sat = [0.05, 0.06, 0.07, 0.08, 0.09]
    params = mc.write(tmp_path / "q.txt", mc.parameters(main=mc.triangle(0.1), sat_0=sat))
    found = mc.evaluate(params, "--tap-m1", 0, "--tap-0", 40, "--tap-p1", 0, "--spacing", 0, "--h1", 0)
    weight = (32 + (40 - 32) / 31 * (63 - 32)) / 63
    level = 0.08 + (40 - 32) / 31 * 0.01
    expected = level * math.tanh(weight * 0.1 / level)
    assert found["inner_eye_mv"] == pytest.approx(2e3 * expected, abs=1e-6)
    negative = mc.evaluate(params, "--tap-m1", 0, "--tap-0", -40, "--tap-p1", 0, "--spacing", 0, "--h1", 0)
    assert negative["inner_eye_mv"] == pytest.approx(-2e3 * expected, abs=1e-6)


@pytest.mark.parametrize("node, tap", [("buf", "m1"), ("sec1", "0"), ("sec2", "p1")])
def test_each_tap_compresses_through_its_own_input_node(lib, tmp_path, node, tap):
    # the tap alone at +40 on a 0.1 V full-code cursor; its input node saturates at 60 mV, seen
    # through the tap's full-code gain of 1.8, and the tap's own curve follows
    pulses = {"m1": "pre", "0": "main", "p1": "post"}
    sat = [0.05, 0.06, 0.07, 0.08, 0.09]
    codes = {"m1": "--tap-m1", "0": "--tap-0", "p1": "--tap-p1"}
    arguments = [item for name in ("m1", "0", "p1") for item in (codes[name], 40 if name == tap else 0)]
    # an idle main tap keeps a tiny pulse, so the sampling instant stays at the common peak
    pulses_given = {"main": mc.triangle(1e-6), pulses[tap]: mc.triangle(0.1)}
    items = mc.parameters(**pulses_given, **{f"sat_{tap}": sat, f"sat_{node}": 0.06})
    params = mc.write(tmp_path / "p.txt", items)
    found = mc.evaluate(params, *arguments, "--spacing", 0, "--h1", 0)
    weight = (32 + (40 - 32) / 31 * (63 - 32)) / 63
    level = 0.08 + (40 - 32) / 31 * 0.01
    node_level = 1.8 * 0.06
    expected = level * math.tanh(weight * node_level * math.tanh(0.1 / node_level) / level)
    assert found["inner_eye_mv"] == pytest.approx(2e3 * expected, abs=2e-3)

    # the other nodes' curves leave this tap alone
    others = dict(items, **{f"sat_{node}": 1e6})
    for other in ("buf", "sec1", "sec2"):
        if other != node:
            others[f"sat_{other}"] = 0.01
    alone = mc.evaluate(mc.write(tmp_path / "q.txt", others), *arguments, "--spacing", 0, "--h1", 0)
    assert alone["inner_eye_mv"] == pytest.approx(2e3 * level * math.tanh(weight * 0.1 / level), abs=2e-3)


def test_spacing_code_picks_its_own_pulse(lib, tmp_path):
    items = mc.parameters()
    items["pulse_0_4"] = mc.triangle(0.07, peak=mc.PEAK + 3)
    params = mc.write(tmp_path / "p.txt", items)
    found = mc.evaluate(params, *CODES[:7], 4, "--h1", 0)
    assert found["sample_s"] == pytest.approx((mc.PEAK + 3) * mc.STEP, abs=1e-15)
    assert found["inner_eye_mv"] == pytest.approx(140.0, abs=1e-6)


def test_odd_bits_use_the_odd_instant(lib, tmp_path):
    # unequal rise and fall, odd phase 47 ps late
    main = mc.triangle(0.1, rise=0.6 * mc.UI, fall=1.7 * mc.UI)
    items = mc.parameters(main=main, latency_even_s=175e-12, latency_odd_s=222e-12)
    params = mc.write(tmp_path / "p.txt", items)
    samples_file = tmp_path / "samples.csv"
    found = mc.evaluate(params, *CODES, "--h1", 9, "--samples", samples_file)
    assert found["sample_odd_s"] - found["sample_s"] == pytest.approx(47e-12, abs=1e-15)

    rows = np.genfromtxt(samples_file, delimiter=",", names=True, dtype=None, encoding="ascii")
    assert len(rows) == 255
    index, bits, volts = rows["index"], rows["bit"], rows["volts"]
    odd = rows["phase"] == "odd"
    assert np.array_equal(odd, index % 2 == 1)

    # the same sums in Python, the periodic PRBS7 through the pulse table
    pattern = prbs.prbs7(127)
    t_table = np.arange(mc.LENGTH) * mc.STEP
    expected = []
    for n in index:
        instant = found["sample_odd_s"] if n % 2 else found["sample_s"]
        offsets = np.arange(-30, 31)
        symbols = 2 * pattern[(n - offsets) % 127] - 1
        values = np.interp(instant + offsets * mc.UI, t_table, main, left=0, right=0)
        expected.append(np.dot(symbols, values))
    assert np.array_equal(bits, pattern[index % 127])
    assert np.allclose(volts, expected, atol=1e-12)

    # the even instant would give other odd samples, so the test can see a wrong phase
    at_even = [np.dot(2 * pattern[(n - np.arange(-30, 31)) % 127] - 1,
                      np.interp(found["sample_s"] + np.arange(-30, 31) * mc.UI, t_table, main, left=0, right=0))
               for n in index[odd]]
    assert np.abs(volts[odd] - at_even).max() > 5e-3

    eye = measure.inner_eye(volts, bits, 9 * 2e-3)
    assert found["inner_eye_mv"] == pytest.approx(eye * 1e3, abs=1e-6)


# transmitter and word order

def test_prbs7_period_and_polynomial(lib, lane, tmp_path):
    received, _ = lane(mc.write(tmp_path / "p.txt", mc.parameters())).bits(64)
    assert np.array_equal(received, prbs.prbs7(len(received)))
    assert np.array_equal(received[127:254], received[:127])
    assert not any(np.array_equal(received[shift:shift + 127], received[:127]) for shift in range(1, 127))
    n = np.arange(7, len(received))
    assert np.array_equal(received[n], received[n - 7] ^ received[n - 6])


def test_prbs31_polynomial(lib, lane, tmp_path):
    found = lane(mc.write(tmp_path / "p.txt", mc.parameters()))
    found.lib.mekar_model_prbs(1)
    received, _ = found.bits(600)
    assert np.array_equal(received, prbs.prbs31(len(received)))
    n = np.arange(31, len(received))
    assert np.array_equal(received[n], received[n - 31] ^ received[n - 28])
    assert received[:127].tolist() != prbs.prbs7(127).tolist()


def test_word_order_and_error_samples(lib, lane, tmp_path):
    found = lane(mc.write(tmp_path / "p.txt", mc.parameters()))

    # even error slicer at +50 mV and odd one at -50 mV; the data swing is +-100 mV
    received, errors = found.bits(40, thresholds=[0, 0, 25, 0, 0, -25])
    sent = prbs.prbs7(len(received))
    assert np.array_equal(received, sent)
    words = sent.reshape(-1, 8)
    assert [e[0] for e in errors] == words[:, 6].tolist()
    assert [e[1] for e in errors] == words[:, 7].tolist()

    # a dout word holds bit 0 earliest
    dout, _ = found.word()
    following = prbs.prbs7(len(received) + 8)[-8:]
    assert dout == sum(int(bit) << j for j, bit in enumerate(following))
    assert found.lib.mekar_model_time_s() == pytest.approx(41 * 8 * mc.UI, rel=1e-12)
    assert found.lib.mekar_model_sample_s() == pytest.approx(mc.PEAK * mc.STEP, rel=1e-12)


def test_unrolled_selection_follows_the_other_phase(lib, lane, tmp_path):
    # even +h1 slicer never fires and even -h1 slicer always does, so an even decision is
    # the inverse of the odd decision before it
    found = lane(mc.write(tmp_path / "p.txt", mc.parameters()))
    received, _ = found.bits(20, thresholds=[127, -128, 0, 0, 0, 0])
    sent = prbs.prbs7(len(received))
    odd = np.arange(1, len(received), 2)
    even = np.arange(2, len(received), 2)
    assert np.array_equal(received[odd], sent[odd])
    assert np.array_equal(received[even], 1 - received[even - 1])


# thresholds, offsets and noise

def test_dac_settles_with_tau(lib, lane, tmp_path):
    tau = 20e-9
    params = mc.write(tmp_path / "p.txt", mc.parameters(dac_tau_s=tau))
    word_s = 8 * mc.UI
    code = 50
    for fraction in (0.3, 0.6, 0.9):
        found = lane(params)
        found.lib.mekar_model_set_offset(2, fraction * code * 2e-3)
        assert found.word(cal_short=1, thresholds=[0] * 6)[1] & 1 == 1

        # the code changes half a UI before the word's first sample; eout0 is taken at bit 6
        flips = None
        for word in range(1, 40):
            _, eout = found.word(thresholds=[0, 0, code, 0, 0, 0])
            if eout & 1 == 0:
                flips = word
                break
        crossing = -tau * math.log(1 - fraction)
        settle = [(w - 1) * word_s + 6.5 * mc.UI for w in range(1, 40)]
        expected = next(w for w, elapsed in zip(range(1, 40), settle) if elapsed > crossing)
        assert flips == expected
        found.close()


def test_offsets_and_calibration_short(lib, lane, tmp_path):
    found = lane(mc.write(tmp_path / "p.txt", mc.parameters()))
    found.word()

    # mismatch is drawn, repeatable, and cleared by seed 0
    found.lib.mekar_model_mismatch(7)
    first = [found.lib.mekar_model_offset(s) for s in range(6)]
    found.lib.mekar_model_mismatch(7)
    assert [found.lib.mekar_model_offset(s) for s in range(6)] == first
    assert len(set(first)) == 6
    found.lib.mekar_model_mismatch(0)
    assert [found.lib.mekar_model_offset(s) for s in range(6)] == [0.0] * 6

    # the FFE's share follows the small-signal weights of the applied taps
    found.lib.mekar_model_mismatch(7)
    for s in range(6):
        found.lib.mekar_model_set_offset(s, 0.0)
    full = found.lib.mekar_model_offset(0)
    assert full != 0
    found.word(taps=(0, 32, 0))
    assert found.lib.mekar_model_offset(3) == pytest.approx(full * 32 / 63, rel=1e-12)
    found.word(taps=(0, 0, 0))
    assert found.lib.mekar_model_offset(5) == 0.0

    # with the short, only the offsets reach the slicers: ee at +5 mV against 4 mV and 6 mV
    found.lib.mekar_model_mismatch(0)
    found.lib.mekar_model_set_offset(2, 5e-3)
    assert found.lib.mekar_model_offset(2) == pytest.approx(5e-3)
    ones = [found.word(taps=(0, 63, 0), cal_short=1, thresholds=[0, 0, 2, 0, 0, 0])[1] & 1 for _ in range(20)]
    zeros = [found.word(cal_short=1, thresholds=[0, 0, 3, 0, 0, 0])[1] & 1 for _ in range(20)]
    assert ones == [1] * 20 and zeros == [0] * 20


def test_noise_sigma_follows_the_gram_and_weights(lib, lane, tmp_path):
    # 4 mV rms on the main tap at full code for 1 mV at the pads
    gram = np.diag([0.0, 16e-6, 0.0]).ravel()
    items = mc.parameters(**{f"noise_gram_{s}": gram for s in range(16)})
    params = mc.write(tmp_path / "p.txt", items)
    for taps, sigma in (((0, 63, 0), 4e-3), ((0, 32, 0), 4e-3 * 32 / 63)):
        found = lane(params, noise_seed=11)
        words = 3000
        ones = sum(found.word(taps=taps, cal_short=1, thresholds=[0, 0, 2, 0, 0, 0])[1] & 1 for _ in range(words))
        expected = q(4e-3 / sigma)
        assert ones / words == pytest.approx(expected, abs=4 * math.sqrt(expected * (1 - expected) / words) + 1e-3)
        found.close()

    # seed 0 is silent
    found = lane(params, noise_seed=0)
    assert sum(found.word(cal_short=1, thresholds=[0, 0, 0, 0, 0, 0])[1] & 1 for _ in range(200)) == 0


# timing margin

def margin_no_jitter(amplitude, sigma, ber=1e-12):
    x = solve(lambda x: -(0.5 * q(x) + 0.5 * q(amplitude / sigma) - ber), 0, 40)
    return 1 - x * sigma / amplitude


def test_margin_of_a_clean_cursor_with_noise(lib, tmp_path):
    # 5 mV rms at the summing node from 1 mV at the pads
    gram = np.diag([0.0, 25e-6, 0.0]).ravel()
    items = mc.parameters(**{f"noise_gram_{s}": gram for s in range(16)})
    params = mc.write(tmp_path / "p.txt", items)
    found = mc.evaluate(params, *CODES, "--h1", 0, "--jitter-ps", 0)
    assert found["noise_mv"] == pytest.approx(5.0, rel=1e-9)
    assert found["margin_ui"] == pytest.approx(margin_no_jitter(0.1, 5e-3), abs=1e-3)

    # four times the noise power closes it further, by the analytic amount
    wider = mc.evaluate(params, *CODES, "--h1", 0, "--jitter-ps", 0, "--noise-mv", 2)
    assert wider["margin_ui"] == pytest.approx(margin_no_jitter(0.1, 10e-3), abs=1e-3)
    assert wider["margin_ui"] < found["margin_ui"] - 0.3


def test_margin_with_jitter(lib, tmp_path):
    params = mc.write(tmp_path / "p.txt", mc.parameters())
    found = mc.evaluate(params, *CODES, "--h1", 0, "--sigma-mv", 5)
    assert found["noise_mv"] == pytest.approx(0.5, rel=1e-9)

    # BER(phase) = E_j[ Q(A/s)/2 + Q(A(1 - 2|phase + j|)/s)/2 ], j Gaussian of 8 ps
    jitter = 8e-12 / mc.UI
    j = np.linspace(-9 * jitter, 9 * jitter, 4001)
    weight = np.exp(-0.5 * (j / jitter) ** 2)
    weight /= weight.sum()
    erfc = np.vectorize(math.erfc)

    def ber(phase, sigma):
        inner = 0.1 * (1 - 2 * np.abs(phase + j)) / sigma
        return np.dot(weight, 0.25 * erfc(inner / math.sqrt(2)) + 0.5 * q(0.1 / sigma))

    for name, sigma in (("margin_ui", 0.5e-3), ("margin_sim_ui", 5e-3)):
        side = solve(lambda phase: ber(phase, sigma) - 1e-12, 0, 0.5)
        assert found[name] == pytest.approx(2 * side, abs=2e-3), name
    assert found["margin_sim_ui"] < found["margin_ui"] - 0.15


def test_margin_takes_the_worse_side(lib, tmp_path):
    # falls twice as fast as it rises: the right side sees the next bit and the faster fall
    amplitude, sigma = 0.1, 10e-3
    slow_fast = mc.triangle(amplitude, rise=mc.UI, fall=0.5 * mc.UI)
    fast_slow = mc.triangle(amplitude, rise=0.5 * mc.UI, fall=mc.UI)
    right = solve(lambda p: math.log(0.5 * q(amplitude * (1 - p) / sigma) + 0.5 * q(amplitude * (1 - 3 * p) / sigma))
                  - math.log(1e-12), 0, 1 / 3)
    left = solve(lambda p: math.log(q(amplitude * (1 - p) / sigma)) - math.log(1e-12), 0, 0.5)
    assert left > 2 * right

    figures = []
    for name, pulse in (("slow_fast", slow_fast), ("fast_slow", fast_slow)):
        params = mc.write(tmp_path / f"{name}.txt", mc.parameters(main=pulse))
        figures.append(mc.evaluate(params, *CODES, "--h1", 0, "--jitter-ps", 0, "--sigma-mv", 10)) 
    first, second = figures
    assert first["margin_sim_right_ui"] == pytest.approx(right, abs=1e-3)
    assert first["margin_sim_left_ui"] == pytest.approx(left, abs=1e-3)
    assert second["margin_sim_left_ui"] == pytest.approx(right, abs=1e-3)
    assert second["margin_sim_right_ui"] == pytest.approx(left, abs=1e-3)
    for found in figures:
        assert found["margin_sim_ui"] == pytest.approx(2 * right, abs=2e-3)


def test_dead_band_of_a_late_slicer_closes_the_margin(lib, tmp_path):
    # 20 mV resolves in 300 ps with tau 25 ps and the latch allows 300 ps, so the dead band is 20 mV;
    # an allowance 25 ps longer shrinks it by e
    gram = np.diag([0.0, 25e-6, 0.0]).ravel()
    base = mc.parameters(**{f"noise_gram_{s}": gram for s in range(16)})
    wide = mc.write(tmp_path / "wide.txt", dict(base, resolve_s=300e-12, latch_allow_s=300e-12))
    narrow = mc.write(tmp_path / "narrow.txt", dict(base, resolve_s=300e-12, latch_allow_s=325e-12))
    sigma = 5e-3
    for params, band in ((wide, 0.02), (narrow, 0.02 / math.e)):
        found = mc.evaluate(params, *CODES, "--h1", 0, "--jitter-ps", 0)
        assert found["dead_band_mv"] == pytest.approx(band * 1e3, rel=1e-9)

        # Half the patterns have the bit two before at -1, and their late decisions are wrong: their level
        # loses the band. x is the level of the worse neighbouring pattern over sigma.
        def ber(x):
            held = 0.5 * q(x) + 0.5 * q(0.1 / sigma)
            wrong = 0.5 * q(x - band / sigma) + 0.5 * q((0.1 - band) / sigma)
            return 0.5 * held + 0.5 * wrong

        x = solve(lambda x: -(ber(x) - 1e-12), 0, 40)
        assert found["margin_ui"] == pytest.approx(1 - x * sigma / 0.1, abs=1e-3)
        assert found["inner_eye_mv"] == pytest.approx(200.0, abs=1e-6)
    clean = mc.evaluate(mc.write(tmp_path / "clean.txt", base), *CODES, "--h1", 0, "--jitter-ps", 0)
    assert clean["margin_ui"] == pytest.approx(margin_no_jitter(0.1, 5e-3), abs=1e-3)


def test_a_late_slicer_passes_on_its_old_decision(lib, lane, tmp_path):
    # The even error slicer sits at +90 mV on a +-100 mV swing, so a 1 is 10 mV over it. Outside a dead
    # band it reports every 1; inside a 20 mV band it reports what it held, its decision two bits before.
    late = dict(resolve_s=300e-12, latch_allow_s=300e-12)
    for items, band in ((mc.parameters(), False), (mc.parameters(**late), True)):
        found = lane(mc.write(tmp_path / f"p{int(band)}.txt", items))
        received, errors = found.bits(40, thresholds=[0, 0, 45, 0, 0, 0])
        sent = prbs.prbs7(len(received))
        assert np.array_equal(received, sent)
        words = sent.reshape(-1, 8)
        expected = words[:, 6] & words[:, 4] if band else words[:, 6]
        assert [e[0] for e in errors] == expected.tolist()
        found.close()


def test_bathtub_file(lib, tmp_path):
    params = mc.write(tmp_path / "p.txt", mc.parameters())
    path = tmp_path / "tub.csv"
    found = mc.evaluate(params, *CODES, "--h1", 0, "--sigma-mv", 2, "--bathtub", path)
    table = np.genfromtxt(path, delimiter=",", names=True)
    assert table.dtype.names == ("phase_ui", "log10_ber", "log10_ber_even", "log10_ber_odd", "log10_ber_sim")
    assert table["phase_ui"][0] == pytest.approx(-0.5) and table["phase_ui"][-1] == pytest.approx(0.5)
    inside = np.abs(table["phase_ui"]) < found["margin_ui"] / 2 - 0.01
    assert np.all(table["log10_ber"][inside] < -12)
    assert np.all(table["log10_ber_sim"] >= table["log10_ber"] - 1e-9)


# best codes

def spike_lane(pre, post, first_post=0.034, moved=0.0, size=0.126):
    """Main tap of 100 mV with a pre-cursor, a first and a second post-cursor, and pre and post
    taps of one cursor each at their own place, so linear codes can cancel them exactly.
    `moved` puts that much main cursor on the post tap too."""
    cursors = {"m1": {-1: size}, "0": {-1: pre, 0: 0.100, 1: first_post, 2: post}, "p1": {2: size, 0: moved}}
    pulses = {tap: mc.cursors(values) for tap, values in cursors.items()}
    return cursors, mc.parameters(main=pulses["0"], pre=pulses["m1"], post=pulses["p1"])


def run_best(params, swing, spacing=0):
    result = subprocess.run([str(mc.EVALUATOR), str(params), "--best", str(swing), "--spacing", str(spacing)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(found) == ["tap_m1", "tap_0", "tap_p1", "spacing", "h1", "dlev"]
    return {name: int(value) for name, value in found.items()}


def brute_force(cursors, swing, lsb=2e-3):
    """The definition on a linear lane of whole-UI cursors, where the inner eye is twice the main
    cursor less every other cursor's magnitude (PRBS7 holds every pattern of four bits)."""
    codes = np.arange(-63, 64)
    offsets = sorted({k for values in cursors.values() for k in values} | {0, 1})
    table = {tap: np.array([values.get(k, 0.0) for k in offsets]) / 63 for tap, values in cursors.items()}
    pre, post, main = np.meshgrid(codes, codes, codes, indexing="ij")
    summed = (pre[..., None] * table["m1"] + main[..., None] * table["0"] + post[..., None] * table["p1"])
    main_cursor = summed[..., offsets.index(0)]

    # main code nearest the target, smaller magnitude then positive first on a tie
    distance = np.abs(main_cursor - swing * lsb)
    order = np.lexsort((main < 0, np.abs(main), distance), axis=-1)[..., 0]
    pick = np.take_along_axis
    main_code = np.where(main_cursor.max(axis=-1) < swing * lsb, 63, codes[order])
    chosen = pick(summed, (main_code + 63)[..., None, None], axis=2)[:, :, 0, :]
    h1 = np.clip(np.ceil(chosen[..., offsets.index(1)] / lsb - 0.5), 0, 127)
    residual = chosen.copy()
    residual[..., offsets.index(1)] -= h1 * lsb
    eye = 2 * (chosen[..., offsets.index(0)] - (np.abs(residual).sum(axis=-1)
                                                 - np.abs(residual[..., offsets.index(0)])))
    pre2, post2 = np.meshgrid(codes, codes, indexing="ij")
    rank = np.lexsort((post2.ravel() < 0, pre2.ravel() < 0, np.abs(pre2).ravel(), np.abs(post2).ravel(),
                       (np.abs(pre2) + np.abs(post2)).ravel(), -eye.ravel()))[0]
    i, j = np.unravel_index(rank, eye.shape)
    return {"tap_m1": int(codes[i]), "tap_0": int(main_code[i, j]), "tap_p1": int(codes[j]), "h1": int(h1[i, j])}


@pytest.mark.parametrize("pre, post, expected", [
    (0.018, 0.030, (-6, -10)),
    (0.030, 0.018, (-10, -6)),
])
def test_best_codes_cancel_known_cursors(lib, tmp_path, pre, post, expected):
    # 33 steps of 2 mV: code 42 gives 66.7 mV against 41's 65.1 mV, and at two thirds of full
    # code the pre and post taps cancel 12 and 20 mV with codes 6 and 10
    cursors, items = spike_lane(pre, post)
    params = mc.write(tmp_path / "p.txt", items)
    found = run_best(params, 33)
    assert found == {"tap_m1": expected[0], "tap_0": 42, "tap_p1": expected[1], "spacing": 0, "h1": 11, "dlev": 33}
    assert brute_force(cursors, 33) == {name: found[name] for name in ("tap_m1", "tap_0", "tap_p1", "h1")}

    # the same through the DPI-C function, and the eye it maximised
    assert lib.mekar_model_open(str(params).encode(), 0) == 0
    assert mc.best(lib, 0, 33) == (expected[0], 42, expected[1], 11)
    eye = lib.mekar_model_eye(expected[0], 42, expected[1], 0, 11)
    assert eye == pytest.approx(2 * (42 / 63 * 0.100 - abs(42 / 63 * 0.034 - 11 * 2e-3)), abs=1e-12)
    assert lib.mekar_model_eye(expected[0] + 1, 42, expected[1], 0, 11) < eye - 3e-3
    assert lib.mekar_model_eye(expected[0], 42, expected[1] - 1, 0, 11) < eye - 3e-3
    lib.mekar_model_close()


@pytest.mark.parametrize("pre, post", [(0.018, 0.030), (0.030, 0.018)])
def test_best_main_code_follows_the_other_taps(lib, tmp_path, pre, post):
    # The post tap carries -21 mV of main cursor at full code, which a negative c+1 adds to the
    # main tap's, so c0 must fall below 42.
    cursors, items = spike_lane(pre, post, moved=-0.021)
    params = mc.write(tmp_path / "p.txt", items)
    found = run_best(params, 33)
    expected = brute_force(cursors, 33)
    assert {name: found[name] for name in expected} == expected
    assert found["tap_0"] < 42 and found["tap_p1"] < 0
    main = (found["tap_0"] * 0.100 + found["tap_p1"] * -0.021) / 63
    assert abs(main - 0.066) <= 0.5 * 0.100 / 63 + 1e-12

    # the main code alone, without the post tap's share, would miss the target by more
    alone = (42 * 0.100 + found["tap_p1"] * -0.021) / 63
    assert abs(alone - 0.066) > abs(main - 0.066)


def test_best_main_code_out_of_reach(lib, tmp_path):
    # 254 mV against 100 mV at full code; the pre and post codes then follow full code
    cursors, items = spike_lane(0.018, 0.030)
    params = mc.write(tmp_path / "p.txt", items)
    found = run_best(params, 127)
    assert found == {"tap_m1": -9, "tap_0": 63, "tap_p1": -15, "spacing": 0, "h1": 17, "dlev": 127}
    assert brute_force(cursors, 127) == {name: found[name] for name in ("tap_m1", "tap_0", "tap_p1", "h1")}

    # a compressing main tap reaches less still
    items["sat_0"] = [0.05] * 5
    assert run_best(mc.write(tmp_path / "q.txt", items), 40)["tap_0"] == 63


def test_best_codes_ties_go_to_small_codes(lib, tmp_path):
    # pre and post taps that reach no cursor leave every pair with the same eye
    items = mc.parameters(main=mc.cursors({0: 0.100, 1: 0.010}))
    found = run_best(mc.write(tmp_path / "p.txt", items), 26)
    assert found == {"tap_m1": 0, "tap_0": 33, "tap_p1": 0, "spacing": 0, "h1": 3, "dlev": 26}


def test_best_codes_meet_their_definition_on_the_typical_file(lib, tmp_path):
    # The fit of the evaluator must agree with the search's own sums on compressing taps.
    params = mc.committed(tmp_path)
    found = run_best(params, 40, spacing=5)
    lsb = float(next(line.split()[1] for line in params.read_text().splitlines() if line.startswith("dac_lsb_v")))
    codes = ["--tap-m1", found["tap_m1"], "--tap-p1", found["tap_p1"], "--spacing", 5, "--h1", found["h1"]]
    runs = {code: subprocess.Popen([str(mc.EVALUATOR), str(params), *map(str, codes), "--tap-0", str(code)],
                                   stdout=subprocess.PIPE, text=True)
            for code in (found["tap_0"] - 1, found["tap_0"], found["tap_0"] + 1)}
    figures = {}
    for code, run in runs.items():
        out, _ = run.communicate(timeout=120)
        assert run.returncode == 0
        figures[code] = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    distance = {code: abs(value["main_mv"] - 40 * lsb * 1e3) for code, value in figures.items()}
    assert min(distance, key=distance.get) == found["tap_0"]
    assert found["h1"] == round(figures[found["tap_0"]]["h1_mv"] / (lsb * 1e3))

    assert lib.mekar_model_open(str(params).encode(), 0) == 0
    assert mc.best(lib, 5, 40) == (found["tap_m1"], found["tap_0"], found["tap_p1"], found["h1"])
    lib.mekar_model_close()


def test_margin_and_eye_agree_with_the_evaluator(lib, tmp_path):
    # codes that the logic trained on the typical file (Training logic, Results)
    params = mc.committed(tmp_path)
    codes = (-6, 34, -8, 5, 9)
    run = subprocess.Popen([str(mc.EVALUATOR), str(params), "--tap-m1", "-6", "--tap-0", "34", "--tap-p1", "-8",
                            "--spacing", "5", "--h1", "9"], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert lib.mekar_model_open(str(params).encode(), 0) == 0
    margin = lib.mekar_model_margin(*codes)
    eye = lib.mekar_model_eye(*codes)
    out, err = run.communicate(timeout=120)
    assert run.returncode == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert f"{margin:.10g}" == printed["margin_ui"]
    assert f"{eye * 1e3:.10g}" == printed["inner_eye_mv"]
    assert 0.2 < margin < 0.5 and 0.05 < eye < 0.3

    # another h1 or spacing moves the eye, so the arguments reach it
    assert lib.mekar_model_eye(-6, 34, -8, 5, 0) < eye - 10e-3
    assert lib.mekar_model_eye(-6, 34, -8, 15, 9) != eye
    lib.mekar_model_close()


@pytest.mark.parametrize("change, message", [
    ({"dac_lsb_v": "nan"}, "is not a number"),
    ({"pulse_p1_7": None}, "missing key 'pulse_p1_7'"),
])
def test_best_refuses_a_garbled_parameter_file(lib, tmp_path, change, message):
    items = mc.parameters(**{key: value for key, value in change.items() if value is not None})
    if None in change.values():
        items = mc.parameters(**change)
    params = mc.write(tmp_path / "p.txt", items)
    result = subprocess.run([str(mc.EVALUATOR), str(params), "--best", "40", "--spacing", "0"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and message in result.stderr and not result.stdout


@pytest.mark.parametrize("arguments, message", [
    (["--best", "40", "--spacing", "0"], "cannot open"),
    (["--best", "128", "--spacing", "0"], "swing = 128 is outside 0 to 127"),
    (["--best", "40"], "--best needs --spacing"),
    (["--best", "4x", "--spacing", "0"], "'4x' is not a whole number"),
    (["--best", "40", "--spacing", "0", "--tap-0", "30"], "takes no --tap-0"),
])
def test_best_refuses_a_missing_file_or_bad_arguments(lib, tmp_path, arguments, message):
    params = tmp_path / "p.txt"
    if message != "cannot open":
        mc.write(params, mc.parameters())
    result = subprocess.run([str(mc.EVALUATOR), str(params), *arguments], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0 and message in result.stderr and not result.stdout


# refused inputs

@pytest.mark.parametrize("change, message", [
    ({"dac_tau_s": None}, "missing key 'dac_tau_s'"),
    ({"pulse_p1_7": None}, "missing key 'pulse_p1_7'"),
    ({"sat_sec2": None}, "missing key 'sat_sec2'"),
    ({"tap_gain_m1": None}, "missing key 'tap_gain_m1'"),
    ({"latch_allow_s": None}, "missing key 'latch_allow_s'"),
    ({"amp_gain": None}, "missing key 'amp_gain'"),
    ({"amp_dac_lsb_v": None}, "missing key 'amp_dac_lsb_v'"),
    ({"amp_offset_sigma_v": None}, "missing key 'amp_offset_sigma_v'"),
])
def test_missing_key_is_named(lib, tmp_path, capfd, change, message):
    params = mc.write(tmp_path / "p.txt", mc.parameters(**change))
    assert lib.mekar_model_open(str(params).encode(), 0) != 0
    assert message in capfd.readouterr().err
    result = mc.evaluate(params, *CODES, "--h1", 0, check=False)
    assert result.returncode != 0 and message in result.stderr


def line_of(path, key):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.split()[:1] == [key]:
            return number
    raise AssertionError(f"{key} not in {path}")


@pytest.mark.parametrize("key, value, message", [
    ("ui_s", "5OOe-12", "is not a number"),
    ("dac_lsb_v", "nan", "is not a number"),
    ("weight_0", "0.1 0.2 0.3 1", "has 4 values, but tap_codes has 5"),
    ("pulse_0_3", "0.1 0.2", "has 2 values, but pulse_m1_0 has"),
    ("noise_gram_2", "1 0 0 0 1 0 0 0", "takes 9 values, found 8"),
    ("noise_gram_5", "1e-6 2e-6 0 2e-6 1e-6 0 0 0 1e-6", "not a positive semidefinite"),
    ("tap_codes", "1 8 16 32 60", "the last of tap_codes must be 63"),
    ("channel", "nokit", "channel must be 16db or 19db"),
    ("sat_m1", "1 1 0 1 1", "sat_m1 must be positive"),
    ("sat_buf", "0", "sat_buf must be positive"),
    ("tap_gain_p1", "-1.8", "tap_gain_p1 must be positive"),
    ("resolve_tau_s", "0", "resolve_tau_s must be positive"),
    ("resolve_s", "late", "is not a number"),
    ("amp_gain", "2.5x", "is not a number"),
    ("amp_dac_lsb_v", "1.6e-3 1.6e-3", "takes 1 value, found 2"),
    ("amp_offset_sigma_v", "inf", "is not a number"),
    ("amp_gain", "0.5", "amp_gain must be from 1 to 10, not 0.5"),
    ("amp_gain", "25", "amp_gain must be from 1 to 10, not 25"),
    ("amp_dac_lsb_v", "0", "amp_dac_lsb_v must be above 0 and at most 0.01, not 0"),
    ("amp_dac_lsb_v", "-1.6e-3", "amp_dac_lsb_v must be above 0 and at most 0.01, not -1.6e-3"),
    ("amp_dac_lsb_v", "0.016", "amp_dac_lsb_v must be above 0 and at most 0.01, not 0.016"),
    ("amp_offset_sigma_v", "-4e-3", "amp_offset_sigma_v must be from 0 to 0.05, not -4e-3"),
    ("amp_offset_sigma_v", "0.4", "amp_offset_sigma_v must be from 0 to 0.05, not 0.4"),
])
def test_garbled_item_names_its_line(lib, tmp_path, capfd, key, value, message):
    path = mc.write(tmp_path / "p.txt", mc.parameters())
    lines = path.read_text().splitlines()
    number = line_of(path, key)
    lines[number - 1] = f"{key} {value}"
    path.write_text("\n".join(lines) + "\n")
    assert lib.mekar_model_open(str(path).encode(), 0) != 0
    err = capfd.readouterr().err
    assert f"{path}:{number}:" in err and message in err


def test_unknown_and_repeated_keys(lib, tmp_path, capfd):
    path = mc.write(tmp_path / "p.txt", mc.parameters())
    path.write_text(path.read_text() + "pulse_0_16 1 2 3\n")
    assert lib.mekar_model_open(str(path).encode(), 0) != 0
    assert "unknown key 'pulse_0_16'" in capfd.readouterr().err

    path = mc.write(tmp_path / "q.txt", mc.parameters())
    path.write_text(path.read_text() + "ui_s 5e-10\n")
    assert lib.mekar_model_open(str(path).encode(), 0) != 0
    assert "ui_s given again" in capfd.readouterr().err


def test_missing_or_empty_file(lib, tmp_path, capfd):
    assert lib.mekar_model_open(str(tmp_path / "none.txt").encode(), 0) != 0
    assert "cannot open" in capfd.readouterr().err
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    result = mc.evaluate(empty, *CODES, "--h1", 0, check=False)
    assert result.returncode != 0 and "no parameters" in result.stderr


def test_pulse_without_peak_is_refused(lib, tmp_path, capfd):
    items = mc.parameters()
    items["pulse_0_9"] = -mc.triangle(0.1)
    params = mc.write(tmp_path / "p.txt", items)
    assert lib.mekar_model_open(str(params).encode(), 0) != 0
    assert "pulse_0_9 has no positive peak" in capfd.readouterr().err


def test_evaluator_codes_file(lib, tmp_path):
    params = mc.write(tmp_path / "p.txt", mc.parameters())
    codes = tmp_path / "codes.txt"
    codes.write_text("tap_m1 = 0\ntap_0 = 63\ntap_p1 = 0\nspacing = 0\nh1 = 0\ndlev = 47\n")
    found = mc.evaluate(params, "--codes", codes, "--jitter-ps", 0)
    assert found["inner_eye_mv"] == pytest.approx(200.0, abs=1e-6)
    assert found["dlev_mv"] == pytest.approx(94.0)

    codes.write_text("tap_m1 = 0\ntap_0 = 6x\n")
    result = mc.evaluate(params, "--codes", codes, check=False)
    assert result.returncode != 0 and f"{codes}:2: tap_0" in result.stderr
    codes.write_text("tap_m1 = 0\ntap_0 = 63\ntap_p1 = 0\nspacing = 0\n")
    result = mc.evaluate(params, "--codes", codes, check=False)
    assert result.returncode != 0 and "no h1 code given" in result.stderr
    result = mc.evaluate(params, *CODES[:3], 64, *CODES[4:], "--h1", 0, check=False)
    assert result.returncode != 0 and "tap_0 = 64 is outside -63 to 63" in result.stderr


@pytest.mark.parametrize("call, message", [
    ("lib.mekar_model_word(0, 64, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, byref(d), byref(e))", "tap_0 = 64"),
    ("lib.mekar_model_word(0, 63, 0, 16, 0, 0, 0, 0, 0, 0, 0, 0, 0, byref(d), byref(e))", "spacing = 16"),
    ("lib.mekar_model_word(0, 63, 0, 0, 0, 0, 0, -129, 0, 0, 0, 0, 0, byref(d), byref(e))", "thr_ee = -129"),
    ("lib.mekar_model_word(0, 63, 0, 0, 0, 0, 0, 0, 0, 0, 0, 32, 0, byref(d), byref(e))", "amp_e = 32"),
    ("lib.mekar_model_word(0, 63, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, -32, byref(d), byref(e))", "amp_o = -32"),
    ("lib.mekar_model_set_offset(6, 0.0)", "slicer = 6"),
    ("lib.mekar_model_set_amp_offset(2, 0.0)", "phase = 2"),
    ("lib.mekar_model_set_amp_offset(-1, 0.0)", "phase = -1"),
    ("lib.mekar_model_set_amp_offset(0, float('nan'))", "phase 0 is not finite"),
    ("lib.mekar_model_amp_offset(2)", "phase = 2"),
    ("lib.mekar_model_best(16, 40, byref(d), byref(e), byref(d), byref(e))", "spacing = 16"),
    ("lib.mekar_model_best(0, 128, byref(d), byref(e), byref(d), byref(e))", "swing = 128"),
    ("lib.mekar_model_best(0, -1, byref(d), byref(e), byref(d), byref(e))", "swing = -1"),
    ("lib.mekar_model_best(0, 40, byref(d), byref(e), byref(d), None)", "null output pointer"),
    ("lib.mekar_model_margin(0, 64, 0, 0, 0)", "tap_0 = 64"),
    ("lib.mekar_model_margin(0, 63, 0, 0, -1)", "h1 = -1"),
    ("lib.mekar_model_eye(-64, 63, 0, 0, 0)", "tap_m1 = -64"),
    ("lib.mekar_model_eye(0, 63, 0, 0, 128)", "h1 = 128"),
    ("lib.mekar_model_eye(0, 63, 0, 16, 0)", "spacing = 16"),
])
def test_bad_code_from_the_logic_stops_the_run(lib, tmp_path, call, message):
    params = mc.write(tmp_path / "p.txt", mc.parameters())
    script = "\n".join([
        "import sys", f"sys.path.insert(0, {str(mc.ROOT / 'tests')!r})",
        "from ctypes import byref, c_int", "import modelcase",
        "lib = modelcase.library()", f"assert lib.mekar_model_open({str(params)!r}.encode(), 0) == 0",
        "d, e = c_int(), c_int()", call, "print('returned')"])
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=60)
    assert result.returncode == 3 and "returned" not in result.stdout
    assert "mekar_model: error:" in result.stderr and message in result.stderr


def test_mismatch_spread_matches_the_sigmas(lib, lane, tmp_path):
    found = lane(mc.write(tmp_path / "p.txt", mc.parameters(slicer_offset_sigma_v=3e-3, ffe_offset_sigma_v=10e-3)))
    found.word()
    own, ffe = [], []
    for seed in range(1, 401):
        found.lib.mekar_model_mismatch(seed)
        totals = [found.lib.mekar_model_offset(s) for s in range(6)]
        found.lib.mekar_model_set_offset(0, 0.0)
        shared = found.lib.mekar_model_offset(0)
        ffe.append(shared)
        own += [total - shared for total in totals]
    assert np.std(own) == pytest.approx(3e-3, rel=0.08)
    assert np.std(ffe) == pytest.approx(10e-3, rel=0.15)


# amplifiers

def test_amplifier_offset_and_dac_reach_the_slicers_times_the_gain(lib, lane, tmp_path):
    found = lane(mc.write(tmp_path / "p.txt", mc.parameters(amp_gain=2.5, amp_dac_lsb_v=1.6e-3)))
    found.word()
    found.lib.mekar_model_set_amp_offset(0, 4e-3)
    found.lib.mekar_model_set_amp_offset(1, -4e-3)
    assert found.lib.mekar_model_amp_offset(0) == pytest.approx(4e-3)
    assert found.lib.mekar_model_amp_offset(1) == pytest.approx(-4e-3)

    # 2.5 x (offset - code x 1.6 mV) at every slicer of the phase, each phase on its own code
    for amp, even, odd in (((0, 0), 10e-3, -10e-3), ((2, 0), 2e-3, -10e-3), ((-2, 1), 18e-3, -14e-3)):
        found.word(amp=amp)
        offsets = [found.lib.mekar_model_offset(s) for s in range(6)]
        assert offsets == pytest.approx([even] * 3 + [odd] * 3, abs=1e-12)

    # the slicers decide on it: ee at 10 mV against 8 mV, then 6 mV; oe at -6 mV against -4 mV, then -8 mV
    def errors(amp, ee, oe):
        return {found.word(cal_short=1, amp=amp, thresholds=[0, 0, ee, 0, 0, oe])[1] for _ in range(10)}

    assert errors((0, -1), 4, -2) == {0b01}
    assert errors((1, -1), 4, -4) == {0b10}


def test_ffe_offset_reaches_the_slicers_times_the_gain(lib, lane, tmp_path):
    offsets = {}
    for gain in (1.0, 2.5):
        items = mc.parameters(amp_gain=gain, slicer_offset_sigma_v=0.0, ffe_offset_sigma_v=10e-3)
        found = lane(mc.write(tmp_path / f"p{gain}.txt", items))
        found.word()
        found.lib.mekar_model_mismatch(7)
        offsets[gain] = [found.lib.mekar_model_offset(s) for s in range(6)]
        assert found.lib.mekar_model_amp_offset(1) * gain == pytest.approx(offsets[gain][3], rel=1e-12)
    assert offsets[1.0][0] != 0
    assert offsets[2.5] == pytest.approx([2.5 * value for value in offsets[1.0]], rel=1e-12)


def test_amplifier_offsets_are_drawn_per_phase(lib, lane, tmp_path):
    items = mc.parameters(amp_gain=2.5, amp_offset_sigma_v=4e-3, slicer_offset_sigma_v=0.0, ffe_offset_sigma_v=0.0)
    found = lane(mc.write(tmp_path / "p.txt", items))
    found.word()
    even, odd = [], []
    for seed in range(1, 401):
        found.lib.mekar_model_mismatch(seed)
        totals = [found.lib.mekar_model_offset(s) for s in range(6)]
        assert totals[0] == totals[1] == totals[2] and totals[3] == totals[4] == totals[5]
        assert found.lib.mekar_model_amp_offset(0) * 2.5 == pytest.approx(totals[0], rel=1e-12)
        even.append(totals[0])
        odd.append(totals[3])

    # 4 mV at the amplifier's input is 10 mV at the slicers, and the phases draw apart
    assert np.std(even) == pytest.approx(10e-3, rel=0.1)
    assert np.std(odd) == pytest.approx(10e-3, rel=0.1)
    assert abs(np.corrcoef(even, odd)[0, 1]) < 0.15
    found.lib.mekar_model_mismatch(0)
    assert [found.lib.mekar_model_offset(s) for s in range(6)] == [0.0] * 6
