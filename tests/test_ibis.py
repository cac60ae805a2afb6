import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from mekar import ibis, spice
from pyibisami.ibis.file import IBISModel

CASES = spice.ROOT / "tests" / "cases" / "ibis"
SHORT = CASES / "sweep_short.txt"


# capacitance from Y

def test_capacitance_of_known_capacitor_beside_a_conductance():
    freq = np.logspace(8, 9, 21)
    admittance = 0.02 + 2j * math.pi * freq * 400e-15
    assert ibis.capacitance(freq, admittance) == pytest.approx(400e-15, rel=1e-9)


def test_capacitance_reads_only_the_band():
    freq = np.array([1e7, 1e8, 1e9, 1e10])
    capacitors = np.array([10e-12, 300e-15, 500e-15, 10e-12])
    assert ibis.capacitance(freq, 1j * 2 * math.pi * freq * capacitors) == pytest.approx(400e-15)


def test_capacitance_refuses_an_inductive_pad():
    freq = np.logspace(8, 9, 5)
    with pytest.raises(ibis.IbisError, match="not capacitive"):
        ibis.capacitance(freq, 1 / (2j * math.pi * freq * 1e-9))


def test_capacitance_needs_points_in_the_band():
    with pytest.raises(ibis.IbisError, match="fewer than two points"):
        ibis.capacitance([1e6, 1e7], [1j, 2j])


# Thevenin pair

def test_thevenin_pair_of_a_known_divider():
    rgnd, rpower = ibis.thevenin(50.0, 0.85, 1.2)
    assert rgnd == pytest.approx(171.428571, rel=1e-6)
    assert rpower == pytest.approx(70.588235, rel=1e-6)
    assert rgnd * rpower / (rgnd + rpower) == pytest.approx(50.0)
    assert 1.2 * rgnd / (rgnd + rpower) == pytest.approx(0.85)


def test_thevenin_below_mid_rail_puts_the_smaller_resistor_to_ground():
    rgnd, rpower = ibis.thevenin(50.0, 0.3, 1.2)
    assert rgnd == pytest.approx(66.666667, rel=1e-6)
    assert rpower == pytest.approx(200.0, rel=1e-6)
    assert 1.2 * rgnd / (rgnd + rpower) == pytest.approx(0.3)


@pytest.mark.parametrize("leg, vcm", [(50.0, 0.0), (50.0, 1.2), (50.0, -0.1), (0.0, 0.6)])
def test_thevenin_refuses_an_impossible_divider(leg, vcm):
    with pytest.raises(ibis.IbisError):
        ibis.thevenin(leg, vcm, 1.2)


# C_comp columns, both orders

def test_spread_slow_largest():
    columns = ibis.spread({"typical": 400e-15, "slow": 420e-15, "fast": 380e-15})
    assert columns == {"typ": (400e-15, "typical"), "min": (380e-15, "fast"), "max": (420e-15, "slow")}


def test_spread_fast_largest():
    columns = ibis.spread({"typical": 400e-15, "slow": 380e-15, "fast": 420e-15})
    assert columns == {"typ": (400e-15, "typical"), "min": (380e-15, "slow"), "max": (420e-15, "fast")}


def test_spread_typical_may_be_an_extreme():
    columns = ibis.spread({"typical": 450e-15, "slow": 380e-15, "fast": 420e-15})
    assert columns["max"] == (450e-15, "typical")


def test_spread_needs_every_corner():
    with pytest.raises(ibis.IbisError, match="fast"):
        ibis.spread({"typical": 1.0, "slow": 2.0})


# current split

def test_split_passes_when_the_parts_add_up():
    vss, vdd = ibis.clamp_split([1e-3, -2e-3], [4e-4, -2e-3], [6e-4, 0.0], "case")
    assert list(vss) == [4e-4, -2e-3]


