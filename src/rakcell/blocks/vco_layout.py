# ==============================================================================
# vco_layout.py : the VCO's floorplan, placement and wiring
# ==============================================================================
# The spiral's centre is the origin and x = 0 the differential axis, OUTP on
# the left. Metal3 carries horizontal and Metal4 vertical wires. Only the
# spiral's leads are on TopMetal2; the outputs continue on TopMetal1, so the
# lead check sees each lead end at its tank bar.

import dataclasses
import pathlib
import tomllib

import klayout.db as db

from rakcell import cells, kit
from rakcell.draw.canvas import Canvas
from rakcell.draw.wiring import Wiring, pins, free
from rakcell.primitives.pair import CrossCoupledPair
from rakcell.primitives.ring import GuardRing

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------

BAR_GAP      = 4.0       # spiral cell to the tank bars
BAR_HEIGHT   = 8.0       # TopMetal1 tank bars under the leads
BUS_X        = 75.0      # side bus centre line
BUS_WIDTH    = 8.0       # TopMetal1 side buses
RING_X       = 100.0     # core ring inner edge, each side
RING_TOP     = 3.0       # spiral cell to the core ring's outer edge
ROW_GAP      = 8.0       # between rows of the core
FIXED_GAP    = 2.0       # tank bar to the fixed MIMs' plates, over 5.22 TM1.b
HOLD_GAP     = 2.0       # hold switch ring to the varactor
MIM_GAP      = 6.0       # PMOS pair ring to its coupling MIMs
GATE_TURN    = 4.0       # PMOS pair ring to its gates' Metal4 drops
TRUNK_X      = 108.0     # first vertical trunk outside the core ring
TRUNK_PITCH  = 3.0
TRUNK_WIDTH  = 1.0
BIAS_GAP     = 6.0       # core ring to the bias cell
BIAS_RING    = 2.0       # bias cell to its own ring's inner edge
EDGE_GAP     = 6.0       # bias ring to the block's bottom edge
RAIL_PITCH   = 1.6       # Metal3 rails under the varactor
RAIL_WIDTH   = 0.6
STRAP        = 10.0      # Metal5 straps from the bank's plates
TAIL_WIDTH   = 6.0       # TopMetal1 tail feed
CUT_EDGE     = 0.06      # 5.19 V1.c1 plus a grid step, since cut rows snap to 5 nm

# trunks outside the ring, inner first on each side
LEFT_TRUNKS  = ("VDD", "VTUNE", "B0", "B1")
RIGHT_TRUNKS = ("VBIAS", "RELEASE", "VGATE")
PORT_TRUNKS  = ("VDD", "VTUNE", "B0", "B1", "VBIAS", "VGATE")
OUTSIDE_RING = ("spiral", "bias")


class FloorplanError(ValueError):
    """Parts of the floorplan that would overlap, or a part that does not fit."""


@dataclasses.dataclass
class Part:
    name:  str
    cell:  object
    x:     float = 0.0
    y:     float = 0.0
    mirror: bool = False

    def box(self, layout):
        """Placed bounding box in um."""
        b = self.cell.dbbox()
        if self.mirror:
            return (self.x - b.right, self.y + b.bottom, self.x - b.left, self.y + b.top)
        return (self.x + b.left, self.y + b.bottom, self.x + b.right, self.y + b.top)

    def pins(self, layout):
        found = {}
        for net, items in pins(layout, self.cell).items():
            for layer, (x0, y0, x1, y1) in items:
                if self.mirror:
                    x0, x1 = -x1, -x0
                found.setdefault(net, []).append((layer, (self.x + x0, self.y + y0, self.x + x1, self.y + y1)))
        return found


def overlaps(boxes, keep=1.0):
    """Pairs of named boxes that come closer than KEEP."""
    found = []
    items = sorted(boxes.items())
    for i, (a, box_a) in enumerate(items):
        for b, box_b in items[i + 1:]:
            if (box_a[0] < box_b[2] + keep and box_b[0] < box_a[2] + keep
                    and box_a[1] < box_b[3] + keep and box_b[1] < box_a[3] + keep):
                found.append((a, b))
    return found


# ------------------------------------------------------------------------------
# Parts from the design files
# ------------------------------------------------------------------------------

