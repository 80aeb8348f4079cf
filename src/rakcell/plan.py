# ==============================================================================
# plan.py : the VCO's frequency plan over corners, loads and L
# ==============================================================================
# Solves the fixed MIM and the scales of the varactor pair and the bank
# against the band-edge, overlap and MSB constraints, each corner
# with its own capacitances from models/tank_shifts.toml, whichever way they
# move the frequency. Capacitances are differential, in F, unless named.
#
# The varactor's large-signal C-V comes twice: at the swing row's 0.6 V floor
# for the band edges and overlaps, and at the tuning bench's swing of each
# corner for the tuning gain. The edges sit at the VTUNE ends, where the two
# differ by a fraction of a fF, and the tuning bench's measured corrections
# were taken against the first.

import dataclasses
import math
import pathlib
import tomllib

from rakcell import bench

ROOT   = pathlib.Path(__file__).resolve().parents[2]
SHIFTS = ROOT / "models" / "tank_shifts.toml"

BAND        = (2.44e9, 2.59e9)
LOAD        = 100e-15          # F on each output at most, S1
L_TOLERANCE = 0.02             # model and leads, S3 and T4
CORNERS     = ("tt", "slow", "fast", "ss_cold")
CODES       = ("00", "01", "10", "11")
MIM_AREA      = 1.5e-15        # F/um2, CMIMA, Process Specification 2.12
MIM_PERIMETER = 0.04e-15       # F/um, CMIMP
MIM_SIDE_MAX  = 75.0           # um, largest square MIM (MIM.g, 5625 um2)

# leads from the spiral's marker to the tank capacitors, S3
LEAD_LENGTH    = 30.0          # um, at most
TOPMETAL2      = 3.0           # um, TTM2, Process Specification 2.16

MARGIN_TARGET  = 0.01          # each binding margin, over the L tolerance and loads

# scale search, in steps, bounded by count
SCALES = tuple(round(0.50 + 0.05 * k, 2) for k in range(31))       # 0.50 to 2.00


class PlanError(RuntimeError):
    """Inputs that cannot be read, or constraints that do not close."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    mim:      float            # F of one MIM of the file's side
    core:     float
    varactor: tuple            # F at each VTUNE, slow swing
    bank:     dict             # code: F
    tuning:   tuple            # F at each VTUNE, the corner's tuning swing
    swing:    float            # V peak differential of TUNING


@dataclasses.dataclass(frozen=True)
class Inputs:
    vtunes:   tuple
    mim_side: float            # um
    corners:  dict             # name: Corner
    parts:    dict             # sizes the figures were measured on


def read_inputs(path=SHIFTS):
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlanError(f"cannot read the shift file {path}: {error}") from error
    try:
        vtunes = tuple(float(v) for v in data["conditions"]["vtunes"])
        side = float(data["conditions"]["mim_side_um"])
        corners = {}
        for name in CORNERS:
            entry = data["corner"][name]
            varactor = tuple(float(v) * 1e-15 for v in entry["varactor_ff"])
            tuning = tuple(float(v) * 1e-15 for v in entry["tuning_ff"])
            swing = float(entry["tuning_v"])
            bank = {code: float(entry["bank_ff"][code]) * 1e-15 for code in CODES}
            for kind, points in (("varactor", varactor), ("tuning", tuning)):
                if len(points) != len(vtunes):
                    raise PlanError(f"{path}: {name} has {len(points)} {kind} points for {len(vtunes)} VTUNE values")
            if not swing > 0:
                raise PlanError(f"{path}: {name} tuning swing {swing!r} V is not positive")
            corners[name] = Corner(float(entry["mim_ff"]) * 1e-15, float(entry["core_ff"]) * 1e-15, varactor, bank,
                                   tuning, swing)
        parts = {key: float(data["parts"][key]) for key in
                 ("varactor_fingers", "varactor_coupling_side", "bank_unit_side", "bank_switch_fingers")}
    except (KeyError, TypeError, ValueError) as error:
        raise PlanError(f"{path}: missing or garbled entry {error}") from error
    if vtunes[0] != 0.0 or vtunes[-1] != 1.2:
        raise PlanError(f"{path}: VTUNE must run from 0 to 1.2 V, not {vtunes[0]} to {vtunes[-1]}")
    return Inputs(vtunes, side, corners, parts)


# ------------------------------------------------------------------------------
# Measured corrections, U5
# ------------------------------------------------------------------------------

CORRECTIONS = ROOT / "models" / "tune_shifts.toml"


# The tuning bench reads each corner's frequencies lower than the plan by a
# nearly constant capacitance, the core's and the parts' large-signal excess
# over their small-signal figures; the plan adds it per corner.
EXTRA_RANGE = (-0.5e-12, 0.5e-12)


def read_corrections(path=CORRECTIONS):
    """Each corner's extra differential capacitance (F) measured by the tuning bench."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
        found = {name: float(data["corner"][name]["extra_ff"]) * 1e-15 for name in CORNERS}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlanError(f"cannot read the measured corrections {path}: {error}") from error
    for name, extra in found.items():
        if not EXTRA_RANGE[0] < extra < EXTRA_RANGE[1]:
            raise PlanError(f"{path}: {name} extra capacitance {extra * 1e15:.0f} fF is not inside "
                            f"the open range {EXTRA_RANGE[0] * 1e15:.0f} to {EXTRA_RANGE[1] * 1e15:.0f} fF")
    return found


