import json

import numpy as np
import pytest

from mekar import decks, lane, prbs, sampling, timing, train


# code words

def test_bits_two_complement():
    assert decks.bits(5, 8) == [1, 0, 1, 0, 0, 0, 0, 0]
    assert decks.bits(-1, 8) == [1] * 8
    assert decks.bits(-128, 8) == [0] * 7 + [1]
    with pytest.raises(decks.LaneError):
        decks.bits(128, 8)


def test_tap_bits_sign_and_magnitude():
    assert decks.tap_bits(63) == [1] * 6 + [0]
    assert decks.tap_bits(-20) == [0, 0, 1, 0, 1, 0, 1]
    with pytest.raises(decks.LaneError):
        decks.tap_bits(64)


CODES = {"tap_m1": -6, "tap_0": 63, "tap_p1": -21, "spacing": 9, "h1": 11, "dlev": 47,
         "thr": [11, -12, 58, 10, -11, 57], "amp_trim": [5, -3]}


def test_code_nets_send_the_thresholds_as_given():
    nets = dict(decks.code_nets(CODES))
    assert [nets[f"t_ehn{index}"] for index in range(8)] == decks.bits(-12, 8)
    assert [nets[f"t_oe{index}"] for index in range(8)] == decks.bits(57, 8)
    assert [nets[f"sp{index}"] for index in range(4)] == [1, 0, 0, 1]
    assert nets["cp_neg"] == 1 and nets["c0_neg"] == 0
    assert [nets[f"cp{index}"] for index in range(6)] == [1, 0, 1, 0, 1, 0]


def test_amp_bits_sign_and_magnitude():
    assert decks.amp_bits(31) == [1] * 5 + [0]
    assert decks.amp_bits(-6) == [0, 1, 1, 0, 0, 1]
    assert decks.amp_bits(0) == [0] * 6
    for code in (32, -32):
        with pytest.raises(decks.LaneError, match="outside -31..31"):
            decks.amp_bits(code)
    with pytest.raises(decks.LaneError, match="not an integer"):
        decks.amp_bits(2.0)


def test_code_nets_drive_each_amplifier_from_its_own_code():
    nets = dict(decks.code_nets(dict(CODES, amp_trim=[-6, 17])))
    assert [nets[f"amp_e{index}"] for index in range(5)] + [nets["amp_e_neg"]] == [0, 1, 1, 0, 0, 1]
    assert [nets[f"amp_o{index}"] for index in range(5)] + [nets["amp_o_neg"]] == [1, 0, 0, 0, 1, 0]


def test_amp_codes_missing_or_out_of_range_fail():
    with pytest.raises(decks.LaneError, match="amp_trim"):
        decks.check_codes({key: value for key, value in CODES.items() if key != "amp_trim"})
    for bad in ([0], [0, 0, 0], 5, "0 0"):
        with pytest.raises(decks.LaneError, match="one code for each"):
            decks.check_codes(dict(CODES, amp_trim=bad))
    with pytest.raises(decks.LaneError, match="outside"):
        decks.check_codes(dict(CODES, amp_trim=[0, 32]))
    with pytest.raises(decks.LaneError, match="outside"):
        decks.check_codes(dict(CODES, amp_trim=[-32, 0]))


def test_slice_instance_follows_the_pins_of_slice_sp():
    text = (decks.ROOT / "spice" / "slice.sp").read_text()
    header = text.split(".subckt mekar_slice", 1)[1].split("\n\n", 1)[0]
    pins = header.replace("+", " ").split()
    lines = decks.slice_instance(decks.code_nets(CODES) + [("rst", 0), ("cal", 0)])
    ports = " ".join(lines).replace("+", " ").split()[1:-1]
    assert ports[:-1] == pins[:-1] and ports[-1] == "0" and pins[-1] == "vss"
    assert ports.index("amp_e0") == ports.index("t_oe7") + 1
    assert ports.index("amp_o_neg") + 1 == ports.index("dout0")


