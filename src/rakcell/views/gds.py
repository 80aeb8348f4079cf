# ==============================================================================
# gds.py : layout view, run inside klayout -zz -r
# ==============================================================================
# Variables from -rd: cell (a listed cell), root (the project), out (GDS path).
# Runs in KLayout's own Python, so it imports the package from root/src.

import sys

import klayout.db as db

sys.path.insert(0, f"{root}/src")                  # noqa: F821 (set by -rd)

from rakcell import cells                          # noqa: E402

primitive = cells.load(cell, root)                 # noqa: F821
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(cell)                     # noqa: F821
primitive.draw(layout, top)

layout.write(out)                                  # noqa: F821
