# ==============================================================================
# ring.py : closed guard ring around every gate
# ==============================================================================
# A cell fails without a closed tie ring, with a ring open in Activ, contacts
# or Metal1, or with a gate outside every ring's hole. The cell is read flat,
# in um.
#
# Contact reach is measured per axis. Each contact is grown by CONTACT_REACH as
# a square, so a point diagonal to a contact may lie up to 1.41 times the reach
# away. Only contacts on the band itself count.
#
# The band width is the least distance from its outer edge to its inner edge,
# so a notch counts as well as a narrow side.
#
# A gate counts as guarded only inside a ring drawn in the checked cell itself,
# so that a block's own ring is required even where its parts bring rings of
# their own. A ring whose band is partly drawn in a subcell is not the cell's.
#
# A ring open in Activ is found by closing the open tie diffusion of each kind,
# grown and then shrunk by half of GAP_LOCATED. Faces of a cut up to GAP_LOCATED
# apart meet, so the closed diffusion gains a hole, and each added piece whose
# removal opens that hole again is a gap. A wider cut is not bridged and the
# cell reports no guard ring. Tie diffusion of one kind that encloses an area
# through gaps this narrow is taken as an open ring even where no ring was meant.
#
# A cut across a corner leaves two ends at right angles, and no closing joins
# them because the corner lies open to the outside. Each end is extended along
# its side by up to GAP_LOCATED, and two extensions that each cross the other
# side's whole width fill the corner back. A corner is thus located while the
# missing stretch of each side, from its end to the other side's outer edge, is
# at most GAP_LOCATED.
#
# Every layer is merged with minimum coherence. KLayout's default merge joins
# polygons that touch at one corner point, which reads a ring whose sides only
# touch at a corner as closed.

import dataclasses
import math
import os
import sys

import klayout.db as db

from rakcell import gdsfile, kit

CONTACT_REACH = 1.0     # um, project limit (7.2.2 LU.d allows 6.0)
GAP_LOCATED   = 2.0     # um, widest cut in Activ located, twice the closing, corner reach
GATES_LISTED  = 10      # gates named one by one before a count

KINDS = ("substrate", "nwell")


class RingCheckError(ValueError):
    """The GDS or the cell cannot be checked; the message names the cause."""


@dataclasses.dataclass(frozen=True)
class Ring:
    kind:  str
    box:   tuple            # outer box x0, y0, x1, y1 in um
    width: float | None     # narrowest point of the band in um, None without one hole


@dataclasses.dataclass(frozen=True)
class Gap:
    kind: str
    box:  tuple             # box of the missing Activ x0, y0, x1, y1 in um


@dataclasses.dataclass
class RingReport:
    cell:     str
    rings:    list = dataclasses.field(default_factory=list)
    gaps:     list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return bool(self.rings) and not self.failures


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _read(gds_path):
    return gdsfile.read(gds_path, RingCheckError)


def _drawing(cell, name):
    """Shapes of layer NAME merged with minimum coherence."""
    return _strict(gdsfile.drawing(cell, name))


def _strict(region):
    # later booleans and sizings of REGION keep corner-point contacts apart
    merged = region.merged(True, 0)
    merged.min_coherence = True
    return merged


def _cell(layout, gds_path, cell_name):
    return gdsfile.cell(layout, gds_path, cell_name, RingCheckError)


# ------------------------------------------------------------------------------
# Geometry in um
# ------------------------------------------------------------------------------

def _largest(region):
    """Largest merged piece of REGION, ties broken by position."""
    pieces = list(_strict(region).each())
    return max(pieces, key=lambda p: (p.area(), -p.bbox().left, -p.bbox().bottom))


def _describe(piece, dbu):
    box = piece.bbox()
    return f"{gdsfile.um(box.width(), dbu):.3f} x {gdsfile.um(box.height(), dbu):.3f} um at {gdsfile.where(box, dbu)}"


def _holes(polygon):
    """Holes of POLYGON, one region each."""
    return [db.Region(db.Polygon(list(polygon.each_point_hole(k)))) for k in range(polygon.holes())]


def _point_to_edge(point, edge):
    ax, ay = edge.p1.x, edge.p1.y
    dx, dy = edge.p2.x - ax, edge.p2.y - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)


def _edge_distance(first, second):
    # edges of one polygon's hull and hole never cross
    return min(_point_to_edge(first.p1, second), _point_to_edge(first.p2, second),
               _point_to_edge(second.p1, first), _point_to_edge(second.p2, first))


