# Renders doc/ccia_core_layout.png from the core's GDS

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ccia_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ccia_core_layout.png"

# draw with the kit's layer colours, every level of hierarchy
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1000
view.save_image(png, width, int(width * box.height() / box.width()) + 20)
print(f"wrote {png}")
