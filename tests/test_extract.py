# ==============================================================================
# test_extract.py : rakcell extract on the spiral_lead case
# ==============================================================================

import hashlib
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import numpy
import pytest

from rakcell import cells, extract, kit, starter

CELL  = "spiral_lead"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
SPICE = (CASES / f"{CELL}.spice").read_text()
MODEL = "XSPIRAL0 LA LB VSS inductor w=12u s=5u d=170u nr_r=3"
MIM   = (36, 0)         # MIM drawing, not among the kit layers the product draws

# ------------------------------------------------------------------------------
# Hand values, SG13G2 Process Specification
# ------------------------------------------------------------------------------

TOPMETAL2_SHEET = 0.011     # ohm, RSTM2, section 2.13
TOPMETAL1_SHEET = 0.018     # ohm, RSTM1, section 2.13
TOPVIA2_CUT     = 1.1       # ohm a via, RTV2, section 2.14
AGREEMENT       = 1.5       # either way; catches a factor of 2


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def case_gds(tmp_path_factory):
    """spiral_lead.gds drawn once by the case script with the kit's PCells."""
    folder = tmp_path_factory.mktemp("case")
    out    = folder / f"{CELL}.gds"
    result = starter.run_klayout(CASES / f"{CELL}.py", {"out": out}, folder)
    assert result.returncode == 0 and out.is_file(), result.stdout + result.stderr
    return out


def _place(tmp_path, gds, spice=SPICE, cell=CELL):
    """GDS and schematic where extract() looks for them; returns the GDS path."""
    (tmp_path / "gds").mkdir(exist_ok=True)
    (tmp_path / "spice").mkdir(exist_ok=True)
    target = tmp_path / "gds" / f"{cell}.gds"
    if gds is not None:
        target.write_bytes(pathlib.Path(gds).read_bytes())
    if spice is not None:
        (tmp_path / "spice" / f"{cell}.spice").write_text(spice)
    return target


def _edit(path, change):
    """Apply CHANGE(layout, cell) to the GDS at PATH, in place."""
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell(CELL))
    layout.write(str(path))


def _dbu(layout, value):
    return int(round(value / layout.dbu))


def _remove_text(layout, cell, layer, string):
    shapes = cell.shapes(layout.layer(*layer))
    doomed = [shape for shape in shapes.each() if shape.is_text() and shape.text.string == string]
    assert doomed, f"no text {string} on {layer}"
    for shape in doomed:
        shapes.erase(shape)


def _add_text(layout, cell, layer, string, x, y):
    trans = db.Trans(_dbu(layout, x), _dbu(layout, y))
    cell.shapes(layout.layer(*layer)).insert(db.Text(string, trans))


def _box(layout, cell, layer, x0, y0, x1, y1):
    box = db.Box(_dbu(layout, x0), _dbu(layout, y0), _dbu(layout, x1), _dbu(layout, y1))
    cell.shapes(layout.layer(*layer)).insert(box)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def _elements(text):
    """(name, nodes, value or model) of each element inside the subcircuit."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*." or words[0][0] == "+":
            continue
        name = words[0]
        if name[0] in "RrCc":
            found.append((name, words[1:3], words[3]))
        elif name[0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            found.append((name, plain[:-1], plain[-1]))
        else:
            raise AssertionError(f"unexpected element line {line!r}")
    return found


def _on(net, node):
    return re.fullmatch(rf"{re.escape(net)}(\.\S+)?", node) is not None


def _resistance(elements, start, end):
    """Resistance between START and END through the netlist's resistors."""
    resistors = [(nodes, float(value)) for name, nodes, value in elements if name[0] in "Rr"]
    names = sorted({node for nodes, _ in resistors for node in nodes})
    assert start in names and end in names, f"{start} or {end} is on no resistor"
    index = {node: k for k, node in enumerate(names)}
    conductance = numpy.zeros((len(names), len(names)))
    for (a, b), value in resistors:
        assert value > 0, f"resistor of {value} ohm between {a} and {b}"
        i, j = index[a], index[b]
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value

    # END grounded, 1 A into START; lstsq because other nets' resistors float
    kept = [k for k in range(len(names)) if k != index[end]]
    current = numpy.zeros(len(kept))
    current[kept.index(index[start])] = 1.0
    voltage = numpy.linalg.lstsq(conductance[numpy.ix_(kept, kept)], current, rcond=None)[0]
    return voltage[kept.index(index[start])]


