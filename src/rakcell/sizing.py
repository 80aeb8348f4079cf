# ==============================================================================
# sizing.py : hand sizing of the VCO core, headroom first
# ==============================================================================
# Headroom comes first: the tail and its headroom, then the spiral's loss,
# the widths for alpha_g and the gm balance, and the bias budget. Every device figure comes from the committed gm/Id
# tables; every spiral figure from the spiral model. Lengths in um, currents
# in A, capacitances in F unless a name says otherwise.

import dataclasses
import math
import pathlib
import tomllib

from rakcell import bench, cells, gmid, plan
from rakcell.spiral_model import Spiral
from rakcell.tank import VBIAS as VARACTOR_BIAS

ROOT   = pathlib.Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "vco.toml"

# ------------------------------------------------------------------------------
# Specification and design choices
# ------------------------------------------------------------------------------

TAIL_CURRENT     = 2.4e-3        # A, bias row 2.4 mA +/- 15%
TAIL_RANGE       = (2.04e-3, 2.76e-3)
REFERENCE_BUDGET = 0.2e-3        # A, reference and replicas (finding 10)
ALPHA_FLOOR      = 2.0
ALPHA_MARGIN     = 1.1           # over the floor, with the series R raised
RESISTANCE_SCALE = 1.35          # fourth review, U2
RATIO_RANGE      = (0.8, 1.25)
HEADROOM_FLOOR   = 0.05          # V over the tail's Vdsat (section 6.2)
LOW_FREQUENCY    = 2.2e9         # Hz, the slow corner's lowest band frequency, an estimate
TAIL_RIPPLE      = 0.05          # tail current change for 100 mV of its Vds
PAIR_LENGTH      = 0.13
NMOS_FINGER      = 5.0
PMOS_FINGER      = 5.0
TAIL_FINGER      = 10.0
TAIL_GM_ID       = 12.0          # 1/V, moderate inversion for a low Vdsat
TAIL_LENGTHS     = (0.25, 0.5, 1.0)
COUPLING_SIDE    = 36.0          # um, square MIM from PMOS gate to output
GATE_RESISTOR    = (0.5, 7.7)    # um, rppd width and length, about 4 kohm
REFERENCE_FINGERS = 8            # tail fingers in the mirror's input
ITERATIONS       = 20            # coupling ratio against gate capacitance
BIAS_STEPS       = 60            # PMOS gate bias from 0 to 0.6 V in 10 mV

# The tail and PMOS gates settle with time constants of about 10 ns
# (doc/vco_design.md, section 11). One 12 uA reference finger left the
# 2,000 um tail gate 77 ns at tt, and 20 kohm on the 1.9 pF coupling MIM left
# the PMOS gates 49 ns at slow.

# Loss of the tank parts besides the spiral at slow, differential: the bank at
# code 11, omega C / Q = 0.17 mS from run tank_parts 2026-12-25 03:02 UTC at
# commit 8b6c3a7 (doc/tank_parts.md, Table 3.1), the two varactor gate
# resistors at most 1/(2 R) = 0.05 mS at 10 kohm, and the two PMOS gate
# resistors at most 0.11 mS at the 4.48 kohm that ngspice gives at slow.
PARTS_CONDUCTANCE = 0.33e-3

CORNERS = ("tt", "slow", "fast", "ss_cold")


class SizingError(RuntimeError):
    """A constraint the sizing cannot meet; the message names it and its value."""


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def _table(device, length, corner):
    try:
        return gmid.load(device, length, corner, gmid.MODELS)
    except gmid.GmIdError as error:
        raise SizingError(f"gm/Id table: {error}") from error


def at_current(table, id_per_um, vds):
    """The table point where the current density is ID_PER_UM, by bisection on Vgs."""
    curve = table.curve(vds)
    low, high = curve.points[0].vgs, curve.points[-1].vgs
    if not curve.at_vgs(low).id_per_um < id_per_um < curve.at_vgs(high).id_per_um:
        raise SizingError(f"{table.where}: {id_per_um:.4g} A/um lies outside the table at Vds {vds} V")
    for _ in range(60):
        middle = (low + high) / 2
        if curve.at_vgs(middle).id_per_um < id_per_um:
            low = middle
        else:
            high = middle
    return curve.at_vgs((low + high) / 2)


