# ==============================================================================
# spiral.py : octagonal TopMetal2 spiral inductor with kit markers
# ==============================================================================
# Geometry follows the spiral contract shared with the spiral model. The centre
# of the winding is the origin and x = 0 is the symmetry axis.
#
# The 45-degree flats lie on lines |x| + |y| = c. Each c is put on the 5 nm grid
# rounding outward, so every diagonal width and space is at least the drawn w
# and s. The kit's deck measures w and s as the least it finds, and a
# diagonal a few nm short would set them.

import dataclasses
import math
import klayout.db as db

from rakcell import kit
from rakcell.draw.canvas import Canvas
from rakcell.primitives.ring import GuardRing
from rakcell.units import RangeError, check, count, quantity

DEVICE      = "inductor"       # device name the kit's deck extracts
INSTANCE    = "XL1"            # instance name in the SPICE view
MARKER_TEXT = "inductor2"      # TEXT label that makes the deck see the marker

MARGIN      = 15.0             # marker beyond the outer turn, um
PIN_HEIGHT  = 2.0              # IND:pin box along the lead, um
ROOT2       = math.sqrt(2.0)

# PWell:block as on the kit's own inductor, so no well implant under the winding
EXCLUSIONS = [("PWell", kit.BLOCK)] + [
    (name, kit.NOFILL) for name in
    ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
] + [("NoRCX", kit.DRAWING)]

# ------------------------------------------------------------------------------
# Closed forms shared with the model
# ------------------------------------------------------------------------------


def underpass_length(width, spacing):
    """TopMetal1 centre line from via array centre to via array centre, um.

    Each pad is the w by w end of a lane, centred 1.5 w + s from the axis. The
    underpass runs along its lane to x = -(w + s)/2, crosses the pitch w + s at
    45 degrees and runs along the other lane to the far pad.
    """
    return 2 * width + spacing + ROOT2 * (width + spacing)


def vias_per_side(width):
    """TopVia2 cuts along each side of a square array on a lane of WIDTH."""
    room = width - 2 * kit.TOPVIA2_ENCLOSE + kit.TOPVIA2_SPACE
    return int(math.floor(room / (kit.TOPVIA2_SIZE + kit.TOPVIA2_SPACE) + 1e-6))


def _outward(value):
    """VALUE in um rounded up to the drawing grid."""
    return kit.snap(math.ceil(value / kit.GRID - 1e-6) * kit.GRID)


def _octagon(flat, diagonal):
    """Octagon centred at the origin: flats at FLAT, 45-degree flats at |x| + |y| = DIAGONAL."""
    t = diagonal - flat
    return [(flat, -t), (flat, t), (t, flat), (-t, flat),
            (-flat, t), (-flat, -t), (-t, -flat), (t, -flat)]


