# ==============================================================================
# test_vco_layout.py : the VCO's floorplan, wiring and drawn cell
# ==============================================================================

import re
import shutil

import klayout.db as db
import pytest

from rakcell import cells, cli, kit, sizing
from rakcell.blocks import vco, vco_layout
from rakcell.checks import leads
from rakcell.draw.wiring import Wiring, WiringError

# ------------------------------------------------------------------------------
# Design files
# ------------------------------------------------------------------------------


def _root(tmp_path, edits=None):
    """A project root with the committed designs, FILE: (old, new) edits applied."""
    top = tmp_path / "root"
    shutil.copytree(cells.root() / "designs", top / "designs")
    (top / "src").symlink_to(cells.root() / "src")
    for name, (old, new) in (edits or {}).items():
        path = top / "designs" / name
        text = path.read_text()
        assert old in text, f"{old!r} not in {name}"
        path.write_text(text.replace(old, new))
    return top


@pytest.mark.parametrize("old, new", [
    ("nmos_fingers       = 12\n", ""),
    ("fixed_mim_side     = 26.63\n", ""),
])
def test_missing_size_refused(tmp_path, old, new):
    top = _root(tmp_path, {"vco.toml": (old, new)})
    with pytest.raises(sizing.SizingError):
        vco.load(top)


@pytest.mark.parametrize("old, new", [
    ("nmos_fingers       = 12", 'nmos_fingers       = "twelve"'),
    ("pmos_finger_width  = 5.0", "pmos_finger_width  = -5.0"),
    ("fixed_mim_side     = 26.63", 'fixed_mim_side     = "wide"'),
    ("gate_resistor      = [0.5, 7.7]", "gate_resistor      = [0.5]"),
    ("coupling_side      = 36.0", "coupling_side      = true"),
])
def test_garbled_size_refused(tmp_path, old, new):
    top = _root(tmp_path, {"vco.toml": (old, new)})
    with pytest.raises(sizing.SizingError, match="size|cannot read"):
        vco.load(top)


def test_garbled_design_file_refused(tmp_path):
    top = _root(tmp_path)
    (top / "designs" / "vco.toml").write_text("[core\nnmos_fingers = 12\n")
    with pytest.raises(sizing.SizingError):
        vco.load(top)

# ------------------------------------------------------------------------------
# Floorplan and wiring checks
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("order", [0, 1])
def test_overlap_found_in_either_order(order):
    boxes = [("a", (0.0, 0.0, 10.0, 10.0)), ("b", (10.5, 0.0, 20.0, 10.0))]
    named = dict(boxes[::-1] if order else boxes)
    assert vco_layout.overlaps(named, keep=1.0) == [("a", "b")]
    assert vco_layout.overlaps(named, keep=0.4) == []


def test_overlap_just_past_keep():
    named = {"a": (0.0, 0.0, 10.0, 10.0), "b": (10.995, 0.0, 20.0, 10.0), "c": (0.0, 11.0, 10.0, 20.0)}
    assert vco_layout.overlaps(named, keep=1.0) == [("a", "b")]


class _Canvas:
    def rect(self, *arguments):
        pass


@pytest.mark.parametrize("order", [0, 1])
def test_wiring_clash_between_nets(order):
    wires = Wiring(_Canvas())
    items = [("A", (0.0, 0.0, 1.0, 1.0)), ("B", (1.2, 0.0, 2.0, 1.0))]
    for net, box in (items[::-1] if order else items):
        wires.rect(net, "Metal3", *box)
    with pytest.raises(WiringError, match="Metal3"):
        wires.check()


def test_wiring_same_net_and_spaced_nets_pass():
    wires = Wiring(_Canvas())
    wires.rect("A", "Metal3", 0.0, 0.0, 1.0, 1.0)
    wires.rect("A", "Metal3", 0.5, 0.0, 2.0, 1.0)
    wires.rect("B", "Metal3", 2.24, 0.0, 3.0, 1.0)
    wires.rect("C", "Metal4", 0.0, 0.0, 3.0, 1.0)
    wires.check()
    wires.rect("D", "Metal3", 3.23, 0.0, 4.0, 1.0)
    with pytest.raises(WiringError):
        wires.check()

# ------------------------------------------------------------------------------
# The drawn VCO (the kit's PCells, through the build)
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco")
    cli.build(["vco"], cells.root(), folder)
    path = folder / "gds" / "vco.gds"
    layout = db.Layout()
    layout.read(str(path))
    return path, layout, layout.cell("vco")


def _labels(layout, cell):
    found = {}
    for name in kit.METALS:
        index = layout.find_layer(*kit.layer(name, kit.TEXT))
        if index is not None:
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found.setdefault(shape.text.string, []).append(name)
    return found


