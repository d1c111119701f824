"""Writes a PNG of a GDS file with KLayout's default layer colours."""
import sys

import pya

WIDTH = 1100


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: snapshot.py LAYOUT.gds IMAGE.png")
    gds, png = sys.argv[1:]
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
