# ==============================================================================
# test_primitives.py : ranges, patterns and schematics of primitives
# ==============================================================================

import dataclasses

import pytest

import bounds
from rakcell.primitives.pair import CrossCoupledPair
from rakcell.primitives.ring import GuardRing
from rakcell.units import RangeError

# ------------------------------------------------------------------------------
# Ranges, a step past each bound
# ------------------------------------------------------------------------------

# field, low, high, step; step is the finest legal change of the field
PAIR_FIELDS = [
    ("finger_width",     2.0,  20.0, 0.01),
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
    with pytest.raises(RangeError, match=r"finger_width = 1.99 um is outside 2.0 to 20.0 um"):
        CrossCoupledPair(finger_width=1.99)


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
    with pytest.raises(RangeError, match="kind"):
        GuardRing(kind="deepnwell")


def test_off_grid_width_fails():
    with pytest.raises(RangeError, match="grid"):
        CrossCoupledPair(finger_width=5.005)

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


def test_ring_spice():
    assert GuardRing(kind="nwell").spice("ring_nwell") == ".subckt ring_nwell VDD\n.ends ring_nwell\n"


def test_primitives_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        CrossCoupledPair().finger_width = 3.0
