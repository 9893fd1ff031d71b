#!/usr/bin/env python3
# ============================================================================
# plot.py -- picture of a layout in the kit's colours
# ============================================================================
import os
import sys

import klayout.lay as lay

# The PNG that this writes is generated: run `make plots` again after a change
# of the layout instead of editing it.
gds, png = sys.argv[1], sys.argv[2]
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1000)
print(f"wrote {png}")
