# ==============================================================================
# test_check_capacitance.py : own extraction and spiral model against Magic
# ==============================================================================

import hashlib
import importlib.util
import math
import os
import pathlib
import re
import shutil

import klayout.db as db
import pytest

from rakcell import extract, kit
from rakcell.checks import capacitance
from rakcell.checks.capacitance import CapacitanceError

FEMTO = 1e-15
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "capacitance"
CELL  = "plate_lead"
SPICE = (CASES / f"{CELL}.spice").read_text()

OWN = """\
* own extraction
.subckt cell LA LB VSS
XSPIRAL0 LA LB VSS inductor w=12u s=5u d=170u nr_r=3
C0 LA LB 0.5f
C1 LB VSS 1f
+
C2 LA VSS 2.5f
.ends cell
.subckt other A B
C9 A B 100f
.ends other
"""

MAGIC_TOP = """\
* NGSPICE file created from cell.ext - technology: ihp-sg13g2


* Top level circuit cell

C0 m7_2800_0# sub 17.7407f $ **FLOATING
.end
"""


# ------------------------------------------------------------------------------
# Verdict, a step either side of half
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("held, passed", [
    (50.0,   True),         # exactly half
    (49.999, False),
])
@pytest.mark.parametrize("name, where", [
    ("own",   "in the cut layout"),
    ("model", "on the spiral metal"),
])
def test_part_at_half(name, where, held, passed):
    result, text = capacitance.part(name, held * FEMTO, 100.0 * FEMTO, where)
    assert result is passed
    assert text.startswith(f"{name} {'pass' if passed else 'FAIL'}: ")
    assert f"fF of Magic's 100 fF {where}" in text


@pytest.mark.parametrize("own, model, passed", [
    (50.0,   50.0,   True),
    (49.999, 500.0,  False),       # own short, a large model does not make it up
    (500.0,  49.999, False),       # model short, a large own does not make it up
    (49.999, 49.999, False),
])
def test_parts_fail_each_on_its_own(own, model, passed):
    result, text = capacitance.verdict(own * FEMTO, 100.0 * FEMTO, model * FEMTO, 100.0 * FEMTO)
    assert result is passed
    assert ("own pass" in text) is (own >= 50.0)
    assert ("model pass" in text) is (model >= 50.0)
    assert text.endswith("least 50% each")


def test_lost_capacitors_fail_with_model_present():
    # spiral_vco's figures with the own extraction's capacitors gone; the
    # model's 91.32 fF alone is 104% of Magic's 87.69 fF on the spiral metal
    result, text = capacitance.verdict(0.0, 1.689 * FEMTO, 91.32 * FEMTO, 87.69 * FEMTO)
    assert result is False
    assert "own FAIL: 0 fF of Magic's 1.689 fF in the cut layout (0.0%)" in text
    assert "model pass" in text


@pytest.mark.parametrize("magic", [0.0, -1.0])
def test_part_without_magic_capacitance_fails(magic):
    result, text = capacitance.part("own", 1.0 * FEMTO, magic * FEMTO, "in the cut layout")
    assert result is False
    assert "own FAIL" in text and "cannot be judged" in text


def test_empty_cut_layout_fails_with_model_passing():
    result, text = capacitance.verdict(0.0, 0.0, 91.32 * FEMTO, 87.69 * FEMTO)
    assert result is False
    assert "own FAIL: Magic finds 0 fF in the cut layout" in text


# ------------------------------------------------------------------------------
# Reading netlists
# ------------------------------------------------------------------------------

def test_capacitors_of_the_cell_only():
    total, spirals = capacitance.capacitors(OWN, "cell")
    assert total == pytest.approx(4.0 * FEMTO)
    assert spirals == [{"w": pytest.approx(12e-6), "s": pytest.approx(5e-6),
                        "d": pytest.approx(170e-6), "nr_r": 3}]


def test_negative_capacitor_lowers_the_sum():
    total, _ = capacitance.capacitors(OWN.replace("C1 LB VSS 1f", "C1 LB VSS -1f"), "cell")
    assert total == pytest.approx(2.0 * FEMTO)


