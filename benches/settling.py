# ==============================================================================
# settling.py : bias settling of the VCO over long transients
# ==============================================================================
# Runs benches/tune.sp cut to one code, VTUNE and load for 310 ns at each
# corner, on the committed design and, with --before, on an older tree's,
# fits each bias node's time constant and writes section 11 of
# doc/vco_design.md between its markers. Runs outside CI.
#
#     python benches/settling.py [--before DIR] [--jobs N] [--doc PATH] [--plot PATH]

import argparse
import bisect
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from rakcell import bench, cells, gmid, settle, sizing, startup, tune  # noqa: E402

DECK    = ROOT / "benches" / "tune.sp"
DOC     = ROOT / "doc" / "vco_design.md"
RUNS    = ROOT / "build" / "settling"
RESULT  = "settling.txt"
CORNERS = ("tt", "slow", "fast", "ss_cold")
BEGIN, END = "<!-- settling: begin -->", "<!-- settling: end -->"

# ------------------------------------------------------------------------------
# Runs and windows
# ------------------------------------------------------------------------------

STOP          = 310e-9      # s
STEP          = "4p"        # largest step, as the tuning bench
WINDOW        = 10e-9       # s, frequency, amplitude and supply
FIT_WINDOW    = 5e-9        # s, node means for the fits
FIRST         = 10e-9       # s, start of the first window of each kind
LEAST_PERIODS = 8           # whole periods a fit window's mean needs
SETTLED       = (300e-9, 310e-9)
CI_FORM       = (60e-9, 70e-9)    # the tuning bench's kept window
CI_DRIFT      = (40e-9, 50e-9)    # the window its drift check compares with

# (code, VTUNE, load) of each point
POINTS = (("11", 0.0, "100f"),      # least swing, most current
          ("00", 1.2, "0"))         # both bits off, plates on their dividers

# bias nodes by their deck names, XDUT being the VCO
NODES = {
    "tail gate":       "iref",
    "tail node":       "xdut.tail",
    "tail drain":      "xdut.xbias.drain",
    "PMOS gate p":     "xdut.gp",
    "PMOS gate n":     "xdut.gn",
    "varactor gate p": "xdut.varp",
    "varactor gate n": "xdut.varn",
    "bank plate 0":    "xdut.xbank.p0p",
    "bank plate 1":    "xdut.xbank.p1p",
}
PLATES = ("bank plate 0", "bank plate 1")
WAVES  = ("outp", "outn", "vdd#branch")

# ------------------------------------------------------------------------------
# Time-constant fit
# ------------------------------------------------------------------------------

FLOOR         = 0.2e-3     # V, least deviation a fitted window needs
SHARE         = 0.03       # of the largest deviation, likewise
LEAST_WINDOWS = 3
LEAST_MOVE    = 1e-3       # V, least largest deviation of a fitted node

# hand estimate of the tail gate
TAIL_VDS             = 0.3      # V, tail source to drain, a tabulated Vds
REFERENCE_VDS        = 1e-6     # V, the diode's Vds against its Vgs
REFERENCE_ITERATIONS = 50

# deck lines the long form replaces, each present once
TRAN   = re.compile(r"^(\s*)tran .*$", re.MULTILINE)
WRDATA = re.compile(r"^(\s*)wrdata .*$", re.MULTILINE)
WRITE  = re.compile(r"^\s*write \S+\.raw\s*\n", re.MULTILINE)
IREF   = re.compile(r"^(IREF\s+iref\s+0\s+dc\s+)\S+", re.MULTILINE | re.IGNORECASE)


class SettlingError(RuntimeError):
    """A run or fit that gives no settling figure; the message names why."""


@dataclasses.dataclass(frozen=True)
class Fit:
    tau:     float | None      # s; None for a node too small to fit
    largest: float             # V, largest window deviation from the last window
    count:   int               # windows in the fit, or that would be
    settled: float | None      # s, time of the first window past every counted one, where tau is None