def _hand_resistance(gds):
    """LA port label to the cap's top plate centre, from the drawn shapes."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CELL)
    dbu  = layout.dbu

    def region(name, purpose=kit.DRAWING):
        return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name, purpose)))).merged()

    label = [point for text, point in extract._texts(cell, kit.layer("TopMetal2", kit.TEXT)) if text == "LA"]
    assert len(label) == 1
    x, label_y = label[0].x, label[0].y
    column = db.Region(db.Box(x - 1, -10**9, x + 1, 10**9))
    marker = db.Region(cell.begin_shapes_rec(layout.layer(*extract.MARKER)))
    lead   = (region("TopMetal2") - marker).interacting(column).bbox()
    vias   = region("TopVia2") & db.Region(lead)
    mim    = db.Region(cell.begin_shapes_rec(layout.layer(*MIM))).merged()
    plate  = mim.interacting(column).bbox()
    via_y  = vias.bbox().center().y
    strap  = (region("TopMetal1") & db.Region(db.Box(lead.left, via_y - 1, lead.right, via_y + 1))).bbox()

    plate_y   = plate.center().y
    topmetal2 = TOPMETAL2_SHEET * (label_y - via_y) / lead.width()
    via_array = TOPVIA2_CUT / vias.count()
    topmetal1 = TOPMETAL1_SHEET * (via_y - plate_y) / strap.width()
    return topmetal2 + via_array + topmetal1, vias.count(), (label_y - via_y) * dbu


# ------------------------------------------------------------------------------
# The case
# ------------------------------------------------------------------------------

def test_case_extracts_with_model_and_lead_resistance(case_gds, tmp_path):
    _place(tmp_path, case_gds)
    out = extract.extract(CELL, tmp_path)
    assert out == tmp_path / "extracted" / f"{CELL}.spice"
    text = out.read_text()
    assert "generated by 'rakcell extract spiral_lead'" in text

    lines = text.splitlines()
    assert lines.count(MODEL) == 1, text

    # the GDS read, in SPICE comments before the subcircuit
    gds = (tmp_path / "gds" / f"{CELL}.gds").resolve()
    sha = hashlib.sha256(gds.read_bytes()).hexdigest()
    assert lines[2:5] == [f"* gds         {gds}", f"* gds_sha256  {sha}", ".subckt spiral_lead LA LB VSS BA BB"]
    assert all(line.startswith("*") for line in lines[:4])
    assert extract.source(text, str(out)) == (str(gds), sha)
    assert sum(line.startswith("XSPIRAL") for line in lines) == 1
    assert [line for line in lines if line.lower().startswith(".subckt")] == [".subckt spiral_lead LA LB VSS BA BB"]

    elements = _elements(text)
    for net in ("LA", "LB"):
        assert any(name[0] in "Rr" and any(_on(net, node) for node in nodes) for name, nodes, _ in elements), \
            f"no resistor on {net}"
        assert any(name[0] in "Cc" and any(_on(net, node) for node in nodes) for name, nodes, _ in elements), \
            f"no capacitor on {net}"
    caps = [(nodes, model) for name, nodes, model in elements if model == "cap_cmim"]
    assert len(caps) == 2, text
    assert sorted((nodes[0].split(".")[0], nodes[1].split(".")[0]) for nodes, _ in caps) == [("LA", "BA"), ("LB", "BB")]

    # the cut removed the stand-in winding
    for name, nodes, _ in elements:
        if name == "XSPIRAL0":
            continue
        joins = any(_on("LA", node) for node in nodes) and any(_on("LB", node) for node in nodes)
        assert not joins, f"{name} joins LA to LB: {nodes}"

    # LA lead against the hand value
    top_plate = next(nodes[0] for nodes, _ in caps if _on("LA", nodes[0]))
    extracted = _resistance(elements, "LA", top_plate)
    hand, vias, length = _hand_resistance(case_gds)
    print(f"LA lead: extracted {extracted:.4f} ohm, hand {hand:.4f} ohm ({vias} TopVia2, {length:.1f} um of TopMetal2)")
    assert hand / AGREEMENT < extracted < hand * AGREEMENT, f"extracted {extracted:.4f} ohm, hand {hand:.4f} ohm"


# ------------------------------------------------------------------------------
# Markers and pins
# ------------------------------------------------------------------------------

def _one_box(tmp_path, name, metal, box, label, at):
    """GDS of a cell NAME holding one box of METAL and one LABEL at AT on it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    _box(layout, cell, kit.layer(metal), *box)
    _add_text(layout, cell, kit.layer(metal, kit.TEXT), label, *at)
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    return gds