def test_every_port_labelled_in_the_top_cell(built):
    _, layout, cell = built
    labels = _labels(layout, cell)
    assert sorted(set(vco.Vco.PORTS) - set(labels)) == []


def test_leads_within_the_plan(built):
    path, _, _ = built
    report = leads.check_leads(path, "vco", 30.0)
    assert len(report.leads) == 2
    assert all(0 < lead.length <= 30.0 for lead in report.leads)
    assert report.passed


def test_leads_just_past_a_limit_set_under_them(built):
    path, _, _ = built
    longest = max(lead.length for lead in leads.check_leads(path, "vco", 30.0).leads)
    assert not leads.check_leads(path, "vco", round(longest - 0.005, 3)).passed


def test_spiral_placed_unmirrored(built):
    _, layout, cell = built
    spiral = [i for i in cell.each_inst() if i.cell.name == "spiral_vco"]
    assert len(spiral) == 1 and not spiral[0].trans.is_mirror()


def test_tank_parts_mirrored_about_the_axis(built):
    _, layout, cell = built
    boxes = {}
    for inst in cell.each_inst():
        box = inst.dbbox()
        boxes.setdefault(inst.cell.name, []).append((round(box.left, 3), round(box.right, 3)))
    for name in ("cmim", "vco_hold"):
        found = [spans for key, spans in boxes.items() if key.startswith(name)]
        for spans in found:
            if len(spans) == 2:
                (a0, a1), (b0, b1) = sorted(spans)
                assert a0 == pytest.approx(-b1, abs=0.005) and a1 == pytest.approx(-b0, abs=0.005)


def test_overlapping_parts_refused(tmp_path):
    # a varactor on 64 um plates pushes the hold switches into the fixed MIMs
    top = _root(tmp_path, {"varactor.toml": ("coupling_width  = 24.32\ncoupling_length = 24.32\n",
                                             "coupling_width  = 64.0\ncoupling_length = 64.0\n")})
    with pytest.raises(RuntimeError, match="overlaps"):
        cli.build(["vco"], top, tmp_path / "build")


def test_part_across_the_core_ring_refused(tmp_path):
    # 60 um fixed MIMs on the side buses reach past the ring's inner edge
    top = _root(tmp_path, {"vco.toml": ("fixed_mim_side     = 26.63", "fixed_mim_side     = 60.0")})
    with pytest.raises(RuntimeError, match="across the core ring"):
        cli.build(["vco"], top, tmp_path / "build")


# ------------------------------------------------------------------------------
# The VCO's own extraction
# ------------------------------------------------------------------------------


def _subcircuits(text):
    """Element lines of each subcircuit as words, without Magic's '$' comments."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name].append(words)
    return found


def _devices(subcircuits, name):
    """Kit devices of subcircuit NAME by model, each finger counted."""
    count = {}
    for words in subcircuits[name]:
        if words[0][0] not in "Xx":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        model = plain[-1]
        if model in subcircuits:
            for inner, number in _devices(subcircuits, model).items():
                count[inner] = count.get(inner, 0) + number
        else:
            count[model] = count.get(model, 0) + int(sizes.get("ng", "1")) * int(sizes.get("m", "1"))
    return count


@pytest.fixture(scope="module")
def extracted(built):
    from rakcell import extract
    path, _, _ = built
    out  = extract.extract("vco", path.parent.parent)
    text = out.read_text()
    schematic = (path.parent.parent / "spice" / "vco.spice").read_text()
    for view in sorted((cells.root() / "views" / "spice").glob("*.spice")):
        if view.stem != "vco":
            schematic += view.read_text()
    return text, _subcircuits(schematic)


def test_extraction_holds_every_finger(extracted):
    text, schematic = extracted
    wanted = _devices(schematic, "vco")
    found  = _devices(_subcircuits(text), "vco")
    assert wanted["sg13_lv_nmos"] > 100 and wanted["sg13_lv_pmos"] > 300
    assert found == wanted


def test_extraction_places_the_spiral_once_on_vss(extracted):
    text, _ = extracted
    spirals = [line.split() for line in text.splitlines() if " inductor " in line]
    assert len(spirals) == 1
    assert spirals[0][1:5] == ["OUTP", "OUTN", "VSS", "inductor"]


def test_extraction_names_no_net_after_a_subcell_label(extracted):
    # the varactor's GP and the PMOS pair's GP are different nets of the VCO
    text, _ = extracted
    nodes = set()
    for words in _subcircuits(text)["vco"]:
        plain = [word for word in words[1:] if "=" not in word]
        nodes |= {node.split(".")[0] for node in (plain[:-1] if words[0][0] in "Xx" else plain[:2])}
    named = {node for node in nodes if not re.fullmatch(r"[a-z]_n?\d+_n?\d+#?", node)}     # Magic's own names
    assert named <= set(vco.Vco.PORTS), sorted(named - set(vco.Vco.PORTS))
