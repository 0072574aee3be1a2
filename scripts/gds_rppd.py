"""Complete the rppd resistors of a GDS written by Magic from the IHP SG13G2 kit.

Magic's IHP output style draws PolyRes and SalBlock over an rppd but neither pSD nor
EXTBlock, and the kit's DRC and LVS decks (and Magic reading the GDS back) need both to see
the resistor. In each cell that holds PolyRes (128/0), pSD (14/0) and EXTBlock (111/0) are
drawn over the resistor's whole poly (GatPoly 5/0 joined to PolyRes) grown by 0.18 um, as the
kit's own rppd PCell draws them.
Usage: python3 scripts/gds_rppd.py CELL.gds   (rewrites the file in place)
"""
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
grow = int(round(0.18 / layout.dbu))
for cell in layout.each_cell():
    res = db.Region(cell.shapes(polyres))
    if res.is_empty():
        continue
    body = (db.Region(cell.shapes(poly)) + res).merged().interacting(res).sized(grow)
    for marker in (layout.layer(14, 0), layout.layer(111, 0)):
        missing = body - db.Region(cell.shapes(marker))
        cell.shapes(marker).insert(missing.merged())
layout.write(path)
