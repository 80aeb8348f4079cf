# ==============================================================================
# lef.py : LEF 5.8 abstract (one MACRO, CLASS BLOCK) of a drawn cell
# ==============================================================================
# RECTs are in the cell's own coordinates and ORIGIN is the negated lower-left.
# LEF shifts a macro by ORIGIN before placing it, so RECTs taken relative to the
# lower-left would be shifted twice wherever the cell does not start at 0, 0.

import os

import klayout.db as db

from rakcell import gdsfile, kit

LEF_VERSION = "5.8"
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND", "ANALOG")

# Characters a LEF name may not hold (they end or split a token). The bus bit
# characters [] and the divider / are allowed.
_BAD_NAME_CHARS = set(' \t\r\n;#"')


class LefError(ValueError):
    """The cell or the port list cannot give a correct abstract; the message names the cause."""


# ------------------------------------------------------------------------------
# Small helpers
# ------------------------------------------------------------------------------

def _good_name(name):
    return (isinstance(name, str) and name != "" and name.isascii() and name.isprintable()
            and not any(ch in _BAD_NAME_CHARS for ch in name))


def _um(value_dbu, dbu):
    """A length in database units, written in um with 3 decimals (never -0.000)."""
    text = f"{round(value_dbu * dbu, 3):.3f}"
    return "0.000" if text == "-0.000" else text


def _at(point, dbu):
    return f"({_um(point.x, dbu)}, {_um(point.y, dbu)}) um"


