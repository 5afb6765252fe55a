import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800

gds = Path(sys.argv[1])
png = Path(__file__).parent / f"{gds.stem}_layout.png"

view = lay.LayoutView()
view.load_layout(str(gds))
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
box = view.box()
view.save_image(str(png), WIDTH, round(WIDTH * box.height() / box.width()))
print(png)
