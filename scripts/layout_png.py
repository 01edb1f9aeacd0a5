import klayout.db as db
import klayout.lay as lay

# INPUTS
# Given with -rd, for example -rd gds=build/layout/haspr_column.gds -rd png=doc/haspr_column.png
gds = globals().get("gds", "build/layout/haspr_column.gds")
png = globals().get("png", "doc/haspr_column.png")
width = int(globals().get("width", "2400"))

# LAYERS
# Outlines only, each layer in its own colour, which keeps the file small and lets lower layers show
LAYERS = [
    ("NWell", 31, 0, 0x268c6b),
    ("Activ", 1, 0, 0x00cc00),
    ("GatPoly", 5, 0, 0xcc0000),
    ("Cont", 6, 0, 0x000000),
    ("Metal1", 8, 0, 0x0033ff),
    ("Metal2", 10, 0, 0xcc8800),
    ("Metal3", 30, 0, 0xaa00cc),
]

# VIEW
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
for name, number, datatype, colour in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@{index + 1}"
    properties.name = name
    properties.frame_color = colour
    properties.fill_color = colour
    properties.dither_pattern = 1
    properties.width = 1
    view.insert_layer(view.end_layers(), properties)

# COLUMN TURNED A QUARTER
# The array ends up on the left and the periphery on the right
layout = view.active_cellview().layout()
column = layout.cell(view.active_cellview().cell_index)
turned = layout.create_cell(column.name + "_turned")
turned.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R90)))
view.select_cell(turned.cell_index(), 0)
view.max_hier()
box = turned.dbbox()
view.zoom_box(box)

# IMAGE
view.save_image(png, width, int(width * box.height() / box.width()) + 1)