# ------------------------------------------------------------------------------
# Leads and the inductor
# ------------------------------------------------------------------------------

def bar_inductance(length, width, thickness):
    """Partial self inductance of a rectangular bar (Grover), H; lengths in um."""
    l, g = length * 1e-4, (width + thickness) * 1e-4              # cm
    return 0.002 * l * (math.log(2 * l / g) + 0.5 + 0.2235 * g / l) * 1e-6


def mutual_inductance(length, distance):
    """Mutual inductance of two parallel filaments (Grover), H; lengths in um."""
    ratio = length / distance
    return (0.002 * length * 1e-4 * (math.log(ratio + math.sqrt(1 + ratio * ratio))
                                     - math.sqrt(1 + 1 / (ratio * ratio)) + 1 / ratio) * 1e-6)


def lead_loop(length, width, thickness, spacing):
    """Loop inductance of two parallel leads carrying opposite currents, H."""
    return 2 * (bar_inductance(length, width, thickness) - mutual_inductance(length, spacing))


def mim(side):
    """A square cap_cmim of SIDE um at tt, by area and perimeter, F."""
    return side * side * MIM_AREA + 4 * side * MIM_PERIMETER


# ------------------------------------------------------------------------------
# The plan
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Design:
    fixed:    float            # F, the fixed MIM of each output to ground at tt
    varactor: float            # scale of the varactor pair
    bank:     float            # scale of the bank


class Tank:
    """Frequencies of a design from the inputs, the spiral and its leads."""

    # The spiral's X/omega is tabulated from 1 to 5 GHz in 10 MHz steps
    # and read linearly between them, which keeps the scale search quick.
    GRID = tuple(1.0e9 + 1e7 * k for k in range(401))

    def __init__(self, inputs, spiral, leads, resistance_scale=1.0, correction=None):
        self.inputs = inputs
        self.spiral = spiral
        self.leads  = leads
        self.scale  = resistance_scale
        self.correction = correction or {corner: 0.0 for corner in CORNERS}
        self.table  = {}
        for corner in CORNERS:
            setting = bench.CORNERS[corner]
            self.table[corner] = [spiral.impedance(f, setting["rsh_tm2"], setting["temp"], resistance_scale).imag
                                  / (2 * math.pi * f) for f in self.GRID]

    def inductance(self, corner, frequency, tolerance):
        grid = self.GRID
        if not grid[0] <= frequency <= grid[-1]:
            raise PlanError(f"{frequency / 1e9:.3f} GHz lies outside the spiral table's "
                            f"{grid[0] / 1e9:g} to {grid[-1] / 1e9:g} GHz")
        k = min(int((frequency - grid[0]) / 1e7), len(grid) - 2)
        fraction = (frequency - grid[k]) / 1e7
        model = self.table[corner][k] + (self.table[corner][k + 1] - self.table[corner][k]) * fraction
        return model * (1 + tolerance) + self.leads

    def capacitance(self, design, corner, code, vtune_index, load, tuning=False):
        """Differential C; TUNING takes the varactor at the corner's tuning swing."""
        c = self.inputs.corners[corner]
        fixed = design.fixed * c.mim / mim(self.inputs.mim_side) / 2
        varactor = (c.tuning if tuning else c.varactor)[vtune_index]
        return (fixed + design.varactor * varactor + design.bank * c.bank[code]
                + c.core + load / 2 + self.correction[corner])

    def needed(self, corner, frequency, tolerance):
        """Differential C that puts resonance at FREQUENCY."""
        omega = 2 * math.pi * frequency
        return 1 / (omega * omega * self.inductance(corner, frequency, tolerance))

    def frequency(self, design, corner, code, vtune_index, load, tolerance, tuning=False):
        c = self.capacitance(design, corner, code, vtune_index, load, tuning)
        f = 2.5e9
        for _ in range(12):
            f = 1 / (2 * math.pi * math.sqrt(self.inductance(corner, f, tolerance) * c))
        return f


