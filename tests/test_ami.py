import ctypes
import math
import subprocess

import numpy as np
import pytest

from mekar import ami, decks, fit, lane

UI = 500e-12
STEPS = 32
STEP = UI / STEPS
RESPONSE = 4 * STEPS
TAPS = ("m1", "0", "p1")

CODES = {"tap_m1": 0, "tap_0": 63, "tap_p1": 0, "h1": 0, "dlev": 40, "spacing": 0}


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ami")
    return ami.build(folder)


def spike(at, length=RESPONSE, step=STEP):
    """Unit-area impulse at sample `at`, in 1/s."""
    table = np.zeros(length)
    table[at] = 1 / step
    return table


def receiver_items(sat=1e3, lsb=0.01, even=175e-12, odd=175e-12, responses=True, node_sat=1e3, tap_gain=2.0):
    """A linear receiver whose pre, main and post taps are pure delays of 0, 1 and 2 UI."""
    items = {"corner": "typical", "channel": "16db", "ui_s": UI, "step_s": STEP, "pulse_start_s": 0.0,
             "tap_codes": [63], "latency_even_s": even, "latency_odd_s": odd, "dac_lsb_v": lsb,
             "dac_tau_s": 0.0, "slicer_offset_sigma_v": 0.0, "ffe_offset_sigma_v": 0.0,
             "amp_gain": 1.0, "amp_dac_lsb_v": 2e-3, "amp_offset_sigma_v": 0.0,
             "resolve_v": 0.02, "resolve_s": 200e-12, "resolve_tau_s": 25e-12, "latch_allow_s": 400e-12}
    for index, tap in enumerate(TAPS):
        items[f"weight_{tap}"] = [1.0]
        items[f"sat_{tap}"] = [sat]
        items[f"tap_gain_{tap}"] = tap_gain
        items[f"sat_{('buf', 'sec1', 'sec2')[index]}"] = node_sat
        for code in range(16):
            items[f"pulse_{tap}_{code}"] = [0.0, 0.5, 1.0, 0.5]
    for code in range(16):
        items[f"noise_gram_{code}"] = list(np.eye(3).ravel() * 1e-8)
    if responses:
        items["response_step_s"] = STEP
        for index, tap in enumerate(TAPS):
            for code in range(16):
                items[f"response_{tap}_{code}"] = spike(index * STEPS).tolist()
        items["pad_impulse"] = spike(0, 8 * STEPS).tolist()
    return items


@pytest.fixture
def data(tmp_path):
    path = tmp_path / "rx.txt"
    fit.write_params(path, receiver_items())
    return path


def parameter_string(path, **codes):
    values = dict(CODES, **codes)
    body = "".join(f"({key} {value})" for key, value in values.items() if value is not None)
    return f'(mekar_rx {body}(rx_data "{path}"))'