# Width stays under 30 um because the kit's deck flags a 30 um line (Slt.c).
@dataclasses.dataclass(frozen=True)
class OctagonalSpiral:
    holds_spiral = True

    turns:          int   = count(1, 6, 3)
    width:          float = quantity("um", 2.0, 29.0, 12.0)
    spacing:        float = quantity("um", 2.0, 20.0, 5.0)
    inner_diameter: float = quantity("um", 30.0, 400.0, 170.0)
    ring_clearance: float = quantity("um", 5.0, 50.0, 5.0)
    ring_width:     float = quantity("um", 0.52, 5.0, 0.60)

    def __post_init__(self):
        check(self)
        for name in ("width", "spacing", "inner_diameter", "ring_clearance", "ring_width"):
            value = getattr(self, name)
            if abs(value / 0.01 - round(value / 0.01)) > 1e-6:
                raise RangeError(f"OctagonalSpiral.{name} = {value} um is off the 0.01 um grid")

        # TM2.bR is skipped inside IND, but the leads leave it
        w, s = self.width, self.spacing
        if w > kit.TOPMETAL2_WIDE and s < kit.TOPMETAL2_WIDE_SPACE:
            raise RangeError(f"OctagonalSpiral.spacing = {s} um is under {kit.TOPMETAL2_WIDE_SPACE} um "
                             f"while OctagonalSpiral.width = {w} um is over {kit.TOPMETAL2_WIDE} um (TM2.bR)")

        need, have = self._flat_need()
        if need > have + 1e-9:
            raise RangeError(f"OctagonalSpiral.inner_diameter = {self.inner_diameter} um is too small for "
                             f"width = {w} um and spacing = {s} um: a {'crossing' if self.turns > 1 else 'lead'} "
                             f"needs a straight flat of {2 * need:.2f} um, the flat there is {2 * have:.2f} um")

        # GatPoly:nofill covers the marker
        area = self.marker_area()
        if area > kit.GATPOLY_NOFILL_AREA:
            raise RangeError(f"OctagonalSpiral marker of {area:.0f} um2 exceeds the {kit.GATPOLY_NOFILL_AREA:.0f} um2 "
                             f"of GatPoly:nofill (GFil.i): inner_diameter = {self.inner_diameter} um, "
                             f"turns = {self.turns}, width = {w} um, spacing = {s} um")

    # --------------------------------------------------------------------------
    # Views
    # --------------------------------------------------------------------------

    @property
    def ports(self):
        return [("LA", "INOUT", "SIGNAL"), ("LB", "INOUT", "SIGNAL"), ("VSS", "INOUT", "GROUND")]

    def deck_parameters(self):
        """w, s, d in um and nr_r, as the kit's deck measures them from the drawing."""
        return {"w": self.width, "s": self.spacing, "d": self.inner_diameter, "nr_r": self.turns}

    def spice(self, name):
        p = self.deck_parameters()
        return (
            f".subckt {name} LA LB VSS\n"
            f"{INSTANCE} LA LB VSS {DEVICE} w={_um(p['w'])} s={_um(p['s'])} d={_um(p['d'])} nr_r={p['nr_r']}\n"
            f".ends {name}\n"
        )

    # --------------------------------------------------------------------------
    # Geometry, um
    # --------------------------------------------------------------------------

    @property
    def pitch(self):
        return self.width + self.spacing

    def inner_flat(self, k):
        """Distance from the centre to the inner edge's flat of turn K (1 innermost)."""
        return self.inner_diameter / 2 + (k - 1) * self.pitch

    @property
    def outer_diameter(self):
        n = self.turns
        return self.inner_diameter + 2 * n * self.width + 2 * (n - 1) * self.spacing

    @property
    def marker_flat(self):
        return self.outer_diameter / 2 + MARGIN

    def diagonals(self):
        """45-degree offsets (inner, outer) of each turn, innermost first."""
        pairs = []
        last  = None
        for k in range(1, self.turns + 1):
            inner = _outward(self.inner_flat(k) * ROOT2)
            if last is not None:
                inner = max(inner, _outward(last + self.spacing * ROOT2))
            outer = max(_outward((self.inner_flat(k) + self.width) * ROOT2), _outward(inner + self.width * ROOT2))
            pairs.append((inner, outer))
            last = outer
        return pairs

    def marker_diagonal(self):
        outer = self.diagonals()[-1][1]
        return max(_outward(self.marker_flat * ROOT2), _outward(outer + MARGIN * ROOT2))

    def marker_area(self):
        """Area of the IND octagon, um2."""
        flat, diagonal = self.marker_flat, self.marker_diagonal()
        return 4 * flat ** 2 - 2 * (2 * flat - diagonal) ** 2

    def _flat_need(self):
        """Half-length of straight flat the drawing needs, and what the spiral gives."""
        inner, outer = self.diagonals()[0]
        if self.turns > 1:
            return 2 * self.width + self.spacing, inner - self.inner_flat(1)
        return self.width + self.spacing / 2, outer - self.inner_flat(1) - self.width

    def crossings(self):
        """(outer turn, side, middle) of each crossing; side +1 is the top flat.

        MIDDLE is the distance from the centre to the middle of the space
        between the two lanes.
        """
        found = []
        for j in range(1, self.turns):
            outer = self.turns - j + 1
            side  = 1 if j % 2 else -1
            found.append((outer, side, self.inner_flat(outer) - self.spacing / 2))
        return found

    def windows(self):
        """Box of each crossing (x0, y0, x1, y1): the lanes inside it are redrawn."""
        w, s = self.width, self.spacing
        half = 2 * w + s
        boxes = []
        for _, side, middle in self.crossings():
            low, high = middle - s / 2 - w, middle + s / 2 + w
            boxes.append((-half, min(side * low, side * high), half, max(side * low, side * high)))
        return boxes

    def _crossing(self, middle):
        """TopMetal2 and TopMetal1 conductors and the two pads of one crossing, in (x, u).

        u is the distance outward from the centre. The TopMetal2 conductor runs
        from the outer lane at the left to the inner lane at the right.
        """
        w, s, p = self.width, self.spacing, self.pitch
        half = 2 * w + s
        h    = _outward(w / ROOT2)
        m    = middle
        conductor = [(-half, m + s / 2), (-h - s / 2, m + s / 2), (-h + s / 2 + w, m - s / 2 - w),
                     (half, m - s / 2 - w), (half, m - s / 2), (h + s / 2, m - s / 2),
                     (h - s / 2 - w, m + s / 2 + w), (-half, m + s / 2 + w)]
        underpass = [(-x, u) for x, u in reversed(conductor)]
        pads      = [(-half, m - s / 2 - w, -p, m - s / 2), (p, m + s / 2, half, m + s / 2 + w)]
        return conductor, underpass, pads

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def ring(self):
        size = 2 * (self.marker_flat + self.ring_clearance)
        return GuardRing(kind="substrate", inner_width=round(size, 4), inner_height=round(size, 4),
                         width=self.ring_width, net="VSS")

    def draw(self, layout, cell):
        canvas = Canvas(layout, cell)
        n, w, s = self.turns, self.width, self.spacing
        marker  = self.marker_flat
        bottom  = -(marker + PIN_HEIGHT / 2)
        lead_x  = [(-s / 2 - w, -s / 2, "LA"), (s / 2, s / 2 + w, "LB")]

        def box(x0, y0, x1, y1):
            return canvas.shape([(x0, y0), (x1, y0), (x1, y1), (x0, y1)])

        # turns less windows and split
        metal = db.Region()
        for k, (inner, outer) in enumerate(self.diagonals(), 1):
            flat = self.inner_flat(k)
            band = db.Region(canvas.shape(_octagon(flat + w, outer))) - db.Region(canvas.shape(_octagon(flat, inner)))
            metal += band
        cut = db.Region()
        for window in self.windows():
            cut.insert(box(*window))
        outer_flat = self.inner_flat(n) + w
        cut.insert(box(-s / 2, -outer_flat, s / 2, -outer_flat + w))
        metal -= cut

        # crossings
        under = db.Region()
        for _, side, middle in self.crossings():
            conductor, underpass, pads = self._crossing(middle)
            metal.insert(canvas.shape([(x, side * u) for x, u in conductor]))
            under.insert(canvas.shape([(x, side * u) for x, u in underpass]))
            for x0, u0, x1, u1 in pads:
                metal.insert(box(x0, side * u0, x1, side * u1))
                self._vias(canvas, x0, min(side * u0, side * u1))

        # leads to just past the marker
        for x0, x1, _ in lead_x:
            metal.insert(box(x0, bottom, x1, -outer_flat))
        canvas.region("TopMetal2", metal.merged())
        canvas.region("TopMetal1", under.merged())

        # marker, exclusions and the deck's pins
        outline = _octagon(marker, self.marker_diagonal())
        canvas.polygon("IND", outline)
        for name, purpose in EXCLUSIONS:
            canvas.polygon(name, outline, purpose)
        for x0, x1, net in lead_x:
            canvas.rect("IND", x0, -marker - PIN_HEIGHT / 2, x1, -marker + PIN_HEIGHT / 2, kit.PIN)
            canvas.label("IND", net, (x0 + x1) / 2, -marker)
        canvas.label("TEXT", MARKER_TEXT, 0.0, 0.0, kit.DRAWING)

        # ports on the marker edge, where the own extraction attaches the model
        for x0, x1, net in lead_x:
            canvas.pin("TopMetal2", net, x0, bottom, x1, -marker)

        # guard ring
        inner = marker + self.ring_clearance
        self.ring().draw_at(canvas, -inner, -inner, label=True)

    def _vias(self, canvas, x0, y0):
        """Square TopVia2 array centred in the w by w pad at X0, Y0."""
        w    = self.width
        size = kit.TOPVIA2_SIZE
        side = vias_per_side(w)
        used = side * size + (side - 1) * kit.TOPVIA2_SPACE
        first_x = kit.snap(x0 + (w - used) / 2)
        first_y = kit.snap(y0 + (w - used) / 2)
        step = size + kit.TOPVIA2_SPACE
        for i in range(side):
            for j in range(side):
                x = first_x + i * step
                y = first_y + j * step
                canvas.rect("TopVia2", x, y, x + size, y + size)


def _um(value):
    return f"{round(value, 4):g}u"
