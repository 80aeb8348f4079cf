# ==============================================================================
# test_bank.py : ranges, divider limit, views and symmetry of the bank
# ==============================================================================

import pytest

import klayout.db as db

import bounds
from rakcell import cells, cli, kit
from rakcell.primitives import bank
from rakcell.primitives.bank import SwitchedCapBank
from rakcell.units import RangeError

# ------------------------------------------------------------------------------
# Ranges, a step past each bound
# ------------------------------------------------------------------------------

# the divider's far bounds need the other divider fields at theirs
LONG_DIVIDER = {"divider_length": 1000.0, "divider_bends": 1}
SHORT_STRIPES = {"divider_bends": 1}

# field, low, high, step, others; step is the finest legal change of the field
FIELDS = [
    ("unit_width",          2.4,    75.0,   0.01, {}),
    ("unit_length",         2.4,    75.0,   0.01, {}),
    ("switch_finger_width", 0.88,   10.0,   0.01, {}),
    ("switch_fingers",      1,      50,     1,    {}),
    ("switch_length",       0.13,   1.0,    0.01, {}),
    ("plate_width",         0.5,    2.0,    0.01, {}),
    ("plate_length",        10.0,   1000.0, 0.01, {}),
    ("plate_bends",         1,      99,     1,    {}),
    ("divider_width",       0.5,    1.86,   0.01, LONG_DIVIDER),
    ("divider_length",      268.1,  1000.0, 0.01, SHORT_STRIPES),
    ("divider_bends",       1,      49,     1,    {}),
    ("pulldown_width",      0.43,   10.0,   0.01, {}),
    ("pulldown_length",     0.13,   1.0,    0.01, {}),
    ("ring_width",          0.3,    5.0,    0.01, {}),
    ("ring_clearance",      0.34,   5.0,    0.01, {}),
]


@pytest.mark.parametrize("field, low, high, step, others", FIELDS)
def test_bounds(field, low, high, step, others):
    SwitchedCapBank(**others, **{field: low})
    SwitchedCapBank(**others, **{field: high})
    bounds.check_past(SwitchedCapBank, field, low, high, step, others)


def test_derived_bounds():
    assert bank.UNIT_MIN == 2.4
    assert bank.UNIT_MAX == 75.0
    assert bank.SWITCH_FINGER_MIN == 0.88
    assert bank.PULLDOWN_MIN == 0.43
    assert bank.DIVIDER_LENGTH_MIN == 268.1
    assert bank.DIVIDER_WIDTH_MAX == 1.86


@pytest.mark.parametrize("value", ["10.5u", None, True, float("nan"), float("inf"), [10.5]])
def test_garbled_values_fail(value):
    with pytest.raises(RangeError, match="unit_width"):
        SwitchedCapBank(unit_width=value)


@pytest.mark.parametrize("field", ["switch_fingers", "plate_bends", "divider_bends"])
def test_counts_must_be_whole(field):
    with pytest.raises(RangeError, match="whole number"):
        SwitchedCapBank(**{field: 3.0})


def test_unknown_field_fails():
    with pytest.raises(TypeError):
        SwitchedCapBank(unit_size=10.5)

# ------------------------------------------------------------------------------
# Cross-field rules
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [("unit_width", 10.505), ("plate_width", 0.505), ("ring_clearance", 1.005)])
def test_off_grid_fails(field, value):
    with pytest.raises(RangeError, match="grid"):
        SwitchedCapBank(**{field: value})


@pytest.mark.parametrize("field, value", [("plate_bends", 2), ("divider_bends", 10)])
def test_even_bends_fail(field, value):
    with pytest.raises(RangeError, match="even"):
        SwitchedCapBank(**{field: value})


def test_stripe_off_grid_fails():
    SwitchedCapBank(plate_length=96.04)
    with pytest.raises(RangeError, match="24.0050 um a stripe, off the 0.01 um grid"):
        SwitchedCapBank(plate_length=96.02)


def test_shortest_stripe_just_inside_and_past():
    SwitchedCapBank(plate_length=50.0, plate_bends=99)
    with pytest.raises(RangeError, match="Rppd.e"):
        SwitchedCapBank(plate_length=49.0, plate_bends=99)

# ------------------------------------------------------------------------------
# Divider current
# ------------------------------------------------------------------------------

