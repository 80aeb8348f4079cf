# ==============================================================================
# test_bias_layout.py : drawn bias cell, its pins and its metals
# ==============================================================================

import dataclasses

import klayout.db as db
import pytest

from rakcell import cells, cli, kit

TOP_PINS    = ("TAIL", "RELEASE")
BOTTOM_PINS = ("VDD", "VSS", "EN", "IREF")
SIZE_LIMIT  = 120.0        # um, each side
TAIL_WIDTH  = 4.0          # um, TAIL pin across the top edge

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _pins(layout, cell):
    """Each labelled pin shape of the top cell: port -> [(metal, box)]."""
    found = {}
    for metal in kit.METALS:
        text  = layout.find_layer(*kit.layer(metal, kit.TEXT))
        shape = layout.find_layer(*kit.layer(metal, kit.PIN))
        if text is None or shape is None:
            continue
        boxes = [s.bbox() for s in cell.shapes(shape).each()]
        for label in cell.shapes(text).each(db.Shapes.STexts):
            point = db.Point(label.text.x, label.text.y)
            for box in boxes:
                if box.contains(point):
                    found.setdefault(label.text.string, []).append((metal, box))
    return found


def _edges(box, outline):
    """The sides of OUTLINE that BOX reaches."""
    sides = set()
    if box.top == outline.top:
        sides.add("top")
    if box.bottom == outline.bottom:
        sides.add("bottom")
    if box.left == outline.left:
        sides.add("left")
    if box.right == outline.right:
        sides.add("right")
    return sides


def _region(layout, cell, name, purpose=kit.DRAWING):
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()

# ------------------------------------------------------------------------------
# Drawn cell, through the build (the kit's PCells need KLayout)
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    cli.build(["bias"], cells.root(), folder / "build")
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / "bias.gds"))
    return layout, layout.cell("bias")


def test_every_port_has_one_pin_on_metal3(built):
    layout, cell = built
    pins  = _pins(layout, cell)
    ports = [name for name, _, _ in cells.load("bias").ports]
    assert sorted(pins) == sorted(ports)
    for name in ports:
        assert [metal for metal, _ in pins[name]] == ["Metal3"], name


@pytest.mark.parametrize("name", TOP_PINS)
def test_top_pins_reach_the_top_edge(built, name):
    layout, cell = built
    (_, box), = _pins(layout, cell)[name]
    assert "top" in _edges(box, cell.bbox())
    assert "bottom" not in _edges(box, cell.bbox())


@pytest.mark.parametrize("name", BOTTOM_PINS)
def test_bottom_pins_reach_the_bottom_edge(built, name):
    layout, cell = built
    (_, box), = _pins(layout, cell)[name]
    assert "bottom" in _edges(box, cell.bbox())
    assert "top" not in _edges(box, cell.bbox())


def test_tail_pin_width(built):
    layout, cell = built
    (_, box), = _pins(layout, cell)["TAIL"]
    assert box.width() * layout.dbu >= TAIL_WIDTH


def test_pin_shapes_are_drawn_metal(built):
    layout, cell = built
    bare = _region(layout, cell, "Metal3", kit.PIN) - _region(layout, cell, "Metal3")
    assert bare.is_empty()


def test_cell_is_compact(built):
    layout, cell = built
    box = cell.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() * layout.dbu < SIZE_LIMIT
    assert box.height() * layout.dbu < SIZE_LIMIT


def test_upper_metals_hold_only_the_mim_and_its_stacks(built):
    # Metal3 beyond the pins and Metal4 are the two plate stacks' pads alone
    layout, cell = built
    stacks = _region(layout, cell, "Metal4")
    assert stacks.count() == 2
    for polygon in stacks.each():
        box = polygon.bbox()
        assert box.width() * layout.dbu <= 1.65 and box.height() * layout.dbu <= 1.65
    rest = _region(layout, cell, "Metal3") - _region(layout, cell, "Metal3", kit.PIN)
    assert (rest - stacks).is_empty()
    assert _region(layout, cell, "TopMetal2").is_empty()


def test_tail_rows_and_switch_fingers(built):
    layout, cell = built
    core = cells.load("bias").core
    gates = (_region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")).merged()
    lengths = sorted(round(min(p.bbox().width(), p.bbox().height()) * layout.dbu, 3) for p in gates.each())
    assert lengths.count(core.tail_length) == core.tail_fingers + core.reference_fingers
    assert lengths.count(0.13) == 80 + 4

# ------------------------------------------------------------------------------
# The helpers see a misplaced or unlabelled pin
# ------------------------------------------------------------------------------

def test_edges_sees_a_pin_short_of_the_edge():
    outline = db.Box(0, 0, 10000, 8000)
    assert _edges(db.Box(100, 0, 900, 500), outline) == {"bottom"}
    assert _edges(db.Box(100, 0, 900, 8000), outline) == {"bottom", "top"}
    assert _edges(db.Box(100, 5, 900, 500), outline) == set()
    assert _edges(db.Box(100, 7000, 900, 7995), outline) == set()


def test_pins_needs_a_label_inside_the_shape():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    shape = layout.layer(*kit.layer("Metal3", kit.PIN))
    text  = layout.layer(*kit.layer("Metal3", kit.TEXT))
    cell.shapes(shape).insert(db.Box(0, 0, 1000, 1000))
    assert _pins(layout, cell) == {}
    cell.shapes(text).insert(db.Text("EN", db.Trans(2000, 500)))
    assert _pins(layout, cell) == {}
    cell.shapes(text).insert(db.Text("VSS", db.Trans(500, 500)))
    assert _pins(layout, cell) == {"VSS": [("Metal3", db.Box(0, 0, 1000, 1000))]}

# ------------------------------------------------------------------------------
# Tail sizes the drawing holds
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [201, 202])
def test_tail_that_does_not_split_in_two_rows_fails(fingers):
    bias   = cells.load("bias")
    other  = dataclasses.replace(bias, core=dataclasses.replace(bias.core, tail_fingers=fingers))
    layout = db.Layout()
    with pytest.raises(ValueError, match=f"{fingers} fingers"):
        other.draw(layout, layout.create_cell("bias"))