@dataclasses.dataclass(frozen=True)
class Margin:
    name:   str
    corner: str
    code:   str
    load:   float
    value:  float              # fraction of the edge frequency; negative is a miss


def margins(tank, design):
    """Every constraint's margin; the MSB constraint last."""
    last = len(tank.inputs.vtunes) - 1
    found = []
    for corner in CORNERS:
        f = tank.frequency(design, corner, "11", 0, 0.0, -L_TOLERANCE)
        found.append(Margin("band bottom", corner, "11", 0.0, BAND[0] / f - 1))
        f = tank.frequency(design, corner, "00", last, LOAD, L_TOLERANCE)
        found.append(Margin("band top", corner, "00", LOAD, f / BAND[1] - 1))
        for load in (0.0, LOAD):
            for upper, lower in zip(CODES, CODES[1:]):
                top_of_lower = tank.frequency(design, corner, lower, last, load, 0.0)
                bottom_of_upper = tank.frequency(design, corner, upper, 0, load, 0.0)
                found.append(Margin(f"overlap {upper}/{lower}", corner, f"{upper}/{lower}", load,
                                    top_of_lower / bottom_of_upper - 1))
    f = tank.frequency(design, "slow", "01", 0, LOAD, L_TOLERANCE)
    found.append(Margin("no MSB", "slow", "01", LOAD, f / BAND[0] - 1))
    return found


def binding(found):
    return [margin for margin in found if margin.name != "no MSB"]


def least(found):
    """The least margin; the first of equal ones."""
    return min(found, key=lambda margin: margin.value)


def fixed_for(tank, varactor, bank):
    """The fixed MIM at tt that balances the band's two edges, or None."""
    last = len(tank.inputs.vtunes) - 1
    low, high = 0.0, math.inf
    probe = Design(0.0, varactor, bank)
    for corner in CORNERS:
        per_fixed = tank.inputs.corners[corner].mim / mim(tank.inputs.mim_side) / 2
        bottom = tank.needed(corner, BAND[0], -L_TOLERANCE) - tank.capacitance(probe, corner, "11", 0, 0.0)
        top = tank.needed(corner, BAND[1], L_TOLERANCE) - tank.capacitance(probe, corner, "00", last, LOAD)
        low, high = max(low, bottom / per_fixed), min(high, top / per_fixed)
    if low > high:
        return None
    return math.sqrt(low * high) if low > 0 else high / 2


def solve(tank, target=MARGIN_TARGET):
    """The design of least varactor, then least bank, whose binding margins all reach TARGET.

    A larger varactor widens every margin but steepens Kvco, whose gate-bias
    noise (S5) sets the phase noise, and leaves a smaller MSB step for the
    MSB constraint (finding 4). So the plan takes the least varactor that
    holds TARGET, then the least bank, and fails with the best least margin
    found where none does.
    """
    best, closest = None, None
    for varactor in SCALES:
        for bank in SCALES:
            fixed = fixed_for(tank, varactor, bank)
            if fixed is None:
                continue
            design = Design(fixed, varactor, bank)
            found = margins(tank, design)
            worst = least(binding(found)).value
            if closest is None or worst > closest:
                closest = worst
            if worst >= target and (best is None or (varactor, bank) < best[0]):
                best = ((varactor, bank), design, found)
    if best is None:
        value = "no scale closes the band edges" if closest is None else \
            f"the best least margin is {100 * closest:.2f}% against {100 * target:.2f}%"
        raise PlanError(f"the frequency plan does not close: {value}")
    return best[1], best[2]


# ------------------------------------------------------------------------------
# Tuning gain and the varactor gate bias resistance, S5
# ------------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
OFFSET    = 1e6              # Hz, the phase-noise row's offset
LOADING   = 0.05             # of the spiral's g_tank at tt, most the gate resistors may add
RPPD_SHEET = 260.0           # ohm/sq, RSRPPD target, Process Specification 2.8
RPPD_WIDTH = 0.5             # um
RESISTORS  = (1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3)   # ohm, rppd up to 770 squares


