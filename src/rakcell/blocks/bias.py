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

from rakcell import sizing

SWITCH_FINGERS   = 80          # PMOS, 10 um fingers, about 5 ohm on
SWITCH_FINGER    = 10.0
INVERTER         = (4.0, 2.0)  # PMOS and NMOS widths, um
LENGTH           = 0.13

# release delay
HOLD_RESISTOR    = (0.5, 30.0, 3)   # rppd width, stripe length (um) and bends
HOLD_CAPACITOR   = 12.0             # MIM side, um
RELEASE_INVERTER = (2.0, 1.0)       # PMOS and NMOS widths, um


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


def _um(value):
    return f"{round(value, 4):g}u"


def load(top=None):
    return Bias(sizing.read_design(sizing.design_path(top)))
