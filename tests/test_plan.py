# ==============================================================================
# test_plan.py : the frequency plan, its constraints and a second simulation
# ==============================================================================

import dataclasses
import math
import pathlib
import sys
import tomllib

import pytest

from rakcell import bench, cells, plan, sizing, tune
from rakcell.plan import Design, Margin, PlanError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tune_curves                                  # noqa: E402

VTUNES = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)


@pytest.fixture(scope="module")
def spiral():
    return sizing.spiral_of()


@pytest.fixture(scope="module")
def committed():
    return plan.read_inputs()


def _corner(fixed_scale=1.0, core=330e-15, varactor=(190, 185, 175, 130, 75, 57, 56), bank=(26, 100, 176, 250),
            tuning=None, swing=1.0):
    """A corner whose varactor at the tuning swing is TUNING, or the slow-swing curve where none is given."""
    return plan.Corner(plan.mim(20.0) * fixed_scale, core, tuple(v * 1e-15 for v in varactor),
                       {code: c * 1e-15 for code, c in zip(plan.CODES, bank)},
                       tuple(v * 1e-15 for v in (tuning or varactor)), swing)


def _inputs(**corners):
    table = {name: corners.get(name, _corner()) for name in plan.CORNERS}
    return plan.Inputs(VTUNES, 20.0, table, {"varactor_fingers": 24, "varactor_coupling_side": 26.0,
                                             "bank_unit_side": 10.5, "bank_switch_fingers": 10})


# ------------------------------------------------------------------------------
# Leads, against the second review's hand case
# ------------------------------------------------------------------------------

def test_lead_loop_by_hand():
    # S3: 100 um leads, 10 um wide, 3 um thick, 50 um apart: Grover's bar gives
    # 65.2 pH, the filaments' mutual 16.5 pH, the loop 2 (65.2 - 16.5) = 97.4 pH
    assert plan.bar_inductance(100, 10, 3) == pytest.approx(65.2e-12, rel=0.005)
    assert plan.mutual_inductance(100, 50) == pytest.approx(16.5e-12, rel=0.005)
    assert plan.lead_loop(100, 10, 3, 50) == pytest.approx(97.4e-12, rel=0.005)


def test_vco_leads_by_hand():
    # 30 um leads of 12 um by 3 um, 17 um apart: bar 0.002 * 0.003 cm *
    # (ln(0.006/0.0015) + 0.5 + 0.2235 * 0.5) uH = 11.99 pH; mutual
    # 0.002 * 0.003 * (ln(1.765 + 2.029) - 1.149 + 0.567) uH = 4.50 pH; loop 14.97 pH
    assert plan.lead_loop(30, 12, 3, 17) == pytest.approx(14.97e-12, rel=0.005)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_shift_file_fails(tmp_path):
    with pytest.raises(PlanError, match="cannot read the shift file"):
        plan.read_inputs(tmp_path / "none.toml")


@pytest.mark.parametrize("change, cause", [
    (lambda s: s.replace("[corner.ss_cold]", "[corner.cold]"), "ss_cold"),
    (lambda s: s.replace('"11" =', '"12" ='), "11"),
    (lambda s: s.replace("varactor_ff = [", "varactor_ff = [1.0, ", 1), "varactor points"),
    (lambda s: s.replace("tuning_ff   = [", "tuning_ff   = [1.0, ", 1), "tuning points"),
    (lambda s: s.replace("tuning_ff   =", "tuning_pf   =", 1), "tuning_ff"),
    (lambda s: s.replace("tuning_v    =", "tuning_mv   =", 1), "tuning_v"),
    (lambda s: s.replace("tuning_v    =", "tuning_v    = \"x\" #", 1), "garbled"),
    (lambda s: s.replace("tuning_v    =", "tuning_v    = 0.0 #", 1), "tuning swing 0.0 V is not positive"),
    (lambda s: s.replace("tuning_v    =", "tuning_v    = -0.01 #", 1), "tuning swing -0.01 V is not positive"),
    (lambda s: s.replace("mim_ff      =", "mim_ff      = \"x\" #", 1), "garbled"),
    (lambda s: s.replace("[parts]", "[part]"), "parts"),
    (lambda s: s + "\n[[", "cannot read"),
])
def test_garbled_shift_file_fails(tmp_path, change, cause):
    path = tmp_path / "shifts.toml"
    text = plan.SHIFTS.read_text()
    assert change(text) != text
    path.write_text(change(text))
    with pytest.raises(PlanError, match=cause):
        plan.read_inputs(path)


