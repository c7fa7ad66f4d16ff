import os
import sys

import klayout.lay as lay

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1400, 760)
