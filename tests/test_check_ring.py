# ==============================================================================
# test_check_ring.py : the guard-ring check (rakcell.checks.ring)
# ==============================================================================
# Every layout is drawn here in klayout.db, in um, and written to tmp_path.
# A test ring has its inner edge on the box 0, 0 to 10, 6 and a 0.6 um band,
# so its outer box runs from -0.6, -0.6 to 10.6, 6.6.

import pathlib
import random
import sys

import pytest

try:
    import rakcell  # noqa: F401
except ImportError:
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "src"))

import klayout.db as db

from rakcell import kit
from rakcell.checks import ring
from rakcell.checks.ring import RingCheckError, check_ring

DBU       = 0.001
WIDTH     = 0.6
NARROW    = 0.45
CONTACT   = 0.16
PITCH     = 0.34
ENCLOSE   = 0.07
INNER     = (0.0, 0.0, 10.0, 6.0)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def region(x0, y0, x1, y1):
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(DBU))


def band(x0, y0, x1, y1, width):
    return frame(x0, y0, x1, y1, (width,) * 4)


def frame(x0, y0, x1, y1, widths):
    """Band round the box X0, Y0 to X1, Y1, WIDTHS left, bottom, right, top."""
    left, bottom, right, top = widths
    return region(x0 - left, y0 - bottom, x1 + right, y1 + top) - region(x0, y0, x1, y1)


def put(cell, name, shapes):
    index = cell.layout().layer(kit.LAYERS[name], kit.DRAWING)
    cell.shapes(index).insert(shapes)


def contact_row(cell, y, x0, x1, skip=None):
    """Contacts centred on Y from X0 to X1; SKIP = (a, b) leaves exactly a to b bare."""
    spans = [(x0, x1)] if skip is None else [(x0, skip[0]), (skip[1], x1)]
    for number, (start, stop) in enumerate(spans):
        # left span packs toward its right end, so the bare stretch is exact
        toward_left = skip is not None and number == 0
        x = stop - CONTACT if toward_left else start
        while start - 1e-9 <= x and x + CONTACT <= stop + 1e-9:
            put(cell, "Cont", region(x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2))
            x += -PITCH if toward_left else PITCH


def contact_column(cell, x, y0, y1):
    y = y0
    while y + CONTACT <= y1 + 1e-9:
        put(cell, "Cont", region(x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT))
        y += PITCH


def draw_ring(cell, kind="substrate", at=(0.0, 0.0), activ_gap=None, metal_gaps=(), contact_skip=None,
              widths=(WIDTH,) * 4, inner=INNER):
    """A tie ring round INNER with its inner corner moved by AT; gaps are boxes cut out in um."""
    dx, dy = at
    x0, y0, x1, y1 = inner[0] + dx, inner[1] + dy, inner[2] + dx, inner[3] + dy
    wl, wb, wr, wt = widths

    activ = frame(x0, y0, x1, y1, widths)
    if activ_gap:
        activ -= region(*activ_gap)
    metal = frame(x0, y0, x1, y1, widths)
    for gap in metal_gaps:
        metal -= region(*gap)
    put(cell, "Activ", activ)
    put(cell, "Metal1", metal)

    if kind == "substrate":
        put(cell, "pSD", frame(x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03, [w + 0.06 for w in widths]))
    else:
        put(cell, "NWell", region(x0 - wl - 0.24, y0 - wb - 0.24, x1 + wr + 0.24, y1 + wt + 0.24))

    # contacts on the centre line, corners held by the rows
    left, right = x0 - wl + ENCLOSE, x1 + wr - ENCLOSE
    contact_row(cell, y0 - wb / 2, left, right, contact_skip)
    contact_row(cell, y1 + wt / 2, left, right)
    contact_column(cell, x0 - wl / 2, y0 + 0.18, y1 - 0.18)
    contact_column(cell, x1 + wr / 2, y0 + 0.18, y1 - 0.18)


