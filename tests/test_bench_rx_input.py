import cmath
import math

import pytest

from mekar import spice

BENCH = spice.ROOT / "benches" / "rx_input.sp"
PORT = "* 100 ohm differential port"


def measurement():
    text = BENCH.read_text()
    start = text.find(PORT)
    if start < 0:
        raise AssertionError(f"{BENCH} has no section '{PORT}'")
    return text[start:]


def measure(load, folder, edit=lambda text: text):
    deck = "rx_input measurement on a known load\nvvcm vcm 0 0.85\n" + load + "\n" + edit(measurement())
    return spice.figures(spice.run(deck, folder))


def return_loss(leg):
    # each leg against 50 ohm is the differential port against 100 ohm
    return -20 * math.log10(abs((leg - 50) / (leg + 50)))


def omega(frequency):
    return 2 * math.pi * frequency


# known loads

def test_flat_mismatch(tmp_path):
    found = measure("rp pad_p ct 75\nrn pad_n ct 75\nrct ct vcm 1", tmp_path)
    assert found["term_ohm"] == pytest.approx(150, rel=1e-4)
    assert found["return_loss_db"] == pytest.approx(13.979, abs=0.01)
    assert found["return_loss_1g_db"] == pytest.approx(13.979, abs=0.01)


def test_worst_at_top_of_band(tmp_path):
    load = "rp pad_p ct 50\nrn pad_n ct 50\nrct ct vcm 1\ncp pad_p 0 1p\ncn pad_n 0 1p"
    found = measure(load, tmp_path)
    leg = 50 / (1 + 1j * omega(1e9) * 50 * 1e-12)
    assert found["term_ohm"] == pytest.approx(100, rel=1e-4)
    assert found["return_loss_1g_db"] == pytest.approx(return_loss(leg), abs=0.01)
    assert found["return_loss_db"] == pytest.approx(return_loss(leg), abs=0.01)


def test_worst_at_bottom_of_band(tmp_path):
    load = "\n".join(["rp pad_p xp 50", "rn pad_n xn 50", "rpp xp ct 200", "rnn xn ct 200",
                      "cpp xp ct 100p", "cnn xn ct 100p", "rct ct vcm 1"])
    found = measure(load, tmp_path)

    def leg(frequency):
        return 50 + 200 / (1 + 1j * omega(frequency) * 200 * 100e-12)

    assert found["term_ohm"] == pytest.approx(500, rel=1e-4)
    assert found["return_loss_db"] == pytest.approx(return_loss(leg(10e6)), abs=0.01)
    assert found["return_loss_1g_db"] == pytest.approx(return_loss(leg(1e9)), abs=0.01)
    assert found["return_loss_1g_db"] > found["return_loss_db"] + 10


# garbled setups

def test_sweep_short_of_band_fails(tmp_path):
    def short(text):
        assert "1.2g" in text
        return text.replace("1.2g", "500meg")
    with pytest.raises(spice.SpiceError, match="rl_1g"):
        measure("rp pad_p ct 75\nrn pad_n ct 75\nrct ct vcm 1", tmp_path, short)


def test_missing_probe_fails(tmp_path):
    def without_probe(text):
        return "\n".join(line for line in text.splitlines() if not line.startswith("iterm"))
    with pytest.raises(spice.SpiceError, match="iterm"):
        measure("rp pad_p ct 75\nrn pad_n ct 75\nrct ct vcm 1", tmp_path, without_probe)
