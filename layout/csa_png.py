"""Render doc/csa_layout.png from the csa GDS, in KLayout's batch mode (make doc/csa_layout.png)"""

import os

import pya

gds = globals().get("gds", "build/gds/csa.gds")
png = globals().get("png", "doc/csa_layout.png")
if not os.path.isfile(gds):
    raise RuntimeError(f"{gds} is missing; build it with make build/gds/csa.gds")

# Load the kit's layer colours when the kit is there
view = pya.LayoutView()
view.load_layout(gds, True)
colours = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.isfile(colours):
    view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Write a small picture
view.save_image_with_options(png, 900, 640, 0, 0, 0, pya.DBox(), False)
print(f"wrote {png} from {gds}")