def test_magic_top_level_circuit():
    total, spirals = capacitance.capacitors(MAGIC_TOP, "cell", top_level=True)
    assert total == pytest.approx(17.7407 * FEMTO) and spirals == []


def test_top_level_circuit_not_read_as_the_subcircuit():
    with pytest.raises(CapacitanceError, match="no subcircuit cell"):
        capacitance.capacitors(MAGIC_TOP, "cell")


@pytest.mark.parametrize("text, cause", [
    (OWN.replace("C1 LB VSS 1f", "C1 LB VSS onef"), "not a SPICE number"),
    (OWN.replace("C1 LB VSS 1f", "C1 LB"), "cannot read capacitor"),
    (OWN.replace("nr_r=3", "nr_r3"), "cannot read 'nr_r3'"),
    (OWN.replace(".subckt cell", ".subckt cello"), "no subcircuit cell"),
    (MAGIC_TOP.replace("17.7407f", "17,7407f"), "not a SPICE number"),
])
def test_garbled_netlist_fails(text, cause):
    with pytest.raises(CapacitanceError, match=cause):
        capacitance.capacitors(text, "cell", top_level=True)


@pytest.mark.parametrize("parameters, cause", [
    ({"w": 12e-6, "s": 5e-6, "d": 170e-6},                "lacks nr_r"),
    ({"w": 12e-6, "s": 5e-6, "d": 170e-6, "nr_r": 2.5},   "not a whole number"),
    ({"w": 12e-6, "s": 5e-6, "d": 20e-6, "nr_r": 3},      "out of the model's range"),
])
def test_unreadable_spiral_fails(parameters, cause):
    with pytest.raises(CapacitanceError, match=cause):
        capacitance.model_capacitance(parameters)


# ------------------------------------------------------------------------------
# Model capacitance against a hand calculation
# ------------------------------------------------------------------------------

def test_model_capacitance_by_hand():
    # TopMetal2 length: 8 tan(pi/8) (182 + 216 + 250) + 2 * 15 = 2177.3 um
    # area 2177.3 * 12 = 26128 um2; oxide stack 10.83 um at eps_r 4.1
    # Cox both ports = 8.854e-12 * 4.1 * 26128e-12 / 10.83e-6 = 87.6 fF
    # Cs = 2 * 12 * 12 um2 * 13 aF/um2 = 3.7 fF
    total = capacitance.model_capacitance({"w": 12e-6, "s": 5e-6, "d": 170e-6, "nr_r": 3})
    length = 8 * math.tan(math.pi / 8) * (182 + 216 + 250) + 30
    cox = 8.854e-12 * 4.1 * length * 12 * 1e-12 / 10.83e-6
    assert total == pytest.approx(cox + 2 * 144 * 13e-18, rel=0.01)


# ------------------------------------------------------------------------------
# The drawn case, Magic against a hand calculation
# ------------------------------------------------------------------------------
# TopMetal2 over bare substrate, nominal values of the kit's Magic technology,
# extract section, topmetal2 entries: defaultareacap 3.233 aF/um2 and
# defaultperimeter 31.175 aF/um. No edge of another net or of the ring comes
# within Magic's side halo of 8 um, so C = A * 3.233 + P * 31.175.
#
#   LA   plate 50 x 50 and lead 12 x 20, cut at the marker edge
#        A = 2500 + 240 = 2740 um2, P = 200 - 12 + 2 * 20 + 12 = 240 um
#        2740 * 3.233 + 240 * 31.175 = 8858 + 7482 = 16340 aF
#   LB   stub 12 x 20, A = 240 um2, P = 64 um
#        240 * 3.233 + 64 * 31.175 = 776 + 1995 = 2771 aF
#   U    arms 2 x 12 x 70 and bar 28 x 12 inside the marker
#        A = 1680 + 336 = 2016 um2, P = 2 * 70 + 52 + 2 * 12 + 2 * 58 + 28 = 360 um
#        2016 * 3.233 + 360 * 31.175 = 6518 + 11223 = 17741 aF