def spiral_of(top=None):
    """The spiral model of the VCO's spiral cell."""
    design = cells.load("spiral_vco", top)
    return Spiral(turns=design.turns, width=design.width, spacing=design.spacing,
                  inner_diameter=design.inner_diameter)


def conductance(spiral, corner, scale=1.0, frequency=LOW_FREQUENCY):
    setting = bench.CORNERS[corner]
    return spiral.tank_conductance(frequency, setting["rsh_tm2"], setting["temp"], scale)


# ------------------------------------------------------------------------------
# The design
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Core:
    nmos_fingers:   int
    pmos_fingers:   int
    tail_fingers:   int
    tail_length:    float
    coupling_side:  float
    gate_bias:      float          # V, PMOS gates through rppd
    nmos_finger:    float = NMOS_FINGER
    pmos_finger:    float = PMOS_FINGER
    tail_finger:    float = TAIL_FINGER
    reference_fingers: int = REFERENCE_FINGERS
    gate_resistor:  tuple = GATE_RESISTOR   # um, rppd width and length

    @property
    def nmos_width(self):
        return self.nmos_fingers * self.nmos_finger

    @property
    def pmos_width(self):
        return self.pmos_fingers * self.pmos_finger

    @property
    def tail_width(self):
        return self.tail_fingers * self.tail_finger

    @property
    def reference_current(self):
        return TAIL_CURRENT * self.reference_fingers / self.tail_fingers


def gate_capacitance(point, width):
    """PMOS gate node: intrinsic Cgg and the overlaps, the drain's doubled.

    The drain moves against the gate, so its overlap counts twice (Miller):
    Cgs,ol + 2 Cgd,ol = 1.5 of both overlaps.
    """
    return width * (point.cgg_per_um + 1.5 * point.cov_per_um)


def coupling_ratio(coupling, gate):
    return coupling / (coupling + gate)


def _fingers(width, finger, multiple):
    return max(multiple, multiple * math.ceil(width / finger / multiple - 1e-9))


def size(top=None):
    """The core, sized at the slow corner; SizingError where a constraint cannot close."""
    spiral = spiral_of(top)

    # 1 tail: length for its output resistance, width for a low Vdsat
    tail_length = None
    for length in TAIL_LENGTHS:
        ripples = [_table("sg13_lv_pmos", length, corner).at_gm_id(TAIL_GM_ID, 0.3).gds_per_id * 0.1
                   for corner in ("slow", "ss_cold")]
        if max(ripples) <= TAIL_RIPPLE:
            tail_length = length
            break
    if tail_length is None:
        raise SizingError(f"no tail length of {TAIL_LENGTHS} um holds its current within "
                          f"{100 * TAIL_RIPPLE:g}% for 100 mV of Vds")
    tail_point = _table("sg13_lv_pmos", tail_length, "slow").at_gm_id(TAIL_GM_ID, 0.3)
    tail_fingers = _fingers(TAIL_CURRENT / tail_point.id_per_um, TAIL_FINGER, 2)

    # 2 the spiral's loss with the series resistance raised
    needed = ALPHA_FLOOR * ALPHA_MARGIN * conductance(spiral, "slow", RESISTANCE_SCALE)

    # 3 widths, the PMOS gain counted through its coupling ratio
    side = TAIL_RANGE[0] / 2
    nmos = _table("sg13_lv_nmos", PAIR_LENGTH, "slow")
    pmos = _table("sg13_lv_pmos", PAIR_LENGTH, "slow")
    coupling = plan.mim(COUPLING_SIDE)
    k = 0.9
    for _ in range(ITERATIONS):
        gm_n = 2 * needed / (1 + math.sqrt(k))
        gm_p = gm_n / math.sqrt(k)
        point_n = nmos.at_gm_id(gm_n / side, 0.6)
        point_p = pmos.at_gm_id(gm_p / side, 0.2)
        width_p = side / point_p.id_per_um
        k = coupling_ratio(coupling, gate_capacitance(point_p, width_p))
    nmos_fingers = _fingers(side / point_n.id_per_um, NMOS_FINGER, 4)

    # PMOS against the NMOS as drawn, for the device ratio 1/sqrt(k)
    gm_n = at_current(nmos, side / (nmos_fingers * NMOS_FINGER), 0.6).gm_per_id * side
    for _ in range(ITERATIONS):
        point_p = pmos.at_gm_id(gm_n / math.sqrt(k) / side, 0.2)
        width_p = side / point_p.id_per_um
        k = coupling_ratio(coupling, gate_capacitance(point_p, width_p))
    pmos_fingers = max(4, 4 * round(width_p / PMOS_FINGER / 4))

    # The PMOS gate bias sets the tail node. It is stepped in 10 mV to give the
    # most to the least of four margins: the tail's headroom over its Vdsat
    # and the PMOS pair's Vsd over its own, at slow and at ss -40 C.
    trial = Core(nmos_fingers, pmos_fingers, tail_fingers, tail_length, COUPLING_SIDE, 0.0)
    best, gate_bias = None, None
    for step in range(BIAS_STEPS + 1):
        bias = round(step * 0.01, 2)
        trial = dataclasses.replace(trial, gate_bias=bias)
        least = min(margin for corner in ("slow", "ss_cold")
                    for margin in margins(predict(trial, corner, top=top)))
        if best is None or least > best:
            best, gate_bias = least, bias
    if best < HEADROOM_FLOOR:
        raise SizingError(f"no PMOS gate bias leaves {HEADROOM_FLOOR * 1e3:.0f} mV to both the tail and the "
                          f"PMOS pair at slow and ss -40 C; the best is {best * 1e3:.0f} mV")
    return Core(nmos_fingers, pmos_fingers, tail_fingers, tail_length, COUPLING_SIDE, gate_bias)


# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Prediction:
    corner:       str
    option:       str            # "direct" or "coupled"
    tail_current: float
    tail_node:    float          # V
    headroom:     float          # V over the tail's Vdsat
    gm_n:         float
    gm_p:         float
    k:            float
    alpha:        float
    ratio:        float          # k gm_p / gm_n
    device_ratio: float          # gm_p / gm_n
    capacitance:  float          # F, gate part of the core's differential capacitance
    pmos_vds:     float = 0.3    # V, PMOS pair source to drain
    pmos_vdsat:   float = 0.0    # V


def predict(core, corner, option="coupled", tail_current=TAIL_CURRENT, nmos_scale=1.0, resistance_scale=1.0,
            top=None, frequency=LOW_FREQUENCY):
    """The core's figures at CORNER from the tables, at TAIL_CURRENT, g_tank at FREQUENCY."""
    setting = bench.CORNERS[corner]
    side  = tail_current / 2
    nmos  = _table("sg13_lv_nmos", PAIR_LENGTH, corner)
    pmos  = _table("sg13_lv_pmos", PAIR_LENGTH, corner)
    width_n = core.nmos_width * nmos_scale
    tail    = at_current(_table("sg13_lv_pmos", core.tail_length, corner), tail_current / core.tail_width, 0.3)
    if option not in ("direct", "coupled"):
        raise SizingError(f"unknown core option {option!r}")

    # outputs at the NMOS Vgs; the PMOS Vsd is what the tail node leaves above them
    vds_n, vds_p = 0.6, 0.3
    for _ in range(ITERATIONS):
        point_n = at_current(nmos, side / width_n, _within(vds_n))
        point_p = at_current(pmos, side / core.pmos_width, _within(vds_p))
        if option == "direct":
            k = 1.0
            node = point_n.vgs + point_p.vgs
        else:
            k = coupling_ratio(plan.mim(core.coupling_side), gate_capacitance(point_p, core.pmos_width))
            node = core.gate_bias + point_p.vgs
        vds_n, vds_p = point_n.vgs, node - point_n.vgs

    gm_n = point_n.gm_per_id * side
    gm_p = point_p.gm_per_id * side
    g_tank = conductance(spiral_of(top), corner, resistance_scale, frequency)
    capacitance = (width_n * (point_n.cgg_per_um + 2 * point_n.cov_per_um)
                   + k * k * gate_capacitance(point_p, core.pmos_width)) / 2
    return Prediction(corner, option, tail_current, node, setting["vdd"] - node - tail.vdsat, gm_n, gm_p, k,
                      (gm_n + k * gm_p) / 2 / g_tank, k * gm_p / gm_n, gm_p / gm_n, capacitance, vds_p,
                      point_p.vdsat)


TABLE_VDS = (0.2, 0.6)


def _within(vds):
    return min(max(vds, TABLE_VDS[0]), TABLE_VDS[1])


