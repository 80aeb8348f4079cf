# ==============================================================================
# varactor.py : MOS varactor pair with coupling MIMs and bias rppd
# ==============================================================================
# Rules are cited to the SG13G2 Layout Rules by section and name. Where the
# rules leave a bound open, the kit's SG13_dev PCell limit or the project's
# own check sets it, as the field's comment says.
#
# One half (the N side) is drawn in a cell of its own with the axis at x = 0,
# and the top cell places it twice, as drawn and mirrored, so the two halves
# are mirror images by construction.

import dataclasses
import math

import klayout.db as db

from rakcell import kit
from rakcell.draw.canvas import Canvas, boxes as _boxes, extent as _extent
from rakcell.primitives.ring import GuardRing
from rakcell.units import RangeError, check, count, quantity

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------

AXIS_GAP      = 2.00     # between the two bottom plates
HEAD_START    = 0.30     # gate bar above the diffusion edge
BAR_SIZE      = 0.30     # contact plus 5.14 Cnt.d each side
STRIP_WIDTH   = 0.21     # Metal1 strip widened to hold Via1 (5.19 V1.c)
STACK_SIZE    = 1.64     # gate stack pad, 5.22 TM1.a
STUB_OVERLAP  = 0.50     # TopMetal1 stub into the top plate
RESISTOR_GAP  = 1.00     # device diffusion to the rppd's SalBlock, 5.13 Sal.d needs 0.20
PLATE_GAP     = 0.50     # bottom plate to the rppd's SalBlock, keeps the bias off the tank node
TAB_HEIGHT    = 1.00     # Metal5 tab holding the OUTP or OUTN pin
BIAS_GAP      = 0.50     # VBIAS bus above the tab
BIAS_BUS      = 0.30     # VBIAS Metal1 bus
PIN_HALF      = 1.00     # half width of the VTUNE and VBIAS pins on the axis
RPPD_OUTLINE  = 0.20     # the rppd PCell's SalBlock beyond its body, 5.13 Sal.c

POLY_ENDCAP   = kit.POLY_ENDCAP       # the nmos PCell's poly beyond the diffusion
LENGTH_GRID   = 0.01                  # PCell fingers off 10 nm lose their contacts

# Bounds the rules set through the drawing
FINGER_MIN    = round(math.ceil(kit.METAL1_AREA / STRIP_WIDTH / LENGTH_GRID) * LENGTH_GRID, 2)
PLATE_MIN     = round(2 * kit.MIM_TOPVIA1_ENCLOSE + 2 * kit.TOPVIA1_SIZE + kit.CMIM_VIA_SPACE, 3)
PLATE_MAX     = round(math.sqrt(kit.MIM_AREA_MAX), 3)
CLEARANCE_MIN = round(kit.EXTBLOCK_TO_PSD + kit.PSD_ENCLOSE_PACTIV, 3)
RING_LIMIT    = next(f.metadata["high"] for f in dataclasses.fields(GuardRing) if f.name == "inner_width")


