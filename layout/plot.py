"""Draws a GDS cell as a PNG with KLayout's viewer (the klayout Python module).

    $PYTHON_EXE layout/plot.py build/layout/tia_pair.gds doc/tia_pair_layout.png
    $PYTHON_EXE layout/plot.py GDS PNG --window X1 Y1 X2 Y2 --size 1600 1000

The layers are coloured after the sky130 layer map (GDS layer/datatype); the
colours are this script's own.
"""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): (name, fill colour, dither pattern index), drawn bottom-up
LAYERS = [
    ((64, 20), "nwell", 0x9fc6e8, 1),
    ((65, 20), "diff", 0x2e9d3f, 5),
    ((65, 44), "tap", 0x7ac17d, 5),
    ((66, 20), "poly", 0xd2362c, 9),
    ((66, 13), "poly res", 0x8a4a8f, 9),
    ((67, 20), "li1", 0xb9a2d6, 13),
    ((67, 44), "mcon", 0x404040, 0),
    ((68, 20), "met1", 0x3c6fd1, 13),
    ((68, 44), "via", 0x202020, 0),
    ((69, 20), "met2", 0xe0a030, 17),
    ((69, 44), "via2", 0x202020, 0),
    ((70, 20), "met3", 0x44aa99, 21),
    ((89, 44), "capm", 0xcc6677, 25),
    ((70, 44), "via3", 0x202020, 0),
    ((71, 20), "met4", 0x888888, 29),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--window", nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"))
    parser.add_argument("--size", nargs=2, type=int, default=(900, 620))
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit(f"plot: {args.gds} holds no top cell")
    for (layer, datatype), name, colour, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if args.window:
        x1, y1, x2, y2 = args.window
        view.zoom_box(db.DBox(x1, y1, x2, y2))
    else:
        view.zoom_fit()
    view.save_image(args.png, *args.size)


if __name__ == "__main__":
    main()
