# ==============================================================================
# bank.py : two-bit switched MIM bank with rppd plate bias
# ==============================================================================
# Rules are cited to the SG13G2 Layout Rules by section and name. Where the
# rules leave a bound open, the kit's SG13_dev PCell limit or the project's
# own check sets it, as the field's comment says.
#
# Each bit is drawn in a cell of its own, growing upward from y = 0 with the
# differential axis at x = 0. The top cell places bit 1 as drawn and bit 0
# mirrored about y = 0. Inside a bit, the N side is the P side mirrored.
#
# Lengths of the rppd are the straight length of all their stripes. The kit's
# PCell and model take l a stripe, so the view writes length / (bends + 1).
#
# The kit's deck does not check 7.2.2 LU.b, and the outer ring can lie far
# from the switches once the rows grow, so a substrate tie runs beside each
# switch and each pull-down.

import dataclasses
import math

import klayout.db as db

from rakcell import kit
from rakcell.draw.canvas import Canvas
from rakcell.primitives.ring import GuardRing
from rakcell.units import RangeError, check, count, quantity

BITS = (0, 1)

# ------------------------------------------------------------------------------
# Supply and divider limit
# ------------------------------------------------------------------------------

# RSRPPD minimum, SG13G2 Process Specification Rev. 1.2, section 2.8 (Rppd)
RPPD_SHEET_MIN      = 235.0      # ohm per square
VDD_MAX             = 1.26       # V, the specification's top supply
DIVIDER_CURRENT_MAX = 20.0       # uA from VDD at any code

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------

LENGTH_GRID   = 0.01     # PCell fingers off 10 nm lose their contacts
AXIS_SPLIT    = 0.15     # each Metal2 plate bus short of the axis, 0.30 apart (5.17 Mn.e)
STRIP_WIDTH   = 0.21     # Metal1 strip widened to hold Via1 (5.19 V1.c)
BAR_START     = kit.POLY_ENDCAP      # gate bar abuts the PCell's poly ends
BAR_WIDTH     = 0.30     # contact plus 5.14 Cnt.d each side
BAR_METAL     = 0.20     # Metal1 over the bar's contacts
CONNECTOR_GAP = 0.30     # gate connector above the diffusion
CONNECTOR     = 0.26     # gate connector height
GATE_WIRE     = 0.30     # Metal1 B wire and B bus
HEAD_START    = 0.25     # pull-down gate pad below the diffusion
HEAD_SIZE     = 0.30     # contact plus 5.14 Cnt.d each side
HEAD_METAL    = kit.CONT_SIZE / 2 + kit.METAL1_ENDCAP_CONT
STUB          = 0.30     # Metal1 drop from a resistor head
PAD           = 0.40     # Metal2 and Metal3 pad of a drop; 5.17 Mn.d needs 0.38 a side
BUS           = 0.40     # Metal3 L bus and VDD wire
BUS_CLEAR     = 0.50     # between the slot, the B bus, the VDD wire, the L bus and the heads
RPPD_SPACE    = kit.POLY_SPACE       # rppd ps, the PCell's least; an even b with ps >= 0.4 is drawn broken
RPPD_OUTLINE  = 0.20     # the rppd PCell's SalBlock beyond its body, 5.13 Sal.c
RESISTOR_GAP  = 0.60     # outline to outline, 5.13 Sal.b needs 0.42
AXIS_RESISTOR = 0.50     # plate rppd body from the axis, outlines 0.60 apart
DEVICE_GAP    = 0.80     # rppd outline to pull-down diffusion, 5.13 Sal.d needs 0.20
LINK_GAP      = 0.60     # VDD link beyond the bottom plates
TIE_WIDTH     = round(kit.CONT_SIZE + 2 * kit.CONT_ACTIV_ENCLOSE, 3)   # substrate tie, 5.14 Cnt.c
TIE_GAP       = 0.40     # gate bar to the switch's tie; its pSD stays clear of the bar
TIE_SPACE     = 0.30     # pull-down diffusion to its tie, 5.10 pSD.d needs 0.18 to the pSD
TIE_LENGTH    = round(kit.PSD_AREA / (TIE_WIDTH + 2 * kit.PSD_ENCLOSE_PACTIV)
                      - 2 * kit.PSD_ENCLOSE_PACTIV + 0.005, 2)             # 5.10 pSD.k

