#!/usr/bin/env python3
# Latch-up tie distance (LU.b) and wide-line spacing on SG13G2 GDS files
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LU_B = 20.0

# (rule, metal, width, run, space) in um. A rule applies beside lines wider than its width, over
# parallel runs longer than its run.
SPACE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACE_RULES += [("Mn.e", metal, 0.39, 1.0, 0.24), ("Mn.f", metal, 10.0, 10.0, 0.6)]
SPACE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Circle for growing the ties: vertices lie on the radius, so the grown tie is never larger than
# the true 20 um zone.
CIRCLE_POINTS = 512


class CheckError(Exception):
    pass


def read_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's layer map cannot be read")
    path = Path(root) / LAYER_MAP
    if not path.is_file():
        raise CheckError(f"no layer map at {path}")
    text = path.read_text()
    layers = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    needed = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
              "IND.drawing"] + [f"{rule[1]}.drawing" for rule in SPACE_RULES]
    missing = [name for name in needed if name not in layers]
    if missing:
        raise CheckError(f"layer map {path} lacks {', '.join(missing)}")
    return layers


def load(path):
    if not path.is_file():
        raise CheckError("file not found")
    if path.stat().st_size == 0:
        raise CheckError("empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"unreadable: {str(error).splitlines()[0]}")
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError("no cells")
    if all(layout.cell(index).is_empty() for index in range(layout.cells())):
        raise CheckError("no shapes")
    return layout, tops


def region(layout, cell, layers, name):
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f})")


# LU.b

def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(area, ties, radius):
    return (area - ties.minkowski_sum(circle(radius))).is_empty()


def farthest(area, ties, low, dbu):
    """Largest distance in um from a point of area to the nearest tie, to 1 nm."""
    span = area.bbox() + ties.bbox()
    high = math.hypot(span.width(), span.height()) + 2
    near = ties.interacting(db.Region(area.bbox().enlarged(int(high), int(high))))
    low = int(low / dbu)
    while high - low > 1:
        middle = (low + high) // 2
        if covered(area, near, middle):
            high = middle
        else:
            low = middle
    return high * dbu


def check_lu_b(layout, cell, layers):
    dbu = layout.dbu
    outside = (db.Region(cell.bbox()) - region(layout, cell, layers, "NWell.drawing")
               - region(layout, cell, layers, "PWell.block"))
    active = region(layout, cell, layers, "Activ.drawing")
    p_plus = region(layout, cell, layers, "pSD.drawing")
    n_active = active - (p_plus + region(layout, cell, layers, "nSD.block"))
    n_plus = n_active & outside
    ties = (active & p_plus) & outside

    if n_plus.is_empty():
        return [], "no N+ area outside an NWell"
    if ties.is_empty():
        return [(n_plus.bbox(), None)], "no substrate tie"

    limit = round(LU_B / dbu)
    beyond = n_plus - ties.minkowski_sum(circle(limit))
    violations = []
    for piece in beyond.each_merged():
        area = db.Region(piece)
        violations.append((piece.bbox(), farthest(area, ties, LU_B, dbu)))
    worst = max([item[1] for item in violations] or [farthest(n_plus, ties, 0, dbu)])
    return violations, f"farthest N+ {worst:.2f} um from a substrate tie"


# wide-line space

def run_length(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    direction = db.DVector(first.d()) / length
    along = [direction.sprod(db.DVector(point - first.p1))
             for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(along)) - max(0.0, min(along)))


def check_space(layout, cell, layers):
    dbu = layout.dbu
    violations = []
    for rule, metal, width, run, space in SPACE_RULES:
        shapes = region(layout, cell, layers, f"{metal}.drawing")
        if metal == "TopMetal2":
            shapes = shapes - region(layout, cell, layers, "IND.drawing")
        half = round(width / 2 / dbu)
        wide = shapes.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = shapes.separation_check(wide, round(space / dbu), False, db.Region.Projection,
                                        None, round(run / dbu) + 1, None)
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted([str(pair.first), str(pair.second)]))
            if key in seen:
                continue
            seen.add(key)
            gap = pair.distance() * dbu
            violations.append((rule, metal, pair.bbox(), gap, space, run_length(pair) * dbu))
    return violations


def check_file(path, layers):
    """Print the lines of one file; return True when every rule passes."""
    try:
        layout, tops = load(path)
    except CheckError as error:
        print(f"{path} LU.b ERROR: {error}")
        print(f"{path} wide-space ERROR: {error}")
        return False

    dbu = layout.dbu
    clean = True
    for cell in tops:
        where = f"{path} {cell.name}"

        violations, summary = check_lu_b(layout, cell, layers)
        state = "FAIL" if violations else "pass"
        count = f"{len(violations)} violations, " if violations else ""
        print(f"{where} LU.b {state}: {count}{summary} (max {LU_B:g} um)")
        for box, distance in violations:
            found = "with no substrate tie in the cell" if distance is None else \
                f"{distance:.3f} um from a substrate tie"
            print(f"  LU.b {box_text(box, dbu)} N+ {found}")
        clean = clean and not violations

        violations = check_space(layout, cell, layers)
        state = "FAIL" if violations else "pass"
        print(f"{where} wide-space {state}: {len(violations)} violations on Metal1 to Metal5 and TopMetal2")
        for rule, metal, box, gap, space, run in violations:
            print(f"  {rule} {metal} {box_text(box, dbu)} space {gap:.3f} um < {space:g} um, "
                  f"run {run:.3f} um")
        clean = clean and not violations
    return clean


def main(arguments):
    if not arguments:
        print("usage: check_rules.py FILE.gds ...", file=sys.stderr)
        return 2
    try:
        layers = read_layer_map()
    except CheckError as error:
        print(f"ERROR: {error}")
        return 2
    results = [check_file(Path(name), layers) for name in arguments]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
