# ==============================================================================
# spiral_model.py : lumped pi model of the octagonal spiral
# ==============================================================================
# Sources: SG13G2 Process Specification Rev. 1.2 (PS) and SG13G2 Layout Rules
# Rev. 0.4 (LR) by section, and Mohan et al. (1999) for the inductance.
# Geometry follows the spiral contract shared with the layout: lengths in um
# at the Python interface, metres inside the formulas and in SPICE.
#
# Every formula below is written once and evaluated two ways: with floats for
# the Python model, and with SPICE text for models/inductor.lib, so the two
# cannot drift apart. Only the standard library is imported here.

import dataclasses
import math
import pathlib
import sys

from rakcell import kit
from rakcell.bench import SimulationError, run_deck
from rakcell.units import RangeError, check, count, quantity

# ------------------------------------------------------------------------------
# Physical constants, SI
# ------------------------------------------------------------------------------

MU0  = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# ------------------------------------------------------------------------------
# Current-sheet inductance, Mohan et al. (1999), octagon
# ------------------------------------------------------------------------------

C1 = 1.07
C2 = 2.29
C3 = 0.0
C4 = 0.19

# ------------------------------------------------------------------------------
# Process facts, SI
# ------------------------------------------------------------------------------

T0            = 27.0         # C, PS 1.2 and A.af: T0 = 300 K
TC_TM2        = 3800e-6      # 1/K, PS 2.13 TC1RSTM2
RSH_TM1       = 0.018        # ohm/sq, PS 2.13 RSTM1 target
TC_TM1        = 3700e-6      # 1/K, PS 2.13 TC1RSTM1
R_TOPVIA2     = 1.1          # ohm a via, PS 2.14 RTV2 target, no TC given
THICK_TM2     = 3.0e-6       # PS 2.16 TTM2
CAP_TM2_TM1   = 13e-6        # F/m2 = 13 aF/um2, PS 2.17 CATOPMET2
EPS_OXIDE     = 4.1          # PS 1.1, eR of each isolator
EPS_SILICON   = 11.9         # PS 1.1, Fig. 1.1.2
RHO_SUBSTRATE = 0.50         # ohm m = 50 ohm cm, PS 2.13 RSBLK

# TopMetal2 down to the substrate, PS 2.16, nm
OXIDE_LAYERS = {
    "TILTM2":  2800, "TTM1":  2000, "TILDTM1": 850,
    "TMET5":    490, "TILD4":  540, "TMET4":   490, "TILD3": 540,
    "TMET3":    490, "TILD2":  540, "TMET2":   490, "TILD1": 540,
    "TMET1":    420, "TILD0":  640,
}
# The field oxide under the marker (400 nm, Fig. 1.1.2) is left out, so Cox
# is about 4% high. Metal levels count as oxide since the marker keeps them empty.
OXIDE_STACK = sum(OXIDE_LAYERS.values()) * 1e-9

# TopVia2 arrays, LR 5.24
TOPVIA2_SIZE    = 0.90e-6    # TV2.a
TOPVIA2_SPACE   = 1.06e-6    # TV2.b
TOPVIA2_ENCLOSE = 0.50e-6    # TV2.c, TV2.d

# ------------------------------------------------------------------------------
# Contract geometry
# ------------------------------------------------------------------------------

MARGIN      = 15e-6                      # each lead inside the marker
PERIMETER   = 8 * math.tan(math.pi / 8)  # octagon perimeter over across-flats
F_ALIGN     = 2.5e9                      # L of the series branch equals Mohan here
NUDGE       = 1e-6                       # via count at an exact fit rounds up
R_FLOOR     = 1e-6                       # ngspice refuses a zero resistor (one turn)

# ------------------------------------------------------------------------------
# Corners of the locked limits file
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":   (0.011,  27.0),
    "slow": (0.0145, 85.0),
    "fast": (0.0075, -40.0),
}

LIBRARY   = pathlib.Path(__file__).resolve().parents[2] / "models" / "inductor.lib"
GENERATOR = "python -m rakcell.spiral_model"


# ------------------------------------------------------------------------------
# Formulas, written once for floats and for SPICE text
# ------------------------------------------------------------------------------

