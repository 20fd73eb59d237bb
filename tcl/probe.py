import sys

import klayout.db as db


def fail(message):
    print("error " + message)
    sys.exit(1)


def interval_at(region, x, y, dbu):
    probe = db.Region(db.Box(round((x - 0.001) / dbu), round((y - 2.0) / dbu),
                             round((x + 0.001) / dbu), round((y + 2.0) / dbu)))
    for polygon in (region & probe).merged().each():
        box = polygon.bbox()
        if box.bottom * dbu <= y <= box.top * dbu:
            return box.height() * dbu
    return 0.0


def least(edge_pairs, dbu):
    values = [pair.distance() * dbu for pair in edge_pairs.each()]
    return min(values) if values else None


if len(sys.argv) != 3:
    fail("usage: probe.py GDS CELL")
path, name = sys.argv[1], sys.argv[2]
layout = db.Layout()
try:
    layout.read(path)
except Exception as error:
    fail("cannot read %s: %s" % (path, str(error).splitlines()[0]))
if not layout.has_cell(name):
    fail("no cell %s in %s" % (name, path))
cell = layout.cell(name)
dbu = layout.dbu


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


outline = region(189, 4)
if outline.count() != 1:
    fail("expected one prBoundary shape, found %d" % outline.count())
box = outline.bbox()
x0, y0, x1, y1 = (v * dbu for v in (box.left, box.bottom, box.right, box.top))
print("outline %.3f %.3f %.3f %.3f" % (x0, y0, x1, y1))

metal1 = region(8, 0)
site = 0.48
samples = [x0 + site / 2 + k * site for k in range(int(round((x1 - x0) / site)))]
for y in (y0, (y0 + y1) / 2, y1):
    width = min(interval_at(metal1, x, y, dbu) for x in samples)
    print("rail %.3f %.3f" % (y, width))

poly = region(5, 0)
reach = round(1.0 / dbu)
space = least(poly.space_check(reach), dbu)
notch = least(poly.notch_check(reach), dbu)
print("poly_space %s" % ("none" if space is None else "%.3f" % space))
print("poly_notch %s" % ("none" if notch is None else "%.3f" % notch))
print("poly_shapes %d" % poly.count())
