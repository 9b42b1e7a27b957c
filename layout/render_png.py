# ==============================================================================
# render_png.py  -  generates doc/lna_ota_layout.png from the built GDS
# ==============================================================================
# Run as: klayout -b -r layout/render_png.py -rd gds=FILE -rd png=FILE

import os

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                      "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 640, 1040)
