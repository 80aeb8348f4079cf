# ==============================================================================
# bias.py : tail PMOS, its EN switch and the mirror it copies
# ==============================================================================
# The first form of the bias cell: the beta-multiplier reference is not drawn
# yet, so the mirror's input is the port IREF, fed by the bench. The EN
# switch sits in series at the tail's drain, so EN needs no settling of the
# wide tail gate; its drop is counted in the tail's headroom.
#
# RELEASE rises about 10 ns after EN, through an rppd and MIM delay from
# ENB. Until then the VCO holds its varactor gates at VBIAS, so that the
# outputs' common-mode step at EN does not ride on them (doc/startup_sweep.md).

import dataclasses

import klayout.db as db

from rakcell import kit, sizing
from rakcell.draw.canvas import Canvas, boxes as _boxes, extent as _extent
from rakcell.draw.row import BAR_SIZE, BAR_START, HEAD_SIZE, HEAD_START, STRIP_WIDTH, MosRow

SWITCH_FINGERS   = 80          # PMOS, 10 um fingers, about 5 ohm on
SWITCH_FINGER    = 10.0
INVERTER         = (4.0, 2.0)  # PMOS and NMOS widths, um
LENGTH           = 0.13

# release delay
HOLD_RESISTOR    = (0.5, 30.0, 3)   # rppd width, stripe length (um) and bends
HOLD_CAPACITOR   = 12.0             # MIM side, um
RELEASE_INVERTER = (2.0, 1.0)       # PMOS and NMOS widths, um

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# The tail path (VDD, DRAIN, TAIL) runs on Metal1 and Metal2 no narrower than
# 3 um, the working figure taken for 2.4 mA on those metals; the process
# specification's current-density table was not read.

ROW_FINGERS     = 100       # kit pmos PCell maxNG
REFERENCE_GAP   = 0.60      # mirror diffusion to tail diffusion
BUS_GAP         = 0.60      # 5.17 Mn.f beside the sheets wider than 10
TIE_HEIGHT      = 0.60      # tap band diffusion
TIE_GAP         = 0.20      # pSD edge to ntap diffusion, 5.10 pSD.d
HEAD_GAP        = 0.30      # pSD past a PMOS gate head, as for the gate (5.10 pSD.i)
STRAP_WIDTH     = 3.00      # DRAIN strap on Metal1
POWER_WIDTH     = 6.00      # VDD and TAIL straps on Metal3
LINE_WIDTH      = 0.30      # signal lines on Metal1 and Metal2
CHANNEL_WIDTH   = 1.00      # EN and VSS on Metal2, and their pins
PAD_SIZE        = 1.00      # IREF and bottom-plate stacks
PAD_GAP         = 0.80      # IREF pad to the mirror, rppd pad to the top-plate stack
VIA_SPAN        = 4.00      # Via2 from the VDD strap into the VDD sheet
PIN_LENGTH      = 2.00      # EN and VSS pins up from the bottom edge
PTAP_GAP        = 0.70      # NMOS diffusion to the ptap band
HOLD_OFFSET     = 1.35      # HOLD's drop right of the RELEASE inverter
DROP            = (0.50, 3.50)   # upper ntap band down to the VDD sheet, x
DROP_START      = 1.00      # its lower end above the upper row's VDD half
STACK_SIZE      = 1.64      # top-plate stack, 5.22 TM1.a
STUB_OVERLAP    = 0.50      # TopMetal1 stub into the top plate
RESISTOR_GAP    = 0.50      # NWell to the rppd's SalBlock
INVERTER_PITCH  = 3.00      # RELEASE inverter to EN inverter
SMALL_GAP       = 1.96      # switch diffusion to the RELEASE inverter
RPPD_OUTLINE    = 0.20      # the rppd PCell's SalBlock beyond its body