def test_split_fails_when_a_path_is_missing():
    with pytest.raises(ibis.IbisError, match="a path is missing"):
        ibis.clamp_split([1e-3], [4e-4], [3e-4], "case")


# the deck on stand-in cells with known answers

STAND_IN = """
.subckt rx_term pad_p pad_n vcm vdd vss
rp pad_p ct 60
rn pad_n ct 60
rcm ct vcm 500
cct ct vss 2p
cpp pad_p vss 300f
cpn pad_n vss 300f
bgp pad_p vss i=min(v(pad_p, vss), 0) / 100
bvp pad_p vdd i=max(v(pad_p, vdd), 0) / 200
bgn pad_n vss i=min(v(pad_n, vss), 0) / 100
bvn pad_n vdd i=max(v(pad_n, vdd), 0) / 200
rlp pad_p vss 1e12
rln pad_n vss 1e12
.ends rx_term

.subckt bias vcm nbias pbias vdd vss
evcm vcm vss vdd vss 0.7
rn nbias vss 1meg
rp pbias vss 1meg
.ends bias

.subckt ffe_buf in_p in_n out_p out_n cal vcm nbias vdd vss
cin_p in_p vss 100f
cin_n in_n vss 100f
rq vdd vss 10k
rcal vdd cal 1meg
ro_p out_p vss 1meg
ro_n out_n vss 1meg
.ends ffe_buf
"""


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ibis_stand_in")
    (folder / "header.spice").write_text(".param vdd=1.2\n")
    (folder / "cells.spice").write_text(STAND_IN)
    (folder / "pad.spice").write_text(ibis.pad_cell(STAND_IN))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return ibis.measure(folder, "typical", 1.2)


def test_stand_in_termination(stand_in):
    vdd, vcm, ct, leg = stand_in["termination"][0]
    assert vdd == 1.2
    assert vcm == pytest.approx(0.84, abs=1e-6)
    assert ct == pytest.approx(0.84, abs=1e-6)
    assert leg == pytest.approx(60, rel=1e-4)


def test_stand_in_capacitance(stand_in):
    rows = np.array(stand_in["ccomp"])
    assert ibis.capacitance(rows[:, 0], rows[:, 1] + 1j * rows[:, 2]) == pytest.approx(400e-15, rel=1e-3)
    assert rows[:, 1] == pytest.approx(1 / 60, rel=1e-4)


# clamps of 100 ohm below vss and 200 ohm above vdd

@pytest.mark.parametrize("name", ["gnd_sweep", "power_sweep"])
def test_stand_in_clamp_split(stand_in, name):
    rows = np.array(stand_in[name])
    pad = rows[:, 0]
    assert rows[:, 2] == pytest.approx(np.minimum(pad, 0) / 100, abs=1e-9)
    assert rows[:, 3] == pytest.approx(np.maximum(pad - 1.2, 0) / 200, abs=1e-9)
    assert rows[:, 1] == pytest.approx(rows[:, 2] + rows[:, 3], abs=1e-9)


def test_stand_in_sweep_spans(stand_in):
    gnd = np.array(stand_in["gnd_sweep"])[:, 0]
    power = np.array(stand_in["power_sweep"])[:, 0]
    assert gnd[0] == pytest.approx(-1.2) and gnd[-1] == pytest.approx(2.4)
    assert 1.2 - power[-1] == pytest.approx(-1.2) and 1.2 - power[0] == pytest.approx(2.4)


# pad cell

def test_pad_cell_drops_the_termination():
    text = ibis.pad_cell((spice.ROOT / "spice" / "rx_term.sp").read_text())
    assert text.startswith(".subckt rx_pad pad_p pad_n vdd vss")
    assert "rppd" not in text and " ct " not in text
    assert text.count("diodevdd_2kv") == 2 and text.count("diodevss_2kv") == 2
    assert text.count("cap_cmim") == 2


