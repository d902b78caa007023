import sys

import klayout.db as db

# Magic writes the rppd bodies without their EXTBlock, so it is drawn here over each PolyRes shape.
path, top_name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
top = layout.cell(top_name)
polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if polyres.is_empty():
    sys.exit(f"{path}: no PolyRes (128/0) in {top_name}")
block = polyres.sized(int(round(0.18 / layout.dbu))).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"{path}: EXTBlock over {polyres.count()} resistor bodies")
