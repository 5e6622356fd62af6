"""Render drawn cells into one PNG, stacked top to bottom (make pictures).

    klayout -zz -r layout/picture.py -rd out=doc/preamp_layout.png \
        -rd cells="build/gds/a.gds build/gds/b.gds"
"""

import os

import klayout.db as db
import klayout.lay as lay

GAP_UM = 8.0
WIDTH, HEIGHT = 1400, 1000

out = globals().get("out")
cells = globals().get("cells")
if not out or not cells:
    raise SystemExit("picture.py needs -rd out=FILE.png -rd cells=\"GDS ...\"")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("picture")
y = 0.0
for path in cells.split():
    if not os.path.isfile(path):
        raise SystemExit(f"picture.py: no such GDS: {path}")
    source = db.Layout()
    source.read(path)
    cell = source.top_cell()
    box = cell.dbbox()
    target = layout.create_cell(cell.name)
    target.copy_tree(cell)
    shift = db.DTrans(-box.left, y - box.top)
    top.insert(db.DCellInstArray(target.cell_index(), shift))
    y -= box.height() + GAP_UM

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)
