import sys

import klayout.db as db

# cells just past each template limit, written to the folder given
folder = sys.argv[1]


def cell(name, width=4.32, rail=0.44, gap=0.38):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    um = lambda v: int(round(v * 1000))
    boundary = layout.layer(189, 4)
    metal1 = layout.layer(8, 0)
    poly = layout.layer(5, 0)
    top.shapes(boundary).insert(db.Box(0, 0, um(width), um(7.56)))
    for y in (0.0, 3.78, 7.56):
        top.shapes(metal1).insert(db.Box(0, um(y - rail / 2), um(width), um(y + rail / 2)))
    top.shapes(poly).insert(db.Box(um(1.0), um(1.0), um(1.3), um(1.37)))
    top.shapes(poly).insert(db.Box(um(1.3 + gap), um(1.0), um(1.6 + gap), um(1.37)))
    layout.write("%s/%s.gds" % (folder, name))


cell("case_clean")
cell("case_width", width=4.315)
cell("case_rail", rail=0.435)
cell("case_gap", gap=0.355)
