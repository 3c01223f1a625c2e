"""Draws a small PNG of each drawn block from build/layout/BLOCK.gds, with the sky130 layers
that show placement and wiring."""
import sys
import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour
LAYERS = [
    (64, 20, 0x8080ff),   # nwell
    (65, 20, 0x40c040),   # diffusion
    (66, 20, 0xff4040),   # poly
    (67, 20, 0xc0a0ff),   # local interconnect
    (68, 20, 0x4080ff),   # metal1
    (69, 20, 0xff80ff),   # metal2
    (70, 20, 0x40e0e0),   # metal3
    (71, 20, 0xe0c040),   # metal4
    (89, 44, 0xffb000),   # MIM capacitor
    (66, 13, 0x804000),   # poly resistor marker
]


def draw(block, width=640):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(f"build/layout/{block}.gds", True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width()) if box.width() > 0 else width
    view.save_image(f"doc/layout/{block}.png", width, max(height, 100))


if __name__ == "__main__":
    for block in sys.argv[1:]:
        draw(block)