def cut(cell, box):
    """Removes BOX from the diffusion, contacts, Metal1 and implants, as ring_gap.py does."""
    for name in ("Activ", "Cont", "Metal1", "pSD", "NWell"):
        index = cell.layout().layer(kit.LAYERS[name], kit.DRAWING)
        kept  = db.Region(cell.shapes(index)) - region(*box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def draw_gate(cell, kind="substrate", x=4.0, y=2.0):
    """Activ 2 x 2 um with its lower left at X, Y, crossed by a GatPoly strip."""
    put(cell, "Activ", region(x, y, x + 2.0, y + 2.0))
    put(cell, "GatPoly", region(x + 0.9, y - 0.3, x + 1.1, y + 2.3))
    if kind == "nwell":
        put(cell, "pSD", region(x - 0.3, y - 0.3, x + 2.3, y + 2.3))


def draw_side_gate(cell, x, side):
    """Activ 2 x 2 um with its lower left at X, 2, a GatPoly strip flush with its SIDE edge."""
    put(cell, "Activ", region(x, 2.0, x + 2.0, 4.0))
    if side == "left":
        put(cell, "GatPoly", region(x, 2.9, x + 2.3, 3.1))
    else:
        put(cell, "GatPoly", region(x - 0.3, 2.9, x + 2.0, 3.1))


def write(tmp_path, cell_draws, name="top"):
    """GDS of one top cell drawn by each function of CELL_DRAWS in turn."""
    layout = new_layout()
    cell   = layout.create_cell(name)
    for draw in cell_draws:
        draw(cell)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def good(kind):
    return [lambda c: draw_ring(c, kind), lambda c: draw_gate(c, kind)]


# ------------------------------------------------------------------------------
# Good rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_good_ring_passes(tmp_path, kind):
    report = check_ring(write(tmp_path, good(kind)))
    assert report.failures == []
    assert report.passed
    assert report.rings == [ring.Ring(kind=kind, box=(-0.6, -0.6, 10.6, 6.6), width=0.6)]


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_narrowest_side_is_the_reported_width(tmp_path, side):
    # one side narrow, the opposite side as wide as the rest
    widths = [WIDTH] * 4
    widths[["left", "bottom", "right", "top"].index(side)] = NARROW
    draws  = [lambda c: draw_ring(c, widths=widths), draw_gate]
    report = check_ring(write(tmp_path, draws))
    left, bottom, right, top = widths
    assert report.failures == []
    assert report.rings == [ring.Ring(kind="substrate", box=(-left, -bottom, 10.0 + right, 6.0 + top), width=NARROW)]


def _nested(tmp_path, outer):
    """A child with its own ring and gate placed in top, with or without a ring of top's own around it."""
    layout = new_layout()
    top    = layout.create_cell("top")
    child  = layout.create_cell("child")
    draw_ring(child)
    draw_gate(child)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(5000, 3000)))
    if outer:
        draw_ring(top, inner=(2.0, 1.0, 18.0, 11.0))
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    return path


def test_ring_in_a_subcell_is_found_but_guards_only_its_own_cell(tmp_path):
    report = check_ring(_nested(tmp_path, outer=False))
    assert report.cell == "top"
    assert report.rings[0].box == (4.4, 2.4, 15.6, 9.6)
    assert report.failures == ["gate at (10.000, 6.000) um lies inside no ring of top itself"]


def test_subcell_inside_a_ring_of_the_top_cell_passes(tmp_path):
    report = check_ring(_nested(tmp_path, outer=True))
    assert report.failures == []
    assert report.passed
    assert len(report.rings) == 2


# ------------------------------------------------------------------------------
# Broken rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_gap_in_activ_only_is_located(tmp_path, kind):
    draws  = [lambda c: draw_ring(c, kind, activ_gap=(5.0, -0.7, 5.3, 0.1)), lambda c: draw_gate(c, kind)]
    report = check_ring(write(tmp_path, draws))
    assert not report.passed
    assert report.rings == []
    assert report.gaps == [ring.Gap(kind=kind, box=(5.0, -0.6, 5.3, 0.0))]
    assert report.failures == [f"{kind} ring open in Activ at (5.150, -0.300) um, gap 0.300 x 0.600 um",
                               "gate at (5.000, 3.000) um lies inside no ring"]


