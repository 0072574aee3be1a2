"""Add EXTBlock (111/0) over each rppd in a GDS that Magic wrote.

Magic's IHP SG13G2 output leaves EXTBlock out, and without it the kit's extraction sees
no resistor. The block covers the resistor's poly (heads included) grown by 0.18 um, as
Magic's own cifoutput rule for EXTBLOCK reads (bloat to the poly, grow 180 nm).

Usage: python3 scripts/gds_extblock.py CELL.gds   (rewritten in place)
"""
import sys

import klayout.db as db

POLY = (5, 0)        # GatPoly
POLYRES = (128, 0)   # PolyRes marker, one a resistor body
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(GROW_UM / layout.dbu))
    poly_l = layout.layer(*POLY)
    body_l = layout.layer(*POLYRES)
    block_l = layout.layer(*EXTBLOCK)
    # in the cell that draws the resistor, where Magic reads it back as a device
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(body_l))
        if body.is_empty():
            continue
        poly = db.Region(cell.shapes(poly_l))
        cell.shapes(block_l).insert((poly.interacting(body) + body).sized(grow).merged())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