def test_no_marker_fails(tmp_path):
    gds = _one_box(tmp_path, "plain", "TopMetal2", (0, 0, 20, 20), "LA", (10, 10))
    _place(tmp_path, gds, SPICE.replace(CELL, "plain"), cell="plain")
    with pytest.raises(extract.ExtractError, match=r"holds no spiral marker \(IND layer 27/0\)"):
        extract.extract("plain", tmp_path)


def test_marker_without_lb_pin_fails(case_gds, tmp_path):
    gds = _place(tmp_path, case_gds)

    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*extract.MARKER_PIN))
        doomed = [shape for shape in shapes.each() if shape.box.center().x > _dbu(layout, 40)]
        assert len(doomed) == 1
        shapes.erase(doomed[0])
    _edit(gds, change)
    with pytest.raises(extract.ExtractError, match="has no LB pin on its edge"):
        extract.extract(CELL, tmp_path)


def test_la_pin_without_port_label_fails(case_gds, tmp_path):
    gds = _place(tmp_path, case_gds)
    _edit(gds, lambda layout, cell: _remove_text(layout, cell, kit.layer("TopMetal2", kit.TEXT), "LA"))
    with pytest.raises(extract.ExtractError, match=r"spiral pin LA at \(20\.000, 0\.000\) carries 0 port labels"):
        extract.extract(CELL, tmp_path)


def test_la_pin_with_two_port_labels_fails(case_gds, tmp_path):
    gds = _place(tmp_path, case_gds)
    _edit(gds, lambda layout, cell: _add_text(layout, cell, kit.layer("TopMetal1", kit.TEXT), "LX", 22, -0.5))
    with pytest.raises(extract.ExtractError, match="spiral pin LA .* carries 2 port labels"):
        extract.extract(CELL, tmp_path)


def _spirals_with_label_at(case_gds, y):
    """extract.spirals on the case with the LA port label moved to Y."""
    layout = db.Layout()
    layout.read(str(case_gds))
    cell = layout.cell(CELL)
    _remove_text(layout, cell, kit.layer("TopMetal2", kit.TEXT), "LA")
    _add_text(layout, cell, kit.layer("TopMetal2", kit.TEXT), "LA", 20, y)
    return extract.spirals(cell)


@pytest.mark.parametrize("y, counts", [
    (-1.010, True),      # pin box bottom less REACH
    (-1.015, False),     # a grid step further
    (-0.005, True),      # a grid step outside the marker
    (0.000,  False),     # on the marker edge, which the cut removes
])
def test_port_label_reach(case_gds, y, counts):
    if counts:
        assert _spirals_with_label_at(case_gds, y)[0][1] == {"LA": "LA", "LB": "LB"}
    else:
        with pytest.raises(extract.ExtractError, match="spiral pin LA .* carries 0 port labels"):
            _spirals_with_label_at(case_gds, y)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_magic_not_on_path_fails(case_gds, tmp_path, monkeypatch):
    _place(tmp_path, case_gds)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(extract.ExtractError, match="magic is not on PATH"):
        extract.extract(CELL, tmp_path)


