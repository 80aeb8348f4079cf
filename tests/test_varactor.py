# ==============================================================================
# test_varactor.py : varactor pair ranges, views and drawn symmetry
# ==============================================================================

import dataclasses

import klayout.db as db
import pytest

import bounds
import primitive_case
from rakcell import cells, kit
from rakcell.checks.ring import check_ring
from rakcell.primitives.varactor import MosVaractor
from rakcell.units import RangeError

# ------------------------------------------------------------------------------
# Ranges, a step past each bound
# ------------------------------------------------------------------------------

# field, low, high, step, companions that let both bounds stand
FIELDS = [
    ("finger_width",    0.43, 10.0,   0.01,  {}),
    ("finger_length",   0.13, 10.0,   0.01,  {"fingers": 4}),
    ("fingers",         1,    100,    1,     {}),
    ("coupling_width",  2.40, 75.0,   0.005, {}),
    ("coupling_length", 2.40, 75.0,   0.005, {}),
    ("bias_width",      0.50, 10.0,   0.005, {}),
    ("bias_length",     0.50, 1000.0, 0.005, {}),
    ("ring_width",      0.30, 2.16,   0.005, {}),
    ("ring_clearance",  0.34, 10.0,   0.005, {}),
]


@pytest.mark.parametrize("field, low, high, step, others", FIELDS)
def test_bounds_just_inside(field, low, high, step, others):
    for value in (low, high) + bounds.just_inside(low, high, step):
        assert getattr(MosVaractor(**others, **{field: value}), field) == value


@pytest.mark.parametrize("field, low, high, step, others", FIELDS)
def test_bounds_just_past(field, low, high, step, others):
    bounds.check_past(MosVaractor, field, low, high, step, others)


def test_range_error_names_unit():
    with pytest.raises(RangeError, match=r"coupling_width = 2.395 um is outside 2.4 to 75.0 um"):
        MosVaractor(coupling_width=2.395)


@pytest.mark.parametrize("field", ["finger_width", "coupling_length", "bias_length", "ring_clearance"])
@pytest.mark.parametrize("value", ["4u", None, True, float("nan"), float("inf"), -1.0])
def test_garbled_values_fail(field, value):
    with pytest.raises(RangeError, match=field):
        MosVaractor(**{field: value})


def test_fingers_must_be_whole():
    with pytest.raises(RangeError, match="whole number"):
        MosVaractor(fingers=24.0)


@pytest.mark.parametrize("field, good, bad", [
    ("finger_width",   4.01,  4.005),
    ("finger_length",  0.51,  0.505),
    ("coupling_width", 26.005, 26.002),
    ("bias_length",    38.505, 38.501),
    ("ring_width",     0.605, 0.601),
])
def test_grid(field, good, bad):
    MosVaractor(**{field: good})
    with pytest.raises(RangeError, match="grid"):
        MosVaractor(**{field: bad})

# ------------------------------------------------------------------------------
# Cross-field rules
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, clearance", [(10.0, 9.82), (9.82, 10.0)])
def test_latchup_reach_just_inside(width, clearance):
    MosVaractor(finger_width=width, ring_clearance=clearance)


@pytest.mark.parametrize("width, clearance", [(10.0, 9.825), (9.83, 10.0)])
def test_latchup_reach_just_past(width, clearance):
    with pytest.raises(RangeError, match="LU.b"):
        MosVaractor(finger_width=width, ring_clearance=clearance)


def test_ring_span_just_inside_and_past():
    # 100 fingers: 996.095 um of diffusion is the most that fits 2000 um
    inside = MosVaractor(fingers=100, finger_length=9.57)
    assert inside.ring_span <= 2000.0
    with pytest.raises(RangeError, match="ring"):
        MosVaractor(fingers=100, finger_length=9.58)


def test_ring_span_follows_the_wider_of_device_and_plate():
    narrow = MosVaractor(fingers=4, coupling_width=40.0)
    wide   = MosVaractor(fingers=80, coupling_width=10.0)
    assert narrow.ring_span == pytest.approx(2 * (1.0 + 41.2 + 1.0 + 0.5 + 0.4 + 0.005) + 2.0)
    assert wide.ring_span == pytest.approx(2 * (1.0 + wide.device_length + 1.0 + 0.5 + 0.4 + 0.005) + 2.0)


def test_device_length_matches_kit_pcell():
    # the kit's nmos PCell draws 21.42 um of diffusion for 24 fingers of 0.5 um
    assert MosVaractor().device_length == pytest.approx(21.42)

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def test_design_file_gives_committed_view():
    # the design file's sizes come from the frequency plan
    committed = (cells.root() / "views" / "spice" / "varactor.spice").read_text().split("\n", 2)[2]
    assert cells.load("varactor").spice("varactor") == committed


def test_spice_view_follows_fields():
    text = MosVaractor(finger_width=2.5, finger_length=0.13, fingers=10, coupling_width=12.5,
                       coupling_length=20.0, bias_width=1.0, bias_length=77.0).spice("v2")
    assert text.startswith(".subckt v2 OUTP OUTN VTUNE VBIAS VSS GP GN\n")
    assert "XVARN VTUNE GN VTUNE VSS sg13_lv_nmos w=25u l=0.13u ng=10\n" in text
    assert "XCCP  GP OUTP cap_cmim w=12.5u l=20u\n" in text
    assert "XRBN  GN VBIAS VSS rppd w=1u l=77u\n" in text
    assert " m=" not in text and text.endswith(".ends v2\n")


