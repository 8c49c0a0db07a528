# Kit PCell to GDS

import os
import sys

import pya

# Read the request. Run with klayout -zz -r and -rd for each of these.
pcell = globals().get("pcell")
cell_name = globals().get("cell")
output = globals().get("out")
settings = globals().get("params", "")
if not (pcell and cell_name and output):
    sys.exit("pcell.py needs -rd pcell=NAME -rd cell=NAME -rd out=FILE.gds [-rd params=key:value,...]")
values = {}
for pair in filter(None, settings.split(",")):
    key, value = pair.split(":", 1)
    values[key] = int(value) if value.isdigit() else value

# Instantiate the PCell alone and flatten it into a cell of our own name
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.exit("library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(pcell, "SG13_dev", values)
if variant is None:
    sys.exit(f"SG13_dev has no PCell {pcell}")
top = layout.create_cell(cell_name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
for index in list(layout.each_cell_top_down()):
    if index != top.cell_index() and layout.cell(index).parent_cells() == 0:
        layout.delete_cell(index)


def merged(layer, datatype=0):
    region = pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
    return [polygon.bbox() for polygon in region.merged().each()]


def text(box):
    return "{%.3f %.3f %.3f %.3f}" % (box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)


def group(boxes):
    return "{" + " ".join(text(box) for box in boxes) + "}"


# Describe the terminals for the layout script
lines = [f"set device({cell_name},bbox) {text(top.bbox())}"]
if pcell in ("pmos", "nmos"):
    active = merged(1)
    strips = sorted(merged(8), key=lambda box: box.left)
    gates = sorted(merged(5), key=lambda box: box.left)
    lines += [f"set device({cell_name},active) {text(max(active, key=lambda box: box.area()))}",
              f"set device({cell_name},sd) {group(strips)}",
              f"set device({cell_name},gate) {group(gates)}"]
elif pcell in ("rppd", "rhigh", "rsil"):
    ends = sorted(merged(8), key=lambda box: (box.bottom, box.left))
    lines += [f"set device({cell_name},ends) {group(ends)}",
              f"set device({cell_name},body) {text(merged(128)[0])}"]
elif pcell == "cmim":
    lines += [f"set device({cell_name},top) {text(merged(126)[0])}",
              f"set device({cell_name},bottom) {text(merged(67)[0])}",
              f"set device({cell_name},mim) {text(merged(36)[0])}"]
elif pcell in ("ptap1", "ntap1"):
    lines += [f"set device({cell_name},metal1) {text(merged(8)[0])}"]

# Write the GDS and its description
layout.write(output)
with open(os.path.splitext(output)[0] + ".tcl", "w") as handle:
    handle.write("\n".join(lines) + "\n")
print(f"pcell.py: wrote {output} ({pcell} {settings})")
