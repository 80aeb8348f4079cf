# ==============================================================================
# test_spiral.py : spiral ranges, views, geometry and the kit's deck
# ==============================================================================

import math

import klayout.db as db
import pytest

import bounds
from rakcell import cells, cli, extract, kit
from rakcell.checks.deck import DeckError, deck_mismatches, parse_extracted, read_extracted, run_kit_extraction
from rakcell.primitives.spiral import OctagonalSpiral, underpass_length, vias_per_side
from rakcell.units import RangeError

DESIGNS = ["spiral_vco", "spiral_two_turn"]

# ------------------------------------------------------------------------------
# Ranges, a step past each bound
# ------------------------------------------------------------------------------

# field, low, high, step, companions that let both bounds stand
FIELDS = [
    ("turns",          1,    6,     1,    {}),
    ("width",          2.0,  29.0,  0.01, {"turns": 1}),
    ("spacing",        2.0,  20.0,  0.01, {"width": 5.0, "turns": 2, "inner_diameter": 250.0}),
    ("inner_diameter", 30.0, 400.0, 0.01, {"turns": 1, "width": 2.0, "spacing": 2.0}),
    ("ring_clearance", 5.0,  50.0,  0.01, {}),
    ("ring_width",     0.52, 5.0,   0.01, {}),
]


@pytest.mark.parametrize("field, low, high, step, others", FIELDS)
def test_bounds(field, low, high, step, others):
    OctagonalSpiral(**others, **{field: low})
    OctagonalSpiral(**others, **{field: high})
    bounds.check_past(OctagonalSpiral, field, low, high, step, others)


@pytest.mark.parametrize("value", ["12u", None, True, float("nan"), float("inf")])
def test_garbled_values_fail(value):
    with pytest.raises(RangeError, match="width"):
        OctagonalSpiral(width=value)


def test_turns_must_be_whole():
    with pytest.raises(RangeError, match="whole number"):
        OctagonalSpiral(turns=3.0)


def test_off_grid_width_fails():
    with pytest.raises(RangeError, match="0.01 um grid"):
        OctagonalSpiral(width=12.005)


# ------------------------------------------------------------------------------
# Cross-field rules
# ------------------------------------------------------------------------------

def test_wide_line_spacing_just_inside():
    OctagonalSpiral(width=5.0, spacing=2.0)
    OctagonalSpiral(width=5.01, spacing=5.0)


@pytest.mark.parametrize("width, spacing", [(5.01, 4.99), (12.0, 4.99), (5.01, 2.0)])
def test_wide_line_spacing_just_past(width, spacing):
    with pytest.raises(RangeError, match="TM2.bR") as caught:
        OctagonalSpiral(width=width, spacing=spacing)
    assert "width" in str(caught.value) and "spacing" in str(caught.value)


def test_crossing_flat_just_inside_and_past():
    OctagonalSpiral(width=12.0, spacing=5.0, inner_diameter=140.01)
    with pytest.raises(RangeError, match="crossing") as caught:
        OctagonalSpiral(width=12.0, spacing=5.0, inner_diameter=140.0)
    message = str(caught.value)
    assert "inner_diameter" in message and "width" in message and "spacing" in message


def test_single_turn_lead_flat_just_inside_and_past():
    OctagonalSpiral(turns=1, width=29.0, spacing=5.0, inner_diameter=94.06)
    with pytest.raises(RangeError, match="lead"):
        OctagonalSpiral(turns=1, width=29.0, spacing=5.0, inner_diameter=94.05)


def test_marker_area_just_inside_and_past():
    inside = OctagonalSpiral(turns=2, inner_diameter=351.46)
    assert inside.marker_area() <= kit.GATPOLY_NOFILL_AREA
    with pytest.raises(RangeError, match="GFil.i"):
        OctagonalSpiral(turns=2, inner_diameter=351.47)


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def test_ports_in_order():
    assert [name for name, _, _ in OctagonalSpiral().ports] == ["LA", "LB", "VSS"]
    assert OctagonalSpiral().ports[2] == ("VSS", "INOUT", "GROUND")


def test_spice_view():
    spiral = OctagonalSpiral(turns=3, width=12.0, spacing=5.0, inner_diameter=170.0)
    assert spiral.spice("spiral_vco") == (
        ".subckt spiral_vco LA LB VSS\n"
        "XL1 LA LB VSS inductor w=12u s=5u d=170u nr_r=3\n"
        ".ends spiral_vco\n"
    )


def test_spice_view_of_two_turn_design():
    text = cells.load("spiral_two_turn").spice("spiral_two_turn")
    assert "XL1 LA LB VSS inductor w=5u s=3u d=120u nr_r=2\n" in text


def test_deck_parameters():
    spiral = OctagonalSpiral(turns=2, width=7.37, spacing=5.01, inner_diameter=203.11)
    assert spiral.deck_parameters() == {"w": 7.37, "s": 5.01, "d": 203.11, "nr_r": 2}


