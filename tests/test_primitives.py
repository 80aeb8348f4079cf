# ==============================================================================
# test_primitives.py : ranges, patterns and schematics of primitives
# ==============================================================================

import dataclasses
import tomllib

import pytest

import bounds
from rakcell import cells, kit
from rakcell.primitives import pair
from rakcell.primitives.pair import CrossCoupledPair
from rakcell.primitives.ring import GuardRing
from rakcell.units import RangeError

# ------------------------------------------------------------------------------
# Ranges, a step past each bound
# ------------------------------------------------------------------------------

# field, low, high, step; step is the finest legal change of the field
PAIR_FIELDS = [
    ("finger_width",     0.15, 20.0, 0.01),
    ("finger_length",    0.13, 1.0,  0.01),
    ("fingers_per_side", 4,    64,   4),
    ("dummies_per_end",  1,    4,    1),
    ("ring_width",       0.52, 5.0,  0.01),
    ("ring_clearance",   0.5,  10.0, 0.01),
]

RING_FIELDS = [
    ("inner_width",   2.0,  2000.0, 0.01),
    ("inner_height",  2.0,  2000.0, 0.01),
    ("width",         0.30, 10.0,   0.01),
    ("contact_pitch", 0.34, 10.0,   0.01),
]


@pytest.mark.parametrize("field, low, high, step", PAIR_FIELDS)
def test_pair_bounds(field, low, high, step):
    CrossCoupledPair(**{field: low})
    CrossCoupledPair(**{field: high})
    bounds.check_past(CrossCoupledPair, field, low, high, step)


@pytest.mark.parametrize("field, low, high, step", RING_FIELDS)
def test_ring_bounds(field, low, high, step):
    GuardRing(**{field: low})
    GuardRing(**{field: high})
    bounds.check_past(GuardRing, field, low, high, step)


def test_range_error_names_unit():
    with pytest.raises(RangeError, match=r"finger_width = 0.14 um is outside 0.15 to 20.0 um"):
        CrossCoupledPair(finger_width=0.14)


def test_finger_floor_is_the_kits():
    # kit PCell nmos_minW and pmos_minW
    for device in ("nmos", "pmos"):
        assert CrossCoupledPair(device=device, finger_width=0.15).finger_width == 0.15
        with pytest.raises(RangeError, match="finger_width"):
            CrossCoupledPair(device=device, finger_width=0.14)


@pytest.mark.parametrize("value", ["5u", None, True, float("nan"), float("inf")])
def test_garbled_values_fail(value):
    with pytest.raises(RangeError, match="finger_width"):
        CrossCoupledPair(finger_width=value)


def test_count_must_be_whole():
    with pytest.raises(RangeError, match="whole number"):
        CrossCoupledPair(dummies_per_end=2.0)


def test_nwell_ring_band_floor():
    GuardRing(kind="nwell", width=0.52)
    with pytest.raises(RangeError, match="nwell"):
        GuardRing(kind="nwell", width=0.51)
    GuardRing(kind="substrate", width=0.51)


def test_unknown_kinds_fail():
    with pytest.raises(RangeError, match="device"):
        CrossCoupledPair(device="nokit_nmos")
    with pytest.raises(RangeError, match="gates"):
        CrossCoupledPair(gates="tied")
    with pytest.raises(RangeError, match="gates"):
        CrossCoupledPair(gates=None)
    with pytest.raises(RangeError, match="kind"):
        GuardRing(kind="deepnwell")


@pytest.mark.parametrize("width", [5.005, 0.155, 0.295])
def test_off_grid_width_fails(width):
    with pytest.raises(RangeError, match="grid"):
        CrossCoupledPair(finger_width=width)

# ------------------------------------------------------------------------------
# Interdigitation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [5, 15, 17, 63])
def test_odd_finger_count_fails(fingers):
    with pytest.raises(RangeError, match="odd"):
        CrossCoupledPair(fingers_per_side=fingers)


