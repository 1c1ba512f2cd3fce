import pya

size = int(globals().get("width", "1600"))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if "cell" in globals():
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
view.max_hier()
view.add_missing_layers()
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = max(100, int(size * box.height() / box.width()))
view.resize(size, height)
view.zoom_box(box)
view.save_image(png, size, height)
