# klayout -zz -r doc/core_layout.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
import os

import klayout.lay as lay

shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (128, 0), (134, 0), (36, 0), (31, 0)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# the picture takes the core's shape, a fixed height with room at the sides
box = view.active_cellview().cell.dbbox()
height = 1400
view.save_image(png, round(height * box.width() / box.height()) + 80, height)
