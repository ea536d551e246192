# ==============================================================================
# picture.py               PNG of the drawn core from its GDS
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# fill and frame only; the generators' labels would crowd a small picture
view.set_config("text-visible", "false")
view.save_image(png, 1000, 1000 * 3 // 4)