class Init:
    """AMI_Init through ctypes, with the return value that pyibis-ami drops."""

    def __init__(self, library, impulse, parameters, dt=STEP, bit_time=UI, aggressors=0):
        self.dll = ctypes.CDLL(str(library))
        self.dll.AMI_Init.restype = ctypes.c_long
        self.dll.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long,
                                      ctypes.c_double, ctypes.c_double, ctypes.c_char_p,
                                      ctypes.POINTER(ctypes.c_char_p), ctypes.POINTER(ctypes.c_void_p),
                                      ctypes.POINTER(ctypes.c_char_p)]
        self.dll.AMI_GetWave.restype = ctypes.c_long
        self.dll.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long,
                                         ctypes.POINTER(ctypes.c_double), ctypes.POINTER(ctypes.c_char_p),
                                         ctypes.c_void_p]
        self.dll.AMI_Close.argtypes = [ctypes.c_void_p]
        impulse = np.asarray(impulse, dtype=float)
        self.row = len(impulse) // (aggressors + 1)
        self.matrix = (ctypes.c_double * len(impulse))(*impulse)
        self.out = ctypes.c_char_p()
        self.handle = ctypes.c_void_p()
        self.msg = ctypes.c_char_p()
        self.status = self.dll.AMI_Init(self.matrix, self.row, aggressors, dt, bit_time,
                                        parameters.encode() if parameters is not None else None,
                                        ctypes.byref(self.out), ctypes.byref(self.handle), ctypes.byref(self.msg))
        self.message = self.msg.value.decode() if self.msg.value else ""
        self.impulse = np.array(self.matrix[:])

    def get_wave(self, wave, block):
        wave = np.asarray(wave, dtype=float)
        out, clocks = [], []
        for start in range(0, len(wave), block):
            piece = wave[start:start + block]
            buffer = (ctypes.c_double * len(piece))(*piece)
            ticks = (ctypes.c_double * (len(piece) // 8 + 8))()
            assert self.dll.AMI_GetWave(buffer, len(piece), ticks, ctypes.byref(self.out), self.handle) == 1
            out += buffer[:]
            found = list(ticks)
            clocks += found[:found.index(-1.0)]
        return np.array(out), np.array(clocks)

    def close(self):
        if self.handle.value:
            self.dll.AMI_Close(self.handle)


# Init: known impulses

def test_main_tap_moves_an_impulse_by_one_ui(library, data):
    init = Init(library, spike(10, 400), parameter_string(data))
    assert init.status == 1, init.message
    assert init.message.startswith("mekar_rx: taps 0 63 0")
    expected = np.zeros(400)
    expected[10 + STEPS] = 1 / STEP
    assert np.allclose(init.impulse, expected, atol=1e-6 / STEP)
    init.close()


@pytest.mark.parametrize("codes, at, value", [
    ({"tap_0": 21}, STEPS, 1 / 3), ({"tap_0": -21}, STEPS, -1 / 3),
    ({"tap_0": 0, "tap_m1": -63}, 0, -1.0), ({"tap_0": 0, "tap_p1": 42}, 2 * STEPS, 2 / 3)])
def test_each_tap_at_its_weight_delay_and_sign(library, data, codes, at, value):
    init = Init(library, spike(10, 400), parameter_string(data, **codes))
    assert init.status == 1, init.message
    assert init.impulse[10 + at] * STEP == pytest.approx(value, rel=1e-9)
    assert np.count_nonzero(np.abs(init.impulse) > 1e-9) == 1
    init.close()


def test_a_delayed_impulse_comes_out_delayed(library, data):
    first = Init(library, 0.3 * spike(5, 400) + spike(40, 400), parameter_string(data, tap_m1=-10, tap_p1=-20))
    later = Init(library, 0.3 * spike(12, 400) + spike(47, 400), parameter_string(data, tap_m1=-10, tap_p1=-20))
    assert first.status == later.status == 1
    assert np.allclose(later.impulse[7:], first.impulse[:-7])
    assert np.allclose(later.impulse[:7], 0)
    shift = float(later.out.value.split(b"sample_instant_s ")[1].split(b")")[0]) - \
        float(first.out.value.split(b"sample_instant_s ")[1].split(b")")[0])
    assert shift == pytest.approx(7 * STEP, rel=1e-3)
    first.close()
    later.close()


def test_aggressor_rows_get_the_same_filter(library, data):
    rows = np.concatenate((spike(10, 400), 2 * spike(20, 400)))
    init = Init(library, rows, parameter_string(data), aggressors=1)
    assert init.status == 1, init.message
    assert init.impulse[10 + STEPS] * STEP == pytest.approx(1.0)
    assert init.impulse[400 + 20 + STEPS] * STEP == pytest.approx(2.0)
    init.close()


def test_a_coarser_sample_interval_keeps_the_area_and_the_delay(library, data):
    dt = UI / 8
    impulse = np.zeros(100)
    impulse[3] = 1 / dt
    init = Init(library, impulse, parameter_string(data, tap_0=0, tap_p1=63), dt=dt)
    assert init.status == 1, init.message
    assert init.impulse.sum() * dt == pytest.approx(1.0, rel=1e-6)
    centre = (np.arange(100) * init.impulse).sum() / init.impulse.sum()
    assert centre == pytest.approx(3 + 2 * 8, abs=0.01)
    init.close()


# Init: refusals

@pytest.mark.parametrize("change, text", [
    ({"tap_0": None}, "tap_0 is missing"), ({"tap_0": 64}, "tap_0 is 64, outside -63 to 63"),
    ({"tap_m1": -64}, "tap_m1 is -64"), ({"h1": 128}, "h1 is 128"), ({"h1": -1}, "h1 is -1"),
    ({"dlev": 200}, "dlev is 200"), ({"spacing": 16}, "spacing is 16"), ({"spacing": "4.5"}, "not a whole number"),
    ({"spacing": '"4"'}, "must be a whole number"), ({"gain": 3}, "unknown parameter gain")])
def test_out_of_range_or_missing_parameters_are_refused(library, data, change, text):
    init = Init(library, spike(10, 400), parameter_string(data, **change))
    assert init.status == 0
    assert init.message.startswith("mekar_rx: error:") and text in init.message
    assert not init.handle.value


@pytest.mark.parametrize("parameters, text", [
    (None, "no parameter string"), ("(mekar_rx (tap_0 47)", "closing parenthesis"),
    ("(mekar_rx (tap_0 47)))", "text after its closing parenthesis"), ('(mekar_rx (rx_data "a)', "unterminated quote"),
    ("(mekar_rx (tap_0 47 3))", "(name value)"), ("(mekar_rx (tap_0 1)(tap_0 2))", "given twice")])
def test_garbled_parameter_strings_are_refused(library, parameters, text):
    init = Init(library, spike(10, 400), parameters)
    assert init.status == 0
    assert text in init.message


def test_missing_garbled_or_old_receiver_data_is_refused(library, tmp_path):
    missing = Init(library, spike(10, 400), parameter_string(tmp_path / "none.txt"))
    assert missing.status == 0 and "cannot open" in missing.message

    garbled = tmp_path / "garbled.txt"
    fit.write_params(garbled, receiver_items())
    garbled.write_text(garbled.read_text().replace("dac_lsb_v 0.01", "dac_lsb_v ten_mV"))
    found = Init(library, spike(10, 400), parameter_string(garbled))
    assert found.status == 0 and "dac_lsb_v: 'ten_mV' is not a number" in found.message

    older = tmp_path / "older.txt"
    fit.write_params(older, receiver_items(responses=False))
    found = Init(library, spike(10, 400), parameter_string(older))
    assert found.status == 0 and "no tap responses" in found.message

    partial = tmp_path / "partial.txt"
    fit.write_params(partial, receiver_items())
    partial.write_text("\n".join(line for line in partial.read_text().splitlines()
                                 if not line.startswith("response_p1_7 ")) + "\n")
    found = Init(library, spike(10, 400), parameter_string(partial))
    assert found.status == 0 and "response_p1_7" in found.message

    uncompressed = tmp_path / "uncompressed.txt"
    fit.write_params(uncompressed, receiver_items())
    uncompressed.write_text("\n".join(line for line in uncompressed.read_text().splitlines()
                                      if not line.startswith("sat_sec1 ")) + "\n")
    found = Init(library, spike(10, 400), parameter_string(uncompressed))
    assert found.status == 0 and "sat_sec1" in found.message

    short = tmp_path / "short.txt"
    fit.write_params(short, receiver_items())
    short.write_text(short.read_text().replace("response_0_3 ", "response_0_3 1 ", 1))
    found = Init(library, spike(10, 400), parameter_string(short))
    assert found.status == 0 and "response_0_3 has" in found.message


def test_wrong_bit_time_or_coarse_sampling_is_refused(library, data):
    found = Init(library, spike(10, 400), parameter_string(data), bit_time=400e-12)
    assert found.status == 0 and "bit_time" in found.message
    found = Init(library, spike(2, 40), parameter_string(data), dt=UI / 3, bit_time=UI)
    assert found.status == 0 and "quarter of a bit" in found.message
    found = Init(library, spike(6, 40), parameter_string(data))
    assert found.status == 0 and "too short" in found.message
    found = Init(library, spike(20, 40), parameter_string(data))
    assert found.status == 0 and "no positive peak" in found.message


def test_getwave_without_init_returns_zero(library):
    dll = ctypes.CDLL(str(library))
    wave = (ctypes.c_double * 8)()
    ticks = (ctypes.c_double * 8)()
    out = ctypes.c_char_p()
    assert dll.AMI_GetWave(wave, 8, ticks, ctypes.byref(out), None) == 0


# GetWave: FFE curve and DFE

def bit_stream(bits, level=1.0):
    return np.repeat(level * (2.0 * np.asarray(bits) - 1), STEPS)


@pytest.mark.parametrize("sat, node_sat", [(1e3, 1e3), (0.5, 1e3), (1e3, 0.3), (0.5, 0.3)])
def test_getwave_samples_after_h1_through_the_tap_curve(library, tmp_path, sat, node_sat):
    path = tmp_path / "rx.txt"
    fit.write_params(path, receiver_items(sat=sat, node_sat=node_sat))
    init = Init(library, spike(0, 400), parameter_string(path, h1=10))
    assert init.status == 1, init.message
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1] * 3
    out, clocks = init.get_wave(bit_stream(bits), 10 ** 6)
    samples = np.interp(clocks + UI / 2, np.arange(len(out)) * STEP, out)

    # the main tap delays by one UI, so bit n is seen at the n-th clock after bit 0's
    # the main tap's input node saturates at node_sat, seen through the tap's gain of 2
    node = 2.0 * node_sat * np.tanh((2.0 * np.array(bits) - 1) / (2.0 * node_sat))
    level = sat * np.tanh(node / sat)
    expected = level[1:len(samples)] - 0.1 * (2.0 * np.array(bits[:len(samples) - 1]) - 1)
    assert np.allclose(samples[1:], expected, atol=1e-9)
    init.close()


def test_getwave_in_blocks_matches_one_call_and_odd_phase_skew(library, tmp_path):
    path = tmp_path / "rx.txt"
    fit.write_params(path, receiver_items(even=175e-12, odd=175e-12 + 2 * STEP))
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1] * 6
    wave = np.convolve(bit_stream(bits), np.ones(5) / 5)[:len(bits) * STEPS]
    whole = Init(library, spike(0, 400), parameter_string(path, tap_m1=-9, tap_p1=-14, h1=7))
    pieces = Init(library, spike(0, 400), parameter_string(path, tap_m1=-9, tap_p1=-14, h1=7))
    one, clocks_one = whole.get_wave(wave, 10 ** 6)
    many, clocks_many = pieces.get_wave(wave, 77)
    assert np.allclose(one, many) and np.allclose(clocks_one, clocks_many)
    spacing = np.diff(clocks_one)
    assert np.allclose(spacing[0::2], UI + 2 * STEP) and np.allclose(spacing[1::2], UI - 2 * STEP)
    whole.close()
    pieces.close()