class Expression:
    """SPICE text that combines like a number."""

    def __init__(self, text):
        self.text = text

    def __add__(self, other):      return Expression(f"({self.text}+{_text(other)})")
    def __radd__(self, other):     return Expression(f"({_text(other)}+{self.text})")
    def __sub__(self, other):      return Expression(f"({self.text}-{_text(other)})")
    def __rsub__(self, other):     return Expression(f"({_text(other)}-{self.text})")
    def __mul__(self, other):      return Expression(f"({self.text}*{_text(other)})")
    def __rmul__(self, other):     return Expression(f"({_text(other)}*{self.text})")
    def __truediv__(self, other):  return Expression(f"({self.text}/{_text(other)})")
    def __rtruediv__(self, other): return Expression(f"({_text(other)}/{self.text})")
    def __neg__(self):             return Expression(f"(-{self.text})")


def _text(value):
    if isinstance(value, Expression):
        return value.text
    number = repr(float(value))
    return f"({number})" if number.startswith("-") else number


def _function(name, python):
    def apply(*values):
        if any(isinstance(value, Expression) for value in values):
            return Expression(f"{name}({', '.join(_text(value) for value in values)})")
        return python(*values)
    return apply


ln      = _function("ln", math.log)
floor   = _function("floor", math.floor)
greater = _function("max", max)


def underpass_length(width, spacing):
    """TopMetal1 centre line of one crossing's underpass, via array to via array.

    The same closed form as rakcell.primitives.spiral.underpass_length, which
    the drawing follows; a test holds the two equal.
    """
    return 2 * width + spacing + math.sqrt(2) * (width + spacing)


def via_count(width):
    """TopVia2 vias in the array at one end of an underpass (contract, point 8)."""
    along = floor((width - 2 * TOPVIA2_ENCLOSE + TOPVIA2_SPACE) / (TOPVIA2_SIZE + TOPVIA2_SPACE) + NUDGE)
    return along * along


def outer_diameter(turns, width, spacing, inner):
    return inner + 2 * turns * width + 2 * (turns - 1) * spacing


def mohan_inductance(turns, inner, outer):
    mean = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns * turns * mean * C1 / 2 * (ln(C2 / fill) + C3 * fill + C4 * fill * fill)


def tm2_length(turns, width, spacing, inner):
    """Winding, sum of the turns' centre-line perimeters, plus both leads."""
    diameters = turns * (inner + width) + turns * (turns - 1) * (width + spacing)
    return PERIMETER * diameters + 2 * MARGIN


def skin_ratio(frequency, resistivity):
    """R_ac/R_dc of a TopMetal2 strip; RESISTIVITY in ohm m."""
    if frequency == 0:
        return 1.0
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    x = THICK_TM2 / depth
    return x / -math.expm1(-x)


def _build(turns, width, spacing, inner, rsh_tm2, temperature, keep):
    """Element values of the pi model; KEEP names each intermediate.

    Resistors are given at T0 with their TC, as ngspice's tc1 takes them.
    """
    n, w, s, d = turns, width, spacing, inner

    outer  = keep("dout", outer_diameter(n, w, s, d))
    length = keep("len", tm2_length(n, w, s, d))
    area   = keep("area", w * length)
    depth  = keep("depth", outer / 2)
    values = {}

    # series branch
    values["r_tm2"]       = keep("rtm2", rsh_tm2 * length / w)
    values["r_underpass"] = keep("rtm1", greater((n - 1) * RSH_TM1 * underpass_length(w, s) / w, R_FLOOR))
    values["r_vias"]      = keep("rvia", greater((n - 1) * 2 * R_TOPVIA2 / via_count(w), R_FLOOR))
    values["r_skin"]      = [keep(f"rsk{k + 1}", a * values["r_tm2"]) for k, a in enumerate(LADDER_A)]
    values["l_skin"]      = [keep(f"lsk{k + 1}", b * length / (w * THICK_TM2)) for k, b in enumerate(LADDER_B)]

    # ladder inductance seen at F_ALIGN, taken off the main L
    omega = 2 * math.pi * F_ALIGN
    warm  = keep("warm", 1 + TC_TM2 * (temperature - T0))
    ladder = 0
    for resistance, inductance in zip(values["r_skin"], values["l_skin"]):
        hot = resistance * warm
        ladder = ladder + inductance * hot * hot / (hot * hot + omega * omega * inductance * inductance)
    values["l_main"] = keep("lmain", mohan_inductance(n, d, outer) - keep("lskin", ladder))

    # crossings
    values["c_coupling"]  = keep("cs", (n - 1) * w * w * CAP_TM2_TM1)

    # The substrate current returns to the ptap ring around the marker, about
    # half the outer diameter away, so Rsub and Csub take the half area over
    # a depth of d_out/2, an assumption in place of a field solver. The wafer
    # (750 um, PS Fig. 1.1.2) is far thicker; the 3.75 um epi is not modelled.
    values["c_oxide"]     = keep("cox", EPS0 * EPS_OXIDE * (area / 2) / OXIDE_STACK)
    values["r_substrate"] = keep("rsub", RHO_SUBSTRATE * depth / (area / 2))
    values["c_substrate"] = keep("csub", EPS0 * EPS_SILICON * (area / 2) / depth)
    return values


