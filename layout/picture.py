"""Write doc/CELL_layout.png from the GDS that `make layout` builds.

    $PYTHON_EXE layout/picture.py CELL
"""

import os
import sys

import klayout.lay as lay

cell = sys.argv[1]
width = 1400
gds = f"build/layout/{cell}.gds"
png = f"doc/{cell}_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# implants, contacts and marker layers hide the devices at this scale
hidden = {(93, 44), (94, 20), (66, 44), (95, 20), (81, 4), (81, 23), (235, 4), (86, 20)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) not in hidden
    view.set_layer_properties(it, node)
    it.next()

box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.save_image_with_options(png, width, round(width * box.height() / box.width()), 0, 1, 0, box, False)
