# Draws the assembled sielo_core from its GDS, metal 1 to metal 5 and the MIM plates, as a small PNG.

import sys

import klayout.db as db
import klayout.lay as lay

# Layer, colour and fill pattern (0 solid, 1 hollow, 2 and up the usual dither patterns)
LAYERS = [
    ("68/20", 0x4060ff, 2),
    ("69/20", 0xe040e0, 2),
    ("70/20", 0x20b0b0, 2),
    ("71/20", 0xc0a000, 2),
    ("72/20", 0x30a030, 5),
    ("89/44", 0xa04030, 3),
]
WIDTH = 900


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "5")
    view.set_config("apply-text-trans", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for source, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source + "@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)

    # Port labels of the top cell, which Magic writes on each metal's label purpose
    for metal in range(68, 73):
        labels = lay.LayerPropertiesNode()
        labels.source = "%d/5@1" % metal
        labels.upper_hier_level = 1
        labels.frame_color = 0x000000
        labels.fill_color = 0x000000
        view.insert_layer(view.end_layers(), labels)

    view.max_hier()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(8.0, 4.0)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
