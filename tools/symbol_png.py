#!/usr/bin/env python3
"""PNG of the macro's xschem symbol, placed once on a scratch schematic so that its name shows."""

import argparse
import os
import subprocess
import sys

PLACEMENT = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lobrect.sym} 0 0 0 0 {name=x1}
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--symbols", default="xschem", help="folder that holds lobrect.sym")
    parser.add_argument("--work", default="build/symbol")
    parser.add_argument("--width", type=int, default=400, help="PNG width in pixels")
    parser.add_argument("png")
    options = parser.parse_args()

    os.makedirs(options.work, exist_ok=True)
    schematic = os.path.join(options.work, "lobrect_placed.sch")
    svg = os.path.join(options.work, "lobrect_placed.svg")
    with open(schematic, "w") as handle:
        handle.write(PLACEMENT)
    if os.path.exists(svg):
        os.remove(svg)

    # batch xschem draws no text into a PNG, so the SVG goes through ImageMagick with a named font
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/xschem/xschemrc")
    library = os.path.abspath(options.symbols)
    subprocess.run(["xschem", "-q", "-x", "--rcfile", rcfile,
                    "--tcl", f"set undo_type memory; set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :{library}",
                    "--svg", "--plotfile", os.path.abspath(svg), os.path.abspath(schematic)],
                   check=True, stdin=subprocess.DEVNULL, timeout=120)
    if not os.path.isfile(svg) or "lobrect" not in open(svg).read():
        sys.exit(f"symbol_png.py: xschem wrote no drawing of lobrect to {svg}")
    subprocess.run(["convert", "-font", "DejaVu-Sans", "-density", "60", svg, "-trim", "+repage",
                    "-bordercolor", "white", "-border", "12", "-resize", f"{options.width}x", "-depth", "8", "-strip", options.png],
                   check=True, timeout=120)
    print(f"symbol_png.py: {options.png} from xschem/lobrect.sym")


if __name__ == "__main__":
    main()