AREA_CAP      = 3.233e-18      # F/um2
PERIMETER_CAP = 31.175e-18     # F/um
OUTSIDE_HAND  = (2740 + 240) * AREA_CAP + (240 + 64) * PERIMETER_CAP     # 19.11 fF
SPIRAL_HAND   = 2016 * AREA_CAP + 360 * PERIMETER_CAP                     # 17.74 fF
AGREEMENT     = 0.02           # relative, either way
SMALL_SPIRAL  = "w=2u s=2u d=40u nr_r=1"        # model 1.13 fF


def _draw(out):
    spec = importlib.util.spec_from_file_location("plate_lead", CASES / f"{CELL}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.draw(out)


@pytest.fixture(scope="module")
def case_gds(tmp_path_factory):
    """plate_lead.gds drawn once by the case script."""
    return _draw(tmp_path_factory.mktemp("case") / f"{CELL}.gds")


def _build(tmp_path, gds, spice=SPICE):
    """GDS and schematic where extract() looks, extracted; returns the build folder."""
    (tmp_path / "gds").mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    (tmp_path / "gds" / f"{CELL}.gds").write_bytes(pathlib.Path(gds).read_bytes())
    (tmp_path / "spice" / f"{CELL}.spice").write_text(spice)
    extract.extract(CELL, tmp_path)
    return tmp_path


def _sha256(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def _edit(path, change):
    """Apply CHANGE(layout, cell) to the GDS at PATH, in place."""
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell(CELL))
    layout.write(str(path))


def test_case_against_hand(case_gds, tmp_path):
    figures = capacitance.measure(CELL, _build(tmp_path, case_gds))
    print(" ".join(f"{key} {value / FEMTO:.4g} fF" for key, value in figures.items()))
    print(f"hand outside {OUTSIDE_HAND / FEMTO:.4g} fF, spiral {SPIRAL_HAND / FEMTO:.4g} fF")
    assert figures["outside"] == pytest.approx(OUTSIDE_HAND, rel=AGREEMENT)
    assert figures["spiral"] == pytest.approx(SPIRAL_HAND, rel=AGREEMENT)
    assert figures["own"] == pytest.approx(OUTSIDE_HAND, rel=AGREEMENT)
    assert figures["model"] == pytest.approx(capacitance.model_capacitance(
        {"w": 12e-6, "s": 5e-6, "d": 170e-6, "nr_r": 3}))


def test_case_passes(case_gds, tmp_path, capsys):
    build = _build(tmp_path, case_gds)
    assert capacitance.main([CELL], build) == 0
    out = capsys.readouterr().out
    assert out.startswith(f"capacitance: PASS {CELL} own pass: ")
    assert "in the cut layout (100.0%)" in out and "model pass: " in out


def test_case_lost_capacitors_fail(case_gds, tmp_path, capsys):
    build = _build(tmp_path, case_gds)
    path  = build / "extracted" / f"{CELL}.spice"
    text  = re.sub(r"(?m)^C.*\n", "", path.read_text())
    assert "XSPIRAL0" in text and "\nC" not in text
    path.write_text(text)
    assert capacitance.main([CELL], build) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"capacitance: FAIL {CELL} own FAIL: 0 fF of Magic's 19.11 fF")
    assert "model pass: " in out


def test_case_small_model_fails(case_gds, tmp_path, capsys):
    build = _build(tmp_path, case_gds, SPICE.replace("w=12u s=5u d=170u nr_r=3", SMALL_SPIRAL))
    assert capacitance.main([CELL], build) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"capacitance: FAIL {CELL} own pass: ")
    assert "model FAIL: 1.134 fF of Magic's 17.74 fF on the spiral metal (6.4%)" in out


