import json

import numpy as np
import pytest

from mekar import codes, lane, prbs


# code words

def test_bits_two_complement():
    assert lane.bits(5, 8) == [1, 0, 1, 0, 0, 0, 0, 0]
    assert lane.bits(-1, 8) == [1] * 8
    assert lane.bits(-128, 8) == [0] * 7 + [1]
    with pytest.raises(lane.LaneError):
        lane.bits(128, 8)


def test_tap_bits_sign_and_magnitude():
    assert lane.tap_bits(63) == [1] * 6 + [0]
    assert lane.tap_bits(-20) == [0, 0, 1, 0, 1, 0, 1]
    with pytest.raises(lane.LaneError):
        lane.tap_bits(64)


def test_thresholds_follow_h1_and_level():
    found = lane.thresholds({"h1": 15, "dlev": 40, "trim": {"ehn": -3}})
    assert found["ehp"] == 15 and found["ohp"] == 15
    assert found["ehn"] == -18 and found["ohn"] == -15
    assert found["ee"] == 55
    assert lane.thresholds({"h1": 100, "dlev": 100})["ee"] == 127


def test_codes_file_missing_and_incomplete(tmp_path):
    with pytest.raises(lane.LaneError, match="no codes file"):
        lane.load_codes("typical", tmp_path / "none.json")
    path = tmp_path / "codes.json"
    path.write_text(json.dumps({"typical": {"tap_0": 63}}))
    with pytest.raises(lane.LaneError, match="lack"):
        lane.load_codes("typical", path)
    with pytest.raises(lane.LaneError, match="no codes for corner"):
        lane.load_codes("slow", path)


# stimulus

def test_tx_wave_starts_at_zero_and_swings_800mv():
    points = lane.tx_wave([1, 1, 0], start=1e-9)
    assert points[0] == (0.0, 0.0) and points[1] == (1e-9, 0.0)
    levels = [value for _, value in points]
    assert max(levels) == pytest.approx(0.4) and min(levels) == pytest.approx(-0.4)
    # the 1 -> 0 edge starts at the third bit and lasts one ramp
    assert (1e-9 + 2 * lane.UI + lane.TX_RAMP, -0.4) in points


def test_pwl_legs_are_opposite():
    points = [(0.0, 0.0), (1e-9, 0.4)]
    positive = lane.pwl(points, 0.6, 2)
    negative = lane.pwl(points, 0.6, -2)
    assert "1.000000" in positive and "0.200000" in negative


# waveforms

def test_read_columns_rejects_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n" + "\n".join(f"{k}e-12 {k}" for k in range(20)) + "\n1e-9 x\n")
    with pytest.raises(lane.LaneError, match="garbled"):
        lane.read_columns(path)
    with pytest.raises(lane.LaneError, match="no waveform"):
        lane.read_columns(tmp_path / "missing.txt")


def word_waves(words, vdd=1.2):
    """clk_word rising at 2 ns + 4 ns n, dout changing on its falling edges."""
    t = np.arange(0, 4e-9 * (len(words) + 2), 10e-12)
    waves = {"time": t, "v(clk_word)": vdd * ((t % 4e-9) >= 2e-9) * (t > 2e-9)}
    for index in range(8):
        level = np.zeros_like(t)
        for number, word in enumerate(words):
            level[t >= 4e-9 * number] = vdd * word[index]
        waves[f"v(dout{index})"] = level
    return waves


def test_decode_words_in_order():
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0]]
    stream, edges = lane.decode_words(word_waves(words), 1.2, 0.0)
    assert stream[:16] == words[0] + words[1]
    assert edges[0] == pytest.approx(2e-9, abs=20e-12)


