# ==============================================================================
# cli.py : the rakcell command
# ==============================================================================

import argparse
import shutil
import sys

from rakcell import cells, kit, starter
from rakcell.units import RangeError
from rakcell.views import spice


def _gds(name, top, out, folder):
    """Draw one cell in klayout -zz -r; any failure stops the build."""
    script = top / "src" / "rakcell" / "views" / "gds.py"
    result = starter.run_klayout(script, {"cell": name, "root": top, "out": out}, folder)
    if result.returncode != 0 or not out.is_file():
        raise RuntimeError(f"klayout failed on {name} (exit {result.returncode}):\n{result.stdout}{result.stderr}")


def build(names, top, folder):
    """Every view of NAMES into FOLDER; checks every input before writing."""
    from rakcell.views import lef

    kit.kit_root()
    primitives = {name: cells.load(name, top) for name in names}
    if shutil.which("klayout") is None:
        raise RuntimeError("klayout is not on PATH")

    for name, primitive in primitives.items():
        spice.write(name, primitive, folder / "spice")
        if not hasattr(primitive, "draw"):
            print(f"built {name}: spice; no layout yet")
            continue
        gds = folder / "gds" / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        _gds(name, top, gds, folder)
        out = folder / "lef" / f"{name}.lef"
        out.parent.mkdir(parents=True, exist_ok=True)
        lef.write(gds, name, primitive.ports, out)
        print(f"built {name}: {gds}, spice, lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rakcell", description="typed layout primitives for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("list", help="the listed cells")
    listing.add_argument("--extracted", action="store_true", help="only the cells that hold a spiral")
    make = commands.add_parser("build", help="SPICE, GDS and LEF views of cells")
    make.add_argument("cells", nargs="*", help="listed cells (default: all)")
    make.add_argument("--out", default="build", help="build folder (default: build)")
    extract = commands.add_parser("extract", help="R and C by Magic with the spiral model at its pins")
    extract.add_argument("cells", nargs="+", help="built cells that hold a spiral")
    extract.add_argument("--out", default="build", help="build folder (default: build)")
    commands.add_parser("size", help="hand sizing of the VCO core; writes designs/vco.toml")
    own = commands.add_parser("check", help="the project's own checks")
    own.add_argument("name", choices=["ring", "capacitance", "voltage", "leads"])
    own.add_argument("arguments", nargs=argparse.REMAINDER,
                     help="ring: GDS [CELL]; capacitance: CELL; voltage: DECK RAW [--limit V]; "
                          "leads: GDS [CELL] [--limit UM]")
    arguments = parser.parse_args(argv)

    top = cells.root()
    try:
        if arguments.command == "list":
            names = cells.listed(top)
            if arguments.extracted:
                names = [name for name in names if cells.holds_spiral(cells.load(name, top))]
            print("\n".join(names))
        elif arguments.command == "build":
            names = arguments.cells or cells.listed(top)
            build(names, top, top / arguments.out)
        elif arguments.command == "size":
            from rakcell import sizing
            return sizing.main(top)
        elif arguments.command == "extract":
            from rakcell import extract as extraction
            for name in arguments.cells:
                cells.load(name, top)
                print(f"extracted {name}: {extraction.extract(name, top / arguments.out)}")
        elif arguments.command == "check" and arguments.name == "ring":
            from rakcell.checks import ring as ring_check
            with starter.in_process(top / "build"):
                return ring_check.main(arguments.arguments)
        elif arguments.command == "check" and arguments.name == "leads":
            from rakcell.checks import leads
            with starter.in_process(top / "build"):
                return leads.main(arguments.arguments, top)
        elif arguments.command == "check" and arguments.name == "voltage":
            from rakcell.checks import voltage
            return voltage.main(arguments.arguments)
        elif arguments.command == "check":
            from rakcell.checks import capacitance
            return capacitance.main(arguments.arguments, top / "build")
    except (cells.DesignError, kit.KitMissing, RangeError, RuntimeError, ValueError) as error:
        print(f"rakcell: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
