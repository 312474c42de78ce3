"""PNG of a drawn cell from its GDS: python layout/plot.py CELL.gds OUT.png"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, out = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(props):
    view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.save_image(out, 900, 900)
