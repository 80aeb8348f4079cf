# ==============================================================================
# test_check_capacitance.py : own extraction's capacitance against Magic's
# ==============================================================================

import math

import pytest

from rakcell.checks import capacitance
from rakcell.checks.capacitance import CapacitanceError

FEMTO = 1e-15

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


# ------------------------------------------------------------------------------
# Verdict, a step either side of half
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("own, model, passed", [
    (1.0, 49.0, True),          # exactly half
    (1.0, 48.999, False),
    (49.0, 1.0, True),          # the same sum either way round
    (48.999, 1.0, False),
])
def test_verdict_at_half(own, model, passed):
    result, text = capacitance.verdict(own * FEMTO, model * FEMTO, 100.0 * FEMTO)
    assert result is passed
    assert "least 50%" in text


def test_verdict_without_magic_capacitance_fails():
    result, text = capacitance.verdict(1 * FEMTO, 1 * FEMTO, 0.0)
    assert result is False and "nothing to compare" in text


# ------------------------------------------------------------------------------
# Reading netlists
# ------------------------------------------------------------------------------

def test_capacitors_of_the_cell_only():
    total, spirals = capacitance.capacitors(OWN, "cell")
    assert total == pytest.approx(4.0 * FEMTO)
    assert spirals == [{"w": pytest.approx(12e-6), "s": pytest.approx(5e-6),
                        "d": pytest.approx(170e-6), "nr_r": 3}]


@pytest.mark.parametrize("text, cause", [
    (OWN.replace("C1 LB VSS 1f", "C1 LB VSS onef"), "not a SPICE number"),
    (OWN.replace("C1 LB VSS 1f", "C1 LB"), "cannot read capacitor"),
    (OWN.replace("nr_r=3", "nr_r3"), "cannot read 'nr_r3'"),
    (OWN.replace(".subckt cell", ".subckt cello"), "no subcircuit cell"),
])
def test_garbled_netlist_fails(text, cause):
    with pytest.raises(CapacitanceError, match=cause):
        capacitance.capacitors(text, "cell")


def test_spiral_without_turns_fails():
    with pytest.raises(CapacitanceError, match="nr_r"):
        capacitance.model_capacitance({"w": 12e-6, "s": 5e-6, "d": 170e-6})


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
# The command
# ------------------------------------------------------------------------------

def test_missing_extraction_fails(tmp_path, capsys):
    assert capacitance.main(["nocell"], tmp_path) == 2
    assert "capacitance: FAIL nocell: cannot read" in capsys.readouterr().out


def test_usage(capsys):
    assert capacitance.main([], "build") == 2