def slow_swing(core, resistance_scale=1.0, tail_current=TAIL_RANGE[0], top=None):
    """Peak differential swing at slow, current-limited: (4/pi) I R_p."""
    g = conductance(spiral_of(top), "slow", resistance_scale) + PARTS_CONDUCTANCE
    return 4 / math.pi * tail_current / g


def margins(prediction):
    """Tail headroom and PMOS pair Vsd over Vdsat, V."""
    return prediction.headroom, prediction.pmos_vds - prediction.pmos_vdsat


def check(prediction):
    """Each constraint the prediction misses, as text; empty when all hold."""
    misses = []
    if prediction.pmos_vds < prediction.pmos_vdsat:
        misses.append(f"PMOS pair Vsd {prediction.pmos_vds * 1e3:.0f} mV under its Vdsat "
                      f"{prediction.pmos_vdsat * 1e3:.0f} mV: out of saturation")
    if prediction.headroom < HEADROOM_FLOOR:
        misses.append(f"headroom {prediction.headroom * 1e3:.0f} mV under {HEADROOM_FLOOR * 1e3:.0f} mV")
    if not TAIL_RANGE[0] <= prediction.tail_current <= TAIL_RANGE[1]:
        misses.append(f"tail current {prediction.tail_current * 1e3:.3f} mA outside 2.04 to 2.76 mA")
    if prediction.alpha < ALPHA_FLOOR:
        misses.append(f"alpha_g {prediction.alpha:.3f} under {ALPHA_FLOOR}")
    for name, value in (("gm_ratio", prediction.ratio), ("device ratio", prediction.device_ratio)):
        if not RATIO_RANGE[0] <= value <= RATIO_RANGE[1]:
            misses.append(f"{name} {value:.3f} outside 0.8 to 1.25")
    return misses


def worst(predictions, key):
    """The prediction with the least KEY; the first of equal ones."""
    return min(predictions, key=lambda prediction: getattr(prediction, key))


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

def design_text(core):
    lines = [
        "# " + "=" * 78,
        "# vco.toml : sized VCO core, written by 'rakcell size'",
        "# " + "=" * 78,
        "# Generated by rakcell size (src/rakcell/sizing.py); do not edit. The tank's",
        "# capacitances are added by the frequency plan.",
        "",
        'block = "vco"',
        "",
        "[core]",
        f"nmos_finger_width  = {core.nmos_finger}",
        f"nmos_fingers       = {core.nmos_fingers}",
        f"pmos_finger_width  = {core.pmos_finger}",
        f"pmos_fingers       = {core.pmos_fingers}",
        f"pair_length        = {PAIR_LENGTH}",
        f"coupling_side      = {core.coupling_side}",
        f"gate_bias_v        = {core.gate_bias}",
        f"gate_resistor      = [{core.gate_resistor[0]}, {core.gate_resistor[1]}]",
        "",
        "[tail]",
        f"current_ma         = {TAIL_CURRENT * 1e3}",
        f"finger_width       = {core.tail_finger}",
        f"fingers            = {core.tail_fingers}",
        f"length             = {core.tail_length}",
        f"reference_fingers  = {core.reference_fingers}",
        "",
        "[spiral]",
        'cell               = "spiral_vco"',
        "",
    ]
    return "\n".join(lines)


def design_path(top=None):
    return pathlib.Path(top or ROOT) / "designs" / "vco.toml"


def read_design(path=DESIGN):
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
        c, t = data["core"], data["tail"]
        return Core(c["nmos_fingers"], c["pmos_fingers"], t["fingers"], t["length"], c["coupling_side"],
                    c["gate_bias_v"], c["nmos_finger_width"], c["pmos_finger_width"], t["finger_width"],
                    t["reference_fingers"], tuple(c["gate_resistor"]))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"cannot read design {path}: {error}") from error


# ------------------------------------------------------------------------------
# Schematic operating point, the second simulation of the predictions
# ------------------------------------------------------------------------------

STUDY_DECK = ROOT / "benches" / "core" / "core_op.sp"
FIGURES = ["op.v_tail", "op.v_out", "op.i_tail", "op.vdsat_tail", "op.gm_n", "op.gm_p", "op.vdsat_p",
           "op.i_supply", "ac.g_core", "ac.b_core", "ac.k"]


STUDY_FREQUENCY = 2.5e9         # Hz, the study's admittance point


