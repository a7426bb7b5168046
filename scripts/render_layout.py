# Layout picture from the built GDS

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/caudsm_int1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/caudsm_int1_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(gds):
    sys.exit(f"render_layout: no GDS at {gds}; run make layout first")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Write a small picture
view.save_image(png, 900, 420)
print(f"render_layout: wrote {png}")
