# ==============================================================================
# pair.py : interdigitated common-centroid cross-coupled MOS pair
# ==============================================================================
# Rules are cited to the SG13G2 Layout Rules by section and name. Where the
# rules leave a bound open, the kit's SG13_dev PCell sets it, as the field's
# comment says. Lengths are in um, with the origin at the lower left corner
# of the device row's diffusion.
#
# From WIDE_FLOOR up, the OUTP, source and OUTN buses run on Metal2 over the
# diffusion and each strip reaches its bus by a column of Via1. A narrower
# strip holds one Via1 only. There the drain buses run on Metal2 between the
# row and the gate bars, and the source bus runs on Metal3 over the row, so
# the source pin moves to Metal3.

import dataclasses
import math

from rakcell import kit
from rakcell.draw.canvas import Canvas
from rakcell.primitives.ring import GuardRing
from rakcell.units import RangeError, check, count, quantity

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
GATES   = ("cross", "out")

# ------------------------------------------------------------------------------
# Kit device
# ------------------------------------------------------------------------------

FINGER_MIN   = 0.15      # kit PCell nmos_minW and pmos_minW
LENGTH_GRID  = 0.01      # PCell fingers off 10 nm lose their contacts
CONTACT_ROW  = kit.CONT_SIZE + 2 * kit.CONT_ACTIV_ENCLOSE     # PCell contActMin

# Under CONTACT_ROW the PCell keeps its contact diffusion 0.30 high, centres
# the channel on it and moves each gate to Cnt.c plus Gat.d from the contact.
NARROW_POLY  = kit.CONT_ACTIV_ENCLOSE + kit.POLY_TO_ACTIV

# ------------------------------------------------------------------------------
# Gate heads, bars and buses
# ------------------------------------------------------------------------------

HEAD_SIZE    = 0.30      # contact plus 5.14 Cnt.d each side
HEAD_INSET   = 0.02      # poly pad below the bar's inner edge
BAR_GAP      = 0.27      # diffusion to gate bar, wide drawing
BAR_HEIGHT   = 0.60
STRIP_WIDTH  = 0.21      # Metal1 strip widened to hold Via1 (5.19 V1.c)
STRIP_REACH  = 0.05      # strip past the diffusion, 5.16 M1.e to the bar
BUS_GAP      = kit.METAL_WIDE_SPACE       # 5.17 Mn.e, a bus over its bar is wider than 0.39
METAL2_AREA  = 0.144     # 5.17 Mn.d, um2

# narrow drawing
PAD_SIZE     = 0.38      # square source pad over METAL2_AREA
NARROW_REACH = 0.07      # strip past the diffusion, 5.16 M1.d at a 0.30 row
NARROW_BUS   = 0.30

# Three bands of one Via1 each, enclosed 0.01 across the bus
WIDE_FLOOR   = round(3 * kit.VIA_SIZE + 4 * kit.VIA_ENCLOSE + 2 * BUS_GAP, 3)