def test_gap_on_the_right_side_is_located(tmp_path):
    draws  = [lambda c: draw_ring(c, activ_gap=(9.9, 2.5, 10.7, 3.7)), draw_gate]
    report = check_ring(write(tmp_path, draws))
    assert report.gaps == [ring.Gap(kind="substrate", box=(10.0, 2.5, 10.6, 3.7))]
    assert report.failures[0] == "substrate ring open in Activ at (10.300, 3.100) um, gap 0.600 x 1.200 um"


def test_gap_through_every_layer_is_located(tmp_path):
    # a 1 um slice from 0.5 um below the ring to its inner edge, as ring_gap.py cuts
    draws  = [draw_ring, draw_gate, lambda c: cut(c, (4.5, -1.1, 5.5, 0.0))]
    report = check_ring(write(tmp_path, draws))
    assert report.gaps == [ring.Gap(kind="substrate", box=(4.5, -0.6, 5.5, 0.0))]
    assert report.failures == ["substrate ring open in Activ at (5.000, -0.300) um, gap 1.000 x 0.600 um",
                               "gate at (5.000, 3.000) um lies inside no ring"]


@pytest.mark.parametrize("over, located", [(-0.001, True), (0.0, True), (0.001, False)])
def test_gap_just_under_and_over_the_widest_located(tmp_path, over, located):
    wide   = ring.GAP_LOCATED + over
    draws  = [lambda c: draw_ring(c, activ_gap=(4.0, -0.7, 4.0 + wide, 0.1)), draw_gate]
    report = check_ring(write(tmp_path, draws))
    assert not report.passed
    if located:
        assert report.gaps == [ring.Gap(kind="substrate", box=(4.0, -0.6, round(4.0 + wide, 4), 0.0))]
        assert report.failures[0].startswith("substrate ring open in Activ at ")
        assert f"gap {wide:.3f} x 0.600 um" in report.failures[0]
        assert "no guard ring" not in report.failures
    else:
        assert report.gaps == []
        assert report.failures[0] == "no guard ring"


def test_two_gaps_in_one_ring_are_both_located(tmp_path):
    draws  = [lambda c: draw_ring(c, activ_gap=(2.0, -0.7, 2.5, 0.1)), draw_gate,
              lambda c: cut(c, (7.0, 5.9, 7.2, 6.7))]
    report = check_ring(write(tmp_path, draws))
    assert report.gaps == [ring.Gap(kind="substrate", box=(2.0, -0.6, 2.5, 0.0)),
                           ring.Gap(kind="substrate", box=(7.0, 6.0, 7.2, 6.6))]


@pytest.mark.parametrize("notch, width", [((5.0, -0.7, 5.3, -0.3), 0.3), ((5.0, -0.2, 5.3, 0.1), 0.4)])
def test_notch_in_a_closed_ring_is_no_gap_and_sets_the_width(tmp_path, notch, width):
    # outer notch 0.3 deep leaves 0.6 - 0.3, inner notch 0.2 deep leaves 0.6 - 0.2
    draws  = [lambda c: draw_ring(c, activ_gap=notch), draw_gate]
    report = check_ring(write(tmp_path, draws))
    assert report.gaps == []
    assert report.failures == []
    assert report.rings[0].width == width


def test_gap_in_metal1_only_fails_at_the_gap(tmp_path):
    draws  = [lambda c: draw_ring(c, metal_gaps=[(5.0, -0.7, 5.3, 0.1)]), draw_gate]
    report = check_ring(write(tmp_path, draws))
    assert not report.passed
    assert len(report.rings) == 1
    assert report.failures == ["ring 1 (substrate, (5.000, 3.000) um): Metal1 leaves the band bare, "
                               "largest piece 0.300 x 0.600 um at (5.150, -0.300) um"]


