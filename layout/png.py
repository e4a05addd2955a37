# ----------------------------------------------------------------------------
# png.py    generates doc/skew_core_layout.png from the core GDS
# ----------------------------------------------------------------------------

import os

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 400

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout("build/gds/skew_core.gds", False)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image("doc/skew_core_layout.png", WIDTH, height)
