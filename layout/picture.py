# Layout picture

import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
properties = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# write a small picture for the documents
print(f"picture: writing {target}")
view.save_image_with_options(target, 900, 800, 0, 0, 0, view.box(), False)
print(f"picture: {os.path.getsize(target) // 1024} kB")
