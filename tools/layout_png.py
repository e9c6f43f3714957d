#!/usr/bin/env python3
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: layout_png.py CELL.gds OUT.png [WIDTH]", file=sys.stderr)
        return 2
    gds, out = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 800
    if not os.path.isfile(gds):
        print(f"layout_png.py: no layout {gds}; run make layout", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    height = int(width * box.height() / max(box.width(), 1e-9))
    view.zoom_box(box)
    view.save_image(out, width, max(height, 1))
    print(f"{out}: {width} x {height} px, {box.width() - 1:.1f} x {box.height() - 1:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