def test_underpass_closed_form():
    assert underpass_length(12.0, 5.0) == pytest.approx(29.0 + 17.0 * math.sqrt(2))
    assert underpass_length(5.0, 3.0) == pytest.approx(13.0 + 8.0 * math.sqrt(2))


@pytest.mark.parametrize("width, expected", [(2.0, 1), (3.85, 1), (3.86, 2), (11.69, 5), (11.70, 6), (12.0, 6)])
def test_vias_per_side_steps(width, expected):
    assert vias_per_side(width) == expected


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def _drawn(spiral):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("spiral")
    spiral.draw(layout, cell)
    return layout, cell


def _region(layout, cell, name, purpose=kit.DRAWING):
    index = layout.find_layer(*kit.layer(name, purpose))
    assert index is not None, f"no {name} drawn"
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _box(layout, x0, y0, x1, y1):
    scale = 1 / layout.dbu
    return db.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale))


@pytest.fixture(params=DESIGNS)
def design(request):
    spiral = cells.load(request.param)
    layout, cell = _drawn(spiral)
    return spiral, layout, cell


def test_topmetal2_mirror_symmetric_outside_crossings(design):
    spiral, layout, cell = design
    windows = db.Region()
    for box in spiral.windows():
        windows.insert(_box(layout, *box))
    outside = _region(layout, cell, "TopMetal2") - windows
    mirror  = outside.transformed(db.Trans(db.Trans.M90))
    assert (outside ^ mirror).is_empty()


def test_topmetal2_not_symmetric_inside_crossings(design):
    spiral, layout, cell = design
    metal  = _region(layout, cell, "TopMetal2")
    mirror = metal.transformed(db.Trans(db.Trans.M90))
    assert not (metal ^ mirror).is_empty()


def test_topmetal2_pieces_inside_marker_equal_turns(design):
    spiral, layout, cell = design
    inside = _region(layout, cell, "TopMetal2") & _region(layout, cell, "IND")
    assert inside.count() == spiral.turns


def test_least_width_and_space_inside_marker(design):
    spiral, layout, cell = design
    inside = _region(layout, cell, "TopMetal2") & _region(layout, cell, "IND")
    width  = round(spiral.width / layout.dbu)
    space  = round(spiral.spacing / layout.dbu)
    assert inside.width_check(width).is_empty()
    assert inside.space_check(space).is_empty()
    assert not inside.width_check(width + 1).is_empty()
    assert not inside.space_check(space + 1).is_empty()


def test_vias_enclosed_and_counted(design):
    spiral, layout, cell = design
    vias   = _region(layout, cell, "TopVia2")
    margin = round(kit.TOPVIA2_ENCLOSE / layout.dbu)
    for metal in ("TopMetal1", "TopMetal2"):
        assert (vias.sized(margin) - _region(layout, cell, metal)).is_empty()
    assert vias.count() == 2 * (spiral.turns - 1) * vias_per_side(spiral.width) ** 2


def test_underpass_follows_closed_form(design):
    spiral, layout, cell = design
    underpasses = list(_region(layout, cell, "TopMetal1").each())
    assert len(underpasses) == spiral.turns - 1

    # a mitred band's area is its width times its centre line
    for polygon in underpasses:
        centre_line = polygon.area() * layout.dbu ** 2 / spiral.width - spiral.width
        assert centre_line == pytest.approx(underpass_length(spiral.width, spiral.spacing), abs=0.02)


def test_vertices_on_grid_and_at_45_degrees(design):
    spiral, layout, cell = design
    grid = round(kit.GRID / layout.dbu)
    for name in ("TopMetal2", "TopMetal1", "IND"):
        for polygon in _region(layout, cell, name).each():
            for edge in polygon.each_edge():
                assert edge.p1.x % grid == 0 and edge.p1.y % grid == 0
                dx, dy = abs(edge.dx()), abs(edge.dy())
                assert dx == 0 or dy == 0 or dx == dy


def test_ring_clear_of_marker(design):
    spiral, layout, cell = design
    marker = _region(layout, cell, "IND")
    clear  = round(spiral.ring_clearance / layout.dbu)
    assert (_region(layout, cell, "Activ") & marker.sized(clear - 1)).is_empty()


def test_ports_where_extraction_attaches_model(design):
    spiral, layout, cell = design
    found = extract.spirals(cell)
    assert [nets for _, nets in found] == [{"LA": "LA", "LB": "LB"}]


def test_deck_pins_straddle_marker_edge(design):
    spiral, layout, cell = design
    pins   = _region(layout, cell, "IND", kit.PIN)
    marker = _region(layout, cell, "IND")
    assert pins.count() == 2
    assert (pins & marker).area() * 2 == pins.area()


# ------------------------------------------------------------------------------
# Comparison with the deck's values
# ------------------------------------------------------------------------------

EXPECTED = {"w": 12.0, "s": 5.0, "d": 170.0, "nr_r": 3}


def _extracted(**changes):
    values = {"nets": ["LA", "LB", "VSS"], "w": 12.0, "s": 5.0, "d": 170.0, "nr_r": 3}
    values.update(changes)
    return values


