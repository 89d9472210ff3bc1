"""Adds EXTBlock (111/0) over every poly resistor of a GDS that Magic wrote, which leaves that layer out."""

import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
# the kit's rppd cell takes EXTBlock 0.18 um past the whole poly of the resistor
MARGIN_UM = 0.18


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    poly, bodies, block = (layout.layer(*pair) for pair in (POLY, POLYRES, EXTBLOCK))
    margin = round(MARGIN_UM / layout.dbu)
    for cell in layout.each_cell():
        # Magic writes a resistor's body as PolyRes alone and its heads as GatPoly
        body = db.Region(cell.shapes(bodies))
        resistors = db.Region(cell.shapes(poly)).interacting(body) + body
        for piece in resistors.each_merged():
            cell.shapes(block).insert(piece.bbox().enlarged(margin, margin))
    layout.write(target)


if __name__ == "__main__":
    add_extblock(*sys.argv[1:3])
