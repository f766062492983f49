# Layout picture of loop_core

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/loop_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/loop_core.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the kit's layer colours
print(f"plot: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Hide fill, implants and markers, which bury the wiring at this scale
hidden = {(64, 16), (64, 59), (93, 44), (94, 20), (95, 20), (125, 44), (81, 4)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

# Write a small PNG
view.save_image(png, 1000, 760)
print(f"plot: wrote {png}, {os.path.getsize(png)} bytes")
