import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "gds_fix.py"
spec = importlib.util.spec_from_file_location("gds_fix", SCRIPT)
gds_fix = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gds_fix)


def box(cell, layout, pair, x1, y1, x2, y2):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))


def resistor(layout, name):
    """One 0.5 x 12 um resistor as Magic writes it: heads on GatPoly, the body on PolyRes."""
    cell = layout.create_cell(name)
    box(cell, layout, (5, 0), -0.25, 6.0, 0.25, 6.43)
    box(cell, layout, (5, 0), -0.25, -6.43, 0.25, -6.0)
    box(cell, layout, (128, 0), -0.25, -6.0, 0.25, 6.0)
    box(cell, layout, (14, 0), -0.43, -6.61, 0.43, 6.61)
    box(cell, layout, (28, 0), -0.45, -6.0, 0.45, 6.0)
    return cell


@pytest.fixture
def gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x in (("ld_rhigh", 0.0), ("ld_rppd", 5.0)):
        top.insert(db.DCellInstArray(resistor(layout, name).cell_index(), db.DTrans(x, 0.0)))
    path = tmp_path / "in.gds"
    layout.write(str(path))
    return path


def shapes(path, cell, pair):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(cell).shapes(index))


def test_extblock_covers_poly_with_margin(gds):
    assert gds_fix.main([str(gds)]) == 0
    for cell in ("ld_rhigh", "ld_rppd"):
        extblock = shapes(gds, cell, (111, 0))
        assert extblock.bbox().to_dtype(0.001) == db.DBox(-0.43, -6.61, 0.43, 6.61)


def test_nsd_only_on_rhigh(gds):
    assert gds_fix.main([str(gds)]) == 0
    assert shapes(gds, "ld_rhigh", (7, 0)).bbox() == shapes(gds, "ld_rhigh", (14, 0)).bbox()
    assert shapes(gds, "ld_rppd", (7, 0)).is_empty()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.gds" in result.stderr


def test_no_resistor_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("top")
    box(cell, layout, (8, 0), 0, 0, 1, 1)
    path = tmp_path / "plain.gds"
    layout.write(str(path))
    assert gds_fix.main([str(path)]) == 1


def test_extblock_joins_bodies_closer_than_its_spacing(tmp_path):
    # two bodies of one cell 0.48 um apart leave their blocks 0.12 um apart, under EXTB.b's 0.31
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tp_res2")
    for x in (-0.74, 0.74):
        box(cell, layout, (5, 0), x - 0.5, 4.0, x + 0.5, 4.43)
        box(cell, layout, (5, 0), x - 0.5, -4.43, x + 0.5, -4.0)
        box(cell, layout, (128, 0), x - 0.5, -4.0, x + 0.5, 4.0)
    box(cell, layout, (14, 0), -1.42, -4.61, 1.42, 4.61)
    box(cell, layout, (28, 0), -1.44, -4.0, 1.44, 4.0)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert gds_fix.main([str(path)]) == 0
    extblock = shapes(path, "tp_res2", (111, 0)).merged()
    assert extblock.count() == 1
    assert extblock.bbox().to_dtype(0.001) == db.DBox(-1.42, -4.61, 1.42, 4.61)


def test_extblock_keeps_distant_bodies_apart(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tp_res2")
    for x in (-2.0, 2.0):
        box(cell, layout, (5, 0), x - 0.5, 4.0, x + 0.5, 4.43)
        box(cell, layout, (128, 0), x - 0.5, -4.0, x + 0.5, 4.0)
    box(cell, layout, (14, 0), -2.7, -4.61, 2.7, 4.61)
    box(cell, layout, (28, 0), -2.7, -4.0, 2.7, 4.0)
    path = tmp_path / "apart.gds"
    layout.write(str(path))
    assert gds_fix.main([str(path)]) == 0
    assert shapes(path, "tp_res2", (111, 0)).merged().count() == 2
