# ==============================================================================
# picture.py      picture of the drawn core for the documents
# ==============================================================================

import os

import klayout.lay as lay

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GDS = os.environ.get("GDS", "build/gds/npf_core.gds")
PNG = os.environ.get("PNG", "doc/core_layout.png")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PDK)
view.max_hier()

# device annotations of the PCells clutter the picture
for layer in view.each_layer():
    if layer.source_layer == 63:
        layer.visible = False

view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(5.0, 5.0)
width = 1000
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(PNG, width, height)
