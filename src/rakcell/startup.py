# ==============================================================================
# startup.py : VCO start-up time from the start-up transient
# ==============================================================================
# benches/startup.sp writes the whole transient as startup.raw. The figure is
# the time from the EN edge, where EN rises through VDD/2, to the first time
# v(outp)-v(outn) reaches 90% of its final amplitude. The amplitude is the
# peak of the difference in each period between its rising zero crossings.
#
# The deck then starts again at the worst point of benches/startup_sweep.py
# into startup_second.raw. The device-voltage figure is the larger of the two
# starts' largest pairs.

import bisect
import dataclasses
import pathlib

from rakcell import bench, cells, settle, tune
from rakcell.checks import voltage

ROOT    = cells.root()
DECK    = ROOT / "benches" / "startup.sp"
NOISE   = ROOT / "benches" / "startup" / "noise.txt"
RAW     = "startup.raw"
SECOND  = "startup_second.raw"
WINDOWS = "startup.txt"      # time, v(outp), v(outn), i(vdd)
CELLS   = ("vco", "bias", "varactor", "bank")

# ------------------------------------------------------------------------------
# Bench timing, written out again in benches/startup.sp
# ------------------------------------------------------------------------------

EDGE_START = 2e-9          # s, EN leaves 0 V
EDGE_RISE  = 100e-12       # s
STOP       = 160e-9        # s
STEP       = 10e-12        # s, largest transient step and noise-sequence step

# second start, the sweep's worst point
FIRST_POINT  = "code 11, VTUNE 0 V, 100 fF"
SECOND_POINT = "code 00, VTUNE 0 V, no load"
SECOND_STOP  = 30e-9       # s
EXTRACTED_COST = 3.5       # CPU s a simulated ns on the VCO's own extraction with KLU (doc/vco_layout.md, section 9)

# ------------------------------------------------------------------------------
# Figure settings
# ------------------------------------------------------------------------------

SHARE         = 0.9                 # of the final amplitude
WINDOW        = 10e-9               # s, each of the last two amplitude windows
SETTLED       = 0.02                # largest difference of the two windows, of the last
LEAST_PERIODS = tune.LEAST_CYCLES   # in each window

# The tank's noise alone gives peaks under a millivolt, so a run whose final
# amplitude is under this floor has not started, whatever its windows say.
LEAST_PEAK = 0.1                    # V

# nets of the run that the figure reads
NETS = ("outp", "outn", "en", "vdd")


class StartupError(RuntimeError):
    """A run that gives no start-up figure; the message names why."""


@dataclasses.dataclass(frozen=True)
class Starts:
    first:    object       # VoltageReport of the bench's start
    second:   object       # VoltageReport of the sweep's worst point
    unsaved:  str = ""     # why neither was measured, a netlist whose nodes the deck does not save

    @property
    def worst(self):
        """(start, device, peak) of the larger largest pair; the first start on a tie."""
        name, report = max((("first", self.first), ("second", self.second)),
                           key=lambda item: item[1].worst_value)
        device, peak = report.worst
        return name, device, peak


@dataclasses.dataclass(frozen=True)
class Peak:
    time:  float           # s
    volts: float           # V, largest v(outp)-v(outn) of one period


@dataclasses.dataclass(frozen=True)
class Startup:
    edge:      float       # s, EN through VDD/2
    reached:   float       # s, first time at SHARE of the final amplitude
    final:     float       # V, mean peak over the last window
    before:    float       # V, mean peak over the window before it
    frequency: float       # Hz, over the last window
    drift:     dict = None # {figure: change between the windows of rakcell.settle}

    @property
    def nanoseconds(self):
        return (self.reached - self.edge) * 1e9


# ------------------------------------------------------------------------------
# Waveform pieces
# ------------------------------------------------------------------------------

def reach_time(times, values, level):
    """First time where VALUES come up to LEVEL, by linear interpolation; None if never."""
    if values[0] >= level:
        return times[0]
    for k in range(1, len(times)):
        if values[k] >= level:
            t0, t1, v0, v1 = times[k - 1], times[k], values[k - 1], values[k]
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    return None


def envelope(times, difference):
    """Peak of DIFFERENCE in each period between its rising zero crossings."""
    rising = tune.crossings(times, difference)
    peaks = []
    for start, end in zip(rising, rising[1:]):
        first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, end)
        if first >= last:
            continue
        index = max(range(first, last), key=difference.__getitem__)
        peaks.append(Peak(times[index], difference[index]))
    return peaks