# Magic's netlist of the emptied layout lacks LA and LB, so no own extraction
# of it can be made; the case's extraction is restamped with the new hash
def test_case_empty_cut_layout_fails(case_gds, tmp_path, capsys):
    build = _build(tmp_path, case_gds)

    # TopMetal2 and its pin shapes outside the marker gone, port labels kept
    def change(layout, cell):
        marker = db.Region(cell.shapes(layout.layer(*extract.MARKER)))
        for purpose in (kit.DRAWING, kit.PIN):
            shapes = cell.shapes(layout.layer(*kit.layer("TopMetal2", purpose)))
            inside = db.Region(shapes) & marker
            shapes.clear()
            shapes.insert(inside)
    gds = build / "gds" / f"{CELL}.gds"
    own = build / "extracted" / f"{CELL}.spice"
    old = _sha256(gds)
    _edit(gds, change)
    own.write_text(own.read_text().replace(old, _sha256(gds)))

    assert capacitance.main([CELL], build) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"capacitance: FAIL {CELL} own FAIL: Magic finds 0 fF in the cut layout")
    assert "model pass: " in out


def test_keep_and_cut_share_the_metal(case_gds, tmp_path):
    extract.keep(case_gds, tmp_path / "spiral.gds", CELL)
    extract.cut(case_gds, tmp_path / "cut.gds", CELL)

    def area(path):
        layout = db.Layout()
        layout.read(str(path))
        index = layout.find_layer(*kit.layer("TopMetal2"))
        return db.Region(layout.cell(CELL).begin_shapes_rec(index)).merged().area() * layout.dbu ** 2
    assert area(tmp_path / "spiral.gds") == pytest.approx(2016.0)
    assert area(tmp_path / "cut.gds") == pytest.approx(2740.0 + 240.0)
    assert area(case_gds) == pytest.approx(2016.0 + 2740.0 + 240.0)


# ------------------------------------------------------------------------------
# The GDS an extraction was made from
# ------------------------------------------------------------------------------

def _metal1_square(layout, cell):
    """A 0.5 um Metal1 square outside the marker, clear of every lead."""
    x, y, side = (int(round(value / layout.dbu)) for value in (70.0, -50.0, 0.5))
    cell.shapes(layout.layer(*kit.layer("Metal1"))).insert(db.Box(x, y, x + side, y + side))


def test_extraction_of_another_gds_fails(case_gds, tmp_path, capsys):
    build = _build(tmp_path, case_gds)
    gds   = build / "gds" / f"{CELL}.gds"
    own   = build / "extracted" / f"{CELL}.spice"
    extracted_sha = _sha256(gds)
    _edit(gds, _metal1_square)
    current_sha = _sha256(gds)
    assert current_sha != extracted_sha

    assert capacitance.main([CELL], build) == 2
    out = capsys.readouterr().out
    assert out.startswith(f"capacitance: FAIL {CELL}: {own} is an extraction of another GDS: ")
    assert f"its header names {gds.resolve()} with SHA-256 {extracted_sha}" in out
    assert f"and {gds} has SHA-256 {current_sha}" in out
    assert not (build / "extract" / CELL / "capacitance").exists()


# the header names the GDS by hash, so a copied build folder still passes
def test_copied_build_passes(case_gds, tmp_path, capsys):
    build = shutil.copytree(_build(tmp_path / "first", case_gds), tmp_path / "copy")
    assert capacitance.main([CELL], build) == 0
    assert capsys.readouterr().out.startswith(f"capacitance: PASS {CELL} own pass: ")


def _recorded(tmp_path, case_gds, header):
    """Build folder with the case GDS and a written extraction opened by HEADER."""
    (tmp_path / "gds").mkdir()
    (tmp_path / "extracted").mkdir()
    (tmp_path / "gds" / f"{CELL}.gds").write_bytes(case_gds.read_bytes())
    own = tmp_path / "extracted" / f"{CELL}.spice"
    own.write_text(header + OWN.replace("cell", CELL))
    return own


PATH_LINE = "* gds         {path}\n"
HASH_LINE = "* gds_sha256  {sha}\n"


