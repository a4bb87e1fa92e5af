#!/usr/bin/env python3
# Draws the pocketsense core cells, one GDS a cell in build/layout/ (python3 layout/draw_core.py [CELL ...]).
import os
import sys
import tempfile

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")

# layers
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0),
    "m2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0),
    "nwell": (31, 0), "tgo": (44, 0), "via3": (49, 0), "m4": (50, 0),
    "mim": (36, 0), "vmim": (129, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "extblock": (111, 0), "polyres": (128, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "topmetal1": (126, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "topmetal1": (126, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUT = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}

# Shapes of the kit's cells that this script draws itself or that carry no
# device: pins and texts would become stray ports, nBuLay breaks NBL rules.
DROPPED = {(8, 2), (5, 2), (31, 2), (63, 0), (32, 0), (10, 2), (36, 2), (126, 2)}

GRID = 0.005

# comparator unit orders: A and B are the two halves of the input pair and of the mirror load, D a dummy
PAIR_ORDER = "DABBAABBAD"
LOAD_ORDER = (("l2", "DBAD"), ("l1", "DABD"))


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer] if isinstance(layer, str) else layer
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def wire(cell, layer, points, width=0.2):
    """Manhattan wire through points, each end carried half a width past its point."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


# kit devices
class Device:
    """A kit device placed in a cell, with its shapes in the cell's coordinates."""

    def __init__(self, shapes, x, y):
        def moved(box):
            return (snap(box[0] + x), snap(box[1] + y), snap(box[2] + x), snap(box[3] + y))

        self.strips = sorted(set(moved(b) for b in shapes.get((8, 0), [])))
        self.gates = sorted(set(moved(b) for b in shapes.get((5, 0), [])))
        activ = max(shapes.get((1, 0), [(0, 0, 0, 0)]), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.activ = moved(activ)
        boxes = [moved(b) for layer in shapes.values() for b in layer]
        self.box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                    max(b[2] for b in boxes), max(b[3] for b in boxes))


_kit_cache = {}


def kit_cell(kind, params, rotation=0):
    """Flattened polygons of one kit PCell, by layer, turned by rotation degrees, with the lower left
    of its Activ (of its MIM or poly where it has none) at the origin."""
    key = (kind, tuple(sorted(params.items())), rotation)
    if key in _kit_cache:
        return _kit_cache[key]
    layout = kdb.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    if device is None:
        raise ValueError(f"no kit cell {kind}")
    top = layout.create_cell("top")
    top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(rotation // 90, False, 0, 0)))
    top.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "device.gds")
        layout.write(path)
        library = gdstk.read_gds(path)
    cell = [c for c in library.cells if c.name == "top"][0]
    polygons = {}
    for polygon in cell.polygons:
        layer = (polygon.layer, polygon.datatype)
        if layer in DROPPED:
            continue
        polygons.setdefault(layer, []).append(polygon)
    activ = polygons.get((1, 0)) or polygons.get((36, 0)) or polygons.get((5, 0))
    origin = min(p.bounding_box()[0][0] for p in activ), min(p.bounding_box()[0][1] for p in activ)
    for layer in polygons.values():
        for polygon in layer:
            polygon.translate(-origin[0], -origin[1])
    _kit_cache[key] = polygons
    return polygons


def place(cell, kind, x, y, rotation=0, **params):
    """Places a kit PCell (nmosHV, pmosHV, nmos, pmos, rhigh, rppd, cmim) with the lower left of its
    Activ (of its MIM or poly where it has none) at (x, y), turned by rotation degrees counterclockwise.
    Parameters are the PCell's, as strings with units."""
    polygons = kit_cell(kind, params, rotation)
    shapes = {}
    for layer, items in polygons.items():
        for polygon in items:
            copy = polygon.copy()
            copy.translate(x, y)
            cell.add(copy)
            (x0, y0), (x1, y1) = polygon.bounding_box()
            shapes.setdefault(layer, []).append((x0, y0, x1, y1))
    return Device(shapes, x, y)


# contacts and vias
def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """An array of square cuts, centred in a box."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1) / 2 - (nx * pitch - space) / 2
    bottom = (y0 + y1) / 2 - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            xa, ya = left + i * pitch, bottom + j * pitch
            rect(cell, layer, xa, ya, xa + size, ya + size)


def via(cell, x, y, bottom, top, nx=1, ny=1):
    """Via stack centred at (x, y) from bottom (poly, activ or a metal) up to a metal, with landing pads.
    An inner pad of Metal2 and above is 0.38 um square to meet the minimum area."""
    pitch = 0.41
    width, height = (nx - 1) * pitch, (ny - 1) * pitch
    centres = [(x - width / 2 + i * pitch, y - height / 2 + j * pitch) for i in range(nx) for j in range(ny)]
    if bottom in ("poly", "activ"):
        rect(cell, bottom, x - (0.3 + width) / 2, y - (0.3 + height) / 2, x + (0.3 + width) / 2, y + (0.3 + height) / 2)
        for cx, cy in centres:
            rect(cell, "cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        levels = METALS[:METALS.index(top) + 1]
        first = -1
    else:
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        first = 0
    for index, metal in enumerate(levels):
        inner = index != first and index != len(levels) - 1
        side = 0.38 if inner and metal != "m1" else 0.3
        rect(cell, metal, x - (side + width) / 2, y - (side + height) / 2,
             x + (side + width) / 2, y + (side + height) / 2)
        if index < len(levels) - 1:
            for cx, cy in centres:
                rect(cell, CUT[metal], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def strip_vias(cell, x0, y0, x1, y1, bottom="m1", top="m2"):
    """Vias along a vertical Metal strip, the strip itself and the upper metal over it."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    width = max(x1 - x0, 0.3)
    xc = (x0 + x1) / 2
    for metal in levels:
        rect(cell, metal, xc - width / 2, y0, xc + width / 2, y1)
        if metal in CUT and metal != top:
            cuts(cell, CUT[metal], xc - 0.1, y0 + 0.05, xc + 0.1, y1 - 0.05, 0.19, 0.22)


# ties
def tap(cell, kind, x0, y0, x1, y1, contacts=True):
    """Substrate (ptap) or well (ntap) tie: Activ, its implant, contacts and Metal1. The ntap's NWell is the caller's."""
    rect(cell, "activ", x0, y0, x1, y1)
    if kind == "ptap":
        rect(cell, "psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    rect(cell, "m1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    if contacts:
        cuts(cell, "cont", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, 0.16, 0.18)


# ports
def port(cell, name, layer, x0, y0, x1, y1):
    """Port label: pin shape over the metal, and the name as text in its middle."""
    rect(cell, PIN[layer], x0, y0, x1, y1)
    rect(cell, layer, x0, y0, x1, y1)
    number, datatype = TEXT[layer]
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=datatype))


def write(cell):
    os.makedirs(OUT, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(os.path.join(OUT, cell.name + ".gds"))


# MOS helpers
def gate_tie(cell, device, side, y, x=None, to="m1"):
    """Carries every gate of a device by poly to height y above or below it, joins them
    there and puts a contact (and vias up to 'to') at x."""
    gates = device.gates
    for x0, y0, x1, y1 in gates:
        if side == "top":
            rect(cell, "poly", x0, y1 - 0.01, x1, y)
        else:
            rect(cell, "poly", x0, y, x1, y0 + 0.01)
    left, right = gates[0][0], gates[-1][2]
    x = (left + right) / 2 if x is None else x
    rect(cell, "poly", min(left, x - 0.15), y - 0.15, max(right, x + 0.15), y + 0.15)
    via(cell, x, y, "poly", to)
    return x


def centre(box):
    return (box[0] + box[2]) / 2


def tie_dummy(cell, device, side, y_pad, y_rail):
    """Ties a dummy's gates, source and drain to the rail beside it: a gate contact at y_pad and one
    Metal1 block from the Activ's edge to y_rail."""
    gate_tie(cell, device, side, y_pad)
    edge = device.activ[3] if side == "top" else device.activ[1]
    rect(cell, "m1", device.activ[0] + 0.07, edge, device.activ[2] - 0.07, y_rail)


# cells
class Nets:
    """Metal2 runs along the rows, each joined to its net's Metal3 trunk at a fixed x."""

    def __init__(self, cell, trunks):
        self.cell, self.trunks, self.taps = cell, trunks, {}

    def join(self, net, x, y, trunk=False):
        self.taps.setdefault((net, y), []).append(x)
        if trunk:
            self.taps[net, y].append(self.trunks[net])
            via(self.cell, self.trunks[net], y, "m2", "m3")

    def drain(self, device, index, net, y):
        via(self.cell, centre(device.strips[index]), y, "m1", "m2")
        self.join(net, centre(device.strips[index]), y)


def ps_lsdown():
    cell = gdstk.Cell("ps_lsdown")
    hv_n = dict(w="1u", l="0.45u", ng="1")

    # devices: a column a stage, NMOS below, PMOS above
    y_n, y_p = 0.0, 4.0
    xmin = place(cell, "nmosHV", 0.0, y_n, **hv_n)
    xmip = place(cell, "pmosHV", xmin.strips[1][0] - 0.85, y_p, w="2u", l="0.4u", ng="1")
    xmna = place(cell, "nmosHV", 4.2, y_n, **hv_n)
    xmnb = place(cell, "nmosHV", 6.2, y_n, **hv_n)
    xmpa = place(cell, "pmos", xmna.strips[1][0] - 0.58, y_p, w="0.3u", l="0.13u", ng="1")
    xmpb = place(cell, "pmos", xmnb.strips[1][0] - 0.58, y_p, w="0.3u", l="0.13u", ng="1")
    x_lv = xmnb.activ[2] + 1.2
    xmon = place(cell, "nmos", x_lv, y_n, w="0.5u", l="0.13u", ng="1")
    xmop = place(cell, "pmos", x_lv, y_p, w="1u", l="0.13u", ng="1")

    # wells and thick oxide
    rect(cell, "tgo", -0.62, -1.5, xmnb.activ[2] + 0.3, 1.6)
    rect(cell, "tgo", -0.62, -1.5, 1.75, 7.82)
    rect(cell, "nwell", -0.62, 3.38, 1.75, 7.82)
    rect(cell, "nwell", xmpa.activ[0] - 0.31, 3.69, xmop.activ[2] + 0.31, 6.4)

    # ties and rails
    tap(cell, "ptap", -0.3, -1.2, xmnb.activ[2], -0.6)
    tap(cell, "ptap", x_lv - 0.3, -1.2, xmop.activ[2] + 0.2, -0.6)
    rect(cell, "m1", -0.3, -1.18, xmop.activ[2] + 0.2, -0.62)
    tap(cell, "ntap", 0.0, 6.6, 1.1, 7.2)
    tap(cell, "ntap", xmpa.activ[0], 5.6, xmop.activ[2], 6.1)
    port(cell, "vssa", "m1", -0.3, -1.18, xmop.activ[2] + 0.2, -0.62)
    port(cell, "vdda", "m1", 0.02, 6.62, 1.08, 7.18)
    port(cell, "vddd", "m1", xmpa.activ[0] + 0.02, 5.62, xmop.activ[2] - 0.02, 6.08)

    # sources
    for device in (xmin, xmna, xmnb, xmon):
        x0, y0, x1, y1 = device.strips[0]
        rect(cell, "m1", x0, -0.7, x1, y1)
    rect(cell, "m1", xmip.strips[0][0], xmip.strips[0][1], xmip.strips[0][2], 6.7)
    for device in (xmpa, xmpb, xmop):
        x0, y0, x1, y1 = device.strips[0]
        rect(cell, "m1", x0, y0, x1, 5.7)

    # drains, one Metal1 line a column
    for low, high in ((xmin, xmip), (xmna, xmpa), (xmnb, xmpb), (xmon, xmop)):
        rect(cell, "m1", low.strips[1][0], low.strips[1][1], low.strips[1][2], high.strips[1][3])

    # gates
    rect(cell, "poly", xmip.gates[0][0], xmin.gates[0][3] - 0.01, xmip.gates[0][2], xmip.gates[0][1] + 0.01)
    rect(cell, "poly", xmop.gates[0][0], xmon.gates[0][3] - 0.01, xmop.gates[0][2], xmop.gates[0][1] + 0.01)
    track = {"in": 1.7, "inb": 2.2, "q": 2.7, "qb": 3.2}
    taps = {name: [] for name in track}

    def gate(device, side, net, x=None):
        taps[net].append(gate_tie(cell, device, side, track[net], x, "m2"))

    via(cell, centre(xmin.gates[0]), track["in"], "poly", "m2")
    taps["in"].append(centre(xmin.gates[0]))
    gate(xmna, "top", "inb")
    gate(xmnb, "top", "in")
    gate(xmpa, "bottom", "qb", centre(xmpa.strips[1]) - 0.42)
    gate(xmpb, "bottom", "q", centre(xmpb.strips[1]) - 0.42)
    x_gate_lv = centre(xmop.strips[1]) - 0.42
    rect(cell, "poly", x_gate_lv - 0.15, track["qb"] - 0.15, xmop.gates[0][2], track["qb"] + 0.15)
    via(cell, x_gate_lv, track["qb"], "poly", "m2")
    taps["qb"].append(x_gate_lv)

    # drains onto their tracks
    for device, net in ((xmin, "inb"), (xmna, "q"), (xmnb, "qb")):
        x = centre(device.strips[1])
        via(cell, x, track[net], "m1", "m2")
        taps[net].append(x)

    for net, xs in taps.items():
        wire(cell, "m2", [(min(xs), track[net]), (max(xs), track[net])])
    port(cell, "in", "m2", 2.0, track["in"] - 0.1, 2.4, track["in"] + 0.1)
    x0, y0, x1, y1 = xmon.strips[1]
    port(cell, "out", "m1", x0, 1.5, x1, 2.5)
    return cell


def ps_comp():
    cell = gdstk.Cell("ps_comp")
    hv_p = dict(l="1u", ng="1")

    # rows, bottom to top: small NMOS, load (two rows), small PMOS, input pair
    y_n, y_l2, y_l1, y_p2, y_p1 = 0.0, 3.6, 12.0, 20.6, 24.7
    x_trunk = {"a": -3.0, "x": -2.0}

    # small NMOS: xm5, xm7, xmn, xmb
    xm5 = place(cell, "nmosHV", 0.0, y_n, w="2u", l="1u", ng="1")
    xm7 = place(cell, "nmosHV", 5.95, y_n, w="1u", l="0.45u", ng="1")
    xmn = place(cell, "nmosHV", 8.0, y_n, w="2u", l="2u", ng="1")
    xmb = place(cell, "nmosHV", 12.0, y_n, w="2u", l="2u", ng="1")

    # small PMOS: xm6, xm8, xmpd, xmpt
    xm6 = place(cell, "pmosHV", 0.0, y_p2, w="6u", l="1u", ng="3")
    xm8 = place(cell, "pmosHV", 6.0, y_p2, w="2u", l="0.4u", ng="1")
    xmpd = place(cell, "pmosHV", 9.0, y_p2, w="2u", l="1u", ng="1")
    xmpt = place(cell, "pmosHV", 12.0, y_p2, w="12u", l="1u", ng="6")
    x_trunk.update(y=centre(xm6.strips[1]), out=centre(xm8.strips[1]),
                   pb=centre(xmpd.strips[1]), tail=centre(xmpt.strips[3]))

    # mirror load, common centroid in two rows with dummies at the ends
    load = {}
    for (row, order), y in zip(LOAD_ORDER, (y_l2, y_l1)):
        for index, kind in enumerate(order):
            unit = place(cell, "nmosHV", 7.4 * index, y, w="6u", l="6u", ng="1")
            load.setdefault((row, kind), []).append(unit)

    # input pair, common centroid in one row with dummies at the ends
    pair = {}
    for index, kind in enumerate(PAIR_ORDER):
        unit = place(cell, "pmosHV", 2.28 * index, y_p1, w="10u", **hv_p)
        pair.setdefault(kind, []).append(unit)

    # wells, thick oxide and ties
    right = 7.4 * 3 + load["l1", "D"][-1].activ[2] - load["l1", "D"][-1].activ[0]
    rect(cell, "tgo", -3.6, -2.6, right + 1.6, y_p1 + 12.0)
    rect(cell, "nwell", -0.62, 19.0, max(pair["D"][-1].activ[2], xmpt.activ[2]) + 0.62, y_p1 + 10.62)
    rail_n = (-2.2, -1.6)
    rail_l = (y_l2 + 6.9, y_l2 + 7.5)
    rail_p = (y_p2 + 2.6, y_p2 + 3.2)
    tap(cell, "ptap", -0.5, rail_n[0], right + 1.0, rail_n[1])
    tap(cell, "ptap", -0.5, rail_l[0], right, rail_l[1])
    tap(cell, "ntap", 0.0, rail_p[0], xmpt.activ[2] + 0.5, rail_p[1])
    rect(cell, "psd", -0.18, y_p1 - 0.4, pair["D"][-1].activ[2] + 0.18, y_p1 + 10.4)
    rect(cell, "m1", right + 0.5, rail_n[0] + 0.02, right + 0.98, rail_l[1] - 0.02)
    rect(cell, "m1", right - 0.1, rail_l[0] + 0.02, right + 0.98, rail_l[1] - 0.02)
    port(cell, "vssa", "m1", -0.48, rail_n[0] + 0.02, right + 0.98, rail_n[1] - 0.02)
    port(cell, "vdda", "m1", 0.02, rail_p[0] + 0.02, xmpt.activ[2] - 0.02, rail_p[1] - 0.02)

    # sources onto the rails
    for device in (xm5, xm7, xmn, xmb):
        x0, y0, x1, y1 = device.strips[0]
        rect(cell, "m1", x0, rail_n[1] - 0.05, x1, y1)
    for device in (xm6, xm8, xmpd, xmpt):
        for x0, y0, x1, y1 in device.strips[::2]:
            rect(cell, "m1", x0, y0, x1, rail_p[0] + 0.05)
    for unit in load["l2", "A"] + load["l2", "B"]:
        x0, y0, x1, y1 = unit.strips[0]
        rect(cell, "m1", x0, y0, x1, rail_l[0] + 0.05)
    for unit in load["l1", "A"] + load["l1", "B"]:
        x0, y0, x1, y1 = unit.strips[0]
        rect(cell, "m1", x0, rail_l[1] - 0.05, x1, y1)

    # dummies
    for unit in load["l2", "D"]:
        tie_dummy(cell, unit, "top", y_l2 + 6.5, rail_l[0] + 0.05)
    for unit in load["l1", "D"]:
        tie_dummy(cell, unit, "bottom", y_l1 - 0.5, rail_l[1] - 0.05)
    for unit in pair["D"]:
        tie_dummy(cell, unit, "bottom", y_p1 - 0.5, rail_p[1] - 0.05)

    # nets: Metal2 along the rows, Metal3 trunks between them
    nets = Nets(cell, x_trunk)
    join, drain, taps = nets.join, nets.drain, nets.taps

    # input pair
    for unit in pair["A"] + pair["B"]:
        drain(unit, 0, "tail", y_p1 + 2)
    for unit in pair["A"]:
        drain(unit, 1, "a", y_p1 + 5)
        join("inp", gate_tie(cell, unit, "top", y_p1 + 10.6, to="m2"), y_p1 + 10.6)
    for unit in pair["B"]:
        drain(unit, 1, "x", y_p1 + 8)
        join("inn", gate_tie(cell, unit, "top", y_p1 + 11.2, to="m2"), y_p1 + 11.2)
    join("tail", x_trunk["tail"], y_p1 + 2, True)
    join("a", x_trunk["a"], y_p1 + 5, True)
    join("x", x_trunk["x"], y_p1 + 8, True)

    # load
    for row, y in (("l2", y_l2), ("l1", y_l1)):
        for unit in load[row, "A"]:
            drain(unit, 1, "a", y + 2)
        for unit in load[row, "B"]:
            drain(unit, 1, "x", y + 4)
        side, y_gate = ("bottom", y - 0.6) if row == "l2" else ("top", y + 6.6)
        for unit in load[row, "A"] + load[row, "B"]:
            join("a", gate_tie(cell, unit, side, y_gate, to="m2"), y_gate)
        join("a", x_trunk["a"], y_gate, True)
        join("a", x_trunk["a"], y + 2, True)
        join("x", x_trunk["x"], y + 4, True)

    # small PMOS
    for device, net in ((xm6, "y"), (xmpt, "tail")):
        for index in range(1, len(device.strips), 2):
            drain(device, index, net, y_p2 + 1.0)
    via(cell, x_trunk["y"], y_p2 + 1.0, "m2", "m3")
    via(cell, x_trunk["tail"], y_p2 + 1.0, "m2", "m3")
    via(cell, x_trunk["pb"], y_p2 + 1.0, "m1", "m3")
    via(cell, x_trunk["out"], y_p2 + 1.0, "m1", "m3")
    for device in (xm6, xmpd, xmpt):
        join("pb", gate_tie(cell, device, "bottom", y_p2 - 0.6, to="m2"), y_p2 - 0.6)
    join("pb", x_trunk["pb"], y_p2 - 0.6, True)
    join("y", gate_tie(cell, xm8, "bottom", y_p2 - 1.2, to="m2"), y_p2 - 1.2)
    join("y", x_trunk["y"], y_p2 - 1.2, True)

    # small NMOS
    via(cell, x_trunk["y"], y_n + 1.0, "m1", "m3")
    via(cell, x_trunk["pb"], y_n + 1.0, "m1", "m3")
    via(cell, x_trunk["out"], y_n + 0.5, "m1", "m3")
    join("x", gate_tie(cell, xm5, "bottom", y_n - 0.6, to="m2"), y_n - 0.6)
    join("x", x_trunk["x"], y_n - 0.6, True)
    join("y", gate_tie(cell, xm7, "bottom", y_n - 1.2, to="m2"), y_n - 1.2)
    join("y", x_trunk["y"], y_n - 1.2, True)
    join("ib", gate_tie(cell, xmn, "bottom", y_n - 0.6, to="m2"), y_n - 0.6)
    join("ib", gate_tie(cell, xmb, "bottom", y_n - 0.6, to="m2"), y_n - 0.6)
    x0, y0, x1, y1 = xmb.strips[1]
    rect(cell, "m1", x0, y_n - 0.6, x1, y1)
    drain(xmb, 1, "ib", y_n - 0.6)

    for (net, y), xs in taps.items():
        wire(cell, "m2", [(min(xs), y), (max(xs), y)])
    trunks = {"a": (y_l2 - 0.6, y_p1 + 5), "x": (y_n - 0.6, y_p1 + 8), "y": (y_n - 1.2, y_p2 + 1.0),
              "out": (y_n + 0.5, y_p2 + 1.0), "pb": (y_n + 1.0, y_p2 + 1.0), "tail": (y_p2 + 1.0, y_p1 + 2)}
    for net, (low, high) in trunks.items():
        wire(cell, "m3", [(x_trunk[net], low), (x_trunk[net], high)], 0.3)

    # ports
    x_in = centre(pair["A"][0].gates[0])
    port(cell, "inp", "m2", x_in - 0.4, y_p1 + 10.5, x_in + 0.4, y_p1 + 10.7)
    x_in = centre(pair["B"][0].gates[0])
    port(cell, "inn", "m2", x_in - 0.4, y_p1 + 11.1, x_in + 0.4, y_p1 + 11.3)
    port(cell, "ib", "m2", 11.0, y_n - 0.7, 12.0, y_n - 0.5)
    x0, y0, x1, y1 = xm7.strips[1]
    port(cell, "out", "m1", x0, y0, x1, y1)
    return cell


def ps_bias():
    cell = gdstk.Cell("ps_bias")
    unit = dict(w="4u", l="2u", ng="1")

    # rows, bottom to top: resistor, NMOS, PMOS, start-up pull-up
    y_r, y_n, y_p, y_s = -4.5, 0.0, 7.5, 13.9
    x_trunk = {"nsrc": -1.0, "nbias": -2.0, "pbias": -3.0, "nstart": -4.0, "vssa": 42.0}

    # beta-multiplier pair interdigitated, xmn1 in the middle of xmn2's four units
    nmos = {}
    for index, kind in enumerate("DBBABBD"):
        nmos.setdefault(kind, []).append(place(cell, "nmosHV", 3.3 * index, y_n, **unit))
    xmst3 = place(cell, "nmosHV", 23.5, y_n, w="0.5u", l="1u", ng="1")
    xmst2 = place(cell, "nmosHV", 26.0, y_n, w="2u", l="1u", ng="1")

    # PMOS mirror: xmp1, xmp2, xmota, xmcomp between dummies
    pmos = [place(cell, "pmosHV", 3.3 * index, y_p, **unit) for index in range(6)]
    xmp1, xmp2, xmota, xmcomp = pmos[1:5]
    xmst1 = place(cell, "pmosHV", 0.0, y_s, w="0.3u", l="40u", ng="1")
    xrs = place(cell, "rppd", 0.0, y_r, rotation=90, w="1u", l="55u", b="0")

    # wells, thick oxide and ties
    right = xrs.box[2]
    rect(cell, "tgo", -4.5, -2.5, right + 0.5, y_s + 1.6)
    rect(cell, "nwell", -0.62, y_p - 0.62, xmst1.activ[2] + 0.62, y_s + 0.92)
    rect(cell, "psd", -0.18, y_p - 0.4, pmos[-1].activ[2] + 0.18, y_p + 4.4)
    rail_n = (-2.2, -1.6)
    rail_p = (y_p + 4.9, y_p + 5.5)
    tap(cell, "ptap", -0.5, rail_n[0], right, rail_n[1])
    tap(cell, "ntap", 0.0, rail_p[0], xmst1.activ[2], rail_p[1])
    port(cell, "vssa", "m1", -0.48, rail_n[0] + 0.02, right - 0.02, rail_n[1] - 0.02)
    port(cell, "vdda", "m1", 0.02, rail_p[0] + 0.02, xmst1.activ[2] - 0.02, rail_p[1] - 0.02)

    # sources onto the rails
    for device in nmos["A"] + [xmst2]:
        x0, y0, x1, y1 = device.strips[0]
        rect(cell, "m1", x0, rail_n[1] - 0.05, x1, y1)
    for device in pmos[1:5]:
        x0, y0, x1, y1 = device.strips[0]
        rect(cell, "m1", x0, y0, x1, rail_p[0] + 0.05)
    x0, y0, x1, y1 = xmst1.strips[1]
    rect(cell, "m1", x0, rail_p[1] - 0.05, x1, y1)
    for device in nmos["D"]:
        tie_dummy(cell, device, "bottom", y_n - 0.5, rail_n[1] - 0.05)
    for device in (pmos[0], pmos[-1]):
        tie_dummy(cell, device, "top", y_p + 4.5, rail_p[0] + 0.05)

    # nets: Metal2 along the rows, Metal3 trunks
    nets = Nets(cell, x_trunk)
    join, drain, taps = nets.join, nets.drain, nets.taps

    # NMOS row
    drain(nmos["A"][0], 1, "nbias", y_n + 1.0)
    for device in nmos["B"]:
        drain(device, 0, "nsrc", y_n + 2.0)
        drain(device, 1, "pbias", y_n + 3.0)
    for device in nmos["A"] + nmos["B"] + [xmst2]:
        join("nbias", gate_tie(cell, device, "top", y_n + 4.6, to="m2"), y_n + 4.6)
    for index, y in ((0, y_n + 1.0), (1, y_n + 3.0)):
        x0, y0, x1, y1 = xmst3.strips[index]
        rect(cell, "m1", x0, y0, x1, y + 0.15)
    drain(xmst3, 0, "nbias", y_n + 1.0)
    drain(xmst3, 1, "pbias", y_n + 3.0)
    join("nstart", gate_tie(cell, xmst3, "top", y_n + 5.2, to="m2"), y_n + 5.2)
    x0, y0, x1, y1 = xmst2.strips[1]
    rect(cell, "m1", x0, y0, x1, y_n + 5.35)
    drain(xmst2, 1, "nstart", y_n + 5.2)
    join("nbias", x_trunk["nbias"], y_n + 1.0, True)
    join("nbias", x_trunk["nbias"], y_n + 4.6, True)
    join("nsrc", x_trunk["nsrc"], y_n + 2.0, True)
    join("pbias", x_trunk["pbias"], y_n + 3.0, True)
    join("nstart", x_trunk["nstart"], y_n + 5.2, True)

    # PMOS row
    drain(xmp1, 1, "nbias", y_p + 0.8)
    drain(xmp2, 1, "pbias", y_p + 1.6)
    for device in (xmp1, xmp2, xmota, xmcomp):
        join("pbias", gate_tie(cell, device, "bottom", y_p - 0.6, to="m2"), y_p - 0.6)
    join("nbias", x_trunk["nbias"], y_p + 0.8, True)
    join("pbias", x_trunk["pbias"], y_p + 1.6, True)
    join("pbias", x_trunk["pbias"], y_p - 0.6, True)
    for device, name in ((xmota, "ibota"), (xmcomp, "ibcomp")):
        x = centre(device.strips[1])
        via(cell, x, y_p + 2.4, "m1", "m2")
        port(cell, name, "m2", x - 0.2, y_p + 2.2, x + 0.2, y_p + 2.6)

    # start-up pull-up, its gate on vssa through a trunk at the right
    drain(xmst1, 0, "nstart", y_s + 0.15)
    join("nstart", x_trunk["nstart"], y_s + 0.15, True)
    x_gate = gate_tie(cell, xmst1, "top", y_s + 0.9, x=xmst1.gates[0][2] - 0.3)
    wire(cell, "m1", [(x_gate, y_s + 0.9), (x_trunk["vssa"], y_s + 0.9)], 0.3)
    via(cell, x_trunk["vssa"], y_s + 0.9, "m1", "m3")
    via(cell, x_trunk["vssa"], sum(rail_n) / 2, "m1", "m3")

    # resistor: nsrc at its left end, vssa at its right
    x0, y0, x1, y1 = xrs.strips[0]
    via(cell, centre(xrs.strips[0]), (y0 + y1) / 2, "m1", "m2")
    join("nsrc", centre(xrs.strips[0]), (y0 + y1) / 2, True)
    x0, y0, x1, y1 = xrs.strips[1]
    rect(cell, "m1", x0, y0, x1, rail_n[0] + 0.05)

    for (net, y), xs in taps.items():
        wire(cell, "m2", [(min(xs), y), (max(xs), y)])
    for net in x_trunk:
        ys = [y for (name, y) in taps if name == net]
        if net == "vssa":
            ys = [sum(rail_n) / 2, y_s + 0.9]
        wire(cell, "m3", [(x_trunk[net], min(ys)), (x_trunk[net], max(ys))], 0.3)
    return cell


def hv_inverter(cell, x, y_n, y_p, wn, wp, y_gate, to="m1"):
    """sg13_hv inverter column, NMOS at y_n and PMOS at y_p, with its gate contacted left of the
    column at height y_gate and its drains joined by one Metal1 line."""
    n = place(cell, "nmosHV", x, y_n, w=f"{wn}u", l="0.45u", ng="1")
    p = place(cell, "pmosHV", x + 0.05, y_p, w=f"{wp}u", l="0.4u", ng="1")
    gate_n, gate_p = n.gates[0], p.gates[0]
    rect(cell, "poly", gate_p[0], gate_n[3] - 0.01, gate_p[2], gate_p[1] + 0.01)
    x_gate = x - 0.45
    rect(cell, "poly", x_gate - 0.15, y_gate - 0.15, gate_p[2], y_gate + 0.15)
    via(cell, x_gate, y_gate, "poly", to)
    rect(cell, "m1", n.strips[1][0], n.strips[1][1], n.strips[1][2], p.strips[1][3])
    return n, p, x_gate


def ps_swshare():
    cell = gdstk.Cell("ps_swshare")
    top = 7.0

    # transmission gate, vint on the inner diffusions
    xmn = place(cell, "nmosHV", 0.0, 1.0, w="24u", l="0.45u", ng="4")
    x_p = 6.6
    xmp = place(cell, "pmosHV", x_p, 0.0, w="56u", l="0.4u", ng="8")
    y_gate = top + 0.55
    gate_tie(cell, xmn, "top", y_gate, -0.6, "m2")
    gate_tie(cell, xmp, "top", y_gate, x_p - 0.6, "m2")

    y_vint = (top + 1.1, top + 1.6)
    y_pad = (-0.9, -0.4)
    for device in (xmn, xmp):
        for index, (x0, y0, x1, y1) in enumerate(device.strips):
            if index % 2:
                rect(cell, "m1", x0, y0, x1, y_vint[1])
            else:
                rect(cell, "m1", x0, y_pad[0], x1, y1)
    port(cell, "vint", "m1", xmn.strips[1][0], y_vint[0], xmp.strips[-2][2], y_vint[1])
    port(cell, "pad", "m1", xmn.strips[0][0], y_pad[0], xmp.strips[-1][2], y_pad[1])

    # driver of the PMOS gate
    x_d = -4.5
    y_rail = (9.2, 9.8)
    xmi_n, xmi_p, x_en = hv_inverter(cell, x_d, 1.0, 4.6, 2, 4, 3.8, "m2")
    rect(cell, "m1", xmi_n.strips[0][0], -1.6, xmi_n.strips[0][2], xmi_n.strips[0][3])
    rect(cell, "m1", xmi_p.strips[0][0], xmi_p.strips[0][1], xmi_p.strips[0][2], y_rail[0] + 0.1)
    x_enb = centre(xmi_p.strips[1])
    via(cell, x_enb, 8.3, "m1", "m2")
    wire(cell, "m2", [(x_enb, 8.3), (x_enb, 10.5), (x_p - 0.6, 10.5), (x_p - 0.6, y_gate)])
    wire(cell, "m2", [(x_en, 3.8), (-0.6, 3.8), (-0.6, y_gate)])
    port(cell, "en", "m2", x_en - 0.15, 3.7, x_en + 0.5, 3.9)

    # wells, thick oxide and ties
    x_ntap = x_p + 7.3
    rect(cell, "nwell", x_d - 0.95, 3.98, x_d + 1.95, y_rail[1] + 0.65)
    rect(cell, "nwell", x_p - 0.62, -0.62, x_ntap + 1.25, top + 0.62)
    rect(cell, "tgo", x_d - 1.6, -2.7, x_ntap + 1.9, 11.1)
    tap(cell, "ntap", x_d - 0.3, y_rail[0], x_d + 1.3, y_rail[1])
    tap(cell, "ntap", x_ntap, 0.0, x_ntap + 0.6, top)
    rect(cell, "m1", x_ntap + 0.02, top - 0.5, x_ntap + 0.58, y_rail[1])
    port(cell, "vdda", "m1", x_d - 0.3, y_rail[0] + 0.02, x_ntap + 0.58, y_rail[1] - 0.02)
    tap(cell, "ptap", x_d - 0.3, -2.0, x_ntap + 0.6, -1.4)
    port(cell, "vssa", "m1", x_d - 0.28, -1.98, x_ntap + 0.58, -1.42)
    return cell


def ps_swdis():
    cell = gdstk.Cell("ps_swdis")
    y_p, y_gate = 3.6, 2.75
    y_tie = (-1.4, -0.8)
    y_rail = (8.2, 8.8)

    def chain(x, first, second, switch_w, names):
        """Two inverters driving a two-finger switch, whose drain (the inner diffusion) goes up to a port."""
        n1, p1, x_in = hv_inverter(cell, x, 0.0, y_p, *first, y_gate)
        n2, p2, x_mid = hv_inverter(cell, x + 2.6, 0.0, y_p, *second, y_gate)
        wire(cell, "m1", [(n1.strips[1][0], y_gate), (x_mid, y_gate)])
        for device in (n1, n2):
            rect(cell, "m1", device.strips[0][0], y_tie[0] + 0.1, device.strips[0][2], device.strips[0][3])
        for device in (p1, p2):
            rect(cell, "m1", device.strips[0][0], device.strips[0][1], device.strips[0][2], y_rail[0] + 0.1)
        rect(cell, "nwell", x - 0.95, y_p - 0.62, x + 2.6 + 1.95, y_rail[1] + 0.65)
        tap(cell, "ntap", x - 0.3, y_rail[0], x + 2.6 + 1.3, y_rail[1])

        x_switch = x + 2.6 + 3.35
        switch = place(cell, "nmosHV", x_switch, 0.0, w=f"{switch_w}u", l="0.45u", ng="2")
        y_bar = switch.activ[3] + 0.55
        gate_tie(cell, switch, "top", y_bar, x_switch - 0.6)
        x_out = centre(n2.strips[1])
        wire(cell, "m1", [(x_out, y_bar), (x_switch - 0.6, y_bar)])
        for strip in (switch.strips[0], switch.strips[2]):
            rect(cell, "m1", strip[0], y_tie[0] + 0.1, strip[2], strip[3])
        drain = switch.strips[1]
        rect(cell, "m1", drain[0], drain[1], drain[2], y_bar + 0.8)
        x_drain = centre(drain)
        port(cell, names[0], "m1", x_in - 0.15, y_gate - 0.15, x_in + 0.15, y_gate + 0.15)
        port(cell, names[1], "m1", x_drain - 0.4, y_bar + 0.75, x_drain + 0.4, y_bar + 1.25)
        return switch.activ[2]

    # rdis chain and switch, then dis chain and switch
    right = chain(0.0, (1, 2), (2, 4), 10, ("en_rdis", "rbot"))
    x_dis = right + 2.1
    right = chain(x_dis, (1, 2), (1, 2), 4, ("en_dis", "vint"))

    # vdda strap between the two wells, substrate ties, thick oxide
    for x in (1.8, x_dis + 1.8):
        via(cell, x, sum(y_rail) / 2, "m1", "m2", nx=3)
    wire(cell, "m2", [(1.8, sum(y_rail) / 2), (x_dis + 1.8, sum(y_rail) / 2)], 0.3)
    port(cell, "vdda", "m1", -0.28, y_rail[0] + 0.02, 3.88, y_rail[1] - 0.02)
    tap(cell, "ptap", -0.3, y_tie[0], right + 0.3, y_tie[1])
    port(cell, "vssa", "m1", -0.28, y_tie[0] + 0.02, right + 0.28, y_tie[1] - 0.02)
    rect(cell, "tgo", -1.6, -2.0, right + 0.9, 10.1)
    return cell


def ps_rdis():
    cell = gdstk.Cell("ps_rdis")
    pitch = 3.0
    units = [place(cell, "rhigh", index * pitch, 0.0, w="2u", l="52.83u") for index in range(6)]
    heads = [sorted(unit.strips, key=lambda box: box[1]) for unit in units]
    y_tie = (-2.0, -1.4)

    # series string r1 to r4, joined head to head
    def join(left, right, end):
        a, b = heads[left][end], heads[right][end]
        rect(cell, "m1", a[0], a[1], b[2], a[3])

    join(1, 2, 1)
    join(2, 3, 0)
    join(3, 4, 1)
    port(cell, "top", "m1", *heads[1][0])
    port(cell, "bot", "m1", *heads[4][0])

    # dummies shorted to the substrate
    for index, side in ((0, -1), (5, 1)):
        bottom, top = heads[index]
        x_line = bottom[0] - 1.0 if side < 0 else bottom[2] + 0.7
        rect(cell, "m1", x_line, y_tie[0] + 0.1, x_line + 0.3, top[3])
        for head in (bottom, top):
            rect(cell, "m1", min(head[0], x_line), head[1], max(head[2], x_line + 0.3), head[3])

    x_left, x_right = -1.3, 5 * pitch + 2.0 + 1.3
    tap(cell, "ptap", x_left, y_tie[0], x_right, y_tie[1])
    port(cell, "sub", "m1", x_left + 0.02, y_tie[0] + 0.02, x_right - 0.02, y_tie[1] - 0.02)
    return cell


def ps_cint():
    cell = gdstk.Cell("ps_cint")
    side, gap = 57.68, 3.0
    pitch = side + gap
    columns, rows = 4, 2
    for column in range(columns):
        for row in range(rows):
            place(cell, "cmim", column * pitch, row * pitch, w=f"{side}u", l=f"{side}u")

    # one Metal5 bottom plate under the array, with room for the bot port on its left
    width, height = columns * pitch - gap, rows * pitch - gap
    rect(cell, "m5", -4.0, -0.6, width + 0.6, height + 0.6)
    port(cell, "bot", "m5", -3.6, height / 2 - 1.0, -1.6, height / 2 + 1.0)

    # top plates joined by TopMetal1 straps across the gaps
    inset = 0.49
    middle = side / 2
    for column in range(columns):
        for row in range(rows):
            x, y = column * pitch, row * pitch
            if column + 1 < columns:
                rect(cell, "topmetal1", x + side - inset - 1, y + middle - 5, x + pitch + inset + 1, y + middle + 5)
            if row + 1 < rows:
                rect(cell, "topmetal1", x + middle - 5, y + side - inset - 1, x + middle + 5, y + pitch + inset + 1)
    port(cell, "top", "topmetal1", pitch - gap / 2 - 1.0, middle - 1.0, pitch - gap / 2 + 1.0, middle + 1.0)
    return cell


CELLS = {
    "ps_bias": ps_bias,
    "ps_comp": ps_comp,
    "ps_lsdown": ps_lsdown,
    "ps_swshare": ps_swshare,
    "ps_swdis": ps_swdis,
    "ps_rdis": ps_rdis,
    "ps_cint": ps_cint,
}


def main(names):
    for name in names or CELLS:
        write(CELLS[name]())
        print(f"{name}: {os.path.join('build/layout', name + '.gds')}")


if __name__ == "__main__":
    main(sys.argv[1:])