@dataclasses.dataclass(frozen=True)
class Bias:
    core: sizing.Core

    @property
    def ports(self):
        return [("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND"), ("EN", "INPUT", "SIGNAL"),
                ("IREF", "INPUT", "SIGNAL"), ("TAIL", "OUTPUT", "SIGNAL"), ("RELEASE", "OUTPUT", "SIGNAL")]

    @property
    def reference_current(self):
        return self.core.reference_current

    def spice(self, name):
        c = self.core
        reference = _um(c.tail_finger * c.reference_fingers)
        width, stripe, bends = HOLD_RESISTOR
        side = _um(HOLD_CAPACITOR)
        return (
            f".subckt {name} VDD VSS EN IREF TAIL RELEASE\n"
            f"XMREF IREF IREF VDD VDD sg13_lv_pmos w={reference} l={_um(c.tail_length)} "
            f"ng={c.reference_fingers}\n"
            f"XMT   DRAIN IREF VDD VDD sg13_lv_pmos w={_um(c.tail_width)} l={_um(c.tail_length)} "
            f"ng={c.tail_fingers}\n"
            f"XSW   TAIL ENB DRAIN VDD sg13_lv_pmos w={_um(SWITCH_FINGERS * SWITCH_FINGER)} l={_um(LENGTH)} "
            f"ng={SWITCH_FINGERS}\n"
            f"XINP  ENB EN VDD VDD sg13_lv_pmos w={_um(INVERTER[0])} l={_um(LENGTH)} ng=1\n"
            f"XINN  ENB EN VSS VSS sg13_lv_nmos w={_um(INVERTER[1])} l={_um(LENGTH)} ng=1\n"
            f"XRH   ENB HOLD VSS rppd w={_um(width)} l={_um(stripe)} b={bends}\n"
            f"XCH   HOLD VSS cap_cmim w={side} l={side}\n"
            f"XRLP  RELEASE HOLD VDD VDD sg13_lv_pmos w={_um(RELEASE_INVERTER[0])} l={_um(LENGTH)} ng=1\n"
            f"XRLN  RELEASE HOLD VSS VSS sg13_lv_nmos w={_um(RELEASE_INVERTER[1])} l={_um(LENGTH)} ng=1\n"
            f".ends {name}\n"
        )

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout, cell):
        c = self.core
        if c.tail_fingers % 2 or c.tail_fingers > 2 * ROW_FINGERS:
            raise ValueError(f"the bias layout draws the tail as two equal rows of at most {ROW_FINGERS} "
                             f"fingers; {c.tail_fingers} fingers do not split so")
        canvas = Canvas(layout, cell)
        wf     = c.tail_finger
        half   = (wf - BUS_GAP) / 2
        rows   = c.tail_fingers // 2

        # mirror and tail rows, the second row facing the first across one gate bar
        reference = MosRow("pmos", c.reference_fingers, wf, c.tail_length, 0.0, 0.0)
        x_tail    = kit.snap(reference.right + REFERENCE_GAP)
        lower     = MosRow("pmos", rows, wf, c.tail_length, x_tail, 0.0)
        upper     = MosRow("pmos", rows, wf, c.tail_length, x_tail,
                           lower.top + 2 * BAR_START + BAR_SIZE)
        tail_end  = lower.right
        for mos in (reference, lower, upper):
            mos.place(canvas)

        # buses: DRAIN outside, one VDD sheet across both rows and the mirror
        drain_low  = (lower.y, lower.y + half)
        vdd        = (lower.top - half, upper.y + half)
        drain_high = (upper.top - half, upper.top)
        reference.strips(canvas, ["VDD", "IREF"], {"VDD": vdd})
        lower.strips(canvas, ["VDD", "DRAIN"], {"VDD": vdd, "DRAIN": drain_low})
        upper.strips(canvas, ["VDD", "DRAIN"], {"VDD": vdd, "DRAIN": drain_high})

        # IREF gate bar, the mirror's drains onto it
        iref_pad = (-PAD_SIZE - PAD_GAP, 0.0, -PAD_GAP, 0.0)
        bar      = lower.bar(canvas, above=True, left=iref_pad[0], start=reference.gate_span[0])
        for mos, y0, y1 in ((reference, reference.top, None), (upper, None, upper.y)):
            for j in range(mos.fingers):
                x = mos.gate_x(j)
                canvas.rect("GatPoly", x - mos.length / 2, y0 if y0 is not None else bar[1],
                            x + mos.length / 2, y1 if y1 is not None else bar[0])
        for k in range(1, reference.fingers + 1, 2):
            reference.extend(canvas, k, bar[0])
        centre   = (bar[0] + bar[1]) / 2
        iref_pad = (iref_pad[0], centre - PAD_SIZE / 2, iref_pad[2], centre + PAD_SIZE / 2)
        canvas.via_stack("Metal1", "Metal3", *iref_pad)

        # Metal2 sheets
        strap = (tail_end + BUS_GAP, tail_end + BUS_GAP + STRAP_WIDTH)
        canvas.rect("Metal2", x_tail, drain_low[0], strap[1], drain_low[1])
        canvas.rect("Metal2", 0.0, vdd[0], tail_end, vdd[1])
        canvas.rect("Metal2", x_tail, drain_high[0], strap[1], drain_high[1])

        # lower row's DRAIN up the right end to the upper row's
        canvas.rect("Metal1", strap[0], drain_low[0], strap[1], drain_high[1])
        for span in (drain_low, drain_high):
            canvas.cut_array("Via1", kit.VIA_SIZE, kit.VIA_ARRAY_SPACE, strap[0] + kit.VIA_ENDCAP,
                             span[0] + kit.VIA_ENDCAP, strap[1] - kit.VIA_ENDCAP, span[1] - kit.VIA_ENDCAP)

        # ntap bands below and above the tail rows
        bottom_band = (-kit.PSD_ENCLOSE_PGATE - TIE_GAP - TIE_HEIGHT, -kit.PSD_ENCLOSE_PGATE - TIE_GAP)
        top_band    = (upper.top + kit.PSD_ENCLOSE_PGATE + TIE_GAP,
                       upper.top + kit.PSD_ENCLOSE_PGATE + TIE_GAP + TIE_HEIGHT)
        for band in (bottom_band, top_band):
            _tie(canvas, "ntap", 0.0, band[0], tail_end, band[1])
        canvas.rect("pSD", -kit.PSD_ENCLOSE_PACTIV_NW, lower.y - kit.PSD_ENCLOSE_PGATE,
                    tail_end + kit.PSD_ENCLOSE_PACTIV_NW, upper.top + kit.PSD_ENCLOSE_PGATE)
        well_top = top_band[1] + kit.NWELL_ENCLOSE_TIE
        canvas.rect("NWell", -kit.NWELL_ENCLOSE_PACTIV, bottom_band[0] - kit.NWELL_ENCLOSE_TIE,
                    tail_end + kit.NWELL_ENCLOSE_PACTIV, well_top)

        # upper band down to the VDD sheet, above the mirror
        canvas.rect("Metal2", 0.0, vdd[0], reference.right, upper.top)
        drop = upper.y + half + DROP_START
        canvas.rect("Metal1", DROP[0], drop, DROP[1], top_band[1])
        canvas.cut_array("Via1", kit.VIA_SIZE, kit.VIA_ARRAY_SPACE, DROP[0] + kit.VIA_ENDCAP,
                         drop + kit.VIA_ENDCAP, DROP[1] - kit.VIA_ENDCAP, upper.top - kit.VIA_ENDCAP)

        # EN switch above the upper band, its lower half on the DRAIN sheet
        switch_y = top_band[1] + TIE_GAP + kit.PSD_ENCLOSE_PGATE
        switch   = MosRow("pmos", SWITCH_FINGERS, SWITCH_FINGER, LENGTH, x_tail, switch_y)
        switch.place(canvas)
        switch_drain = (switch.y, switch.y + half)
        tail_bus     = (switch.top - half, switch.top)
        switch.strips(canvas, ["DRAIN", "TAIL"], {"DRAIN": switch_drain, "TAIL": tail_bus})
        canvas.rect("Metal2", x_tail, drain_high[0], switch.right, switch_drain[1])
        canvas.rect("Metal2", x_tail, tail_bus[0], switch.right, tail_bus[1])

        # small devices right of the switch
        x_release = kit.snap(switch.right + SMALL_GAP)
        x_enable  = x_release + INVERTER_PITCH
        p_top     = switch.y + INVERTER[0]
        n_bottom  = p_top + 2 * (HEAD_START + HEAD_SIZE + HEAD_GAP)
        inverters = {}
        for name, x, (wp, wn) in (("RELEASE", x_release, RELEASE_INVERTER), ("ENB", x_enable, INVERTER)):
            inverters[name] = (MosRow("pmos", 1, wp, LENGTH, x, p_top - wp),
                               MosRow("nmos", 1, wn, LENGTH, x, n_bottom))
        ptap = (n_bottom + INVERTER[1] + PTAP_GAP, n_bottom + INVERTER[1] + PTAP_GAP + TIE_HEIGHT)

        # ENB gate bar of the switch, carried right to the EN inverter
        enb_x      = inverters["ENB"][0].strip_x(1)
        switch_bar = switch.bar(canvas, above=True, right=enb_x + STRIP_WIDTH / 2)
        canvas.rect("pSD", x_tail - kit.PSD_ENCLOSE_PACTIV_NW, switch.y - kit.PSD_ENCLOSE_PGATE,
                    switch.right + kit.PSD_ENCLOSE_PACTIV_NW, switch_bar[1] + HEAD_GAP)
        switch_well = switch_bar[1] + HEAD_GAP
        canvas.rect("NWell", x_tail - kit.NWELL_ENCLOSE_PACTIV, top_band[0], switch.right + kit.NWELL_ENCLOSE_PACTIV,
                    switch_well)

        # inverters: sources to the bands, drains up Metal2, gates joined in Metal1
        gates = {}
        h     = kit.CONT_SIZE / 2 + kit.METAL1_ENDCAP_CONT
        for name, (p, n) in inverters.items():
            p.place(canvas)
            n.place(canvas)
            p.strips(canvas, ["SOURCE", name], {name: (p.y, p.top)})
            n.strips(canvas, ["SOURCE", name], {name: (n.y, n.top)})
            p.extend(canvas, 0, top_band[1])
            n.extend(canvas, 0, ptap[0])
            low  = p.head(canvas, 0, above=True)
            high = n.head(canvas, 0, above=False)
            canvas.rect("Metal1", low[0] - h, low[1] - kit.CONT_SIZE / 2, low[0] + h, high[1] + kit.CONT_SIZE / 2)
            canvas.rect("pSD", p.x - kit.PSD_ENCLOSE_PACTIV_NW, p.y - kit.PSD_ENCLOSE_PGATE,
                        p.right + kit.PSD_ENCLOSE_PACTIV_NW, p.top + HEAD_START + HEAD_SIZE + HEAD_GAP)
            gates[name] = low[0]
        gate_y    = p_top + HEAD_START + HEAD_SIZE + HEAD_GAP / 2
        gate_line = (gate_y, gate_y + LINE_WIDTH)
        canvas.rect("NWell", x_release - kit.NWELL_ENCLOSE_PACTIV, top_band[0],
                    inverters["ENB"][0].right + kit.NWELL_ENCLOSE_PACTIV, p_top + kit.NWELL_ENCLOSE_PACTIV)

        # ptap band for the NMOS, the rppd's substrate and the bottom plate
        right_edge = strap[1] + 2 * BUS_GAP + 2 * CHANNEL_WIDTH
        vss_channel = (right_edge - CHANNEL_WIDTH, right_edge)
        en_channel  = (vss_channel[0] - BUS_GAP - CHANNEL_WIDTH, vss_channel[0] - BUS_GAP)
        _tie(canvas, "ptap", x_release - LINE_WIDTH, ptap[0], right_edge, ptap[1])

        # RELEASE delay: rppd above the switch, its pads at the right end
        resistor = canvas.variant("rppd", {"w": _um(HOLD_RESISTOR[0]), "l": _um(HOLD_RESISTOR[1]),
                                           "b": HOLD_RESISTOR[2]})
        pads     = sorted(_boxes(resistor, "Metal1"), key=lambda b: b[0])
        # a quarter turn takes (x, y) to (-y, x): the pads land right, the legs upward
        turned   = [(-b[3], b[0], -b[1], b[2]) for b in pads]
        y_rppd   = switch_well + RESISTOR_GAP + RPPD_OUTLINE
        x_rppd   = kit.snap(enb_x - (turned[0][0] + turned[0][2]) / 2)
        canvas.place_turned(resistor, x_rppd, y_rppd, 1)
        enb_pad  = [(x_rppd + b[0], y_rppd + b[1], x_rppd + b[2], y_rppd + b[3]) for b in turned]
        enb_pad, hold_pad = sorted(enb_pad, key=lambda b: b[1])
        top_edge = y_rppd + _extent(resistor)[2]      # its right edge turned up

        # ENB from the EN inverter up to the switch bar and the rppd
        p, n = inverters["ENB"]
        canvas.rect("Metal2", enb_x - STRIP_WIDTH / 2, p.y, enb_x + STRIP_WIDTH / 2, enb_pad[3] + kit.VIA_ENDCAP)
        _via(canvas, enb_x, (switch_bar[0] + switch_bar[1]) / 2)
        _via(canvas, enb_x, (enb_pad[1] + enb_pad[3]) / 2)

        # EN in on Metal1 from its channel
        canvas.rect("Metal1", gates["ENB"] - h, gate_line[0], en_channel[1], gate_line[1])
        canvas.cut_row("Via1", kit.VIA_SIZE, kit.VIA_SPACE, (gate_line[0] + gate_line[1]) / 2,
                       en_channel[0] + kit.VIA_ENDCAP, en_channel[1] - kit.VIA_ENDCAP)

        # MIM beside the rppd's pads, its plate's top on the cell's top edge
        plate     = canvas.variant("cmim", {"w": _um(HOLD_CAPACITOR), "l": _um(HOLD_CAPACITOR)})
        top_plate = _extent(plate, "TopMetal1")
        y_plate   = top_edge - HOLD_CAPACITOR - kit.MIM_METAL5_ENCLOSE

        # top-plate stack, its TopMetal1 flush with the plate's top edge
        grow    = kit.TOPVIA1_ENCLOSE - kit.TOPVIA1_METAL5_ENCLOSE
        stack_x = kit.snap(hold_pad[2] + PAD_GAP)
        stack_y = y_plate + top_plate[3] - grow
        stack   = (stack_x, stack_y - STACK_SIZE, stack_x + STACK_SIZE, stack_y)
        x_plate = stack[2] + kit.METAL_LONG_SPACE + kit.MIM_METAL5_ENCLOSE
        canvas.via_stack("Metal2", "TopMetal1", *stack)
        canvas.place(plate, x_plate, y_plate)
        canvas.rect("TopMetal1", (stack[0] + stack[2]) / 2, stack[1] - grow,
                    x_plate + top_plate[0] + STUB_OVERLAP, stack[3] + grow)

        # HOLD: rppd pad to the RELEASE gate and the top-plate stack
        hold_x    = (x_release + HOLD_OFFSET, x_release + HOLD_OFFSET + LINE_WIDTH)
        hold_line = (hold_pad[1], hold_pad[3])
        canvas.rect("Metal2", hold_x[0], hold_line[0], stack[2], hold_line[1])
        canvas.rect("Metal2", hold_x[0], gate_line[0], hold_x[1], hold_line[1])
        canvas.rect("Metal2", stack[0], stack[1], stack[2], hold_line[1])
        _via(canvas, (hold_pad[0] + hold_pad[2]) / 2, (hold_pad[1] + hold_pad[3]) / 2)
        canvas.rect("Metal1", gates["RELEASE"] - h, gate_line[0], hold_x[1], gate_line[1])
        _via(canvas, (hold_x[0] + hold_x[1]) / 2, (gate_line[0] + gate_line[1]) / 2)

        # bottom plate down to the ptap band
        plate_right = x_plate + HOLD_CAPACITOR + kit.MIM_METAL5_ENCLOSE
        margin = (PAD_SIZE - TIE_HEIGHT) / 2
        ground = (plate_right, ptap[0] - margin, plate_right + PAD_SIZE, ptap[1] + margin)
        canvas.via_stack("Metal1", "Metal5", *ground)

        # RELEASE up Metal2 to the top edge
        p, n    = inverters["RELEASE"]
        rel_x   = p.strip_x(1)
        rel_pad = (rel_x - 0.40, top_edge - PAD_SIZE, rel_x + 0.40, top_edge)
        canvas.rect("Metal2", rel_x - STRIP_WIDTH / 2, p.y, rel_x + STRIP_WIDTH / 2, rel_pad[1])
        canvas.rect("Metal2", *rel_pad)

        # EN and VSS channels down the right side
        y_bottom = bottom_band[0] - kit.NWELL_ENCLOSE_TIE
        canvas.rect("Metal2", en_channel[0], y_bottom, en_channel[1], gate_line[1])
        canvas.rect("Metal2", vss_channel[0], y_bottom, vss_channel[1], ptap[1])
        canvas.cut_row("Via1", kit.VIA_SIZE, kit.VIA_SPACE, (ptap[0] + ptap[1]) / 2,
                       vss_channel[0] + kit.VIA_ENDCAP, vss_channel[1] - kit.VIA_ENDCAP)

        # lower band onto the VDD strap
        x_vdd = kit.snap((x_tail + tail_end) / 2 - POWER_WIDTH / 2)
        vdd_strap = (x_vdd, x_vdd + POWER_WIDTH)
        band_pad  = (vdd_strap[0], bottom_band[0] - kit.VIA_ENDCAP, vdd_strap[1], bottom_band[1] + kit.VIA_ENDCAP)
        canvas.rect("Metal2", *band_pad)
        canvas.cut_row("Via1", kit.VIA_SIZE, kit.VIA_SPACE, (bottom_band[0] + bottom_band[1]) / 2,
                       band_pad[0] + kit.VIA_ENDCAP, band_pad[2] - kit.VIA_ENDCAP)

        # pins on Metal3 at the cell's edges
        box    = cell.bbox()
        dbu    = layout.dbu
        bottom, top = box.bottom * dbu, box.top * dbu
        middle = (x_tail + switch.right) / 2
        pins = {
            "IREF":    (iref_pad[0], bottom, iref_pad[2], iref_pad[3]),
            "VDD":     (vdd_strap[0], bottom, vdd_strap[1], vdd[0] + VIA_SPAN),
            "EN":      (en_channel[0], bottom, en_channel[1], bottom + PIN_LENGTH),
            "VSS":     (vss_channel[0], bottom, vss_channel[1], bottom + PIN_LENGTH),
            "TAIL":    (kit.snap(middle - POWER_WIDTH / 2), tail_bus[0], kit.snap(middle + POWER_WIDTH / 2), top),
            "RELEASE": (rel_pad[0], rel_pad[1], rel_pad[2], top),
        }
        for name, (x0, y0, x1, y1) in pins.items():
            canvas.rect("Metal3", x0, y0, x1, y1)
            canvas.pin("Metal3", name, x0, y0, x1, y1)

        # Via2 under the pins
        for name, (y0, y1) in (("VDD", (band_pad[1], band_pad[3])), ("VDD", (vdd[0], vdd[0] + VIA_SPAN)),
                               ("EN", (bottom, bottom + PIN_LENGTH)), ("VSS", (bottom, bottom + PIN_LENGTH)),
                               ("TAIL", tail_bus), ("RELEASE", (rel_pad[1], rel_pad[3]))):
            x0, _, x1, _ = pins[name]
            canvas.cut_array("Via2", kit.VIA_SIZE, kit.VIA_ARRAY_SPACE, x0 + kit.VIA_ENDCAP, y0 + kit.VIA_ENDCAP,
                             x1 - kit.VIA_ENDCAP, y1 - kit.VIA_ENDCAP)

        # lower left corner to the origin
        cell.transform(db.Trans(-box.left, -box.bottom))


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _tie(canvas, kind, x0, y0, x1, y1):
    """An ntap or ptap band: diffusion, contacts and Metal1."""
    canvas.rect("Activ", x0, y0, x1, y1)
    canvas.rect("Metal1", x0, y0, x1, y1)
    if kind == "ptap":
        e = kit.PSD_ENCLOSE_PACTIV
        canvas.rect("pSD", x0 - e, y0 - e, x1 + e, y1 + e)
    canvas.cut_row("Cont", kit.CONT_SIZE, kit.CONT_SPACE, (y0 + y1) / 2,
                   x0 + kit.CONT_ACTIV_ENCLOSE, x1 - kit.CONT_ACTIV_ENCLOSE)


def _via(canvas, x, y):
    """One Via1 centred on X, Y."""
    h = kit.VIA_SIZE / 2
    canvas.rect("Via1", x - h, y - h, x + h, y + h)


def _um(value):
    return f"{round(value, 4):g}u"


def load(top=None):
    return Bias(sizing.read_design(sizing.design_path(top)))
