"""Picture of a built layout for the documents, drawn by KLayout without its boundary layer."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

BOUNDARY = (235, 4)
WIDTH = 420


def picture(gds, png, width=WIDTH):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds} not found; make cells builds it")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) == BOUNDARY:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/layout_picture.py", description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)
    width, height = picture(arguments.gds, arguments.png)
    print(f"{arguments.png}: {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
