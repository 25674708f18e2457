# ---------------------------------------------------------------------------
# plot.py  draws doc/flow_mostrim_cal.png from the routed GDS
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: $PYTHON_EXE flow/plot.py FINAL_GDS PNG")
gds, png = sys.argv[1], sys.argv[2]
width = 560

# ---- Routing layers of sky130 (GDS layer, datatype)
shown = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (68, 44), (69, 44), (70, 44), (71, 44)}

# ---- View with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layers, props)
    layers.next()

# ---- Image with the block's aspect ratio
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