@pytest.mark.parametrize("wide_first", [True, False])
def test_largest_metal1_gap_is_reported_in_both_orders(tmp_path, wide_first):
    wide   = (2.0, -0.7, 2.5, 0.1)
    narrow = (7.0, -0.7, 7.2, 0.1)
    if not wide_first:
        wide, narrow = (7.0, -0.7, 7.5, 0.1), (2.0, -0.7, 2.2, 0.1)
    draws  = [lambda c: draw_ring(c, metal_gaps=[narrow, wide]), draw_gate]
    report = check_ring(write(tmp_path, draws))
    centre = (wide[0] + wide[2]) / 2
    assert len(report.failures) == 1
    assert f"0.500 x 0.600 um at ({centre:.3f}, -0.300) um" in report.failures[0]


def test_metal1_plate_over_the_hole_is_not_closed(tmp_path):
    draws  = [draw_ring, draw_gate, lambda c: put(c, "Metal1", region(-0.6, -0.6, 10.6, 6.6))]
    report = check_ring(write(tmp_path, draws))
    assert report.failures == ["ring 1 (substrate, (5.000, 3.000) um): "
                               "Metal1 over the band is not closed around the ring's hole"]


@pytest.mark.parametrize("bare, passes", [(2.01, False), (1.99, True)])
def test_missing_contacts_just_past_and_within_the_limit(tmp_path, bare, passes):
    # every point is within 1.0 um of a contact while the bare stretch is under 2.0 um
    skip   = (4.0, 4.0 + bare)
    draws  = [lambda c: draw_ring(c, contact_skip=skip), draw_gate]
    report = check_ring(write(tmp_path, draws))
    assert report.passed is passes
    if not passes:
        assert report.failures == ["ring 1 (substrate, (5.000, 3.000) um): band lies more than 1.0 um "
                                   "from a contact, largest piece 0.010 x 0.600 um at (5.005, -0.300) um"]


def test_contacts_off_the_band_do_not_count(tmp_path):
    def extra(cell):
        put(cell, "Cont", region(4.92, -0.9, 5.08, -0.74))
    draws  = [lambda c: draw_ring(c, contact_skip=(4.0, 6.01)), draw_gate, extra]
    report = check_ring(write(tmp_path, draws))
    assert not report.passed


def test_band_with_two_holes_fails(tmp_path):
    def bar(cell):
        put(cell, "Activ", region(7.0, 0.0, 7.6, 6.0))
        put(cell, "Metal1", region(7.0, 0.0, 7.6, 6.0))
        put(cell, "pSD", region(6.97, -0.03, 7.63, 6.03))
        contact_column(cell, 7.3, 0.18, 5.82)
    report = check_ring(write(tmp_path, [draw_ring, draw_gate, bar]))
    assert report.rings[0].width is None
    assert report.failures == ["ring 1 (substrate, (5.000, 3.000) um): band has 2 holes where a closed band has one"]


# ------------------------------------------------------------------------------
# Rings open at a corner
# ------------------------------------------------------------------------------

# corner, its outward direction and the box of the band's corner square
CORNERS = {
    "bottom left":  ((-1, -1), (-0.6, -0.6,  0.0,  0.0)),
    "top left":     ((-1,  1), (-0.6,  6.0,  0.0,  6.6)),
    "top right":    (( 1,  1), (10.0,  6.0, 10.6,  6.6)),
    "bottom right": (( 1, -1), (10.0, -0.6, 10.6,  0.0)),
}


def replace(cell, name, boxes):
    """Layer NAME of CELL redrawn as BOXES, each a shape of its own."""
    index = cell.layout().layer(kit.LAYERS[name], kit.DRAWING)
    cell.shapes(index).clear()
    for box in boxes:
        cell.shapes(index).insert(db.DBox(*box))


def side_boxes(touching=()):
    """Sides of the test ring, each holding one corner square; a corner in TOUCHING is held by neither."""
    x0, y0, x1, y1 = INNER
    w = WIDTH
    left   = [x0 - w, y0,     x0,     y1 + w]
    top    = [x0,     y1,     x1 + w, y1 + w]
    right  = [x1,     y0 - w, x1 + w, y1]
    bottom = [x0 - w, y0 - w, x1,     y0]
    if "top left" in touching:
        left[3] = y1
    if "top right" in touching:
        top[2] = x1
    if "bottom right" in touching:
        right[1] = y0
    if "bottom left" in touching:
        bottom[0] = x0
    return [left, top, right, bottom]