@dataclasses.dataclass(frozen=True)
class MosVaractor:
    # 5.16 M1.d on each source and drain strip; kit nmos PCell maxW
    finger_width:    float = quantity("um", FINGER_MIN, kit.NMOS_FINGER_WIDTH_MAX, 4.0)
    # 5.8 Gat.a1; kit nmos PCell maxL
    finger_length:   float = quantity("um", kit.GATE_LENGTH_MIN, kit.NMOS_LENGTH_MAX, 0.5)
    # per side; kit nmos PCell maxNG
    fingers:         int   = count(1, kit.NMOS_FINGERS_MAX, 24)
    # two cuts a side (6.11 MIM.d, 5.21 TV1.a) keep the plate's TopMetal1 over
    # 5.22 TM1.a for the stub; the side of the largest square MIM, 6.11 MIM.g
    coupling_width:  float = quantity("um", PLATE_MIN, PLATE_MAX, 26.0)
    coupling_length: float = quantity("um", PLATE_MIN, PLATE_MAX, 26.0)
    # 6.3 Rppd.a; width past 10 buys nothing for a resistor that carries no current
    bias_width:      float = quantity("um", kit.RPPD_WIDTH, 10.0, 0.5)
    # 6.3 Rppd.e; kit rppd PCell maxL, 1 mm
    bias_length:     float = quantity("um", kit.RPPD_LENGTH, 1000.0, 38.5)
    # 5.14 Cnt.a plus Cnt.c each side; 2.16 keeps the band within the ring check's 1.0 um contact reach
    ring_width:      float = quantity("um", 0.30, 2.16, 0.60)
    # 5.12 EXTB.c from the rppd to the ring's pSD, which reaches 5.10 pSD.c1 inward;
    # 7.2 LU.b with finger_width
    ring_clearance:  float = quantity("um", CLEARANCE_MIN, 10.0, 1.00)

    def __post_init__(self):
        check(self)
        for name in ("finger_width", "finger_length"):
            _on_grid(self, name, LENGTH_GRID)
        for name in ("coupling_width", "coupling_length", "bias_width", "bias_length",
                     "ring_width", "ring_clearance"):
            _on_grid(self, name, kit.GRID)

        # the ring is the only substrate tie, and its bottom side is the nearest
        reach = self.ring_clearance + POLY_ENDCAP + self.finger_width
        if reach > kit.LATCHUP_TIE_DISTANCE + 1e-9:
            raise RangeError(f"MosVaractor.ring_clearance = {self.ring_clearance} um with finger_width = "
                             f"{self.finger_width} um puts diffusion {reach:g} um from the ring, "
                             f"past {kit.LATCHUP_TIE_DISTANCE:g} um (7.2 LU.b)")

        # both halves within the widest ring that GuardRing draws
        if self.ring_span > RING_LIMIT + 1e-9:
            raise RangeError(f"MosVaractor with {self.fingers} fingers of {self.finger_length} um and "
                             f"{self.coupling_width} um plates needs a ring {self.ring_span:g} um wide inside, "
                             f"past {RING_LIMIT:g} um")

    @property
    def device_length(self):
        """Diffusion length of one varactor, as the kit's nmos PCell draws it."""
        pitch = kit.CONT_SIZE + 2 * kit.CONT_ACTIV_TO_POLY + self.finger_length
        return self.fingers * pitch + kit.CONT_SIZE + 2 * kit.CONT_ACTIV_ENCLOSE

    @property
    def ring_span(self):
        """Inner width of the ring, never less than the drawing gives."""
        plate = self.coupling_width + 2 * kit.MIM_METAL5_ENCLOSE
        # a grid step a half for the snapped placements
        half  = (AXIS_GAP / 2 + max(self.device_length, plate) + max(RESISTOR_GAP, PLATE_GAP)
                 + self.bias_width + 2 * RPPD_OUTLINE + kit.GRID)
        return round(2 * half + 2 * self.ring_clearance, 4)

    # --------------------------------------------------------------------------
    # Views
    # --------------------------------------------------------------------------

    @property
    def ports(self):
        return [("OUTP",  "INOUT", "SIGNAL"),
                ("OUTN",  "INOUT", "SIGNAL"),
                ("VTUNE", "INPUT", "SIGNAL"),
                ("VBIAS", "INPUT", "SIGNAL"),
                ("VSS",   "INOUT", "GROUND"),
                ("GP",    "INOUT", "SIGNAL"),
                ("GN",    "INOUT", "SIGNAL")]

    def spice(self, name):
        mos = (f"sg13_lv_nmos w={_um(self.finger_width * self.fingers)} "
               f"l={_um(self.finger_length)} ng={self.fingers}")
        cap = f"cap_cmim w={_um(self.coupling_width)} l={_um(self.coupling_length)}"
        res = f"rppd w={_um(self.bias_width)} l={_um(self.bias_length)}"
        return (
            f".subckt {name} OUTP OUTN VTUNE VBIAS VSS GP GN\n"
            f"XVARP VTUNE GP VTUNE VSS {mos}\n"
            f"XVARN VTUNE GN VTUNE VSS {mos}\n"
            f"XCCP  GP OUTP {cap}\n"
            f"XCCN  GN OUTN {cap}\n"
            f"XRBP  GP VBIAS VSS {res}\n"
            f"XRBN  GN VBIAS VSS {res}\n"
            f".ends {name}\n"
        )

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout, cell):
        half  = layout.create_cell(f"{cell.name}_half")
        sides = self._draw_half(layout, half)

        # ring around both halves, outer corner of its pSD at 0, 0
        box  = half.bbox()
        dbu  = layout.dbu
        right, bottom, top = box.right * dbu, box.bottom * dbu, box.top * dbu
        c    = self.ring_clearance
        ring = GuardRing(
            kind         = "substrate",
            inner_width  = round(2 * right + 2 * c, 4),
            inner_height = round(top - bottom + 2 * c, 4),
            width        = self.ring_width,
            net          = "VSS",
        )
        grow   = c + ring.width + ring.margin
        canvas = Canvas(layout, cell, dx=kit.snap(right + grow), dy=kit.snap(grow - bottom))
        axis = (int(round(canvas.dx / dbu)), int(round(canvas.dy / dbu)))
        for code in (db.Trans.R0, db.Trans.M90):
            cell.insert(db.CellInstArray(half.cell_index(), db.Trans(code, *axis)))
        ring.draw_at(canvas, -right - c, bottom - c, label=True)

        # ports
        tab = sides["tab"]
        canvas.pin("Metal5", "OUTN", *tab)
        canvas.pin("Metal5", "OUTP", -tab[2], tab[1], -tab[0], tab[3])
        canvas.pin("Metal2", "VTUNE", -PIN_HALF, 0, PIN_HALF, self.finger_width)
        canvas.pin("Metal1", "VBIAS", -PIN_HALF, sides["bias"][0], PIN_HALF, sides["bias"][1])
        gate = sides["gate"]
        canvas.pin("Metal1", "GN", *gate)
        canvas.pin("Metal1", "GP", -gate[2], gate[1], -gate[0], gate[3])

    def _draw_half(self, layout, half):
        """The N side, axis at x = 0; returns the boxes the ports sit on."""
        canvas = Canvas(layout, half)
        wf     = self.finger_width
        device = canvas.variant("nmos", {"w": _um(wf * self.fingers), "l": _um(self.finger_length),
                                         "ng": self.fingers})
        plate  = canvas.variant("cmim", {"w": _um(self.coupling_width), "l": _um(self.coupling_length)})
        bias   = canvas.variant("rppd", {"w": _um(self.bias_width), "l": _um(self.bias_length), "b": 0})

        # devices and plates centred on one line
        diffusion = _extent(device, "Activ")
        bottom    = _extent(plate, "Metal5")
        length    = diffusion[2] - diffusion[0]
        span      = bottom[2] - bottom[0]
        centre    = kit.snap(AXIS_GAP / 2 + max(length, span) / 2)
        x_device  = kit.snap(centre - length / 2 - diffusion[0])
        canvas.place(device, x_device, 0)
        device_end = x_device + diffusion[2]

        # gate bar over the top ends of the fingers
        gates = sorted(_boxes(device, "GatPoly"))
        bar0  = wf + HEAD_START
        bar1  = bar0 + BAR_SIZE
        left  = min(x_device + gates[0][0], centre - BAR_SIZE / 2)
        right = max(x_device + gates[-1][2], centre + BAR_SIZE / 2)
        for gate in gates:
            canvas.rect("GatPoly", x_device + gate[0], wf, x_device + gate[2], bar0)
        canvas.rect("GatPoly", left, bar0, right, bar1)
        edge = kit.CONT_POLY_ENCLOSE
        canvas.cut_row("Cont", kit.CONT_SIZE, kit.CONT_SPACE, (bar0 + bar1) / 2, left + edge, right - edge)

        # source and drain strips to the VTUNE band
        for strip in _boxes(device, "Metal1"):
            x = x_device + (strip[0] + strip[2]) / 2
            canvas.rect("Metal1", x - STRIP_WIDTH / 2, 0, x + STRIP_WIDTH / 2, wf)
            canvas.cut_column("Via1", kit.VIA_SIZE, kit.VIA_SPACE, x, kit.VIA_ENDCAP, wf - kit.VIA_ENDCAP)
        canvas.rect("Metal2", 0, 0, device_end, wf)

        # gate stack up to TopMetal1, then a stub into the top plate
        stack = (centre - STACK_SIZE / 2, bar1, centre + STACK_SIZE / 2, bar1 + STACK_SIZE)
        canvas.via_stack("Metal1", "TopMetal1", *stack)
        y_plate = kit.snap(stack[3] + kit.METAL_LONG_SPACE - bottom[1])
        x_plate = kit.snap(centre - (bottom[0] + bottom[2]) / 2)
        canvas.place(plate, x_plate, y_plate)
        top_plate = _extent(plate, "TopMetal1")
        stub      = STACK_SIZE / 2 + kit.TOPVIA1_ENCLOSE - kit.TOPVIA1_METAL5_ENCLOSE
        canvas.rect("TopMetal1", centre - stub, (stack[1] + stack[3]) / 2,
                    centre + stub, y_plate + top_plate[1] + STUB_OVERLAP)

        # pin tab on the bottom plate
        tab = (x_plate + bottom[0], y_plate + bottom[3], x_plate + bottom[2], y_plate + bottom[3] + TAB_HEIGHT)
        canvas.rect("Metal5", *tab)

        # bias resistor outside device and plate, its lower pad on the gate bar
        outline  = _extent(bias, None)
        pads     = sorted(_boxes(bias, "Metal1"), key=lambda b: b[1])
        lower    = pads[0]
        x_bias   = kit.snap(max(device_end + RESISTOR_GAP, tab[2] + PLATE_GAP) - outline[0])
        y_bias   = kit.snap((bar0 + bar1) / 2 - (lower[1] + lower[3]) / 2)
        canvas.place(bias, x_bias, y_bias)
        canvas.rect("Metal1", left, bar0, x_bias + lower[2], bar1)

        # upper pad to the VBIAS bus above the tab
        upper = [x_bias + pads[-1][0], y_bias + pads[-1][1], x_bias + pads[-1][2], y_bias + pads[-1][3]]
        bus0  = max(upper[1], tab[3] + BIAS_GAP)
        bus1  = bus0 + BIAS_BUS
        canvas.rect("Metal1", upper[0], upper[1], upper[2], max(upper[3], bus1))
        canvas.rect("Metal1", 0, bus0, upper[2], bus1)

        return {"tab": tab, "bias": (bus0, bus1), "gate": (left, bar0, x_bias + lower[2], bar1)}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _on_grid(instance, name, grid):
    value = getattr(instance, name)
    if abs(value / grid - round(value / grid)) > 1e-6:
        raise RangeError(f"MosVaractor.{name} = {value} um is off the {grid:g} um grid")


def _um(value):
    return f"{round(value, 4):g}u"