def test_tuning_swing_just_above_zero_is_read(tmp_path):
    path = tmp_path / "shifts.toml"
    path.write_text(plan.SHIFTS.read_text().replace("tuning_v    =", "tuning_v    = 0.01 #", 1))
    assert plan.read_inputs(path).corners["tt"].swing == 0.01


def _corrections(tmp_path, extra_ff):
    """A correction file with EXTRA_FF at fast and none elsewhere."""
    path = tmp_path / "tune_shifts.toml"
    path.write_text("".join(f"[corner.{name}]\nextra_ff = {extra_ff if name == 'fast' else 0.0}\n\n"
                            for name in plan.CORNERS))
    return path


@pytest.mark.parametrize("extra_ff", [499.9, -499.9])
def test_extra_capacitance_just_inside_its_range(tmp_path, extra_ff):
    found = plan.read_corrections(_corrections(tmp_path, extra_ff))
    assert found["fast"] == pytest.approx(extra_ff * 1e-15)
    assert found["tt"] == 0.0


@pytest.mark.parametrize("extra_ff", [500.1, -500.1, 500.0, -500.0])
def test_extra_capacitance_at_or_past_its_range_fails(tmp_path, extra_ff):
    with pytest.raises(PlanError, match="fast extra capacitance .* is not inside the open range -500 to 500 fF"):
        plan.read_corrections(_corrections(tmp_path, extra_ff))


# ------------------------------------------------------------------------------
# Constraints, a step past each
# ------------------------------------------------------------------------------

def _fixed_for_edge(tank, corner, code, vtune, load, tolerance, frequency):
    """The fixed MIM that puts this edge exactly at FREQUENCY."""
    probe = Design(0.0, 1.0, 1.0)
    needed = tank.needed(corner, frequency, tolerance) - tank.capacitance(probe, corner, code, vtune, load)
    return needed / (tank.inputs.corners[corner].mim / plan.mim(tank.inputs.mim_side) / 2)


def _margin(found, name, corner):
    return next(m.value for m in found if m.name == name and m.corner == corner)


def test_band_bottom_closes_at_nominal_l_and_fails_at_l_minus_two_percent(spiral):
    tank = plan.Tank(_inputs(), spiral, 0.0)
    # fixed so that code 11 at fast sits at 2.44 GHz with the nominal L, a hair above
    fixed = _fixed_for_edge(tank, "fast", "11", 0, 0.0, 0.0, plan.BAND[0]) * 1.001
    design = Design(fixed, 1.0, 1.0)
    assert tank.frequency(design, "fast", "11", 0, 0.0, 0.0) < plan.BAND[0]
    assert _margin(plan.margins(tank, design), "band bottom", "fast") < 0


@pytest.mark.parametrize("step, sign", [(0.999, -1), (1.001, 1)])
def test_band_bottom_just_inside_and_just_past(spiral, step, sign):
    # fixed so that code 11 at fast sits at 2.44 GHz with L 2% low: a hair
    # more capacitance closes the edge, a hair less misses it
    tank = plan.Tank(_inputs(), spiral, 0.0)
    fixed = _fixed_for_edge(tank, "fast", "11", 0, 0.0, -plan.L_TOLERANCE, plan.BAND[0])
    margin = _margin(plan.margins(tank, Design(fixed * step, 1.0, 1.0)), "band bottom", "fast")
    assert math.copysign(1, margin) == sign
    assert abs(margin) < 1e-3


