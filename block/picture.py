import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.stderr.write("block: picture: usage: picture.py BLOCK.gds BLOCK.png\n")
    sys.exit(1)
source, target = sys.argv[1], sys.argv[2]
if not os.path.isfile(source):
    sys.stderr.write(f"block: picture: no GDS {source}\n")
    sys.exit(1)
kit = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "ihp-sg13g2")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(target, 640, 600)
