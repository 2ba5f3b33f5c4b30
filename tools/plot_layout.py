"""Write a PNG of a drawn block: python plot_layout.py LAYOUT.gds OUT.png [--width PIXELS]."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, bottom to top: (layer, datatype, colour, dither pattern)
LAYERS = [
    ("nwell", 64, 20, 0x7090b0, 1),
    ("diff", 65, 20, 0x7ccf6e, 0),
    ("tap", 65, 44, 0x4f9a43, 0),
    ("poly", 66, 20, 0xd9342b, 0),
    ("met1", 68, 20, 0x2f6fd6, 3),
    ("met2", 69, 20, 0xe08a1e, 5),
    ("met3", 70, 20, 0x12a0a0, 9),
    ("met4", 71, 20, 0xc2185b, 0),
]


def plot(layout_path, image_path, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(layout_path, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise SystemExit(f"{layout_path}: no top cell")
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image_with_options(image_path, width, height, 0, 1, 0, db.DBox(), False)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout")
    parser.add_argument("image")
    parser.add_argument("--width", type=int, default=520)
    args = parser.parse_args(argv)
    plot(args.layout, args.image, args.width)


if __name__ == "__main__":
    main(sys.argv[1:])
