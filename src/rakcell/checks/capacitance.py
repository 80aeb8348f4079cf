# ==============================================================================
# capacitance.py : own extraction and spiral model against Magic, part by part
# ==============================================================================
# Stands in for signoff's pex item on cells that hold a spiral. signoff counts
# only the capacitors written at the top of an own extraction, and the
# spiral's oxide capacitance sits inside the model subcircuit, so the rule of
# half of Magic's capacitance is applied here to each part on its own.
#
#   own    the own extraction's capacitors, outside the IND markers, against
#          Magic's capacitance of the same cut layout
#   model  Cox of both ports plus Cs of each spiral model against Magic's
#          capacitance of the shapes inside the markers, extracted alone
#
# Either part failing fails the cell. A part whose Magic figure is zero
# cannot be judged and fails, so a cut layout with nothing in it is no pass.
# An own extraction is judged only against the GDS it was made from, by the
# SHA-256 in its header; one without that header, or of another GDS, fails
# before Magic runs.

import pathlib
import sys

from rakcell import extract, kit, netlist
from rakcell.checks.deck import DeckError, spice_number
from rakcell.spiral_model import Spiral
from rakcell.units import RangeError

SHARE = 0.5        # least share of Magic's capacitance, as signoff's pex
USAGE = "usage: rakcell check capacitance CELL"
TOP   = "* top level circuit "     # Magic's header of a cell without ports


class CapacitanceError(ValueError):
    """A netlist or layout that cannot be read; the message names the cause."""


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def _values(words, where):
    values = {}
    for word in words:
        if "=" not in word:
            raise CapacitanceError(f"{where}: cannot read {word!r}")
        key, value = word.split("=", 1)
        try:
            values[key.lower()] = spice_number(value)
        except DeckError as error:
            raise CapacitanceError(f"{where}: {error}") from error
    return values


def capacitors(text, cell_name, where="netlist", top_level=False):
    """Sum of the capacitors in subcircuit CELL_NAME (F) and its inductor instances.

    With TOP_LEVEL, Magic's top-level circuit of CELL_NAME counts as well."""
    total, spirals, inside, seen = 0.0, [], False, False
    for line in netlist.lines(text):
        words = line.split()
        if top_level and line.strip().lower() == TOP + cell_name.lower():
            inside, seen = True, True
            continue
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell_name:
            inside, seen = True, True
        elif head in (".ends", ".end"):
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise CapacitanceError(f"{where}: cannot read capacitor {line.strip()!r}")
            try:
                total += spice_number(words[3])
            except DeckError as error:
                raise CapacitanceError(f"{where}: {error}") from error
        elif inside and head.startswith("x") and extract.MODEL in words[1:]:
            at = words.index(extract.MODEL)
            spirals.append(_values(words[at + 1:], where))
    if not seen:
        raise CapacitanceError(f"{where} holds no subcircuit {cell_name}")
    return total, spirals


def model_capacitance(parameters):
    """Cox of both ports and Cs of one spiral model, F."""
    try:
        turns = parameters["nr_r"]
        if turns != int(turns):
            raise CapacitanceError(f"spiral instance has nr_r={turns:g}, not a whole number of turns")
        spiral = Spiral(turns=int(turns), width=parameters["w"] * 1e6,
                        spacing=parameters["s"] * 1e6, inner_diameter=parameters["d"] * 1e6)
    except KeyError as error:
        raise CapacitanceError(f"spiral instance lacks {error.args[0]}") from error
    except RangeError as error:
        raise CapacitanceError(f"spiral instance out of the model's range: {error}") from error
    elements = spiral.elements(0.011, 27.0)
    return 2 * elements["c_oxide"] + elements["c_coupling"]


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def part(name, held, magic, where):
    """(passed, text) for one part, HELD against MAGIC, both in F."""
    if magic <= 0:
        return False, (f"{name} FAIL: Magic finds {magic * 1e15:.4g} fF {where}, "
                       f"so {held * 1e15:.4g} fF cannot be judged")
    passed = held >= SHARE * magic
    return passed, (f"{name} {'pass' if passed else 'FAIL'}: {held * 1e15:.4g} fF of Magic's "
                    f"{magic * 1e15:.4g} fF {where} ({100 * held / magic:.1f}%)")


def verdict(own, outside, model, spiral):
    """(passed, text) for OWN against OUTSIDE and MODEL against SPIRAL, all in F."""
    own_passed, own_text = part("own", own, outside, "in the cut layout")
    model_passed, model_text = part("model", model, spiral, "on the spiral metal")
    return own_passed and model_passed, f"{own_text}; {model_text}; least {100 * SHARE:g}% each"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def magic_capacitance(gds, cell_name, folder, layout):
    """Magic's capacitance (F) of CELL_NAME after LAYOUT (extract.cut or keep) in FOLDER."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{cell_name}.{folder.name}.gds"
    layout(gds, copy, cell_name)
    text = extract.magic(copy, cell_name, folder, extract.CAPACITANCE_SCRIPT)
    total, _ = capacitors(text, cell_name, f"Magic's netlist in {folder}", top_level=True)
    return total


def same_layout(own_path, own_text, gds, cell_name):
    """Fails unless the extraction at OWN_PATH was made from the GDS as it is now."""
    recorded, recorded_sha = extract.source(own_text, str(own_path), CapacitanceError)
    current_sha = extract.digest(gds, CapacitanceError)
    if current_sha != recorded_sha:
        raise CapacitanceError(f"{own_path} is an extraction of another GDS: its header names {recorded} "
                               f"with SHA-256 {recorded_sha}, and {gds} has SHA-256 {current_sha}; "
                               f"run 'rakcell extract {cell_name}' again")


def measure(cell_name, build):
    """own, outside, model and spiral capacitance of CELL_NAME (F) under BUILD."""
    build = pathlib.Path(build)
    own_path = build / "extracted" / f"{cell_name}.spice"
    try:
        own_text = own_path.read_text()
    except OSError as error:
        raise CapacitanceError(f"cannot read {own_path}: {error}") from error
    gds = build / "gds" / f"{cell_name}.gds"
    same_layout(own_path, own_text, gds, cell_name)

    own, spirals = capacitors(own_text, cell_name, str(own_path))
    if not spirals:
        raise CapacitanceError(f"{own_path} holds no {extract.MODEL} instance")
    model = sum(model_capacitance(parameters) for parameters in spirals)

    folder  = build / "extract" / cell_name / "capacitance"
    outside = magic_capacitance(gds, cell_name, folder / "cut", extract.cut)
    spiral  = magic_capacitance(gds, cell_name, folder / "spiral", extract.keep)

    # a rebuild during the cuts would leave Magic's figures of another GDS
    same_layout(own_path, own_text, gds, cell_name)
    return {"own": own, "outside": outside, "model": model, "spiral": spiral}


def check(cell_name, build):
    """(passed, text) for build/extracted/CELL.spice against Magic on build/gds/CELL.gds."""
    return verdict(**measure(cell_name, build))


def main(arguments, build):
    if len(arguments) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    name = arguments[0]
    try:
        passed, text = check(name, build)
    except (CapacitanceError, extract.ExtractError, kit.KitMissing) as error:
        print(f"capacitance: FAIL {name}: {error}")
        return 2
    print(f"capacitance: {'PASS' if passed else 'FAIL'} {name} {text}")
    return 0 if passed else 1
