# ==============================================================================
# tune.py : figures of the tuning bench from its runs
# ==============================================================================
# benches/tune.sp writes, for each load, code and VTUNE, the span it keeps
# as tune_LOAD_CODE_VTUNE.txt (time, v(outp), v(outn), i(vdd)) and .raw.

import bisect
import dataclasses
import math
import pathlib
import re

from rakcell import bench, settle
from rakcell.checks import voltage

BAND          = (2.44e9, 2.59e9)
LEAST_CYCLES  = 10             # rising crossings a run must hold to count as oscillating
STOPPED       = 0.01           # V, peak differential under which a run without crossings has stopped
LOADS         = ("0", "100f")
CODES         = ("00", "01", "10", "11")
ENDS          = (0.0, 1.2)     # V, the VTUNE ends every code runs at
RUN           = re.compile(r"^tune_(0|100f)_([01]{2})_([0-9.]+)\.txt$")


class TuneError(RuntimeError):
    """A run that cannot give its figures; the message names it."""


class Unsaved(TuneError):
    """A waveform without every device terminal, so max_pair_v cannot be measured."""


class Crossings(TuneError):
    """A window with too few rising crossings to give a frequency."""


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def crossings(times, values):
    """Times where VALUES rise through zero, by linear interpolation."""
    found = []
    for k in range(1, len(values)):
        if values[k - 1] < 0 <= values[k]:
            t0, t1 = times[k - 1], times[k]
            found.append(t0 + (t1 - t0) * -values[k - 1] / (values[k] - values[k - 1]))
    return found


def frequency(times, values, where="run"):
    """Frequency from the rising zero crossings of VALUES; too few crossings fail."""
    found = crossings(times, values)
    if len(found) < LEAST_CYCLES + 1:
        raise Crossings(f"{where}: {len(found)} rising crossings, under the {LEAST_CYCLES + 1} "
                        "of an oscillating run")
    return (len(found) - 1) / (found[-1] - found[0])


def average(times, values, start=None, end=None):
    """Mean of VALUES from START to END (the whole run by default) by the trapezoid rule."""
    start = times[0] if start is None else start
    end = times[-1] if end is None else end
    if len(times) < 2 or end <= start or start < times[0] or end > times[-1]:
        raise TuneError("a span of under two time points, or outside the run, has no mean")

    def at(time):
        k = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
        t0, t1 = times[k - 1], times[k]
        return values[k - 1] + (values[k] - values[k - 1]) * (time - t0) / (t1 - t0)

    inner = [k for k in range(bisect.bisect_right(times, start), bisect.bisect_left(times, end))]
    points = [(start, at(start))] + [(times[k], values[k]) for k in inner] + [(end, at(end))]
    area = sum(0.5 * (b[0] - a[0]) * (a[1] + b[1]) for a, b in zip(points, points[1:]))
    return area / (end - start)


@dataclasses.dataclass(frozen=True)
class Run:
    load:      str             # "0" or "100f"
    code:      str             # B1 B0
    vtune:     float
    frequency: float           # Hz, second window
    swing:     float           # V, peak differential, second window
    supply:    float           # A, mean VDD current, second window
    drift:     dict = dataclasses.field(default_factory=dict)   # {figure: second window's change}
    stopped:   bool = False    # no oscillation; frequency is then 0 and counts in no sub-band


def window(times, difference, supply, start, end, where="window"):
    """settle.Window of the points from START to END; the supply is averaged over whole periods."""
    first, last = bisect.bisect_left(times, start - 1e-15), bisect.bisect_right(times, end + 1e-15)
    times, difference, supply = times[first:last], difference[first:last], supply[first:last]
    found = frequency(times, difference, where)
    rising = crossings(times, difference)
    return settle.Window(found, (max(difference) - min(difference)) / 2,
                         average(times, supply, rising[0], rising[-1]))