def _code_11(length, width):
    return 2 * bank.VDD_MAX / (bank.RPPD_SHEET_MIN * length / width) * 1e6


def test_divider_current_at_each_code():
    design = SwitchedCapBank()
    top = 235.0 * 288.0 / 0.5
    assert design.divider_current(0b11) == pytest.approx(2 * 1.26 / top * 1e6)
    assert design.divider_current(0b11) == pytest.approx(18.617, abs=1e-3)
    assert design.divider_current(0b00) == pytest.approx(2 * 1.26 / (2 * top) * 1e6)
    assert design.divider_current(0b01) == pytest.approx(design.divider_current(0b10))
    assert design.divider_current(0b11) > design.divider_current(0b01) > design.divider_current(0b00)


def test_worst_code_named_in_the_message():
    with pytest.raises(RangeError, match=r"at code 11 .* above 20 uA"):
        SwitchedCapBank(divider_width=0.54)


def test_divider_limit_just_inside_and_past_by_length():
    inside = {"divider_width": 0.51, "divider_bends": 1, "divider_length": 273.48}
    past   = {"divider_width": 0.51, "divider_bends": 1, "divider_length": 273.44}
    assert _code_11(273.48, 0.51) < 20.0 < _code_11(273.44, 0.51)
    assert SwitchedCapBank(**inside).divider_current(3) == pytest.approx(_code_11(273.48, 0.51))
    with pytest.raises(RangeError, match="divider draws 20.00"):
        SwitchedCapBank(**past)


def test_divider_limit_just_inside_and_past_by_width():
    assert _code_11(288.0, 0.53) < 20.0 < _code_11(288.0, 0.54)
    SwitchedCapBank(divider_width=0.53)
    with pytest.raises(RangeError, match="20 uA"):
        SwitchedCapBank(divider_width=0.54)


@pytest.mark.parametrize("code", [4, -1, "3", True, None, 1.0])
def test_garbled_code_fails(code):
    with pytest.raises(RangeError, match="code"):
        SwitchedCapBank().divider_current(code)


# ------------------------------------------------------------------------------
# Schematic and ports
# ------------------------------------------------------------------------------

def test_spice_view_of_design():
    # the design file's sizes come from the frequency plan; the view written
    # from them is the committed one, less its two header lines
    committed = (cells.root() / "views" / "spice" / "bank.spice").read_text().split("\n", 2)[2]
    assert cells.load("bank").spice("bank") == committed


def test_spice_view_follows_fields():
    text = SwitchedCapBank(unit_width=8.0, unit_length=6.5, switch_fingers=4, switch_finger_width=2.5,
                           plate_length=120.0, plate_bends=5, divider_length=300.0, divider_bends=9,
                           pulldown_width=2.0).spice("bank_small")
    assert text.startswith(".subckt bank_small OUTP OUTN B0 B1 VDD VSS\n")
    assert text.endswith(".ends bank_small\n")
    assert "XS0   P0P B0 P0N VSS sg13_lv_nmos w=10u l=0.13u ng=4\n" in text
    assert "XS1   P1P B1 P1N VSS sg13_lv_nmos w=20u l=0.13u ng=8\n" in text
    assert "XRP1  P1P L1 VSS rppd w=0.5u l=20u b=5\n" in text
    assert "XRT0  VDD L0 VSS rppd w=0.5u l=30u b=9\n" in text
    assert "XRB0  L0 VSS VSS rppd w=0.5u l=30u b=9\n" in text
    assert "XPD1  L1 B1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\n" in text


def test_spice_repeats_units_and_has_no_multiplier():
    text = SwitchedCapBank().spice("bank")
    units = [line.split()[0] for line in text.splitlines() if "cap_cmim" in line]
    assert units == ["XC0P1", "XC0N1", "XC1P1", "XC1P2", "XC1N1", "XC1N2"]
    for line in text.splitlines():
        assert not any(token.lower().startswith("m=") for token in line.split()), line


def test_bottom_leg_equals_the_top():
    # an off bit's plates sit at VDD/2, below the CM step at EN (doc/startup_sweep.md)
    parts = SwitchedCapBank().resistors()
    width, stripe, bends = parts["upper"]
    assert parts["lower"] == (width, stripe, bends)
    assert (parts["lower"][2] + 1) * stripe == pytest.approx(288.0)