def study_fields(core, corner, option, nmos_scale=1.0, frequency=STUDY_FREQUENCY):
    fields = {
        "FREQUENCY":    f"{frequency:.6g}",
        "VDD":          bench.CORNERS[corner]["vdd"],
        "IREF":         f"{core.reference_current:.6g}",
        "REFERENCE_WIDTH":   round(core.tail_finger * core.reference_fingers, 4),
        "REFERENCE_FINGERS": core.reference_fingers,
        "TAIL_WIDTH":   core.tail_width,
        "TAIL_FINGERS": core.tail_fingers,
        "TAIL_LENGTH":  core.tail_length,
        "NMOS_WIDTH":   round(core.nmos_width * nmos_scale, 4),
        "NMOS_FINGERS": core.nmos_fingers,
        "NMOS_LENGTH":  PAIR_LENGTH,
        "PMOS_WIDTH":   core.pmos_width,
        "PMOS_FINGERS": core.pmos_fingers,
        "PMOS_LENGTH":  PAIR_LENGTH,
    }
    if option == "direct":
        fields.update(GATE_P="outn", GATE_N="outp", COUPLING="* PMOS gates on the outputs")
    elif option == "coupled":
        side = core.coupling_side
        width, length = core.gate_resistor
        fields.update(GATE_P="gp", GATE_N="gn", COUPLING="\n".join([
            f"XCP   gp outn cap_cmim w={side}u l={side}u",
            f"XCN   gn outp cap_cmim w={side}u l={side}u",
            f"XRP   gp vgp 0 rppd w={width}u l={length}u",
            f"XRN   gn vgp 0 rppd w={width}u l={length}u",
            f"VGP   vgp 0 dc {core.gate_bias}"]))
    else:
        raise SizingError(f"unknown core option {option!r}")
    return fields


def study_deck(core, corner, option, nmos_scale=1.0, frequency=STUDY_FREQUENCY):
    try:
        return bench.filled(STUDY_DECK, corner, study_fields(core, corner, option, nmos_scale, frequency))
    except bench.DeckError as error:
        raise SizingError(str(error)) from error


def simulated(lines, corner, option, top=None):
    """A Prediction of the same fields from a study run's printed figures."""
    f = bench.figures(lines, FIGURES, f"core {option} at {corner}")
    setting = bench.CORNERS[corner]
    k = f["ac.k"] if option == "coupled" else 1.0
    g_tank = conductance(spiral_of(top), corner)
    capacitance = f["ac.b_core"] / (2 * math.pi * STUDY_FREQUENCY)
    return Prediction(corner, option, f["op.i_tail"], f["op.v_tail"],
                      setting["vdd"] - f["op.v_tail"] - f["op.vdsat_tail"], f["op.gm_n"], f["op.gm_p"], k,
                      (f["op.gm_n"] + k * f["op.gm_p"]) / 2 / g_tank, k * f["op.gm_p"] / f["op.gm_n"],
                      f["op.gm_p"] / f["op.gm_n"], capacitance, f["op.v_tail"] - f["op.v_out"],
                      f["op.vdsat_p"]), f


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _line(prediction):
    return (f"{prediction.corner:8s} {prediction.option:8s} tail {prediction.tail_current * 1e3:6.3f} mA  "
            f"node {prediction.tail_node:5.3f} V  headroom {prediction.headroom * 1e3:5.0f} mV  "
            f"gm_n {prediction.gm_n * 1e3:5.2f} mS  gm_p {prediction.gm_p * 1e3:5.2f} mS  k {prediction.k:5.3f}  "
            f"alpha_g {prediction.alpha:5.2f}  gm_ratio {prediction.ratio:5.3f}  "
            f"device_ratio {prediction.device_ratio:5.3f}  PMOS Vsd {prediction.pmos_vds:5.3f} V "
            f"over Vdsat {prediction.pmos_vdsat:5.3f} V  C_core {prediction.capacitance * 1e15:5.0f} fF")