def test_equal_values_agree():
    assert deck_mismatches(_extracted(), EXPECTED) == []


@pytest.mark.parametrize("key, inside, past", [("w", 0.0049, 0.0051), ("s", 0.0049, 0.0051), ("d", 0.0099, 0.0101)])
@pytest.mark.parametrize("sign", [1, -1])
def test_limits_just_inside_and_past_both_ways(key, inside, past, sign):
    want = EXPECTED[key]
    assert deck_mismatches(_extracted(**{key: want * (1 + sign * inside)}), EXPECTED) == []
    failures = deck_mismatches(_extracted(**{key: want * (1 + sign * past)}), EXPECTED)
    assert len(failures) == 1 and failures[0].startswith(key)


def test_wrong_diameter_fails():
    wrong = dict(EXPECTED, d=EXPECTED["d"] * 1.02)
    failures = deck_mismatches(_extracted(), wrong)
    assert failures and failures[0].startswith("d:")


@pytest.mark.parametrize("turns", [2, 4])
def test_turn_count_must_be_equal(turns):
    assert deck_mismatches(_extracted(nr_r=turns), EXPECTED)[0].startswith("nr_r")


def test_swapped_terminals_fail():
    assert deck_mismatches(_extracted(nets=["LB", "LA", "VSS"]), EXPECTED)[0].startswith("nets")


KIT_LINE = "1$1 LA LB VSS inductor w=12u s=5u d=170u nr_r=3\n"


def test_parse_kit_netlist():
    text = "* Extracted by KLayout\n\n.SUBCKT spiral_vco VSS LA LB\n" + KIT_LINE + ".ENDS spiral_vco\n"
    assert parse_extracted(text) == _extracted()


def test_parse_continuation_line():
    text = "1$1 LA LB VSS inductor w=12u\n+ s=5u d=170u nr_r=3\n"
    assert parse_extracted(text) == _extracted()


@pytest.mark.parametrize("text, cause", [
    ("", "0 inductor"),
    ("\x00\x01garbage\n", "0 inductor"),
    (KIT_LINE + KIT_LINE, "2 inductor"),
    ("1$1 LA LB VSS inductor w=12u s=5u nr_r=3\n", "lacks d"),
    ("1$1 LA LB VSS inductor w=12x s=5u d=170u nr_r=3\n", "not a SPICE number"),
    ("1$1 LA LB VSS inductor w=12u s=5u d=170u nr_r=2.5\n", "whole number"),
    ("1$1 LA LB VSS inductor w=nan s=5u d=170u nr_r=3\n", "not a SPICE number"),
    ("1$1 LA LB VSS inductor w=1e999 s=5u d=170u nr_r=3\n", "finite"),
    ("1$1 LA LB VSS inductor 12u s=5u d=170u nr_r=3\n", "unparsed"),
])
def test_garbled_netlist_raises(text, cause):
    with pytest.raises(DeckError, match=cause):
        parse_extracted(text)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(DeckError, match="does not exist"):
        read_extracted(tmp_path / "none.cir")


def test_deck_run_on_missing_gds_raises(tmp_path):
    with pytest.raises(DeckError, match="does not exist"):
        run_kit_extraction(tmp_path / "none.gds", "none", tmp_path / "lvs")


def test_deck_error_is_a_value_error():
    assert issubclass(DeckError, ValueError)


# ------------------------------------------------------------------------------
# The kit's deck on the built cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", DESIGNS)
def test_kit_deck_extracts_generator_values(name, tmp_path):
    cli.build([name], cells.root(), tmp_path)
    netlist   = run_kit_extraction(tmp_path / "gds" / f"{name}.gds", name, tmp_path / "lvs")
    extracted = read_extracted(netlist)
    assert deck_mismatches(extracted, cells.load(name).deck_parameters()) == []


def test_kit_deck_swaps_terminals_of_a_mirrored_spiral(tmp_path):
    # The plan places the spiral unmirrored and tries the mirrored case once:
    # the deck sorts terminals by position, so LB comes first. The model is
    # symmetric in LA and LB, and signoff's lvs matched this case as well.
    spiral = cells.load("spiral_two_turn")
    layout = db.Layout()
    layout.dbu = 0.001
    plain  = layout.create_cell("spiral_plain")
    spiral.draw(layout, plain)
    top = layout.create_cell("spiral_mirrored")
    top.insert(db.CellInstArray(plain.cell_index(), db.Trans(db.Trans.M90)))
    top.flatten(-1, True)
    gds = tmp_path / "spiral_mirrored.gds"
    layout.write(str(gds))

    extracted = read_extracted(run_kit_extraction(gds, "spiral_mirrored", tmp_path / "lvs"))
    assert extracted["nets"] == ["LB", "LA", "VSS"]
    assert deck_mismatches(extracted, spiral.deck_parameters()) == ["nets: deck LB LA VSS, view LA LB VSS"]
