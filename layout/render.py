import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {  # (layer, datatype): fill colour
    (64, 20): 0xc8e6c9, (65, 20): 0x43a047, (65, 44): 0x1b5e20, (66, 20): 0xe53935,
    (67, 20): 0x8e24aa, (68, 20): 0x1e88e5, (69, 20): 0xfb8c00, (70, 20): 0x00acc1, (71, 20): 0x6d4c41,
}

gds, cell, png = sys.argv[1:4]  # then the width in pixels and an optional box in um
width = int(sys.argv[4]) if len(sys.argv) > 4 else 800
view = lay.LayoutView()
view.load_layout(gds)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in COLOURS.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 0 if layer in (64, 65) else 5
    view.insert_layer(view.end_layers(), props)
layout = view.active_cellview().layout()
box = db.DBox(*map(float, sys.argv[5:9])) if len(sys.argv) > 8 else layout.cell(cell).dbbox()
view.save_image_with_options(png, width, max(1, round(width * box.height() / box.width())), 0, 0, 0, box, False)
