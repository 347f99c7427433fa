"""Generates doc/plots/vco_layout.png from the built oscillator core GDS."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/vco_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the kit's layer colours
print(f"plot: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Keep the layers that show the floorplan
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}
item = view.begin_layers()
while not item.at_end():
    props = item.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(item, props)
    item.next()

print(f"plot: writing {png}")
view.save_image(png, 900, 1000)
