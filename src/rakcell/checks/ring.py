# ==============================================================================
# ring.py : closed guard ring around every gate
# ==============================================================================
# What fails is set by the rakcell architecture, section 8.3. The cell is read
# flat, in um.
#
# Contact reach is measured per axis. Each contact is grown by CONTACT_REACH as
# a square, so a point diagonal to a contact may lie up to 1.41 times the reach
# away. Only contacts on the band itself count.

import dataclasses
import os
import sys

import klayout.db as db

from rakcell import gdsfile, kit

CONTACT_REACH = 1.0     # um, project limit (7.2.2 LU.d allows 6.0)
GATES_LISTED  = 10      # gates named one by one before a count

KINDS = ("substrate", "nwell")


class RingCheckError(ValueError):
    """The GDS or the cell cannot be checked; the message names the cause."""


@dataclasses.dataclass(frozen=True)
class Ring:
    kind:  str
    box:   tuple            # outer box x0, y0, x1, y1 in um
    width: float | None     # narrowest side of the band in um, None without one hole


@dataclasses.dataclass
class RingReport:
    cell:     str
    rings:    list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return bool(self.rings) and not self.failures


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _read(gds_path):
    return gdsfile.read(gds_path, RingCheckError)


def _cell(layout, gds_path, cell_name):
    if cell_name is not None:
        cell = layout.cell(cell_name) if isinstance(cell_name, str) else None
        if cell is None:
            known = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
            raise RingCheckError(f"GDS file {gds_path} has no cell {cell_name!r} (cells: {known})")
        return cell

    tops = layout.top_cells()
    if not tops:
        raise RingCheckError(f"GDS file {gds_path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise RingCheckError(f"GDS file {gds_path} has {len(tops)} top cells ({names}); name the cell to check")
    return tops[0]


# ------------------------------------------------------------------------------
# Geometry in um
# ------------------------------------------------------------------------------

def _um(value, dbu):
    return round(value * dbu, 4)


def _box(box, dbu):
    return (_um(box.left, dbu), _um(box.bottom, dbu), _um(box.right, dbu), _um(box.top, dbu))


def _where(box, dbu):
    x = _um((box.left + box.right) / 2, dbu)
    y = _um((box.bottom + box.top) / 2, dbu)
    return f"({x:.3f}, {y:.3f}) um"


def _largest(region):
    """Largest merged piece of REGION, ties broken by position."""
    pieces = list(region.merged().each())
    return max(pieces, key=lambda p: (p.area(), -p.bbox().left, -p.bbox().bottom))


def _describe(piece, dbu):
    box = piece.bbox()
    return f"{_um(box.width(), dbu):.3f} x {_um(box.height(), dbu):.3f} um at {_where(box, dbu)}"


def _holes(polygon):
    """Holes of POLYGON, one region each."""
    return [db.Region(db.Polygon(list(polygon.each_point_hole(k)))) for k in range(polygon.holes())]


def _band_width(polygon, dbu):
    if polygon.holes() != 1:
        return None
    outer = polygon.bbox()
    inner = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    sides = (inner.left - outer.left, outer.right - inner.right,
             inner.bottom - outer.bottom, outer.top - inner.top)
    return _um(min(sides), dbu)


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
# Check
# ------------------------------------------------------------------------------

def check_ring(gds_path, cell_name=None):
    """Guard rings of one cell of GDS_PATH; RingCheckError if it can't be read."""
    layout = _read(gds_path)
    cell   = _cell(layout, os.fspath(gds_path), cell_name)
    dbu    = layout.dbu
    report = RingReport(cell=cell.name)

    activ   = gdsfile.drawing(cell, "Activ")
    gatpoly = gdsfile.drawing(cell, "GatPoly")
    cont    = gdsfile.drawing(cell, "Cont")
    metal1  = gdsfile.drawing(cell, "Metal1")
    psd     = gdsfile.drawing(cell, "pSD")
    nwell   = gdsfile.drawing(cell, "NWell")

    # tie rings, in a fixed order
    found = []
    for polygon in activ.each():
        if polygon.holes() == 0:
            continue
        band = db.Region(polygon)
        kind = _kind(band, psd, nwell)
        if kind is not None:
            found.append((polygon, band, kind))
    found.sort(key=lambda item: (item[0].bbox().left, item[0].bbox().bottom,
                                 item[0].bbox().right, item[0].bbox().top))

    if not found:
        report.failures.append("no guard ring")

    ring_area = db.Region()
    openings  = []
    for number, (polygon, band, kind) in enumerate(found, 1):
        box   = polygon.bbox()
        holes = _holes(polygon)
        label = f"ring {number} ({kind}, {_where(box, dbu)})"
        report.rings.append(Ring(kind=kind, box=_box(box, dbu), width=_band_width(polygon, dbu)))
        report.failures += _ring_failures(label, band, holes, metal1, cont, dbu)
        ring_area += band
        openings  += holes

    # every gate inside a ring's hole
    gates   = gatpoly & (activ - ring_area)
    outside = []
    for gate in gates.each():
        region = db.Region(gate)
        if not any((region - hole).is_empty() for hole in openings):
            outside.append(gate.bbox())
    outside.sort(key=lambda box: (box.left, box.bottom))
    for box in outside[:GATES_LISTED]:
        report.failures.append(f"gate at {_where(box, dbu)} lies inside no ring")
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