def draw_sides(cell, kind="substrate", touching=(), layers=("Activ", "Metal1")):
    """The test ring with LAYERS drawn as four side boxes."""
    draw_ring(cell, kind)
    for name in layers:
        replace(cell, name, side_boxes(touching))


def corner_cut(corner, past_x, past_y, outside=0.5):
    """Box from OUTSIDE beyond the band's outer corner to PAST_X, PAST_Y inside the hole's corner."""
    (sx, sy), square = CORNERS[corner]
    x = square[2] if sx < 0 else square[0]
    y = square[3] if sy < 0 else square[1]
    xs = sorted((x - sx * past_x, x + sx * (WIDTH + outside)))
    ys = sorted((y - sy * past_y, y + sy * (WIDTH + outside)))
    return (round(xs[0], 4), round(ys[0], 4), round(xs[1], 4), round(ys[1], 4))


def corner_gap(corner, past_x, past_y):
    """Box of the band's missing corner, from its outer corner to the cut's inner corner."""
    return corner_cut(corner, past_x, past_y, outside=0.0)


def place(box):
    return f"({(box[0] + box[2]) / 2:.3f}, {(box[1] + box[3]) / 2:.3f}) um"


def inside(failure, box):
    """Whether the place named in FAILURE lies within BOX."""
    x, y = (float(v) for v in failure.split(" at (")[1].split(")")[0].split(", "))
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_sides_meeting_at_one_corner_point_fail_at_that_corner(tmp_path, corner, kind):
    draws  = [lambda c: draw_sides(c, kind, touching=(corner,)), lambda c: draw_gate(c, kind)]
    report = check_ring(write(tmp_path, draws))
    square = CORNERS[corner][1]
    assert not report.passed
    assert report.rings == []
    assert report.gaps == [ring.Gap(kind=kind, box=square)]
    assert report.failures == [f"{kind} ring open in Activ at {place(square)}, gap 0.600 x 0.600 um",
                               "gate at (5.000, 3.000) um lies inside no ring"]
    assert inside(report.failures[0], square)


def test_sides_meeting_in_full_pass(tmp_path):
    report = check_ring(write(tmp_path, [draw_sides, draw_gate]))
    assert report.failures == []
    assert report.rings == [ring.Ring(kind="substrate", box=(-0.6, -0.6, 10.6, 6.6), width=0.6)]


def test_four_sides_meeting_only_at_points_fail_at_every_corner(tmp_path):
    draws  = [lambda c: draw_sides(c, touching=tuple(CORNERS)), draw_gate]
    report = check_ring(write(tmp_path, draws))
    squares = sorted(square for _, square in CORNERS.values())
    assert report.gaps == [ring.Gap(kind="substrate", box=square) for square in squares]
    assert "no guard ring" not in report.failures


def test_metal1_sides_meeting_at_one_corner_point_fail_at_that_corner(tmp_path):
    draws  = [lambda c: draw_sides(c, touching=("bottom left",), layers=("Metal1",)), draw_gate]
    report = check_ring(write(tmp_path, draws))
    assert len(report.rings) == 1
    assert report.failures == ["ring 1 (substrate, (5.000, 3.000) um): Metal1 leaves the band bare, "
                               "largest piece 0.600 x 0.600 um at (-0.300, -0.300) um"]


@pytest.mark.parametrize("layers", ["every layer", "Activ only"])
@pytest.mark.parametrize("past", [0.0, 0.2])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_corner_cut_to_and_past_the_hole_is_located_in_the_cut(tmp_path, corner, past, layers):
    box = corner_cut(corner, past, past)
    if layers == "every layer":
        draws = [draw_ring, draw_gate, lambda c: cut(c, box)]
    else:
        draws = [lambda c: draw_ring(c, activ_gap=box), draw_gate]
    report = check_ring(write(tmp_path, draws))
    gap    = corner_gap(corner, past, past)
    size   = WIDTH + past
    assert not report.passed
    assert report.gaps == [ring.Gap(kind="substrate", box=gap)]
    assert report.failures[0] == f"substrate ring open in Activ at {place(gap)}, gap {size:.3f} x {size:.3f} um"
    assert inside(report.failures[0], box)
    assert "no guard ring" not in report.failures