def window_amplitude(peaks, start, end):
    """Mean peak of the periods whose peak falls from START up to END."""
    inside = [peak.volts for peak in peaks if start <= peak.time <= end]
    if len(inside) < LEAST_PERIODS:
        raise StartupError(f"{len(inside)} periods from {start * 1e9:.1f} to {end * 1e9:.1f} ns, "
                           f"under the {LEAST_PERIODS} of an oscillating run")
    return sum(inside) / len(inside)


def final_amplitude(peaks, end, window=WINDOW, settled=SETTLED):
    """(last, before): mean peaks of the last two windows up to END; unsettled or no start fails."""
    last = window_amplitude(peaks, end - window, end)
    if last < LEAST_PEAK:
        raise StartupError(f"no start: the final amplitude is {last * 1e3:.3g} mV, under the "
                           f"{LEAST_PEAK * 1e3:g} mV of a running core")
    before = window_amplitude(peaks, end - 2 * window, end - window)
    if abs(last - before) > settled * last:
        raise StartupError(f"not settled: the last {window * 1e9:g} ns give {last:.4f} V, the "
                           f"{window * 1e9:g} ns before {before:.4f} V, more than {100 * settled:g}% apart")
    return last, before


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def measure(times, outp, outn, en, vdd):
    """Startup of one run from its waveforms; a run that gives no figure fails."""
    if not (len(times) == len(outp) == len(outn) == len(en) == len(vdd)) or len(times) < 2:
        raise StartupError("the waveforms differ in length or hold under two points")
    if times[-1] - times[0] < 2 * WINDOW:
        raise StartupError(f"the run spans {(times[-1] - times[0]) * 1e9:.3g} ns, under two "
                           f"{WINDOW * 1e9:g} ns windows")
    level = vdd[0] / 2
    if en[0] >= level:
        raise StartupError(f"EN is {en[0]:.3f} V at the start, not low")
    edge = reach_time(times, en, level)
    if edge is None:
        raise StartupError("EN never rises through VDD/2")

    difference = [p - n for p, n in zip(outp, outn)]
    final, before = final_amplitude(envelope(times, difference), times[-1])
    reached = reach_time(times, difference, SHARE * final)
    if reached is None:
        raise StartupError(f"v(outp)-v(outn) never reaches {SHARE:g} of its final {final:.4f} V")
    if reached < edge:
        raise StartupError(f"v(outp)-v(outn) reaches {SHARE:g} of its final {final:.4f} V at "
                           f"{reached * 1e9:.4f} ns, before the EN edge at {edge * 1e9:.4f} ns")

    last = bisect.bisect_left(times, times[-1] - WINDOW)
    try:
        frequency = tune.frequency(times[last:], difference[last:], "the last window")
    except tune.TuneError as error:
        raise StartupError(str(error)) from None
    return Startup(edge, reached, final, before, frequency)


def read(raw):
    """Startup of the run in RAW, an ngspice ASCII rawfile."""
    try:
        waveform = voltage.read_raw(raw, set(NETS))
    except voltage.VoltageError as error:
        raise StartupError(f"cannot read {raw}: {error}") from None
    missing = [net for net in NETS if net not in waveform.voltages]
    if missing:
        raise StartupError(f"{raw} holds no v({'), v('.join(missing)})")
    series = [list(waveform.voltages[net]) for net in NETS]
    return measure(list(waveform.time), *series)


# ------------------------------------------------------------------------------
# Decks outside signoff
# ------------------------------------------------------------------------------

def deck(body, corner, folder, top=None, title="startup"):
    """BODY at CORNER under vdd, the spiral model and the cells as signoff puts them, $ROOT filled.

    The cell netlists are written into FOLDER from the design files of the
    tree TOP, the project's own by default.
    """
    top = pathlib.Path(top or ROOT).resolve()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlists = []
    for name in CELLS:
        path = folder / f"{name}.spice"
        path.write_text(cells.load(name, top).spice(name))
        netlists.append(path)
    return assemble(body, corner, netlists, top, title)


def assemble(body, corner, netlists, top, title):
    """BODY at CORNER under vdd, TOP's spiral model and the cell NETLISTS, $ROOT filled with TOP."""
    header = bench.corner_header(corner) + f".param vdd={bench.CORNERS[corner]['vdd']!r}\n"
    lines = "".join(f".include {path}\n" for path in [pathlib.Path(top) / "models" / "inductor.lib", *netlists])
    return f"* {title} at {corner}\n" + header + lines + body.replace("$ROOT", str(top))


def run(corner, folder, body=None):
    """(Startup, Starts) of the bench deck, or BODY in its place, run in FOLDER."""
    folder = pathlib.Path(folder)
    text = deck(DECK.read_text() if body is None else body, corner, folder)
    try:
        bench.run_deck(text, folder)
    except bench.SimulationError as error:
        raise StartupError(str(error)) from None
    return figures(folder / "deck.cir", folder / RAW)


