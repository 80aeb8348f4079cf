# ==============================================================================
# row.py : one kit MOS PCell of many fingers, strips and gates
# ==============================================================================
# The kit's pmos and nmos PCells draw the diffusion from 0, 0, a Metal1 strip
# over each source and drain and the gate fingers 0.18 past the diffusion, and
# join nothing. A row here places one and wires it: strips widened for Via1
# into Metal2 buses, gate fingers run out to a poly bar or to heads.

import dataclasses

from rakcell import kit

STRIP_WIDTH = 0.21      # Metal1 strip widened to hold Via1 (5.19 V1.c)
BAR_START   = 0.30      # gate bar beyond the diffusion edge
BAR_SIZE    = 0.30      # contact plus 5.14 Cnt.d each side
HEAD_START  = 0.25      # gate head beyond the diffusion edge
HEAD_SIZE   = 0.30


@dataclasses.dataclass(frozen=True)
class MosRow:
    device:  str        # kit PCell, pmos or nmos
    fingers: int
    width:   float      # finger width, um
    length:  float
    x:       float      # diffusion lower left
    y:       float

    # --------------------------------------------------------------------------
    # Geometry
    # --------------------------------------------------------------------------

    @property
    def pitch(self):
        return kit.CONT_SIZE + 2 * kit.CONT_ACTIV_TO_POLY + self.length

    @property
    def right(self):
        return self.x + self.fingers * self.pitch + kit.CONT_SIZE + 2 * kit.CONT_ACTIV_ENCLOSE

    @property
    def top(self):
        return self.y + self.width

    def strip_x(self, k):
        return self.x + kit.CONT_ACTIV_ENCLOSE + kit.CONT_SIZE / 2 + k * self.pitch

    def gate_x(self, j):
        return self.strip_x(j) + self.pitch / 2

    @property
    def gate_span(self):
        """Left edge of the first gate finger and right edge of the last."""
        return (self.gate_x(0) - self.length / 2, self.gate_x(self.fingers - 1) + self.length / 2)

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def place(self, canvas):
        total = round(self.width * self.fingers, 4)
        canvas.pcell(self.device, {"w": f"{total:g}u", "l": f"{round(self.length, 4):g}u",
                                   "ng": self.fingers}, self.x, self.y)

    def strips(self, canvas, nets, spans):
        """Strip K carries nets[K mod len(nets)]; Via1 where SPANS gives its bus."""
        for k in range(self.fingers + 1):
            net = nets[k % len(nets)]
            x   = self.strip_x(k)
            canvas.rect("Metal1", x - STRIP_WIDTH / 2, self.y, x + STRIP_WIDTH / 2, self.top)
            if net not in spans:
                continue
            y0 = max(spans[net][0], self.y) + kit.VIA_ENDCAP
            y1 = min(spans[net][1], self.top) - kit.VIA_ENDCAP
            canvas.cut_column("Via1", kit.VIA_SIZE, kit.VIA_SPACE, x, y0, y1)

    def extend(self, canvas, k, y):
        """Strip K carried on in Metal1 from the nearer diffusion edge to Y."""
        x    = self.strip_x(k)
        edge = self.top if y > self.top else self.y
        canvas.rect("Metal1", x - STRIP_WIDTH / 2, edge, x + STRIP_WIDTH / 2, y)

    def bar(self, canvas, above, left=None, right=None, start=None):
        """Poly bar joining every gate, above or below; Metal1 over its contacts.

        LEFT and RIGHT carry the Metal1 on past the gates, START the poly and
        its contacts to the left. Returns the bar's lower and upper edge.
        """
        if above:
            y0 = self.top + BAR_START
            run = (self.top, y0)
        else:
            y0 = self.y - BAR_START - BAR_SIZE
            run = (y0 + BAR_SIZE, self.y)
        y1 = y0 + BAR_SIZE
        for j in range(self.fingers):
            x = self.gate_x(j)
            canvas.rect("GatPoly", x - self.length / 2, run[0], x + self.length / 2, run[1])
        x0, x1 = self.gate_span
        x0 = x0 if start is None else start
        canvas.rect("GatPoly", x0, y0, x1, y1)
        edge = kit.CONT_POLY_ENCLOSE
        canvas.cut_row("Cont", kit.CONT_SIZE, kit.CONT_SPACE, (y0 + y1) / 2, x0 + edge, x1 - edge)
        canvas.rect("Metal1", x0 if left is None else left, y0, x1 if right is None else right, y1)
        return (y0, y1)

    def head(self, canvas, j, above):
        """Poly run-out, pad and contact of gate J; returns the contact's centre."""
        x   = self.gate_x(j)
        pad = max(HEAD_SIZE, self.length)
        if above:
            p0  = self.top + HEAD_START
            run = (self.top, p0)
        else:
            p0  = self.y - HEAD_START - HEAD_SIZE
            run = (p0, self.y)
        canvas.rect("GatPoly", x - self.length / 2, run[0], x + self.length / 2, run[1])
        canvas.rect("GatPoly", x - pad / 2, p0, x + pad / 2, p0 + HEAD_SIZE)
        h  = kit.CONT_SIZE / 2
        cy = p0 + HEAD_SIZE / 2
        canvas.rect("Cont", x - h, cy - h, x + h, cy + h)
        canvas.rect("Metal1", x - h - kit.METAL1_ENDCAP_CONT, cy - h, x + h + kit.METAL1_ENDCAP_CONT, cy + h)
        return (x, cy)
