import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()


def region(spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec)))


def um(value):
    return int(round(value / layout.dbu))


# Magic writes rppd without EXTBlock. Neighbouring legs must share one block, or EXTB.b spacing fails.
body = region(POLYRES)
block = (region(GATPOLY).interacting(body) + body).merged()
block = block.sized(um(0.18)).sized(um(0.155)).sized(-um(0.155))

top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(path)
