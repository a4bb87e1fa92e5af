#!/usr/bin/env python3
# Generates the GDS test layouts of layout/check_rules.py (LU.b and wide-line space) into a folder
import sys
from pathlib import Path

import gdstk

# SG13G2 layer numbers, written out here so that a wrong layer in the rule script shows
ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def substrate_tie(cell, x, y):
    box(cell, ACTIV, x, y, x + 2, y + 2)
    box(cell, PSD, x - 0.2, y - 0.2, x + 2.2, y + 2.2)


def n_plus(cell, x1, y1, x2, y2):
    box(cell, ACTIV, x1, y1, x2, y2)
    box(cell, NSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def pair(cell, metal, x, y, wide, narrow, space, run, length=None):
    """A wide line and a narrow one above it, side by side over run."""
    layer = METAL[metal]
    box(cell, layer, x, y, x + (length or run), y + wide)
    box(cell, layer, x, y + wide + space, x + run, y + wide + space + narrow)


# LU.b
# The tie sits at (0..2, 0..2). The far end of the N+ strip is 19.5 um (pass) or 20.5 um (fail)
# from it. A P+ area inside an NWell beside the strip's end is no substrate tie, and an N+ area
# inside an NWell needs none.

def lu_b(passing):
    cell = gdstk.Cell("lu_b_pass" if passing else "lu_b_fail")
    substrate_tie(cell, 0, 0)
    end = 21.5 if passing else 22.5
    n_plus(cell, 10, 0, end, 2)

    box(cell, NWELL, 40, -4, 60, 6)
    n_plus(cell, 45, 0, 55, 2)
    if not passing:
        box(cell, NWELL, 24, -2, 30, 4)
        box(cell, ACTIV, 25.5, 0, 27.5, 2)
        box(cell, PSD, 25.3, -0.2, 27.7, 2.2)

        # corner (31, 31) is hypot(29, 29) = 41.012 um from the tie's corner (2, 2)
        n_plus(cell, 30, 30, 31, 31)
    return cell


# Wide-line space
# Rows are 30 um apart on y. Every pass row sits at the limit or just outside a rule's scope
# (width, run, layer). Every fail row misses by a space of its own, so a layer mix-up shows.

def space_pass():
    cell = gdstk.Cell("space_pass")
    pair(cell, "Metal1", 0, 0, 0.5, 0.2, 0.22, 5)
    pair(cell, "Metal1", 10, 0, 0.5, 0.2, 0.20, 0.9, 5)
    pair(cell, "Metal1", 20, 0, 0.28, 0.28, 0.19, 5)
    pair(cell, "Metal1", 0, 30, 12, 0.5, 0.30, 9.5, 20)
    pair(cell, "Metal1", 30, 30, 9.5, 0.5, 0.30, 20)
    pair(cell, "Metal1", 60, 30, 12, 12, 0.60, 12)
    for row, metal in enumerate(["Metal2", "Metal3", "Metal4", "Metal5"]):
        y = 60 + 30 * row
        pair(cell, metal, 0, y, 0.5, 0.2, 0.24, 5)
        pair(cell, metal, 10, y, 0.5, 0.2, 0.22, 0.9, 5)
        pair(cell, metal, 20, y, 0.38, 0.38, 0.22, 5)
        pair(cell, metal, 30, y, 12, 0.5, 0.30, 9.5, 20)
        pair(cell, metal, 60, y, 9.5, 0.5, 0.30, 20)
    pair(cell, "TopMetal2", 0, 200, 6, 2, 4.0, 45, 80)
    pair(cell, "TopMetal2", 0, 230, 4.5, 2, 4.0, 60)
    pair(cell, "TopMetal1", 0, 260, 6, 2, 4.0, 60)
    return cell


# (rule, metal, wide, space, run) of each fail row, as the test expects them
SPACE_FAILS = [
    ("M1.e", "Metal1", 0.5, 0.20, 1.5),
    ("M1.f", "Metal1", 12, 0.40, 12),
    ("Mn.e", "Metal2", 0.5, 0.23, 2),
    ("Mn.e", "Metal3", 0.5, 0.225, 2),
    ("Mn.e", "Metal4", 0.5, 0.22, 2),
    ("Mn.e", "Metal5", 0.5, 0.215, 2),
    ("Mn.f", "Metal3", 12, 0.50, 11),
    ("TM2.bR", "TopMetal2", 6, 4.0, 60),
]


def space_fail():
    cell = gdstk.Cell("space_fail")
    for row, (_, metal, wide, space, run) in enumerate(SPACE_FAILS):
        narrow = 2 if metal.startswith("Top") else 0.3
        pair(cell, metal, 0, 30 * row, wide, narrow, space, run)
    return cell


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in (lu_b(True), lu_b(False), space_pass(), space_fail()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(folder / f"{cell.name}.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    main(Path(sys.argv[1]))
