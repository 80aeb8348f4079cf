# ==============================================================================
# leads.py : test cases for the lead check, not product cells
# ==============================================================================
# Run as `python leads.py FOLDER` to write every case, or import and call a
# case's function with the GDS path. No PCells. Each case is a square IND
# marker at the origin with TopMetal2 leads leaving its bottom edge, inside a
# Metal1 frame that sets the cell's edge. A stand-in winding joins the leads
# inside the marker. The cases are not DRC-clean.

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3] / "src"))

from rakcell import kit                              # noqa: E402
from rakcell.draw.canvas import Canvas               # noqa: E402

CELL = "leads_case"

# ------------------------------------------------------------------------------
# Sizes, um
# ------------------------------------------------------------------------------

MARKER      = 80.0       # IND marker side
LEAD_WIDTH  = 12.0
CENTRES     = {"LA": 20.0, "LB": 60.0}
PIN_HEIGHT  = 2.0        # IND:pin box, straddling the marker edge
WINDING_TOP = 70.0       # stand-in winding joins the leads here
FRAME_SPACE = 40.0       # drawing to the frame's inner edge
FRAME_WIDTH = 1.0

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------


def _start(marker=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top    = layout.create_cell(CELL)
    canvas = Canvas(layout, top)
    if marker:
        canvas.rect("IND", 0, 0, MARKER, MARKER)
        canvas.label("TEXT", "inductor2", MARKER / 2, MARKER / 2, purpose=kit.DRAWING)
    return layout, top, canvas


def _winding(canvas):
    half = LEAD_WIDTH / 2
    left, right = CENTRES["LA"], CENTRES["LB"]
    canvas.rect("TopMetal2", left - half, 0, left + half, WINDING_TOP)
    canvas.rect("TopMetal2", right - half, 0, right + half, WINDING_TOP)
    canvas.rect("TopMetal2", left - half, WINDING_TOP - LEAD_WIDTH, right + half, WINDING_TOP)


def _pins(canvas, labels=("TopMetal2", "IND")):
    """IND pin boxes and the labels named in LABELS for both leads."""
    half = LEAD_WIDTH / 2
    for net, centre in CENTRES.items():
        canvas.rect("IND", centre - half, -PIN_HEIGHT / 2, centre + half, PIN_HEIGHT / 2, purpose=kit.PIN)
        if "IND" in labels:
            canvas.label("IND", net, centre, 0.0)
        if "TopMetal2" in labels:
            canvas.pin("TopMetal2", net, centre - half, -1.0, centre + half, 0.0)


def _finish(layout, top, canvas, out, frame=True):
    if frame:
        drawn = top.bbox()
        x0 = drawn.left * layout.dbu - FRAME_SPACE
        y0 = drawn.bottom * layout.dbu - FRAME_SPACE
        x1 = drawn.right * layout.dbu + FRAME_SPACE
        y1 = drawn.top * layout.dbu + FRAME_SPACE
        canvas.ring("Metal1", x0, y0, x1, y1, FRAME_WIDTH)
    layout.write(str(out))
    return out


def _straight(canvas, net, length):
    centre = CENTRES[net]
    canvas.rect("TopMetal2", centre - LEAD_WIDTH / 2, -length, centre + LEAD_WIDTH / 2, 0)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------


def straight(out, lengths, labels=("TopMetal2", "IND")):
    """Straight leads of LENGTHS (net to um) below the marker."""
    layout, top, canvas = _start()
    _winding(canvas)
    _pins(canvas, labels)
    for net, length in lengths.items():
        _straight(canvas, net, length)
    return _finish(layout, top, canvas, out)


def bent(out, down, across):
    """LA runs DOWN on its centre line, turns and runs ACROSS to the left; LB is 1 um."""
    layout, top, canvas = _start()
    _winding(canvas)
    _pins(canvas)
    centre, half = CENTRES["LA"], LEAD_WIDTH / 2
    canvas.rect("TopMetal2", centre - half, -down - half, centre + half, 0)
    canvas.rect("TopMetal2", centre - across, -down - half, centre - half, -down + half)
    _straight(canvas, "LB", 1.0)
    return _finish(layout, top, canvas, out)


def turned_back(out, down, across, up):
    """LA runs DOWN, ACROSS to the left and UP again toward the marker; LB is 1 um.

    Centre-line lengths add, the bounding box holds only DOWN and ACROSS.
    """
    layout, top, canvas = _start()
    _winding(canvas)
    _pins(canvas)
    centre, half = CENTRES["LA"], LEAD_WIDTH / 2
    corner = centre - across
    canvas.rect("TopMetal2", centre - half, -down - half, centre + half, 0)
    canvas.rect("TopMetal2", corner - half, -down - half, centre - half, -down + half)
    canvas.rect("TopMetal2", corner - half, -down + half, corner + half, -down + up)
    _straight(canvas, "LB", 1.0)
    return _finish(layout, top, canvas, out)


def no_marker(out):
    """Leads and winding with no IND marker."""
    layout, top, canvas = _start(marker=False)
    _winding(canvas)
    _pins(canvas)
    for net in CENTRES:
        _straight(canvas, net, 10.0)
    return _finish(layout, top, canvas, out)


def no_lead(out):
    """The winding inside the marker and no TopMetal2 outside it."""
    layout, top, canvas = _start()
    _winding(canvas)
    return _finish(layout, top, canvas, out)


def to_edge(out, length):
    """LA of LENGTH with no frame, so it sets the cell's bottom edge; LB is 1 um."""
    layout, top, canvas = _start()
    _winding(canvas)
    _pins(canvas)
    _straight(canvas, "LA", length)
    _straight(canvas, "LB", 1.0)
    return _finish(layout, top, canvas, out, frame=False)


def corner_touch(out):
    """LA of 10 um, and a TopMetal2 square touching the marker's bottom right corner only."""
    layout, top, canvas = _start()
    _winding(canvas)
    _pins(canvas)
    _straight(canvas, "LA", 10.0)
    canvas.rect("TopMetal2", MARKER, -10.0, MARKER + 10.0, 0.0)
    return _finish(layout, top, canvas, out)


def two_sides(out):
    """LA of 10 um, and an L of TopMetal2 wrapped round the marker's bottom right corner."""
    layout, top, canvas = _start()
    _winding(canvas)
    _pins(canvas)
    _straight(canvas, "LA", 10.0)
    canvas.rect("TopMetal2", MARKER - 20.0, -10.0, MARKER + 10.0, 0.0)
    canvas.rect("TopMetal2", MARKER, 0.0, MARKER + 10.0, 20.0)
    return _finish(layout, top, canvas, out)


CASES = {
    "straight":     lambda out: straight(out, {"LA": 30.0, "LB": 20.0}),
    "bent":         lambda out: bent(out, 20.0, 15.0),
    "turned_back":  lambda out: turned_back(out, 20.0, 15.0, 15.0),
    "no_marker":    no_marker,
    "no_lead":      no_lead,
    "to_edge":      lambda out: to_edge(out, 10.0),
    "corner_touch": corner_touch,
    "two_sides":    two_sides,
}


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        print(draw(folder / f"{name}.gds"))
