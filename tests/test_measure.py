import numpy as np
import pytest

from mekar.measure import (boost_db, crossing_delay, crossing_time, energy_per_bit, eye_centre,
                           inner_eye, return_loss_db, sample_waveform)
from mekar.prbs import prbs7


def nrz(main, h1, h2=0.0, pre=0.0):
    bits = prbs7(254).astype(int)
    symbols = 2 * bits - 1
    samples = (main * symbols + h1 * np.roll(symbols, 1) + h2 * np.roll(symbols, 2)
               + pre * np.roll(symbols, -1))
    return samples, bits


# inner eye

def test_inner_eye_removes_h1_and_keeps_other_isi():
    samples, bits = nrz(0.2, 0.08, h2=0.02, pre=-0.015)
    assert inner_eye(samples, bits, 0.08) == pytest.approx(2 * (0.2 - 0.02 - 0.015), abs=1e-12)


def test_inner_eye_h1_sign_matters():
    samples, bits = nrz(0.2, 0.08, h2=0.02)
    assert inner_eye(samples, bits, -0.08) == pytest.approx(2 * (0.2 - 0.16 - 0.02), abs=1e-12)
    assert inner_eye(samples, bits, 0.0) == pytest.approx(2 * (0.2 - 0.08 - 0.02), abs=1e-12)


def test_inner_eye_negative_when_closed():
    samples, bits = nrz(0.05, 0.0, h2=0.07)
    assert inner_eye(samples, bits, 0.0) == pytest.approx(-0.04, abs=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_inner_eye_takes_the_worst_in_either_order(order):
    samples, bits = nrz(0.2, 0.0)
    ones = np.flatnonzero(bits[1:] == 1) + 1
    zeros = np.flatnonzero(bits[1:] == 0) + 1
    drops = np.array([0.03, 0.05])[list(order)]
    samples[ones[[10, 40]]] -= drops
    samples[zeros[[5, 30]]] += drops[::-1] / 5
    assert inner_eye(samples, bits, 0.0) == pytest.approx(0.4 - 0.05 - 0.01, abs=1e-12)


@pytest.mark.parametrize("samples, bits", [
    ([], []),
    ([0.1, -0.1, 0.1], [1, 0]),
    ([0.1, 0.2, 0.3], [1, 1, 1]),
    ([0.1, -0.1, 0.1], [1, 2, 1]),
    ([0.1, float("nan"), 0.1], [1, 0, 1]),
    (None, [1, 0, 1]),
])
def test_inner_eye_bad_input_fails(samples, bits):
    with pytest.raises(ValueError):
        inner_eye(samples, bits, 0.0)


# sampling

def test_sample_waveform():
    t = [0.0, 1e-9, 2e-9, 3e-9]
    v = [0.0, 1.0, -1.0, 0.5]
    assert sample_waveform(t, v, [0.25e-9, 1.5e-9, 3e-9]) == pytest.approx([0.25, 0.0, 0.5])


@pytest.mark.parametrize("t, v, times", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [2.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [-0.1]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], []),
])
def test_sample_waveform_bad_input_fails(t, v, times):
    with pytest.raises(ValueError):
        sample_waveform(t, v, times)


# energy

def test_energy_constant_current():
    t = np.linspace(0, 200e-9, 401)
    assert energy_per_bit(t, np.full(401, -25e-3), 1.2, 20e-9, 180e-9, 2e9) == pytest.approx(15.0, rel=1e-12)
    assert energy_per_bit(t, np.full(401, -25e-3), np.full(401, 1.2), 0, 200e-9, 1e9) == pytest.approx(30.0, rel=1e-12)


def test_energy_current_off_for_half_the_window():
    t = [0.0, 50e-9, 50e-9, 100e-9]
    i = [-25e-3, -25e-3, 0.0, 0.0]
    assert energy_per_bit(t, i, 1.2, 0.0, 100e-9, 2e9) == pytest.approx(7.5, rel=1e-12)


def test_energy_window_ends_between_points():
    t = np.linspace(0, 100e-9, 11)
    i = -1e-3 * t / 10e-9
    # linear current, so the mean over 12 to 47 ns is that at 29.5 ns
    assert energy_per_bit(t, i, 1.0, 12e-9, 47e-9, 1e9) == pytest.approx(2.95, rel=1e-12)


def test_energy_swapped_sign_fails():
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(ValueError, match="negative when the source delivers"):
        energy_per_bit(t, np.full(11, 25e-3), 1.2, 0, 100e-9, 2e9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 50e-9), (50e-9, 101e-9), (60e-9, 60e-9), (60e-9, 40e-9)])
def test_energy_window_outside_fails(start, stop):
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(ValueError, match="window"):
        energy_per_bit(t, np.full(11, -25e-3), 1.2, start, stop, 2e9)


