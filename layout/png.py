"""Small PNGs of the drawn cells: $PYTHON_EXE layout/png.py GDSDIR DOCSDIR CELL ...

Renders each GDSDIR/CELL.gds with the kit's layer colours into DOCSDIR/layout_CELL.png
(at most 600 pixels a side, every hierarchy level shown).
"""
import os
import sys

import klayout.lay as lay

LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

gds, docs, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
for cell in cells:
    view = lay.LayoutView()
    view.load_layout(os.path.join(gds, cell + ".gds"), True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
    scale = 600 / max(box.width(), box.height())
    w, h = int(box.width() * scale), int(box.height() * scale)
    view.resize(w, h)
    view.zoom_box(box)
    view.save_image(os.path.join(docs, f"layout_{cell}.png"), w, h)
