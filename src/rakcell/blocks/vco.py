# ==============================================================================
# vco.py : the VCO's schematic from designs/vco.toml
# ==============================================================================
# The core is written device by device; the spiral, the varactor pair, the
# bank and the bias cell are instances. VBIAS (varactor gates), VGATE (PMOS
# gates) and IREF (the mirror's input) are ports until the bias block makes
# them; the bench feeds them.
#
# The outputs' common mode steps about 0.45 V at EN, and every node coupled
# to them through a MIM and held through rppd takes that step. Two PMOS
# switches hold the varactor gates at VBIAS until the bias cell's RELEASE,
# so the step never rides on the gates' swing (doc/startup_sweep.md).

import dataclasses
import pathlib
import tomllib

from rakcell import cells, sizing

HOLD_SWITCH = (4.0, 2)      # PMOS width (um) and fingers


@dataclasses.dataclass(frozen=True)
class Vco:
    core:    sizing.Core
    tank:    dict
    spiral:  object
    top:     object = None

    PORTS = ("VDD", "VSS", "EN", "VTUNE", "B0", "B1", "OUTP", "OUTN", "IREF", "VBIAS", "VGATE")

    # Magic cannot extract the spiral, so rakcell extract writes the netlist
    holds_spiral = True

    @property
    def ports(self):
        kinds = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "OUTP": ("OUTPUT", "SIGNAL"),
                 "OUTN": ("OUTPUT", "SIGNAL")}
        return [(name, *kinds.get(name, ("INPUT", "SIGNAL"))) for name in self.PORTS]

    def spice(self, name):
        c = self.core
        length = _um(sizing.PAIR_LENGTH)
        n_width, n_dummy = _um(c.nmos_width), _um(2 * c.nmos_finger)
        p_width, p_dummy = _um(c.pmos_width), _um(2 * c.pmos_finger)
        side = _um(c.coupling_side)
        fixed = _um(self.tank["fixed_mim_side"])
        resistor = f"w={_um(c.gate_resistor[0])} l={_um(c.gate_resistor[1])}"
        hold = f"sg13_lv_pmos w={_um(HOLD_SWITCH[0])} l={length} ng={HOLD_SWITCH[1]}"
        s = self.spiral.deck_parameters()
        return "".join([
            f".subckt {name} {' '.join(self.PORTS)}\n",
            "* tail, EN switch and mirror\n",
            "XBIAS VDD VSS EN IREF TAIL RELEASE bias\n",
            "* cross-coupled NMOS pair with its dummies\n",
            f"XN1   OUTP OUTN VSS VSS sg13_lv_nmos w={n_width} l={length} ng={c.nmos_fingers}\n",
            f"XN2   OUTN OUTP VSS VSS sg13_lv_nmos w={n_width} l={length} ng={c.nmos_fingers}\n",
            f"XND   VSS VSS VSS VSS sg13_lv_nmos w={n_dummy} l={length} ng=2\n",
            "* PMOS pair, gates coupled through MIM and biased through rppd\n",
            f"XP1   OUTP GP TAIL TAIL sg13_lv_pmos w={p_width} l={length} ng={c.pmos_fingers}\n",
            f"XP2   OUTN GN TAIL TAIL sg13_lv_pmos w={p_width} l={length} ng={c.pmos_fingers}\n",
            f"XPD   TAIL TAIL TAIL TAIL sg13_lv_pmos w={p_dummy} l={length} ng=2\n",
            f"XCP   GP OUTN cap_cmim w={side} l={side}\n",
            f"XCN   GN OUTP cap_cmim w={side} l={side}\n",
            f"XRP   GP VGATE VSS rppd {resistor}\n",
            f"XRN   GN VGATE VSS rppd {resistor}\n",
            "* tank\n",
            f"XL    OUTP OUTN VSS inductor w={_um(s['w'])} s={_um(s['s'])} d={_um(s['d'])} nr_r={s['nr_r']}\n",
            f"XFP   OUTP VSS cap_cmim w={fixed} l={fixed}\n",
            f"XFN   OUTN VSS cap_cmim w={fixed} l={fixed}\n",
            "XVAR  OUTP OUTN VTUNE VBIAS VSS VARP VARN varactor\n",
            "* varactor gates held at VBIAS until RELEASE\n",
            f"XHP   VARP RELEASE VBIAS VDD {hold}\n",
            f"XHN   VARN RELEASE VBIAS VDD {hold}\n",
            "XBANK OUTP OUTN B0 B1 VDD VSS bank\n",
            f".ends {name}\n",
        ])


    def draw(self, layout, cell):
        from rakcell.blocks import vco_layout
        vco_layout.draw(self, layout, cell, self.top)


def _um(value):
    return f"{round(value, 4):g}u"


# sizes the layout reads from the design, each a positive number
CORE_SIZES = ("nmos_fingers", "pmos_fingers", "tail_fingers", "tail_length", "coupling_side", "nmos_finger",
              "pmos_finger", "tail_finger", "reference_fingers")
TANK_SIZES = ("fixed_mim_side", "lead_length")


def load(top=None):
    path = sizing.design_path(top)
    try:
        tank = tomllib.loads(pathlib.Path(path).read_text())["tank"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise sizing.SizingError(f"cannot read the tank of {path}: {error}") from error
    core = sizing.read_design(path)
    for name, value in [(n, getattr(core, n)) for n in CORE_SIZES] + [(n, tank.get(n)) for n in TANK_SIZES]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise sizing.SizingError(f"{path}: size {name} = {value!r} is not a positive number")
    if not (isinstance(core.gate_resistor, tuple) and len(core.gate_resistor) == 2
            and all(isinstance(v, (int, float)) and v > 0 for v in core.gate_resistor)):
        raise sizing.SizingError(f"{path}: size gate_resistor = {core.gate_resistor!r} is not two positive numbers")
    return Vco(core, tank, cells.load(tank.get("spiral", "spiral_vco"), top), top)
