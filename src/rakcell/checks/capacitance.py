# ==============================================================================
# capacitance.py : own extraction's capacitance against Magic's, model counted
# ==============================================================================
# Stands in for signoff's pex item on cells that hold a spiral. signoff counts
# only the capacitors written at the top of an own extraction, but the
# spiral's oxide capacitance sits inside the model subcircuit, so the rule of
# half of Magic's capacitance is applied here with the model's Cox and Cs
# counted. Magic's figure comes from the whole cell, spiral metal included.

import pathlib
import sys

from rakcell import extract, netlist
from rakcell.checks.deck import DeckError, spice_number
from rakcell.spiral_model import Spiral

SHARE = 0.5        # least share of Magic's capacitance, as signoff's pex
USAGE = "usage: rakcell check capacitance CELL"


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


def capacitors(text, cell_name, where="netlist"):
    """Sum of the capacitors in subcircuit CELL_NAME (F) and its inductor instances."""
    total, spirals, inside, seen = 0.0, [], False, False
    for line in netlist.lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell_name:
            inside, seen = True, True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise CapacitanceError(f"{where}: cannot read capacitor {line.strip()!r}")
            try:
                total += abs(spice_number(words[3]))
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
        spiral = Spiral(turns=int(parameters["nr_r"]), width=parameters["w"] * 1e6,
                        spacing=parameters["s"] * 1e6, inner_diameter=parameters["d"] * 1e6)
    except KeyError as error:
        raise CapacitanceError(f"spiral instance lacks {error.args[0]}") from error
    elements = spiral.elements(0.011, 27.0)
    return 2 * elements["c_oxide"] + elements["c_coupling"]


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def verdict(own, model, magic):
    """(passed, text) for OWN plus MODEL against MAGIC, all in F."""
    if magic <= 0:
        return False, f"Magic finds {magic * 1e15:.4g} fF, nothing to compare"
    held = own + model
    text = (f"own {own * 1e15:.4g} fF + model {model * 1e15:.4g} fF = {held * 1e15:.4g} fF "
            f"of Magic's {magic * 1e15:.4g} fF ({100 * held / magic:.1f}%, least {100 * SHARE:g}%)")
    return held >= SHARE * magic, text


def check(cell_name, build):
    """(passed, text) for build/extracted/CELL.spice against Magic on build/gds/CELL.gds."""
    build = pathlib.Path(build)
    own_path = build / "extracted" / f"{cell_name}.spice"
    try:
        own_text = own_path.read_text()
    except OSError as error:
        raise CapacitanceError(f"cannot read {own_path}: {error}") from error
    own, spirals = capacitors(own_text, cell_name, str(own_path))
    if not spirals:
        raise CapacitanceError(f"{own_path} holds no {extract.MODEL} instance")
    model = sum(model_capacitance(parameters) for parameters in spirals)

    folder = build / "extract" / cell_name / "whole"
    folder.mkdir(parents=True, exist_ok=True)
    text = extract.magic(build / "gds" / f"{cell_name}.gds", cell_name, folder, extract.CAPACITANCE_SCRIPT)
    magic, _ = capacitors(text, cell_name, "Magic's netlist")
    return verdict(own, model, magic)


def main(arguments, build):
    if len(arguments) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    name = arguments[0]
    try:
        passed, text = check(name, build)
    except (CapacitanceError, extract.ExtractError) as error:
        print(f"capacitance: FAIL {name}: {error}")
        return 2
    print(f"capacitance: {'PASS' if passed else 'FAIL'} {name} {text}")
    return 0 if passed else 1