# the parameter file and pyibis-ami

def test_parameter_file_parses_and_holds_the_register_ranges():
    from pyibisami.ami.parser import parse_ami_file_contents

    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(ami.AMI_FILE.read_text())
    assert not errors and not warnings and root == "mekar_rx"
    assert reserved["Init_Returns_Impulse"].pvalue is True and reserved["GetWave_Exists"].pvalue is True
    assert reserved["Ignore_Bits"].pvalue > 0
    ranges = {name: (specific[name].pmin, specific[name].pmax) for name in ami.CODE_KEYS}
    assert ranges == {"tap_m1": (-63, 63), "tap_0": (-63, 63), "tap_p1": (-63, 63), "h1": (0, 127),
                      "dlev": (0, 127), "spacing": (0, 15)}


def test_configure_refuses_a_code_outside_the_file(data):
    with pytest.raises(ami.AmiError, match="tap_0 = 64"):
        ami.configure(dict(CODES, tap_0=64), data)
    with pytest.raises(ami.AmiError, match="lack"):
        ami.configure({"tap_0": 3}, data)


def test_pyibis_ami_run_of_a_linear_receiver(library, tmp_path):
    path = tmp_path / "rx.txt"
    items = receiver_items()
    # a channel that spreads a bit over two UIs: 0.8 then 0.2
    items["pad_impulse"] = (0.8 * spike(0, 8 * STEPS) + 0.2 * spike(STEPS, 8 * STEPS)).tolist()
    fit.write_params(path, items)
    found, message = ami.run(library, path, dict(CODES, h1=20))
    assert message.startswith("mekar_rx: taps 0 63 0")
    # after h1 (0.2 V) the eye is 2 x 0.8 on both Init's linear pulse and GetWave
    assert found["ami_eye_mv"] == pytest.approx(1600, rel=1e-3)
    assert found["ami_init_eye_mv"] == pytest.approx(1600, rel=1e-3)


