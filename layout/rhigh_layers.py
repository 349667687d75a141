# Implant layers of Magic's rhigh cells, added to a GDS in place
#
#   $PYTHON_EXE layout/rhigh_layers.py build/layout/cmp_n1.gds
#
# Magic writes its rhigh resistors with pSD but without nSD (7/0) and
# EXTBlock (111/0). The kit's own cell has both over the same area as pSD,
# so we copy the pSD shapes of every rhigh cell onto those two layers.
import sys

import klayout.db as db

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
added = [layout.layer(7, 0), layout.layer(111, 0)]
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    region = db.Region(cell.shapes(psd)).merged()
    for index in added:
        cell.shapes(index).insert(region)
    print(f"{cell.name}: nSD and EXTBlock over {region.count()} pSD shapes")
layout.write(gds)