def test_decode_words_rejects_mid_level():
    waves = word_waves([[1] * 8, [0] * 8])
    waves["v(dout3)"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(lane.LaneError, match="not a logic level"):
        lane.decode_words(waves, 1.2, 0.0)


def test_decode_words_needs_a_running_divider():
    waves = word_waves([[1] * 8])
    waves["v(clk_word)"] = np.zeros_like(waves["time"])
    with pytest.raises(lane.LaneError, match="divider"):
        lane.decode_words(waves, 1.2, 0.0)


# cursor fit

def synthetic(cursors, sequence, delay, start=1e-9):
    """Sum of shifted, linearly ramped pulses: an NRZ through a known FIR, sampled finely."""
    symbols = 2.0 * np.asarray(sequence) - 1
    t = np.arange(start - 1e-9, start + (len(sequence) + 8) * lane.UI, 5e-12)
    v = np.zeros_like(t)
    for k, symbol in enumerate(symbols):
        for j, value in enumerate(cursors):
            centre = start + (k + j) * lane.UI + delay
            v += symbol * value * np.clip(1 - np.abs(t - centre) / lane.UI, 0, None)
    return t, v


def test_fit_cursors_recovers_a_known_pulse():
    sequence = prbs.prbs7(160)
    cursors = [0.0, 0.01, 0.1, 0.03, -0.01]
    t, v = synthetic(cursors, sequence, delay=0.0)
    table = codes.fit_cursors(t, v, sequence, 1e-9, first=0, phases=10, cursors=8)
    assert table[0, :5] == pytest.approx(cursors, abs=1e-6)
    main = int(np.argmax(table[0]))
    assert main == 2 and table[0, main + 1] > 0


def test_fit_cursors_needs_enough_samples():
    sequence = prbs.prbs7(20)
    t, v = synthetic([0.1], sequence, 0.0)
    with pytest.raises(codes.CodesError):
        codes.fit_cursors(t, v, sequence, 1e-9, cursors=12)


def test_fit_cursors_with_a_latency_window():
    sequence = prbs.prbs7(200)
    cursors = [0.0] * 20 + [0.02, 0.12, 0.04, 0.01]
    t, v = synthetic(cursors, sequence, delay=0.0)
    assert codes.latency(t, v, sequence, 1e-9, longest=40) == 21
    table = codes.fit_cursors(t, v, sequence, 1e-9, first=19, phases=4, cursors=8)
    assert table[0, :5] == pytest.approx([0.0, 0.02, 0.12, 0.04, 0.01], abs=1e-6)


def test_latency_needs_a_long_record():
    sequence = prbs.prbs7(60)
    t, v = synthetic([0.1], sequence, 0.0)
    with pytest.raises(codes.CodesError):
        codes.latency(t, v, sequence, 1e-9, longest=40)


def test_peak_distortion_ignores_h1_only():
    row = np.array([0.01, 0.1, 0.04, -0.02])
    assert codes.peak_distortion(row, 1) == pytest.approx(2 * (0.1 - 0.03))
    swapped = np.array([0.04, 0.1, 0.01, -0.02])
    assert codes.peak_distortion(swapped, 1) == pytest.approx(2 * (0.1 - 0.06))


def test_choose_weights_cancels_the_second_post_cursor():
    main = np.zeros((1, 6))
    main[0, 1:5] = [0.0, 0.1, 0.03, 0.02]
    pre = np.zeros((1, 6))
    pre[0, 0:4] = [0.0, 0.1, 0.03, 0.02]
    post = np.zeros((1, 6))
    post[0, 2:6] = [0.0, 0.1, 0.03, 0.02]
    eye, pre_weight, post_weight, phase, centre = codes.choose_weights([pre, main, post])
    assert centre == 2 and pre_weight == 0
    assert post_weight < 0


# clock latency

def test_flip_point_between_last_one_and_first_zero():
    decisions = [(30e-12, 0), (10e-12, 1), (20e-12, 1), (40e-12, 0)]
    assert lane.flip_point(decisions) == pytest.approx(25e-12)


def test_flip_point_rejects_reversed_and_broken_runs():
    with pytest.raises(lane.LaneError):
        lane.flip_point([(10e-12, 0), (20e-12, 1)])
    with pytest.raises(lane.LaneError, match="monotonic"):
        lane.flip_point([(10e-12, 1), (20e-12, 0), (30e-12, 1), (40e-12, 0)])
    with pytest.raises(lane.LaneError):
        lane.flip_point([])


def test_step_pulses_rise_at_the_offset_and_fall_before_the_next_cycle():
    wave = lane.step_pulses([100e-12] * len(lane.LATENCY_CYCLES), 0.0, 1)
    values = [float(token) for token in wave[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    first = min(lane.LATENCY_CYCLES) * lane.CLOCK_PERIOD
    assert times[1] == pytest.approx(first + 100e-12)
    assert levels[1] == pytest.approx(0.84) and levels[2] == pytest.approx(0.86)
    assert times[3] < first + lane.CLOCK_PERIOD
    negative = lane.step_pulses([100e-12] * len(lane.LATENCY_CYCLES), 0.0, -1)
    assert "0.8400" in negative and negative.index("0.8600") < negative.index("0.8400")


def test_step_pulses_reject_an_offset_past_the_cycle():
    with pytest.raises(lane.LaneError):
        lane.step_pulses([800e-12] * len(lane.LATENCY_CYCLES), 0.0, 1)


def test_sent_index_picks_the_period_from_the_capture_time():
    centre = 14e-9
    edge = lane.DATA_START + centre + (150 + 12) * lane.UI
    assert lane.sent_index(23, edge, centre) == 150
    assert lane.sent_index(23, edge - 127 * lane.UI, centre) == 23
    assert lane.sent_index(24, edge, centre) == 151


def write_run(folder, errors=0, even=1, bits=152):
    folder.mkdir()
    (folder / "figures.json").write_text(json.dumps(
        {"reset_ns": 8.7, "errors": errors, "bits": bits, "dout0_even": even}))
    return str(folder)


def test_lane_compare_needs_both_runs_clean_and_in_order(tmp_path, capsys):
    from mekar import lane_compare
    first = write_run(tmp_path / "a")
    assert lane_compare.main([first, write_run(tmp_path / "b")]) == 0
    assert "same_bits = 1" in capsys.readouterr().out
    assert lane_compare.main([first, write_run(tmp_path / "c", even=0)]) == 1
    assert lane_compare.main([write_run(tmp_path / "d", errors=2), first]) == 1
    assert lane_compare.main([first, write_run(tmp_path / "e", bits=100)]) == 1
    assert lane_compare.main([first, str(tmp_path / "missing")]) == 1


def test_op_hints_pick_a_latch_state_and_add_shunts():
    lines = lane.op_hints([("xslice.", "ehp"), ("", "odd1")], 1.14)
    assert "v(xslice.q_ehp)=0" in lines[0] and "v(xslice.qb_ehp)=1.14" in lines[0]
    assert "v(q_odd1)=0" in lines[0]
    assert lines[1] == ".option rshunt=1e12"


def test_clock_starts_settled_at_time_zero():
    for delay in (0.0, 10e-12, 975e-12):
        start = float(lane.clock_sources(delay)[0].split()[5])
        assert 0 <= start < lane.CLOCK_PERIOD
        assert (start + lane.CLOCK_RAMP / 2 - delay) % lane.CLOCK_PERIOD == pytest.approx(0, abs=1e-15)
