#!/usr/bin/env python3
# Generates doc/layout_comparator.png from build/layout/ps_comp.gds (run make layout first).
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw_core import LOAD_ORDER, PAIR_ORDER  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "layout", "ps_comp.gds")
PNG = os.path.join(ROOT, "doc", "layout_comparator.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Thick oxide, implants and the device recognition layers cover whole rows and hide the devices.
SHOWN = [(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)]
MARGIN = 1.5
PIXELS_PER_UM = 24


def gates(layout):
    """Gate areas (GatPoly over Activ) of the flattened cell, as boxes in um."""
    top = layout.top_cell()
    top.flatten(True)
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    return [box.to_dtype(layout.dbu) for box in (poly & activ).merged().each()
            for box in [box.bbox()]]


def units(boxes):
    """Labels of the pair and load units, matched to their gates in drawing order."""
    pair = sorted((box for box in boxes if box.height() > 9.0), key=lambda box: box.left)
    load = [box for box in boxes if abs(box.width() - 6.0) < 0.1 and abs(box.height() - 6.0) < 0.1]
    rows = sorted({round(box.bottom, 1) for box in load})
    if len(pair) != len(PAIR_ORDER) or len(rows) != len(LOAD_ORDER):
        sys.exit(f"plot_comparator: found {len(pair)} pair gates and {len(rows)} load rows in {GDS}")
    labelled = list(zip(PAIR_ORDER, pair))
    for y, (_, order) in zip(rows, LOAD_ORDER):
        row = sorted((box for box in load if round(box.bottom, 1) == y), key=lambda box: box.left)
        if len(row) != len(order):
            sys.exit(f"plot_comparator: load row at {y} um has {len(row)} units, expected {len(order)}")
        labelled += zip(order, row)
    return labelled


def render(box, png):
    """The shown layers of the cell in KLayout's colours, and the colour of each layer."""
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(LYP)
    view.max_hier()
    colours = {}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        if node.visible:
            colours[key] = (node.name.split(".")[0], f"#{node.fill_color & 0xffffff:06x}")
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box)
    view.save_image(png, round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM))
    return colours


def main():
    layout = db.Layout()
    layout.read(GDS)
    labelled = units(gates(layout))
    box = layout.top_cell().dbbox().enlarged(MARGIN, MARGIN)

    with tempfile.TemporaryDirectory() as folder:
        image_path = os.path.join(folder, "comparator.png")
        colours = render(box, image_path)
        image = plt.imread(image_path)

    fig, axes = plt.subplots(figsize=(8.2, 7.6))
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
    for kind, gate in labelled:
        axes.text(gate.center().x, gate.center().y, kind, ha="center", va="center", fontsize=10,
                  fontweight="bold", color="black" if kind != "D" else "dimgray",
                  bbox=dict(boxstyle="round,pad=0.15", facecolor="white", edgecolor="none", alpha=0.85))
    pair_top = max(gate.top for kind, gate in labelled if gate.height() > 9.0)
    load_top = max(gate.top for kind, gate in labelled if gate.height() < 9.0)
    axes.text(box.center().x, pair_top + 1.6, "input pair: A gates on inp, B on inn, D dummies",
              ha="center", fontsize=8)
    axes.text(box.right - 0.5, load_top + 0.6, "mirror load: A diode side, B output side",
              ha="right", fontsize=8)

    # scale bar
    x0, y0 = box.left + 1.0, box.bottom + 0.4
    axes.plot([x0, x0 + 10.0], [y0, y0], color="black", linewidth=3)
    axes.text(x0 + 5.0, y0 + 0.4, "10 um", ha="center", va="bottom", fontsize=8)

    key = [patches.Patch(facecolor=colour, edgecolor=colour, alpha=0.6, label=name)
           for name, colour in (colours[layer] for layer in SHOWN if layer in colours)]
    axes.legend(handles=key, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, title="layers",
                title_fontsize=8, frameon=False)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ps_comp, drawn by layout/draw_core.py", fontsize=9)
    fig.tight_layout()
    fig.savefig(PNG, dpi=80)

    # The hatching of the layers makes a full-colour PNG five times larger than a palette one.
    Image.open(PNG).convert("RGB").quantize(colors=96).save(PNG, optimize=True)
    print(PNG)


if __name__ == "__main__":
    main()
