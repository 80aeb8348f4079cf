# ==============================================================================
# test_blocks.py : the VCO and bias schematics and the tuning deck's sources
# ==============================================================================

import pathlib
import re
import tomllib

import pytest

from rakcell import cells, plan, sizing
from rakcell.blocks import bias, vco

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def text():
    return cells.load("vco").spice("vco")


def test_vco_ports_are_the_plan_and_the_bias_stand_ins(text):
    assert text.splitlines()[0] == (".subckt vco VDD VSS EN VTUNE B0 B1 OUTP OUTN IREF VBIAS VGATE")
    assert [name for name, _, _ in cells.load("vco").ports][:8] == ["VDD", "VSS", "EN", "VTUNE", "B0", "B1",
                                                                    "OUTP", "OUTN"]


def test_vco_sizes_follow_the_design(text):
    core = sizing.read_design()
    tank = tomllib.loads(sizing.DESIGN.read_text())["tank"]
    assert f"XN1   OUTP OUTN VSS VSS sg13_lv_nmos w={core.nmos_width:g}u l=0.13u ng={core.nmos_fingers}" in text
    assert f"XP1   OUTP GP TAIL TAIL sg13_lv_pmos w={core.pmos_width:g}u l=0.13u ng={core.pmos_fingers}" in text
    assert f"XFP   OUTP VSS cap_cmim w={tank['fixed_mim_side']:g}u" in text
    assert "XL    OUTP OUTN VSS inductor w=12u s=5u d=170u nr_r=3" in text
    assert "XBIAS VDD VSS EN IREF TAIL RELEASE bias" in text


def test_varactor_gates_held_at_vbias_until_release(text):
    # PMOS from each varactor gate to VBIAS, gate on RELEASE, body on VDD
    assert "XVAR  OUTP OUTN VTUNE VBIAS VSS VARP VARN varactor" in text
    assert "XHP   VARP RELEASE VBIAS VDD sg13_lv_pmos w=4u l=0.13u ng=2" in text
    assert "XHN   VARN RELEASE VBIAS VDD sg13_lv_pmos w=4u l=0.13u ng=2" in text


def test_release_follows_enb_through_its_delay():
    # ENB through the rppd onto the MIM, then one inverter drives RELEASE
    text = cells.load("bias").spice("bias")
    assert text.startswith(".subckt bias VDD VSS EN IREF TAIL RELEASE\n")
    assert "XRH   ENB HOLD VSS rppd w=0.5u l=30u b=3\n" in text
    assert "XCH   HOLD VSS cap_cmim w=12u l=12u\n" in text
    assert "XRLP  RELEASE HOLD VDD VDD sg13_lv_pmos" in text
    assert "XRLN  RELEASE HOLD VSS VSS sg13_lv_nmos" in text


def test_pmos_gates_are_coupled_across(text):
    # each PMOS gate couples to the opposite output
    assert "XP1   OUTP GP" in text and "XCP   GP OUTN cap_cmim" in text
    assert "XP2   OUTN GN" in text and "XCN   GN OUTP cap_cmim" in text


def test_no_multiplier_on_own_instances(text):
    for line in text.splitlines() + cells.load("bias").spice("bias").splitlines():
        assert not re.search(r"\sm\s*=", line), line


def test_bias_mirror_ratio_and_switch():
    core = sizing.read_design()
    text = cells.load("bias").spice("bias")
    assert f"XMT   DRAIN IREF VDD VDD sg13_lv_pmos w={core.tail_width:g}u l={core.tail_length:g}u" in text
    assert "XMREF IREF IREF VDD VDD sg13_lv_pmos w=80u l=0.5u ng=8" in text
    assert "XSW   TAIL ENB DRAIN VDD sg13_lv_pmos" in text
    assert cells.load("bias").reference_current == pytest.approx(2.4e-3 * 8 / core.tail_fingers)


def test_tune_deck_feeds_the_design_values():
    deck = (ROOT / "benches" / "tune.sp").read_text()
    core = sizing.read_design()
    tank = tomllib.loads(sizing.DESIGN.read_text())["tank"]
    assert f"VBIAS vbias 0 dc {tank['varactor_bias_v']:g}\n" in deck
    assert f"VGATE vgate 0 dc {core.gate_bias:g}\n" in deck
    assert f"IREF  iref  0 dc {core.reference_current * 1e6:g}u\n" in deck


def test_design_without_tank_fails(tmp_path):
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "vco.toml").write_text(sizing.DESIGN.read_text().split("[tank]")[0])
    with pytest.raises(sizing.SizingError, match="tank"):
        vco.load(tmp_path)


# ------------------------------------------------------------------------------
# Measured corrections
# ------------------------------------------------------------------------------

def test_corrections_read():
    found = plan.read_corrections()
    assert set(found) == set(plan.CORNERS)


@pytest.mark.parametrize("change, cause", [
    (lambda s: s.replace("[corner.fast]", "[corner.quick]"), "fast"),
    (lambda s: s.replace("extra_ff         =", "extra_pf         =", 1), "extra_ff"),
    (lambda s: s.replace("extra_ff         = ", "extra_ff         = 900 #", 1), "not inside"),
    (lambda s: s + "\n[[", "cannot read"),
])
def test_garbled_corrections_fail(tmp_path, change, cause):
    path = tmp_path / "tune_shifts.toml"
    path.write_text(change(plan.CORRECTIONS.read_text()))
    with pytest.raises(plan.PlanError, match=cause):
        plan.read_corrections(path)


def test_missing_corrections_fail(tmp_path):
    with pytest.raises(plan.PlanError, match="cannot read"):
        plan.read_corrections(tmp_path / "none.toml")


@pytest.mark.parametrize("extra", [0.0, 100e-15])
def test_extra_capacitance_lowers_frequency(extra):
    inputs = plan.read_inputs()
    tank = plan.Tank(inputs, sizing.spiral_of(), 0.0, correction={c: extra for c in plan.CORNERS})
    plain = plan.Tank(inputs, sizing.spiral_of(), 0.0)
    design = plan.Design(1e-12, 1.0, 1.0)
    added = tank.capacitance(design, "tt", "01", 0, 0.0) - plain.capacitance(design, "tt", "01", 0, 0.0)
    assert added == pytest.approx(extra, abs=1e-21)
