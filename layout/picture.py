import sys

from klayout import lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 600
height = int(sys.argv[4]) if len(sys.argv) > 4 else 840

view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