def time_constant(times, values, floor=FLOOR, share=SHARE, least=LEAST_WINDOWS, move=LEAST_MOVE):
    """Fit of V(t) = V_end + A exp(-t/tau) through the window means VALUES at TIMES.

    The last value stands for V_end. A deviation from it counts where it
    exceeds FLOOR and SHARE of the largest. The log-linear fit takes the
    counted windows after the last change of sign among them, from the
    largest of those on, so a fast mode of the other sign ahead of a slow
    one does not bend it. Fewer than LEAST such windows, or a largest
    deviation under MOVE, give no tau but the time of the first window past
    every counted one.
    """
    if len(times) != len(values):
        raise SettlingError(f"{len(times)} window times against {len(values)} values")
    if len(values) < least + 1:
        raise SettlingError(f"{len(values)} windows, under the {least + 1} of a fit")
    if not all(math.isfinite(value) for value in list(times) + list(values)):
        raise SettlingError("a window time or value that is not finite")

    end = values[-1]
    deviations = [value - end for value in values[:-1]]
    largest = max(abs(deviation) for deviation in deviations)
    counted = [k for k, deviation in enumerate(deviations)
               if abs(deviation) > floor and abs(deviation) > share * largest]

    # the stretch after the last change of sign, from its largest deviation on
    first = counted[0] if counted else 0
    for before, after in zip(counted, counted[1:]):
        if (deviations[before] > 0) != (deviations[after] > 0):
            first = after
    stretch = [k for k in counted if k >= first]
    peak = max(stretch, key=lambda k: abs(deviations[k])) if stretch else 0
    kept = [k for k in stretch if k >= peak and abs(deviations[k]) > share * abs(deviations[peak])]

    if len(kept) < least or largest < move:
        return Fit(None, largest, len(kept), times[counted[-1] + 1] if counted else times[0])

    xs = [times[k] for k in kept]
    ys = [math.log(abs(deviations[k])) for k in kept]
    x_mean, y_mean = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    if not slope < 0:
        raise SettlingError(f"the deviation grows over the fitted windows (slope {slope:.4g} 1/s)")
    return Fit(-1 / slope, largest, len(kept), None)


def slowest(taus):
    """(name, tau) of the largest time constant of {name: tau}, None where no node was fitted.

    A node too small to fit (tau None) takes no part.
    """
    if not taus:
        raise SettlingError("no time constants")
    fitted = [(name, tau) for name, tau in taus.items() if tau is not None]
    return max(fitted, key=lambda item: item[1]) if fitted else None


def reference_point(table, id_per_um, iterations=REFERENCE_ITERATIONS):
    """The diode-connected reference's table point, its Vds equal to its Vgs."""
    vds = TAIL_VDS
    for _ in range(iterations):
        try:
            point = sizing.at_current(table, id_per_um, vds)
        except gmid.GmIdError as error:
            raise sizing.SizingError(f"gm/Id table: {error}") from None
        if abs(point.vgs - vds) < REFERENCE_VDS:
            return point
        vds = point.vgs
    raise sizing.SizingError(f"{table.where}: the reference's Vds does not meet its Vgs "
                             f"in {iterations} steps")


def hand_tail_tau(core, corner):
    """Tail gate's C / g from the gm/Id tables; SizingError where they do not reach.

    g is gm + gds of the diode-connected reference at Vds equal to its Vgs.
    C is the intrinsic gate capacitance and both overlaps of the reference
    there and of the tail at TAIL_VDS, both at the mirror's current density,
    with the tail's gate-drain overlap counted again times the gain A from
    its gate to its drain.
    """
    reference_width = core.tail_finger * core.reference_fingers
    density         = core.reference_current / reference_width
    table           = sizing._table("sg13_lv_pmos", core.tail_length, corner)
    reference       = reference_point(table, density)
    tail            = sizing.at_current(table, density, TAIL_VDS)

    # Miller gain of the tail
    # The EN switch holds the tail's drain on the tail node, whose conductance
    # is 2 gm_p of the PMOS pair with its gates held by rppd. The tail's gm is
    # above 2 gm_p, so A comes to about 1.2 and the drain moves against the
    # gate. In the 310 ns runs before the fix the tail node moves about 3 times
    # the gate late in its settling, so this A is on the low side.
    pair    = sizing.predict(core, corner)
    gain    = tail.gm_per_id * sizing.TAIL_CURRENT / (2 * pair.gm_p)
    miller  = core.tail_width * tail.cov_per_um / 2 * gain

    capacitance = (core.tail_width * (tail.cgg_per_um + tail.cov_per_um)
                   + reference_width * (reference.cgg_per_um + reference.cov_per_um) + miller)
    conductance = (reference.gm_per_id + reference.gds_per_id) * core.reference_current
    return capacitance / conductance


