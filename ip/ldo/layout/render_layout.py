import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: render_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"render_layout: no GDS at {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    # a view of the regulator's own shape, small enough to commit
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
    width = 600
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
