# ==============================================================================
# canvas.py : shapes, contacts, vias and pins in um
# ==============================================================================

import math

import klayout.db as db

from rakcell import kit


class Canvas:
    """One cell of a layout, drawn in um with an offset applied to all."""

    def __init__(self, layout, cell, dx=0.0, dy=0.0):
        self.layout = layout
        self.cell   = cell
        self.dx     = dx
        self.dy     = dy

    def index(self, name, purpose=kit.DRAWING):
        number, datatype = kit.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def _dbu(self, value):
        return int(round(value / self.layout.dbu))

    def _box(self, x0, y0, x1, y1):
        left, right = sorted((x0 + self.dx, x1 + self.dx))
        bottom, top = sorted((y0 + self.dy, y1 + self.dy))
        return db.Box(self._dbu(left), self._dbu(bottom), self._dbu(right), self._dbu(top))

    # --------------------------------------------------------------------------
    # Shapes
    # --------------------------------------------------------------------------

    def rect(self, name, x0, y0, x1, y1, purpose=kit.DRAWING):
        self.cell.shapes(self.index(name, purpose)).insert(self._box(x0, y0, x1, y1))

    def shape(self, points):
        """Polygon through POINTS, (x, y) pairs in um, in database units."""
        return db.Polygon([db.Point(self._dbu(x + self.dx), self._dbu(y + self.dy)) for x, y in points])

    def polygon(self, name, points, purpose=kit.DRAWING):
        self.cell.shapes(self.index(name, purpose)).insert(self.shape(points))

    def region(self, name, region, purpose=kit.DRAWING):
        """Shapes of REGION, already in database units and offset."""
        self.cell.shapes(self.index(name, purpose)).insert(region)

    def label(self, name, text, x, y, purpose=kit.TEXT):
        """A text alone on layer NAME, with no pin shape."""
        trans = db.Trans(self._dbu(x + self.dx), self._dbu(y + self.dy))
        self.cell.shapes(self.index(name, purpose)).insert(db.Text(text, trans))

    def ring(self, name, x0, y0, x1, y1, width):
        """A closed band of WIDTH whose inner edge is the box given."""
        self.rect(name, x0 - width, y0 - width, x1 + width, y0)
        self.rect(name, x0 - width, y1, x1 + width, y1 + width)
        self.rect(name, x0 - width, y0, x0, y1)
        self.rect(name, x1, y0, x1 + width, y1)

    def pin(self, metal, text, x0, y0, x1, y1):
        """Pin shape and label of a port, in the top cell."""
        self.rect(metal, x0, y0, x1, y1, kit.PIN)
        x = self._dbu((x0 + x1) / 2 + self.dx)
        y = self._dbu((y0 + y1) / 2 + self.dy)
        self.cell.shapes(self.index(metal, kit.TEXT)).insert(db.Text(text, db.Trans(x, y)))

    # --------------------------------------------------------------------------
    # Cuts
    # --------------------------------------------------------------------------

    def cut_column(self, name, size, space, x, y0, y1):
        """Square cuts centred on X, spread evenly over Y0 to Y1."""
        places = _spread(name, size, space, y0, y1)
        for y in places:
            self.rect(name, x - size / 2, y, x + size / 2, y + size)
        return len(places)

    def cut_row(self, name, size, space, y, x0, x1):
        """Square cuts centred on Y, spread evenly over X0 to X1."""
        places = _spread(name, size, space, x0, x1)
        for x in places:
            self.rect(name, x, y - size / 2, x + size, y + size / 2)
        return len(places)

    # --------------------------------------------------------------------------
    # Kit devices
    # --------------------------------------------------------------------------

    def pcell(self, name, parameters, x, y):
        """Place a PCell of the kit's SG13_dev library with its origin at X, Y."""
        variant = self.layout.create_cell(name, "SG13_dev", parameters)
        if variant is None:
            raise RuntimeError(f"the kit's PCell {name} did not load; is KLAYOUT_PATH set to the kit's klayout folder?")
        trans = db.Trans(self._dbu(x + self.dx), self._dbu(y + self.dy))
        self.cell.insert(db.CellInstArray(variant.cell_index(), trans))
        return variant

    def variant(self, name, parameters):
        """A variant of the kit's SG13_dev PCell NAME, made but not placed."""
        variant = self.layout.create_cell(name, "SG13_dev", parameters)
        if variant is None:
            raise RuntimeError(f"the kit's PCell {name} did not load; is KLAYOUT_PATH set to the kit's klayout folder?")
        return variant

    def place(self, variant, x, y, mirror=False):
        """VARIANT with its origin at X, Y, flipped about its y axis if MIRROR."""
        code  = db.Trans.M90 if mirror else db.Trans.R0
        trans = db.Trans(code, self._dbu(x + self.dx), self._dbu(y + self.dy))
        self.cell.insert(db.CellInstArray(variant.cell_index(), trans))

    def place_turned(self, variant, x, y, quarter_turns):
        """VARIANT turned counterclockwise by QUARTER_TURNS times 90 degrees, its origin at X, Y."""
        trans = db.Trans(quarter_turns % 4, False, self._dbu(x + self.dx), self._dbu(y + self.dy))
        self.cell.insert(db.CellInstArray(variant.cell_index(), trans))

    # --------------------------------------------------------------------------
    # Via stacks
    # --------------------------------------------------------------------------

    def cut_array(self, name, size, space, x0, y0, x1, y1):
        """Square cuts in rows and columns, spread evenly over the box."""
        rows = _spread(name, size, space, y0, y1)
        for y in rows:
            self.cut_row(name, size, space, y + size / 2, x0, x1)
        return len(rows)

    def via_stack(self, bottom, top, x0, y0, x1, y1):
        """Pads of every metal from BOTTOM to TOP over one box, joined by cuts.

        Via1 to Via4 keep 0.05 from every pad edge (V1.c1, Vn.c1) at the array
        spacing (V1.b1, Vn.b1). TopMetal1 is grown to hold TV1.d and TM1.a.
        """
        metals = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]
        for metal in metals:
            if metal != "TopMetal1":
                self.rect(metal, x0, y0, x1, y1)
        for metal in metals[:-1]:
            cut = kit.VIA_ABOVE[metal]
            if cut == "TopVia1":
                size, space, edge = kit.TOPVIA1_SIZE, kit.TOPVIA1_SPACE, kit.TOPVIA1_METAL5_ENCLOSE
            else:
                size, space, edge = kit.VIA_SIZE, kit.VIA_ARRAY_SPACE, kit.VIA_ENDCAP
            self.cut_array(cut, size, space, x0 + edge, y0 + edge, x1 - edge, y1 - edge)
        if "TopMetal1" in metals:
            short = min(abs(x1 - x0), abs(y1 - y0))
            grow  = max(kit.TOPVIA1_ENCLOSE - kit.TOPVIA1_METAL5_ENCLOSE, (kit.TOPMETAL1_WIDTH - short) / 2)
            self.rect("TopMetal1", min(x0, x1) - grow, min(y0, y1) - grow, max(x0, x1) + grow, max(y0, y1) + grow)


