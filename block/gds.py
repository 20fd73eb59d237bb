import os
import re
import sys

import klayout.db as db


def fail(message):
    sys.stderr.write(f"block: gds: {message}\n")
    sys.exit(1)


# KLayout looks for a relative LEF path beside the DEF, and makes an empty
# macro of a cell whose LEF it does not find, so every path is made absolute
def need(path, what):
    if not os.path.isfile(path):
        fail(f"no {what} {path}")
    return os.path.abspath(path)


if len(sys.argv) != 3:
    fail("usage: gds.py BLOCK.def BLOCK.gds")
source, target = sys.argv[1], sys.argv[2]
kit = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "ihp-sg13g2")
stdcell = os.path.join(kit, "libs.ref", "sg13g2_stdcell")
text = open(need(source, "DEF")).read()
top = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
components = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
if not top or not components:
    fail(f"{source} has no design or no components")
masters = sorted({entry.split()[2] for entry in components[1].split(";") if entry.split()[:1] == ["-"]})
library = [name for name in masters if name.startswith("adi_")]
foreign = [name for name in masters if not name.startswith(("adi_", "sg13g2_"))]
if foreign:
    fail(f"{source} places cells of no known library: {', '.join(foreign)}")

config = db.LEFDEFReaderConfiguration()
config.map_file = need(os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.map"), "layer map")
config.lef_files = [need(os.path.join(stdcell, "lef", "sg13g2_tech.lef"), "kit LEF"),
                    need(os.path.join(stdcell, "lef", "sg13g2_stdcell.lef"), "kit LEF"),
                    need(os.path.join("lef", "adi_site.lef"), "library LEF")]
config.lef_files += [need(os.path.join("lef", f"{name}.lef"), "library LEF") for name in library]
config.macro_resolution_mode = 2
options = db.LoadLayoutOptions()
options.lefdef_config = config

block = db.Layout()
block.read(source, options)
if not block.has_cell(top[1]):
    fail(f"KLayout read no cell {top[1]} from {source}")
cell = block.cell(top[1])

# cell layouts by name: the kit's for its cells, build/gds for the library's,
# a cell that several files hold taken from the first
merge = db.LoadLayoutOptions()
merge.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
block.read(need(os.path.join(stdcell, "gds", "sg13g2_stdcell.gds"), "kit GDS"), merge)
for name in library:
    block.read(need(os.path.join("build", "gds", f"{name}.gds"), "cell GDS"), merge)
empty = sorted({block.cell(index).name for index in cell.called_cells() if block.cell(index).is_empty()} & set(masters))
if empty:
    fail(f"cells left empty in {target}: {', '.join(empty)}")
for index in list(block.each_top_cell()):
    if index != cell.cell_index():
        block.delete_cell_rec(index)
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
cell.write(target)
print(f"block: gds: {target}, {len(masters)} cell kinds")
