"""Writes doc/plots/cpfilter_layout.png from the GDS that make layout builds.

Usage: make layout-plot
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# the fill layers and the marker layers drawn by the kit hide the devices at this scale
for layer in view.each_layer():
    name = layer.source
    if any(name.startswith(f"{number}/") for number in (111, 128, 189, 235)):
        layer.visible = False
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
print(f"{png}: {os.path.getsize(png)} bytes")
