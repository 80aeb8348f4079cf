# ==============================================================================
# deck.py : spiral parameters as the kit's LVS deck extracts them
# ==============================================================================
# The kit's run_lvs.py exits 0 even when its comparison fails, so only its
# extracted netlist is read here, never its exit status alone.

import math
import os
import pathlib
import shutil
import subprocess
import sys

from rakcell import kit, netlist, starter

DEVICE = "inductor"        # device name the kit's deck extracts

DECK_LIMITS = {"w": 0.005, "s": 0.005, "d": 0.01}      # relative; nr_r must be equal

class DeckError(ValueError):
    """The kit's deck did not run, or its netlist gives no single inductor."""


def spice_number(text):
    """A SPICE number with an optional scale suffix, or DeckError."""
    return netlist.number(text, DeckError)


def parse_extracted(text, source="netlist"):
    """The one `inductor` device of an extracted netlist: nets and w, s, d (um), nr_r."""
    lines = [line.strip() for line in netlist.lines(text)]
    lines = [line for line in lines if line and not line.startswith("*")]

    found = []
    for line in lines:
        tokens = line.split()
        if line.startswith(".") or DEVICE not in [t.lower() for t in tokens[1:]]:
            continue
        at = [t.lower() for t in tokens].index(DEVICE, 1)
        values = {}
        for token in tokens[at + 1:]:
            if "=" not in token:
                raise DeckError(f"{source}: unparsed token {token!r} in {line!r}")
            key, value = token.split("=", 1)
            values[key.lower()] = spice_number(value)
            if not math.isfinite(values[key.lower()]):
                raise DeckError(f"{source}: {token!r} is not a finite number")
        missing = [key for key in ("w", "s", "d", "nr_r") if key not in values]
        if missing:
            raise DeckError(f"{source}: {DEVICE} line {line!r} lacks {', '.join(missing)}")
        nr_r = values["nr_r"]
        if nr_r != int(nr_r):
            raise DeckError(f"{source}: nr_r = {nr_r} is not a whole number")
        found.append({
            "nets": tokens[1:at],
            "w":    round(values["w"] * 1e6, 6),
            "s":    round(values["s"] * 1e6, 6),
            "d":    round(values["d"] * 1e6, 6),
            "nr_r": int(nr_r),
        })

    if len(found) != 1:
        raise DeckError(f"{source}: {len(found)} {DEVICE} devices where the cell holds one")
    return found[0]


def read_extracted(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DeckError(f"extracted netlist {path} does not exist")
    return parse_extracted(path.read_text(errors="replace"), str(path))


def deck_mismatches(extracted, expected, nets=("LA", "LB", "VSS")):
    """Each of the nets, w, s, d and nr_r that disagrees, as text; empty when all agree."""
    failures = []
    if list(extracted["nets"]) != list(nets):
        failures.append(f"nets: deck {' '.join(extracted['nets'])}, view {' '.join(nets)}")
    if extracted["nr_r"] != expected["nr_r"]:
        failures.append(f"nr_r: deck {extracted['nr_r']}, generator {expected['nr_r']}")
    for key, limit in DECK_LIMITS.items():
        got, want = extracted[key], expected[key]
        if not want > 0 or abs(got - want) > limit * want:
            failures.append(f"{key}: deck {got:.4f} um, generator {want:.4f} um, limit {100 * limit:g}%")
    return failures


def run_kit_extraction(gds, cell, folder):
    """Extract CELL of GDS with the kit's LVS deck (deep mode); path of the netlist."""
    if shutil.which("klayout") is None:
        raise DeckError("klayout is not on PATH; the kit's LVS runner starts it")
    deck = kit.klayout_path() / "tech" / "lvs" / "run_lvs.py"
    if not deck.is_file():
        raise DeckError(f"the kit's LVS runner {deck} is missing")
    if not pathlib.Path(gds).is_file():
        raise DeckError(f"GDS file {gds} does not exist")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(deck), f"--layout={gds}", f"--topcell={cell}",
               f"--run_dir={folder}", "--run_mode=deep", "--net_only"]
    with starter.private_temp(folder) as temporary:
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=temporary)
        result = subprocess.run(command, env=env, capture_output=True, text=True)
    extracted = folder / f"{cell}_extracted.cir"
    if result.returncode != 0 or not extracted.is_file():
        raise DeckError(f"the kit's LVS deck failed on {cell} (exit {result.returncode}):\n"
                        f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return extracted