def report(core, top=None):
    """(lines, misses) of the printed predictions; misses of the chosen option fail."""
    lines = [f"nmos {core.nmos_fingers} x {core.nmos_finger} um, pmos {core.pmos_fingers} x {core.pmos_finger} um, "
             f"L {PAIR_LENGTH} um; tail {core.tail_fingers} x {core.tail_finger} um, L {core.tail_length} um; "
             f"coupling MIM {core.coupling_side} um square ({plan.mim(core.coupling_side) * 1e12:.3f} pF); "
             f"PMOS gate bias {core.gate_bias} V",
             f"reference {core.reference_current * 1e6:.2f} uA into {core.reference_fingers} tail fingers, "
             f"budget for reference and replicas {REFERENCE_BUDGET * 1e3:.1f} mA"]
    misses = []
    for option in ("coupled", "direct"):
        for corner in CORNERS:
            prediction = predict(core, corner, option, top=top)
            lines.append(_line(prediction))
            for miss in check(prediction):
                lines.append(f"  {option} at {corner}: {miss}")
                if option == "coupled":
                    misses.append(f"{corner}: {miss}")

    quartered = predict(core, "slow", nmos_scale=0.25, top=top)
    lines.append(f"nmos quartered at slow: alpha_g {quartered.alpha:.2f}, gm_ratio {quartered.ratio:.3f}, "
                 f"device_ratio {quartered.device_ratio:.3f} (0.8 to 1.25), PMOS Vsd {quartered.pmos_vds:.3f} V")
    lines += [f"  {miss}; the tables hold no triode, so the study's simulation decides"
              for miss in check(quartered) if "PMOS pair" in miss]
    raised = predict(core, "slow", resistance_scale=RESISTANCE_SCALE, top=top)
    least  = predict(core, "slow", tail_current=TAIL_RANGE[0], resistance_scale=RESISTANCE_SCALE, top=top)
    swing  = slow_swing(core, RESISTANCE_SCALE, top=top)
    lines.append(f"series R x {RESISTANCE_SCALE} at slow: alpha_g {raised.alpha:.2f} at 2.4 mA, "
                 f"{least.alpha:.2f} at 2.04 mA; slow swing {swing:.3f} V at 2.04 mA "
                 f"({slow_swing(core, top=top):.3f} V with the model's R)")
    if swing < 0.6:
        lines.append(f"  shortfall: the slow swing with the series R raised is {swing:.3f} V, under the 0.6 V row")
    return lines, misses


# ------------------------------------------------------------------------------
# Frequency plan
# ------------------------------------------------------------------------------

PART_TITLES = {"varactor": "MOS varactor pair of the VCO tank", "bank": "two-bit switched MIM bank of the VCO tank"}


@dataclasses.dataclass
class Tank:
    design:    plan.Design       # as drawn
    margins:   list
    raised:    list              # with the spiral's series R raised
    leads:     float             # H
    gain:      float             # Hz/V
    resistor:  float             # ohm, each varactor gate
    sideband:  float             # dBc/Hz at 1 MHz
    loading:   float             # S
    varactor:  dict              # new fields
    bank:      dict


def tank_plan(top=None, shifts=plan.SHIFTS):
    """The frequency plan on the committed tank capacitances; PlanError where it cannot close."""
    inputs = plan.read_inputs(shifts)
    spiral = spiral_of(top)
    drawn  = cells.load("spiral_vco", top)
    leads  = plan.lead_loop(plan.LEAD_LENGTH, drawn.width, plan.TOPMETAL2, drawn.spacing + drawn.width)
    extra  = plan.read_corrections()
    tank   = plan.Tank(inputs, spiral, leads, correction=extra)
    solved, _ = plan.solve(tank)

    # the scales the drawn parts give, with the fixed MIM balanced again for them
    varactor = cells.load("varactor", top)
    varactor_fields, bank_fields, built = plan.part_sizes(solved, inputs.parts)
    fixed = plan.fixed_for(tank, built.varactor, built.bank)
    if fixed is None:
        raise plan.PlanError("the band edges do not close at the part sizes as drawn")
    built = plan.Design(fixed, built.varactor, built.bank)
    found = plan.margins(tank, built)
    raised = plan.margins(plan.Tank(inputs, spiral, leads, RESISTANCE_SCALE, extra), built)

    # gate node: the coupling MIM and the varactor's inversion capacitance
    coupling = plan.mim(varactor_fields["coupling_width"])
    cox = 3.9 * 8.854e-12 / 2.65e-9 * 1e-12                            # F/um2, TGOXPW
    channel = cox * varactor.finger_width * varactor.finger_length * varactor_fields["fingers"]
    # loading is worst where the varactor is depleted and the gate follows its
    # output wholly, so the coupling ratio is taken as 1
    gain = plan.tuning_gain(tank, built)
    resistor, band, load = plan.gate_resistor(gain, coupling + channel, 1.0,
                                              spiral.tank_conductance(2.5e9, 0.011, 27.0))
    varactor_fields["bias_length"] = round(resistor / plan.RPPD_SHEET * varactor.bias_width, 2)
    return Tank(built, found, raised, leads, gain, resistor, band, load, varactor_fields, bank_fields)