def test_pyibis_ami_run_refuses_missing_receiver_data(library, tmp_path):
    with pytest.raises(ami.AmiError, match="no receiver data file"):
        ami.run(library, tmp_path / "none.txt", CODES)
    path = tmp_path / "older.txt"
    fit.write_params(path, receiver_items(responses=False))
    with pytest.raises(ami.AmiError, match="response_step_s"):
        ami.run(library, path, CODES)


# eye arithmetic

def test_box_pulse_of_a_unit_impulse():
    pulse = ami.box_pulse(spike(3, 200), STEP, UI)
    assert pulse[3 + 1:3 + STEPS].tolist() == pytest.approx([1.0] * (STEPS - 1))
    assert pulse[3 + STEPS + 1:].tolist() == pytest.approx([0.0] * (200 - 3 - STEPS - 1))
    with pytest.raises(ami.AmiError, match="does not divide"):
        ami.box_pulse(spike(3, 200), UI / 7.5, UI)


@pytest.mark.parametrize("h1_v, eye", [(0.3, 2.0), (0.0, 1.4), (0.6, 1.4)])
def test_linear_eye_of_a_main_cursor_and_h1(h1_v, eye):
    times = np.arange(400) * STEP
    pulse = np.interp(times, [0, 4 * UI, 5 * UI, 6 * UI, 7 * UI, 400 * STEP], [0, 0, 1.0, 0.3, 0, 0])
    assert ami.linear_eye(pulse, STEP, UI, 5 * UI, 0.0, h1_v) == pytest.approx(eye)