def tuning_gain(tank, design, corner="tt"):
    """Largest |df/dVTUNE| over codes and VTUNE steps at the corner's tuning swing, Hz/V, no load, nominal L."""
    gain = 0.0
    volts = tank.inputs.vtunes
    for code in CODES:
        f = [tank.frequency(design, corner, code, k, 0.0, 0.0, tuning=True) for k in range(len(volts))]
        for k in range(len(volts) - 1):
            gain = max(gain, abs(f[k + 1] - f[k]) / (volts[k + 1] - volts[k]))
    return gain


def sideband(resistance, gain, node, temperature=300.15, offset=OFFSET):
    """FM sideband of both gates' bias resistors at OFFSET, dBc/Hz.

    Each gate moves half of the gain and the two are independent, so the
    frequency noise is gain^2 S_v / 2 and the sideband S_f / (2 offset^2).
    S_v is 4kTR under the pole of R with the gate node's capacitance.
    """
    pole = 2 * math.pi * offset * resistance * node
    density = 4 * BOLTZMANN * temperature * resistance / (1 + pole * pole)
    return 10 * math.log10(gain * gain * density / (4 * offset * offset))


def loading(resistance, coupling_ratio):
    """Differential conductance the two gate resistors put across the tank, S."""
    return coupling_ratio * coupling_ratio / (2 * resistance)


def gate_resistor(gain, node, coupling_ratio, g_tank):
    """(R, sideband, loading) of least sideband whose loading is within LOADING of g_tank."""
    allowed = [r for r in RESISTORS if loading(r, coupling_ratio) <= LOADING * g_tank]
    if not allowed:
        raise PlanError(f"every gate resistor of {RESISTORS[0]:g} to {RESISTORS[-1]:g} ohm loads the tank "
                        f"by more than {100 * LOADING:g}% of g_tank")
    best = min(allowed, key=lambda r: sideband(r, gain, node))
    return best, sideband(best, gain, node), loading(best, coupling_ratio)


# ------------------------------------------------------------------------------
# Part sizes
# ------------------------------------------------------------------------------

def mim_side(capacitance):
    """Side in um of the square cap_cmim of CAPACITANCE at tt, on the 0.01 um grid."""
    low, high = 1.0, MIM_SIDE_MAX
    if mim(high) < capacitance:
        raise PlanError(f"{capacitance * 1e15:.0f} fF needs a MIM over the largest, {MIM_SIDE_MAX:g} um square")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if mim(middle) < capacitance else (low, middle)
    return round(high, 2)


def part_sizes(design, parts):
    """New fields of the varactor and bank cells for the design's scales, and the scales they give.

    PARTS are the sizes the tank figures were measured on. The varactor
    scales by its fingers and its coupling MIM's area together, the bank by
    its unit MIM's area and its switches' fingers together, so each part's
    capacitance and the ratios inside it keep their shape.
    """
    fingers = max(1, round(parts["varactor_fingers"] * design.varactor))
    varactor_scale = fingers / parts["varactor_fingers"]
    coupling = round(parts["varactor_coupling_side"] * math.sqrt(varactor_scale), 2)
    unit = round(parts["bank_unit_side"] * math.sqrt(design.bank), 2)
    bank_scale = mim(unit) / mim(parts["bank_unit_side"])
    switch = max(1, round(parts["bank_switch_fingers"] * bank_scale))
    return ({"fingers": fingers, "coupling_width": coupling, "coupling_length": coupling},
            {"unit_width": unit, "unit_length": unit, "switch_fingers": switch},
            Design(design.fixed, varactor_scale, bank_scale))


# ------------------------------------------------------------------------------
# Resonance by .ac, the second simulation of the plan
# ------------------------------------------------------------------------------

TANK_DECK = ROOT / "benches" / "core" / "tank_ac.sp"


def resonance(rows):
    """Frequency where the tank's reactance falls through zero, from (f, R, X) rows."""
    crossings = [(a, b) for a, b in zip(rows, rows[1:]) if a[2] > 0 >= b[2]]
    if len(crossings) != 1:
        raise PlanError(f"the tank's reactance falls through zero {len(crossings)} times in the sweep")
    (f0, _, x0), (f1, _, x1) = crossings[0]
    return f0 + (f1 - f0) * x0 / (x0 - x1)