def test_energy_bad_input_fails():
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(ValueError):
        energy_per_bit(t, np.full(10, -25e-3), 1.2, 0, 100e-9, 2e9)
    with pytest.raises(ValueError):
        energy_per_bit(t, np.full(11, -25e-3), 1.2, 0, 100e-9, 0)
    with pytest.raises(ValueError):
        energy_per_bit(t, np.full(11, -25e-3), -1.2, 0, 100e-9, 2e9)


# return loss

def test_return_loss_matched_and_half():
    freq = np.logspace(6, 10, 41)
    assert return_loss_db(freq, np.full(41, 100 + 0j), 1e7, 1e9) == float("inf")
    assert return_loss_db(freq, np.full(41, 50 + 0j), 1e7, 1e9) == pytest.approx(20 * np.log10(3), abs=1e-9)
    assert return_loss_db(freq, np.full(41, 50 + 0j), 1e7, 1e9, z0=50) == float("inf")


def test_return_loss_worst_at_either_end():
    # |gamma| = x / sqrt(4 + x^2), x = wRC for R || C and 1 / wRC for R + C, so x = 0.5 gives 10 log10(17)
    f_half = 0.5 / (2 * np.pi * 100 * 1e-12)
    freq = np.sort(np.append(np.logspace(6, 10, 201), f_half))
    w = 2 * np.pi * freq
    parallel = 100 / (1 + 1j * w * 100 * 1e-12)
    assert return_loss_db(freq, parallel, 1e7, f_half) == pytest.approx(10 * np.log10(17), abs=1e-9)

    f_low = 1 / (0.5 * 2 * np.pi * 100 * 1e-9)
    freq = np.sort(np.append(np.logspace(6, 10, 201), f_low))
    series = 100 + 1 / (1j * 2 * np.pi * freq * 1e-9)
    assert return_loss_db(freq, series, f_low, 1e9) == pytest.approx(10 * np.log10(17), abs=1e-9)


def test_return_loss_band_edge_between_points():
    freq = np.logspace(6, 10, 201)
    parallel = 100 / (1 + 1j * 2 * np.pi * freq * 100 * 1e-12)
    f_half = 0.5 / (2 * np.pi * 100 * 1e-12)
    assert return_loss_db(freq, parallel, 1e7, f_half) == pytest.approx(10 * np.log10(17), abs=0.01)


@pytest.mark.parametrize("f_lo, f_hi", [(1e5, 1e9), (1e7, 2e10), (1e9, 1e8)])
def test_return_loss_band_outside_fails(f_lo, f_hi):
    freq = np.logspace(6, 10, 41)
    with pytest.raises(ValueError, match="band"):
        return_loss_db(freq, np.full(41, 50 + 0j), f_lo, f_hi)


def test_return_loss_bad_data_fails():
    freq = np.logspace(6, 10, 41)
    z = np.full(41, 50 + 0j)
    z[3] = np.nan
    with pytest.raises(ValueError):
        return_loss_db(freq, z, 1e7, 1e9)
    with pytest.raises(ValueError):
        return_loss_db(freq[:-1], np.full(41, 50 + 0j), 1e7, 1e9)


# boost

def test_boost_of_a_zero_and_pole():
    freq = np.logspace(3, 10, 71)
    h = (1 + 1j * freq / 1e8) / (1 + 1j * freq / 1e10)
    # 10 log10(101 / 1.01) at 1 GHz
    assert boost_db(freq, h) == pytest.approx(20.0, abs=1e-6)
    assert boost_db(freq, 3 * h, f_hf=1e8) == pytest.approx(10 * np.log10(2 / (1 + 1e-4)), abs=1e-6)


def test_boost_of_a_low_pass_is_negative():
    freq = np.logspace(3, 10, 71)
    assert boost_db(freq, 1 / (1 + 1j * freq / 1e9)) == pytest.approx(-10 * np.log10(2), abs=1e-6)


@pytest.mark.parametrize("f_hf", [2e10, 1e3, 5e2])
def test_boost_outside_data_fails(f_hf):
    freq = np.logspace(3, 10, 71)
    with pytest.raises(ValueError):
        boost_db(freq, np.ones(71), f_hf)


def test_boost_zero_at_dc_fails():
    freq = np.logspace(3, 10, 71)
    h = 1j * freq / 1e9
    h[0] = 0
    with pytest.raises(ValueError, match="zero"):
        boost_db(freq, h)


# crossing delay

def edge(t, start, width, low, high):
    return low + (high - low) * np.clip((t - start) / width, 0, 1)