def test_inner_eye_of_samples_after_the_dfe():
    bits = np.array([1, 0, 1, 1, 0, 0] * 60)
    samples = np.where(bits == 1, 0.05, -0.04)
    samples[100] = 0.02
    # a zero at 0.02 closes the eye to 0.03, except as the window's first sample, which is only a previous bit
    assert ami.inner_eye_at(samples, bits, 99) == pytest.approx(0.03)
    assert ami.inner_eye_at(samples, bits, 100) == pytest.approx(0.09)
    with pytest.raises(ami.AmiError, match="do not reach"):
        ami.inner_eye_at(samples, bits, 200)


@pytest.mark.parametrize("model, reference, error", [(110.0, 100.0, 10.0), (90.0, 100.0, 10.0),
                                                     (100.0, 110.0, 100 / 11), (100.0, 90.0, 100 / 9)])
def test_eye_agreement_both_ways(model, reference, error):
    assert lane.percent_error(model, reference, "AMI eye") == pytest.approx(error)


def test_eye_agreement_refuses_a_zero_or_missing_eye():
    with pytest.raises(decks.LaneError, match="zero"):
        lane.percent_error(100.0, 0.0, "AMI eye")
    with pytest.raises(decks.LaneError, match="finite"):
        lane.percent_error(float("nan"), 100.0, "AMI eye")


def test_library_output_parameters_parse_or_fail():
    found = ami.parse_out(b"(mekar_rx (sample_instant_s 1.4e-08)(sample_odd_s 1.41e-08)(h1_v 0.02))")
    assert found == {"sample_instant_s": 1.4e-8, "sample_odd_s": 1.41e-8, "h1_v": 0.02}
    with pytest.raises(ami.AmiError, match="lack h1_v"):
        ami.parse_out("(mekar_rx (sample_instant_s 1)(sample_odd_s 1))")
    with pytest.raises(ami.AmiError, match="h1_v is"):
        ami.parse_out("(mekar_rx (sample_instant_s 1)(sample_odd_s 1)(h1_v x))")


# the fit's responses put together again give its pulse

def test_pad_impulse_through_a_tap_response_gives_the_fit_pulse():
    freq = np.arange(1, fit.FREQ_BINS + 1) * fit.FREQ_STEP
    channel = np.exp(-2j * np.pi * freq * 3e-9) / (1 + 1j * freq / 0.8e9) * (1j * freq / 30e6) / (1 + 1j * freq / 30e6)
    tap = 0.9 * np.exp(-2j * np.pi * freq * 0.5e-9) / (1 + 1j * freq / 2.5e9)
    expected = fit.pulse(freq, channel * tap)[:40 * STEPS]

    impulse = fit.pad_impulse(freq, channel, 60 * UI)
    response = fit.tap_responses(freq, {("0", 0): tap})[("0", 0)]
    assert len(response) == fit.RESPONSE_UI * STEPS
    at_sum = np.convolve(impulse, response)[:len(impulse)] * STEP
    found = ami.box_pulse(at_sum, STEP, UI)[:40 * STEPS]
    assert np.abs(found - expected).max() < 0.01 * expected.max()
    assert int(np.argmax(found)) == int(np.argmax(expected))


def test_fit_writes_the_responses_all_together_or_not_at_all(tmp_path):
    items = receiver_items()
    del items["response_0_5"]
    with pytest.raises(fit.FitError, match="response_0_5"):
        fit.write_params(tmp_path / "a.txt", items)
    fit.write_params(tmp_path / "b.txt", receiver_items(responses=False))
    assert "response_step_s" not in (tmp_path / "b.txt").read_text()
