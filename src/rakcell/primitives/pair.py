# ==============================================================================
# pair.py : interdigitated common-centroid cross-coupled MOS pair
# ==============================================================================

import dataclasses

from rakcell import kit
from rakcell.draw.canvas import Canvas
from rakcell.primitives.ring import GuardRing
from rakcell.units import RangeError, check, count, quantity

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# ------------------------------------------------------------------------------
# Gate heads and buses, um
# ------------------------------------------------------------------------------

HEAD_START   = 0.25      # poly pad above the diffusion edge
HEAD_SIZE    = 0.30      # contact plus 5.14 Cnt.d each side
GATE_BUS     = (0.27, 0.87)
BUS_GAP      = 0.30
STRIP_WIDTH  = 0.21      # Metal1 strip widened to hold Via1 (5.19 V1.c)


@dataclasses.dataclass(frozen=True)
class CrossCoupledPair:
    device:           str   = "nmos"
    finger_width:     float = quantity("um", 2.0, 20.0, 5.0)
    finger_length:    float = quantity("um", 0.13, 1.0, 0.13)
    fingers_per_side: int   = count(4, 64, 16)
    dummies_per_end:  int   = count(1, 4, 1)
    ring_width:       float = quantity("um", 0.52, 5.0, 0.60)
    ring_clearance:   float = quantity("um", 0.5, 10.0, 1.0)

    def __post_init__(self):
        check(self)
        if self.device not in DEVICES:
            raise RangeError(f"CrossCoupledPair.device = {self.device!r} is not one of {', '.join(DEVICES)}")
        if self.fingers_per_side % 2:
            raise RangeError(f"CrossCoupledPair.fingers_per_side = {self.fingers_per_side} is odd; "
                             "interdigitation needs two-finger units")
        if self.fingers_per_side % 4:
            raise RangeError(f"CrossCoupledPair.fingers_per_side = {self.fingers_per_side} is not a multiple of 4; "
                             "a common centroid needs an even count of two-finger units a side")
        for name in ("finger_width", "finger_length"):
            value = getattr(self, name)
            if abs(value / 0.01 - round(value / 0.01)) > 1e-6:
                raise RangeError(f"CrossCoupledPair.{name} = {value} um is off the 0.01 um grid")

    # --------------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------------

    @property
    def source(self):
        return "VSS" if self.device == "nmos" else "TAIL"

    @property
    def ports(self):
        use = "GROUND" if self.device == "nmos" else "SIGNAL"
        return [("OUTP", "INOUT", "SIGNAL"), ("OUTN", "INOUT", "SIGNAL"), (self.source, "INOUT", use)]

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

    def gate_nets(self):
        """Net of each gate finger, left to right; A is driven by OUTN."""
        nets = [self.source] * self.fingers
        for unit, side in enumerate(self.pattern):
            for k in (0, 1):
                nets[self.dummies_per_end + 2 * unit + k] = "OUTN" if side == "A" else "OUTP"
        return nets

    # --------------------------------------------------------------------------
    # Schematic
    # --------------------------------------------------------------------------

    def spice(self, name):
        model = DEVICES[self.device]
        s     = self.source
        side  = _um(self.finger_width * self.fingers_per_side)
        dummy = _um(self.finger_width * 2 * self.dummies_per_end)
        l     = _um(self.finger_length)
        return (
            f".subckt {name} OUTP OUTN {s}\n"
            f"XA     OUTP OUTN {s} {s} {model} w={side} l={l} ng={self.fingers_per_side}\n"
            f"XB     OUTN OUTP {s} {s} {model} w={side} l={l} ng={self.fingers_per_side}\n"
            f"XDUMMY {s} {s} {s} {s} {model} w={dummy} l={l} ng={2 * self.dummies_per_end}\n"
            f".ends {name}\n"
        )

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    @property
    def pitch(self):
        return kit.CONT_SIZE + 2 * kit.CONT_ACTIV_TO_POLY + self.finger_length

    def strip_x(self, k):
        return kit.CONT_ACTIV_ENCLOSE + kit.CONT_SIZE / 2 + k * self.pitch

    def gate_x(self, j):
        return self.strip_x(j) + self.pitch / 2

    @property
    def diffusion_length(self):
        return self.fingers * self.pitch + kit.CONT_SIZE + 2 * kit.CONT_ACTIV_ENCLOSE

    def ring(self):
        c = self.ring_clearance
        return GuardRing(
            kind         = "substrate" if self.device == "nmos" else "nwell",
            inner_width  = round(self.diffusion_length + 2 * c, 4),
            inner_height = round(self.finger_width + 2 * GATE_BUS[1] + 2 * c, 4),
            width        = self.ring_width,
            net          = self.source,
        )

    def draw(self, layout, cell):
        ring = self.ring()
        c    = self.ring_clearance
        wf   = self.finger_width
        L    = self.finger_length
        xend = self.diffusion_length
        top  = wf + GATE_BUS[1]
        canvas = Canvas(layout, cell,
                        dx=c + ring.width + ring.margin,
                        dy=GATE_BUS[1] + c + ring.width + ring.margin)

        # device row
        canvas.pcell(self.device, {"w": _um(wf * self.fingers), "l": _um(L), "ng": self.fingers}, 0, 0)
        ring.draw_at(canvas, -c, -GATE_BUS[1] - c, label=False)
        if self.device == "pmos":
            canvas.rect("NWell", -c, -GATE_BUS[1] - c, xend + c, top + c)
            reach = HEAD_START + HEAD_SIZE + kit.PSD_ENCLOSE_PGATE
            canvas.rect("pSD", -kit.PSD_ENCLOSE_PGATE, -reach, xend + kit.PSD_ENCLOSE_PGATE, wf + reach)

        # metal2 buses: drains of B and OUTN gates on top, source in the middle
        height = kit.snap((wf - 2 * BUS_GAP) / 3 - 0.0025)
        lower  = (-GATE_BUS[1], height)
        middle = (height + BUS_GAP, 2 * height + BUS_GAP)
        upper  = (wf - height, top)
        edge   = ring.width + c
        canvas.rect("Metal2", 0, lower[0], xend, lower[1])
        canvas.rect("Metal2", -edge, middle[0], xend + edge, middle[1])
        canvas.rect("Metal2", 0, upper[0], xend, upper[1])
        canvas.pin("Metal2", "OUTP", 0, lower[0], xend, lower[1])
        canvas.pin("Metal2", "OUTN", 0, upper[0], xend, upper[1])
        canvas.pin("Metal2", self.source, -edge, middle[0], xend + edge, middle[1])

        # strips to their buses
        span = {"OUTP": lower, self.source: middle, "OUTN": upper}
        for k, net in enumerate(self.strip_nets()):
            x = self.strip_x(k)
            canvas.rect("Metal1", x - STRIP_WIDTH / 2, 0, x + STRIP_WIDTH / 2, wf)
            y0 = max(span[net][0], 0) + kit.VIA_ENDCAP
            y1 = min(span[net][1], wf) - kit.VIA_ENDCAP
            canvas.cut_column("Via1", kit.VIA_SIZE, kit.VIA_SPACE, x, y0, y1)

        # source bus onto the ring
        for x in (-c - ring.width / 2, xend + c + ring.width / 2):
            canvas.cut_column("Via1", kit.VIA_SIZE, kit.VIA_SPACE, x,
                              middle[0] + kit.VIA_ENDCAP, middle[1] - kit.VIA_ENDCAP)

        # gate heads
        heads = {"OUTN": [], "OUTP": [], self.source: []}
        for j, net in enumerate(self.gate_nets()):
            up = net != "OUTP"
            heads[net].append(j)
            self._head(canvas, self.gate_x(j), up)

        # gate buses, each fed from its metal2 region
        for net, sign, region in (("OUTN", 1, upper), ("OUTP", -1, lower)):
            x0 = self.gate_x(heads[net][0]) - HEAD_SIZE / 2 + 0.02
            x1 = self.gate_x(heads[net][-1]) + HEAD_SIZE / 2 - 0.02
            y0 = sign * (wf / 2) + wf / 2 + sign * GATE_BUS[0]
            y1 = sign * (wf / 2) + wf / 2 + sign * GATE_BUS[1]
            canvas.rect("Metal1", x0, y0, x1, y1)
            canvas.cut_row("Via1", kit.VIA_SIZE, kit.VIA_SPACE, (y0 + y1) / 2,
                           x0 + kit.VIA_ENDCAP, x1 - kit.VIA_ENDCAP)

        # dummy gates tied to the outer strips
        left  = [j for j in heads[self.source] if j < self.fingers // 2]
        right = [j for j in heads[self.source] if j >= self.fingers // 2]
        cy    = wf + HEAD_START + HEAD_SIZE / 2
        half  = kit.CONT_SIZE / 2
        for strip, group, toward in ((0, left, 1), (self.fingers, right, -1)):
            xs    = self.strip_x(strip)
            reach = self.gate_x(group[-1] if toward > 0 else group[0]) + toward * (half + kit.METAL1_ENDCAP_CONT)
            canvas.rect("Metal1", xs - STRIP_WIDTH / 2, wf, xs + STRIP_WIDTH / 2, cy + half)
            canvas.rect("Metal1", xs - toward * STRIP_WIDTH / 2, cy - half, reach, cy + half)

    def _head(self, canvas, x, up):
        """Poly run-out, pad and contact of one gate finger, above or below."""
        wf   = self.finger_width
        L    = self.finger_length
        pad  = max(HEAD_SIZE, L)
        if up:
            y0, y1 = wf, wf + HEAD_START + HEAD_SIZE
            p0 = wf + HEAD_START
        else:
            y0, y1 = -HEAD_START - HEAD_SIZE, 0
            p0 = -HEAD_START - HEAD_SIZE
        canvas.rect("GatPoly", x - L / 2, y0, x + L / 2, y1)
        canvas.rect("GatPoly", x - pad / 2, p0, x + pad / 2, p0 + HEAD_SIZE)
        h = kit.CONT_SIZE / 2
        cy = p0 + HEAD_SIZE / 2
        canvas.rect("Cont", x - h, cy - h, x + h, cy + h)
        canvas.rect("Metal1", x - h - kit.METAL1_ENDCAP_CONT, cy - h, x + h + kit.METAL1_ENDCAP_CONT, cy + h)


def _um(value):
    return f"{round(value, 4):g}u"
