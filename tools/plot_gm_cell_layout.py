#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_gm_cell_layout.py  generates doc/plots/gm_cell_layout.png
# ------------------------------------------------------------------
import os

import klayout.lay as lay

GDS = "build/gds/gm_cell.gds"
PNG = "doc/plots/gm_cell_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()

# only the layers that show the floorplan: wells, diffusion, poly, resistors, metals, MIM
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (86, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (75, 20), (70, 5)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    info = (node.source_layer, node.source_datatype)
    node.visible = info in shown
    view.set_layer_properties(it, node)
    it.next()

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 560, 1150)
print("wrote", PNG, os.path.getsize(PNG), "bytes")
