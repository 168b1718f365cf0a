# ============================================================================
#  plot.py    draws doc/afe_core.png from the core's GDS
# ============================================================================
# Run by `make picture` as klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (64, 20): 0xd0d0a0, (64, 18): 0xa0a0c0, (65, 20): 0x40c040, (65, 44): 0x208020,
    (66, 20): 0xd04040, (67, 20): 0x9060c0, (68, 20): 0x4080ff, (69, 20): 0xff60c0,
    (70, 20): 0x40d0d0, (71, 20): 0xe0a020, (89, 44): 0x805020,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.max_hier()
layout = view.cellview(index).layout()

view.clear_layers()
for (layer, datatype), colour in COLOURS.items():
    node = lay.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if layer in (68, 69, 70, 71) else 1
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
box = layout.top_cell().dbbox()
height = 1200
width = max(400, int(height * box.width() / box.height()))
view.save_image(png, width, height)