@pytest.mark.parametrize("header, cause", [
    ("",                                        "has no '* gds' or '* gds_sha256' line"),
    (PATH_LINE,                                 "has no '* gds_sha256' line"),
    (HASH_LINE,                                 "has no '* gds' line"),
    ("* gds\n" + HASH_LINE,                     "the '* gds' line names no file"),
    (PATH_LINE + "* gds_sha256\n",              "cannot read the GDS hash ''"),
    (PATH_LINE + "* gds_sha256  {sha63}\n",     "cannot read the GDS hash"),     # 63 digits
    (PATH_LINE + "* gds_sha256  {sha}0\n",      "cannot read the GDS hash"),     # 65 digits
    (PATH_LINE + "* gds_sha256  {sha63}g\n",    "cannot read the GDS hash"),     # not hexadecimal
    (PATH_LINE + HASH_LINE + HASH_LINE,         "names its GDS twice"),
    ("* own\n.param x=1\n" + PATH_LINE + HASH_LINE, "has no '* gds' or '* gds_sha256' line"),   # below the header
    (PATH_LINE + HASH_LINE.replace("{sha}", "0" * 64), "is an extraction of another GDS"),
])
def test_header_without_the_current_gds_fails(case_gds, tmp_path, capsys, header, cause):
    gds = tmp_path / "gds" / f"{CELL}.gds"
    sha = _sha256(case_gds)
    _recorded(tmp_path, case_gds, header.format(path=gds, sha=sha, sha63=sha[:63]))
    assert capacitance.main([CELL], tmp_path) == 2
    out = capsys.readouterr().out
    assert out.startswith(f"capacitance: FAIL {CELL}: ")
    assert cause in out, out
    assert not (tmp_path / "extract").exists()


# the right header lets the check on to Magic
def test_header_of_the_current_gds_reaches_magic(case_gds, tmp_path, monkeypatch, capsys):
    gds = tmp_path / "gds" / f"{CELL}.gds"
    _recorded(tmp_path, case_gds, (PATH_LINE + HASH_LINE).format(path=gds, sha=_sha256(case_gds)))
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert capacitance.main([CELL], tmp_path) == 2
    assert f"capacitance: FAIL {CELL}: magic is not on PATH" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_extraction_fails(tmp_path, capsys):
    assert capacitance.main(["nocell"], tmp_path) == 2
    assert "capacitance: FAIL nocell: cannot read" in capsys.readouterr().out


def test_missing_gds_fails(case_gds, tmp_path, capsys):
    build = _build(tmp_path, case_gds)
    (build / "gds" / f"{CELL}.gds").unlink()
    assert capacitance.main([CELL], build) == 2
    assert re.match(rf"capacitance: FAIL {CELL}: GDS file .*{CELL}\.gds does not exist", capsys.readouterr().out)


def test_extraction_without_the_cell_fails(case_gds, tmp_path, capsys):
    build = _build(tmp_path, case_gds)
    path  = build / "extracted" / f"{CELL}.spice"
    path.write_text(path.read_text().replace(f".subckt {CELL}", ".subckt other"))
    assert capacitance.main([CELL], build) == 2
    assert f"holds no subcircuit {CELL}" in capsys.readouterr().out


def test_extraction_without_the_model_fails(case_gds, tmp_path, capsys):
    build = _build(tmp_path, case_gds)
    path  = build / "extracted" / f"{CELL}.spice"
    path.write_text(re.sub(r"(?m)^XSPIRAL.*\n", "", path.read_text()))
    assert capacitance.main([CELL], build) == 2
    assert "holds no inductor instance" in capsys.readouterr().out


def test_magic_not_on_path_fails(case_gds, tmp_path, monkeypatch, capsys):
    build = _build(tmp_path, case_gds)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert capacitance.main([CELL], build) == 2
    assert f"capacitance: FAIL {CELL}: magic is not on PATH" in capsys.readouterr().out


@pytest.mark.parametrize("body, message", [
    ("exit 3", f"magic exited 3 on {CELL}"),
    ("exit 0", f"magic wrote no netlist for {CELL}"),
])
def test_magic_failure_fails(case_gds, tmp_path, monkeypatch, capsys, body, message):
    build = _build(tmp_path, case_gds)
    fake  = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text(f"#!/bin/sh\n{body}\n")
    (fake / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    assert capacitance.main([CELL], build) == 2
    assert message in capsys.readouterr().out


def test_usage(capsys):
    assert capacitance.main([], "build") == 2
    assert capacitance.USAGE in capsys.readouterr().err
