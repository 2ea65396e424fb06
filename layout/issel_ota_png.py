import os
import sys

import pya

gds = os.environ.get("GDS", "build/layout/issel_ota.gds")
png = os.environ.get("PNG", "doc/issel_ota_layout.png")
width = int(os.environ.get("WIDTH", "1200"))

# sky130 layer/datatype pairs and their colours, lowest first
layers = [
    ("nwell", 64, 20, "#80a0ff", 1),
    ("diff", 65, 20, "#40c040", 2),
    ("tap", 65, 44, "#60a060", 2),
    ("poly", 66, 20, "#e03030", 2),
    ("li1", 67, 20, "#b060e0", 3),
    ("met1", 68, 20, "#4080ff", 3),
    ("met2", 69, 20, "#ff60a0", 3),
    ("met3", 70, 20, "#40e0e0", 3),
    ("capm", 89, 44, "#e0e040", 1),
    ("met4", 71, 20, "#a0a0a0", 1),
    ("met5", 72, 20, "#ffa040", 1),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cell_view = view.cellview(view.load_layout(gds, 0))
layout = cell_view.layout()
view.clear_layers()
for name, layer, datatype, colour, pattern in layers:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = pattern
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

top = layout.top_cell()
box = top.dbbox()
view.zoom_box(box.enlarged(2, 2))
view.max_hier()
height = int(width * box.height() / box.width())
if not view.save_image(png, width, height):
    sys.exit(f"could not write {png}")
print(f"{png}: {width} x {height}, {box.width():.1f} x {box.height():.1f} um")
