# ---------------------------------------------------------------------------
# layout_png.py   Small PNG of a cell's layout from its GDS
# ---------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--cell", default="tia")
parser.add_argument("--width", type=int, default=360)
args = parser.parse_args()

if not os.path.isfile(args.gds):
    sys.exit(f"layout_png: no GDS at {args.gds}")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(properties):
    sys.exit(f"layout_png: no layer properties at {properties}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(args.gds, True)
layout = view.cellview(index).layout()
if not layout.has_cell(args.cell):
    sys.exit(f"layout_png: {args.gds} has no cell {args.cell}")
view.select_cell(layout.cell(args.cell).cell_index(), index)
view.load_layer_props(properties)
view.max_hier()

# Wells, diffusion, poly, local interconnect, metals and MIM
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.zoom_fit()
box = layout.cell(args.cell).dbbox()
height = round(args.width * box.height() / box.width())
view.save_image_with_options(args.png, args.width, height, 0, 2, 0, db.DBox(), False)