def figures(deck_path, raw):
    """(Startup, Starts) from the deck that ran, its rawfiles and the windows beside it.

    The windows of time, v(outp), v(outn) and i(vdd) must have settled
    within the limits of rakcell.settle, and the second start must have run
    from EN low through its edge to its stop.
    """
    found = read(raw)
    try:
        first, second = tune.read_windows(pathlib.Path(raw).parent / WINDOWS)
        drift = settle.check(first, second, "startup")
    except (tune.TuneError, settle.SettleError) as error:
        raise StartupError(str(error)) from None
    unsaved = ""
    try:
        report = voltage.check(deck_path, raw)
    except voltage.MissingVectors as error:
        report, unsaved = None, str(error)
    except voltage.VoltageError as error:
        raise StartupError(f"voltage check: {error}") from None
    second = pathlib.Path(raw).parent / SECOND
    _second_span(second)
    try:
        other = None if unsaved else voltage.check(deck_path, second)
    except voltage.MissingVectors as error:
        report, other, unsaved = None, None, str(error)
    except voltage.VoltageError as error:
        raise StartupError(f"voltage check of the second start: {error}") from None
    return dataclasses.replace(found, drift=drift), Starts(report, other, unsaved)


def _second_span(raw):
    """The second start runs from EN low through its edge up to SECOND_STOP; otherwise fails."""
    try:
        waveform = voltage.read_raw(raw, {"en", "vdd"})
    except voltage.VoltageError as error:
        raise StartupError(f"cannot read the second start {raw}: {error}") from None
    missing = [net for net in ("en", "vdd") if net not in waveform.voltages]
    if missing:
        raise StartupError(f"the second start {raw} holds no v({'), v('.join(missing)})")
    times, en, vdd = waveform.time, waveform.voltages["en"], waveform.voltages["vdd"]
    if len(times) < 2:
        raise StartupError(f"the second start {raw} holds under two points")
    if times[-1] < SECOND_STOP - STEP:
        raise StartupError(f"the second start {raw} ends at {times[-1] * 1e9:.4g} ns, short of "
                           f"{SECOND_STOP * 1e9:g} ns")
    if en[0] >= vdd[0] / 2 or reach_time(list(times), list(en), vdd[0] / 2) is None:
        raise StartupError(f"EN of the second start {raw} does not rise from low through VDD/2")


def printed(found, starts):
    """Lines the post script prints; the last two are the figures.

    Where the deck saved too few nodes for the voltage check, max_pair_v is
    left out with its reason, and its row then fails for want of a value.
    """
    lines = []
    if starts.unsaved:
        lines.append(f"startup: max_pair_v not measured: {starts.unsaved}")
    else:
        for name, report, point in (("first", starts.first, FIRST_POINT),
                                    ("second", starts.second, SECOND_POINT)):
            device, peak = report.worst
            lines.append(f"startup: largest terminal pair of the {name} start ({point}) {peak.volts:.4f} V on "
                         f"{device.name} {peak.pair} at {peak.time * 1e9:.4f} ns")
        start, device, peak = starts.worst
        lines.append(f"startup: max_pair_v is the {start} start's, {peak.volts:.4f} V on {device.name} {peak.pair}, "
                     f"{voltage.LIMIT - peak.volts:+.4f} V inside the {voltage.LIMIT:g} V rating")
    cost = SECOND_STOP * 1e9 * EXTRACTED_COST
    figures = [f"startup_ns = {found.nanoseconds:.6g}"]
    if not starts.unsaved:
        figures.append(f"max_pair_v = {peak.volts:.6g}")
    return [f"startup: EN edge at {found.edge * 1e9:.4f} ns, {SHARE:g} of the final amplitude first at "
            f"{found.reached * 1e9:.4f} ns",
            f"startup: final amplitude {found.final:.4f} V over the last {WINDOW * 1e9:g} ns and "
            f"{found.before:.4f} V over the {WINDOW * 1e9:g} ns before, at {found.frequency / 1e9:.4f} GHz",
            f"startup: drift between the windows from {(STOP - settle.GAP - settle.WINDOW) * 1e9:g} and "
            f"{(STOP - settle.WINDOW) * 1e9:g} ns {settle.text(found.drift or {})}",
            *lines,
            f"startup: the second start adds {SECOND_STOP * 1e9:g} ns a corner to the spec step, {cost:.0f} CPU s "
            f"at {EXTRACTED_COST:g} CPU s a ns on the extracted netlist",
            *figures]