@pytest.mark.parametrize("step, sign", [(0.999, -1), (1.001, 1)])
def test_band_top_just_past(spiral, step, sign):
    tank = plan.Tank(_inputs(), spiral, 0.0)
    fixed = _fixed_for_edge(tank, "slow", "00", 6, plan.LOAD, plan.L_TOLERANCE, plan.BAND[1])
    margin = _margin(plan.margins(tank, Design(fixed * step, 1.0, 1.0)), "band top", "slow")
    assert math.copysign(1, margin) == -sign


def test_overlap_just_past(spiral):
    # overlap needs the varactor's swing to cover the bank's step between codes
    tank = plan.Tank(_inputs(), spiral, 0.0)
    design = Design(plan.mim(28.0), 1.0, 1.0)
    found = plan.margins(tank, design)
    assert _margin(found, "overlap 10/11", "tt") > 0
    starved = Design(plan.mim(28.0), 0.5, 1.0)
    assert _margin(plan.margins(tank, starved), "overlap 10/11", "tt") < 0


def test_msb_constraint_is_reported_not_binding(spiral):
    tank = plan.Tank(_inputs(), spiral, 0.0)
    found = plan.margins(tank, Design(plan.mim(28.0), 1.0, 1.0))
    assert found[-1].name == "no MSB"
    assert all(m.name != "no MSB" for m in plan.binding(found))


@pytest.mark.parametrize("fixed_scale, core_fast, lowers", [(1.0, 450e-15, True), (0.9, 330e-15, False)])
def test_fast_lowering_or_raising_the_frequency(spiral, fixed_scale, core_fast, lowers):
    # fast with more capacitance than tt lowers its frequency (U1), with less it
    # raises it; each edge is held at every corner whichever way fast moves
    inputs = _inputs(fast=_corner(fixed_scale=fixed_scale, core=core_fast))
    tank = plan.Tank(inputs, spiral, 0.0)
    fixed = plan.fixed_for(tank, 1.2, 1.2)
    assert fixed is not None
    design = Design(fixed, 1.2, 1.2)
    shift = tank.frequency(design, "fast", "11", 0, 0.0, 0.0) / tank.frequency(design, "tt", "11", 0, 0.0, 0.0)
    assert (shift < 1) is lowers
    found = plan.margins(tank, design)
    for name in ("band bottom", "band top"):
        assert min(m.value for m in found if m.name == name) >= -1e-9


def test_load_just_past_the_stated_maximum_fails_the_band_top(spiral):
    # S1: a design whose code 00 just reaches 2.59 GHz with 100 fF a side misses
    # it with 101 fF a side
    tank = plan.Tank(_inputs(), spiral, 0.0)
    fixed = _fixed_for_edge(tank, "slow", "00", 6, plan.LOAD, plan.L_TOLERANCE, plan.BAND[1]) * 0.9999
    design = Design(fixed, 1.0, 1.0)
    assert tank.frequency(design, "slow", "00", 6, plan.LOAD, plan.L_TOLERANCE) >= plan.BAND[1]
    assert tank.frequency(design, "slow", "00", 6, 1.01 * plan.LOAD, plan.L_TOLERANCE) < plan.BAND[1]


@pytest.mark.parametrize("values", [(0.02, 0.01), (0.01, 0.02)])
def test_least_margin_in_both_orders(values):
    found = [Margin("band top", "tt", "00", 0.0, values[0]), Margin("band top", "slow", "00", 0.0, values[1])]
    assert plan.least(found).value == 0.01


def _best_least(tank):
    """(least binding margin, varactor, bank) of the best design over every scale."""
    best = None
    for varactor in plan.SCALES:
        for bank in plan.SCALES:
            fixed = plan.fixed_for(tank, varactor, bank)
            if fixed is None:
                continue
            value = plan.least(plan.binding(plan.margins(tank, Design(fixed, varactor, bank)))).value
            if best is None or value > best[0]:
                best = (value, varactor, bank)
    return best


