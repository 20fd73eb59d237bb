# outlines of the library cells in a block's GDS, from each cell's
# prBoundary (189/4) as its instance places it: "name x0 y0 x1 y1" in um
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
boundary = layout.find_layer(189, 4)
for instance in top.each_inst():
    cell = instance.cell
    if cell.name.startswith("adi_") and boundary is not None:
        box = cell.dbbox_per_layer(boundary).transformed(instance.dcplx_trans)
        print(cell.name, f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
