# picture of a drawn cell for the documentation, from its GDS in the kit's layer colours
import os
import sys

import klayout.lay as lay

SOURCE = os.path.join("build", "gds", "integrator1.gds")
TARGET = os.path.join("doc", "integrator1.png")
WIDTH = 800

# wells, active, poly, metals and MIM; implants and cuts only clutter the picture at this scale
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (1, 0), (5, 0)}

view = lay.LayoutView()
view.load_layout(sys.argv[1] if len(sys.argv) > 1 else SOURCE, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box.enlarged(2.0, 2.0))
target = sys.argv[2] if len(sys.argv) > 2 else TARGET
view.save_image(target, WIDTH, height)
print(f"{target}: {WIDTH} px wide")
