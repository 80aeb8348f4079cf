# ==============================================================================
# spiral_lead.py : test case for rakcell extract, not a product cell
# ==============================================================================
# Run inside klayout -zz -r with -rd out=GDS path and the kit's PCells loaded.
# A stand-in winding inside the IND marker shorts LA to LB, so an extraction
# that fails to cut the marker shows a path between them. The case is not
# DRC-clean and is never built into a product view.

import math
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "src"))

from rakcell import kit                              # noqa: E402
from rakcell.draw.canvas import Canvas               # noqa: E402
from rakcell.primitives.ring import GuardRing        # noqa: E402

CELL = "spiral_lead"

# ------------------------------------------------------------------------------
# Sizes, um
# ------------------------------------------------------------------------------

MARKER       = 80.0      # IND marker, a square at the origin
LEAD_WIDTH   = 12.0      # the model's w
LEAD_LENGTH  = 40.0      # below the marker
LEAD_CENTRES = {"LA": 20.0, "LB": 60.0}
CAP_PORTS    = {"LA": "BA", "LB": "BB"}
PIN_HEIGHT   = 2.0       # IND:pin box, straddling the marker edge
WINDING_TOP  = 70.0      # stand-in winding joins the pins here
CAP_SIZE     = 10.0      # cmim w and l
CAP_GAP      = 8.0       # lead end to the MIM top edge
OVERLAP      = 5.0       # TopMetal1 strap under the lead end
STRAP_WIDTH  = 8.0
RING_SPACE   = 10.0      # drawing to the ring's inner edge

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------


def via_array(canvas, x0, y0, x1, y1):
    """TopVia2 cuts filling the box less the enclosure, in rows."""
    size    = kit.TOPVIA2_SIZE
    space   = kit.TOPVIA2_SPACE
    enclose = kit.TOPVIA2_ENCLOSE
    height  = y1 - y0 - 2 * enclose
    rows    = int(math.floor((height + space) / (size + space) + 1e-9))
    used    = rows * size + (rows - 1) * space
    first   = kit.snap(y0 + enclose + (height - used) / 2)
    count   = 0
    for row in range(rows):
        centre = first + row * (size + space) + size / 2
        count += canvas.cut_row("TopVia2", size, space, centre, x0 + enclose, x1 - enclose)
    return count


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top    = layout.create_cell(CELL)
canvas = Canvas(layout, top)

# marker and stand-in winding
canvas.rect("IND", 0, 0, MARKER, MARKER)
left, right = LEAD_CENTRES["LA"], LEAD_CENTRES["LB"]
half = LEAD_WIDTH / 2
canvas.rect("TopMetal2", left - half, 0, left + half, WINDING_TOP)
canvas.rect("TopMetal2", right - half, 0, right + half, WINDING_TOP)
canvas.rect("TopMetal2", left - half, WINDING_TOP - LEAD_WIDTH, right + half, WINDING_TOP)
canvas.label("TEXT", "inductor2", MARKER / 2, MARKER / 2, purpose=kit.DRAWING)

# pins, leads and caps
for role, centre in LEAD_CENTRES.items():
    x0, x1 = centre - half, centre + half
    canvas.rect("IND", x0, -PIN_HEIGHT / 2, x1, PIN_HEIGHT / 2, purpose=kit.PIN)
    canvas.label("IND", role, centre, 0.0)
    canvas.rect("TopMetal2", x0, -LEAD_LENGTH, x1, 0)
    canvas.pin("TopMetal2", role, x0, -1.0, x1, 0.0)

    # cmim below the lead end, top plate strapped up under it
    cap_top = -LEAD_LENGTH - CAP_GAP
    origin  = (centre - CAP_SIZE / 2, cap_top - CAP_SIZE)
    variant = canvas.pcell("cmim", {"w": CAP_SIZE * 1e-6, "l": CAP_SIZE * 1e-6}, *origin)
    plate   = variant.bbox_per_layer(layout.layer(*kit.layer("TopMetal1")))
    bottom  = variant.bbox_per_layer(layout.layer(*kit.layer("Metal5")))
    if plate.empty() or bottom.empty():
        raise RuntimeError("cmim drew no TopMetal1 or Metal5 plate")
    plate_top = origin[1] + plate.top * layout.dbu
    strap_low = origin[1] + plate.center().y * layout.dbu
    strap_top = -LEAD_LENGTH + OVERLAP
    canvas.rect("TopMetal1", centre - STRAP_WIDTH / 2, strap_low, centre + STRAP_WIDTH / 2, strap_top)
    vias = via_array(canvas, centre - STRAP_WIDTH / 2, -LEAD_LENGTH, centre + STRAP_WIDTH / 2, strap_top)
    print(f"{role}: {vias} TopVia2, plate top {plate_top:.3f}")

    # bottom plate port on the Metal5 plate
    canvas.pin("Metal5", CAP_PORTS[role],
               origin[0] + bottom.left * layout.dbu, origin[1] + bottom.bottom * layout.dbu,
               origin[0] + bottom.right * layout.dbu, origin[1] + bottom.top * layout.dbu)

# ptap ring round everything drawn
drawn = top.bbox()
x0 = drawn.left * layout.dbu - RING_SPACE
y0 = drawn.bottom * layout.dbu - RING_SPACE
ring = GuardRing(kind="substrate", net="VSS",
                 inner_width=kit.snap(drawn.width() * layout.dbu + 2 * RING_SPACE),
                 inner_height=kit.snap(drawn.height() * layout.dbu + 2 * RING_SPACE))
ring.draw_at(canvas, kit.snap(x0), kit.snap(y0), label=True)

layout.write(out)                                    # noqa: F821 (set by -rd)