def test_pad_cell_without_termination_fails():
    cell = ".subckt rx_term pad_p pad_n vcm vdd vss\ncpp pad_p vss 200f\n.ends rx_term\n"
    with pytest.raises(ibis.IbisError, match="no termination"):
        ibis.pad_cell(cell)


def test_pad_cell_with_other_ports_fails():
    with pytest.raises(ibis.IbisError, match="ports"):
        ibis.pad_cell(".subckt rx_term pad_p pad_n vdd vss\nrp pad_p ct 50\n.ends\n")


# sweep tables

def test_short_table_reads():
    table = ibis.read_table(SHORT)
    assert table["termination"][0] == pytest.approx([1.2, 0.85, 0.85, 50])
    assert table["gnd_sweep"].shape == (3, 4)


def copy_with(tmp_path, old, new):
    text = SHORT.read_text()
    assert old in text
    path = tmp_path / "typical.txt"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("-0.0595 -0.0005", "-0.0595 -0.0O05", "not a number"),
    ("0.0001 0.0699", "0.0001", "values where"),
    ("[power_sweep]", "[power]", "unknown section"),
    ("freq_hz re_y_s im_y_s c_f", "freq_hz im_y_s re_y_s c_f", "columns are"),
    ("1.2 0.85 0.85 50", "1.2 0.85 0.85 nan", "not finite"),
    ("2.4 0.07 0.0001 0.0699\n\n[power_sweep]", "-2.4 0.07 0.0001 0.0699\n\n[power_sweep]", "do not rise"),
])
def test_garbled_table_fails_with_its_line(tmp_path, old, new, message):
    path = copy_with(tmp_path, old, new)
    with pytest.raises(ibis.IbisError, match=message) as caught:
        ibis.read_table(path)
    assert str(path) in str(caught.value)


def test_table_without_a_section_fails(tmp_path):
    text = SHORT.read_text()
    path = tmp_path / "typical.txt"
    path.write_text(text[:text.index("[power_sweep]")])
    with pytest.raises(ibis.IbisError, match=r"no \[power_sweep\] section"):
        ibis.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ibis.IbisError, match="missing sweep table"):
        ibis.read_table(tmp_path / "slow.txt")


def test_writer_stops_on_a_missing_corner(tmp_path):
    for corner in ("typical", "slow"):
        shutil.copy(ibis.SWEEPS / f"{corner}.txt", tmp_path / f"{corner}.txt")
    with pytest.raises(ibis.IbisError, match="fast.txt"):
        ibis.main(["write", "--sweeps", str(tmp_path), "--out", str(tmp_path / "out.ibs")])
    assert not (tmp_path / "out.ibs").exists()


def test_command_reports_a_missing_sweep(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mekar.ibis", "write", "--sweeps", str(tmp_path),
                           "--out", str(tmp_path / "out.ibs")], cwd=spice.ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("ibis: missing sweep table") and "make ibis" in done.stderr


def test_writer_stops_on_a_garbled_corner(tmp_path):
    for corner in ibis.CORNERS:
        shutil.copy(ibis.SWEEPS / f"{corner}.txt", tmp_path / f"{corner}.txt")
    slow = tmp_path / "slow.txt"
    slow.write_text(slow.read_text().replace("[gnd_sweep]", "[gnd_sweep]\npad_v i_pad_a i_vss_a i_vdd_a\n1 2"))
    with pytest.raises(ibis.IbisError, match="slow.txt"):
        ibis.main(["write", "--sweeps", str(tmp_path), "--out", str(tmp_path / "out.ibs")])


# the committed file

@pytest.fixture(scope="module")
def committed():
    # IBISModel opens only the .ibs; the AMI library and .ami file it names are not needed to load it
    return IBISModel(str(ibis.IBIS_FILE))


@pytest.fixture(scope="module")
def sweeps():
    return ibis.read_sweeps(ibis.SWEEPS)


def test_committed_file_is_the_writer_output():
    assert ibis.IBIS_FILE.read_text() == ibis.write_ibis(ibis.read_sweeps(ibis.SWEEPS))