def test_codes_missing_or_out_of_range_fail():
    with pytest.raises(decks.LaneError, match="lack"):
        decks.check_codes({key: value for key, value in CODES.items() if key != "thr"})
    with pytest.raises(decks.LaneError, match="thresholds"):
        decks.check_codes(dict(CODES, thr=[0] * 5))
    with pytest.raises(decks.LaneError):
        decks.check_codes(dict(CODES, thr=[0, 0, 128, 0, 0, 0]))
    with pytest.raises(decks.LaneError, match="spacing"):
        decks.check_codes(dict(CODES, spacing=16))
    with pytest.raises(decks.LaneError):
        decks.check_codes(dict(CODES, tap_p1=-64))


def test_trained_file_missing_incomplete_or_other_corner(tmp_path):
    with pytest.raises(train.TrainError, match="no trained codes file"):
        train.load(tmp_path / "none.json")
    path = tmp_path / "trained.json"
    path.write_text(json.dumps({"corner": "typical", "codes": CODES}))
    with pytest.raises(train.TrainError, match="lacks"):
        train.load(path)
    path.write_text(json.dumps({"corner": "typical", "codes": CODES, "sample_s": 1e-8, "lsb_v": 2e-3,
                                "latencies": {"even": 1e-10, "odd": 1.1e-10}, "figures": {}}))
    assert train.load(path, "typical")["codes"]["dlev"] == 47
    with pytest.raises(train.TrainError, match="not slow"):
        train.load(path, "slow")


# stimulus

def test_tx_wave_starts_at_zero_and_swings_800mv():
    points = decks.tx_wave([1, 1, 0], start=1e-9)
    assert points[0] == (0.0, 0.0) and points[1] == (1e-9, 0.0)
    levels = [value for _, value in points]
    assert max(levels) == pytest.approx(0.4) and min(levels) == pytest.approx(-0.4)
    # the 1 -> 0 edge starts at the third bit and lasts one ramp
    assert (1e-9 + 2 * timing.UI + timing.TX_RAMP, -0.4) in points


def test_pwl_legs_are_opposite():
    points = [(0.0, 0.0), (1e-9, 0.4)]
    positive = decks.pwl(points, 0.6, 2)
    negative = decks.pwl(points, 0.6, -2)
    assert "1.000000" in positive and "0.200000" in negative


# waveforms

def test_read_columns_rejects_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n" + "\n".join(f"{k}e-12 {k}" for k in range(20)) + "\n1e-9 x\n")
    with pytest.raises(decks.LaneError, match="garbled"):
        decks.read_columns(path)
    with pytest.raises(decks.LaneError, match="no waveform"):
        decks.read_columns(tmp_path / "missing.txt")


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
    with pytest.raises(decks.LaneError, match="not a logic level"):
        lane.decode_words(waves, 1.2, 0.0)


def test_decode_words_needs_a_running_divider():
    waves = word_waves([[1] * 8])
    waves["v(clk_word)"] = np.zeros_like(waves["time"])
    with pytest.raises(decks.LaneError, match="divider"):
        lane.decode_words(waves, 1.2, 0.0)


# sampling and cursors

def test_odd_bits_sample_later_by_the_skew():
    instants = lane.sample_instants(10e-9, 10e-9 + 4 * timing.UI, 8e-12)
    assert instants == pytest.approx([10e-9, 10.508e-9, 11e-9, 11.508e-9])
    earlier = lane.sample_instants(10e-9, 10e-9 + 2 * timing.UI, -8e-12)
    assert earlier[1] == pytest.approx(10.492e-9)


