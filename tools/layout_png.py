# ============================================================================
# layout_png.py : the drawn cells side by side at one scale, as a PNG
# ============================================================================
# Run by make: klayout -zz -r tools/layout_png.py -rd cells="a.gds b.gds"
#   -rd png=OUT.png -rd lyp=LAYER_PROPERTIES
# Each GDS is read into one layout under a top cell of its own and placed in a
# row, 10 um apart, bottom edges aligned, with its name below it.
import pya

layout = pya.Layout()
top = layout.create_cell("core_cells")
x = 0.0
for path in cells.split():
    part = pya.Layout()
    part.read(path)
    source = part.top_cell()
    target = layout.create_cell(source.name)
    target.copy_tree(source)
    box = target.dbbox()
    shift = pya.DTrans(x - box.left, -box.bottom)
    top.insert(pya.DCellInstArray(target.cell_index(), shift))
    label = layout.layer(63, 0)
    top.shapes(label).insert(pya.DText(source.name, x, -4.0))
    x += box.width() + 10.0

view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().cell("core_cells")
view.load_layer_props(lyp)
view.add_missing_layers()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1200, 500)