# ------------------------------------------------------------------------------
# Skin ladder
# ------------------------------------------------------------------------------
# Z_tm2 = R0 + sum of sections R_i parallel L_i, R0 = R_dc, R_i = a_i R_dc and
# L_i = b_i R_dc / rho. Z/R_dc depends only on u = f/rho, so one fit holds for
# every sheet resistance and temperature. fit_ladder() places three section
# corners (log u) by a Nelder-Mead search with a fixed start and iteration
# count, solves the a_i at each step by least squares on the relative error,
# and minimises the worst relative error in series resistance over the u that
# 1 to 5 GHz spans at 7.5 to 14.5 mohm/sq and -40 to 125 C. The constants are
# its output, rounded to 12 digits.

LADDER_A = (0.49807146179,    0.709671814467,   2.61586120887)
LADDER_B = (8.52316838047e-18, 1.74988636473e-18, 1.28987973991e-18)  # H m

FIT_SECTIONS      = 3
FIT_SAMPLES       = 121
FIT_ITERATIONS    = 600
FIT_BAND          = (1e9, 5e9)
RSH_TM2_RANGE     = (0.0075, 0.0145)    # ohm/sq, PS 2.13 RSTM2 min and max
TEMPERATURE_RANGE = (-40.0, 125.0)      # C, PS 1.2 range of the coefficients


def _fit_span():
    coldest = RSH_TM2_RANGE[0] * (1 + TC_TM2 * (TEMPERATURE_RANGE[0] - T0)) * THICK_TM2
    hottest = RSH_TM2_RANGE[1] * (1 + TC_TM2 * (TEMPERATURE_RANGE[1] - T0)) * THICK_TM2
    return FIT_BAND[0] / hottest, FIT_BAND[1] / coldest


def _section(u, corner):
    q = (u / corner) ** 2
    return q / (1 + q)


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[r][k] -= factor * rows[column][k]
    result = [0.0] * size
    for r in reversed(range(size)):
        known = sum(rows[r][k] * result[k] for k in range(r + 1, size))
        result[r] = (rows[r][size] - known) / rows[r][r]
    return result


def _ladder_weights(corners, samples, targets):
    """Least-squares a_i for fixed section corners, relative error."""
    rows = [[_section(u, c) / t for c in corners] for u, t in zip(samples, targets)]
    rhs  = [1 - 1 / t for t in targets]
    size = len(corners)
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right  = [sum(row[i] * b for row, b in zip(rows, rhs)) for i in range(size)]
    return _solve(normal, right)


def _ladder_error(corners, weights, samples, targets):
    worst = 0.0
    for u, t in zip(samples, targets):
        fit = 1 + sum(a * _section(u, c) for a, c in zip(weights, corners))
        worst = max(worst, abs(fit / t - 1))
    return worst


def _nelder_mead(cost, start, step, iterations):
    size = len(start)
    simplex = [list(start)] + [[x + (step if j == i else 0.0) for j, x in enumerate(start)] for i in range(size)]
    values  = [cost(point) for point in simplex]
    for _ in range(iterations):
        order   = sorted(range(size + 1), key=lambda i: values[i])
        simplex = [simplex[i] for i in order]
        values  = [values[i] for i in order]
        centre  = [sum(point[j] for point in simplex[:-1]) / size for j in range(size)]

        def toward(factor):
            return [c + factor * (c - x) for c, x in zip(centre, simplex[-1])]

        reflected = toward(1.0)
        cost_r = cost(reflected)
        if cost_r < values[0]:
            expanded = toward(2.0)
            cost_e = cost(expanded)
            simplex[-1], values[-1] = (expanded, cost_e) if cost_e < cost_r else (reflected, cost_r)
        elif cost_r < values[-2]:
            simplex[-1], values[-1] = reflected, cost_r
        else:
            contracted = toward(-0.5)
            cost_c = cost(contracted)
            if cost_c < values[-1]:
                simplex[-1], values[-1] = contracted, cost_c
            else:
                best = simplex[0]
                simplex = [best] + [[b + 0.5 * (x - b) for b, x in zip(best, point)] for point in simplex[1:]]
                values  = [values[0]] + [cost(point) for point in simplex[1:]]
    best = min(range(size + 1), key=lambda i: values[i])
    return simplex[best], values[best]


