"""Render the drawn pixel's GDS to a PNG and print its width, height and area.

Uses KLayout's Python module: klayout.db for the bounding box, klayout.lay for the picture,
coloured by the kit's layer properties when they are given.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def read_top(path):
    """The GDS's single top cell and its layout; any other content is an error."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_layout: no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"plot_layout: {path} is not a readable layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"plot_layout: {path} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"plot_layout: {path} holds no shapes")
    return layout, tops[0]


def size_um(path):
    """Width and height of the top cell's bounding box, in um."""
    _, top = read_top(path)
    box = top.dbbox()
    return box.width(), box.height()


def render(gds, png, layer_properties=None, width_px=1600):
    width, height = size_um(gds)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if layer_properties:
        view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    height_px = max(1, round(width_px * height / width))
    view.save_image(str(png), width_px, height_px)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png", nargs="?", help="picture to write; size only when left out")
    parser.add_argument("--layers", help="KLayout layer properties (.lyp)")
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    arguments = parser.parse_args(argv)
    width, height = size_um(arguments.gds)
    if arguments.png:
        render(arguments.gds, arguments.png, arguments.layers, arguments.width)
    print(f"width_um = {width:.3f}")
    print(f"height_um = {height:.3f}")
    print(f"area_um2 = {width * height:.1f}")


if __name__ == "__main__":
    sys.exit(main())