def read_windows(path):
    """(first, second) settle.Window of a file of time, v(outp), v(outn), i(vdd).

    The second window is the file's last settle.WINDOW, and the first starts
    settle.GAP before it; a file too short to hold both fails.
    """
    path = pathlib.Path(path)
    rows = _rows(path)
    times = [row[0] for row in rows]
    end = times[-1]
    start = end - settle.GAP - settle.WINDOW

    # the kept span may open one step after its nominal start
    if start < times[0] <= start + settle.STEP:
        start = times[0]
    if times[0] > start:
        raise TuneError(f"{path.name} spans {(end - times[0]) * 1e9:.3g} ns, under the "
                        f"{(settle.GAP + settle.WINDOW) * 1e9:g} ns of two windows")
    difference = [row[1] - row[2] for row in rows]
    supply = [-row[3] for row in rows]
    return (window(times, difference, supply, start, start + settle.WINDOW, f"{path.name}, first window"),
            window(times, difference, supply, end - settle.WINDOW, end, f"{path.name}, second window"))


def _rows(path):
    """Rows of time, v(outp), v(outn), i(vdd) of a run's file; TuneError when unreadable."""
    try:
        return bench.table(path.read_text().splitlines(), 4, path.name)
    except (OSError, bench.SimulationError) as error:
        raise TuneError(f"cannot read {path}: {error}") from error


def stopped(path):
    """(amplitude, supply) over the last settle.WINDOW of a run that does not oscillate.

    Both windows must lie under STOPPED in peak differential, and the supply
    must hold within the drift limit between them; otherwise the run fails.
    """
    path = pathlib.Path(path)
    rows = _rows(path)
    end = rows[-1][0]
    spans = []
    for start in (end - settle.GAP - settle.WINDOW, end - settle.WINDOW):
        kept = [row for row in rows if start - 1e-15 <= row[0] <= start + settle.WINDOW + 1e-15]
        if len(kept) < 2:
            raise TuneError(f"{path.name} holds under two points in a window")
        difference = [row[1] - row[2] for row in kept]
        amplitude = (max(difference) - min(difference)) / 2
        supply = average([row[0] for row in kept], [-row[3] for row in kept])
        spans.append((amplitude, supply))
    largest = max(amplitude for amplitude, _ in spans)
    if largest >= STOPPED:
        raise TuneError(f"{path.name}: no frequency, yet {largest * 1e3:.1f} mV "
                        f"of swing, over the {STOPPED * 1e3:g} mV of a stopped run")
    (_, first), (amplitude, supply) = spans
    found = settle.misses({"supply": (supply - first) / supply})
    if found:
        raise TuneError(f"{path.name}: stopped, but not settled: " + "; ".join(found))
    return amplitude, supply


def read_run(path):
    path = pathlib.Path(path)
    match = RUN.match(path.name)
    if not match:
        raise TuneError(f"{path.name} is not a tuning run's file")
    try:
        first, second = read_windows(path)
    except Crossings:
        amplitude, supply = stopped(path)
        return Run(match.group(1), match.group(2), float(match.group(3)), 0.0, amplitude, supply, stopped=True)
    try:
        drift = settle.drift(first, second)
    except settle.SettleError as error:
        raise TuneError(f"{path.name}: {error}") from None
    return Run(match.group(1), match.group(2), float(match.group(3)), second.frequency, second.amplitude,
               second.supply, drift)


def settled(runs):
    """Fails naming every run whose windows differ past a limit of rakcell.settle."""
    missed = []
    for run in runs:
        found = settle.misses(run.drift)
        if found:
            missed.append(f"load {run.load} code {run.code} VTUNE {run.vtune:g} V: " + "; ".join(found))
    if missed:
        raise TuneError("not settled at " + " | ".join(missed))