def fit_ladder(sections=FIT_SECTIONS, samples=FIT_SAMPLES, iterations=FIT_ITERATIONS):
    """Ladder constants (a, b) and the worst relative error over the fit span."""
    low, high = _fit_span()
    points  = [low * (high / low) ** (k / (samples - 1)) for k in range(samples)]
    targets = [skin_ratio(u, 1.0) for u in points]    # f/rho = u at rho 1 ohm m

    def cost(logs):
        corners = [10 ** x for x in logs]
        weights = _ladder_weights(corners, points, targets)
        if min(weights) <= 0:
            return 1.0 + sum(max(0.0, -a) for a in weights)
        return _ladder_error(corners, weights, points, targets)

    span  = math.log10(high) - math.log10(low)
    start = [math.log10(low) + span * (k + 0.5) / sections for k in range(sections)]
    logs, worst = _nelder_mead(cost, start, 0.1, iterations)
    corners = [10 ** x for x in logs]
    a = _ladder_weights(corners, points, targets)
    b = [ak / (2 * math.pi * c) for ak, c in zip(a, corners)]   # omega L_i = R_i at u = corner
    return tuple(a), tuple(b), worst


def compare(values, references, limit):
    """Worst relative deviation of VALUES from REFERENCES, and whether it is within LIMIT."""
    values, references = list(values), list(references)
    if not values or len(values) != len(references):
        raise ValueError(f"compare needs two equal, non-empty lists (got {len(values)} and {len(references)})")
    worst = max(abs(v / r - 1) for v, r in zip(values, references))
    return worst, worst <= limit


