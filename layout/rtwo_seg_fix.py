import os

import pya

# Magic writes its poly resistors without the EXTBlock implant block, and rhigh without
# its nSD, so LVS would find no resistor at all. Both are added here over each resistor
# cell's poly, grown by 0.18 um as in Magic's own output rules for these layers.

gds = os.environ.get("GDS", "build/layout/rtwo_seg.gds")

layout = pya.Layout()
layout.read(gds)
poly = [layout.layer(5, 0), layout.layer(128, 0)]
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
grow = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rhigh", "rppd"):
        continue
    region = pya.Region()
    for layer in poly:
        region += pya.Region(cell.shapes(layer))
    region = region.merged().sized(grow)
    cell.shapes(extblock).insert(region)
    if kind == "rhigh":
        cell.shapes(nsd).insert(region)

layout.write(gds)
