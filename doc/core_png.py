# ==========================================================================
# core_png.py -- picture of the drawn core
# ==========================================================================
# run from the project root after make layout: klayout -zz -r doc/core_png.py
import os
import pya
view = pya.LayoutView()
view.load_layout("build/layout/core.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/core_layout.png", 1200, 240)
