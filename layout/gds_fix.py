"""Adds the layers that Magic leaves off its rppd and rhigh resistors to a GDS."""

import argparse
import re
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Rppd.d and Rhi.e want EXTBlock 0.18 um around the whole resistor poly
ENCLOSURE_UM = 0.18
# EXTB.b: gaps under 0.31 um between the blocks of one cell's bodies are filled
SPACE_UM = 0.31


def region(cell, layout, pair):
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def fix(path, rhigh_cells=r"rhigh", out=None):
    """Returns the number of resistor cells changed. Raises OSError or RuntimeError on a bad file."""
    layout = db.Layout()
    layout.read(path)
    pattern = re.compile(rhigh_cells)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    close = int(round(SPACE_UM / 2 / layout.dbu)) + 1
    changed = 0

    for cell in layout.each_cell():
        bodies = region(cell, layout, POLYRES) & region(cell, layout, PSD) & region(cell, layout, SALBLOCK)
        if bodies.is_empty():
            continue
        poly = (region(cell, layout, GATPOLY) + region(cell, layout, POLYRES)).merged().interacting(bodies)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(poly.sized(grow).merged().sized(close).sized(-close))

        # rhigh wants nSD identical to its pSD (Rhi.b); Magic draws the pSD only
        if pattern.search(cell.name):
            cell.shapes(layout.layer(*NSD)).insert(region(cell, layout, PSD).interacting(bodies).merged())
        changed += 1

    layout.write(out or path)
    return changed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--rhigh", default=r"rhigh", help="regular expression for the names of cells that hold rhigh")
    parser.add_argument("--out", help="write here instead of over the input")
    args = parser.parse_args(argv)
    try:
        count = fix(args.gds, args.rhigh, args.out)
    except (OSError, RuntimeError) as error:
        print(f"gds_fix: {args.gds}: {error}", file=sys.stderr)
        return 1
    if count == 0:
        print(f"gds_fix: {args.gds}: no rppd or rhigh body found", file=sys.stderr)
        return 1
    print(f"gds_fix: {count} resistor cells in {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