def _band_width(polygon, dbu):
    if polygon.holes() != 1:
        return None
    outer = list(db.Polygon(list(polygon.each_point_hull())).each_edge())
    inner = list(db.Polygon(list(polygon.each_point_hole(0))).each_edge())
    return gdsfile.um(min(_edge_distance(a, b) for a in outer for b in inner), dbu)


def _kind(band, psd, nwell):
    if (band - psd).is_empty() and (band & nwell).is_empty():
        return "substrate"
    if (band & psd).is_empty() and (band - nwell).is_empty():
        return "nwell"
    return None


# ------------------------------------------------------------------------------
# Each ring
# ------------------------------------------------------------------------------

def _ring_failures(label, band, holes, metal1, cont, dbu):
    failures = []

    if len(holes) != 1:
        failures.append(f"{label}: band has {len(holes)} holes where a closed band has one")

    # metal over the whole band
    bare = band - metal1
    if not bare.is_empty():
        failures.append(f"{label}: Metal1 leaves the band bare, largest piece {_describe(_largest(bare), dbu)}")
    else:
        # A Metal1 strap reaching inward makes the Metal1 hole smaller than the
        # band's hole, so a hole lying within the band's hole is enough.
        cover  = metal1.interacting(band)
        inside = db.Region()
        for hole in holes:
            inside += hole
        closed = any((hole - inside).is_empty() and not hole.is_empty()
                     for polygon in cover.each() for hole in _holes(polygon))
        if not closed:
            failures.append(f"{label}: Metal1 over the band is not closed around the ring's hole")

    # contacts along the band
    reach   = int(round(CONTACT_REACH / dbu))
    reached = (cont & band).sized(reach)
    far     = band - reached
    if not far.is_empty():
        failures.append(f"{label}: band lies more than {CONTACT_REACH:.1f} um from a contact, "
                        f"largest piece {_describe(_largest(far), dbu)}")

    return failures


# ------------------------------------------------------------------------------
# Rings open in Activ
# ------------------------------------------------------------------------------

def _hole_count(region):
    return sum(polygon.holes() for polygon in _strict(region).each())


@dataclasses.dataclass(frozen=True)
class _End:
    line:   int             # y of a level end, x of an upright one
    low:    int             # span along the line
    high:   int
    facing: int             # outward, +1 or -1


def _ends(region):
    """Level and upright ends of the pieces of REGION, edges between two convex corners."""
    level, upright = [], []
    for polygon in _strict(region).each():
        points = list(polygon.each_point_hull())
        count  = len(points)
        turns  = []
        for k in range(count):
            a, b, c = points[k - 1], points[k], points[(k + 1) % count]
            # hulls run clockwise, so a convex corner turns right
            turns.append((b.x - a.x) * (c.y - b.y) - (b.y - a.y) * (c.x - b.x) < 0)
        for k in range(count):
            start, stop = points[k], points[(k + 1) % count]
            if not (turns[k] and turns[(k + 1) % count]):
                continue
            # outward lies left of the edge's direction
            if start.y == stop.y:
                facing = 1 if stop.x > start.x else -1
                level.append(_End(start.y, min(start.x, stop.x), max(start.x, stop.x), facing))
            elif start.x == stop.x:
                facing = 1 if stop.y < start.y else -1
                upright.append(_End(start.x, min(start.y, stop.y), max(start.y, stop.y), facing))
    return level, upright


def _far_side(end, low, high, reach):
    """Far side of the span LOW to HIGH ahead of END, None behind it or past REACH."""
    near, far = (low, high) if end.facing > 0 else (high, low)
    if end.facing * (near - end.line) < 0 or end.facing * (far - end.line) > reach:
        return None
    return far


def _corners(loose, reach):
    """Fills of the corners between level and upright ends of LOOSE, each within REACH."""
    level, upright = _ends(loose)
    fills = db.Region()
    for flat in level:
        for standing in upright:
            far_y = _far_side(flat, standing.low, standing.high, reach)
            far_x = _far_side(standing, flat.low, flat.high, reach)
            if far_y is None or far_x is None:
                continue
            fills += db.Region(db.Box(flat.low,                    min(flat.line, far_y),
                                      flat.high,                   max(flat.line, far_y)))
            fills += db.Region(db.Box(min(standing.line, far_x),   standing.low,
                                      max(standing.line, far_x),   standing.high))
    return fills