def test_margin_target_just_inside_and_just_past_the_best(spiral):
    # one part in a million of the edge frequency either side of the best
    # least margin any scale reaches
    tank = plan.Tank(_inputs(), spiral, 0.0)
    value, varactor, bank = _best_least(tank)
    design, found = plan.solve(tank, target=value - 1e-6)
    assert (design.varactor, design.bank) == (varactor, bank)
    assert plan.least(plan.binding(found)).value >= value - 1e-6
    with pytest.raises(PlanError, match=f"the best least margin is {100 * value:.2f}%"):
        plan.solve(tank, target=value + 1e-6)


def test_plan_that_cannot_close_fails(spiral):
    inputs = _inputs(slow=_corner(fixed_scale=1.5, core=900e-15))
    with pytest.raises(PlanError, match="does not close"):
        plan.solve(plan.Tank(inputs, spiral, 0.0))


# ------------------------------------------------------------------------------
# Tuning gain
# ------------------------------------------------------------------------------

class _Curves:
    """A tank whose frequencies are given per code, at tt, no load and nominal L only."""

    def __init__(self, steps):
        self.inputs = plan.Inputs(VTUNES, 20.0, {}, {})
        self.curves = {}
        for code, rises in steps.items():
            frequencies = [2.5e9]
            for rise in rises:
                frequencies.append(frequencies[-1] + rise)
            self.curves[code] = frequencies

    def frequency(self, design, corner, code, vtune_index, load, tolerance, tuning=False):
        assert (corner, load, tolerance, tuning) == ("tt", 0.0, 0.0, True)
        return self.curves[code][vtune_index]


@pytest.mark.parametrize("steep, gentle", [(("00", 1), ("11", 4)), (("11", 4), ("00", 1)),
                                           (("01", 0), ("01", 5)), (("01", 5), ("01", 0))])
@pytest.mark.parametrize("sense", [1, -1])
def test_tuning_gain_takes_the_steepest_step(steep, gentle, sense):
    # 80 MHz over a 0.2 V step is 400 MHz/V, 60 MHz is 300 MHz/V, the rest 10 MHz/V
    steps = {code: [2e6] * 6 for code in plan.CODES}
    steps[gentle[0]][gentle[1]] = 60e6
    steps[steep[0]][steep[1]] = sense * 80e6
    assert plan.tuning_gain(_Curves(steps), None) == pytest.approx(400e6)


def test_tuning_gain_divides_by_the_step():
    # VTUNE steps of 0.1 and 0.3 V: 50 MHz over 0.1 V (500 MHz/V) is steeper
    # than 90 MHz over 0.3 V (300 MHz/V)
    curves = _Curves({code: [2e6] * 6 for code in plan.CODES})
    curves.inputs = plan.Inputs((0.0, 0.1, 0.4, 0.6, 0.8, 1.0, 1.2), 20.0, {}, {})
    curves.curves["10"] = [2.5e9, 2.55e9, 2.64e9, 2.641e9, 2.642e9, 2.643e9, 2.644e9]
    assert plan.tuning_gain(curves, None) == pytest.approx(500e6)


# made-up varactor curves (fF): the steep one falls 57 fF from 0.6 to 0.8 V, the gentle one 35 fF
STEEP  = (195, 190, 178, 125, 68, 58, 57)
GENTLE = (176, 172, 163, 132, 97, 70, 66)


def _gain_alone(spiral, corner, curve, design):
    """Gain at CORNER of a tank whose varactor is CURVE at both swings."""
    inputs = _inputs(**{corner: _corner(varactor=curve, tuning=curve)})
    return plan.tuning_gain(plan.Tank(inputs, spiral, 0.0), design, corner)


