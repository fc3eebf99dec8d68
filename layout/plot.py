import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BLOCK = sys.argv[1] if len(sys.argv) > 1 else "tia_core"
LAYOUT = ROOT / "build" / "layout" / f"{BLOCK}.gds"
IMAGE = ROOT / "doc" / f"{BLOCK}_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 800

view = lay.LayoutView()
view.load_layout(str(LAYOUT))
view.load_layer_props(str(PROPERTIES))
view.max_hier()
view.zoom_fit()

# height follows the cell's aspect
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image(str(IMAGE), WIDTH, height)
print(f"{IMAGE}: {WIDTH} x {height} px")