# ------------------------------------------------------------------------------
# Window figures
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Window:
    start:     float       # s
    end:       float       # s
    frequency: float       # Hz
    amplitude: float       # V, peak differential
    supply:    float       # A, mean VDD current over whole periods
    nodes:     dict        # name: V, mean over whole periods

    @property
    def centre(self):
        return (self.start + self.end) / 2


def span_mean(times, values, start, end):
    """Mean of VALUES from START to END by the trapezoid rule, as the benches take it."""
    try:
        return tune.average(times, values, start, end)
    except tune.TuneError as error:
        raise SettlingError(f"mean from {start * 1e9:.4g} to {end * 1e9:.4g} ns: {error}") from None


def _covered(times, start, end):
    """(first, last) sample indices from START to END; a run that falls short fails."""
    first = bisect.bisect_left(times, start - 1e-15)
    last = bisect.bisect_right(times, end + 1e-15)
    slack = (end - start) / 100
    if last - first < 2 or times[first] - start > slack or end - times[last - 1] > slack:
        raise SettlingError(f"the run does not cover {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    return first, last


def window(times, columns, start, end):
    """Window from START to END of COLUMNS {name: samples}; outp, outn, vdd#branch and the NODES.

    Frequency, amplitude and supply are the tuning bench's own (tune.window).
    """
    first, last = _covered(times, start, end)
    span = times[first:last]
    difference = [p - n for p, n in zip(columns["outp"][first:last], columns["outn"][first:last])]
    supply = [-value for value in columns["vdd#branch"][first:last]]
    try:
        figures = tune.window(span, difference, supply, start, end, f"window {start * 1e9:.4g} to "
                              f"{end * 1e9:.4g} ns")
    except tune.TuneError as error:
        raise SettlingError(str(error)) from None

    # tune.window has already required its least crossings
    nodes = node_means(times, columns, start, end, least=1).nodes
    return Window(start, end, figures.frequency, figures.amplitude, figures.supply, nodes)


@dataclasses.dataclass(frozen=True)
class Means:
    start: float           # s
    end:   float           # s
    nodes: dict            # name: V, mean over whole periods

    @property
    def centre(self):
        return (self.start + self.end) / 2


def node_means(times, columns, start, end, least=LEAST_PERIODS):
    """Means of the NODES from START to END over the whole periods between; under LEAST periods fails."""
    first, last = _covered(times, start, end)
    span = times[first:last]
    difference = [p - n for p, n in zip(columns["outp"][first:last], columns["outn"][first:last])]
    rising = tune.crossings(span, difference)
    if len(rising) < least + 1:
        raise SettlingError(f"window {start * 1e9:.4g} to {end * 1e9:.4g} ns: {max(len(rising) - 1, 0)} "
                            f"whole periods, under the {least} of a mean")
    periods = (rising[0], rising[-1])
    return Means(start, end, {name: span_mean(span, columns[name][first:last], *periods) for name in NODES})


def _starts(stop, width):
    count = round((stop - FIRST) / width)
    if count < 1:
        raise SettlingError(f"a run of {stop * 1e9:.4g} ns holds no window from {FIRST * 1e9:g} ns")
    return [(FIRST + k * width, FIRST + (k + 1) * width) for k in range(count)]


def windows(times, columns, stop):
    """Every WINDOW from FIRST up to STOP."""
    return [window(times, columns, *span) for span in _starts(stop, WINDOW)]


def fit_means(times, columns, stop):
    """Node means of every FIT_WINDOW from FIRST up to STOP."""
    return [node_means(times, columns, *span) for span in _starts(stop, FIT_WINDOW)]


def read(lines, stop, where="settling"):
    """(windows, fit means) of the wrdata LINES: time, then WAVES and NODES in their order."""
    names = list(WAVES) + list(NODES)
    try:
        rows = bench.table(lines, 1 + len(names), where)
    except bench.SimulationError as error:
        raise SettlingError(str(error)) from None
    times = [row[0] for row in rows]
    if any(t1 < t0 for t0, t1 in zip(times, times[1:])):
        raise SettlingError(f"{where}: time does not rise")
    columns = {name: [row[1 + k] for row in rows] for k, name in enumerate(names)}
    return windows(times, columns, stop), fit_means(times, columns, stop)


def pick(found, span):
    """The window of FOUND that runs over SPAN."""
    for candidate in found:
        if abs(candidate.start - span[0]) < 1e-12 and abs(candidate.end - span[1]) < 1e-12:
            return candidate
    raise SettlingError(f"no window from {span[0] * 1e9:g} to {span[1] * 1e9:g} ns")


def change(value, reference):
    """VALUE against REFERENCE, in percent."""
    return 100 * (value - reference) / reference


# ------------------------------------------------------------------------------
# Decks outside signoff
# ------------------------------------------------------------------------------

def _once(pattern, new, text, what):
    found = len(pattern.findall(text))
    if found != 1:
        raise SettlingError(f"the tuning deck holds its {what} line {found} times, not once")
    return pattern.sub(new, text)


def long_body(text, code, vtune, load, reference_current, stop=STOP):
    """benches/tune.sp cut to one point, run from 0 to STOP, writing the bias nodes."""
    try:
        text = tune.narrowed(text, load, code, [vtune])
    except tune.TuneError as error:
        raise SettlingError(str(error)) from None
    saved = " ".join(["v(outp)", "v(outn)", "i(vdd)"] + [f"v({net})" for net in NODES.values()])
    text = _once(TRAN, lambda m: f"{m.group(1)}tran {STEP} {stop * 1e9:.6g}n 0 {STEP}", text, "tran")
    text = _once(WRDATA, lambda m: f"{m.group(1)}wrdata {RESULT} {saved}", text, "wrdata")
    text = _once(WRITE, "", text, "write")
    return _once(IREF, lambda m: f"{m.group(1)}{reference_current:.6g}", text, "IREF")


@dataclasses.dataclass(frozen=True)
class Job:
    design:  str               # "after" or "before"
    top:     pathlib.Path
    corner:  str
    code:    str
    vtune:   float
    load:    str
    stop:    float = STOP

    @property
    def name(self):
        return f"{self.design}_{self.corner}_{self.code}_{self.vtune:g}_{self.load}"


@dataclasses.dataclass(frozen=True)
class Run:
    job:     Job
    windows: list              # of WINDOW
    means:   list              # of FIT_WINDOW
    seconds: float             # of one thread

    def fits(self):
        """{node: Fit}; a node that gives no fit fails with its name."""
        centres = [found.centre for found in self.means]
        found = {}
        for name in NODES:
            try:
                found[name] = time_constant(centres, [means.nodes[name] for means in self.means])
            except SettlingError as error:
                raise SettlingError(f"{self.job.name} {name}: {error}") from None
        return found


def run(job, folder):
    """Run of JOB in FOLDER, the design's own reference current fed to IREF."""
    core = sizing.read_design(sizing.design_path(job.top))
    body = long_body(DECK.read_text(), job.code, job.vtune, job.load, core.reference_current, job.stop)
    start = time.perf_counter()
    try:
        lines = bench.run_deck(startup.deck(body, job.corner, folder, job.top, "settling"), folder, RESULT)
    except bench.SimulationError as error:
        raise SettlingError(str(error)) from None
    seconds = time.perf_counter() - start
    return Run(job, *read(lines, job.stop, f"{job.name} {RESULT}"), seconds)


def _run(job):
    try:
        return run(job, RUNS / job.name), None
    except (SettlingError, sizing.SizingError, cells.DesignError, OSError) as error:
        return None, f"{job.name}: {error}"


# ------------------------------------------------------------------------------
# Section 11
# ------------------------------------------------------------------------------

def commit_of(top):
    """Short commit of the tree TOP, marked where it has changes."""
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=top, capture_output=True, text=True)
    commit = found.stdout.strip() or "unknown"
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=top,
                      capture_output=True, text=True).stdout.strip():
        commit += " with uncommitted changes"
    return commit


