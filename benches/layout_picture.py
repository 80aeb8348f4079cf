# ==============================================================================
# layout_picture.py : PNG of a cell's layout for the datasheet
# ==============================================================================
# Draws one cell with KLayout's image export and the kit's layer properties,
# and writes section 1 of doc/vco_layout.md between its markers, naming the
# run and the GDS's SHA-256.
#
#     python benches/layout_picture.py [GDS] [--cell CELL] [--out PNG] [--doc MD]
#
# Exclusion layers cover the whole marker and would hide the winding, so
# every block and nofill purpose and NoRCX are left out of the picture.

import argparse
import hashlib
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

import klayout.db as db                              # noqa: E402
import klayout.lay as lay                            # noqa: E402

from rakcell import bench, gdsfile, kit              # noqa: E402

GDS     = ROOT / "build" / "gds" / "vco.gds"
PICTURE = ROOT / "doc" / "vco_layout.png"
DOC     = ROOT / "doc" / "vco_layout.md"
PIXELS  = 1200          # each side
OVERSAMPLING = 2
TITLE   = "# VCO layout datasheet"
BEGIN, END = "<!-- picture: begin -->", "<!-- picture: end -->"

HIDDEN_PURPOSES = (kit.BLOCK, kit.NOFILL)
HIDDEN_LAYERS   = (kit.LAYERS["NoRCX"],)


class PictureError(RuntimeError):
    """A GDS, cell or layer file that cannot be drawn; the message names the cause."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def top_cell(gds, cell_name):
    """Name of CELL_NAME in GDS, or of its only top cell."""
    layout = gdsfile.read(gds, PictureError)
    if cell_name is not None:
        if layout.cell(cell_name) is None:
            known = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
            raise PictureError(f"GDS file {gds} has no cell {cell_name!r} (cells: {known})")
        return cell_name
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise PictureError(f"GDS file {gds} has {len(tops)} top cells ({names}); name the cell to draw")
    return tops[0].name


def layer_properties():
    """The kit's KLayout layer properties file."""
    try:
        path = kit.klayout_path() / "tech" / "sg13g2.lyp"
    except kit.KitMissing as error:
        raise PictureError(str(error)) from error
    if not path.is_file():
        raise PictureError(f"the kit's layer properties {path} do not exist")
    return path


def sha256(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def draw(gds, cell_name, out, pixels=PIXELS):
    """PNG of CELL_NAME in GDS at OUT, PIXELS square."""
    view  = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.set_config("grid-visible", "false")

    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(cell_name).cell_index(), index)

    # exclusions hidden
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        if node.source_datatype in HIDDEN_PURPOSES or node.source_layer in HIDDEN_LAYERS:
            node.visible = False
            view.set_layer_properties(properties, node)
        properties.next()

    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), pixels, pixels, 0, OVERSAMPLING, 0, db.DBox(), False)
    if not out.is_file():
        raise PictureError(f"KLayout wrote no picture at {out}")


# ------------------------------------------------------------------------------
# Datasheet section
# ------------------------------------------------------------------------------

def _shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def section(gds, cell_name, out, doc, run_name, digest):
    picture = os.path.relpath(out, pathlib.Path(doc).resolve().parent)
    lines = [BEGIN, "", "## 1 Picture", "",
             f"Figure 1.1 shows cell {cell_name} as drawn in `{_shown(gds)}`, with the kit's layer properties and "
             "with every exclusion layer hidden. `benches/layout_picture.py` drew it in the run that Table 1.1 "
             "names.", "",
             "Table 1.1 Run of the picture", "",
             "| Run | GDS | SHA-256 of the GDS |",
             "|---|---|---|",
             f"| {run_name} | `{_shown(gds)}` | `{digest}` |", "",
             f"![Figure 1.1 Layout of {cell_name}]({picture})", "",
             f"Figure 1.1 Layout of {cell_name}", "", END]
    return "\n".join(lines)


def write_doc(doc, block):
    doc = pathlib.Path(doc)
    if not doc.exists():
        doc.parent.mkdir(parents=True, exist_ok=True)
        doc.write_text(TITLE + "\n")
    bench.write_section(doc, block, BEGIN, END)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a cell's layout and its run in the datasheet")
    parser.add_argument("gds", nargs="?", default=str(GDS), help=f"GDS file (default: {_shown(GDS)})")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--out", default=str(PICTURE), help=f"PNG (default: {_shown(PICTURE)})")
    parser.add_argument("--doc", default=str(DOC), help=f"datasheet (default: {_shown(DOC)})")
    parser.add_argument("--pixels", type=int, default=PIXELS, help=f"side of the picture (default: {PIXELS})")
    arguments = parser.parse_args(argv)

    gds, out = pathlib.Path(arguments.gds), pathlib.Path(arguments.out)
    try:
        if arguments.pixels < 100:
            raise PictureError(f"--pixels {arguments.pixels} is under 100")
        cell_name = top_cell(gds, arguments.cell)
        digest    = sha256(gds)
        run_name  = bench.run_name("layout_picture", ROOT)
        draw(gds, cell_name, out, arguments.pixels)
    except PictureError as error:
        print(f"layout_picture: {error}", file=sys.stderr)
        return 2

    write_doc(arguments.doc, section(gds, cell_name, out, arguments.doc, run_name, digest))
    print(f"layout_picture: {cell_name} of {gds} to {out}, run {run_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
