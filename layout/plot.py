# ---------------------------------------------------------------------------
# plot.py  small PNG of a drawn leaf for the datasheet
# ---------------------------------------------------------------------------
# $PYTHON_EXE layout/plot.py build/layout/mostrim_sa.gds doc/layout_mostrim_sa.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 640

# ---- view with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# ---- image with the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(120, int(width * box.height() / max(box.width(), 1e-3)))
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
