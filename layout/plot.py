# Render a block's GDS to a small PNG

import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
)

gds = os.environ["GDS"]
png = os.environ["PNG"]
width = int(os.environ.get("WIDTH", "900"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width()) if box.width() else width
view.save_image(png, width, height)
print(f"plot: wrote {png}, {width} x {height} px", flush=True)
