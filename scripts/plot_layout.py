# ============================================================================
# plot_layout.py  PNG of a GDS layout in the kit's colours
# ============================================================================
# Run under KLayout: klayout -zz -r scripts/plot_layout.py -rd gds=IN -rd png=OUT -rd lyp=LAYERS
# The variables gds, png and lyp come from -rd; width is optional.
import sys

import pya

WIDTH = int(globals().get("width", 900))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)  # noqa: F821
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.bbox()
height = max(1, round(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)  # noqa: F821
print(f"plot_layout: wrote {png} ({WIDTH} x {height})")  # noqa: F821
sys.exit(0)
