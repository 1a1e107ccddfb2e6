"""Add EXTBlock and nSD over the rhigh cells of a GDS that Magic wrote: resistor_marks.py GDS"""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
psd = layout.layer(*PSD)
marks = [layout.layer(*NSD), layout.layer(*EXTBLOCK)]
# Drawn in the top cell and merged, since the marks of resistors side by side are closer than
# EXTBlock's minimum space.
gap = int(round(0.16 / layout.dbu))
for top in layout.top_cells():
    region = db.Region()
    shapes = top.begin_shapes_rec(psd)
    while not shapes.at_end():
        if shapes.cell().name.startswith("rhigh"):
            region.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    region = region.merged().sized(gap).sized(-gap)
    for mark in marks:
        top.shapes(mark).insert(region)
    print(f"{gds}: EXTBlock and nSD over {region.count()} resistor groups in {top.name}")
layout.write(gds)
