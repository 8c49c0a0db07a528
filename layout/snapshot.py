# Layout picture

import os
import sys

import pya

# Read the request. Run with klayout -zz -r and -rd gds= -rd png= [-rd width= -rd box=x1,y1,x2,y2]
gds = globals().get("gds")
png = globals().get("png")
if not (gds and png):
    sys.exit("snapshot.py needs -rd gds=FILE -rd png=FILE")
width = int(globals().get("width", "1600"))
window = globals().get("box", "")

# Open the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Hide markers and implants that cover the drawing
hidden = {(14, 0), (7, 0), (28, 0), (111, 0), (51, 0), (52, 0), (63, 0), (26, 0), (40, 0), (1, 20), (7, 21), (8, 2), (10, 2), (8, 25)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

# Fit and save
cell = view.active_cellview().layout().top_cell()
if window:
    x1, y1, x2, y2 = map(float, window.split(","))
    box = pya.DBox(x1, y1, x2, y2)
else:
    box = cell.dbbox().enlarged(2, 2)
height = max(200, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"snapshot.py: wrote {png} ({width} x {height})")
