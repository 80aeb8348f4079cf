# ==============================================================================
# spiral_mirrored.py : spiral_vco placed mirrored, an LVS case
# ==============================================================================
# Run as `python spiral_mirrored.py [SPIRAL_GDS] [OUT_GDS]` from the project's
# root after 'rakcell build spiral_vco'. The top cell places spiral_vco
# flipped about the y axis, so LA's lead sits where LB's was, and carries
# the spiral's port pins and labels flipped with it. The schematic beside
# this file is spiral_vco's with the subcircuit renamed, written here too.
# The case is run once in signoff's lvs and is not part of CI.

import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from rakcell import kit                              # noqa: E402

CELL      = "spiral_mirrored"
SPIRAL    = "spiral_vco"
SPIRAL_IN = ROOT / "build" / "gds" / f"{SPIRAL}.gds"
GDS_OUT   = ROOT / "build" / "cases" / CELL / f"{CELL}.gds"
SCHEMATIC = ROOT / "views" / "spice" / f"{SPIRAL}.spice"
SPICE_OUT = pathlib.Path(__file__).resolve().parent / f"{CELL}.spice"

PORT_METALS = ("TopMetal2", "Metal1")


def draw(spiral_gds=SPIRAL_IN, out=GDS_OUT):
    """OUT holding CELL, which places SPIRAL from SPIRAL_GDS mirrored."""
    if not pathlib.Path(spiral_gds).is_file():
        raise SystemExit(f"spiral_mirrored: {spiral_gds} does not exist; run 'rakcell build {SPIRAL}' first")
    layout = db.Layout()
    layout.read(str(spiral_gds))
    spiral = layout.cell(SPIRAL)
    if spiral is None:
        raise SystemExit(f"spiral_mirrored: {spiral_gds} has no cell {SPIRAL}")
    top    = layout.create_cell(CELL)
    mirror = db.Trans(db.Trans.M90, 0, 0)
    top.insert(db.CellInstArray(spiral.cell_index(), mirror))

    # port pins and labels of the spiral, flipped into the top cell
    copied = 0
    for name in PORT_METALS:
        for purpose in (kit.PIN, kit.TEXT):
            index = layout.find_layer(kit.LAYERS[name], purpose)
            if index is None or index < 0:
                continue
            for shape in spiral.shapes(index).each():
                if shape.is_text():
                    # labels keep reading upright
                    place = mirror * shape.text.trans.disp.to_p()
                    top.shapes(index).insert(db.Text(shape.text.string, db.Trans(place.x, place.y)))
                else:
                    top.shapes(index).insert(shape, mirror)
                copied += 1
    if copied == 0:
        raise SystemExit(f"spiral_mirrored: {SPIRAL} in {spiral_gds} has no port pins or labels")

    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def write_schematic(source=SCHEMATIC, out=SPICE_OUT):
    """SPIRAL's schematic with its subcircuit renamed to CELL."""
    lines = []
    for line in pathlib.Path(source).read_text().splitlines():
        words = line.split()
        if words[:2] in ([".subckt", SPIRAL], [".ends", SPIRAL]):
            line = line.replace(SPIRAL, CELL, 1)
        elif line.startswith("*"):
            continue
        lines.append(line)
    header = [f"* {CELL}.spice : schematic of the mirrored spiral case",
              f"* written by tests/cases/{CELL}/{CELL}.py from views/spice/{SPIRAL}.spice"]
    pathlib.Path(out).write_text("\n".join(header + lines) + "\n")
    return out


if __name__ == "__main__":
    arguments = sys.argv[1:]
    print(draw(*[pathlib.Path(argument) for argument in arguments[:2]]))
    print(write_schematic())