def pairs(vco, top=None):
    """NMOS and PMOS pair primitives at the core's sizes, rings as their cells'."""
    c = vco.core
    folder = pathlib.Path(top or cells.root()) / "designs"
    rings  = {}
    for name in ("pair_nmos", "pair_pmos"):
        try:
            data = tomllib.loads((folder / f"{name}.toml").read_text())["parameters"]
        except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
            raise cells.DesignError(f"{folder / name}.toml: {error}") from error
        rings[name] = {k: data[k] for k in ("ring_width", "ring_clearance", "dummies_per_end") if k in data}
    from rakcell import sizing
    nmos = CrossCoupledPair(device="nmos", finger_width=c.nmos_finger, finger_length=sizing.PAIR_LENGTH,
                            fingers_per_side=c.nmos_fingers, **rings["pair_nmos"])
    pmos = CrossCoupledPair(device="pmos", finger_width=c.pmos_finger, finger_length=sizing.PAIR_LENGTH,
                            fingers_per_side=c.pmos_fingers, gates="out", **rings["pair_pmos"])
    return nmos, pmos


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Floorplan:
    def __init__(self, vco, layout, cell, top=None):
        self.vco    = vco
        self.layout = layout
        self.cell   = cell
        self.top    = top
        self.canvas = Canvas(layout, cell)
        self.wires  = Wiring(self.canvas)
        self.parts  = {}
        self.bus_spans  = {}        # net: side-bus spans that take TopVia1
        self.bus_low    = None      # lowest stack on the side buses
        self.trunk_taps = []        # (net, layer, x_end, y0, y1) onto the trunks
        self.gate_pads  = []        # gate resistors' lower pads

    # --------------------------------------------------------------------------
    # Parts
    # --------------------------------------------------------------------------

    def subcell(self, name, primitive):
        sub = self.layout.create_cell(name)
        primitive.draw(self.layout, sub)
        return sub

    def place(self, name, cell, x, y, mirror=False):
        part = Part(name, cell, kit.snap(x), kit.snap(y), mirror)
        self.parts[name] = part
        return part

    def insert(self):
        """Every part into the top cell; refuses overlapping parts first."""
        boxes = {name: part.box(self.layout) for name, part in self.parts.items()}
        clash = overlaps(boxes)
        if clash:
            a, b = clash[0]
            raise FloorplanError(f"the floorplan overlaps {a} and {b}: "
                                 f"{_text(boxes[a])} and {_text(boxes[b])} um")

        # every core part inside the substrate ring, the others outside it
        inner = (-RING_X, self.core_bottom, RING_X, self.ring_top - self.ring_band())
        for name, box in boxes.items():
            inside = (box[0] >= inner[0] + 1.0 and box[2] <= inner[2] - 1.0
                      and box[1] >= inner[1] + 1.0 and box[3] <= inner[3] - 1.0)
            if inside != (name not in OUTSIDE_RING):
                where = "inside" if name not in OUTSIDE_RING else "outside"
                raise FloorplanError(f"the floorplan puts {name} {_text(box)} um across the core ring "
                                     f"{_text(inner)} um; it belongs {where}")
        dbu = self.layout.dbu
        for part in self.parts.values():
            code  = db.Trans.M90 if part.mirror else db.Trans.R0
            trans = db.Trans(code, int(round(part.x / dbu)), int(round(part.y / dbu)))
            self.cell.insert(db.CellInstArray(part.cell.cell_index(), trans))

    def draw(self):
        vco, layout = self.vco, self.layout
        from rakcell.blocks import bias as bias_block

        nmos, pmos = pairs(vco, self.top)
        varactor   = cells.load("varactor", self.top)
        bank       = cells.load("bank", self.top)
        cells_ = {
            "spiral":   self.subcell(self.vco.tank.get("spiral", "spiral_vco"), vco.spiral),
            "varactor": self.subcell("varactor", varactor),
            "bank":     self.subcell("bank", bank),
            "nmos":     self.subcell("pair_nmos", nmos),
            "pmos":     self.subcell("pair_pmos", pmos),
            "bias":     self.subcell("bias", bias_block.Bias(vco.core)),
            "hold":     self.hold_cell(),
        }
        fixed = self.canvas.variant("cmim", {"w": _um(vco.tank["fixed_mim_side"]),
                                             "l": _um(vco.tank["fixed_mim_side"])})
        side  = vco.core.coupling_side
        coupling = self.canvas.variant("cmim", {"w": _um(side), "l": _um(side)})
        width, length = vco.core.gate_resistor
        resistor = self.canvas.variant("rppd", {"w": _um(width), "l": _um(length), "b": 0})

        self.plan(cells_, fixed, coupling, resistor)
        self.insert()
        self.wire(cells_)
        self.wires.check()

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    def plan(self, cells_, fixed, coupling, resistor):
        place = self.place
        spiral = place("spiral", cells_["spiral"], 0.0, 0.0)
        s_box  = spiral.box(self.layout)
        self.bar = (s_box[1] - BAR_GAP - BAR_HEIGHT, s_box[1] - BAR_GAP)
        self.ring_top = s_box[1] - RING_TOP

        # varactor under the bars, its outputs' tabs facing them
        v = cells_["varactor"].dbbox()
        ring_inner_top = self.ring_top - self.ring_band()
        v_top = ring_inner_top - ROW_GAP
        varactor = place("varactor", cells_["varactor"], -v.width() / 2 - v.left, v_top - v.top)
        v_box = varactor.box(self.layout)

        # fixed MIMs on the side buses, level with the varactor's top
        f = fixed.dbbox()
        for sign, name in ((-1, "fixed_p"), (1, "fixed_n")):
            self.place(name, fixed, sign * BUS_X - f.width() / 2 - f.left, self.bar[0] - FIXED_GAP - f.top)

        # hold switches beside the varactor, drains level with its gate bars
        h = cells_["hold"].dbbox()
        gate_y = self.pin_box(varactor, "GP")[1]
        self.hold_tap = self.hold_taps()
        y_hold = (gate_y[1] + gate_y[3]) / 2 - self.hold_tap["drain"][1]
        x_hold = v_box[0] - HOLD_GAP - h.right
        place("hold_p", cells_["hold"], x_hold, y_hold)
        place("hold_n", cells_["hold"], -x_hold, y_hold, mirror=True)
        lowest = min(v_box[1], y_hold + h.bottom)

        # rails under the varactor
        self.rails = {}
        y = lowest - 2.0
        for net in ("VBIAS", "RELEASE", "VDD", "VTUNE"):
            self.rails[net] = (y - RAIL_WIDTH, y)
            y -= RAIL_PITCH

        # pairs next, nearest the tank
        n = cells_["nmos"].dbbox()
        n_top = y + RAIL_PITCH - ROW_GAP
        place("nmos", cells_["nmos"], -n.width() / 2 - n.left, n_top - n.top)
        p = cells_["pmos"].dbbox()
        c = coupling.dbbox()
        row = max(p.height(), c.height())
        p_top = n_top - n.height() - ROW_GAP - (row - p.height()) / 2
        pmos = place("pmos", cells_["pmos"], -p.width() / 2 - p.left, p_top - p.top)
        p_box = pmos.box(self.layout)
        centre = (p_box[1] + p_box[3]) / 2
        for sign, name in ((-1, "coupling_n"), (1, "coupling_p")):
            edge = p_box[2] + MIM_GAP if sign > 0 else p_box[0] - MIM_GAP - c.width()
            self.place(name, coupling, edge - c.left, centre - c.height() / 2 - c.bottom)

        # gate resistors below their coupling MIMs' outer corners
        r = resistor.dbbox()
        for sign, name in ((-1, "resistor_n"), (1, "resistor_p")):
            mim = self.parts["coupling_p" if sign > 0 else "coupling_n"].box(self.layout)
            x = (mim[2] - 4.0 if sign > 0 else mim[0] + 4.0) - r.width() / 2 - r.left
            self.place(name, resistor, x, mim[1] - 3.0 - r.top)
        resistors_bottom = mim[1] - 3.0 - r.height()

        # bank last, under the VGATE rail
        b = cells_["bank"].dbbox()
        bank = place("bank", cells_["bank"], 0.0, resistors_bottom - ROW_GAP - b.top)
        self.core_bottom = bank.box(self.layout)[1] - 4.0

        # bias below the ring
        a = cells_["bias"].dbbox()
        ring_bottom = self.core_bottom - self.ring_band()
        bias = place("bias", cells_["bias"], -a.width() / 2 - a.left, ring_bottom - BIAS_GAP - a.top)
        self.bottom = bias.box(self.layout)[1] - BIAS_RING - self.ring_band() - EDGE_GAP

    def ring_band(self):
        return 0.6 + kit.PSD_ENCLOSE_PACTIV

    def pin_box(self, part, net, layer=None):
        for name, box in part.pins(self.layout).get(net, []):
            if layer is None or name == layer:
                return name, box
        raise FloorplanError(f"{part.name} has no pin {net}" + (f" on {layer}" if layer else ""))

    # --------------------------------------------------------------------------
    # Hold switch
    # --------------------------------------------------------------------------

    def hold_cell(self):
        """PMOS hold switch with its n-well ring at VDD; taps on Metal3."""
        from rakcell.blocks.vco import HOLD_SWITCH
        cell   = self.layout.create_cell("vco_hold")
        canvas = Canvas(self.layout, cell)
        width, fingers = HOLD_SWITCH
        canvas.pcell("pmos", {"w": _um(width), "l": _um(0.13), "ng": fingers}, 0, 0)
        wf = width / fingers
        tap = self.hold_taps()
        strips = (0.15, 0.66, 1.17)

        # strips, Via1 columns, Metal2
        for x in strips:
            canvas.rect("Metal1", x - 0.105, 0, x + 0.105, wf)
            canvas.cut_column("Via1", kit.VIA_SIZE, kit.VIA_SPACE, x, kit.VIA_ENDCAP, wf - kit.VIA_ENDCAP)
            bottom = -0.5 if x != strips[1] else 0.0
            canvas.rect("Metal2", x - 0.105, bottom, x + 0.105, wf)
        canvas.rect("Metal2", strips[0] - 0.105, -0.80, 2.60, -0.50)

        # gate heads joined by one poly bar
        for x in (0.405, 0.915):
            canvas.rect("GatPoly", x - 0.065, wf, x + 0.065, wf + 0.25)
        canvas.rect("GatPoly", 0.34, wf + 0.25, 0.98, wf + 0.55)
        canvas.rect("Cont", 0.58, wf + 0.32, 0.74, wf + 0.48)
        canvas.rect("Metal1", 0.515, wf + 0.32, 0.805, wf + 0.70)
        canvas.rect("Via1", 0.565, wf + 0.46, 0.755, wf + 0.65)
        canvas.rect("Metal2", -1.30, wf + 0.41, 0.805, wf + 0.70)

        # taps up to Metal3
        for x, y in tap.values():
            canvas.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        gx, gy = tap["gate"]
        canvas.rect("Metal3", gx - 0.145, gy - 0.145, gx + 0.145, gy + 0.145)
        sx, sy = tap["source"]
        canvas.rect("Metal3", sx - 0.145, sy - 0.15, sx + 0.145, sy + 0.15)
        dx, dy = tap["drain"]
        canvas.rect("Metal3", dx - 0.10, dy - 0.145, dx + 0.10, dy + 0.145)

        # n-well ring at VDD, its tap up to Metal3
        ring = GuardRing(kind="nwell", inner_width=3.32, inner_height=4.30, width=0.6, net="VDD")
        ring.draw_at(canvas, -1.0, -1.3, label=False)
        canvas.rect("NWell", -1.0, -1.3, 2.32, 3.0)
        vx, vy = tap["vdd"]
        canvas.via_stack("Metal1", "Metal3", vx - 0.3, vy - 0.3, vx + 0.3, vy + 0.3)
        return cell

    @staticmethod
    def hold_taps():
        """Metal3 tap centres of the hold switch, in its own frame."""
        return {"gate": (-1.155, 2.555), "source": (2.455, -0.65), "drain": (0.66, 1.0), "vdd": (0.50, -1.60)}

    # --------------------------------------------------------------------------
    # Wiring
    # --------------------------------------------------------------------------

    def wire(self, cells_):
        self.leads()
        self.varactor_nets()
        self.bank_nets()
        self.pair_nets()
        self.coupling_nets()
        self.bias_nets()
        self.guard_ring()
        self.trunks()
        self.side_buses()

    def leads(self):
        w = self.wires
        spiral = self.parts["spiral"]
        for net in ("LA", "LB"):
            _, (x0, y0, x1, y1) = self.pin_box(spiral, net, "TopMetal2")
            out = "OUTP" if net == "LA" else "OUTN"
            sign = -1 if out == "OUTP" else 1
            w.rect(out, "TopMetal2", x0, self.bar[0], x1, y1)
            outer = sign * (BUS_X + BUS_WIDTH / 2)
            inner = x1 if sign < 0 else x0
            w.rect(out, "TopMetal1", outer, self.bar[0], inner if sign < 0 else x0, self.bar[1])
            _cut_array(self.canvas, "TopVia2", kit.TOPVIA2_SIZE, kit.TOPVIA2_SPACE, kit.TOPVIA2_ENCLOSE,
                       x0, self.bar[0], x1, self.bar[1])
            w.pin(out, "TopMetal1", outer, self.bar[0], outer - sign * BUS_WIDTH, self.bar[1])

    def side_buses(self):
        """TopMetal1 buses from the bars down to the lowest stack on them."""
        for net in ("OUTP", "OUTN"):
            x0, x1 = self.bus(net)
            self.wires.rect(net, "TopMetal1", x0, self.bus_low - kit.TOPVIA1_ENCLOSE, x1, self.bar[1])
            for y0, y1 in _merged(self.bus_spans.get(net, [])):
                _cut_array(self.canvas, "TopVia1", kit.TOPVIA1_SIZE, kit.TOPVIA1_SPACE,
                           kit.TOPVIA1_METAL5_ENCLOSE, x0 + 1.0, y0, x1 - 1.0, y1)

    def bus(self, net):
        sign = -1 if net == "OUTP" else 1
        return (sign * BUS_X - BUS_WIDTH / 2, sign * BUS_X + BUS_WIDTH / 2)

    def to_bus(self, net, layer, y0, y1):
        """A stack from LAYER to Metal5 on the side bus over Y0 to Y1.

        The TopVia1 arrays are drawn once over the merged spans, because two
        arrays at different offsets that overlap make merged, oversized cuts.
        """
        x0, x1 = self.bus(net)
        if layer != "TopMetal1":
            if layer != "Metal5":
                self.wires.stack(net, layer, "Metal5", x0 + 1.0, y0, x1 - 1.0, y1)
            else:
                self.wires.rect(net, "Metal5", x0 + 1.0, y0, x1 - 1.0, y1)
            self.bus_spans.setdefault(net, []).append((y0, y1))
        self.bus_low = y0 if self.bus_low is None else min(self.bus_low, y0)

    def varactor_nets(self):
        w = self.wires
        varactor = self.parts["varactor"]
        v_box = varactor.box(self.layout)

        # tabs up to the bars
        for net in ("OUTP", "OUTN"):
            _, (x0, y0, x1, y1) = self.pin_box(varactor, net, "Metal5")
            sign = -1 if net == "OUTP" else 1
            lead = self.parts["spiral"].pins(self.layout)["LA" if net == "OUTP" else "LB"][0][1]
            inner = lead[2] if sign < 0 else lead[0]
            left, right = (x0, min(x1, inner)) if sign < 0 else (max(x0, inner), x1)
            w.rect(net, "Metal5", left, y0, right, self.bar[1])
            _cut_array(self.canvas, "TopVia1", kit.TOPVIA1_SIZE, kit.TOPVIA1_SPACE, kit.TOPVIA1_ENCLOSE,
                       left, self.bar[0], right, self.bar[1])

        # fixed MIMs' bottom plates to the ring
        for name, sign in (("fixed_p", -1), ("fixed_n", 1)):
            f = self.parts[name].box(self.layout)
            outer = f[2] if sign > 0 else f[0]
            y = f[3] - 3.0
            edge = sign * RING_X
            w.rect("VSS", "Metal5", outer, y - 2.0, outer + sign * 3.0, y)
            w.stack("VSS", "Metal1", "Metal5", outer + sign * 0.5, y - 2.0, outer + sign * 3.0, y)
            w.rect("VSS", "Metal1", outer + sign * 0.5, y - 2.0, edge, y)
            self.to_bus("OUTP" if sign < 0 else "OUTN", "TopMetal1", f[3] - 1.0, f[3])

        # gate bars to the hold switches' drains
        for pin, net, hold, sign in (("GP", "VARP", "hold_p", -1), ("GN", "VARN", "hold_n", 1)):
            _, (x0, y0, x1, y1) = self.pin_box(varactor, pin, "Metal1")
            x = (x0 + 1.2) if sign < 0 else (x1 - 1.2)
            y = (y0 + y1) / 2
            self.canvas.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            w.rect(net, "Metal2", x - 0.25, y0, x + 0.25, y1)
            self.canvas.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            dx, dy = self.tap(hold, "drain")
            w.rect(net, "Metal3", x - sign * 0.145, dy - 0.145, dx, dy + 0.145)

        # VTUNE down from its pin on the axis
        _, (x0, y0, x1, y1) = self.pin_box(varactor, "VTUNE", "Metal2")
        w.stack("VTUNE", "Metal2", "Metal4", x0, y0, x1, y1)
        rail = self.rails["VTUNE"]
        w.rect("VTUNE", "Metal4", x0, rail[0], x1, y1)
        self.canvas.cut_array("Via3", kit.VIA_SIZE, kit.VIA_ARRAY_SPACE, x0 + CUT_EDGE, rail[0] + CUT_EDGE,
                              x1 - CUT_EDGE, rail[1] - CUT_EDGE)

        # VBIAS up from its pin, over the tab gap and down the left
        _, (x0, y0, x1, y1) = self.pin_box(varactor, "VBIAS", "Metal1")
        w.stack("VBIAS", "Metal1", "Metal3", x0, y0, x1, y1)
        up = v_box[3] + 1.5
        w.rect("VBIAS", "Metal3", x0, y0, x1, up + 0.6)
        left = self.parts["hold_p"].box(self.layout)[0] - 3.0
        w.rect("VBIAS", "Metal3", left - 0.5, up, x1, up + 0.6)
        w.stack("VBIAS", "Metal3", "Metal4", left - 0.5, up, left + 0.5, up + 0.6)
        rail = self.rails["VBIAS"]
        w.rect("VBIAS", "Metal4", left - 0.5, rail[0], left + 0.5, up + 0.6)
        w.stack("VBIAS", "Metal3", "Metal4", left - 0.5, rail[0], left + 0.5, rail[1])

        # hold switches onto the rails
        for hold in ("hold_p", "hold_n"):
            for tap, net in (("gate", "RELEASE"), ("source", "VBIAS"), ("vdd", "VDD")):
                x, y = self.tap(hold, tap)
                rail = self.rails[net]
                w.stack(net, "Metal3", "Metal4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
                w.rect(net, "Metal4", x - 0.25, rail[0], x + 0.25, y + 0.25)
                w.stack(net, "Metal3", "Metal4", x - 0.25, rail[0], x + 0.25, rail[1])

        # the rails across, out to their trunks
        for net, (y0, y1) in self.rails.items():
            left, right = self.trunk_span(net)
            w.rect(net, "Metal3", left, y0, right, y1)

    def tap(self, hold, name):
        part = self.parts[hold]
        x, y = self.hold_tap[name]
        return (part.x - x if part.mirror else part.x + x, part.y + y)

    def trunk_x(self, net):
        if net in LEFT_TRUNKS:
            return -(TRUNK_X + TRUNK_PITCH * LEFT_TRUNKS.index(net))
        return TRUNK_X + TRUNK_PITCH * RIGHT_TRUNKS.index(net)

    def trunk_span(self, net):
        """Rail ends: from the trunk on one side to the farthest tap on the other."""
        x = self.trunk_x(net)
        reach = RING_X - 10.0
        return (x - TRUNK_WIDTH / 2, reach) if x < 0 else (-reach, x + TRUNK_WIDTH / 2)

    def bank_nets(self):
        w = self.wires
        bank = self.parts["bank"]
        found = bank.pins(self.layout)

        # plates out to the side buses
        for net, sign in (("OUTP", -1), ("OUTN", 1)):
            _, (x0, y0, x1, y1) = self.pin_box(bank, net, "Metal5")
            middle = (y0 + y1) / 2
            inner  = x0 if sign < 0 else x1
            outer  = sign * (BUS_X + BUS_WIDTH / 2 - 0.5)
            w.rect(net, "Metal5", inner, middle - STRAP / 2, outer, middle + STRAP / 2)
            self.to_bus(net, "Metal5", middle - STRAP / 2, middle + STRAP / 2)

        # supply
        _, (x0, y0, x1, y1) = self.pin_box(bank, "VDD", "Metal3")
        y = (y0 + y1) / 2
        self.trunk_taps.append(("VDD", "Metal3", x1, y - 0.5, y + 0.5))

        # code bits: up to Metal4 where the bank leaves room, out past its
        # Metal3 supply strip, then down to Metal3 toward the trunks
        b = bank.box(self.layout)
        for net in ("B0", "B1"):
            _, box = self.pin_box(bank, net, "Metal1")
            x, y = self.escape(bank, box)
            w.stack(net, "Metal1", "Metal4", x - 0.25, box[1], x + 0.25, box[3])
            out = b[0] - 3.0
            w.rect(net, "Metal4", out, box[1], x + 0.25, box[3])
            w.stack(net, "Metal3", "Metal4", out, box[1], out + 0.5, box[3])
            self.trunk_taps.append((net, "Metal3", out + 0.5, box[1], box[3]))

        # ground: the bank's ring to the core ring on both sides
        b = bank.box(self.layout)
        y = (b[1] + b[3]) / 2 - 20.0
        for sign in (-1, 1):
            edge = b[0] + 0.6 if sign < 0 else b[2] - 0.6
            w.rect("VSS", "Metal1", edge, y, sign * RING_X, y + 2.0)

    def escape(self, part, box):
        """A spot on a Metal1 pin where a stack to Metal3 keeps the part's spacing."""
        x0, y0, x1, y1 = box
        x = x0 + 0.3
        while x < x1 - 0.3:
            probe = (x - 0.25, y0, x + 0.25, y1)
            placed = self._placed_probe(part, probe)
            if all(free(self.layout, part.cell, layer, placed, SPACE_AT[layer]) for layer in SPACE_AT):
                return x, (y0 + y1) / 2
            x += 0.05
        raise FloorplanError(f"no room to leave {part.name}'s pin at {_text(box)}")

    def _placed_probe(self, part, box):
        """BOX in the top cell's frame, back in the part's own frame."""
        x0, y0, x1, y1 = box
        if part.mirror:
            return (part.x - x1, y0 - part.y, part.x - x0, y1 - part.y)
        return (x0 - part.x, y0 - part.y, x1 - part.x, y1 - part.y)

    def pair_nets(self):
        w = self.wires
        for name in ("nmos", "pmos"):
            part = self.parts[name]
            for net, sign in (("OUTP", -1), ("OUTN", 1)):
                _, (x0, y0, x1, y1) = self.pin_box(part, net, "Metal2")
                self.strap(net, x0, y0, x1, y1)
                outer = sign * (BUS_X + BUS_WIDTH / 2 - 0.5)
                w.rect(net, "Metal3", x0 if sign < 0 else x1, y0, outer, y1)
                self.to_bus(net, "Metal3", y0, y1)

        # NMOS pair's ring to the core ring
        n = self.parts["nmos"].box(self.layout)
        _, (x0, y0, x1, y1) = self.pin_box(self.parts["nmos"], "VSS", "Metal2")
        for sign in (-1, 1):
            edge = n[0] + 0.6 if sign < 0 else n[2] - 0.6
            w.rect("VSS", "Metal1", edge, y0, sign * RING_X, y1)

    def strap(self, net, x0, y0, x1, y1):
        """Metal3 over a Metal2 bus, joined by Via2 rows along it."""
        self.wires.rect(net, "Metal3", x0, y0, x1, y1)
        self.canvas.cut_array("Via2", kit.VIA_SIZE, kit.VIA_ARRAY_SPACE, x0 + CUT_EDGE, y0 + CUT_EDGE,
                              x1 - CUT_EDGE, y1 - CUT_EDGE)

    def coupling_nets(self):
        w = self.wires
        pmos = self.parts["pmos"]
        p_box = pmos.box(self.layout)
        for gate, mim, resistor, sign in (("GP", "coupling_p", "resistor_p", 1), ("GN", "coupling_n", "resistor_n", -1)):
            _, (x0, y0, x1, y1) = self.pin_box(pmos, gate, "Metal2")
            self.strap(gate, x0, y0, x1, y1)
            m = self.parts[mim].box(self.layout)
            out = "OUTN" if sign > 0 else "OUTP"

            # bottom plate to the side bus
            y_mid = (m[1] + m[3]) / 2
            inner = m[2] - 0.6 if sign > 0 else m[0] + 0.6
            outer = sign * (BUS_X + BUS_WIDTH / 2 - 0.5)
            w.rect(out, "Metal5", inner, y_mid - STRAP / 2, outer, y_mid + STRAP / 2)
            self.to_bus(out, "Metal5", y_mid - STRAP / 2, y_mid + STRAP / 2)

            # gate strap out past the pair's ring, then down Metal4 past the MIM
            end = x1 if sign > 0 else x0
            turn = (p_box[2] + GATE_TURN) if sign > 0 else (p_box[0] - GATE_TURN)
            w.rect(gate, "Metal3", end, y0, turn + sign * 0.5, y1)
            low = m[1] - 1.5
            w.stack(gate, "Metal3", "Metal4", turn - 0.5, y0, turn + 0.5, y1)
            w.rect(gate, "Metal4", turn - 0.5, low - 0.6, turn + 0.5, y1)
            w.stack(gate, "Metal3", "Metal4", turn - 0.5, low - 0.6, turn + 0.5, low)

            # stack by the resistor, stub into the top plate
            r = self.parts[resistor].box(self.layout)
            stack_x = (r[0] - 2.5) if sign > 0 else (r[2] + 2.5)
            sx0, sx1 = sorted((stack_x, stack_x - sign * 1.64))
            w.rect(gate, "Metal3", turn, low - 0.6, stack_x, low)
            w.stack(gate, "Metal1", "TopMetal1", sx0, low - 1.64, sx1, low)
            top_plate = (m[0] + 0.96, m[1] + 0.96, m[2] - 0.96, m[3] - 0.96)
            w.rect(gate, "TopMetal1", sx0, low - 0.82, sx1, top_plate[1] + 0.5)

            # resistor: upper pad to the stack, lower pad to the VGATE rail
            pads = self.resistor_pads(resistor)
            upper, lower = pads[1], pads[0]
            w.rect(gate, "Metal1", min(sx0, upper[0]), upper[1], max(sx1, upper[2]), upper[3])
            w.rect(gate, "Metal1", sx0, upper[1], sx1, low)
            self.gate_pads.append(lower)

        # VGATE rail under both resistors
        y = min(pad[1] for pad in self.gate_pads) - 1.0
        for lower in self.gate_pads:
            w.rect("VGATE", "Metal1", lower[0], y, lower[2], lower[3])
            w.stack("VGATE", "Metal1", "Metal3", lower[0] - 0.1, y - 0.6, lower[2] + 0.1, y)
        left, right = self.trunk_span("VGATE")
        w.rect("VGATE", "Metal3", left, y - 0.6, right, y)
        self.rails["VGATE"] = (y - 0.6, y)

    def resistor_pads(self, name):
        part = self.parts[name]
        layout = self.layout
        index = layout.find_layer(*kit.layer("Metal1"))
        boxes = []
        for shape in part.cell.shapes(index).each():
            b = shape.dbbox()
            boxes.append((part.x + b.left, part.y + b.bottom, part.x + b.right, part.y + b.top))
        return sorted(boxes, key=lambda b: b[1])

    def bias_nets(self):
        w = self.wires
        bias = self.parts["bias"]
        pmos = self.parts["pmos"]

        # tail: Metal3 over the PMOS pair's source bus, fed on TopMetal1 from
        # the bias cell past the bank, about 0.5 ohm
        _, (x0, y0, x1, y1) = self.pin_box(pmos, "TAIL", "Metal2")
        s0, s1 = x0 + 0.5, x1 - 0.5
        self.strap("TAIL", s0, y0, s1, y1)
        _, (t0, ty0, t1, ty1) = self.pin_box(bias, "TAIL", "Metal3")
        middle = (t0 + t1) / 2
        left, right = middle - TAIL_WIDTH / 2, middle + TAIL_WIDTH / 2
        w.stack("TAIL", "Metal3", "TopMetal1", left, ty0, right, ty1)
        w.stack("TAIL", "Metal3", "TopMetal1", max(left, s0), y0, min(right, s1), y1)
        w.rect("TAIL", "TopMetal1", left, ty0, right, y1)

        # release up its trunk to the rail
        _, (r0, ry0, r1, ry1) = self.pin_box(bias, "RELEASE", "Metal3")
        x = self.trunk_x("RELEASE")
        w.rect("RELEASE", "Metal3", r0, ry0, x + TRUNK_WIDTH / 2, ry1)
        rail = self.rails["RELEASE"]
        w.rect("RELEASE", "Metal4", x - TRUNK_WIDTH / 2, ry0, x + TRUNK_WIDTH / 2, rail[1])
        for y0_, y1_ in ((ry0, ry1), rail):
            w.stack("RELEASE", "Metal3", "Metal4", x - TRUNK_WIDTH / 2, y0_, x + TRUNK_WIDTH / 2, y1_)

        # bottom pins straight down to the block's edge
        self.bias_ports = {}
        for net in ("VDD", "VSS", "EN", "IREF"):
            _, (x0, y0, x1, y1) = self.pin_box(bias, net, "Metal3")
            w.rect(net, "Metal3", x0, self.bottom, x1, y1)
            self.bias_ports[net] = (x0, x1)
            w.pin(net, "Metal3", x0, self.bottom, x1, self.bottom + 1.0)

    def guard_ring(self):
        inner_top = self.ring_top - self.ring_band()
        ring = GuardRing(kind="substrate", inner_width=round(2 * RING_X, 4),
                         inner_height=round(inner_top - self.core_bottom, 4), width=0.6, net="VSS")
        ring.draw_at(self.canvas, -RING_X, self.core_bottom, label=False)
        self.ring_box = (-RING_X, self.core_bottom, RING_X, inner_top)

        # bias cell in a substrate ring of its own, tied where its ground pin crosses
        x0, x1 = self.bias_ports["VSS"]
        b = self.parts["bias"].box(self.layout)
        bias_ring = GuardRing(kind="substrate", inner_width=round(b[2] - b[0] + 2 * BIAS_RING, 4),
                              inner_height=round(b[3] - b[1] + 2 * BIAS_RING, 4), width=0.6, net="VSS")
        bias_ring.draw_at(self.canvas, b[0] - BIAS_RING, b[1] - BIAS_RING, label=False)
        y = b[1] - BIAS_RING - 0.6
        self.wires.stack("VSS", "Metal1", "Metal3", x0, y, x1, y + 0.6)

        # ring to the bias cell's ground pin, over the bias cell on Metal4
        y = self.core_bottom - 0.6
        self.wires.stack("VSS", "Metal1", "Metal4", x0, y, x1, self.core_bottom)
        self.wires.rect("VSS", "Metal4", x0, self.bottom, x1, self.core_bottom)
        self.wires.stack("VSS", "Metal3", "Metal4", x0, self.bottom, x1, self.bottom + 1.0)

    def trunks(self):
        w = self.wires
        reach = {}
        for net, (y0, y1) in self.rails.items():
            if net == "RELEASE":
                continue
            reach.setdefault(net, []).append((y0, y1))
        for net, layer, x_end, y0, y1 in self.trunk_taps:
            x = self.trunk_x(net)
            w.rect(net, "Metal3", x - TRUNK_WIDTH / 2, y0, x_end, y1)
            reach.setdefault(net, []).append((y0, y1))
        for net, spans in reach.items():
            x = self.trunk_x(net)
            high = max(y1 for _, y1 in spans)
            w.rect(net, "Metal4", x - TRUNK_WIDTH / 2, self.bottom, x + TRUNK_WIDTH / 2, high)
            for y0, y1 in spans:
                w.stack(net, "Metal3", "Metal4", x - TRUNK_WIDTH / 2, y0, x + TRUNK_WIDTH / 2, y1)
            if net in PORT_TRUNKS and net != "VDD":
                w.pin(net, "Metal4", x - TRUNK_WIDTH / 2, self.bottom, x + TRUNK_WIDTH / 2, self.bottom + 1.0)

        # supply trunk onto the bias cell's VDD, one connection
        x = self.trunk_x("VDD")
        x0, x1 = self.bias_ports["VDD"]
        y = self.bottom + 2.0
        w.rect("VDD", "Metal4", x - TRUNK_WIDTH / 2, y, x1, y + 1.0)
        w.stack("VDD", "Metal3", "Metal4", x0, y, x1, y + 1.0)


SPACE_AT = {"Metal2": kit.METAL_WIDE_SPACE, "Metal3": kit.METAL_WIDE_SPACE, "Metal4": kit.METAL_WIDE_SPACE}


def _merged(spans):
    """Overlapping or touching intervals joined."""
    joined = []
    for y0, y1 in sorted(spans):
        if joined and y0 <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], y1))
        else:
            joined.append((y0, y1))
    return joined


def _cut_array(canvas, name, size, space, enclose, x0, y0, x1, y1):
    left, right = sorted((x0, x1))
    bottom, top = sorted((y0, y1))
    canvas.cut_array(name, size, space, left + enclose, bottom + enclose, right - enclose, top - enclose)


def _text(box):
    return "(" + ", ".join(f"{v:.2f}" for v in box) + ")"


def _um(value):
    return f"{round(value, 4):g}u"


def draw(vco, layout, cell, top=None):
    Floorplan(vco, layout, cell, top).draw()
