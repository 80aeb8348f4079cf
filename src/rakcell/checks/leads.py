# ==============================================================================
# leads.py : spiral lead length outside the inductor marker
# ==============================================================================
# The frequency plan holds each spiral lead outside the IND marker to the
# tank's lead_length in designs/vco.toml. A lead is a merged piece of
# TopMetal2 outside the marker that shares an edge with it. Only TopMetal2
# counts, so a lead that drops to a lower metal is measured to the drop. The
# cell is read flat, in um.
#
# A lead's width is the length of its edges on the marker's edge, and its
# length is the greater of two measures.
#
#   extent   its bounding box's width plus height, less its width
#   area     its area over its width
#
# Both give the extent away from the marker for a straight lead, and the
# centre line for a lead of one width with bends that all turn one way. The
# extent alone misses a lead that turns back on itself, and the area alone
# misses a lead that narrows after the marker. A pad or a wider stretch at the
# far end counts as length.
#
# A lead that touches the marker at a point only, or on more than one line,
# or on a 45-degree flat, is not measured and fails. So does a lead whose
# bounding box reaches the cell's bounding box, since it goes on in the level
# above.

import argparse
import dataclasses
import math
import os
import pathlib
import sys
import tomllib

import klayout.db as db

from rakcell import gdsfile, kit

DESIGN    = pathlib.Path("designs") / "vco.toml"
SECTION   = "tank"
KEY       = "lead_length"
TOLERANCE = 1e-6        # um, against float rounding of the limit
UNNAMED   = "unnamed"

LABEL_PURPOSES = (kit.TEXT, kit.PIN, kit.DRAWING)


class LeadCheckError(ValueError):
    """The GDS, the cell or the limit cannot be read; the message names the cause."""


@dataclasses.dataclass(frozen=True)
class Lead:
    name:   str             # lead1, lead2, ... by position
    net:    str
    length: float | None    # um, None where not measured
    width:  float | None    # um on the marker's edge
    box:    tuple           # x0, y0, x1, y1 in um


@dataclasses.dataclass
class LeadReport:
    cell:     str
    limit:    float
    leads:    list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return bool(self.leads) and not self.failures

    @property
    def longest(self):
        """The longest measured lead, or None."""
        measured = [lead for lead in self.leads if lead.length is not None]
        if not measured:
            return None
        return max(measured, key=lambda lead: lead.length)


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

def design_limit(top):
    """lead_length of the tank in TOP/designs/vco.toml, um."""
    path = pathlib.Path(top) / DESIGN
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise LeadCheckError(f"cannot read {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise LeadCheckError(f"{path}: {error}") from error

    section = data.get(SECTION)
    if not isinstance(section, dict) or KEY not in section:
        raise LeadCheckError(f"{path} gives no {KEY} under [{SECTION}]")
    return _limit(section[KEY], f"{path} [{SECTION}] {KEY}")


def _limit(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LeadCheckError(f"{where} = {value!r} is not a number of um")
    if not math.isfinite(value) or value <= 0:
        raise LeadCheckError(f"{where} = {value!r} is not a positive length in um")
    return float(value)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _cell(layout, gds_path, cell_name):
    return gdsfile.cell(layout, gds_path, cell_name, LeadCheckError)


def _texts(cell, name):
    """(text, point) of every label on layer NAME, in the cell's frame."""
    layout = cell.layout()
    found  = []
    for purpose in LABEL_PURPOSES:
        index = gdsfile.layer_index(layout, name, purpose)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, text.trans.disp.to_p()))
            shapes.next()
    return found


# ------------------------------------------------------------------------------
# Geometry in um
# ------------------------------------------------------------------------------

def _contact(piece, marker_edges):
    """Edges of PIECE on the marker's edge, merged."""
    return (db.Region(piece).edges() & marker_edges).merged()


def _one_line(contact):
    """True where every contact edge is level, or upright, on one line."""
    edges = list(contact.each())
    if all(edge.dy() == 0 for edge in edges):
        return len({edge.p1.y for edge in edges}) == 1
    if all(edge.dx() == 0 for edge in edges):
        return len({edge.p1.x for edge in edges}) == 1
    return False


def _length(piece, width):
    """Greater of the extent and the area measure of PIECE, dbu."""
    box    = piece.bbox()
    extent = box.width() + box.height() - width
    return max(float(extent), piece.area() / width)