# ------------------------------------------------------------------------------
# Python model
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Spiral:
    turns:          int   = count(1, 6, 3)
    width:          float = quantity("um", 2.0, 30.0, 12.0)      # LR TM2.a, up to Slt.c
    spacing:        float = quantity("um", 2.0, 20.0, 5.0)       # LR TM2.b
    inner_diameter: float = quantity("um", 30.0, 300.0, 170.0)

    # Below 30 um the inner turns add little L for their R. Above 300 um the
    # winding of three turns nears a tenth of the wavelength in oxide at 5 GHz,
    # where a lumped model stops holding.

    def __post_init__(self):
        check(self)
        if self.width > 5.0 and self.spacing < 5.0:
            raise RangeError(f"Spiral.spacing = {self.spacing} um is outside 5.0 to 20.0 um "
                             f"for a width of {self.width} um over 5.0 um (LR 5.25 TM2.bR)")

    # --------------------------------------------------------------------------
    # Geometry, SI
    # --------------------------------------------------------------------------

    @property
    def _si(self):
        return self.turns, self.width * 1e-6, self.spacing * 1e-6, self.inner_diameter * 1e-6

    @property
    def outer_diameter(self):
        """Across-flats, um."""
        n, w, s, d = self._si
        return outer_diameter(n, w, s, d) * 1e6

    @property
    def tm2_length(self):
        """Winding and leads on TopMetal2, um."""
        return tm2_length(*self._si) * 1e6

    @property
    def mohan_inductance(self):
        """Current-sheet L, H."""
        n, w, s, d = self._si
        return mohan_inductance(n, d, outer_diameter(n, w, s, d))

    # --------------------------------------------------------------------------
    # Elements at a condition, SI
    # --------------------------------------------------------------------------

    def elements(self, rsh_tm2, temperature):
        """Element values with resistors at TEMPERATURE."""
        Condition(rsh_tm2, temperature)
        values = _build(*self._si, rsh_tm2, temperature, lambda name, value: value)
        warm_tm2 = 1 + TC_TM2 * (temperature - T0)
        warm_tm1 = 1 + TC_TM1 * (temperature - T0)
        values["r_tm2"]       *= warm_tm2
        values["r_underpass"] *= warm_tm1
        values["r_skin"]       = [r * warm_tm2 for r in values["r_skin"]]
        return values

    def dc_resistance(self, rsh_tm2, temperature):
        e = self.elements(rsh_tm2, temperature)
        return e["r_tm2"] + _crossings(e)

    def skin_resistance(self, frequency, rsh_tm2, temperature):
        """Series R by the skin-depth expression, underpasses and vias at DC."""
        e = self.elements(rsh_tm2, temperature)
        return e["r_tm2"] * skin_ratio(frequency, _resistivity(rsh_tm2, temperature)) + _crossings(e)

    def ladder_impedance(self, frequency, rsh_tm2, temperature):
        """TopMetal2 part of the series branch: R0 and the ladder sections."""
        e = self.elements(rsh_tm2, temperature)
        omega = 2 * math.pi * frequency
        z = complex(e["r_tm2"])
        for r, l in zip(e["r_skin"], e["l_skin"]):
            z += r * 1j * omega * l / (r + 1j * omega * l)
        return z

    def series_impedance(self, frequency, rsh_tm2, temperature):
        e = self.elements(rsh_tm2, temperature)
        omega = 2 * math.pi * frequency
        return (1j * omega * e["l_main"] + self.ladder_impedance(frequency, rsh_tm2, temperature)
                + _crossings(e))

    def impedance(self, frequency, rsh_tm2, temperature, resistance_scale=1.0):
        """Differential Z across LA-LB with SUB grounded, ohm.

        RESISTANCE_SCALE multiplies the series branch's resistance, for the
        margin against field solutions that read Q lower (fourth review, U2).
        """
        e = self.elements(rsh_tm2, temperature)
        omega = 2 * math.pi * frequency
        shunt = 1 / (1j * omega * e["c_oxide"]) + e["r_substrate"] / (1 + 1j * omega * e["r_substrate"] * e["c_substrate"])
        series = self.series_impedance(frequency, rsh_tm2, temperature)
        series = complex(series.real * resistance_scale, series.imag)
        admittance = 1 / series + 1j * omega * e["c_coupling"] + 1 / (2 * shunt)
        return 1 / admittance

    def inductance(self, frequency, rsh_tm2, temperature):
        """X/omega of the two-port, H."""
        return self.impedance(frequency, rsh_tm2, temperature).imag / (2 * math.pi * frequency)

    def quality(self, frequency, rsh_tm2, temperature):
        z = self.impedance(frequency, rsh_tm2, temperature)
        return z.imag / z.real

    def tank_conductance(self, frequency, rsh_tm2, temperature, resistance_scale=1.0):
        """Parallel conductance that the core must cancel, S."""
        return (1 / self.impedance(frequency, rsh_tm2, temperature, resistance_scale)).real

    def ladder_check(self, rsh_tm2, temperature, frequencies, limit=0.05):
        """Worst deviation of the ladder's series R from the skin expression."""
        e = self.elements(rsh_tm2, temperature)
        resistivity = _resistivity(rsh_tm2, temperature)
        ladder = [self.ladder_impedance(f, rsh_tm2, temperature).real for f in frequencies]
        skin   = [e["r_tm2"] * skin_ratio(f, resistivity) for f in frequencies]
        return compare(ladder, skin, limit)


def _resistivity(rsh_tm2, temperature):
    """TopMetal2 resistivity at TEMPERATURE, ohm m."""
    return rsh_tm2 * (1 + TC_TM2 * (temperature - T0)) * THICK_TM2


def _crossings(e):
    return e["r_underpass"] + e["r_vias"]


@dataclasses.dataclass(frozen=True)
class Condition:
    rsh_tm2:     float = quantity("ohm/sq", RSH_TM2_RANGE[0], RSH_TM2_RANGE[1])
    temperature: float = quantity("C", TEMPERATURE_RANGE[0], TEMPERATURE_RANGE[1])

    def __post_init__(self):
        check(self)


# ------------------------------------------------------------------------------
# SPICE library
# ------------------------------------------------------------------------------