@pytest.mark.parametrize("past_x, past_y", [(0.2, 0.5), (0.5, 0.2)])
def test_unequal_corner_cut_is_located_in_both_orders(tmp_path, past_x, past_y):
    box    = corner_cut("bottom left", past_x, past_y)
    report = check_ring(write(tmp_path, [draw_ring, draw_gate, lambda c: cut(c, box)]))
    assert report.gaps == [ring.Gap(kind="substrate", box=(-0.6, -0.6, past_x, past_y))]
    assert inside(report.failures[0], box)


@pytest.mark.parametrize("over, located", [(-0.001, True), (0.0, True), (0.001, False)])
def test_corner_cut_just_within_and_past_the_reach(tmp_path, over, located):
    # each side's missing stretch runs from its end to the other side's outer edge
    past   = round(ring.GAP_LOCATED - WIDTH + over, 4)
    box    = corner_cut("bottom left", past, past)
    report = check_ring(write(tmp_path, [draw_ring, draw_gate, lambda c: cut(c, box)]))
    assert not report.passed
    if located:
        assert report.gaps == [ring.Gap(kind="substrate", box=(-0.6, -0.6, past, past))]
        assert inside(report.failures[0], box)
    else:
        assert report.gaps == []
        assert report.failures[0] == "no guard ring"


@pytest.mark.parametrize("past_x, past_y", [(0.2, 1.401), (1.401, 0.2)])
def test_corner_cut_with_one_side_past_the_reach_in_both_orders(tmp_path, past_x, past_y):
    box    = corner_cut("bottom left", past_x, past_y)
    report = check_ring(write(tmp_path, [draw_ring, draw_gate, lambda c: cut(c, box)]))
    assert report.gaps == []
    assert report.failures[0] == "no guard ring"


def test_corner_and_side_gaps_in_one_ring_are_both_located(tmp_path):
    corner = corner_cut("top right", 0.2, 0.2)
    draws  = [draw_ring, draw_gate, lambda c: cut(c, corner), lambda c: cut(c, (4.5, -1.1, 5.5, 0.0))]
    report = check_ring(write(tmp_path, draws))
    assert report.gaps == [ring.Gap(kind="substrate", box=(4.5, -0.6, 5.5, 0.0)),
                           ring.Gap(kind="substrate", box=(9.8, 5.8, 10.6, 6.6))]


def test_two_strips_at_a_corner_enclosing_nothing_are_no_ring(tmp_path):
    # an open L whose ends touch at a point: the corner fill adds no hole
    def strips(cell):
        boxes = [(-0.6, 0.0, 0.0, 6.0), (0.0, -0.6, 10.0, 0.0)]
        for name in ("Activ", "Metal1"):
            for box in boxes:
                put(cell, name, region(*box))
        put(cell, "pSD", region(-0.63, -0.63, 10.03, 6.03))
    report = check_ring(write(tmp_path, [strips]))
    assert report.gaps == []
    assert report.failures == ["no guard ring"]


# ------------------------------------------------------------------------------
# Gates and missing rings
# ------------------------------------------------------------------------------

def test_gate_just_outside_the_ring_fails(tmp_path):
    draws  = [draw_ring, draw_gate, lambda c: draw_gate(c, x=10.9, y=2.0)]
    report = check_ring(write(tmp_path, draws))
    assert report.failures == ["gate at (11.900, 3.000) um lies inside no ring"]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("clearance, passes", [(0.001, True), (0.0, False), (-0.1, False)])
