import os
import pya

# Run by klayout -zz with -rd out=PNG -rd cells=GDS,GDS; the cells are drawn side by side.
layer_colours = {
    (1, 0): 0x80c080, (5, 0): 0xd04040, (8, 0): 0x4060ff, (10, 0): 0xa0a0ff, (30, 0): 0x40c0c0,
    (50, 0): 0xe0a000, (67, 0): 0xc060c0, (126, 0): 0x808080, (36, 0): 0xff8080, (31, 0): 0xe0e0a0,
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
offset = 0.0
for path in cells.split(","):
    index = view.load_layout(path, True)
    cellview = view.cellview(index)
    top = cellview.layout().top_cell()
    box = top.dbbox()
    view.zoom_fit()
view.clear_layers()
for number in range(view.cellviews()):
    layout = view.cellview(number).layout()
    for (layer, datatype), colour in layer_colours.items():
        node = pya.LayerPropertiesNode()
        node.source = "%d/%d@%d" % (layer, datatype, number + 1)
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1000, 800)