def _at_edge(box, frame):
    return (box.left <= frame.left or box.bottom <= frame.bottom
            or box.right >= frame.right or box.top >= frame.top)


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def _net(piece, metal_texts, ind_texts, ind_pins):
    """Label of PIECE from TopMetal2, else from IND on it or in an IND pin box touching it."""
    names = sorted({text for text, point in metal_texts if piece.inside(point)})
    if not names:
        boxes = list(ind_pins.interacting(db.Region(piece)).each())
        names = sorted({text for text, point in ind_texts
                        if piece.inside(point) or any(pin.inside(point) for pin in boxes)})
    return "+".join(names) if names else UNNAMED


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check_leads(gds_path, cell_name=None, limit=None):
    """Leads of one cell of GDS_PATH against LIMIT in um; LeadCheckError if it can't be read."""
    limit  = _limit(limit, "lead limit")
    layout = gdsfile.read(gds_path, LeadCheckError)
    cell   = _cell(layout, os.fspath(gds_path), cell_name)
    dbu    = layout.dbu
    report = LeadReport(cell=cell.name, limit=limit)

    marker = gdsfile.drawing(cell, "IND")
    if marker.is_empty():
        report.failures.append("no IND marker")
        return report

    metal    = gdsfile.drawing(cell, "TopMetal2")
    outside  = (metal - marker).merged()
    edges    = marker.edges().merged()
    frame    = cell.bbox()
    ind_pins = gdsfile.drawing(cell, "IND", kit.PIN)

    metal_texts = _texts(cell, "TopMetal2")
    ind_texts   = _texts(cell, "IND")

    # pieces touching the marker, in a fixed order
    pieces = [piece for piece in outside.interacting(marker).each()]
    pieces.sort(key=lambda piece: (piece.bbox().left, piece.bbox().bottom, piece.bbox().right, piece.bbox().top))

    for number, piece in enumerate(pieces, 1):
        box     = piece.bbox()
        name    = f"lead{number}"
        net     = _net(piece, metal_texts, ind_texts, ind_pins)
        contact = _contact(piece, edges)
        label   = f"{name} {net} at {gdsfile.where(box, dbu)}"

        if contact.is_empty():
            report.leads.append(Lead(name, net, None, None, gdsfile.box_um(box, dbu)))
            report.failures.append(f"{label} touches the marker at a point only and is not measured")
            continue
        if not _one_line(contact):
            report.leads.append(Lead(name, net, None, None, gdsfile.box_um(box, dbu)))
            report.failures.append(f"{label} leaves the marker on more than one line or on a 45-degree flat "
                                   f"and is not measured")
            continue

        width  = contact.length()
        length = _length(piece, width)
        lead   = Lead(name, net, gdsfile.um(length, dbu), gdsfile.um(width, dbu), gdsfile.box_um(box, dbu))
        report.leads.append(lead)

        if _at_edge(box, frame):
            report.failures.append(f"{label} runs to the cell's edge, so its length is not known here")

    if not pieces:
        report.failures.append("no TopMetal2 lead leaves the IND marker")

    # over the limit, longest first
    over = [lead for lead in report.leads if lead.length is not None and lead.length > limit + TOLERANCE]
    over.sort(key=lambda lead: -lead.length)
    report.failures[:0] = [f"{lead.name} {lead.net} is {lead.length:.3f} um long, over the limit of {limit:.3f} um"
                           for lead in over]
    return report


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report_lines(report):
    """One line a lead and the verdict line."""
    lines = []
    for lead in report.leads:
        if lead.length is None:
            lines.append(f"leads: {lead.name} {lead.net} length not measured")
        else:
            lines.append(f"leads: {lead.name} {lead.net} length {lead.length:.3f} um")

    if report.passed:
        longest = report.longest
        lines.append(f"leads: PASS {report.cell} {len(report.leads)} leads, longest {longest.name} {longest.net} "
                     f"{longest.length:.3f} um, limit {report.limit:.3f} um")
    else:
        lines.append(f"leads: FAIL {report.cell}: {'; '.join(report.failures)}")
    return lines


def main(arguments, top=None):
    parser = argparse.ArgumentParser(prog="rakcell check leads",
                                     description="length of each spiral lead outside the IND marker")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", nargs="?", help="cell to check (default: the only top cell)")
    parser.add_argument("--limit", type=float, help=f"um (default: {KEY} under [{SECTION}] in {DESIGN})")
    options = parser.parse_args(arguments)

    name = options.cell or options.gds
    try:
        if options.limit is None:
            if top is None:
                raise LeadCheckError("no project folder to read the limit from; give --limit")
            limit = design_limit(top)
        else:
            limit = options.limit
        report = check_leads(options.gds, options.cell, limit)
    except LeadCheckError as error:
        print(f"leads: FAIL {name}: {error}")
        return 2

    print("\n".join(report_lines(report)))
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], pathlib.Path(__file__).resolve().parents[3]))