def _gaps(loose, dbu):
    """Boxes of the cuts that keep the tie diffusion LOOSE from closing a ring."""
    half   = int(round(GAP_LOCATED / 2 / dbu))
    reach  = int(round(GAP_LOCATED / dbu))
    closed = _strict(loose.sized(half).sized(-half) + _corners(loose, reach))
    added  = _strict(closed - loose)

    gaps = []
    for polygon in closed.each():
        if polygon.holes() == 0:
            continue
        # A piece that fills a notch leaves the hole count as it is. A hole
        # that no single piece reopens is not located and the cell reports no
        # guard ring.
        whole = _strict(db.Region(polygon))
        for fill in _strict(added & whole).each():
            if _hole_count(whole - db.Region(fill)) < polygon.holes():
                gaps.append(fill.bbox())
    return gaps


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check_ring(gds_path, cell_name=None):
    """Guard rings of one cell of GDS_PATH; RingCheckError if it can't be read."""
    layout = _read(gds_path)
    cell   = _cell(layout, os.fspath(gds_path), cell_name)
    dbu    = layout.dbu
    report = RingReport(cell=cell.name)

    activ   = _drawing(cell, "Activ")
    gatpoly = _drawing(cell, "GatPoly")
    cont    = _drawing(cell, "Cont")
    metal1  = _drawing(cell, "Metal1")
    psd     = _drawing(cell, "pSD")
    nwell   = _drawing(cell, "NWell")

    # tie rings, in a fixed order
    found = []
    loose = {kind: _strict(db.Region()) for kind in KINDS}
    for polygon in activ.each():
        band = _strict(db.Region(polygon))
        kind = _kind(band, psd, nwell)
        if kind is None:
            continue
        if polygon.holes() == 0:
            loose[kind] += band
        else:
            found.append((polygon, band, kind))
    found.sort(key=lambda item: (item[0].bbox().left, item[0].bbox().bottom,
                                 item[0].bbox().right, item[0].bbox().top))

    # rings open in Activ
    gaps = [(kind, box) for kind in KINDS for box in _gaps(loose[kind], dbu)]
    gaps.sort(key=lambda item: (item[1].left, item[1].bottom, item[1].right, item[1].top))
    for kind, box in gaps:
        report.gaps.append(Gap(kind=kind, box=gdsfile.box_um(box, dbu)))
        report.failures.append(f"{kind} ring open in Activ at {gdsfile.where(box, dbu)}, "
                               f"gap {gdsfile.um(box.width(), dbu):.3f} x {gdsfile.um(box.height(), dbu):.3f} um")

    if not found and not gaps:
        report.failures.append("no guard ring")

    own       = _strict(db.Region(cell.shapes(layout.layer(*kit.layer("Activ")))))
    ring_area = db.Region()
    openings  = []
    borrowed  = []
    for number, (polygon, band, kind) in enumerate(found, 1):
        box   = polygon.bbox()
        holes = _holes(polygon)
        label = f"ring {number} ({kind}, {gdsfile.where(box, dbu)})"
        report.rings.append(Ring(kind=kind, box=gdsfile.box_um(box, dbu), width=_band_width(polygon, dbu)))
        report.failures += _ring_failures(label, band, holes, metal1, cont, dbu)
        ring_area += band
        if (band - own).is_empty():
            openings += holes
        else:
            borrowed += holes

    # every gate inside a ring's hole
    gates   = gatpoly & (activ - ring_area)
    outside = []
    for gate in gates.each():
        region = db.Region(gate)
        if not any((region - hole).is_empty() for hole in openings):
            inner = any((region - hole).is_empty() for hole in borrowed)
            outside.append((gate.bbox(), inner))
    outside.sort(key=lambda item: (item[0].left, item[0].bottom))
    for box, inner in outside[:GATES_LISTED]:
        where = f" of {cell.name} itself" if inner else ""
        report.failures.append(f"gate at {gdsfile.where(box, dbu)} lies inside no ring{where}")
    if len(outside) > GATES_LISTED:
        report.failures.append(f"gates inside no ring: {len(outside)} in all, the first {GATES_LISTED} listed")

    return report


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

USAGE = "usage: python3 -m rakcell.checks.ring FILE.gds [CELL]"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) not in (1, 2):
        print(USAGE, file=sys.stderr)
        return 2

    path = arguments[0]
    name = arguments[1] if len(arguments) == 2 else None
    try:
        report = check_ring(path, name)
    except RingCheckError as error:
        print(f"ring: FAIL {name or path}: {error}")
        return 2

    if report.passed:
        print(f"ring: PASS {report.cell} {len(report.rings)} rings")
        return 0
    for failure in report.failures:
        print(f"ring: FAIL {report.cell}: {failure}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