def _check_ports(ports):
    """The port list as [(name, direction, use)], or LefError for a malformed entry."""
    if isinstance(ports, (str, bytes)):
        raise LefError("ports must be a list of (name, direction, use) tuples, not a string")
    try:
        entries = list(ports)
    except TypeError:
        raise LefError("ports must be a list of (name, direction, use) tuples") from None

    checked = []
    seen = set()
    for entry in entries:
        if not isinstance(entry, (tuple, list)) or len(entry) != 3:
            raise LefError(f"port {entry!r} is not a (name, direction, use) tuple")
        name, direction, use = entry
        if not _good_name(name):
            raise LefError(f"port name {name!r} is not a valid LEF name "
                           "(it must be a non-empty string without spaces, ';', '#' or '\"')")
        if name in seen:
            raise LefError(f"port {name} is listed twice")
        seen.add(name)
        if direction not in DIRECTIONS:
            raise LefError(f"port {name} has direction {direction!r}; "
                           f"it must be one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"port {name} has use {use!r}; it must be one of {', '.join(USES)}")
        checked.append((name, direction, use))
    return checked


def _pieces(region):
    """REGION cut into pieces: boxes where it is Manhattan, simple polygons otherwise.

    Returns a list of ("RECT", box) or ("POLYGON", polygon), sorted so that the
    output does not depend on the order the shapes were drawn in.
    """
    pieces = []
    for polygon in region.merged().each():
        for part in polygon.decompose_convex(db.Polygon.PO_any):
            if part.is_box():
                pieces.append(("RECT", part.bbox()))
            else:
                pieces.append(("POLYGON", db.Polygon(part)))

    def key(piece):
        kind, shape = piece
        box = shape.bbox()
        return (box.bottom, box.left, box.top, box.right, kind, str(shape))

    return sorted(pieces, key=key)


def _geometry_lines(pieces, dbu, indent):
    lines = []
    for kind, shape in pieces:
        if kind == "RECT":
            lines.append(f"{indent}RECT {_um(shape.left, dbu)} {_um(shape.bottom, dbu)} "
                         f"{_um(shape.right, dbu)} {_um(shape.top, dbu)} ;")
        else:
            points = " ".join(f"{_um(p.x, dbu)} {_um(p.y, dbu)}" for p in shape.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

def _pin_shapes(cell, metal, port_names):
    """The pin shapes of METAL in the top cell, each with the port its labels name.

    Returns {port name: Region of that port's pin shapes on METAL}, and the Region
    of all pin shapes on METAL. Raises LefError for a pin shape without a label,
    a pin shape with labels naming two ports, a label naming no listed port and a
    label that lies in no pin shape.
    """
    layout = cell.layout()
    dbu = layout.dbu
    pin_index = gdsfile.layer_index(layout, metal, kit.PIN)
    text_index = gdsfile.layer_index(layout, metal, kit.TEXT)

    labels = []
    if text_index is not None:
        for shape in cell.shapes(text_index).each(db.Shapes.STexts):
            text = shape.text
            point = db.Point(text.x, text.y)
            if text.string not in port_names:
                raise LefError(f"label {text.string!r} on {metal} at {_at(point, dbu)} "
                               "names no port in the port list "
                               f"({', '.join(sorted(port_names)) or 'empty'})")
            labels.append((text.string, point))

    by_port = {}
    everything = db.Region()
    used = [False] * len(labels)
    if pin_index is not None:
        for shape in cell.shapes(pin_index).each():
            if not (shape.is_box() or shape.is_polygon() or shape.is_path()):
                continue
            polygon = shape.polygon
            names = set()
            for number, (name, point) in enumerate(labels):
                if polygon.inside(point):
                    names.add(name)
                    used[number] = True
            box = polygon.bbox()
            where = f"{_at(box.p1, dbu)} to {_at(box.p2, dbu)}"
            if not names:
                raise LefError(f"pin shape on {metal} from {where} holds no label "
                               f"(a text on {metal} datatype {kit.TEXT} naming a port)")
            if len(names) > 1:
                raise LefError(f"pin shape on {metal} from {where} holds labels of "
                               f"several ports: {', '.join(sorted(names))}")
            name = names.pop()
            by_port.setdefault(name, db.Region()).insert(polygon)
            everything.insert(polygon)

    for number, (name, point) in enumerate(labels):
        if not used[number]:
            raise LefError(f"label {name!r} on {metal} at {_at(point, dbu)} lies in no "
                           f"pin shape ({metal} datatype {kit.PIN})")

    return ({name: region.merged() for name, region in by_port.items()}, everything.merged())


# ------------------------------------------------------------------------------
# The abstract
# ------------------------------------------------------------------------------

def abstract(cell, ports):
    """LEF 5.8 text of one MACRO (CLASS BLOCK) for CELL, a klayout.db.Cell.

    PORTS is a list of (name, direction, use): direction one of INPUT OUTPUT
    INOUT, use one of SIGNAL POWER GROUND ANALOG. Pins are written in the order
    of PORTS. Raises LefError naming the cause when the cell cannot give a
    correct abstract.
    """
    if not isinstance(cell, db.Cell):
        raise LefError(f"abstract needs a klayout.db.Cell, not {type(cell).__name__}")
    ports = _check_ports(ports)
    port_names = {name for name, _, _ in ports}

    layout = cell.layout()
    dbu = layout.dbu
    name = cell.name
    if not _good_name(name):
        raise LefError(f"cell name {name!r} is not a valid LEF name")

    bbox = cell.bbox()
    if bbox.empty():
        raise LefError(f"cell {name} is empty: it has no shapes, so there is nothing to abstract")
    if bbox.width() == 0 or bbox.height() == 0:
        raise LefError(f"cell {name} has no area: its shapes span {_at(bbox.p1, dbu)} "
                       f"to {_at(bbox.p2, dbu)}")

    # Pin shapes and obstructions, metal by metal
    pins = {}          # port name -> [(metal, Region)]
    obstructions = []  # [(metal, Region)]
    for metal in kit.METALS:
        by_port, all_pins = _pin_shapes(cell, metal, port_names)
        drawing = gdsfile.drawing(cell, metal)

        bare = all_pins - drawing
        if not bare.is_empty():
            box = bare.bbox()
            owners = sorted(port for port, region in by_port.items()
                            if not (region & bare).is_empty())
            raise LefError(f"pin shape of {', '.join(owners)} on {metal} is not covered by "
                           f"{metal} drawing (datatype {kit.DRAWING}) from {_at(box.p1, dbu)} "
                           f"to {_at(box.p2, dbu)}")

        names = sorted(by_port)
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                overlap = by_port[first] & by_port[second]
                if not overlap.is_empty():
                    box = overlap.bbox()
                    raise LefError(f"pin shapes of {first} and {second} overlap on {metal} "
                                   f"from {_at(box.p1, dbu)} to {_at(box.p2, dbu)}")

        for port, region in by_port.items():
            pins.setdefault(port, []).append((metal, region))
        rest = drawing - all_pins
        if not rest.is_empty():
            obstructions.append((metal, rest))

    for port, _, _ in ports:
        if port not in pins:
            raise LefError(f"port {port} has no pin shape: no shape on a metal pin purpose "
                           f"(datatype {kit.PIN}) holds a label {port!r} "
                           f"(datatype {kit.TEXT} on the same metal)")

    # Text
    lines = [
        f"VERSION {LEF_VERSION} ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {_um(-bbox.left, dbu)} {_um(-bbox.bottom, dbu)} ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(bbox.width(), dbu)} BY {_um(bbox.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]
    for port, direction, use in ports:
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
            "    PORT",
        ]
        for metal, region in pins[port]:
            lines.append(f"      LAYER {metal} ;")
            lines += _geometry_lines(_pieces(region), dbu, "        ")
        lines += [
            "    END",
            f"  END {port}",
        ]
    if obstructions:
        lines.append("  OBS")
        for metal, region in obstructions:
            lines.append(f"    LAYER {metal} ;")
            lines += _geometry_lines(_pieces(region), dbu, "      ")
        lines.append("  END")
    lines += [
        f"END {name}",
        "",
        "END LIBRARY",
        "",
    ]
    return "\n".join(lines)


def write(gds_path, cell_name, ports, out_path):
    """Read GDS_PATH, write the abstract of CELL_NAME to OUT_PATH; return OUT_PATH.

    Raises LefError for a missing or unreadable GDS, a missing cell, or any
    cause abstract() raises for.
    """
    gds_path = os.fspath(gds_path)
    layout   = gdsfile.read(gds_path, LefError)

    cell = layout.cell(cell_name) if isinstance(cell_name, str) else None
    if cell is None:
        known = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise LefError(f"GDS file {gds_path} has no cell {cell_name!r} (cells: {known})")

    text = abstract(cell, ports)
    with open(out_path, "w", encoding="ascii") as stream:
        stream.write(text)
    return out_path
