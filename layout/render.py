# ============================================================================
# render.py   picture of a GDS layout through KLayout
# ============================================================================
import sys

import klayout.lay as lay

gds, png, layers = sys.argv[1:4]

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 560)