def tank_text(result, fixed_side):
    return "\n".join([
        "",
        "[tank]",
        f"fixed_mim_side     = {fixed_side}",
        f"varactor_scale     = {result.design.varactor:.4f}",
        f"bank_scale         = {result.design.bank:.4f}",
        f"varactor_bias_v    = {VARACTOR_BIAS}",
        f"gate_resistor_ohm  = {result.resistor:g}",
        f"lead_length        = {plan.LEAD_LENGTH}",
        f"lead_inductance_ph = {result.leads * 1e12:.2f}",
        "",
    ])


def tank_report(result):
    lines = [f"leads: two of {plan.LEAD_LENGTH:g} um, loop inductance {result.leads * 1e12:.2f} pH",
             f"fixed MIM {result.design.fixed * 1e15:.1f} fF on each output, varactor scale "
             f"{result.design.varactor:.3f}, bank scale {result.design.bank:.3f}"]
    for margin in sorted(result.margins, key=lambda m: (m.name, m.corner, m.load)):
        lines.append(f"  {margin.name:14s} {margin.corner:8s} code {margin.code:5s} load "
                     f"{margin.load * 1e15:3.0f} fF  margin {100 * margin.value:6.2f}%")
    worst = plan.least(plan.binding(result.margins))
    lines.append(f"least binding margin {100 * worst.value:.2f}%: {worst.name} at {worst.corner}, "
                 f"code {worst.code}, load {worst.load * 1e15:.0f} fF")
    msb = next(m for m in result.margins if m.name == "no MSB")
    if msb.value <= 0:
        lines.append(f"  miss: without the MSB, code 01 at slow with 100 fF reaches {100 * -msb.value:.2f}% "
                     "below 2.44 GHz, so msb_cap_removed cannot fail coverage at slow")
    raised = plan.least(plan.binding(result.raised))
    lines.append(f"series R x {RESISTANCE_SCALE}: least binding margin {100 * raised.value:.2f}% "
                 f"({raised.name} at {raised.corner})")
    lines.append(f"Kvco {result.gain / 1e6:.0f} MHz/V at tt; varactor gate resistor {result.resistor:g} ohm: "
                 f"FM sideband {result.sideband:.1f} dBc/Hz at 1 MHz, loading {result.loading * 1e6:.1f} uS")
    return lines


def write_part(name, fields, top=None):
    """Rewrite designs/NAME.toml with FIELDS from the plan, other fields kept."""
    path = pathlib.Path(top or ROOT) / "designs" / f"{name}.toml"
    data = tomllib.loads(path.read_text())
    parameters = dict(data["parameters"], **fields)
    width = max(len(key) for key in parameters)
    lines = ["# " + "=" * 78, f"# {name}.toml : {PART_TITLES[name]}", "# " + "=" * 78,
             "# Sizes written by rakcell size from the frequency plan (src/rakcell/plan.py)",
             "# on the tank capacitances of models/tank_shifts.toml; do not edit.", "",
             f'primitive = "{data["primitive"]}"', "", "[parameters]"]
    for key, value in parameters.items():
        lines.append(f"{key.ljust(width)} = {value}")
    path.write_text("\n".join(lines) + "\n")


def main(top=None, out=DESIGN):
    core = size(top)
    pathlib.Path(out).write_text(design_text(core))
    lines, misses = report(core, top)
    result = tank_plan(top)
    fixed_side = plan.mim_side(result.design.fixed)
    pathlib.Path(out).write_text(design_text(core) + tank_text(result, fixed_side))
    for name, fields in (("varactor", result.varactor), ("bank", result.bank)):
        write_part(name, fields, top)
    lines += tank_report(result) + [f"fixed MIM side {fixed_side} um on each output"]
    print("\n".join(lines))
    print(f"wrote {out}, designs/varactor.toml, designs/bank.toml")
    return 1 if misses else 0
