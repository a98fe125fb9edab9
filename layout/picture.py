# =============================================================================
# picture.py    picture of the drawn core for the documents
# =============================================================================
# klayout -zz -r layout/picture.py, from the project's root, after make layout

import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SPACE = 8.0  # um between cells

# Rows of cells, the top row first, each from the left. ota1 stands beside
# the array, mirrored so that its summing nodes and outputs face the
# array's spines, and the switches lie below.
ROWS = [
    [("ota1", True), ("cap_array1", False)],
    [("sc_switches1", False), ("bootstrap_switch", False)],
]
WIDTH = 1200  # pixels

# Gather the cells into one layout
core = pya.Layout()
core.dbu = 0.001
top = core.create_cell("core")
label = core.layer(pya.LayerInfo(63, 0, "name"))
boxes = {}
for name, _ in [cell for row in ROWS for cell in row]:
    part = pya.Layout()
    part.read(f"build/layout/{name}.gds")
    source = part.cell(name)
    target = core.create_cell(name)
    target.copy_tree(source)
    boxes[name] = target.dbbox()

# Leave out the device and port labels, which crowd the picture
for cell in core.each_cell():
    for layer in core.layer_indexes():
        texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(layer).erase(shape)

# Each row stands on the one below, its cells bottom-aligned, the names
# above them
y = 0.0
for row in reversed(ROWS):
    x = 0.0
    for name, mirrored in row:
        box = boxes[name]
        if mirrored:
            placement = pya.DTrans(pya.DTrans.M90, pya.DVector(x + box.right, y - box.bottom))
        else:
            placement = pya.DTrans(pya.DVector(x - box.left, y - box.bottom))
        top.insert(pya.DCellInstArray(core.cell(name).cell_index(), placement))
        top.shapes(label).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y + box.height() + 1.5))))
        x += box.width() + SPACE
    y += max(boxes[name].height() for name, _ in row) + SPACE

# Draw every level, with the kit's colours on white
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "6")
view.set_config("grid-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(core)
view.select_cell(view.cellview(index).layout().cell("core").cell_index(), index)
view.load_layer_props(PROPERTIES)
view.add_missing_layers()
for layer in view.each_layer():
    if layer.source_layer == 63 and layer.source_datatype == 0:
        layer.frame_color = 0x000000
        layer.fill_color = 0x000000
view.max_hier()
view.zoom_fit()
extent = top.dbbox()
view.save_image("doc/core_layout.png", WIDTH, round(WIDTH * extent.height() / extent.width()))