def library_text():
    """models/inductor.lib as text."""
    lines = []

    def keep(name, value):
        lines.append(f".param {name:<6} = {{{_text(value)}}}")
        return Expression(name)

    symbols = [Expression(name) for name in ("nr_r", "w", "s", "d")]
    e = _build(*symbols, Expression("rsh_tm2"), Expression("temper"), keep)

    sections = []
    node = "t1"
    for k, (r, l) in enumerate(zip(e["r_skin"], e["l_skin"]), start=1):
        after = f"t{k + 1}"
        sections.append(f"RSK{k}  {node:<4} {after:<4} spiral_metal r={{{r.text}}} tc1={TC_TM2!r}")
        sections.append(f"LSK{k}  {node:<4} {after:<4} {{{l.text}}}")
        node = after

    a_text = ", ".join(f"{a!r}" for a in LADDER_A)
    b_text = ", ".join(f"{b!r}" for b in LADDER_B)
    head = [
        "* ==============================================================================",
        "* inductor.lib : lumped pi model of the octagonal spiral",
        "* ==============================================================================",
        f"* Generated by {GENERATOR} from src/rakcell/spiral_model.py; do not edit.",
        "* w, s and d are in metres as the kit's deck writes them, nr_r is the turns.",
        "* Every deck sets .param rsh_tm2 in ohm/sq (0.011 tt, 0.0145 slow, 0.0075",
        "* fast). The file gives it no default, so a deck without it stops.",
        "* Resistors carry their TC as tc1 about tnom 27 C, held by their own model,",
        "* because ngspice turns an element that names temper into a noiseless",
        "* behavioural source. Only LMAIN names temper: it is the Mohan L less the",
        "* skin ladder's own inductance at 2.5 GHz.",
        f"* Skin ladder a = {a_text}",
        f"* Skin ladder b = {b_text} H m",
        "",
        ".subckt inductor LA LB SUB w=12u s=5u d=170u nr_r=3",
    ]
    body = [
        "",
        ".model spiral_metal r (tnom=27)",
        "",
        "* series branch",
        "LMAIN LA   t0   {lmain}",
        f"RDC   t0   t1   spiral_metal r={{rtm2}} tc1={TC_TM2!r}",
        *sections,
        f"RTM1  {node:<4} v0   spiral_metal r={{rtm1}} tc1={TC_TM1!r}",
        "RVIA  v0   LB   spiral_metal r={rvia}",
        "",
        "* crossings",
        "CS    LA   LB   {cs}",
        "",
        "* oxide and substrate",
        "COXA  LA   xa   {cox}",
        "RSUBA xa   SUB  spiral_metal r={rsub}",
        "CSUBA xa   SUB  {csub}",
        "COXB  LB   xb   {cox}",
        "RSUBB xb   SUB  spiral_metal r={rsub}",
        "CSUBB xb   SUB  {csub}",
        ".ends inductor",
    ]
    return "\n".join(head + lines + body) + "\n"


def write_library(path=LIBRARY):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text())
    return path


# ------------------------------------------------------------------------------
# ngspice two-port
# ------------------------------------------------------------------------------

def two_port_deck(library, spiral, rsh_tm2, temperature, start, stop, points, result="z.txt"):
    """AC deck: 1 A across LA-LB, SUB grounded; RSH_TM2 None leaves it unset."""
    setting = "" if rsh_tm2 is None else f".param rsh_tm2={rsh_tm2!r}\n"
    return (
        "* spiral two-port\n"
        f".include {pathlib.Path(library).resolve()}\n"
        f"{setting}"
        f".temp {temperature!r}\n"
        f"X1 la lb 0 inductor w={spiral.width!r}u s={spiral.spacing!r}u d={spiral.inner_diameter!r}u nr_r={spiral.turns}\n"
        "I1 lb la dc 0 ac 1\n"
        "* DC path for the operating point, 1 Tohm\n"
        "RLEAK lb 0 1e12\n"
        ".control\n"
        "set num_threads=1\n"
        f"ac lin {points} {start!r} {stop!r}\n"
        "let zr = real(v(la)-v(lb))\n"
        "let zi = imag(v(la)-v(lb))\n"
        f"wrdata {result} zr zi\n"
        ".endc\n"
        ".end\n"
    )


def simulate(library, folder, spiral, rsh_tm2, temperature, start=2.5e9, stop=2.5e9, points=1):
    """[(f, Z)] of the two-port from ngspice .ac on LIBRARY."""
    deck = two_port_deck(library, spiral, rsh_tm2, temperature, start, stop, points)
    return read_impedance(run_deck(deck, folder, "z.txt"), points, folder)


def read_impedance(lines, points, where):
    """Rows of f, Re Z, f, Im Z as wrdata writes them; exactly POINTS of them."""
    rows = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        try:
            f, real, _, imag = (float(x) for x in fields)
        except ValueError:
            raise SimulationError(f"unparsed line in {where}: {line!r}") from None
        rows.append((f, complex(real, imag)))
    if len(rows) != points:
        raise SimulationError(f"{where} holds {len(rows)} points, not {points}")
    return rows


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main():
    path = write_library()
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