@dataclasses.dataclass(frozen=True)
class CrossCoupledPair:
    device:           str   = "nmos"
    # floor from the kit PCell's nmos_minW and pmos_minW
    finger_width:     float = quantity("um", FINGER_MIN, 20.0, 5.0)
    finger_length:    float = quantity("um", 0.13, 1.0, 0.13)
    fingers_per_side: int   = count(4, 64, 16)
    dummies_per_end:  int   = count(1, 4, 1)
    ring_width:       float = quantity("um", 0.52, 5.0, 0.60)
    ring_clearance:   float = quantity("um", 0.5, 10.0, 1.0)
    # "cross" ties each gate bar to the other drain, "out" brings the bars out as GP and GN
    gates:            str   = "cross"

    def __post_init__(self):
        check(self)
        if self.device not in DEVICES:
            raise RangeError(f"CrossCoupledPair.device = {self.device!r} is not one of {', '.join(DEVICES)}")
        if self.gates not in GATES:
            raise RangeError(f"CrossCoupledPair.gates = {self.gates!r} is not one of {', '.join(GATES)}")
        if self.fingers_per_side % 2:
            raise RangeError(f"CrossCoupledPair.fingers_per_side = {self.fingers_per_side} is odd; "
                             "interdigitation needs two-finger units")
        if self.fingers_per_side % 4:
            raise RangeError(f"CrossCoupledPair.fingers_per_side = {self.fingers_per_side} is not a multiple of 4; "
                             "a common centroid needs an even count of two-finger units a side")
        for name in ("finger_width", "finger_length"):
            value = getattr(self, name)
            if abs(value / LENGTH_GRID - round(value / LENGTH_GRID)) > 1e-6:
                raise RangeError(f"CrossCoupledPair.{name} = {value} um is off the 0.01 um grid")

    # --------------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------------

    @property
    def source(self):
        return "VSS" if self.device == "nmos" else "TAIL"

    @property
    def gate_names(self):
        """Gate net of device A and of device B."""
        return ("OUTN", "OUTP") if self.gates == "cross" else ("GP", "GN")

    @property
    def ports(self):
        use   = "GROUND" if self.device == "nmos" else "SIGNAL"
        ports = [("OUTP", "INOUT", "SIGNAL"), ("OUTN", "INOUT", "SIGNAL"), (self.source, "INOUT", use)]
        if self.gates == "out":
            ports += [("GP", "INOUT", "SIGNAL"), ("GN", "INOUT", "SIGNAL")]
        return ports

    @property
    def fingers(self):
        return 2 * self.fingers_per_side + 2 * self.dummies_per_end

    @property
    def pattern(self):
        """Device of each two-finger unit, left to right: ABAB..BABA."""
        half = ["A" if k % 2 == 0 else "B" for k in range(self.fingers_per_side // 2)]
        return half + half[::-1]

    def strip_nets(self):
        """Net of each source/drain strip, left to right."""
        nets = [self.source] * (self.fingers + 1)
        for unit, side in enumerate(self.pattern):
            nets[self.dummies_per_end + 2 * unit + 1] = "OUTP" if side == "A" else "OUTN"
        return nets

    def gate_sides(self):
        """Device of each gate finger, left to right; D for a dummy."""
        sides = ["D"] * self.fingers
        for unit, side in enumerate(self.pattern):
            for k in (0, 1):
                sides[self.dummies_per_end + 2 * unit + k] = side
        return sides

    def gate_nets(self):
        """Net of each gate finger, left to right; A is driven by OUTN or GP."""
        a, b = self.gate_names
        names = {"A": a, "B": b, "D": self.source}
        return [names[side] for side in self.gate_sides()]

    # --------------------------------------------------------------------------
    # Schematic
    # --------------------------------------------------------------------------

    def spice(self, name):
        model = DEVICES[self.device]
        s     = self.source
        a, b  = self.gate_names
        side  = _um(self.finger_width * self.fingers_per_side)
        dummy = _um(self.finger_width * 2 * self.dummies_per_end)
        l     = _um(self.finger_length)
        extra = " GP GN" if self.gates == "out" else ""
        return (
            f".subckt {name} OUTP OUTN {s}{extra}\n"
            f"XA     OUTP {a} {s} {s} {model} w={side} l={l} ng={self.fingers_per_side}\n"
            f"XB     OUTN {b} {s} {s} {model} w={side} l={l} ng={self.fingers_per_side}\n"
            f"XDUMMY {s} {s} {s} {s} {model} w={dummy} l={l} ng={2 * self.dummies_per_end}\n"
            f".ends {name}\n"
        )

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------

    @property
    def pitch(self):
        poly = kit.CONT_ACTIV_TO_POLY if self.finger_width >= CONTACT_ROW - 1e-9 else NARROW_POLY
        return kit.CONT_SIZE + 2 * poly + self.finger_length

    def strip_x(self, k):
        return kit.CONT_ACTIV_ENCLOSE + kit.CONT_SIZE / 2 + k * self.pitch

    def gate_x(self, j):
        return self.strip_x(j) + self.pitch / 2

    @property
    def diffusion_length(self):
        return self.fingers * self.pitch + kit.CONT_SIZE + 2 * kit.CONT_ACTIV_ENCLOSE

    @property
    def row_height(self):
        return max(self.finger_width, CONTACT_ROW)

    @property
    def wide(self):
        """True where the three buses fit over the diffusion."""
        return self.finger_width >= WIDE_FLOOR - 1e-9

    @property
    def bar_gap(self):
        """Diffusion edge to the inner edge of each gate bar."""
        if self.wide:
            return BAR_GAP
        reach = PAD_SIZE / 2 + 2 * BUS_GAP + NARROW_BUS
        return round(reach - self.row_height / 2, 4)

    @property
    def source_metal(self):
        return "Metal2" if self.wide else "Metal3"

    def spans(self):
        """Lower and upper edge of each bus and gate bar, by name."""
        height = self.row_height
        o      = self.bar_gap
        cross  = self.gates == "cross"
        spans  = {"lower bar": (-o - BAR_HEIGHT, -o), "upper bar": (height + o, height + o + BAR_HEIGHT)}
        if self.wide:
            band = math.floor(round((height - 2 * BUS_GAP) / 3 / kit.GRID, 6)) * kit.GRID
            spans["OUTP"]      = (-o - BAR_HEIGHT if cross else -o + BUS_GAP, band)
            spans[self.source] = (band + BUS_GAP, height - band - BUS_GAP)
            spans["OUTN"]      = (height - band, height + o + BAR_HEIGHT if cross else height + o - BUS_GAP)
        else:
            middle = height / 2
            inner  = PAD_SIZE / 2 + BUS_GAP
            spans["OUTP"]      = (-o - BAR_HEIGHT if cross else middle - inner - NARROW_BUS, middle - inner)
            spans[self.source] = (middle - PAD_SIZE / 2, middle + PAD_SIZE / 2)
            spans["OUTN"]      = (middle + inner, height + o + BAR_HEIGHT if cross else middle + inner + NARROW_BUS)
        return {name: (round(y0, 4), round(y1, 4)) for name, (y0, y1) in spans.items()}

    def bar_x(self, side):
        """Left and right edge of the gate bar of device SIDE."""
        heads = [j for j, s in enumerate(self.gate_sides()) if s == side]
        return (self.gate_x(heads[0]) - HEAD_SIZE / 2 + 0.02,
                self.gate_x(heads[-1]) + HEAD_SIZE / 2 - 0.02)

    def pins(self):
        """(net, metal, x0, y0, x1, y1) of each pin shape, in row coordinates."""
        spans = self.spans()
        xend  = self.diffusion_length
        edge  = self._ring_reach()
        pins  = [("OUTP",      "Metal2",          0,     spans["OUTP"],      xend),
                 ("OUTN",      "Metal2",          0,     spans["OUTN"],      xend),
                 (self.source, self.source_metal, -edge, spans[self.source], xend + edge)]
        if self.gates == "out":
            for net, side, bar in (("GP", "A", "upper bar"), ("GN", "B", "lower bar")):
                x0, x1 = self.bar_x(side)
                pins.append((net, "Metal2", x0, spans[bar], x1))
        return [(net, metal, round(x0, 4), y[0], round(x1, 4), y[1]) for net, metal, x0, y, x1 in pins]

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def ring(self):
        c = self.ring_clearance
        return GuardRing(
            kind         = "substrate" if self.device == "nmos" else "nwell",
            inner_width  = round(self.diffusion_length + 2 * c, 4),
            inner_height = round(self.row_height + 2 * (self.bar_gap + BAR_HEIGHT) + 2 * c, 4),
            width        = self.ring_width,
            net          = self.source,
        )

    @property
    def origin(self):
        """Row coordinates of the cell's lower left corner, negated."""
        ring = self.ring()
        grow = (ring.inner_height - self.row_height) / 2 + ring.width + ring.margin
        return (round(self._ring_reach() + ring.margin, 4), round(grow, 4))

    def draw(self, layout, cell):
        ring = self.ring()
        c    = self.ring_clearance
        wf   = self.finger_width
        L    = self.finger_length
        xend = self.diffusion_length
        rows = self.row_height
        bottom = -self.bar_gap - BAR_HEIGHT
        top    = rows + self.bar_gap + BAR_HEIGHT
        canvas = Canvas(layout, cell, *self.origin)

        # device row
        canvas.pcell(self.device, {"w": _um(wf * self.fingers), "l": _um(L), "ng": self.fingers}, 0, 0)
        ring.draw_at(canvas, -c, bottom - c, label=False)
        if self.device == "pmos":
            canvas.rect("NWell", -c, bottom - c, xend + c, top + c)
            reach = self.bar_gap - HEAD_INSET + HEAD_SIZE + kit.PSD_ENCLOSE_PGATE
            canvas.rect("pSD", -kit.PSD_ENCLOSE_PGATE, -reach, xend + kit.PSD_ENCLOSE_PGATE, rows + reach)

        # buses, gate strips and their pins
        for net, metal, x0, y0, x1, y1 in self.pins():
            canvas.rect(metal, x0, y0, x1, y1)
            canvas.pin(metal, net, x0, y0, x1, y1)

        # strips to their buses
        if self.wide:
            self._wide_strips(canvas)
        else:
            self._narrow_strips(canvas)

        # gate heads
        for j, side in enumerate(self.gate_sides()):
            self._head(canvas, self.gate_x(j), side != "B")

        # gate bars, each under its Metal2
        spans = self.spans()
        for side, bar in (("A", "upper bar"), ("B", "lower bar")):
            x0, x1 = self.bar_x(side)
            y0, y1 = spans[bar]
            canvas.rect("Metal1", x0, y0, x1, y1)
            canvas.cut_row("Via1", kit.VIA_SIZE, kit.VIA_SPACE, (y0 + y1) / 2,
                           *_even(x0 + kit.VIA_ENDCAP, x1 - kit.VIA_ENDCAP))

        # dummy gates tied to the outer strips
        sides = self.gate_sides()
        left  = [j for j in range(self.fingers // 2) if sides[j] == "D"]
        right = [j for j in range(self.fingers // 2, self.fingers) if sides[j] == "D"]
        cy    = self._head_centre()
        half  = kit.CONT_SIZE / 2
        for strip, group, toward in ((0, left, 1), (self.fingers, right, -1)):
            xs    = self.strip_x(strip)
            reach = self.gate_x(group[-1] if toward > 0 else group[0]) + toward * (half + kit.METAL1_ENDCAP_CONT)
            canvas.rect("Metal1", xs - STRIP_WIDTH / 2, rows, xs + STRIP_WIDTH / 2, cy + half)
            canvas.rect("Metal1", xs - toward * STRIP_WIDTH / 2, cy - half, reach, cy + half)

    def _wide_strips(self, canvas):
        """A Via1 column from each strip into its bus over the diffusion."""
        spans = self.spans()
        rows  = self.row_height
        for k, net in enumerate(self.strip_nets()):
            x = self.strip_x(k)
            canvas.rect("Metal1", x - STRIP_WIDTH / 2, -STRIP_REACH, x + STRIP_WIDTH / 2, rows + STRIP_REACH)
            y0 = max(spans[net][0] + kit.VIA_ENCLOSE, -STRIP_REACH + kit.VIA_ENDCAP)
            y1 = min(spans[net][1] - kit.VIA_ENCLOSE, rows + STRIP_REACH - kit.VIA_ENDCAP)
            canvas.cut_column("Via1", kit.VIA_SIZE, kit.VIA_SPACE, x, *_even(y0, y1))

        # source bus onto the ring
        y0, y1 = spans[self.source]
        for x in self._ring_centres():
            canvas.cut_column("Via1", kit.VIA_SIZE, kit.VIA_SPACE, x,
                              *_even(y0 + kit.VIA_ENCLOSE, y1 - kit.VIA_ENCLOSE))

    def _narrow_strips(self, canvas):
        """One Via1 a strip; drains run to their buses, sources climb to Metal3."""
        spans  = self.spans()
        rows   = self.row_height
        middle = rows / 2
        cut    = kit.VIA_SIZE / 2
        stub   = cut + kit.VIA_ENDCAP
        for k, net in enumerate(self.strip_nets()):
            x = self.strip_x(k)
            canvas.rect("Metal1", x - STRIP_WIDTH / 2, -NARROW_REACH, x + STRIP_WIDTH / 2, rows + NARROW_REACH)
            canvas.rect("Via1", x - cut, middle - cut, x + cut, middle + cut)
            if net == "OUTN":
                canvas.rect("Metal2", x - STRIP_WIDTH / 2, middle - stub, x + STRIP_WIDTH / 2, spans["OUTN"][0])
            elif net == "OUTP":
                canvas.rect("Metal2", x - STRIP_WIDTH / 2, spans["OUTP"][1], x + STRIP_WIDTH / 2, middle + stub)
            else:
                canvas.rect("Via2", x - cut, middle - cut, x + cut, middle + cut)

        # source pads, one over each run of neighbouring source strips
        nets = self.strip_nets()
        half = PAD_SIZE / 2
        k    = 0
        while k < len(nets):
            if nets[k] != self.source:
                k += 1
                continue
            last = k
            while last + 1 < len(nets) and nets[last + 1] == self.source:
                last += 1
            canvas.rect("Metal2", self.strip_x(k) - half, middle - half, self.strip_x(last) + half, middle + half)
            k = last + 1

        # source bus onto the ring
        y0, y1 = spans[self.source]
        w      = self.ring_width
        for x in self._ring_centres():
            canvas.via_stack("Metal1", "Metal3", x - w / 2, y0, x + w / 2, y1)

    def _ring_reach(self):
        """Diffusion end to the ring's outer edge, as ring() draws it."""
        ring = self.ring()
        return (ring.inner_width - self.diffusion_length) / 2 + ring.width

    def _ring_centres(self):
        middle = self._ring_reach() - self.ring_width / 2
        return (-middle, self.diffusion_length + middle)

    def _head_centre(self):
        return self.row_height + self.bar_gap - HEAD_INSET + HEAD_SIZE / 2

    def _head(self, canvas, x, up):
        """Poly run-out, pad and contact of one gate finger, above or below."""
        rows = self.row_height
        L    = self.finger_length
        pad  = max(HEAD_SIZE, L)
        if up:
            p0 = rows + self.bar_gap - HEAD_INSET
            y0, y1 = rows, p0 + HEAD_SIZE
        else:
            p0 = -self.bar_gap + HEAD_INSET - HEAD_SIZE
            y0, y1 = p0, 0
        canvas.rect("GatPoly", x - L / 2, y0, x + L / 2, y1)
        canvas.rect("GatPoly", x - pad / 2, p0, x + pad / 2, p0 + HEAD_SIZE)
        h  = kit.CONT_SIZE / 2
        cy = p0 + HEAD_SIZE / 2
        canvas.rect("Cont", x - h, cy - h, x + h, cy + h)
        canvas.rect("Metal1", x - h - kit.METAL1_ENDCAP_CONT, cy - h, x + h + kit.METAL1_ENDCAP_CONT, cy + h)


def _even(low, high):
    """LOW and HIGH with the span cut to whole 0.01 um, so centred cuts stay on grid."""
    steps = int(round((high - low) / kit.GRID))
    return low, round(low + (steps - steps % 2) * kit.GRID, 4)


def _um(value):
    return f"{round(value, 4):g}u"