@pytest.mark.parametrize("tt_curve, slow_curve", [(STEEP, GENTLE), (GENTLE, STEEP)])
def test_tuning_gain_takes_each_corners_own_swing(spiral, tt_curve, slow_curve):
    # tt and slow share the slow-swing curve and differ in their swings, 1.0 and
    # 0.9 V, and in the curves at them; each corner's gain follows its own
    inputs = _inputs(tt=_corner(tuning=tt_curve, swing=1.0), slow=_corner(tuning=slow_curve, swing=0.9))
    tank = plan.Tank(inputs, spiral, 0.0)
    design = Design(plan.mim(28.0), 1.0, 1.0)
    tt, slow = plan.tuning_gain(tank, design, "tt"), plan.tuning_gain(tank, design, "slow")
    assert tt == pytest.approx(_gain_alone(spiral, "tt", tt_curve, design), rel=1e-12)
    assert slow == pytest.approx(_gain_alone(spiral, "slow", slow_curve, design), rel=1e-12)
    assert (tt > 1.2 * slow) if tt_curve is STEEP else (slow > 1.2 * tt)


def test_tuning_gain_against_the_tuning_bench(committed, spiral, tmp_path, monkeypatch):
    # the plan's tank at tt with the leads and the measured corrections
    result = sizing.tank_plan()
    tank = plan.Tank(committed, spiral, result.leads, correction=plan.read_corrections())
    volts = committed.vtunes
    slopes = {}
    for code in plan.CODES:
        f = [tank.frequency(result.design, "tt", code, k, 0.0, 0.0, tuning=True) for k in range(len(volts))]
        for k in range(len(volts) - 1):
            slopes[code, k] = (f[k + 1] - f[k]) / (volts[k + 1] - volts[k])
    (code, k), slope = max(slopes.items(), key=lambda item: abs(item[1]))
    assert abs(slope) == pytest.approx(result.gain, rel=1e-9)

    # the datasheet form of the tuning bench at that code and step, no load
    monkeypatch.setattr(tune_curves, "VTUNES", (volts[k], volts[k + 1]))
    bench.run_deck(tune_curves.deck("tt", "0", code), tmp_path)
    runs = sorted((tune.read_run(path) for path in tmp_path.glob("tune_*.txt")), key=lambda run: run.vtune)
    assert [(run.load, run.code, run.vtune) for run in runs] == [("0", code, volts[k]), ("0", code, volts[k + 1])]
    measured = (runs[1].frequency - runs[0].frequency) / (runs[1].vtune - runs[0].vtune)
    print(f"code {code}, VTUNE {volts[k]:g} to {volts[k + 1]:g} V: plan {slope / 1e6:.1f} MHz/V, "
          f"bench {measured / 1e6:.1f} MHz/V ({runs[0].frequency / 1e9:.4f} to {runs[1].frequency / 1e9:.4f} GHz)")

    # 25% catches a factor of 2 either way
    assert slope == pytest.approx(measured, rel=0.25)


# ------------------------------------------------------------------------------
# Gate resistor, S5
# ------------------------------------------------------------------------------

def test_sideband_by_hand():
    # S5: 10 kohm at 300 K gives 12.9 nV/rtHz; both gates at 300 MHz/V act as
    # 9.1 nV/rtHz on VTUNE, -114.3 dBc/Hz at 1 MHz, with the pole far above
    assert plan.sideband(10e3, 300e6, 1e-18, temperature=300.0) == pytest.approx(-114.3, abs=0.1)


@pytest.mark.parametrize("g_tank, chosen", [(2e-3, 5e3), (1.2e-3, 10e3)])
def test_gate_resistor_within_loading(g_tank, chosen):
    # loading k^2/(2R) at k = 0.8: 2 kohm gives 160 uS, 5 kohm 64 uS and
    # 10 kohm 32 uS, against 5% of 2 mS (100 uS) and of 1.2 mS (60 uS)
    resistor, _, load = plan.gate_resistor(450e6, 1.5e-12, 0.8, g_tank)
    assert load <= plan.LOADING * g_tank
    assert resistor == chosen


