import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(sys.argv[4]) if len(sys.argv) > 4 else None
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image_with_options(target, width, height, 0, 0, 0, db.DBox(), False)