@pytest.mark.parametrize("fingers", [6, 14, 18])
def test_unpaired_unit_count_fails(fingers):
    with pytest.raises(RangeError, match="multiple of 4"):
        CrossCoupledPair(fingers_per_side=fingers)


@pytest.mark.parametrize("fingers", [4, 8, 16, 64])
def test_common_centroid(fingers):
    pair  = CrossCoupledPair(fingers_per_side=fingers)
    gates = pair.gate_nets()
    a = [j for j, net in enumerate(gates) if net == "OUTN"]
    b = [j for j, net in enumerate(gates) if net == "OUTP"]
    assert len(a) == len(b) == fingers
    assert sum(a) / len(a) == pytest.approx(sum(b) / len(b))
    assert sum(a) / len(a) == pytest.approx((pair.fingers - 1) / 2)


def test_pattern_interdigitated():
    assert "".join(CrossCoupledPair(fingers_per_side=16).pattern) == "ABABABABBABABABA"


def test_dummies_at_both_ends():
    pair  = CrossCoupledPair(dummies_per_end=2)
    gates = pair.gate_nets()
    assert gates[:2] == ["VSS", "VSS"] and gates[-2:] == ["VSS", "VSS"]
    assert gates[2] != "VSS" and gates[-3] != "VSS"


def test_cross_wiring():
    """A finger's drain and gate are on opposite outputs."""
    pair   = CrossCoupledPair()
    strips = pair.strip_nets()
    gates  = pair.gate_nets()
    for j, gate in enumerate(gates):
        if gate in ("OUTP", "OUTN"):
            drains = {strips[j], strips[j + 1]} - {pair.source}
            assert drains == {"OUTN" if gate == "OUTP" else "OUTP"}

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

def test_pair_spice_widths():
    text = CrossCoupledPair(device="pmos", finger_width=10.0, fingers_per_side=16).spice("pair_pmos")
    assert "XA     OUTP OUTN TAIL TAIL sg13_lv_pmos w=160u l=0.13u ng=16" in text
    assert "XB     OUTN OUTP TAIL TAIL sg13_lv_pmos w=160u l=0.13u ng=16" in text
    assert "XDUMMY TAIL TAIL TAIL TAIL sg13_lv_pmos w=20u l=0.13u ng=2" in text
    assert " m=" not in text


def test_pair_spice_gates_out():
    pair = CrossCoupledPair(device="pmos", finger_width=5.0, fingers_per_side=40, gates="out")
    text = pair.spice("pair_pmos")
    assert text.splitlines()[0] == ".subckt pair_pmos OUTP OUTN TAIL GP GN"
    assert "XA     OUTP GP TAIL TAIL sg13_lv_pmos w=200u l=0.13u ng=40" in text
    assert "XB     OUTN GN TAIL TAIL sg13_lv_pmos w=200u l=0.13u ng=40" in text
    assert "XDUMMY TAIL TAIL TAIL TAIL sg13_lv_pmos w=10u l=0.13u ng=2" in text
    assert [name for name, _, _ in pair.ports] == ["OUTP", "OUTN", "TAIL", "GP", "GN"]


def test_pair_cross_has_three_ports():
    pair = CrossCoupledPair()
    assert [name for name, _, _ in pair.ports] == ["OUTP", "OUTN", "VSS"]
    assert pair.spice("pair").splitlines()[0] == ".subckt pair OUTP OUTN VSS"


def test_gates_out_drives_each_side_from_its_bar():
    pair   = CrossCoupledPair(gates="out")
    strips = pair.strip_nets()
    for j, gate in enumerate(pair.gate_nets()):
        if gate in ("GP", "GN"):
            drains = {strips[j], strips[j + 1]} - {pair.source}
            assert drains == {"OUTP" if gate == "GP" else "OUTN"}
    assert set(pair.gate_nets()) == {"GP", "GN", "VSS"}


def test_ring_spice():
    assert GuardRing(kind="nwell").spice("ring_nwell") == ".subckt ring_nwell VDD\n.ends ring_nwell\n"


def test_primitives_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        CrossCoupledPair().finger_width = 3.0

