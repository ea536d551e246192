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
gatpoly = layout.layer(5, 0)
grow = int(round(0.18 / layout.dbu))
close = int(round(0.155 / layout.dbu))

for cell in layout.each_cell():
    if not cell.name.startswith(("rppd", "rhigh")):
        continue
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        sys.exit(f"resistor cell {cell.name} has no PolyRes")
    if cell.name.startswith("rhigh"):
        # rhigh needs nSD identical to its pSD, which Magic draws 0.18 um
        # around the body and its poly heads. EXTBlock takes the same shape,
        # closed over the gaps between serpentine legs to meet its notch rule.
        heads = db.Region(cell.shapes(gatpoly))
        body = (body + heads).merged().sized(grow)
        cell.shapes(nsd).insert(body)
        body = body.sized(close).sized(-close)
    cell.shapes(extblock).insert(body)

layout.write(sys.argv[1])