def two_edges():
    t = np.arange(0, 4e-9, 1e-12)
    a = edge(t, 1.9e-9, 0.2e-9, 0.0, 1.0) - edge(t, 1.0e-9, 0.1e-9, 0.0, 1.0) + edge(t, 0.4e-9, 0.1e-9, 0.0, 1.0)
    b = edge(t, 2.087e-9, 0.1e-9, 0.2, 0.6) - edge(t, 1.0e-9, 0.1e-9, 0.0, 0.4) + edge(t, 0.7e-9, 0.1e-9, 0.0, 0.4)
    return t, a, b + 0.2


def test_crossing_delay_at_half_swing():
    t, a, b = two_edges()
    assert crossing_delay(t, a, b, t_after=1.5e-9) == pytest.approx(137e-12, abs=1e-15)
    assert crossing_delay(t, b, a, t_after=1.5e-9) == pytest.approx(-137e-12, abs=1e-15)
    assert crossing_delay(t, a, b) == pytest.approx(300e-12, abs=1e-15)


def test_crossing_delay_given_level_and_falling():
    t, a, b = two_edges()
    assert crossing_delay(t, a, b, level=0.5, t_after=1.5e-9) == pytest.approx(2.112e-9 - 2.0e-9, abs=1e-15)
    assert crossing_delay(t, a, b, t_after=0.8e-9, rising=False) == pytest.approx(0.0, abs=1e-15)


def test_crossing_time_between_points():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 0.4, 1.0, 0.2])
    assert crossing_time(t, v, 0.1, 0.0) == pytest.approx(1.25)
    assert crossing_time(t, v, 0.7, 0.0) == pytest.approx(2.5)
    assert crossing_time(t, v, 0.6, 0.0, rising=False) == pytest.approx(3.5)


def test_crossing_delay_no_crossing_fails():
    t, a, b = two_edges()
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing_delay(t, a, b, t_after=2.5e-9)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing_delay(t, a, b, level=2.0)
    with pytest.raises(ValueError):
        crossing_delay(t, a, b[:-1])


# eye centre

def pulse_train(bits, ui, t0, centre, top, post=0.0):
    t = np.arange(0, t0 + (len(bits) + 2) * ui, 1e-12)
    v = np.zeros_like(t)
    ramp = ui - 2 * top - 60e-12
    for k, bit in enumerate(bits):
        peak = t0 + k * ui + centre
        shape = np.clip((top + ramp - np.abs(t - peak)) / ramp, 0, 1)
        tail = np.clip((top + ramp - np.abs(t - peak - ui)) / ramp, 0, 1)
        v += (2 * int(bit) - 1) * (0.15 * shape + post * tail)
    return t, v


def test_eye_centre_of_a_known_eye():
    bits = prbs7(127)
    t, v = pulse_train(bits, 500e-12, 1e-9, 180e-12, 0.0)
    phase, eye = eye_centre(t, v, bits, 500e-12, 1e-9)
    assert phase == pytest.approx(180e-12, abs=1e-15)
    assert eye == pytest.approx(0.3, abs=1e-9)


def test_eye_centre_with_h1():
    bits = prbs7(127)
    t, v = pulse_train(bits, 500e-12, 1e-9, 320e-12, 0.0, post=0.05)
    phase, eye = eye_centre(t, v, bits, 500e-12, 1e-9, h1=0.05)
    assert (phase, eye) == (pytest.approx(320e-12, abs=1e-15), pytest.approx(0.3, abs=1e-9))
    phase, eye = eye_centre(t, v, bits, 500e-12, 1e-9)
    assert (phase, eye) == (pytest.approx(320e-12, abs=1e-15), pytest.approx(0.2, abs=1e-9))


def test_eye_centre_flat_top():
    bits = prbs7(127)
    t, v = pulse_train(bits, 500e-12, 1e-9, 250e-12, 20e-12)
    phase, eye = eye_centre(t, v, bits, 500e-12, 1e-9)
    assert phase == pytest.approx(250e-12, abs=1e-15)
    assert eye == pytest.approx(0.3, abs=1e-9)


def test_eye_centre_at_the_window_edge_fails():
    bits = prbs7(127)
    t, v = pulse_train(bits, 500e-12, 1e-9, 0.0, 20e-12)
    with pytest.raises(ValueError, match="edge of the UI"):
        eye_centre(t, v, bits, 500e-12, 1e-9)


def test_eye_centre_bits_beyond_record_fail():
    bits = prbs7(127)
    t, v = pulse_train(bits, 500e-12, 1e-9, 180e-12, 0.0)
    with pytest.raises(ValueError, match="do not fit"):
        eye_centre(t, v, list(bits) + [1, 0, 1], 500e-12, 1e-9)
    with pytest.raises(ValueError):
        eye_centre(t, v, bits, 500e-12, 1e-9, steps=1)
