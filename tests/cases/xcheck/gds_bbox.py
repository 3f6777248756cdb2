#!/usr/bin/env python3
"""Bounding boxes read from a GDS file with klayout.db, for the area cross-check (issue 21;
tests/test_8c_xcheck_signals.tcl). KLayout, not Magic: the check reads the GDS that Magic wrote
with another tool, independently of Magic's own box.
  gds_bbox.py FILE.gds [LAYER/DT ...]   layers left out of the 'drawn' boxes (e.g. 94/20 93/44)
Prints (um):
  top NAME
  raw X1 Y1 X2 Y2          the top cell's box over every layer
  drawn X1 Y1 X2 Y2        the same without the layers named
  inst CELL X1 Y1 X2 Y2    each instance placed in the top cell, its box without the layers named
"""
import sys
import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
tops = ly.top_cells()
if len(tops) != 1:
    sys.exit("gds_bbox: %d top cells in %s" % (len(tops), sys.argv[1]))
top = tops[0]
skip = set(tuple(int(x) for x in s.split("/")) for s in sys.argv[2:])
keep = [li for li in ly.layer_indexes() if (ly.get_info(li).layer, ly.get_info(li).datatype) not in skip]

def box(b):
    return "%.4f %.4f %.4f %.4f" % (b.left, b.bottom, b.right, b.top)

def union(boxes):
    u = db.DBox()
    for b in boxes:
        if not b.empty():
            u = u + b
    return u

print("top", top.name)
print("raw", box(top.dbbox()))
print("drawn", box(union(top.dbbox_per_layer(li) for li in keep)))
for inst in top.each_inst():
    print("inst", inst.cell.name, box(union(inst.dbbox(li) for li in keep)))
