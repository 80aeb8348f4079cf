# ==============================================================================
# plate_lead.py : test case for the capacitance check, not a product cell
# ==============================================================================
# Run as `python plate_lead.py GDS`, or import and call draw(path). No PCells.
# Every metal is TopMetal2 over bare substrate, so Magic's capacitance of each
# net is area times area cap plus perimeter times fringe cap. The LA lead ends
# in a square plate outside the IND marker, the LB lead is a stub, and a U of
# TopMetal2 inside the marker stands in for the winding. Shapes of different
# nets stay further apart than Magic's side halo of 8 um, and the ptap ring
# further than that from every TopMetal2 edge, so no coupling term enters.
# The case is not DRC-clean and is never built into a product view.

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3] / "src"))

from rakcell import kit                              # noqa: E402
from rakcell.draw.canvas import Canvas               # noqa: E402
from rakcell.primitives.ring import GuardRing        # noqa: E402

CELL = "plate_lead"

# ------------------------------------------------------------------------------
# Sizes, um
# ------------------------------------------------------------------------------

MARKER       = 80.0      # IND marker, a square at the origin
LEAD_WIDTH   = 12.0
LEAD_LENGTH  = 20.0      # below the marker, both leads
LEAD_CENTRES = {"LA": 20.0, "LB": 60.0}
PIN_HEIGHT   = 2.0       # IND:pin box, straddling the marker edge
WINDING_TOP  = 70.0      # stand-in U joins the arms here
PLATE        = 50.0      # square under the LA lead
PLATE_LEFT   = -10.0     # 14 um clear of the LB lead
RING_SPACE   = 12.0      # drawing to the ring's inner edge

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------


def draw(out):
    """plate_lead.gds at OUT."""
    layout = db.Layout()
    layout.dbu = 0.001
    top    = layout.create_cell(CELL)
    canvas = Canvas(layout, top)
    half   = LEAD_WIDTH / 2

    # marker and stand-in U
    canvas.rect("IND", 0, 0, MARKER, MARKER)
    left, right = LEAD_CENTRES["LA"], LEAD_CENTRES["LB"]
    canvas.rect("TopMetal2", left - half, 0, left + half, WINDING_TOP)
    canvas.rect("TopMetal2", right - half, 0, right + half, WINDING_TOP)
    canvas.rect("TopMetal2", left - half, WINDING_TOP - LEAD_WIDTH, right + half, WINDING_TOP)
    canvas.label("TEXT", "inductor2", MARKER / 2, MARKER / 2, purpose=kit.DRAWING)

    # pins and leads
    for role, centre in LEAD_CENTRES.items():
        x0, x1 = centre - half, centre + half
        canvas.rect("IND", x0, -PIN_HEIGHT / 2, x1, PIN_HEIGHT / 2, purpose=kit.PIN)
        canvas.label("IND", role, centre, 0.0)
        canvas.rect("TopMetal2", x0, -LEAD_LENGTH, x1, 0)
        canvas.pin("TopMetal2", role, x0, -1.0, x1, 0.0)

    # plate under the LA lead
    canvas.rect("TopMetal2", PLATE_LEFT, -LEAD_LENGTH - PLATE, PLATE_LEFT + PLATE, -LEAD_LENGTH)

    # ptap ring round everything drawn
    drawn = top.bbox()
    ring  = GuardRing(kind="substrate", net="VSS",
                      inner_width=kit.snap(drawn.width() * layout.dbu + 2 * RING_SPACE),
                      inner_height=kit.snap(drawn.height() * layout.dbu + 2 * RING_SPACE))
    ring.draw_at(canvas, kit.snap(drawn.left * layout.dbu - RING_SPACE),
                 kit.snap(drawn.bottom * layout.dbu - RING_SPACE), label=True)

    layout.write(str(out))
    return out


if __name__ == "__main__":
    draw(sys.argv[1])
