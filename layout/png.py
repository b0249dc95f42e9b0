# Renders a GDS to a PNG with the kit's layer colours (KLayout in batch mode):
#   $PYTHON_EXE layout/png.py build/layout/empas_quad.gds doc/img/empas_quad_layout.png
# Generator of doc/img/empas_quad_layout.png (make layout-png).
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 560)
