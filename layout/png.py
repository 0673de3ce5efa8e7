# ==================================================================================================
# png.py                  layout plot of a GDS cell, drawn by KLayout
# ==================================================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit("usage: png.py GDS CELL OUT.png [WIDTH_PX]")
    gds, cell, out = argv[1], argv[2], argv[3]
    width = int(argv[4]) if len(argv) == 5 else 900
    if not os.path.isfile(gds):
        sys.exit("png.py: no GDS at %s" % gds)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(lyp):
        sys.exit("png.py: no layer properties at %s (is PDK_ROOT set?)" % lyp)

    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit("png.py: %s has no cell %s" % (gds, cell))
    view.cellview(index).cell = top
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's aspect ratio
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(out, width, height)
    print("png.py: %s (%d x %d px) from %s, %.1f x %.1f um" % (out, width, height, cell, box.width(), box.height()))


if __name__ == "__main__":
    main(sys.argv)
