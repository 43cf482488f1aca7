# ---------------------------------------------------------------------------
# extblock.py    Add EXTBlock over rppd resistors in a Magic GDS
# ---------------------------------------------------------------------------

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
grow = int(round(GROW_UM / layout.dbu))

# Magic writes no EXTBlock for rppd, so draw the resistor's poly grown
# by the same margin as its pSD.
count = 0
for cell in layout.each_cell():
    marker = db.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    body = (db.Region(cell.shapes(poly)) + marker).merged().interacting(marker)
    cell.shapes(extblock).insert(body.sized(grow))
    count += 1

layout.write(path)
print(f"extblock: {count} resistor cells in {path}")
