# ==============================================================================
# ring.py : closed substrate or n-well guard ring
# ==============================================================================

import dataclasses

from rakcell import kit
from rakcell.draw.canvas import Canvas
from rakcell.units import RangeError, check, quantity

KINDS = ("substrate", "nwell")


@dataclasses.dataclass(frozen=True)
class GuardRing:
    kind:          str   = "substrate"
    inner_width:   float = quantity("um", 2.0, 2000.0, 20.0)
    inner_height:  float = quantity("um", 2.0, 2000.0, 10.0)
    width:         float = quantity("um", 0.30, 10.0, 0.60)
    contact_pitch: float = quantity("um", 0.34, 10.0, 0.34)
    net:           str   = ""

    def __post_init__(self):
        check(self)
        if self.kind not in KINDS:
            raise RangeError(f"GuardRing.kind = {self.kind!r} is not one of {', '.join(KINDS)}")

        # NWell band under 1 um makes a generated nBuLay sliver (5.3 NBL.a)
        band = self.width + 2 * kit.NWELL_ENCLOSE_TIE
        if self.kind == "nwell" and band < kit.NBULAY_WIDTH - 1e-9:
            low = kit.NBULAY_WIDTH - 2 * kit.NWELL_ENCLOSE_TIE
            raise RangeError(f"GuardRing.width = {self.width} um is outside {low:.2f} to 10.0 um for an nwell ring")
        if not self.net:
            object.__setattr__(self, "net", "VSS" if self.kind == "substrate" else "VDD")

    # --------------------------------------------------------------------------
    # Views
    # --------------------------------------------------------------------------

    @property
    def ports(self):
        use = "GROUND" if self.kind == "substrate" else "POWER"
        return [(self.net, "INOUT", use)]

    def spice(self, name):
        return f".subckt {name} {self.net}\n.ends {name}\n"

    @property
    def outer(self):
        """Outer size of the drawn cell, wells included."""
        grow = self.width + self.margin
        return (self.inner_width + 2 * grow, self.inner_height + 2 * grow)

    @property
    def margin(self):
        return kit.NWELL_ENCLOSE_TIE if self.kind == "nwell" else kit.PSD_ENCLOSE_PACTIV

    def draw(self, layout, cell):
        """The ring alone, its outer corner at 0, 0."""
        start = self.width + self.margin
        self.draw_at(Canvas(layout, cell), start, start, label=True)

    def draw_at(self, canvas, x0, y0, label):
        """The band with its inner edge at X0, Y0."""
        x1 = x0 + self.inner_width
        y1 = y0 + self.inner_height
        w  = self.width

        canvas.ring("Activ", x0, y0, x1, y1, w)
        canvas.ring("Metal1", x0, y0, x1, y1, w)
        implant = "pSD" if self.kind == "substrate" else "NWell"
        m = self.margin
        canvas.ring(implant, x0 + m, y0 + m, x1 - m, y1 - m, w + 2 * m)

        # contacts on the band's centre line, corners held by the horizontal sides
        pitch = self.contact_pitch
        space = pitch - kit.CONT_SIZE
        edge  = kit.CONT_ACTIV_ENCLOSE
        for y in (y0 - w / 2, y1 + w / 2):
            canvas.cut_row("Cont", kit.CONT_SIZE, space, y, x0 - w + edge, x1 + w - edge)
        for x in (x0 - w / 2, x1 + w / 2):
            canvas.cut_column("Cont", kit.CONT_SIZE, space, x, y0 + space, y1 - space)

        if label:
            canvas.pin("Metal1", self.net, x0 - w, y0 - w, x1 + w, y0)
        return (x0, y0, x1, y1)