def _fit_cell(fit):
    tau = f"settled by {(fit.settled - FIT_WINDOW / 2) * 1e9:.0f}" if fit.tau is None else f"{fit.tau * 1e9:.1f}"
    return f"{tau} ({fit.largest * 1e3:.2g})"


def _listed(words):
    """WORDS joined with commas and a last 'and'."""
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def slowest_sentences(design, fits):
    """Sentences on the slowest fitted bias node of {(corner, name): Fit} and on those too small to fit."""
    picked = slowest({key: fit.tau for key, fit in fits.items()})
    if picked is None:
        return [f"At code 11 no bias node {design} the fix moved enough to fit."]
    (corner, name), _ = picked
    sentences = [f"At code 11 the slowest fitted bias node {design} the fix is the {name} at {corner}, fitted on "
                 f"{fits[(corner, name)].count} windows."]

    # nodes too small to fit, each with its corners
    small = {}
    for (corner, name), fit in fits.items():
        if fit.tau is None:
            small.setdefault(name, []).append(corner)
    if small:
        listed = _listed(f"the {name} at {_listed(corners)}" for name, corners in small.items())
        sentences.append(listed[0].upper() + listed[1:] + " moved too little to fit.")
    else:
        sentences.append("Every other bias node moved enough to fit.")
    return sentences


