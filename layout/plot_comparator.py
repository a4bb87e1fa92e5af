#!/usr/bin/env python3
# Generates doc/layout_comparator.png from build/layout/ps_comp.gds (run make layout first).
import os

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "layout", "ps_comp.gds")
PNG = os.path.join(ROOT, "doc", "layout_comparator.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Thick oxide, implants and the device recognition layers cover whole rows and hide the devices.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0),
         (8, 25), (10, 25)}

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.zoom_fit()
view.save_image(PNG, 1100, 1100)
print(PNG)
