import sys

import klayout.db as db
import klayout.lay as lay

source, target, properties = sys.argv[1:4]
width = 560

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.8")
index = view.load_layout(source, 0)
view.load_layer_props(properties)
layout = view.cellview(index).layout()
cell = layout.top_cell()
bounds = cell.dbbox()

# caption under the cell, on a layer of its own
caption = layout.layer(255, 0)
cell.shapes(caption).insert(db.DText("hamix_core, plotted by layout/plot.py",
                                     db.DTrans(db.DVector(bounds.left, bounds.bottom - 3.0))))
entry = lay.LayerPropertiesNode()
entry.source = "255/0@1"
entry.frame_color = 0x000000
view.insert_layer(view.end_layers(), entry)

view.max_hier()
frame = db.DBox(bounds.left - 1.0, bounds.bottom - 5.0, bounds.right + 1.0, bounds.top + 1.0)
height = int(width * frame.height() / frame.width())
view.save_image_with_options(target, width, height, 0, 0, 0, frame, False)
