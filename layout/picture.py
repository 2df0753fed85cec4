import pya

# Run by klayout -zz with -rd out=PNG -rd cells=GDS,GDS; the cells are drawn side by side.
colours = {
    (1, 0): 0x80c080, (5, 0): 0xd04040, (8, 0): 0x4060ff, (10, 0): 0xa0a0ff, (30, 0): 0x40c0c0,
    (50, 0): 0xe0a000, (67, 0): 0xc060c0, (126, 0): 0x808080, (36, 0): 0xff8080, (31, 0): 0xe0e0a0,
}

layout = pya.Layout()
for path in cells.split(","):
    layout.read(path)
top = layout.create_cell("core")
x = 0.0
for path in cells.split(","):
    name = path.split("/")[-1].rsplit(".", 1)[0]
    cell = layout.cell(name)
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20.0

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.active_cellview().cell = top
view.clear_layers()
for (number, datatype), colour in colours.items():
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d" % (number, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1200, 800)