def _percent(value, digits):
    """VALUE in percent with its sign, a rounded zero unsigned."""
    text = f"{value:+.{digits}f}"
    return (text[1:] if float(text) == 0 else text) + "%"


def figures(result):
    """{quantity: (settled, CI form, difference %, drift %)} of one run."""
    settled, ci, early = (pick(result.windows, span) for span in (SETTLED, CI_FORM, CI_DRIFT))
    found = {}
    for quantity in ("frequency", "amplitude", "supply"):
        late = getattr(ci, quantity)
        found[quantity] = (getattr(settled, quantity), late, change(late, getattr(settled, quantity)),
                           change(late, getattr(early, quantity)))
    return found


def section(results, cores, before_commit, run_name, spent, plot_path=None):
    designs = [design for design in ("before", "after") if design in cores]
    fits = {key: result.fits() for key, result in results.items()}
    eleven, zero = POINTS
    lines = [BEGIN, "", "## 11 Settling", "",
             "The settling bench, `benches/settling.py`, runs `benches/tune.sp` cut to one code, VTUNE and load "
             f"for {STOP * 1e9:g} ns from the operating point and the kick, at code 11 with VTUNE 0 V and 100 fF on "
             "each output and at code 00 with VTUNE 1.2 V and no load, at four corners. IREF carries each "
             "design's own reference current. "
             + (f"Beside the committed design it runs the design files of commit {before_commit}, before the "
                "fix, through the present cell generators. " if before_commit else "")
             + f"Every figure of this section comes from run {run_name}.", "",
             f"Frequency, amplitude and supply current are taken in {WINDOW * 1e9:g} ns windows, and the bias "
             f"node means that the fits use in {FIT_WINDOW * 1e9:g} ns windows of about 12 periods, both from "
             f"{FIRST * 1e9:g} ns on. Frequency comes from the rising zero crossings of v(outp)-v(outn) and "
             "amplitude is half its peak-to-peak value. Each mean is taken over the whole periods between a "
             "window's first and last rising crossings, since a part period would carry the ripple at twice the "
             f"oscillation frequency into it. A fit window with fewer than {LEAST_PERIODS} whole periods fails "
             "the run.", "",
             "A node's time constant is a log-linear least-squares fit of its fit window means' deviation from "
             f"the last one, which ends at {STOP * 1e9:g} ns. The fit counts the windows where that deviation "
             f"exceeds {FLOOR * 1e3:g} mV and {100 * SHARE:g}% of its largest value, and takes those after the "
             "last change of sign among them, from the largest of those on, so that a fast move of one sign "
             "ahead of a slow one of the other does not bend it. A node with fewer than "
             f"{LEAST_WINDOWS} windows to fit, or whose largest deviation is under {LEAST_MOVE * 1e3:g} mV, moves "
             "too little to fit and gets no time constant.", "",
             "Table 11.1 gives the time constant of each bias node at code 11, VTUNE 0 V and 100 fF, and of the "
             "bank plates at code 00, VTUNE 1.2 V and no load, where both bits are off and the plates hang on "
             "their dividers. Each cell gives the time constant in ns, or for a node too small to fit the time "
             "in ns from which no window counts, and in brackets the node's largest window deviation in mV. "
             "The hand row is C/g at the tail gate from the gm/Id tables at the mirror's current density. Its g "
             "is gm plus gds of the diode-connected reference at a Vds equal to its Vgs. Its C is the intrinsic "
             "gate capacitance and both overlaps of the reference there and of the tail at "
             f"{TAIL_VDS:g} V, with the tail's gate-drain overlap counted again times the tail's gm over twice "
             "the gm of one device of the PMOS pair.", "",
             "Table 11.1 Time constants (ns)", ""]
    heads = [f"{corner} {design}" for corner in CORNERS for design in designs]
    lines += ["| Node | Point | " + " | ".join(heads) + " |", "|---|---|" + "---|" * len(heads)]
    for name in NODES:
        point = zero if name in PLATES else eleven
        cells_ = [_fit_cell(fits[(design, corner, point)][name]) for corner in CORNERS for design in designs]
        lines.append(f"| {name} | {point[0]} | " + " | ".join(cells_) + " |")
        if name == "tail gate":
            hand = [f"{hand_tail_tau(cores[design], corner) * 1e9:.1f}" for corner in CORNERS for design in designs]
            lines.append(f"| tail gate, hand C/g | {point[0]} | " + " | ".join(hand) + " |")
    lines.append("")

    # slowest bias node at code 11, plates aside
    sentences = []
    for design in reversed(designs):
        named = {(corner, name): fits[(design, corner, eleven)][name] for corner in CORNERS for name in NODES
                 if name not in PLATES}
        sentences += slowest_sentences(design, named)
    lines += [" ".join(sentences), ""]

    budget = f"{sizing.REFERENCE_BUDGET * 1e3:g} mA"
    after = cores["after"].reference_current * 1e6
    if "before" in cores:
        lines += [f"The mirror's reference carries {after:.1f} uA after the fix and "
                  f"{cores['before'].reference_current * 1e6:.1f} uA before it, within the {budget} that the "
                  "reference and its replicas may draw.", ""]
    else:
        lines += [f"The mirror's reference carries {after:.1f} uA, within the {budget} that the reference and "
                  "its replicas may draw.", ""]

    header = ("| Corner | Frequency settled (GHz) | CI form | Difference | Amplitude settled (V) | CI form "
              "| Difference | Supply settled (mA) | CI form | Difference | CI drift, frequency | amplitude "
              "| supply |")
    for number, point, words in ((2, eleven, "code 11, VTUNE 0 V and 100 fF"),
                                 (3, zero, "code 00, VTUNE 1.2 V and no load")):
        lines += [f"Table 11.{number} gives, for the committed design at {words}, the settled figures of the "
                  f"{SETTLED[0] * 1e9:g} to {SETTLED[1] * 1e9:g} ns window beside the CI form's of "
                  f"{CI_FORM[0] * 1e9:g} to {CI_FORM[1] * 1e9:g} ns, the difference of the second from the "
                  f"first, and the CI form's drift from {CI_DRIFT[0] * 1e9:g} to {CI_DRIFT[1] * 1e9:g} ns to its "
                  "own window.", "",
                  f"Table 11.{number} Settled and CI form, code {point[0]}", "", header,
                  "|---|" + "---|" * 12]
        for corner in CORNERS:
            found = figures(results[("after", corner, point)])
            f, a, s = found["frequency"], found["amplitude"], found["supply"]
            lines.append(f"| {corner} | {f[0] / 1e9:.5f} | {f[1] / 1e9:.5f} | {_percent(f[2], 3)} | {a[0]:.4f} "
                         f"| {a[1]:.4f} | {_percent(a[2], 2)} | {s[0] * 1e3:.4f} | {s[1] * 1e3:.4f} "
                         f"| {_percent(s[2], 2)} | {_percent(f[3], 3)} | {_percent(a[3], 2)} "
                         f"| {_percent(s[3], 2)} |")
        lines.append("")

    # bank plates against the gap of the bench's windows
    plates = [fits[("after", corner, zero)][name].tau for corner in CORNERS for name in PLATES]
    plates = [tau for tau in plates if tau is not None]
    moved = {name: max(abs(figures(results[("after", corner, zero)])[name][2]) for corner in CORNERS)
             for name in ("frequency", "amplitude", "supply")}
    named = {(corner, name): fits[("after", corner, eleven)][name] for corner in CORNERS for name in NODES
             if name not in PLATES}
    picked = slowest({key: fit.tau for key, fit in named.items()})
    if plates and picked is not None:
        (corner, name), tau = picked
        lines += [f"The bank plates settle slowest, with time constants of {min(plates) * 1e9:.0f} to "
                  f"{max(plates) * 1e9:.0f} ns at code 00, but there the CI form lies within "
                  f"{moved['frequency']:.3f}% of the settled frequency, {moved['amplitude']:.2f}% of "
                  f"the amplitude and {moved['supply']:.2f}% of the supply current. The benches' second "
                  f"window starts {settle.GAP * 1e9:g} ns after their first, beyond the {tau * 1e9:.1f} ns of the "
                  f"slowest node that moves those figures, the {name} at {corner}.", ""]

    if "before" in cores:
        lines += ["Table 11.4 gives the same differences and drifts for the design before the fix, against its "
                  "own settled figures.", "", "Table 11.4 CI form against settled, before the fix", "",
                  "| Corner | Code | Frequency | Amplitude | Supply | CI drift, frequency | amplitude | supply |",
                  "|---|---|---|---|---|---|---|---|"]
        for corner in CORNERS:
            for point in POINTS:
                found = figures(results[("before", corner, point)])
                f, a, s = found["frequency"], found["amplitude"], found["supply"]
                lines.append(f"| {corner} | {point[0]} | {_percent(f[2], 3)} | {_percent(a[2], 2)} "
                             f"| {_percent(s[2], 2)} | {_percent(f[3], 3)} | {_percent(a[3], 2)} "
                             f"| {_percent(s[3], 2)} |")
        lines.append("")

    if plot_path is not None:
        lines += [f"Figure `{plot_path}` draws the frequency of each {WINDOW * 1e9:g} ns window and the tail "
                  f"gate's mean in each {FIT_WINDOW * 1e9:g} ns window at fast, code 11, "
                  + ("before and after the fix." if "before" in cores else "for the committed design."), ""]
    lines += [f"One {STOP * 1e9:g} ns transient on the schematic took {min(spent):.0f} to {max(spent):.0f} s of "
              "one thread in this run.", "", END]
    return "\n".join(lines)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    for design, style in (("before", "--"), ("after", "-")):
        result = results.get((design, "fast", POINTS[0]))
        if result is None:
            continue
        centres = [found.centre * 1e9 for found in result.windows]
        upper.plot(centres, [found.frequency / 1e9 for found in result.windows], style, marker=".", label=design)
        lower.plot([found.centre * 1e9 for found in result.means], [found.nodes["tail gate"] for found in result.means],
                   style, marker=".", label=design)
    upper.set_ylabel("Frequency (GHz)")
    lower.set_ylabel("Tail gate (V)")
    lower.set_xlabel("Window centre (ns)")
    upper.set_title("Settling at fast, code 11, VTUNE 0 V, 100 fF")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="settling section of doc/vco_design.md")
    parser.add_argument("--before", type=pathlib.Path, help="tree of the design before the fix")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--doc", type=pathlib.Path, default=DOC)
    parser.add_argument("--plot", type=pathlib.Path, help="figure of fast, code 11 (PNG)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    run_name = bench.run_name("settling", ROOT)

    trees = {"after": ROOT}
    if arguments.before is not None:
        trees["before"] = arguments.before.resolve()
    try:
        cores = {design: sizing.read_design(sizing.design_path(top)) for design, top in trees.items()}
    except sizing.SizingError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 2

    if RUNS.exists():
        shutil.rmtree(RUNS)
    jobs = [Job(design, top, corner, *point) for design, top in trees.items() for corner in CORNERS
            for point in POINTS]
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        outputs = list(pool.map(_run, jobs))
    failed = [error for _, error in outputs if error]
    if failed:
        print("settling: " + "; ".join(failed), file=sys.stderr)
        return 2
    results = {(job.design, job.corner, (job.code, job.vtune, job.load)): result
               for job, (result, _) in zip(jobs, outputs)}

    shown = None
    if arguments.plot is not None:
        plot(results, arguments.plot)
        path = arguments.plot.resolve()
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    try:
        block = section(results, cores, commit_of(trees["before"]) if "before" in trees else None, run_name,
                        [result.seconds for result in results.values()], shown)
    except (SettlingError, sizing.SizingError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 2
    bench.write_section(arguments.doc, block, BEGIN, END)
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
