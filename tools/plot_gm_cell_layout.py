#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_gm_cell_layout.py  generates doc/plots/gm_cell_layout.png
# ------------------------------------------------------------------
import csv
import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/gm_cell.gds"
CENTROIDS = "build/gds/gm_cell_centroids.csv"
PNG = "doc/plots/gm_cell_layout.png"
WIDTH, HEIGHT = 1000, 2500     # pixels

# layers shown, metal above met1 hidden: layer, frame, fill, dither (0 solid, 1 hollow)
SHOWN = {
    (64, 20): (0xa0a0a0, 0xffffff, 1),     # nwell
    (65, 20): (0x4c9a4c, 0xc8e6c0, 0),     # diff
    (65, 44): (0x4c9a4c, 0xe4f2e0, 0),     # tap
    (66, 20): (0xc04040, 0xe8a0a0, 3),     # poly
    (86, 20): (0xc060a0, 0xffffff, 1),     # res_high_po mark
    (68, 20): (0x8fb4d8, 0xffffff, 1),     # met1
    (89, 44): (0xb8860b, 0xf5deb3, 5),     # MIM
}

# blocks by the prefix of the drawing's device names: prefix, legend, colour
BLOCKS = [
    ("OPP.", "XOPP  vi_opamp, p half", 0xd62728),
    ("OPN.", "XOPN  vi_opamp, n half", 0x1f77b4),
    ("CMA.", "XCMA  cmfb_amp", 0x2ca02c),
    ("",     "gm_body", 0xff7f0e),
]
TEXT = (1000, 0)
SCALE_UM = 20.0
LABEL_UM = 1.6                 # text height of device names

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "2")
view.set_config("apply-text-trans", "true")
view.set_config("text-color", "#000000")
view.set_config("text-lazy-rendering", "false")
view.load_layout(GDS)
ly = view.active_cellview().layout()
top = ly.top_cell()
um = ly.dbu


def text(layer, string, x, y, size, vertical=False, halign=db.HAlign.HAlignCenter):
    trans = db.DTrans(db.DTrans.R90 if vertical else db.DTrans.R0, db.DVector(x, y))
    t = db.DText(string, trans, size, -1)
    t.halign, t.valign = halign, db.VAlign.VAlignCenter
    top.shapes(layer).insert(t)


# device outlines by block, names at the gate centroids (a common-centroid pair shares one)
diff = db.Region(top.begin_shapes_rec(ly.layer(65, 20))).merged()
labels = {}
with open(CENTROIDS, newline="") as fh:
    for d in csv.DictReader(fh):
        labels.setdefault((float(d["x_um"]), float(d["y_um"])), []).append(d["name"])
outline = {p: ly.layer(1001 + k, 0) for k, (p, _, _) in enumerate(BLOCKS)}
names_layer = ly.layer(*TEXT)
for (x, y), names in labels.items():
    block = next(p for p, _, _ in BLOCKS if names[0].startswith(p))
    probe = db.Region(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(um))
    strip = diff.interacting(probe).bbox()
    top.shapes(outline[block]).insert(strip.enlarged(round(0.4 / um)))
    name = "/".join(names)
    if strip.width() * um >= 0.8 * LABEL_UM * len(name):
        text(names_layer, name, x, y, LABEL_UM)
    else:
        text(names_layer, name, x, y, 0.75 * LABEL_UM, vertical=True)

# routing channels: bands free of every shown layer
spans = []
for layer in SHOWN:
    for polygon in db.Region(top.begin_shapes_rec(ly.layer(*layer))).merged().each():
        box = polygon.bbox().to_dtype(um)
        spans.append((box.bottom, box.top))
spans.sort()
reach = spans[0][1]
for bottom, upper in spans[1:]:
    if bottom - reach > 8.0:
        text(names_layer, "routing channel (met2, met3)", 0.0, (bottom + reach) / 2, 2.6)
    reach = max(reach, upper)

# legend and scale bar below the cell
bbox = top.dbbox()
legend = [(outline[p], name) for p, name, _ in BLOCKS]
legend += [(ly.layer(86, 20), "res_high_po"), (ly.layer(89, 44), "MIM (cap_mim_m3_1)")]
y = bbox.bottom - 6.0
for k, (layer, name) in enumerate(legend):
    yy = y - 5.0 * k
    top.shapes(layer).insert(db.DBox(bbox.left, yy - 1.5, bbox.left + 6.0, yy + 1.5))
    text(names_layer, name, bbox.left + 8.0, yy, 2.6, halign=db.HAlign.HAlignLeft)
top.shapes(names_layer).insert(db.DBox(bbox.right - SCALE_UM, y - 0.6, bbox.right, y + 0.6))
text(names_layer, "%g um" % SCALE_UM, bbox.right - SCALE_UM / 2, y - 3.0, 2.6)

view.add_missing_layers()
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    info = (node.source_layer, node.source_datatype)
    node.visible = info in SHOWN or info[0] >= 1000
    if info in SHOWN:
        node.frame_color, node.fill_color, node.dither_pattern = SHOWN[info]
    elif info[0] > 1000:
        node.frame_color = node.fill_color = BLOCKS[info[0] - 1001][2]
        node.dither_pattern = 1
        node.width = 2
    else:
        node.frame_color = node.fill_color = 0x000000
        node.dither_pattern = 0
    view.set_layer_properties(it, node)
    it.next()
view.zoom_fit()

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, WIDTH, HEIGHT)
print("wrote", PNG, os.path.getsize(PNG), "bytes")
