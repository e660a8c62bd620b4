# Draws doc/layout.png from build/layout/lna_core.gds
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"

# layer, datatype, colour; drawn bottom to top
layers = [
    (64, 20, 0xc8e6c9),  # nwell
    (65, 20, 0x4caf50),  # diff
    (65, 44, 0x81c784),  # tap
    (66, 20, 0xe53935),  # poly
    (67, 20, 0x8d6e63),  # li
    (68, 20, 0x1e88e5),  # met1
    (69, 20, 0x8e24aa),  # met2
    (70, 20, 0x00897b),  # met3
    (71, 20, 0xfb8c00),  # met4
    (89, 44, 0xfdd835),  # capm
    (72, 20, 0x6d4c41),  # met5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (64, 71, 72) else 5
    props.transparent = layer in (71, 72)
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000
view.save_image(png, width, round(width * box.height() / box.width()) + 20)
