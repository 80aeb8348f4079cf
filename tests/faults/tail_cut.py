# ==============================================================================
# tail_cut.py : deliberate test bug, opens the VCO's tail feed
# ==============================================================================
# Deliberate test bug for the tail_open fault. It removes a 2 um slice across
# the VCO's TopMetal1 tail feed at the middle of its length, in a built GDS,
# in place. The feed is the one piece of TopMetal1 in the top cell that is
# over 100 um long and under 10 um wide. The tail net then falls into two
# pieces and lvs must fail on the VCO.

import sys

import klayout.db as db

TOPMETAL1 = (126, 0)
LONGER    = 100.0        # um
NARROWER  = 10.0         # um
SLICE     = 2.0          # um

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.cell("vco")
if top is None:
    sys.exit(f"tail_cut: no cell vco in {path}")

index  = layout.layer(*TOPMETAL1)
metal  = db.Region(top.shapes(index)).merged()
strips = [polygon.bbox() for polygon in metal.each()
          if polygon.bbox().height() * layout.dbu > LONGER and polygon.bbox().width() * layout.dbu < NARROWER]
if len(strips) != 1:
    sys.exit(f"tail_cut: {len(strips)} long narrow TopMetal1 pieces in {path}, expected the tail feed alone")

strip  = strips[0]
middle = strip.center().y
half   = int(round(SLICE / 2 / layout.dbu))
kept   = db.Region(top.shapes(index)) - db.Region(db.Box(strip.left - 1, middle - half, strip.right + 1, middle + half))
top.shapes(index).clear()
top.shapes(index).insert(kept)

layout.write(path)
print(f"tail_cut: cut {SLICE} um across the tail feed at y {middle * layout.dbu:.3f} um in {path}")
