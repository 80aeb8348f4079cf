# ==============================================================================
# ring_gap.py : deliberate test bug, cuts a gap in a built ring
# ==============================================================================
# Deliberate test bug for the ring_broken faults. It removes a 1 um slice of
# the largest guard ring's diffusion, contacts, Metal1 and implant at the
# middle of its bottom side in a built GDS, in place. The own ring check must
# fail on it. Only rings drawn in the top cell itself are cut.

import sys

import klayout.db as db

LAYERS = [(1, 0), (6, 0), (8, 0), (14, 0), (31, 0)]      # Activ Cont Metal1 pSD NWell
GAP    = 1.0                                              # um

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

activ = db.Region(top.shapes(layout.layer(1, 0))).merged()
rings = [polygon for polygon in activ.each() if polygon.holes() > 0]
if not rings:
    sys.exit(f"ring_gap: no ring in {path}")
ring   = max(rings, key=lambda polygon: polygon.bbox().area())
outer  = ring.bbox()
inner  = db.Box()
for point in ring.each_point_hole(0):
    inner += point
middle = outer.center().x
half   = int(GAP / 2 / layout.dbu)
band   = db.Box(middle - half, outer.bottom - 500, middle + half, inner.bottom)

for number, datatype in LAYERS:
    index = layout.layer(number, datatype)
    kept = db.Region(top.shapes(index)) - db.Region(band)
    top.shapes(index).clear()
    top.shapes(index).insert(kept)

layout.write(path)
print(f"ring_gap: cut {GAP} um at x {middle * layout.dbu:.3f} um in {path}")
