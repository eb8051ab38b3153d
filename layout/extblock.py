#!/usr/bin/env python3
# ============================================================================
# extblock.py : EXTBlock over the poly resistors of a Magic GDS, nSD over rhigh
# ============================================================================
"""Usage: python3 layout/extblock.py FILE.gds (rewritten in place)"""

# Magic writes rppd and rhigh without EXTBlock (111/0), and without it the
# kit's decks see no resistor. Each resistor's poly is covered with 0.18 um
# to spare, and gaps under the 0.31 um spacing rule are closed. Magic also
# leaves out the nSD (7/0) that tells rhigh from rppd, so each resistor
# drawn by the kit's rhigh generator (a cell named rhigh_*) gets it over its
# poly with the same 0.18 um as its pSD.

import sys

import klayout.db as db

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
NSD      = (7, 0)
ENCLOSE  = 0.18
CLOSE    = 0.16


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    path = argv[1]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    # Magic draws the body on PolyRes alone and the heads on GatPoly
    body = region(POLYRES)
    bodies = (region(GATPOLY) + body).merged().interacting(body)
    if bodies.is_empty():
        sys.exit(f"{path}: no rppd found")
    block = bodies.sized(round(ENCLOSE / dbu)).sized(round(CLOSE / dbu)).sized(-round(CLOSE / dbu))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())

    high = db.Region()
    shapes = top.begin_shapes_rec(layout.layer(*POLYRES))
    while not shapes.at_end():
        if shapes.cell().name.startswith("rhigh"):
            high.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    if not high.is_empty():
        heads = (region(GATPOLY) + high).merged().interacting(high)
        top.shapes(layout.layer(*NSD)).insert(heads.sized(round(ENCLOSE / dbu)).merged())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv)