def test_ports_in_order():
    ports = MosVaractor().ports
    assert [name for name, _, _ in ports] == ["OUTP", "OUTN", "VTUNE", "VBIAS", "VSS", "GP", "GN"]
    assert dict((name, use) for name, _, use in ports)["VSS"] == "GROUND"

# ------------------------------------------------------------------------------
# Drawn cells, through the build (the kit's PCells need KLayout)
# ------------------------------------------------------------------------------

LAYERS = kit.METALS + ["Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim", "MIM"]

# the design file, and a case whose device outruns its plate and whose
# resistor ends below the tab
CASES = {
    "varactor":      None,
    "varactor_long": {"finger_width": 2.5, "finger_length": 0.13, "fingers": 60, "coupling_width": 12.005,
                      "coupling_length": 40.0, "bias_width": 1.0, "bias_length": 10.0},
}


@pytest.fixture(scope="module", params=list(CASES))
def built(request, tmp_path_factory):
    name = request.param
    return primitive_case.build(name, "MosVaractor", CASES[name], tmp_path_factory.mktemp(name))


def _region(layout, cell, name, purpose):
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _mirror(cell):
    """Reflection about the cell's vertical centre line, in database units."""
    box = cell.bbox()
    return db.Trans(db.Trans.M90, box.left + box.right, 0)


def _asymmetry(layout, cell):
    """Layers whose shapes differ from their mirror image; labels are left out."""
    mirror = _mirror(cell)
    faults = []
    for name in LAYERS:
        for purpose in (kit.DRAWING, kit.PIN):
            region = _region(layout, cell, name, purpose)
            if not (region ^ region.transformed(mirror)).is_empty():
                faults.append((name, purpose))
    return faults


def _labels(layout, cell):
    """Each top-cell label: its metal and x from the axis, y, in database units."""
    axis  = (cell.bbox().left + cell.bbox().right) / 2
    where = {}
    for name in kit.METALS:
        index = layout.find_layer(*kit.layer(name, kit.TEXT))
        if index is not None:
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                where[shape.text.string] = (name, shape.text.x - axis, shape.text.y)
    return where


def test_metal_mirror_symmetric(built):
    _, _, layout, cell = built
    assert _region(layout, cell, "Metal5", kit.DRAWING).count() > 0
    assert _asymmetry(layout, cell) == []


def test_symmetry_test_sees_a_moved_shape(built):
    _, _, layout, cell = built
    copy = db.Layout()
    copy.assign(layout)
    top = copy.cell(cell.name)
    box = top.bbox()
    top.shapes(copy.layer(*kit.layer("Metal3"))).insert(db.Box(box.left + 5000, 5000, box.left + 6000, 6000))
    assert _asymmetry(copy, top) == [("Metal3", kit.DRAWING)]


def test_halves_on_their_sides(built):
    # P half left of the axis, N half right
    _, _, layout, cell = built
    where = _labels(layout, cell)
    assert where["OUTP"][0] == where["OUTN"][0] == "Metal5"
    assert where["OUTP"][1] < 0 < where["OUTN"][1]
    assert where["OUTP"][1] == -where["OUTN"][1]
    assert where["VTUNE"][:2] == ("Metal2", 0)
    assert where["VBIAS"][:2] == ("Metal1", 0)
    assert where["VSS"][:2] == ("Metal1", 0)


def test_bias_bus_above_tab(built):
    _, _, layout, cell = built
    tabs = _region(layout, cell, "Metal5", kit.PIN)
    assert tabs.count() == 2
    assert _labels(layout, cell)["VBIAS"][2] > tabs.bbox().top


def test_ring_check_passes(built):
    _, path, _, cell = built
    report = check_ring(path, cell.name)
    assert report.passed, report.failures


def test_ring_span_covers_drawing(built):
    primitive, _, layout, cell = built
    activ = _region(layout, cell, "Activ", kit.DRAWING)
    band  = list(activ.with_holes(1, False).each())
    assert len(band) == 1
    hole  = db.Polygon(list(band[0].each_point_hole(0))).bbox()
    assert round(hole.width() * layout.dbu, 4) <= primitive.ring_span


def test_latchup_reach_drawn(built):
    # every diffusion of the devices within 20 um of the ring's band
    _, _, layout, cell = built
    activ = _region(layout, cell, "Activ", kit.DRAWING)
    band  = activ.with_holes(1, False)
    inner = activ - band
    reach = int(round(kit.LATCHUP_TIE_DISTANCE / layout.dbu))
    assert not inner.is_empty()
    assert (inner - band.sized(reach)).is_empty()


def test_drawn_plates_and_devices_follow_fields(built):
    primitive, _, layout, cell = built
    plates = _region(layout, cell, "MIM", kit.DRAWING)
    assert plates.count() == 2
    for plate in plates.each():
        box = plate.bbox()
        size = (box.width() * layout.dbu, box.height() * layout.dbu)
        assert size == pytest.approx((primitive.coupling_width, primitive.coupling_length))
    gates = _region(layout, cell, "GatPoly", kit.DRAWING) & _region(layout, cell, "Activ", kit.DRAWING)
    assert gates.count() == 2 * primitive.fingers
