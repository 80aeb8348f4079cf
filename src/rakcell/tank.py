# ==============================================================================
# tank.py : varactor and bank characterisation runs and figures
# ==============================================================================
# The decks are benches/tank/*.sp; each run fills their @NAME@ fields and gets
# a folder of its own. benches/tank_parts.py is the command that runs them all
# and writes doc/tank_parts.md.

import dataclasses
import math
import pathlib

from rakcell import bench
from rakcell.bench import SimulationError

ROOT      = pathlib.Path(__file__).resolve().parents[2]
DECKS     = ROOT / "benches" / "tank"
FREQUENCY = 2.5e9
PERIOD    = 1 / FREQUENCY

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

VTUNES      = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
FINE_VTUNES = tuple(round(0.05 * k, 2) for k in range(25))
VCMS        = (0.45, 0.6)          # common mode a complementary core sets
VCM_LARGE   = 0.5                  # common mode of the large-signal runs
VBIAS       = 1.05                 # varactor gate bias, V
SLOW_SWING  = 0.6                  # peak differential, the swing row's floor

# Peak differential swing of each corner's transient: the swing row's floor at
# slow and at the ss -40 C crossing, the second review's S2 case at fast, and
# a voltage-limited estimate of 1.2 V at tt.
SWINGS = {"tt": 1.2, "slow": 0.6, "fast": 1.1, "ss_cold": 0.6}

# Peak differential swing the tuning bench measures at each corner, the least
# over codes and VTUNE with no load (Table 8.1 of doc/vco_design.md), rounded
# down; tests/test_tank.py holds them to that table. The tuning gain takes the
# varactor's C-V at these. SWINGS are bounds for the voltage
# runs, not measurements, and the varactor's steepest step falls by a third
# between 0.6 and 1.0 V.
TUNING_SWINGS = {"tt": 1.00, "slow": 0.90, "fast": 1.08, "ss_cold": 1.04}
MIM_SIDE = 20.0                    # um, the lone MIM of the corner scale

CODES = ("00", "01", "10", "11")   # B1 B0

VARACTOR_SETTLE  = 150e-9          # gate bias through the rppd, 5 time constants
VARACTOR_PERIODS = 25              # measured after the settling
BANK_PERIODS     = 400             # whole run
BANK_WINDOW      = 20              # periods in each drift window
BANK_EARLY       = 20              # periods before the first window
SHARE_FLOOR      = 1 / 3           # finding 3: share of the change above 0.6 V


class TankError(RuntimeError):
    """A deck that cannot be filled or a figure that cannot be formed."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(name, corner, netlist, fields):
    """Deck NAME of benches/tank with the corner and the cell netlist above it."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise TankError(f"cell netlist {netlist} does not exist")
    try:
        return bench.filled(DECKS / f"{name}.sp", corner, fields, [netlist])
    except bench.DeckError as error:
        raise TankError(str(error)) from error


def _run(job):
    name, corner, netlist, fields, folder, result = job
    return bench.run_deck(deck(name, corner, netlist, fields), folder, result)


# ------------------------------------------------------------------------------
# Figures from the printed lines
# ------------------------------------------------------------------------------

def ac_points(lines, vcms, vtunes, where):
    """{(vcm, vtune): (C_diff F, G_diff S)} from 'cv.ac VCM VTUNE C G' lines."""
    points = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "cv.ac":
            continue
        if len(words) != 5:
            raise TankError(f"{where}: unparsed line {line!r}")
        try:
            vcm, vtune, c, g = (float(word) for word in words[1:])
        except ValueError:
            raise TankError(f"{where}: unparsed line {line!r}") from None
        key = (round(vcm, 4), round(vtune, 4))
        if key in points:
            raise TankError(f"{where}: point {key} printed twice")
        points[key] = (c, g)
    wanted = [(round(v, 4), round(t, 4)) for v in vcms for t in vtunes]
    missing = [key for key in wanted if key not in points]
    if missing:
        raise TankError(f"{where}: no result at common mode and VTUNE {missing[:3]}")
    return points


def upper_share(curve):
    """Share of the C change from VTUNE 0 to 1.2 V that lies above 0.6 V."""
    low, middle, high = curve[0.0], curve[0.6], curve[1.2]
    change = low - high
    if not change > 0:
        raise TankError(f"capacitance does not fall from VTUNE 0 to 1.2 V ({low:.4g} F to {high:.4g} F)")
    return (middle - high) / change


def large_signal_capacitance(rows, amplitude, periods):
    """Differential C (F) from columns time, i(vp), i(vn) under a sine of AMPLITUDE a side."""
    times = [row[0] for row in rows]
    current = [(row[2] - row[1]) / 2 for row in rows]
    _, quadrature = bench.fundamental(times, current, FREQUENCY, periods)
    return quadrature / (2 * math.pi * FREQUENCY * 2 * amplitude)


def window_capacitance(rows, amplitude, first, count):
    """Differential C (F) over periods FIRST to FIRST + COUNT of a run from time 0."""
    end = (first + count) * PERIOD
    kept = [row for row in rows if row[0] <= end + 1e-15]
    return large_signal_capacitance(kept, amplitude, count)


def on_resistance(gds, z_real, z_imag):
    """(1/gds, 1/Re(1/Z)) of the on switch: operating point and AC across its plates."""
    if not gds > 0:
        raise TankError(f"switch gds = {gds!r} S; the switch is not on")
    magnitude = z_real * z_real + z_imag * z_imag
    if not magnitude > 0:
        raise TankError("plate impedance is zero")
    conductance = z_real / magnitude
    if not conductance > 0:
        raise TankError(f"plate conductance {conductance!r} S is not positive")
    return 1 / gds, 1 / conductance


@dataclasses.dataclass
class Plates:
    lowest_off: float | None      # V, lowest plate voltage of an off bit
    on_mean:    dict              # bit: mean plate voltage, V
    on_peak:    dict              # bit: largest |plate voltage|, V


def plates(rows, code, skip):
    """Plate figures of a bank run; columns time i(vp) i(vn) p0p p0n p1p p1n i(vdd)."""
    kept = [row for row in rows if row[0] >= skip]
    if not kept:
        raise TankError("no time points after the first period")
    lowest, means, peaks = None, {}, {}
    for bit in (0, 1):
        on = code[1 - bit] == "1"
        columns = (3 + 2 * bit, 4 + 2 * bit)
        values = [row[c] for row in kept for c in columns]
        if on:
            means[bit] = sum(values) / len(values)
            peaks[bit] = max(abs(v) for v in values)
        else:
            least = min(values)
            lowest = least if lowest is None else min(lowest, least)
    return Plates(lowest, means, peaks)