# The two plate stacks' TopMetal1 (grown to 5.22 TM1.a) keep 5.22 TM1.b across
# the axis, and their Metal5 keeps 5.17 Mn.f from the wide bottom plates.
STACK_WIDTH   = round(kit.TOPVIA1_SIZE + 2 * kit.TOPVIA1_METAL5_ENCLOSE, 3)
STACK_X       = round((kit.TOPMETAL1_SPACE + kit.TOPMETAL1_WIDTH) / 2, 3)
STACK_GROW    = round((kit.TOPMETAL1_WIDTH - STACK_WIDTH) / 2, 3)
CHANNEL_HALF  = round(STACK_X + STACK_WIDTH / 2 + kit.METAL_LONG_SPACE + kit.MIM_METAL5_ENCLOSE, 3)
SPINE_REACH   = kit.TOPMETAL1_WIDTH  # TopMetal1 lead into the top plate
UNIT_GAP      = kit.MIM_SPACE        # units of one bit, their top plates bridged
SLOT_GAP      = kit.TOPMETAL1_SPACE  # between the two bits' TopMetal1

# Bounds the rules set through the drawing
UNIT_MIN          = round(2 * kit.MIM_TOPVIA1_ENCLOSE + 2 * kit.TOPVIA1_SIZE + kit.CMIM_VIA_SPACE, 3)
SWITCH_FINGER_MIN = round(2 * (AXIS_SPLIT + kit.VIA_SIZE + 2 * kit.VIA_ENDCAP), 3)
PULLDOWN_MIN      = round(math.ceil(kit.METAL1_AREA / STRIP_WIDTH / LENGTH_GRID) * LENGTH_GRID, 2)
RING_WIDTH_MIN    = round(kit.CONT_SIZE + 2 * kit.CONT_ACTIV_ENCLOSE, 3)
CLEARANCE_MIN     = round(kit.EXTBLOCK_TO_PSD + kit.PSD_ENCLOSE_PACTIV, 3)
UNIT_MAX          = round(math.sqrt(kit.MIM_AREA_MAX), 3)

# Divider bounds that the 20 uA limit sets at the other end of the range: the
# least top leg, on the 0.02 um step of an even stripe count, for the narrowest
# rppd, and the widest rppd for the longest top leg.
DIVIDER_LENGTH_MAX = 1000.0
DIVIDER_LENGTH_MIN = round(math.ceil(2 * VDD_MAX * kit.RPPD_WIDTH / (RPPD_SHEET_MIN * DIVIDER_CURRENT_MAX * 1e-6)
                                     / (2 * LENGTH_GRID) - 1e-9) * 2 * LENGTH_GRID, 2)
DIVIDER_WIDTH_MAX  = round(math.floor(DIVIDER_LENGTH_MAX * RPPD_SHEET_MIN * DIVIDER_CURRENT_MAX * 1e-6
                                      / (2 * VDD_MAX) / LENGTH_GRID + 1e-9) * LENGTH_GRID, 2)