def test_gate_resistor_with_no_room_fails():
    with pytest.raises(PlanError, match="loads the tank"):
        plan.gate_resistor(450e6, 1.5e-12, 0.8, 1e-6)


# ------------------------------------------------------------------------------
# Part sizes
# ------------------------------------------------------------------------------

def test_largest_mim_by_hand():
    # 75 um square: 5625 um2 * 1.5 fF + 300 um * 0.04 fF = 8449.5 fF
    assert plan.mim(75.0) == pytest.approx(8449.5e-15, rel=1e-9)


def test_mim_side_at_the_largest_and_just_past():
    assert plan.mim_side(plan.mim(plan.MIM_SIDE_MAX)) == 75.0
    assert plan.mim_side(plan.mim(74.99)) == 74.99
    with pytest.raises(PlanError, match="over the largest, 75 um square"):
        plan.mim_side(plan.mim(75.01))


# ------------------------------------------------------------------------------
# The committed plan
# ------------------------------------------------------------------------------

def test_committed_design_holds_the_plan(committed):
    result = sizing.tank_plan()
    assert plan.least(plan.binding(result.margins)).value >= plan.MARGIN_TARGET * 0.9
    assert result.design.varactor == pytest.approx(1.0, abs=0.05)
    assert result.design.bank == pytest.approx(1.0, abs=0.05)
    data = tomllib.loads(sizing.DESIGN.read_text())
    assert data["tank"]["fixed_mim_side"] == plan.mim_side(result.design.fixed)
    assert data["tank"]["gate_resistor_ohm"] == result.resistor


def test_resonance_reader():
    rows = [(2.0e9, 1, 5.0), (2.1e9, 1, 1.0), (2.2e9, 1, -3.0), (2.3e9, 1, -6.0)]
    assert plan.resonance(rows) == pytest.approx(2.125e9)
    with pytest.raises(PlanError, match="0 times"):
        plan.resonance(rows[:2])


@pytest.mark.parametrize("vtune_index", [0, 6])
def test_sub_band_edges_against_ac_resonance(committed, spiral, tmp_path, vtune_index):
    # code 01 at VTUNE 0 and 1.2 V, where the varactor's C-V is flat so its
    # large-signal figure equals the small-signal one; tt, no load, no leads.
    # 0.8% holds a factor of 2 in the core, varactor, bank or fixed MIM
    core = sizing.read_design()
    side = tomllib.loads(sizing.DESIGN.read_text())["tank"]["fixed_mim_side"]
    drawn = cells.load("spiral_vco")
    netlists = []
    for name in ("varactor", "bank"):
        path = tmp_path / f"{name}.spice"
        path.write_text(cells.load(name).spice(name))
        netlists.append(path)
    fields = dict(sizing.study_fields(core, "tt", "coupled"), SPIRAL_W=drawn.width, SPIRAL_S=drawn.spacing,
                  SPIRAL_D=drawn.inner_diameter, SPIRAL_N=drawn.turns, FIXED=side,
                  VTUNE=VTUNES[vtune_index], VBIAS=sizing.VARACTOR_BIAS, B0=1.2, B1=0)
    deck = bench.filled(plan.TANK_DECK, "tt", fields, [plan.ROOT / "models" / "inductor.lib"] + netlists)
    rows = bench.table(bench.run_deck(deck, tmp_path / "run", "tank_z.txt"), 3)
    measured = plan.resonance(rows)

    tank = plan.Tank(committed, spiral, 0.0)
    predicted = tank.frequency(Design(plan.mim(side), 1.0, 1.0), "tt", "01", vtune_index, 0.0, 0.0)
    print(f"predicted {predicted / 1e9:.4f} GHz, .ac {measured / 1e9:.4f} GHz")
    assert predicted == pytest.approx(measured, rel=0.008)
