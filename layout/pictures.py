#-----------------------------------------------------------------------------------------------
# pictures.py  PNG pictures of the drawn ring cells
#-----------------------------------------------------------------------------------------------
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pictures.py
# after layout/ring.py; writes docs/layout_CELL.png.
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
COLOURS = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"
CELLS = {"ring_stage": (500, 640), "ring_unit": (900, 380)}

for name, (width, height) in CELLS.items():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(ROOT / "build" / "gds" / f"{name}.gds"), True)
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "docs" / f"layout_{name}.png"), width, height)
