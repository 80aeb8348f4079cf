# ==============================================================================
# test_pair_layout.py : drawn cross-coupled pairs, narrow and wide
# ==============================================================================
# The cells are drawn by 'rakcell build' in KLayout with the kit's PCells. The
# spacing and enclosure checks here are the project's own short forms; the
# kit's DRC deck runs in signoff.

import klayout.db as db
import pytest

import primitive_case

from rakcell import kit
from rakcell.checks.ring import check_ring
from rakcell.primitives import pair

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# the quartered-NMOS fault's finger, the kit's floor with gates out, the VCO's PMOS
CASES = {
    "pair_quartered": {"device": "nmos", "finger_width": 1.25, "fingers_per_side": 12},
    "pair_floor":     {"device": "pmos", "finger_width": 0.15, "fingers_per_side": 12,
                       "dummies_per_end": 2, "gates": "out"},
    "pair_pmos":      None,
}


@pytest.fixture(scope="module", params=list(CASES))
def built(request, tmp_path_factory):
    name = request.param
    return primitive_case.build(name, "CrossCoupledPair", CASES[name], tmp_path_factory.mktemp(name))


def _region(layout, cell, name, purpose=kit.DRAWING):
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _dbu(layout, value):
    return int(round(value / layout.dbu))


def _labels(layout, cell):
    """Each top-cell label: its metal and position, in database units."""
    where = {}
    for name in kit.METALS:
        index = layout.find_layer(*kit.layer(name, kit.TEXT))
        if index is not None:
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                where[shape.text.string] = (name, shape.text.x, shape.text.y)
    return where

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

def test_pins_where_the_primitive_says(built):
    primitive, _, layout, cell = built
    dx, dy = primitive.origin
    where  = _labels(layout, cell)
    assert sorted(where) == sorted(name for name, _, _ in primitive.ports)
    for net, metal, x0, y0, x1, y1 in primitive.pins():
        box = db.Box(_dbu(layout, x0 + dx), _dbu(layout, y0 + dy), _dbu(layout, x1 + dx), _dbu(layout, y1 + dy))
        label = where[net]
        assert label[0] == metal
        assert abs(label[1] - box.center().x) <= 1 and abs(label[2] - box.center().y) <= 1      # half-dbu centres
        assert db.Region(box).inside(_region(layout, cell, metal, kit.PIN)).count() == 1


def test_each_net_on_its_own_metal_piece(built):
    # no bus touches another; a drain bus over a gate bar is the cross wiring
    _, _, layout, cell = built
    seen = {}
    for net, (metal, x, y) in _labels(layout, cell).items():
        pieces = [p for p in _region(layout, cell, metal).each() if p.inside(db.Point(x, y))]
        assert len(pieces) == 1, net
        for other, (other_metal, piece) in seen.items():
            assert other_metal != metal or piece != pieces[0], (net, other)
        seen[net] = (metal, pieces[0])


def test_gates_out_bars_carry_gp_and_gn(built):
    primitive, _, layout, cell = built
    where = _labels(layout, cell)
    if primitive.gates == "cross":
        assert "GP" not in where and "GN" not in where
        return
    assert where["GP"][0] == where["GN"][0] == "Metal2"
    assert where["GN"][2] < where["OUTP"][2] < where["OUTN"][2] < where["GP"][2]

# ------------------------------------------------------------------------------
# Own short rule checks
# ------------------------------------------------------------------------------

def test_cuts_enclosed(built):
    _, _, layout, cell = built
    grow = _dbu(layout, kit.VIA_ENCLOSE)
    for cut, below, above in (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3")):
        cuts = _region(layout, cell, cut)
        for metal in (below, above):
            assert (cuts.sized(grow) - _region(layout, cell, metal)).is_empty(), (cut, metal)
    assert _region(layout, cell, "Via1").count() > 0


@pytest.mark.parametrize("metal, space", [("Metal1", kit.METAL1_SPACE), ("Metal2", kit.METAL_SPACE),
                                          ("Metal3", kit.METAL_SPACE)])
def test_metal_space(built, metal, space):
    _, _, layout, cell = built
    assert _region(layout, cell, metal).space_check(_dbu(layout, space)).is_empty()


def test_metal2_area(built):
    _, _, layout, cell = built
    least = pair.METAL2_AREA / layout.dbu ** 2
    assert all(piece.area() >= least for piece in _region(layout, cell, "Metal2").each())


def test_kit_device_has_its_contacts(built):
    # the PCell draws no contacts on a finger it cannot hold
    primitive, _, layout, cell = built
    device = [layout.cell(index) for index in cell.each_child_cell()]
    assert len(device) == 1
    contacts = _region(layout, device[0], "Cont")
    assert contacts.count() >= primitive.fingers + 1


def test_ring_check_passes(built):
    _, path, _, cell = built
    report = check_ring(path, cell.name)
    assert report.passed, report.failures
