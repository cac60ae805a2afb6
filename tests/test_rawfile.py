import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mekar.measure import energy_per_bit, sample_waveform
from mekar.rawfile import RawFileError, read_raw, read_raw_plots

CASES = Path(__file__).parent / "cases"

# 1 kohm and 1 nF, so tau is 1 us and the corner is 159.155 kHz
TAU = 1e-6
F_CORNER = 1 / (2 * np.pi * TAU)

CONTROL_DECK = """rc raw file test
v1 in 0 dc 0 pulse(0 1 0 1p 1p 1 2) ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 5u 0 10n
write tran_bin.raw
set filetype=ascii
write tran_asc.raw
ac dec 20 1k 10meg
write ac_asc.raw
set filetype=binary
write ac_bin.raw
ac lin 1 159.1549431k 159.1549431k
write corner.raw
.endc
.end
"""

BATCH_DECK = """rc two plots
v1 in 0 dc 0 pulse(0 1 0 1p 1p 1 2) ac 1
r1 in out 1k
c1 out 0 1n
.tran 10n 5u
.ac dec 20 1k 10meg
.end
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    folder = tmp_path_factory.mktemp("raw")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "control.cir").write_text(CONTROL_DECK)
    (folder / "batch.cir").write_text(BATCH_DECK)
    for command in ([ngspice, "-b", "control.cir"], [ngspice, "-b", "-r", "batch.raw", "batch.cir"]):
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.mark.parametrize("name", ["tran_bin.raw", "tran_asc.raw"])
def test_rc_step(runs, name):
    plot = read_raw(runs / name)
    assert plot.plotname == "Transient Analysis" and plot.scale_name == "time" and not plot.complex
    t = plot.scale
    assert sample_waveform(t, plot["v(out)"], TAU) == pytest.approx(1 - np.exp(-1), abs=1e-4)
    assert sample_waveform(t, plot["V(OUT)"], 3 * TAU) == pytest.approx(1 - np.exp(-3), abs=1e-4)

    # the source charging the capacitor shows a negative branch current
    assert sample_waveform(t, plot["i(v1)"], TAU) == pytest.approx(-np.exp(-1) * 1e-3, rel=1e-3)


def test_rc_energy_from_ngspice_current(runs):
    plot = read_raw(runs / "tran_bin.raw")

    # a 1 V source charging 1 nF delivers C V^2 (1 - exp(-t / tau)); per bit at 1 Gb/s over 5 us
    expected = 1e-9 * (1 - np.exp(-5)) / 5e-6 / 1e9 * 1e12
    assert energy_per_bit(plot.scale, plot["i(v1)"], 1.0, 0.0, 5e-6, 1e9) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("name", ["ac_bin.raw", "ac_asc.raw"])
def test_rc_ac(runs, name):
    plot = read_raw(runs / name)
    assert plot.plotname == "AC Analysis" and plot.complex
    freq = plot.scale
    assert freq.dtype == float and len(freq) == 81
    assert np.allclose(plot["v(out)"], 1 / (1 + 1j * freq / F_CORNER), rtol=1e-6, atol=0)


def test_rc_corner(runs):
    plot = read_raw(runs / "corner.raw")
    h = plot["v(out)"][0]
    assert 20 * np.log10(abs(h)) == pytest.approx(-10 * np.log10(2), abs=1e-4)
    assert np.degrees(np.angle(h)) == pytest.approx(-45.0, abs=1e-3)


def test_binary_and_ascii_agree(runs):
    binary = read_raw(runs / "tran_bin.raw")
    text = read_raw(runs / "tran_asc.raw")
    assert list(binary.keys()) == list(text.keys()) == ["time", "v(in)", "v(out)", "i(v1)"]
    for name in binary.keys():
        assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-30)


def test_two_plots_in_one_file(runs):
    plots = read_raw_plots(runs / "batch.raw")
    assert sorted(p.plotname for p in plots) == ["AC Analysis", "Transient Analysis"]
    assert len(read_raw(runs / "batch.raw", "ac").scale) == 81
    assert read_raw(runs / "batch.raw", "tran").scale[-1] == pytest.approx(5e-6)
    with pytest.raises(RawFileError, match="name one"):
        read_raw(runs / "batch.raw")
    with pytest.raises(RawFileError, match="0 plots match"):
        read_raw(runs / "batch.raw", "noise")


def test_hand_written_cases():
    tran = read_raw(CASES / "tiny_tran_raw.txt")
    assert list(tran.keys()) == ["time", "v(out)", "i(v1)"]
    assert tran["v(out)"] == pytest.approx([0.0, 1 - np.exp(-1), 1 - np.exp(-2)], abs=1e-15)
    assert tran.scale == pytest.approx([0.0, 1e-6, 2e-6])

    ac = read_raw(CASES / "tiny_ac_raw.txt")
    assert ac.scale == pytest.approx([F_CORNER, 10 * F_CORNER])
    assert ac["v(out)"] == pytest.approx(1 / (1 + 1j * ac.scale / F_CORNER), abs=1e-15)
    with pytest.raises(KeyError, match="no vector"):
        ac["v(in)"]


def test_truncated_binary_fails(runs, tmp_path):
    data = (runs / "tran_bin.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "cut.raw")
    (tmp_path / "header.raw").write_bytes(data[:120])
    with pytest.raises(RawFileError, match="ends inside a header"):
        read_raw(tmp_path / "header.raw")


def test_truncated_ascii_fails(runs, tmp_path):
    lines = (runs / "tran_asc.raw").read_text().splitlines(keepends=True)
    (tmp_path / "cut.raw").write_text("".join(lines[:-7]))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 3", "No. Points: three", "not a count"),
    ("No. Points: 3", "No. Points: 2", "unexpected data"),
    ("No. Variables: 3", "No. Variables: 4", "garbled variable line"),
    ("Flags: real", "Flags: unpadded real", "Flags"),
    ("Plotname: Transient Analysis\n", "", "Plotname"),
    ("6.321205588285577e-01", "6.32120558828557?e-01", "garbled real value"),
    (" 1\t1.000000000000000e-06", " 4\t1.000000000000000e-06", "garbled ascii data"),
    ("\t2\ti(v1)\tcurrent", "\t2\tv(out)\tcurrent", "repeated"),
    ("-1.000000000000000e-03", "nan", "NaN"),
])
def test_garbled_ascii_fails(tmp_path, old, new, message):
    text = (CASES / "tiny_tran_raw.txt").read_text()
    assert old in text
    (tmp_path / "bad.raw").write_text(text.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(tmp_path / "bad.raw")


def test_garbled_complex_value_fails(tmp_path):
    text = (CASES / "tiny_ac_raw.txt").read_text()
    (tmp_path / "bad.raw").write_text(text.replace("5.000000000000000e-01,-5", "5.000000000000000e-01;-5", 1))
    with pytest.raises(RawFileError, match="garbled complex value"):
        read_raw(tmp_path / "bad.raw")


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_text("\n")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")
    (tmp_path / "text.raw").write_text("this is not a raw file\n")
    with pytest.raises(RawFileError, match="garbled header"):
        read_raw(tmp_path / "text.raw")
