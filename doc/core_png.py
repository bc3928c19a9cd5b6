# Writes doc/core_layout.png (a generated file) from build/layout/core.gds (make layout first):
#   klayout -zz -r doc/core_png.py     (from the project root)
# The drawn core, 581 x 87 um: row 1 (below) the DVCC (its X loop's chain at the right end), row 2 (above)
# the rest of its bias resistors, the vbn array, the bias's logic, the vbp array with the TA pair,
# the TA's mirror, the rppd array of R, R_B and the ready replica's R_D, the MIMs; each row's Metal3
# channel under it, the risers at the right.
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
