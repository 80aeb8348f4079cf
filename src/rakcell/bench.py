# ==============================================================================
# bench.py : ngspice runs, corners and printed figures
# ==============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess

from rakcell import kit

# ------------------------------------------------------------------------------
# Corners of the locked limits file
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":   {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.20, "temp": 27.0,  "rsh_tm2": 0.011},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.14, "temp": 85.0,  "rsh_tm2": 0.0145},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.26, "temp": -40.0, "rsh_tm2": 0.0075},
    # ss at -40 C, a crossing run outside CI
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.14, "temp": -40.0, "rsh_tm2": 0.0145},
}


def corner_header(name):
    """Model sections, temperature and sheet resistance of corner NAME."""
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name!r}; the corners are {', '.join(CORNERS)}")
    corner = CORNERS[name]
    return (f".lib cornerMOSlv.lib {corner['mos']}\n"
            f".lib cornerRES.lib {corner['res']}\n"
            f".lib cornerCAP.lib {corner['cap']}\n"
            f".temp {corner['temp']!r}\n"
            f".param rsh_tm2={corner['rsh_tm2']!r}\n")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

FIELD = re.compile(r"@([A-Z0-9_]+)@")


class DeckError(RuntimeError):
    """A deck template that cannot be read or filled."""


def filled(template, corner, fields, includes=()):
    """TEMPLATE with each @FIELD@ filled, under the corner and the INCLUDES.

    A CORNER of None leaves the models out, for a deck that includes its own.
    """
    path = pathlib.Path(template)
    try:
        body = path.read_text()
    except OSError as error:
        raise DeckError(f"cannot read deck {path}: {error}") from error

    def fill(match):
        key = match.group(1)
        if key not in fields:
            raise DeckError(f"deck {path.stem} wants @{key}@, which the run does not give")
        return str(fields[key])

    text = FIELD.sub(fill, body)
    lines = "".join(f".include {pathlib.Path(include).resolve()}\n" for include in includes)
    if corner is None:
        return f"* {path.stem}\n" + lines + text
    return f"* {path.stem} at {corner}\n" + corner_header(corner) + lines + text


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly or wrote no result."""


TROUBLE   = re.compile(r"error|singular|fatal|could not|cannot|undefined|unknown", re.IGNORECASE)
SINGULAR  = re.compile(r"^Warning: singular matrix")
RECOVERED = re.compile(r"^Note: (Dynamic gmin|True gmin|Source) stepping completed")


def trouble(log):
    """Lines of LOG that void a run.

    A singular matrix at the first Newton try of an operating point is
    excused when gmin or source stepping then completes, as it does on the
    VCO's own extraction, whose resistor networks start from zero volts.
    """
    found, pending = [], []
    for line in log.splitlines():
        if SINGULAR.match(line):
            pending.append(line)
        elif RECOVERED.match(line):
            pending = []
        elif TROUBLE.search(line):
            found.append(line)
    return found + pending


def run_deck(deck, folder, result=None):
    """Run DECK in FOLDER with the kit's .spiceinit; returns the printed log.

    RESULT, where given, names a file the deck must write; its lines are
    returned instead of the log.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = kit.kit_root()
    shutil.copyfile(root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    output = folder / result if result else None
    if output is not None:
        output.unlink(missing_ok=True)

    env = dict(os.environ, PDK=kit.KIT_NAME, PDK_ROOT=str(root.parent))
    run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ngspice.out").write_text(log)
    voiding = trouble(log)
    if run.returncode != 0 or voiding:
        shown = "\n".join(voiding or log.splitlines()[-20:])
        raise SimulationError(f"ngspice failed in {folder} (exit {run.returncode}):\n{shown}")
    if output is None:
        return log.splitlines()
    if not output.is_file():
        raise SimulationError(f"ngspice wrote no {result} in {folder}")
    return output.read_text().splitlines()


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def figures(lines, wanted, where="log"):
    """{name: value} of each WANTED name printed as 'name = number'.

    A wanted name that is missing, printed twice or not a finite number fails.
    """
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if name in found:
            raise SimulationError(f"{where}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{where}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{where}: {name} = {text} is not finite")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError(f"{where}: no {', '.join(missing)}")
    return found


def table(lines, columns, where="table"):
    """Rows of COLUMNS numbers each from wrdata output; a short, bad or non-finite row fails."""
    rows = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise SimulationError(f"{where}: {len(words)} columns where {columns} were written: {line!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{where}: unparsed row {line!r}") from None

        # float() reads nan and inf, which no settled run writes
        if not all(map(math.isfinite, row)):
            raise SimulationError(f"{where}: a value that is not finite in row {line!r}")
        rows.append(row)
    if not rows:
        raise SimulationError(f"{where}: no rows")
    return rows


def fundamental(times, values, frequency, periods):
    """(in-phase, quadrature) amplitudes of VALUES at FREQUENCY over the last PERIODS.

    The window must hold a whole count of periods; the integral is taken by
    the trapezoid rule on the simulator's own time points.
    """
    if len(times) != len(values) or len(times) < 2:
        raise SimulationError("fundamental: times and values differ in length or are too short")
    span = periods / frequency
    start = times[-1] - span
    if start < times[0] - 1e-6 / frequency:
        raise SimulationError(f"fundamental: the run holds {(times[-1] - times[0]) * frequency:.2f} periods, "
                              f"fewer than the {periods} asked for")
    start = max(start, times[0])
    omega = 2 * math.pi * frequency
    sine = cosine = 0.0
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        if t1 <= start:
            continue
        v0, v1 = values[k - 1], values[k]
        if t0 < start:
            v0 = v0 + (v1 - v0) * (start - t0) / (t1 - t0)
            t0 = start
        step = t1 - t0
        sine   += 0.5 * step * (v0 * math.sin(omega * t0) + v1 * math.sin(omega * t1))
        cosine += 0.5 * step * (v0 * math.cos(omega * t0) + v1 * math.cos(omega * t1))
    return 2 * sine / span, 2 * cosine / span


# ------------------------------------------------------------------------------
# Run names
# ------------------------------------------------------------------------------

# generated outputs of the benches, which do not make a run's tree dirty
OUTPUTS = ("doc", "models/tank_shifts.toml", "models/tune_shifts.toml")


def run_name(kind, root):
    """'KIND <UTC time> at commit <hash>', marked where the tree has other changes."""
    import datetime
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    excluded = [f":(exclude){path}" for path in OUTPUTS]
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "."] + excluded, cwd=root,
                      capture_output=True, text=True).stdout.strip():
        commit += " with uncommitted changes"
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"{kind} {stamp} at commit {commit}"


# ------------------------------------------------------------------------------
# Datasheet sections
# ------------------------------------------------------------------------------

def write_section(path, block, begin, end):
    """BLOCK in place of the text from BEGIN to END in PATH, or at its end."""
    path = pathlib.Path(path)
    text = path.read_text()
    if begin in text and end in text:
        text = text[:text.index(begin)] + block + text[text.index(end) + len(end):]
    else:
        text = text.rstrip("\n") + "\n\n" + block + "\n"
    path.write_text(text)
