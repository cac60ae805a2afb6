"""Checks of mekar.load_noise: the tap cells' noise sorted into pass gates, fingers and load."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

from benchlog import figure, figures_from
from mekar import load_noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "load_noise"

# device path in hierarchy.sp, the same device in flat.sp, its kind, its model's noise sources and their values
DEVICES = [
    ("xt0.xsap.xp", "xd1", "gate", "pmos", {"idid": 3e-4, "igig": 1e-4}),
    ("xt0.xsap.xn", "xd2", "gate", "nmos", {"idid": 1e-5}),
    ("xt0.xsbn.xp", "xd3", "gate", "pmos", {"idid": 2e-4}),
    ("xt0.xg0.xa", "xd5", "finger", "nmos", {"idid": 4e-4, "flicker": 1e-5}),
    ("xt0.xg0.xb", "xd6", "finger", "nmos", {"idid": 5e-4}),
    ("xt0.xg0.xleg", "xd7", "load", "nmos", {"idid": 1e-6}),
    ("xrlp", "xd10", "load", "res", {"body thermal noise": 6e-4, "end 1 resistance thermal noise": 1e-4}),
    ("xrln", "xd11", "load", "res", {"body thermal noise": 7e-4}),
    ("xpsp", "xd12", "load", "pmos", {"idid": 9e-4, "igig": 2e-4}),
    ("xnsp", "xd13", "load", "nmos", {"idid": 3e-5}),
    ("xm1", "xd14", "load", "nmos", {"idid": 2e-5}),
]
OUTSIDE = {"n.xffe.xbuf.xm1.nsg13_lv_nmos_idid": 1.1e-3, "r.xffe.rw_idid": 2e-4}


def inner(model):
    return {"pmos": "nsg13_lv_pmos", "nmos": "nsg13_lv_nmos", "res": "nr1"}[model]


def parts_text(flat=False, total_scale=1.0, bare=True, extra=""):
    """ngspice's print of a noise2 plot for the devices above, each OSDI device with its own wrong total."""
    lines, power = [], 0.0
    for path, flat_name, _, model, sources in DEVICES:
        device = f"n.xffe.xtaps.{flat_name if flat else path}.{inner(model)}"
        if bare:
            lines.append(f"onoise_total_{device} = 8.5e+01")
        for source, value in sources.items():
            lines.append(f"onoise_total_{device}_{source} = {value:.10e}")
            power += value * value
    for name, value in OUTSIDE.items():
        lines.append(f"onoise_total_{name} = {value:.10e}")
        power += value * value
    lines.insert(0, f"onoise_total = {total_scale * math.sqrt(power):.10e}")
    lines.insert(1, f"inoise_total = {3 * math.sqrt(power):.10e}")
    return "\n".join(lines) + "\n" + extra


def expected(kind):
    return 1e3 * math.sqrt(sum(value * value for _, _, found, _, sources in DEVICES if found == kind
                               for value in sources.values()))


def run(tmp_path, netlist, text, instance="xffe.xtaps"):
    parts = tmp_path / "parts.txt"
    parts.write_text(text)
    result = subprocess.run([sys.executable, "-m", "mekar.load_noise", "--instance", instance, "--parts", str(parts),
                             "--netlist", str(CASES / netlist)], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    return result, figures_from(result.stdout)


@pytest.mark.parametrize("netlist, flat", [("hierarchy.sp", False), ("flat.sp", True)])
def test_known_shares(tmp_path, netlist, flat):
    result, found = run(tmp_path, netlist, parts_text(flat=flat))
    assert result.returncode == 0, result.stderr
    for kind in ("load", "gate", "finger"):
        assert figure(found, f"{kind}_noise_mv") == pytest.approx(expected(kind), rel=1e-5), kind
    # the three shares differ, so a swapped kind cannot pass
    assert len({round(expected(kind), 6) for kind in ("load", "gate", "finger")}) == 3


def test_device_totals_are_left_out(tmp_path):
    # OSDI devices print a wrong total under their bare name; with it counted the sum could not agree
    with_bare, _ = run(tmp_path, "hierarchy.sp", parts_text(bare=True))
    without, found = run(tmp_path, "hierarchy.sp", parts_text(bare=False))
    assert with_bare.returncode == 0 and without.returncode == 0
    assert figure(found, "load_noise_mv") == pytest.approx(expected("load"), rel=1e-5)


def test_sources_that_do_not_add_up_fail(tmp_path):
    result, found = run(tmp_path, "hierarchy.sp", parts_text(total_scale=1.1))
    assert result.returncode != 0
    assert not found
    assert "add up" in result.stderr


def test_garbled_line_fails(tmp_path):
    result, found = run(tmp_path, "hierarchy.sp", parts_text(extra="onoise_total_n.xffe.xtaps.xm1.nsg13_lv_nmos_igig = nan\n"))
    assert result.returncode != 0 and not found
    result, found = run(tmp_path, "hierarchy.sp", parts_text(extra="onoise_total_n.xffe.xtaps.xm1.nsg13_lv_nmos_igig = x\n"))
    assert result.returncode != 0 and not found


def test_missing_total_fails(tmp_path):
    text = "\n".join(line for line in parts_text().splitlines() if not line.startswith("onoise_total ="))
    result, found = run(tmp_path, "hierarchy.sp", text)
    assert result.returncode != 0 and not found
    assert "no onoise_total" in result.stderr


def test_source_of_no_device_fails(tmp_path):
    text = parts_text(extra="onoise_total_n.xffe.xtaps.xghost.nsg13_lv_nmos_idid = 0.0\n")
    result, found = run(tmp_path, "hierarchy.sp", text)
    assert result.returncode != 0 and not found
    assert "xghost" in result.stderr


def test_wrong_instance_fails(tmp_path):
    # every source then lies outside the tap cells
    result, found = run(tmp_path, "hierarchy.sp", parts_text(), instance="xdut")
    assert result.returncode != 0 and not found
    assert "no noise source lies inside" in result.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    parts = tmp_path / "parts.txt"
    parts.write_text(parts_text())
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* no tap cells\n.subckt other a b\nr1 a b 1k\n.ends other\n")
    result = subprocess.run([sys.executable, "-m", "mekar.load_noise", "--instance", "xffe.xtaps", "--parts", str(parts),
                             "--netlist", str(netlist)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no .subckt ffe_taps" in result.stderr


def test_classify_by_connection():
    circuits = load_noise.subcircuits((CASES / "hierarchy.sp").read_text(), "hierarchy.sp")
    ports, leaves = load_noise.flatten(circuits, "ffe_taps")
    kinds = load_noise.classify(ports, leaves)
    assert {path: kind for path, kind in kinds.items() if kind != "load"} == {
        "xt0.xsap.xn": "gate", "xt0.xsap.xp": "gate", "xt0.xsbn.xn": "gate", "xt0.xsbn.xp": "gate",
        "xt0.xg0.xa": "finger", "xt0.xg0.xb": "finger", "xt0.xg1.xa": "finger", "xt0.xg1.xb": "finger"}
    # a finger's tail is its own net inside the group, named in the tap cells' scope
    assert leaves["xt0.xg1.xa"][1][:3] == ["sum_n", "xt0.ga", "xt0.xg1.tail"]


def test_cell_without_its_summing_ports_fails(tmp_path):
    result, found = run(tmp_path, "renamed_ports.sp", parts_text())
    assert result.returncode != 0 and not found
    assert "no port sum_n, sum_p" in result.stderr
