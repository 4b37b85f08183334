"""PNG of a GDS layout for the documents, drawn by KLayout with its default layer colours."""

import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], 1200, 800)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
