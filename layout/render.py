"""Picture of a drawn cell for the README and the datasheet."""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/jq_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/jq_core_layout.png"
WIDTH = 900

# sky130 layer, datatype, fill colour, dither pattern (0 solid, 1 hollow)
LAYERS = [
    (64, 20, 0xd8d8a0, 1, "nwell"),
    (65, 20, 0x2e9e3e, 0, "diff"),
    (65, 44, 0x7ac070, 0, "tap"),
    (66, 20, 0xc03030, 0, "poly"),
    (86, 20, 0xe08080, 1, "rpm"),
    (67, 20, 0x9060c0, 0, "li1"),
    (68, 20, 0x3050d0, 0, "met1"),
    (69, 20, 0xd070d0, 0, "met2"),
    (70, 20, 0x30b0b0, 0, "met3"),
    (89, 44, 0x404040, 1, "capm"),
    (71, 20, 0xe0a020, 1, "met4"),
]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    view.clear_layers()
    for layer, datatype, colour, pattern, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(PNG, WIDTH, height, 0, 1, 0, box, False)
    print(f"{PNG}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