def test_lane_cursors_recover_main_and_h1():
    symbols = 2.0 * np.array(prbs.prbs7(200)) - 1
    samples = (0.09 * symbols + 0.02 * np.roll(symbols, 1) - 0.005 * np.roll(symbols, 2)
               + 0.01 * np.roll(symbols, -1))
    found = lane.lane_cursors(samples, symbols)
    assert found["main"] == pytest.approx(0.09, abs=1e-9)
    assert found["h1"] == pytest.approx(0.02, abs=1e-9)
    swapped = lane.lane_cursors(0.02 * symbols + 0.09 * np.roll(symbols, 1), symbols)
    assert swapped["main"] == pytest.approx(0.02, abs=1e-9) and swapped["h1"] == pytest.approx(0.09, abs=1e-9)


def test_lane_cursors_refuse_bad_input():
    symbols = 2.0 * np.array(prbs.prbs7(20)) - 1
    with pytest.raises(decks.LaneError, match="too few"):
        lane.lane_cursors(0.1 * symbols, symbols)
    with pytest.raises(decks.LaneError, match="symbols"):
        lane.lane_cursors(np.zeros(200), np.zeros(200))
    with pytest.raises(ValueError):
        lane.lane_cursors(np.zeros(100), np.ones(90))


def test_percent_error_against_the_transistors():
    assert lane.percent_error(90.0, 100.0, "eye") == pytest.approx(10.0)
    assert lane.percent_error(110.0, 100.0, "eye") == pytest.approx(10.0)
    assert lane.percent_error(100.0, 50.0, "eye") == pytest.approx(100.0)
    with pytest.raises(decks.LaneError, match="zero"):
        lane.percent_error(1.0, 0.0, "eye")
    with pytest.raises(decks.LaneError, match="finite"):
        lane.percent_error(float("nan"), 1.0, "eye")


# clock latency

def test_flip_point_between_last_one_and_first_zero():
    decisions = [(30e-12, 0), (10e-12, 1), (20e-12, 1), (40e-12, 0)]
    assert sampling.flip_point(decisions) == pytest.approx(25e-12)


def test_flip_point_rejects_reversed_and_broken_runs():
    with pytest.raises(decks.LaneError):
        sampling.flip_point([(10e-12, 0), (20e-12, 1)])
    with pytest.raises(decks.LaneError, match="monotonic"):
        sampling.flip_point([(10e-12, 1), (20e-12, 0), (30e-12, 1), (40e-12, 0)])
    with pytest.raises(decks.LaneError):
        sampling.flip_point([])