def test_committed_file_says_it_is_generated():
    head = ibis.IBIS_FILE.read_text().splitlines()[0]
    assert "Generated by make ibis" in head and "python3 -m mekar.ibis" in head


def test_committed_file_loads_clean(committed):
    assert committed.ibis_parsing_errors == "Success!"
    model = committed.get_model(ibis.MODEL)
    assert model.mtype == "Input"
    assert (model.dll_file, model.ami_file) == ("mekar_rx_ami.so", "mekar_rx.ami")
    assert set(committed.model_dict["components"]["MEKAR_RX"].pins) == {"1(pad_p)", "2(pad_n)"}
    assert model.trange == [27, 105, -20]
    assert model.vrange == [1.2, 1.14, 1.26]


def test_committed_ccomp_is_the_sweeps(committed, sweeps):
    found = ibis.figures(sweeps)
    columns = ibis.spread({corner: found[corner]["ccomp"] for corner in ibis.CORNERS})
    expected = [columns[key][0] for key in ("typ", "min", "max")]
    assert committed.get_model(ibis.MODEL).ccomp == pytest.approx(expected, rel=2e-4)
    assert expected[0] == pytest.approx(np.mean(sweeps["typical"]["ccomp"][:, 3]), rel=1e-5)


def test_committed_gnd_clamp_point_is_the_sweep(committed, sweeps):
    curve = committed.get_model(ibis.MODEL).iv_data.curves["gnd_clamp"]
    assert curve.v[0] == pytest.approx(-1.2)
    assert curve.i_typ[0] == pytest.approx(sweeps["typical"]["gnd_sweep"][0, 2], rel=1e-4)
    assert curve.i_min[0] == pytest.approx(sweeps["slow"]["gnd_sweep"][0, 2], rel=1e-4)
    assert curve.i_max[0] == pytest.approx(sweeps["fast"]["gnd_sweep"][0, 2], rel=1e-4)


def test_committed_power_clamp_point_is_the_sweep(committed, sweeps):
    # the POWER Clamp's lowest voltage, vdd - Vpad = -1.2 V, is the last pad voltage of each sweep
    curve = committed.get_model(ibis.MODEL).iv_data.curves["power_clamp"]
    assert curve.v[0] == pytest.approx(-1.2)
    assert curve.i_typ[0] == pytest.approx(sweeps["typical"]["power_sweep"][-1, 3], rel=1e-4)
    assert curve.i_min[0] == pytest.approx(sweeps["slow"]["power_sweep"][-1, 3], rel=1e-4)
    assert sweeps["slow"]["power_sweep"][-1, 0] == pytest.approx(1.14 + 1.2)
    assert curve.i_typ[0] > 1e-3


def test_committed_termination_is_the_leg(committed, sweeps):
    # the input impedance at vcm is the termination submodel in parallel with the clamps, which are off there
    leg = sweeps["typical"]["termination"][0, 3]
    assert committed.get_model(ibis.MODEL).zin == pytest.approx(leg, rel=1e-3)


def test_committed_termination_divides_to_vcm(committed, sweeps):
    submodel = committed.model_dict["submodels"][ibis.SUBMODEL]
    gnd = dict((voltage, currents) for voltage, currents in submodel["gnd_clamp"])
    power = dict((voltage, currents) for voltage, currents in submodel["power_clamp"])
    for column, corner in enumerate(ibis.CORNERS):
        vdd, vcm, _, leg = sweeps[corner]["termination"][0]
        conductance_gnd = gnd[2.4][column] / 2.4

        # the POWER Clamp's voltage is vdd - Vpad and its current flows into the pad
        conductance_power = -power[2.4][column] / 2.4
        assert conductance_gnd + conductance_power == pytest.approx(1 / leg, rel=1e-3)
        assert vdd * conductance_power / (conductance_gnd + conductance_power) == pytest.approx(vcm, rel=1e-3)
