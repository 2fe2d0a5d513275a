# Writes a PNG of a GDS cell with the kit's layer colours:
#   $PYTHON_EXE doc/layout_png.py build/gds/core.gds core doc/core_layout.png
# (make layout-plots writes one for the core and each block)
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: layout_png.py FILE.gds CELL OUTPUT.png")
gds, cell, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"no layout {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, 0)
layout = view.cellview(index).layout()
if not layout.has_cell(cell):
    sys.exit(f"{gds} has no cell {cell}")
view.cellview(index).cell = layout.cell(cell)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