@dataclasses.dataclass(frozen=True)
class SwitchedCapBank:
    # a side: two cuts (6.11 MIM.d, 5.21 TV1.a) keep the top plate over 5.22
    # TM1.a; the side of the largest square MIM (6.11 MIM.g)
    unit_width:          float = quantity("um", UNIT_MIN, UNIT_MAX, 10.5)
    unit_length:         float = quantity("um", UNIT_MIN, UNIT_MAX, 10.5)
    # a Via1 each side of the axis on every strip (5.19 V1.a, V1.c1); kit nmos maxW
    switch_finger_width: float = quantity("um", SWITCH_FINGER_MIN, kit.NMOS_FINGER_WIDTH_MAX, 3.0)
    # LSB fingers; the MSB's twice as many stay within the kit nmos maxNG
    switch_fingers:      int   = count(1, kit.NMOS_FINGERS_MAX // 2, 10)
    # 5.8 Gat.a1; a bank switch is kept near the minimum for its on-resistance
    switch_length:       float = quantity("um", kit.GATE_LENGTH_MIN, 1.0, 0.13)
    # 6.3 Rppd.a; above 2 um the rows outgrow the MIM columns
    plate_width:         float = quantity("um", kit.RPPD_WIDTH, 2.0, 0.5)
    # straight length of all stripes; 10 um is about 4.7 kohm, ten times a
    # default unit's reactance at 2.4 GHz; the kit rppd PCell takes 1 mm
    plate_length:        float = quantity("um", 10.0, 1000.0, 96.0)
    # odd, so both ends come out on the bus side; kit rppd maxB
    plate_bends:         int   = count(1, 99, 3)
    # 6.3 Rppd.a; the 20 uA limit at the longest top leg
    divider_width:       float = quantity("um", kit.RPPD_WIDTH, DIVIDER_WIDTH_MAX, 0.5)
    # top leg, the bottom leg twice as long with twice the stripes; the 20 uA
    # limit at the narrowest rppd; the kit rppd PCell takes 1 mm
    divider_length:      float = quantity("um", DIVIDER_LENGTH_MIN, DIVIDER_LENGTH_MAX, 288.0)
    # top leg, odd; the bottom leg's 2 b + 1 stay within the kit rppd maxB
    divider_bends:       int   = count(1, 49, 11)
    # 5.16 M1.d on the drain strip; kit nmos maxW
    pulldown_width:      float = quantity("um", PULLDOWN_MIN, kit.NMOS_FINGER_WIDTH_MAX, 1.0)
    pulldown_length:     float = quantity("um", kit.GATE_LENGTH_MIN, 1.0, 0.13)
    # contact plus 5.14 Cnt.c each side
    ring_width:          float = quantity("um", RING_WIDTH_MIN, 5.0, 0.6)
    # rppd EXTBlock to the ring's pSD (5.12 EXTB.c) past the ring's diffusion
    ring_clearance:      float = quantity("um", CLEARANCE_MIN, 5.0, 1.0)

    def __post_init__(self):
        check(self)
        for field in dataclasses.fields(self):
            if field.metadata.get("unit") == "um":
                _on_grid(self, field.name, getattr(self, field.name))

        # rppd stripes: both ends on one side, on grid, at least the kit's minL
        for name, length, bends in (("plate", self.plate_length, self.plate_bends),
                                    ("divider", self.divider_length, self.divider_bends)):
            if bends % 2 == 0:
                raise RangeError(f"SwitchedCapBank.{name}_bends = {bends} is even; the drawing needs an odd "
                                 "count so that both ends of the rppd face the buses")
            stripe = length / (bends + 1)
            if abs(stripe / LENGTH_GRID - round(stripe / LENGTH_GRID)) > 1e-6:
                raise RangeError(f"SwitchedCapBank.{name}_length = {length} um over {bends + 1} stripes gives "
                                 f"{stripe:.4f} um a stripe, off the {LENGTH_GRID} um grid")
            if stripe < kit.RPPD_LENGTH - 1e-9:
                raise RangeError(f"SwitchedCapBank.{name}_length = {length} um over {bends + 1} stripes gives "
                                 f"{stripe:.4f} um a stripe, under the rppd's {kit.RPPD_LENGTH} um (6.3 Rppd.e)")

        # divider current from VDD at the worst code
        worst = max(range(4), key=self.divider_current)
        current = self.divider_current(worst)
        if current > DIVIDER_CURRENT_MAX + 1e-9:
            raise RangeError(f"SwitchedCapBank divider draws {current:.3f} uA at code {worst:02b} from VDD {VDD_MAX} V "
                             f"(RSRPPD {RPPD_SHEET_MIN:g} ohm/sq, divider_length = {self.divider_length} um, "
                             f"divider_width = {self.divider_width} um), above {DIVIDER_CURRENT_MAX:g} uA")

    # --------------------------------------------------------------------------
    # Views
    # --------------------------------------------------------------------------

    @property
    def ports(self):
        return [("OUTP", "INOUT", "SIGNAL"), ("OUTN", "INOUT", "SIGNAL"),
                ("B0", "INPUT", "SIGNAL"), ("B1", "INPUT", "SIGNAL"),
                ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]

    def units(self, k):
        return 2 ** k

    def fingers(self, k):
        return self.switch_fingers * 2 ** k

    def resistors(self):
        """Width, stripe length and bends of each rppd of a bit, by role."""
        plate   = _stripe(self.plate_length, self.plate_bends)
        divider = _stripe(self.divider_length, self.divider_bends)
        return {
            "plate": (self.plate_width, plate, self.plate_bends),
            "upper": (self.divider_width, divider, self.divider_bends),
            "lower": (self.divider_width, divider, self.divider_bends),
        }

    def spice(self, name):
        w, l   = _um(self.unit_width), _um(self.unit_length)
        parts  = self.resistors()
        lines  = [f".subckt {name} OUTP OUTN B0 B1 VDD VSS"]

        def rppd(instance, a, b, role):
            width, stripe, bends = parts[role]
            lines.append(f"{instance:<5} {a} {b} VSS rppd w={_um(width)} l={_um(stripe)} b={bends}")

        for k in BITS:
            p, n, level = f"P{k}P", f"P{k}N", f"L{k}"
            for side, plate, tank in (("P", p, "OUTP"), ("N", n, "OUTN")):
                for unit in range(1, self.units(k) + 1):
                    lines.append(f"{f'XC{k}{side}{unit}':<5} {plate} {tank} cap_cmim w={w} l={l}")
            ng = self.fingers(k)
            lines.append(f"{f'XS{k}':<5} {p} B{k} {n} VSS sg13_lv_nmos "
                         f"w={_um(self.switch_finger_width * ng)} l={_um(self.switch_length)} ng={ng}")
            rppd(f"XRP{k}", p, level, "plate")
            rppd(f"XRN{k}", n, level, "plate")
            rppd(f"XRT{k}", "VDD", level, "upper")
            rppd(f"XRB{k}", level, "VSS", "lower")
            lines.append(f"{f'XPD{k}':<5} {level} B{k} VSS VSS sg13_lv_nmos "
                         f"w={_um(self.pulldown_width)} l={_um(self.pulldown_length)} ng=1")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"

    # --------------------------------------------------------------------------
    # Divider
    # --------------------------------------------------------------------------

    def divider_resistance(self):
        """Least top-leg resistance in ohm, RSRPPD minimum times the straight squares.

        The bends' squares are left out, which lowers the figure and so errs
        toward more current.
        """
        return RPPD_SHEET_MIN * self.divider_length / self.divider_width

    def divider_current(self, code):
        """Current from VDD_MAX into both dividers at CODE (bit k on if set), uA.

        An on bit's pull-down holds its level at VSS, so only the top leg
        conducts; an off bit's divider carries VDD over two top legs.
        """
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 3:
            raise RangeError(f"code = {code!r} is not one of 0, 1, 2, 3")
        top = self.divider_resistance()
        total = 0.0
        for k in BITS:
            on = bool(code >> k & 1)
            total += VDD_MAX / (top if on else 2 * top)
        return total * 1e6

    # --------------------------------------------------------------------------
    # Floorplan, um
    # --------------------------------------------------------------------------

    def switch_height(self, k):
        """Diffusion length of bit K's switch across its fingers."""
        pitch = kit.CONT_SIZE + 2 * kit.CONT_ACTIV_TO_POLY + self.switch_length
        return self.fingers(k) * pitch + kit.CONT_SIZE + 2 * kit.CONT_ACTIV_ENCLOSE

    def columns(self):
        """x of every column of the floorplan; the same in both bits."""
        parts = self.resistors()
        g = CHANNEL_HALF

        def body(role):
            width, _, bends = parts[role]
            return (bends + 1) * width + bends * RPPD_SPACE

        plate_x = -(AXIS_RESISTOR + body("plate"))
        upper_x = plate_x - 2 * RPPD_OUTLINE - RESISTOR_GAP - body("upper")
        lower_x = AXIS_RESISTOR + body("plate") + 2 * RPPD_OUTLINE + RESISTOR_GAP
        pulldown_active = (2 * kit.CONT_SIZE + 2 * kit.CONT_ACTIV_TO_POLY + self.pulldown_length
                           + 2 * kit.CONT_ACTIV_ENCLOSE)
        pulldown_x = upper_x - RPPD_OUTLINE - DEVICE_GAP - pulldown_active
        pulldown_tie = pulldown_x - TIE_SPACE - TIE_WIDTH
        switch_tie = self.switch_finger_width / 2 + BAR_START + BAR_WIDTH + TIE_GAP
        plate_left = -(g + self.unit_width + kit.MIM_METAL5_ENCLOSE)
        link = plate_left - LINK_GAP - BUS / 2
        reach = switch_tie + TIE_WIDTH + kit.PSD_ENCLOSE_PACTIV
        left = min(plate_left, link - BUS / 2, pulldown_tie - kit.PSD_ENCLOSE_PACTIV, -reach)
        right = max(-plate_left, lower_x + body("lower") + RPPD_OUTLINE, reach)
        return {
            "mim":      g,
            "plates":   (kit.snap(plate_left), kit.snap(-g + kit.MIM_METAL5_ENCLOSE)),
            "plate":    kit.snap(plate_x),
            "upper":    kit.snap(upper_x),
            "lower":    kit.snap(lower_x),
            "pulldown": kit.snap(pulldown_x),
            "ties":     (kit.snap(pulldown_tie), kit.snap(switch_tie)),
            "link":     kit.snap(link),
            "left":     kit.snap(left),
            "right":    kit.snap(right),
        }

    def slot(self, k):
        """Bit K's slot of MIMs and switch, in the bit's frame."""
        n       = self.units(k)
        units   = n * self.unit_length + (n - 1) * UNIT_GAP
        plates  = units + 2 * kit.MIM_METAL5_ENCLOSE
        active  = self.switch_height(k)
        spine   = max(active, kit.TOPMETAL1_WIDTH)
        height  = max(plates, spine)
        centre  = SLOT_GAP / 2 + height / 2
        return {"units": kit.snap(units), "plates": kit.snap(plates), "active": kit.snap(active),
                "spine": kit.snap(spine), "height": kit.snap(height), "centre": kit.snap(centre),
                "first": kit.snap(SLOT_GAP / 2 + kit.MIM_METAL5_ENCLOSE)}

    def ring(self, left, right, bottom, top):
        c = self.ring_clearance
        return GuardRing(kind="substrate", inner_width=round(right - left + 2 * c, 4),
                         inner_height=round(top - bottom + 2 * c, 4), width=self.ring_width, net="VSS")

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout, cell):
        canvas  = Canvas(layout, cell)
        columns = self.columns()
        parts   = self._variants(canvas)

        # bits in cells of their own, bit 0 mirrored about y = 0
        bits = {}
        for k in BITS:
            half = layout.create_cell(f"{cell.name}_bit{k}")
            bits[k] = self._draw_bit(Canvas(layout, half), k, parts, columns)
            code = db.Trans.R0 if k == 1 else db.Trans.M0
            cell.insert(db.CellInstArray(half.cell_index(), db.Trans(code, 0, 0)))
            box = half.dbbox()
            if box.left < columns["left"] - 1e-6 or box.right > columns["right"] + 1e-6:
                raise RuntimeError(f"bit {k} spans x {box.left:.3f} to {box.right:.3f} um, outside the planned "
                                   f"{columns['left']:.3f} to {columns['right']:.3f} um")
            bits[k]["top"] = box.top

        # bottom plates and tank pins
        x0, x1 = columns["plates"]
        low  = -(SLOT_GAP / 2 + self.slot(0)["plates"])
        high = SLOT_GAP / 2 + self.slot(1)["plates"]
        for sign, net in ((1, "OUTP"), (-1, "OUTN")):
            canvas.rect("Metal5", sign * x0, low, sign * x1, high)
            canvas.pin("Metal5", net, sign * x0, low, sign * x1, high)

        # VDD link between the bits' upper legs
        link = columns["link"]
        y_v0, y_v1 = -bits[0]["vdd"], bits[1]["vdd"]
        canvas.rect("Metal3", link - BUS / 2, y_v0 - BUS / 2, link + BUS / 2, y_v1 + BUS / 2)
        canvas.pin("Metal3", "VDD", link - BUS / 2, y_v0 - BUS / 2, link + BUS / 2, y_v1 + BUS / 2)

        # bit pins on the B buses
        for k in BITS:
            sign = 1 if k == 1 else -1
            x_a, y_a, x_b, y_b = bits[k]["b_bus"]
            canvas.pin("Metal1", f"B{k}", x_a, sign * y_a, x_b, sign * y_b)

        # guard ring, with the pull-downs' sources and the lower legs' ends on it
        left, right = columns["left"], columns["right"]
        bottom, top = -bits[0]["top"], bits[1]["top"]
        ring = self.ring(left, right, bottom, top)
        c = self.ring_clearance
        ring.draw_at(canvas, left - c, bottom - c, label=True)
        for k in BITS:
            sign = 1 if k == 1 else -1
            x_s, y_a, y_b = bits[k]["source"]
            canvas.rect("Metal1", left - c, sign * y_a, x_s, sign * y_b)
            x_h, y_a, y_b = bits[k]["ground"]
            canvas.rect("Metal1", x_h, sign * y_a, right + c, sign * y_b)

    def _variants(self, canvas):
        parts = {"unit": canvas.variant("cmim", {"w": _um(self.unit_width), "l": _um(self.unit_length)})}
        for k in BITS:
            ng = self.fingers(k)
            parts[f"switch{k}"] = canvas.variant("nmos", {"w": _um(self.switch_finger_width * ng),
                                                          "l": _um(self.switch_length), "ng": ng})
        for role, (width, stripe, bends) in self.resistors().items():
            parts[role] = canvas.variant("rppd", {"w": _um(width), "l": _um(stripe), "b": bends,
                                                  "ps": _um(RPPD_SPACE)})
        parts["pulldown"] = canvas.variant("nmos", {"w": _um(self.pulldown_width),
                                                    "l": _um(self.pulldown_length), "ng": 1})
        return parts

    def _draw_bit(self, canvas, k, parts, columns):
        """One bit in its own frame; returns the places the top cell wires to."""
        slot   = self.slot(k)
        g      = columns["mim"]
        uw, ul = self.unit_width, self.unit_length
        centre = slot["centre"]

        # MIM units next to the other bit, so that no bare Metal5 grows past 7.3 Slt.c
        first = slot["first"]
        top_plate = _boxes(parts["unit"], "TopMetal1")[0]
        for i in range(self.units(k)):
            y = first + i * (ul + UNIT_GAP)
            canvas.place(parts["unit"], -g - uw, y)
            canvas.place(parts["unit"], g + uw, y, mirror=True)
            if i:
                for sign in (1, -1):
                    _mirrored(canvas, sign, "TopMetal1", -g - uw + top_plate.left,
                              y - UNIT_GAP - ul + top_plate.top, -g - uw + top_plate.right, y + top_plate.bottom)

        # TopMetal1 lead from the plates to a stack down to Metal2
        spine = (centre - slot["spine"] / 2, centre + slot["spine"] / 2)
        for sign in (1, -1):
            _mirrored(canvas, sign, "TopMetal1", -g - SPINE_REACH, spine[0],
                      -STACK_X + kit.TOPMETAL1_WIDTH / 2, spine[1])
            x_a = sign * (-STACK_X - STACK_WIDTH / 2)
            x_b = sign * (-STACK_X + STACK_WIDTH / 2)
            canvas.via_stack("Metal2", "TopMetal1", min(x_a, x_b), spine[0] + STACK_GROW,
                             max(x_a, x_b), spine[1] - STACK_GROW)

        # switch across the axis, fingers along x
        wf     = self.switch_finger_width
        active = (centre - slot["active"] / 2, centre + slot["active"] / 2)
        switch = parts[f"switch{k}"]
        turn   = db.DCplxTrans(1, 90, False, wf / 2, active[0])
        canvas.place_turned(switch, wf / 2, active[0], 1)
        box = switch.dbbox(_layer(switch, "Activ")).transformed(turn)
        if abs(box.bottom - active[0]) > 1e-6 or abs(box.top - active[1]) > 1e-6 or abs(box.left + wf / 2) > 1e-6:
            raise RuntimeError(f"bit {k} switch diffusion is {box}, the plan put it at x {-wf / 2:.3f} to "
                               f"{wf / 2:.3f} and y {active[0]:.3f} to {active[1]:.3f}")
        self._switch(canvas, switch, turn, active)
        tie = columns["ties"][1]
        for sign in (1, -1):
            _tie(canvas, sign * tie, active[0], sign * (tie + TIE_WIDTH), active[1])

        # plate buses down to the strips
        bus_x = min(-wf / 2, -STACK_X - STACK_WIDTH / 2)
        bus_y = (min(active[0], spine[0] + STACK_GROW), max(active[1], spine[1] - STACK_GROW))
        for sign in (1, -1):
            _mirrored(canvas, sign, "Metal2", bus_x, bus_y[0], -AXIS_SPLIT, bus_y[1])

        # buses between the slot and the row
        connector = active[1] + CONNECTOR_GAP + CONNECTOR
        b_bus = max(SLOT_GAP / 2 + slot["height"], connector) + BUS_CLEAR
        y_v   = b_bus + GATE_WIRE + BUS_CLEAR + PAD / 2
        y_l   = y_v + PAD / 2 + BUS_CLEAR + BUS / 2
        heads = {role: _heads(parts[role]) for role in ("plate", "upper", "lower")}
        lowest = min(box.bottom for pair in heads.values() for box in pair)
        y_row = y_l + BUS / 2 + BUS_CLEAR + max(-lowest, HEAD_START + HEAD_SIZE)
        canvas.rect("Metal1", -GATE_WIRE / 2, active[1] + CONNECTOR_GAP, GATE_WIRE / 2, b_bus + GATE_WIRE)

        # plate resistors, P side left; the inner ends go to the plate buses
        x = columns["plate"]
        canvas.place(parts["plate"], x, y_row)
        canvas.place(parts["plate"], -x, y_row, mirror=True)
        outer, inner = [_shift(box, x, y_row) for box in heads["plate"]]
        levels = [outer.center().x, -outer.center().x]
        for sign in (1, -1):
            hx, hy = sign * inner.center().x, inner.center().y
            _cut(canvas, "Via1", hx, hy)
            canvas.rect("Metal2", hx - STUB / 2, bus_y[0],
                        hx + STUB / 2, hy + kit.VIA_SIZE / 2 + kit.VIA_ENDCAP)
            self._drop(canvas, sign * outer.center().x, outer.bottom, y_l)

        # divider legs
        x = columns["upper"]
        canvas.place(parts["upper"], x, y_row)
        supply, level = [_shift(box, x, y_row) for box in heads["upper"]]
        self._drop(canvas, supply.center().x, supply.bottom, y_v)
        self._drop(canvas, level.center().x, level.bottom, y_l)
        levels.append(level.center().x)
        link = columns["link"]
        canvas.rect("Metal3", link - BUS / 2, y_v - BUS / 2, supply.center().x + PAD / 2, y_v + BUS / 2)

        x = columns["lower"]
        canvas.place(parts["lower"], x, y_row)
        level, ground = [_shift(box, x, y_row) for box in heads["lower"]]
        self._drop(canvas, level.center().x, level.bottom, y_l)
        levels.append(level.center().x)

        # pull-down, source to the ring, drain to the L bus, gate to the B bus
        x  = columns["pulldown"]
        pd = parts["pulldown"]
        canvas.place(pd, x, y_row)
        tie = columns["ties"][0]
        _tie(canvas, tie, y_row, tie + TIE_WIDTH, y_row + self.pulldown_width)
        source, drain = sorted((_shift(box, x, y_row) for box in _boxes(pd, "Metal1")), key=lambda b: b.left)
        gate = _shift(_boxes(pd, "GatPoly")[0], x, y_row)
        wp   = self.pulldown_width
        dx   = drain.center().x
        canvas.rect("Metal1", dx - STRIP_WIDTH / 2, y_row, dx + STRIP_WIDTH / 2, y_row + wp)
        canvas.cut_column("Via1", kit.VIA_SIZE, kit.VIA_SPACE, dx,
                          y_row + kit.VIA_ENDCAP, y_row + wp - kit.VIA_ENDCAP)
        canvas.rect("Metal2", dx - PAD / 2, y_l - PAD / 2, dx + PAD / 2, y_row + wp)
        _cut(canvas, "Via2", dx, y_l)
        levels.append(dx)
        gx = gate.center().x
        self._head(canvas, gx, y_row)
        canvas.rect("Metal1", gx - HEAD_METAL, b_bus, gx + HEAD_METAL, y_row - HEAD_START - HEAD_SIZE / 2)
        b_span = (gx - HEAD_METAL, b_bus, GATE_WIRE / 2, b_bus + GATE_WIRE)
        canvas.rect("Metal1", *b_span)

        # L bus
        canvas.rect("Metal3", min(levels) - PAD / 2, y_l - BUS / 2, max(levels) + PAD / 2, y_l + BUS / 2)

        return {"vdd": y_v, "b_bus": b_span, "source": (source.right, y_row, y_row + wp),
                "ground": (ground.left, ground.bottom, ground.top)}

    def _switch(self, canvas, switch, turn, active):
        """Strips to the plate buses, gates to bars at both ends and the connector."""
        wf = self.switch_finger_width
        strips = sorted((box.transformed(turn) for box in _boxes(switch, "Metal1")), key=lambda b: b.bottom)
        for j, strip in enumerate(strips):
            y = strip.center().y
            canvas.rect("Metal1", -wf / 2, y - STRIP_WIDTH / 2, wf / 2, y + STRIP_WIDTH / 2)
            if j % 2 == 0:
                x0, x1 = -wf / 2 + kit.VIA_ENDCAP, -AXIS_SPLIT - kit.VIA_ENDCAP
            else:
                x0, x1 = AXIS_SPLIT + kit.VIA_ENDCAP, wf / 2 - kit.VIA_ENDCAP
            canvas.cut_row("Via1", kit.VIA_SIZE, kit.VIA_SPACE, y, x0, x1)

        gates = [box.transformed(turn) for box in _boxes(switch, "GatPoly")]
        y0 = min(box.bottom for box in gates)
        y1 = max(box.top for box in gates)
        if y1 - y0 < BAR_WIDTH:
            middle = (y0 + y1) / 2
            y0, y1 = middle - BAR_WIDTH / 2, middle + BAR_WIDTH / 2
        connector = (active[1] + CONNECTOR_GAP, active[1] + CONNECTOR_GAP + CONNECTOR)
        xc = wf / 2 + BAR_START + BAR_WIDTH / 2
        for sign in (1, -1):
            _mirrored(canvas, sign, "GatPoly", wf / 2 + BAR_START, y0, wf / 2 + BAR_START + BAR_WIDTH, y1)
            canvas.cut_column("Cont", kit.CONT_SIZE, kit.CONT_SPACE, sign * xc,
                              y0 + kit.CONT_POLY_ENCLOSE, y1 - kit.CONT_POLY_ENCLOSE)
            _mirrored(canvas, sign, "Metal1", xc - BAR_METAL / 2, y0, xc + BAR_METAL / 2, connector[1])
        canvas.rect("Metal1", -xc - BAR_METAL / 2, connector[0], xc + BAR_METAL / 2, connector[1])

    def _drop(self, canvas, x, head_bottom, y):
        """Metal1 from a resistor head down to Y, then Via1 and Via2 up to Metal3."""
        canvas.rect("Metal1", x - STUB / 2, y - PAD / 2, x + STUB / 2, head_bottom + kit.METAL1_ENDCAP_CONT)
        canvas.rect("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        canvas.rect("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        _cut(canvas, "Via1", x, y)
        _cut(canvas, "Via2", x, y)

    def _head(self, canvas, x, y_row):
        """Poly run-out, pad and contact of the pull-down's gate, below the diffusion."""
        L   = self.pulldown_length
        pad = max(HEAD_SIZE, L)
        p0  = y_row - HEAD_START - HEAD_SIZE
        canvas.rect("GatPoly", x - L / 2, p0, x + L / 2, y_row)
        canvas.rect("GatPoly", x - pad / 2, p0, x + pad / 2, p0 + HEAD_SIZE)
        h  = kit.CONT_SIZE / 2
        cy = p0 + HEAD_SIZE / 2
        canvas.rect("Cont", x - h, cy - h, x + h, cy + h)
        canvas.rect("Metal1", x - HEAD_METAL, cy - h, x + HEAD_METAL, cy + h)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _on_grid(instance, name, value):
    if abs(value / LENGTH_GRID - round(value / LENGTH_GRID)) > 1e-6:
        raise RangeError(f"{type(instance).__name__}.{name} = {value} um is off the {LENGTH_GRID} um grid")


def _stripe(length, bends):
    return round(length / (bends + 1), 6)


def _layer(variant, name, purpose=kit.DRAWING):
    return variant.layout().layer(*kit.layer(name, purpose))


def _boxes(variant, name, purpose=kit.DRAWING):
    """Merged shapes of layer NAME in VARIANT as boxes in um, its own frame."""
    layout = variant.layout()
    region = db.Region(variant.begin_shapes_rec(_layer(variant, name, purpose))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def _heads(variant):
    """The rppd's two Metal1 pin boxes: first stripe's, then last stripe's."""
    boxes = sorted(_boxes(variant, "Metal1", kit.PIN), key=lambda box: box.left)
    if len(boxes) != 2:
        raise RuntimeError(f"the kit's rppd PCell {variant.name} has {len(boxes)} Metal1 pins, not 2")
    return boxes


def _shift(box, x, y):
    return box.moved(db.DVector(x, y))


def _mirrored(canvas, sign, name, x0, y0, x1, y1):
    """A box drawn as given for SIGN 1, mirrored about the axis for SIGN -1."""
    canvas.rect(name, sign * x0, y0, sign * x1, y1)


def _tie(canvas, x0, y0, x1, y1):
    """Substrate tie: diffusion, pSD, a column of contacts and Metal1; grown up to TIE_LENGTH."""
    m  = kit.PSD_ENCLOSE_PACTIV
    y1 = max(y1, y0 + TIE_LENGTH)
    canvas.rect("Activ", x0, y0, x1, y1)
    canvas.rect("pSD", min(x0, x1) - m, y0 - m, max(x0, x1) + m, y1 + m)
    canvas.rect("Metal1", x0, y0, x1, y1)
    canvas.cut_column("Cont", kit.CONT_SIZE, kit.CONT_SPACE, (x0 + x1) / 2,
                      y0 + kit.CONT_ACTIV_ENCLOSE, y1 - kit.CONT_ACTIV_ENCLOSE)


def _cut(canvas, name, x, y):
    h = kit.VIA_SIZE / 2
    canvas.rect(name, x - h, y - h, x + h, y + h)


def _um(value):
    return f"{round(value, 4):g}u"
