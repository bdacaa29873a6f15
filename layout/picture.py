# Sampler layout picture
import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Draw every level of the hierarchy with the kit's colours
print(f"drawing {source}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Write a small image
view.save_image(target, 1000, 560)
print(f"wrote {target}")