def test_ports_in_order():
    names = [name for name, _, _ in SwitchedCapBank().ports]
    assert names == ["OUTP", "OUTN", "B0", "B1", "VDD", "VSS"]
    assert dict((name, use) for name, _, use in SwitchedCapBank().ports)["VSS"] == "GROUND"

# ------------------------------------------------------------------------------
# Built geometry
# ------------------------------------------------------------------------------

MIRROR = db.Trans(db.Trans.M90, 0, 0)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bank")
    cli.build(["bank"], cells.root(), folder)
    layout = db.Layout()
    layout.read(str(folder / "gds" / "bank.gds"))
    return layout, layout.cell("bank")


def _region(layout, cell, name, purpose=kit.DRAWING):
    index = layout.find_layer(*kit.layer(name, purpose))
    assert index is not None, f"no {name} drawn"
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _asymmetry(region):
    """What REGION holds that its mirror image about x = 0 does not, and back."""
    return region ^ region.transformed(MIRROR)


def _box(layout, x0, y0, x1, y1):
    scale = 1 / layout.dbu
    return db.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale))


def _switches(layout, cell):
    """Diffusions that cross the axis, the ring's left out."""
    found = []
    for polygon in _region(layout, cell, "Activ").each():
        box = polygon.bbox()
        if box.left < 0 < box.right and not polygon.holes():
            found.append(box)
    return found


def test_asymmetry_seen():
    region = db.Region(db.Box(-1000, 0, 2000, 500))
    assert not _asymmetry(region).is_empty()
    assert _asymmetry(db.Region(db.Box(-1500, 0, 1500, 500))).is_empty()


@pytest.mark.parametrize("name", ["MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5"])
def test_mims_mirror_symmetric(built, name):
    layout, cell = built
    region = _region(layout, cell, name)
    assert not region.is_empty()
    assert _asymmetry(region).is_empty()


def test_six_units_three_a_side(built):
    layout, cell = built
    units = list(_region(layout, cell, "MIM").each())
    assert len(units) == 6
    assert sum(1 for unit in units if unit.bbox().right < 0) == 3
    for unit in units:
        side = round(cells.load("bank").unit_width / layout.dbu)
        assert unit.bbox().width() == unit.bbox().height() == side


def test_switches_mirror_symmetric(built):
    layout, cell = built
    switches = _switches(layout, cell)
    assert len(switches) == 2
    gates = _region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")
    fingers = []
    for box in switches:
        assert box.left == -box.right
        inside = gates & db.Region(box)
        assert _asymmetry(inside).is_empty()
        fingers.append(inside.count())
    lsb = cells.load("bank").switch_fingers
    assert sorted(fingers) == [lsb, 2 * lsb]


def test_plate_wiring_mirror_symmetric(built):
    layout, cell = built
    design = cells.load("bank")
    reach = bank.CHANNEL_HALF + design.unit_width
    low = -(bank.SLOT_GAP / 2 + design.slot(0)["height"])
    high = bank.SLOT_GAP / 2 + design.slot(1)["height"]
    window = db.Region(_box(layout, -reach, low, reach, high))
    for name in ("Metal2", "Metal3", "Metal4", "Via2", "Via3", "Via4"):
        region = _region(layout, cell, name) & window
        assert not region.is_empty(), name
        assert _asymmetry(region).is_empty(), name


def test_ports_labelled_on_their_metals(built):
    layout, cell = built
    found = {}
    for metal in ("Metal1", "Metal3", "Metal5"):
        index = layout.find_layer(*kit.layer(metal, kit.TEXT))
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = metal
    assert found == {"OUTP": "Metal5", "OUTN": "Metal5", "B0": "Metal1", "B1": "Metal1",
                     "VDD": "Metal3", "VSS": "Metal1"}


def test_outputs_on_their_sides(built):
    layout, cell = built
    index = layout.find_layer(*kit.layer("Metal5", kit.TEXT))
    side = {shape.text.string: shape.text.x for shape in cell.shapes(index).each(db.Shapes.STexts)}
    assert side["OUTP"] < 0 < side["OUTN"]


def test_size_within_plan(built):
    layout, cell = built
    box = cell.dbbox()
    design = cells.load("bank")
    columns = design.columns()
    grow = design.ring_clearance + design.ring_width + kit.PSD_ENCLOSE_PACTIV
    assert box.left == pytest.approx(columns["left"] - grow)
    assert box.right == pytest.approx(columns["right"] + grow)