# ------------------------------------------------------------------------------
# Shapes of kit PCells
# ------------------------------------------------------------------------------

def boxes(variant, name):
    """Boxes of layer NAME in a placed-or-not PCell variant, in um."""
    layout = variant.layout()
    index  = layout.find_layer(*kit.layer(name))
    if index is None:
        return []
    dbu = layout.dbu
    return [(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
            for b in (p.bbox() for p in db.Region(variant.begin_shapes_rec(index)).merged().each())]


def extent(variant, name=None):
    """Bounding box of layer NAME of VARIANT in um; the whole cell for None."""
    dbu = variant.layout().dbu
    if name is None:
        box = variant.bbox()
    else:
        index = variant.layout().find_layer(*kit.layer(name))
        box = variant.bbox(index) if index is not None else db.Box()
    if box.empty():
        raise RuntimeError(f"the kit's PCell {variant.name} drew no {name or 'shape'}")
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def _spread(name, size, space, start, end):
    """Lower edges of as many cuts as fit between START and END, centred."""
    count = int(math.floor((end - start + space) / (size + space) + 1e-9))
    if count < 1:
        raise ValueError(f"no room for a {name} cut between {start:.3f} and {end:.3f}")
    used  = count * size + (count - 1) * space
    first = kit.snap(start + (end - start - used) / 2)
    return [first + k * (size + space) for k in range(count)]