@pytest.mark.parametrize("body, message", [
    ("exit 3", "magic exited 3 on spiral_lead"),
    ("exit 0", "magic wrote no netlist for spiral_lead"),
])
def test_magic_failure_fails(case_gds, tmp_path, monkeypatch, body, message):
    _place(tmp_path, case_gds)
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text(f"#!/bin/sh\n{body}\n")
    (fake / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(extract.ExtractError, match=message):
        extract.extract(CELL, tmp_path)


def test_missing_gds_fails(tmp_path):
    _place(tmp_path, None)
    with pytest.raises(extract.ExtractError, match="spiral_lead.gds does not exist"):
        extract.extract(CELL, tmp_path)


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS stream\n" * 8)
    _place(tmp_path, garbled)
    with pytest.raises(extract.ExtractError, match="cannot read GDS file"):
        extract.extract(CELL, tmp_path)


def test_gds_without_the_cell_fails(case_gds, tmp_path):
    gds = _place(tmp_path, case_gds)

    def rename(layout, cell):
        cell.name = "other"
    _edit(gds, rename)
    with pytest.raises(extract.ExtractError, match="has no cell 'spiral_lead'"):
        extract.extract(CELL, tmp_path)


@pytest.mark.parametrize("spice, message", [
    (None,                                             "cannot read schematic"),
    (SPICE.replace(".subckt spiral_lead", ".subckt other"), "holds no subcircuit spiral_lead"),
    (SPICE.replace("d=170u", "d170u"),                 "cannot read inductor instance"),
    (SPICE.replace("XL1 LA LB VSS", "XL1 LA LB"),      "cannot read inductor instance"),
    (re.sub(r"XL1 .*\n", "", SPICE),                   "holds no inductor instance"),
])
def test_bad_schematic_fails(case_gds, tmp_path, spice, message):
    _place(tmp_path, case_gds, spice)
    with pytest.raises(extract.ExtractError, match=message):
        extract.extract(CELL, tmp_path)
    assert not (tmp_path / "extracted").exists()


@pytest.mark.parametrize("ports, message", [
    ("LA LB VSS BA BB EXTRA", "lacks the ports EXTRA"),
    ("LA LB BA BB",           "has no VSS port"),
])
def test_schematic_ports_against_layout_fail(case_gds, tmp_path, ports, message):
    _place(tmp_path, case_gds, SPICE.replace("LA LB VSS BA BB", ports))
    with pytest.raises(extract.ExtractError, match=message):
        extract.extract(CELL, tmp_path)


# Magic wraps a .subckt line of about 90 characters onto "+" lines, which the
# extraction joins into one header
def test_long_port_list_extracts(case_gds, tmp_path):
    names = [f"LONG_PORT_NAME_{k}" for k in range(8)]
    gds = _place(tmp_path, case_gds, SPICE.replace("LA LB VSS BA BB", "LA LB VSS BA BB " + " ".join(names)))

    # Metal5 ports left of the caps, inside the ring
    def change(layout, cell):
        for k, name in enumerate(names):
            x, y = -5.0, -60.0 + 5.0 * k
            _box(layout, cell, kit.layer("Metal5"), x, y, x + 2, y + 2)
            _box(layout, cell, kit.layer("Metal5", kit.PIN), x, y, x + 2, y + 2)
            _add_text(layout, cell, kit.layer("Metal5", kit.TEXT), name, x + 1, y + 1)
    _edit(gds, change)
    text = extract.extract(CELL, tmp_path).read_text()
    header = [line for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert header == [".subckt spiral_lead LA LB VSS BA BB " + " ".join(names)]
    assert not any(line.startswith("+") for line in text.splitlines())


# A .subckt line continued on a "+" line is legal SPICE, and the schematic's
# ports must be read whole or refused, never cut short
def test_continued_subckt_line_is_read_or_refused(case_gds, tmp_path):
    _place(tmp_path, case_gds, SPICE.replace("LA LB VSS BA BB", "LA LB VSS\n+ BA BB"))
    try:
        out = extract.extract(CELL, tmp_path)
    except extract.ExtractError:
        return
    header = [line for line in out.read_text().splitlines() if line.lower().startswith(".subckt")]
    assert header == [".subckt spiral_lead LA LB VSS BA BB"]


# ------------------------------------------------------------------------------
# Spirals against inductor instances
# ------------------------------------------------------------------------------

def test_swapped_instance_fails(case_gds, tmp_path):
    _place(tmp_path, case_gds, SPICE.replace("XL1 LA LB VSS", "XL1 LB LA VSS"))
    with pytest.raises(extract.ExtractError, match="LA on LA and LB on LB matches 0 inductor instances"):
        extract.extract(CELL, tmp_path)


def test_substrate_off_vss_fails(case_gds, tmp_path):
    _place(tmp_path, case_gds, SPICE.replace("XL1 LA LB VSS", "XL1 LA LB BA"))
    with pytest.raises(extract.ExtractError, match="substrate is on BA"):
        extract.extract(CELL, tmp_path)


def test_failed_run_leaves_no_old_netlist(case_gds, tmp_path):
    _place(tmp_path, case_gds)
    out = extract.extract(CELL, tmp_path)
    (tmp_path / "spice" / f"{CELL}.spice").write_text("* no subcircuit\n")
    with pytest.raises(extract.ExtractError):
        extract.extract(CELL, tmp_path)
    assert not out.exists()


def test_two_markers_one_instance_fails(case_gds, tmp_path):
    gds = _place(tmp_path, case_gds)

    # a second marker above, its leads labelled LA and LB again
    def change(layout, cell):
        _box(layout, cell, extract.MARKER, 0, 100, 80, 180)
        for role, centre in (("LA", 20), ("LB", 60)):
            _box(layout, cell, extract.MARKER_PIN, centre - 6, 99, centre + 6, 101)
            _add_text(layout, cell, extract.MARKER_TXT, role, centre, 100)
            _box(layout, cell, kit.layer("TopMetal2"), centre - 6, 90, centre + 6, 100)
            _add_text(layout, cell, kit.layer("TopMetal2", kit.TEXT), role, centre, 99.5)
    _edit(gds, change)
    with pytest.raises(extract.ExtractError, match="the layout holds 2 spirals and the schematic 1"):
        extract.extract(CELL, tmp_path)


def test_one_marker_two_instances_fails(case_gds, tmp_path):
    second = "XL2 BA BB VSS inductor w=12u s=5u d=170u nr_r=3\n"
    _place(tmp_path, case_gds, SPICE.replace(".ends", second + ".ends"))
    with pytest.raises(extract.ExtractError, match="the layout holds 1 spirals and the schematic 2"):
        extract.extract(CELL, tmp_path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_unknown_cell(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(cells.root() / "src"))
    result = subprocess.run([sys.executable, "-m", "rakcell.cli", "extract", "nosuchcell", "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, env=environment, cwd=cells.root())
    assert result.returncode == 2, result.stdout + result.stderr
    assert "unknown cell 'nosuchcell'" in result.stderr
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------------
# A spiral placed in a larger cell
# ------------------------------------------------------------------------------

def _parent(case_gds, labels):
    """Layout with the case placed in a cell outer, whose own TopMetal2 LABELS are (text, x, y)."""
    layout = db.Layout()
    layout.read(str(case_gds))
    outer = layout.create_cell("outer")
    outer.insert(db.CellInstArray(layout.cell(CELL).cell_index(), db.Trans()))
    for text, x, y in labels:
        _add_text(layout, outer, kit.layer("TopMetal2", kit.TEXT), text, x, y)
    return layout, outer


def test_spiral_in_a_parent_takes_the_parents_nets(case_gds):
    _, outer = _parent(case_gds, [("OUTP", 20, -20), ("OUTN", 60, -20)])
    assert extract.spirals(outer)[0][1] == {"LA": "OUTP", "LB": "OUTN"}


def test_spiral_in_a_parent_without_labels_keeps_its_own(case_gds):
    _, outer = _parent(case_gds, [])
    assert extract.spirals(outer)[0][1] == {"LA": "LA", "LB": "LB"}


@pytest.mark.parametrize("labels", [
    [("OUTP", 20, -20), ("OTHER", 20, -30)],
    [("OTHER", 20, -30), ("OUTP", 20, -20)],
])
def test_pin_reaching_two_parent_labels_fails(case_gds, labels):
    _, outer = _parent(case_gds, labels)
    with pytest.raises(extract.ExtractError, match="spiral pin LA .* reaches the port labels OTHER OUTP"):
        extract.spirals(outer)


def test_cut_keeps_the_parents_labels_and_renames_the_pins(case_gds, tmp_path):
    layout, _ = _parent(case_gds, [("OUTP", 20, -20), ("OUTN", 60, -20)])
    source = tmp_path / "outer.gds"
    layout.write(str(source))
    extract.cut(source, tmp_path / "cut.gds", "outer")

    copy = db.Layout()
    copy.read(str(tmp_path / "cut.gds"))
    cell  = copy.cell("outer")
    texts = sorted(shape.text.string for index in copy.layer_indexes()
                   for shape in cell.shapes(index).each() if shape.is_text())
    # the case's own BA and BB labels would join any net of the parent that shares their names
    assert texts == ["OUTN", "OUTN", "OUTP", "OUTP"]


# ------------------------------------------------------------------------------
# Wiring capacitance against a hand figure
# ------------------------------------------------------------------------------

# SG13G2 Process Specification, section 2.16, nm: STI, ILD0, Metal1 to Metal5
# with the isolators between them, and the isolator under TopMetal1
TOPMETAL1_HEIGHT = (400 + 640 + 420 + 4 * 540 + 4 * 490 + 850) / 1000.0      # um over the substrate
TOPMETAL1_THICK  = 2.0                                                         # um, TTM1
OXIDE            = 8.854e-3 * 4.1                                              # fF/um, eps0 eps_r


def test_topmetal1_strip_capacitance_against_the_hand_figure(tmp_path):
    """Magic's capacitance of a TopMetal1 strip 8 by 190 um, like a side bus, against Sakurai and Tamaru."""
    gds = _one_box(tmp_path, "strip", "TopMetal1", (0, 0, 8, 190), "A", (4, 1))
    text = extract.magic(gds, "strip", tmp_path, extract.CAPACITANCE_SCRIPT)
    magic = sum(float(words[3].rstrip("f")) for words in (line.split() for line in text.splitlines())
                if words and words[0].startswith("C") and "A" in words[1:3])

    # per unit length: 1.15 w/h + 2.80 (t/h)^0.222, times the oxide's permittivity
    width, length, height = 8.0, 190.0, TOPMETAL1_HEIGHT
    hand = OXIDE * length * (1.15 * width / height + 2.80 * (TOPMETAL1_THICK / height) ** 0.222)
    assert 1 / AGREEMENT < magic / hand < AGREEMENT, (magic, hand)


# ------------------------------------------------------------------------------
# Floating resistor bodies
# ------------------------------------------------------------------------------

def test_capacitors_of_a_floating_node_are_dropped():
    body = ["X0 A.t0 G B.t1 VSS sg13_lv_nmos w=1u l=0.13u",
            "R0 A A.t0 2.5",
            "C0 a_1_2# VSS 9.4f $ **FLOATING",
            "C1 a_1_2# A 0.3f",
            "C2 A VSS 5f",
            "C3 P VSS 1f"]
    kept = extract.floating(body, ["A", "VSS", "P"])
    assert kept[0] == "* 2 capacitors on floating resistor bodies dropped"
    assert kept[1:] == [body[0], body[1], "C2 A VSS 5f", "C3 P VSS 1f"]


def test_no_floating_node_leaves_the_body_as_it_is():
    body = ["R0 A A.t0 2.5", "C0 A.t0 VSS 1f"]
    assert extract.floating(body, ["A", "VSS"]) == body