def test_step_pulses_rise_at_the_offset_and_fall_before_the_next_cycle():
    wave = sampling.step_pulses([100e-12] * len(sampling.LATENCY_CYCLES), 0.0, 1)
    values = [float(token) for token in wave[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    first = min(sampling.LATENCY_CYCLES) * timing.CLOCK_PERIOD
    assert times[1] == pytest.approx(first + 100e-12)
    assert levels[1] == pytest.approx(0.84) and levels[2] == pytest.approx(0.86)
    assert times[3] < first + timing.CLOCK_PERIOD
    negative = sampling.step_pulses([100e-12] * len(sampling.LATENCY_CYCLES), 0.0, -1)
    assert "0.8400" in negative and negative.index("0.8600") < negative.index("0.8400")


def test_step_pulses_reject_an_offset_past_the_cycle():
    with pytest.raises(decks.LaneError):
        sampling.step_pulses([800e-12] * len(sampling.LATENCY_CYCLES), 0.0, 1)


def test_sent_index_picks_the_period_from_the_capture_time():
    centre = 14e-9
    edge = timing.DATA_START + centre + (150 + 12) * timing.UI
    assert lane.sent_index(23, edge, centre) == 150
    assert lane.sent_index(23, edge - 127 * timing.UI, centre) == 23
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
    lines = decks.op_hints([("xslice.", "ehp"), ("", "odd1")], 1.14)
    assert "v(xslice.q_ehp)=0" in lines[0] and "v(xslice.qb_ehp)=1.14" in lines[0]
    assert "v(q_odd1)=0" in lines[0]
    assert lines[1] == ".option rshunt=1e12"


def test_clock_starts_settled_at_time_zero():
    for delay in (0.0, 10e-12, 975e-12):
        start = float(decks.clock_sources(delay)[0].split()[5])
        assert 0 <= start < timing.CLOCK_PERIOD
        assert (start + timing.CLOCK_RAMP / 2 - delay) % timing.CLOCK_PERIOD == pytest.approx(0, abs=1e-15)


# provenance and the eye record

CASES = lane.ROOT / "tests" / "cases" / "lane"


def test_cell_sources_read_the_extraction_mark():
    text = (CASES / "cells_extracted.spice").read_text()
    assert decks.cell_sources(text, ["ffe_taps", "slicer"]) == {"ffe_taps": "extracted", "slicer": "schematic"}
    text = (CASES / "cells_schematic.spice").read_text()
    assert decks.cell_sources(text, ["slicer", "ffe_taps"]) == {"slicer": "schematic", "ffe_taps": "schematic"}


def test_cell_sources_list_only_defined_cells_and_need_one():
    text = (CASES / "cells_extracted.spice").read_text()
    assert decks.cell_sources(text, ["ffe_taps", "demux"]) == {"ffe_taps": "extracted"}
    with pytest.raises(decks.LaneError, match="defines none of"):
        decks.cell_sources(text, ["demux", "clk_buf"])


def test_write_eye_resamples_each_phase_in_millivolts(tmp_path):
    t = np.linspace(0, 10e-9, 1001)
    ramp = 0.01 * t / 1e-9
    lane.write_eye(tmp_path / "eye.csv", t, {"even": ramp, "odd": -2 * ramp}, 2e-9, 4e-9)
    lines = (tmp_path / "eye.csv").read_text().splitlines()
    assert lines[0] == "time_ps,even_mv,odd_mv"
    assert len(lines) == 1 + 400
    assert lines[1] == "2000.0,20.000,-40.000"
    time, even, odd = (float(field) for field in lines[101].split(","))
    assert time == pytest.approx(2500.0) and even == pytest.approx(25.0) and odd == pytest.approx(-50.0)


def test_write_eye_refuses_a_window_outside_the_run(tmp_path):
    t = np.linspace(0, 10e-9, 101)
    inputs = {"even": t, "odd": t}
    with pytest.raises(decks.LaneError, match="outside the run"):
        lane.write_eye(tmp_path / "eye.csv", t, inputs, 9e-9, 11e-9)
    with pytest.raises(decks.LaneError, match="outside the run"):
        lane.write_eye(tmp_path / "eye.csv", t, inputs, 4e-9, 3e-9)


# slicer inputs and block currents

def slicer_waves(t, even, odd):
    return {"time": t, "v(xslice.se_p)": 0.85 + even / 2, "v(xslice.se_n)": 0.85 - even / 2,
            "v(xslice.so_p)": 0.85 + odd / 2, "v(xslice.so_n)": 0.85 - odd / 2}


def test_each_bit_is_taken_at_its_own_phase():
    t = np.linspace(0, 10e-9, 10001)
    inputs = lane.slicer_inputs(slicer_waves(t, 0.1 + 0 * t, -0.3 + t / 1e-7))
    instants = np.array([2e-9, 2.5e-9, 3e-9, 3.5e-9])
    samples = lane.phase_samples(t, inputs, instants, np.array([4, 5, 6, 7]))
    assert samples == pytest.approx([0.1, -0.3 + 0.025, 0.1, -0.3 + 0.035])

    # an odd first bit swaps which phase each sample is taken from
    samples = lane.phase_samples(t, inputs, instants, np.array([5, 6, 7, 8]))
    assert samples == pytest.approx([-0.3 + 0.02, 0.1, -0.3 + 0.03, 0.1])


def test_slicer_inputs_missing_or_samples_mismatched_fail():
    t = np.linspace(0, 10e-9, 101)
    waves = slicer_waves(t, t, t)
    del waves["v(xslice.so_n)"]
    with pytest.raises(decks.LaneError, match="so_n"):
        lane.slicer_inputs(waves)
    inputs = lane.slicer_inputs(slicer_waves(t, t, t))
    with pytest.raises(decks.LaneError, match="3 bit numbers for 2 instants"):
        lane.phase_samples(t, inputs, np.array([1e-9, 2e-9]), np.array([0, 1, 2]))


def meter_waves(t, currents, supply=None):
    waves = {"time": t}
    for block in decks.SUPPLY_METERS:
        waves[f"i(v.xslice.vi_{block})"] = np.full_like(t, currents.get(block, 0.0))
    total = sum(currents.values()) if supply is None else supply
    waves["i(vdd)"] = np.full_like(t, -total)
    return waves


def test_block_currents_in_milliamps_and_their_total():
    t = np.linspace(0, 10e-9, 101)
    currents = {"ffe": 12e-3, "amp": 3e-3, "slicer": 2e-3, "clk": 4e-3, "bias": 0.5e-3}
    found = lane.block_currents(meter_waves(t, currents), 2e-9, 8e-9)
    assert found["current_ffe_ma"] == pytest.approx(12.0)
    assert found["current_amp_ma"] == pytest.approx(3.0)
    assert found["current_demux_ma"] == pytest.approx(0.0)
    assert found["current_total_ma"] == pytest.approx(21.5)

    # a block's pulse of current counts by its share of the window
    waves = meter_waves(t, currents)
    burst = (t > 4e-9) & (t < 5e-9)
    waves["i(v.xslice.vi_clk)"] = np.where(burst, 4e-3 + 6e-3, 4e-3)
    waves["i(vdd)"] = waves["i(vdd)"] - np.where(burst, 6e-3, 0)
    found = lane.block_currents(waves, 2e-9, 8e-9)
    assert found["current_clk_ma"] == pytest.approx(4.0 + 6.0 * 0.9 / 6, rel=0.05)


def test_block_currents_fail_on_a_missing_meter_or_an_unmetered_current():
    t = np.linspace(0, 10e-9, 101)
    waves = meter_waves(t, {"ffe": 12e-3})
    del waves["i(v.xslice.vi_amp)"]
    with pytest.raises(decks.LaneError, match="vi_amp"):
        lane.block_currents(waves, 2e-9, 8e-9)
    with pytest.raises(decks.LaneError, match="meters carry"):
        lane.block_currents(meter_waves(t, {"ffe": 12e-3}, supply=13e-3), 2e-9, 8e-9)
    with pytest.raises(decks.LaneError, match="meters carry"):
        lane.block_currents(meter_waves(t, {"ffe": 12e-3}, supply=-12e-3), 2e-9, 8e-9)


def test_lane_deck_writes_both_phases_and_every_meter():
    context = {"corner": "typical", "prelude": [], "channel": "channel_16db.sp", "vdd": 1.2}
    deck = decks.lane_deck(context, CODES, [1, 0, 1, 1], 0.0, 8e-9, 20e-9)
    line = next(line for line in deck.splitlines() if line.startswith("wrdata lane.txt"))
    for net in ("xslice.se_p", "xslice.se_n", "xslice.so_p", "xslice.so_n", "xslice.sum_p"):
        assert f"v({net})" in line
    text = (decks.ROOT / "spice" / "slice.sp").read_text()
    for block in decks.SUPPLY_METERS:
        assert f"i(v.xslice.vi_{block})" in line
        assert f"vi_{block} vdd vdd_{block} 0" in text


def test_decks_wire_each_amplifier_as_the_slice_does():
    text = (decks.ROOT / "spice" / "slice.sp").read_text()
    for letter, plus, minus, _ in decks.PHASE_NETS.values():
        line = decks.amp_instance(f"xamp_{letter}", ("sum_p", "sum_n"), (plus, minus), decks.amp_nets(letter))
        assert line.replace(" vdd 0 ", " vdd_amp vss ") in text.splitlines()
    context = {"slicer_amp": True, "slicer": True, "netlist": "cells.spice"}
    for lines in (decks.amp_stage(context), decks.amp_stage(context, 8e-15)):
        found = [line for line in lines if line.startswith("xamp_")]
        assert [line.replace(" vdd 0 ", " vdd_amp vss ") in text.splitlines() for line in found] == [True, True]


def test_every_block_of_the_slice_takes_vdd_through_a_meter():
    text = (decks.ROOT / "spice" / "slice.sp").read_text()
    body = text.split(".ends", 1)[0].split("\n\n", 1)[1].replace("\n+", " ")
    instances = [line.split() for line in body.splitlines() if line.lower().startswith("x")]
    assert len(instances) == 14
    for words in instances:
        supplies = [word for word in words if word.startswith("vdd")]
        assert len(supplies) == 1 and supplies[0][4:] in decks.SUPPLY_METERS, words[0]


def test_describe_names_the_extracted_and_schematic_cells(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps({"corner": "slow", "netlist": "run/cells.spice",
                                "cells": {"rx_term": "schematic", "ffe_taps": "extracted", "slicer": "schematic"}}))
    text = lane.describe(path)
    assert text == "lane at slow on run/cells.spice: extracted ffe_taps; schematic rx_term, slicer"


def test_describe_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(decks.LaneError, match="did not finish"):
        lane.describe(tmp_path / "figures.json")
    path = tmp_path / "figures.json"
    path.write_text("{\"corner\": \"slow\"}")
    with pytest.raises(decks.LaneError, match="not a lane record"):
        lane.describe(path)
    path.write_text("errors = 0\n")
    with pytest.raises(decks.LaneError, match="not a lane record"):
        lane.describe(path)


def test_ffe_hints_follow_each_tap_sign_in_order():
    signs = decks.code_signs({"tap_m1": -11, "tap_0": 46, "tap_p1": -14})
    assert signs == (True, False, True)
    text = "\n".join(decks.ffe_hints("xslice.xffe.", ("xslice.sum_p", "xslice.sum_n"), signs))
    assert "v(xslice.xffe.xtaps.xtm_pos)=0 v(xslice.xffe.xtaps.xt0_pos)=1.2 v(xslice.xffe.xtaps.xtp_pos)=0" in text
    assert "v(xslice.xffe.xtaps.xtm.pos)=0 v(xslice.xffe.xtaps.xt0.pos)=1.2" in text
    assert "v(xslice.sum_p)=0.85 v(xslice.sum_n)=0.85" in text
    assert "v(xslice.xffe.xtaps.ref2)=0.85 v(xslice.xffe.xtaps.ko)=1.1 v(xslice.xffe.xtaps.n3)=0" in text
    assert decks.code_signs({"tap_m1": 5, "tap_0": -46, "tap_p1": 0}) == (False, True, False)


def test_amplifier_hints_in_the_lane_and_front_end_decks():
    context = {"corner": "typical", "prelude": [], "channel": "channel_16db.sp", "vdd": 1.2}
    deck = decks.lane_deck(context, CODES, [1, 0, 1, 1], 0.0, 8e-9, 20e-9)
    assert "v(xslice.xamp_e.top)=1.11" in deck and "v(xslice.so_n)=0.856" in deck
    lines = decks.amp_stage({"slicer_amp": True, "slicer": True, "netlist": "cells.spice"}, 8e-15)
    hints = [line for line in lines if line.startswith(".nodeset")]
    assert len(hints) == 4 and "v(xamp_o.gate)=0.645" in hints[2] and hints[3] == ".nodeset v(so_p)=0.856 v(so_n)=0.856"
