#!/usr/bin/env python3
import sys

import klayout.db as db

POLY = (5, 0)
EXTBLOCK = (111, 0)
MARGIN = 0.18  # the kit's Rppd_b, as its own rppd cell draws it

# Magic writes rppd without the EXTBlock layer that the kit's LVS needs to find the device, so it is
# added here over each resistor's poly, head to head.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.find_layer(*POLY)
extblock = layout.layer(*EXTBLOCK)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd") or poly is None:
        continue
    region = db.Region(cell.shapes(poly))
    if region.is_empty():
        sys.exit(f"{cell.name} has no poly")
    box = region.bbox().enlarged(int(round(MARGIN / layout.dbu)), 0)
    cell.shapes(extblock).insert(box)
    count += 1
if count == 0:
    sys.exit(f"no rppd cell in {path}")
layout.write(path)
print(f"EXTBlock added to {count} rppd cells")