def test_gate_just_inside_the_hole_and_at_the_inner_edge(tmp_path, side, clearance, passes):
    # The gate reaches its diffusion's edge on the ring's side. A diffusion
    # touching the band merges with it, so the band is no longer all tie
    # implant and no ring is found.
    x      = INNER[0] + clearance if side == "left" else INNER[2] - clearance - 2.0
    draws  = [draw_ring, lambda c: draw_side_gate(c, x, side)]
    report = check_ring(write(tmp_path, draws))
    assert report.passed is passes
    if not passes:
        assert report.failures == ["no guard ring", f"gate at ({x + 1.0:.3f}, 3.000) um lies inside no ring"]


def test_gates_up_to_the_listed_count_are_all_named(tmp_path):
    draws  = [draw_ring] + [lambda c, k=k: draw_gate(c, x=12.0 + 3.0 * k) for k in range(ring.GATES_LISTED)]
    report = check_ring(write(tmp_path, draws))
    assert report.failures == [f"gate at ({13.0 + 3.0 * k:.3f}, 3.000) um lies inside no ring"
                               for k in range(ring.GATES_LISTED)]


def test_gates_past_the_listed_count_are_counted(tmp_path):
    draws  = [draw_ring] + [lambda c, k=k: draw_gate(c, x=12.0 + 3.0 * k) for k in range(ring.GATES_LISTED + 1)]
    report = check_ring(write(tmp_path, draws))
    assert len(report.failures) == ring.GATES_LISTED + 1
    assert report.failures[0] == "gate at (13.000, 3.000) um lies inside no ring"
    assert report.failures[-1] == f"gates inside no ring: {ring.GATES_LISTED + 1} in all, the first {ring.GATES_LISTED} listed"


def test_no_ring_at_all_fails(tmp_path):
    report = check_ring(write(tmp_path, [draw_gate]))
    assert not report.passed
    assert report.rings == []
    assert report.failures == ["no guard ring", "gate at (5.000, 3.000) um lies inside no ring"]


def test_empty_cell_fails(tmp_path):
    report = check_ring(write(tmp_path, []))
    assert not report.passed
    assert report.failures == ["no guard ring"]


def test_activ_ring_without_implant_is_no_tie(tmp_path):
    def bare_ring(cell):
        put(cell, "Activ", band(*INNER, WIDTH))
        put(cell, "Metal1", band(*INNER, WIDTH))
    report = check_ring(write(tmp_path, [bare_ring, draw_gate]))
    assert "no guard ring" in report.failures


# ------------------------------------------------------------------------------
# Two rings, one broken, in both orders of drawing
# ------------------------------------------------------------------------------

def broken_metal(cell):
    draw_ring(cell, "nwell", at=(20.0, 0.0), metal_gaps=[(25.0, -0.7, 25.3, 0.1)])
    draw_gate(cell, "nwell", x=24.0)


def broken_activ(cell):
    draw_ring(cell, "nwell", at=(20.0, 0.0), activ_gap=(25.0, -0.7, 25.3, 0.1))
    draw_gate(cell, "nwell", x=24.0)


def whole(cell):
    draw_ring(cell)
    draw_gate(cell)


@pytest.mark.parametrize("order", ["whole first", "broken first"])
def test_two_rings_one_without_metal1_fails(tmp_path, order):
    draws  = [whole, broken_metal] if order == "whole first" else [broken_metal, whole]
    report = check_ring(write(tmp_path, draws))
    assert [r.kind for r in report.rings] == ["substrate", "nwell"]
    assert report.failures == ["ring 2 (nwell, (25.000, 3.000) um): Metal1 leaves the band bare, "
                               "largest piece 0.300 x 0.600 um at (25.150, -0.300) um"]


@pytest.mark.parametrize("order", ["whole first", "broken first"])
def test_two_rings_one_open_in_activ_fails_at_the_gap(tmp_path, order):
    draws  = [whole, broken_activ] if order == "whole first" else [broken_activ, whole]
    report = check_ring(write(tmp_path, draws))
    assert [r.kind for r in report.rings] == ["substrate"]
    assert report.gaps == [ring.Gap(kind="nwell", box=(25.0, -0.6, 25.3, 0.0))]
    assert report.failures == ["nwell ring open in Activ at (25.150, -0.300) um, gap 0.300 x 0.600 um",
                               "gate at (25.000, 3.000) um lies inside no ring"]