def narrowed(text, load, code, vtunes):
    """Text of benches/tune.sp with its loops cut to LOAD, CODE and the VTUNES."""
    for old, new in (("foreach load 0 100f", f"foreach load {load}"),
                     ("foreach code 00 01 10 11", f"foreach code {code}"),
                     ("foreach vt 0 1.2", "foreach vt " + " ".join(f"{vtune:g}" for vtune in vtunes))):
        if text.count(old) != 1:
            raise TuneError(f"the tuning deck holds '{old}' {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------

def coverage(bands, band=BAND):
    """Share in percent of BAND that the union of the (low, high) sub-bands covers."""
    pieces = sorted((max(min(low, high), band[0]), min(max(low, high), band[1])) for low, high in bands)
    covered, reach = 0.0, band[0]
    for low, high in pieces:
        if high <= max(low, reach):
            continue
        covered += high - max(low, reach)
        reach = high
    return 100 * covered / (band[1] - band[0])


def sub_bands(runs, load):
    """(low, high) of each code at LOAD from its runs at the VTUNE ends."""
    bands = []
    for code in sorted({run.code for run in runs if run.load == load}):
        ends = [run for run in runs if run.load == load and run.code == code]
        if len(ends) < 2:
            raise TuneError(f"code {code} at load {load} has {len(ends)} runs, not both VTUNE ends")
        frequencies = [run.frequency for run in ends if not run.stopped]
        if frequencies:
            bands.append((min(frequencies), max(frequencies)))
    return bands


def complete(runs):
    """Fails unless every load, code and VTUNE end that the deck runs is there once."""
    loads = sorted({run.load for run in runs})
    if loads != sorted(LOADS):
        raise TuneError(f"the runs hold loads {loads}, not both of {list(LOADS)}")
    seen = set()
    for run in runs:
        key = (run.load, run.code, run.vtune)
        if key in seen:
            raise TuneError(f"load {run.load} code {run.code} VTUNE {run.vtune:g} V is run twice")
        seen.add(key)
    missing = [f"load {load} code {code} VTUNE {end:g} V" for load in LOADS for code in CODES for end in ENDS
               if (load, code, end) not in seen]
    if missing:
        shown = "; ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise TuneError(f"no run at {shown}")


def figures(runs):
    """covered_pct, supply_max_ma and swing_min_v, and the runs that set each."""
    complete(runs)
    settled(runs)
    loads = sorted({run.load for run in runs})
    covered = {load: coverage(sub_bands(runs, load)) for load in loads}
    worst_load = min(covered, key=lambda load: (covered[load], load))
    supply = max(runs, key=lambda run: run.supply)
    swing = min(runs, key=lambda run: run.swing)
    return {"covered_pct": covered[worst_load], "supply_max_ma": supply.supply * 1e3,
            "swing_min_v": swing.swing}, {"covered_pct": worst_load, "supply_max_ma": supply, "swing_min_v": swing}


# ------------------------------------------------------------------------------
# Device voltages
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Stress:
    volts:  float
    device: str
    pair:   str
    run:    str              # the run's file stem


def largest_pair(deck, windows):
    """Stress of the largest terminal pair over the waveform of each window.

    Every window file needs its .raw beside it, and no .raw may lie there
    without its window, so a run that lost its waveform cannot drop out.
    """
    windows = sorted(pathlib.Path(window) for window in windows)
    if not windows:
        raise TuneError("no runs for the voltage check")
    folder = windows[0].parent
    stray = sorted({raw.stem for raw in folder.glob("tune_*.raw")} - {window.stem for window in windows})
    if stray:
        raise TuneError(f"waveforms without a window: {', '.join(name + '.raw' for name in stray)}")

    worst = None
    for window in windows:
        raw = window.with_suffix(".raw")
        if not raw.is_file():
            raise TuneError(f"no waveform {raw.name} for {window.name}")
        try:
            report = voltage.check(deck, raw)
        except voltage.MissingVectors as error:
            raise Unsaved(f"voltage check of {raw.name}: {error}") from error
        except voltage.VoltageError as error:
            raise TuneError(f"voltage check of {raw.name}: {error}") from error
        if worst is None or report.worst_value > worst.volts:
            worst = Stress(report.worst_value, report.worst_device, report.worst_pair, window.stem)
    return worst