# ------------------------------------------------------------------------------
# Floorplan at every accepted finger width
# ------------------------------------------------------------------------------

WIDTHS = [round(0.15 + 0.01 * k, 2) for k in range(236)]       # 0.15 to 2.50


def _gap(low, high):
    return round(high[0] - low[1], 4)


@pytest.mark.parametrize("gates", pair.GATES)
def test_buses_apart_at_every_width(gates):
    for width in WIDTHS:
        layout = CrossCoupledPair(finger_width=width, gates=gates)
        spans  = layout.spans()
        order  = ["OUTP", "VSS", "OUTN"] if layout.wide else ["OUTP", "OUTN"]
        for low, high in zip(order, order[1:]):
            assert _gap(spans[low], spans[high]) >= pair.BUS_GAP, (width, low, high)
        if gates == "out":
            assert _gap(spans["lower bar"], spans["OUTP"]) >= pair.BUS_GAP, width
            assert _gap(spans["OUTN"], spans["upper bar"]) >= pair.BUS_GAP, width
        else:
            assert spans["OUTP"][0] == spans["lower bar"][0] and spans["OUTN"][1] == spans["upper bar"][1]


@pytest.mark.parametrize("gates", pair.GATES)
def test_each_bus_holds_a_via_at_every_width(gates):
    cut = kit.VIA_SIZE
    for width in WIDTHS:
        layout = CrossCoupledPair(finger_width=width, gates=gates)
        spans  = layout.spans()
        rows   = layout.row_height
        if layout.wide:
            for net in ("OUTP", "VSS", "OUTN"):
                low  = max(spans[net][0] + kit.VIA_ENCLOSE, -pair.STRIP_REACH + kit.VIA_ENDCAP)
                high = min(spans[net][1] - kit.VIA_ENCLOSE, rows + pair.STRIP_REACH - kit.VIA_ENDCAP)
                assert high - low >= cut - 1e-9, (width, net)
        else:
            # one cut at mid-row, its Metal2 reaching no foreign bus
            middle = rows / 2
            assert middle - cut / 2 - kit.VIA_ENDCAP >= -pair.NARROW_REACH + kit.VIA_ENDCAP - 1e-9
            assert spans["VSS"][0] <= middle - cut / 2 and middle + cut / 2 <= spans["VSS"][1]
            assert spans["OUTN"][0] - (middle + cut / 2 + kit.VIA_ENDCAP) >= kit.METAL_SPACE - 1e-9
            assert (middle - cut / 2 - kit.VIA_ENDCAP) - spans["OUTP"][1] >= kit.METAL_SPACE - 1e-9
            assert layout.bar_gap >= pair.BAR_GAP


def test_wide_drawing_floor():
    assert pair.WIDE_FLOOR == 1.09
    assert CrossCoupledPair(finger_width=1.09).wide
    assert not CrossCoupledPair(finger_width=1.08).wide
    assert CrossCoupledPair(finger_width=1.25).source_metal == "Metal2"
    assert CrossCoupledPair(finger_width=0.15).source_metal == "Metal3"


def test_narrow_fingers_take_the_kits_gate_spacing():
    # the PCell moves each gate out to Cnt.c plus Gat.d under a 0.30 um finger
    assert CrossCoupledPair(finger_width=0.29).pitch == pytest.approx(0.57)
    assert CrossCoupledPair(finger_width=0.30).pitch == pytest.approx(0.51)

# ------------------------------------------------------------------------------
# Design files at the VCO's sizes
# ------------------------------------------------------------------------------

def test_design_files_hold_the_vcos_core():
    core = tomllib.loads((cells.root() / "designs" / "vco.toml").read_text())["core"]
    for device, gates in (("nmos", "cross"), ("pmos", "out")):
        layout = cells.load(f"pair_{device}")
        assert layout.device == device and layout.gates == gates
        assert layout.finger_width == core[f"{device}_finger_width"]
        assert layout.fingers_per_side == core[f"{device}_fingers"]
        assert layout.finger_length == core["pair_length"]
