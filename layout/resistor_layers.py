# ==============================================================================
# resistor_layers.py       EXTBlock and nSD on Magic's poly resistors
# ==============================================================================
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD
# (7/0), so the kit's LVS sees no resistor. Both are drawn over PolyRes.

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)

for cell in layout.each_cell():
    if not cell.name.startswith(("rppd", "rhigh")):
        continue
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        sys.exit(f"resistor cell {cell.name} has no PolyRes")
    cell.shapes(extblock).insert(body)
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(body)

layout.write(sys.argv[1])