@pytest.mark.parametrize("order", ["left first", "right first"])
def test_two_rings_both_open_are_located_left_to_right(tmp_path, order):
    def left(cell):
        draw_ring(cell, activ_gap=(5.0, 5.9, 5.4, 6.7))
        draw_gate(cell)

    draws  = [left, broken_activ] if order == "left first" else [broken_activ, left]
    report = check_ring(write(tmp_path, draws))
    assert report.gaps == [ring.Gap(kind="substrate", box=(5.0, 6.0, 5.4, 6.6)),
                           ring.Gap(kind="nwell", box=(25.0, -0.6, 25.3, 0.0))]


@pytest.mark.parametrize("order", ["closed first", "open first"])
def test_open_ring_beside_a_closed_one_of_its_kind(tmp_path, order):
    # outer edges 0.8 um apart, nearer than GAP_LOCATED
    def beside(cell):
        draw_ring(cell, at=(12.0, 0.0), activ_gap=(17.0, -0.7, 17.3, 0.1))
        draw_gate(cell, x=16.0)

    draws  = [whole, beside] if order == "closed first" else [beside, whole]
    report = check_ring(write(tmp_path, draws))
    assert report.rings == [ring.Ring(kind="substrate", box=(-0.6, -0.6, 10.6, 6.6), width=0.6)]
    assert report.gaps == [ring.Gap(kind="substrate", box=(17.0, -0.6, 17.3, 0.0))]
    assert report.failures == ["substrate ring open in Activ at (17.150, -0.300) um, gap 0.300 x 0.600 um",
                               "gate at (17.000, 3.000) um lies inside no ring"]


# ------------------------------------------------------------------------------
# Inputs that can't be checked
# ------------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(RingCheckError, match="does not exist"):
        check_ring(tmp_path / "absent.gds")


@pytest.mark.parametrize("content", ["random", "truncated"])
def test_garbled_file_raises(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "random":
        data = bytes(random.Random(13).randrange(256) for _ in range(4096))
    else:
        data = write(tmp_path, good("substrate")).read_bytes()
        data = data[: len(data) // 2]
    path.write_bytes(data)
    with pytest.raises(RingCheckError, match="cannot read GDS file"):
        check_ring(path)


def test_wrong_cell_name_raises(tmp_path):
    with pytest.raises(RingCheckError, match="has no cell 'absent'"):
        check_ring(write(tmp_path, good("substrate")), "absent")


def test_several_top_cells_need_a_name(tmp_path):
    layout = new_layout()
    whole(layout.create_cell("first"))
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(RingCheckError, match="2 top cells"):
        check_ring(path)
    assert check_ring(path, "first").passed


def test_ring_check_error_is_a_value_error():
    assert issubclass(RingCheckError, ValueError)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_prints_pass_fail_and_error(tmp_path, capsys):
    passing = write(tmp_path, good("substrate"), name="good")
    failing = write(tmp_path, [draw_gate], name="bad")
    opened  = write(tmp_path, [lambda c: draw_ring(c, activ_gap=(5.0, -0.7, 5.3, 0.1))], name="open")

    assert ring.main([str(passing)]) == 0
    assert capsys.readouterr().out == "ring: PASS good 1 rings\n"

    assert ring.main([str(failing), "bad"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "ring: FAIL bad: no guard ring",
        "ring: FAIL bad: gate at (5.000, 3.000) um lies inside no ring",
    ]

    assert ring.main([str(opened)]) == 1
    assert capsys.readouterr().out == ("ring: FAIL open: substrate ring open in Activ at (5.150, -0.300) um, "
                                       "gap 0.300 x 0.600 um\n")

    assert ring.main([str(tmp_path / "absent.gds")]) == 2
    assert capsys.readouterr().out.startswith("ring: FAIL ")
    assert ring.main([]) == 2
