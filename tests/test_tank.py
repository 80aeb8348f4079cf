# ==============================================================================
# test_tank.py : tank-part figures, their readers and hand values
# ==============================================================================

import math
import pathlib
import sys

import pytest

from rakcell import bench, cells, tank
from rakcell.bench import SimulationError
from rakcell.tank import TankError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tank_parts                                  # noqa: E402

FEMTO = 1e-15

# ------------------------------------------------------------------------------
# Hand values, SG13G2 Process Specification
# ------------------------------------------------------------------------------

MIM_AREA      = 1.5e-15     # F/um2, CMIMA, section 2.12
MIM_PERIMETER = 0.04e-15    # F/um, CMIMP, section 2.12
RPPD_SHEET    = 260.0       # ohm/sq, RSRPPD target
OXIDE         = 2.65e-9     # m, TGOXPW, section 2.16
EPS_OXIDE     = 3.9 * 8.854e-12


def _netlist(tmp_path, name):
    """The cell's schematic view written from its design file."""
    path = tmp_path / f"{name}.spice"
    path.write_text(cells.load(name).spice(name))
    return path


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_ac_points_read_and_complete():
    lines = ["cv.ac 0.45 0 1e-13 1e-5", "noise", "cv.ac 0.45 1.2 5e-14 2e-5"]
    points = tank.ac_points(lines, (0.45,), (0.0, 1.2), "log")
    assert points[(0.45, 1.2)] == (5e-14, 2e-5)


@pytest.mark.parametrize("lines, cause", [
    (["cv.ac 0.45 0 1e-13 1e-5"], "no result"),
    (["cv.ac 0.45 0 1e-13 1e-5", "cv.ac 0.45 1.2 x 2e-5"], "unparsed"),
    (["cv.ac 0.45 0 1e-13", "cv.ac 0.45 1.2 5e-14 2e-5"], "unparsed"),
    (["cv.ac 0.45 0 1e-13 1e-5", "cv.ac 0.45 0 1e-13 1e-5", "cv.ac 0.45 1.2 5e-14 2e-5"], "twice"),
])
def test_ac_points_garbled_fail(lines, cause):
    with pytest.raises(TankError, match=cause):
        tank.ac_points(lines, (0.45,), (0.0, 1.2), "log")


def test_figures_missing_or_bad_fail():
    assert bench.figures(["a.b = 1.5", "c = 2"], ["a.b"]) == {"a.b": 1.5}
    with pytest.raises(SimulationError, match="no a.b"):
        bench.figures(["c = 2"], ["a.b"])
    with pytest.raises(SimulationError, match="not a number"):
        bench.figures(["a.b = one"], ["a.b"])
    with pytest.raises(SimulationError, match="not finite"):
        bench.figures(["a.b = nan"], ["a.b"])
    with pytest.raises(SimulationError, match="twice"):
        bench.figures(["a.b = 1", "a.b = 2"], ["a.b"])


def test_table_short_row_fails():
    with pytest.raises(SimulationError, match="columns"):
        bench.table(["1 2 3", "1 2"], 3)
    with pytest.raises(SimulationError, match="no rows"):
        bench.table([], 3)


# ------------------------------------------------------------------------------
# Fundamental and capacitance
# ------------------------------------------------------------------------------

def _sampled(function, periods, points=200):
    step = tank.PERIOD / points
    times = [k * step for k in range(periods * points + 1)]
    return times, [function(t) for t in times]


def test_fundamental_finds_amplitude_and_phase():
    omega = 2 * math.pi * tank.FREQUENCY
    times, values = _sampled(lambda t: 0.3 * math.sin(omega * t) + 0.7 * math.cos(omega * t) + 0.2, 10)
    sine, cosine = bench.fundamental(times, values, tank.FREQUENCY, 8)
    assert sine == pytest.approx(0.3, abs=1e-4) and cosine == pytest.approx(0.7, abs=1e-4)


def test_fundamental_needs_its_periods():
    times, values = _sampled(math.sin, 5)
    with pytest.raises(SimulationError, match="fewer than"):
        bench.fundamental(times, values, tank.FREQUENCY, 6)


def test_large_signal_capacitance_of_an_ideal_capacitor():
    # i = C dv/dt on each side; columns time, i(vp), i(vn) with ngspice's sign
    omega, c_side, amplitude = 2 * math.pi * tank.FREQUENCY, 200e-15, 0.3
    times, _ = _sampled(lambda t: 0, 30)
    rows = [[t, -c_side * amplitude * omega * math.cos(omega * t),
             c_side * amplitude * omega * math.cos(omega * t)] for t in times]
    assert tank.large_signal_capacitance(rows, amplitude, 25) == pytest.approx(c_side / 2, rel=1e-4)
    assert tank.window_capacitance(rows, amplitude, 2, 10) == pytest.approx(c_side / 2, rel=1e-4)


@pytest.mark.parametrize("curve, share", [
    ({0.0: 3.0, 0.6: 2.0, 1.2: 1.0}, 0.5),
    ({0.0: 4.0, 0.6: 2.0, 1.2: 1.0}, 1 / 3),
])
def test_upper_share(curve, share):
    assert tank.upper_share(curve) == pytest.approx(share)


def test_upper_share_of_a_rising_curve_fails():
    with pytest.raises(TankError, match="does not fall"):
        tank.upper_share({0.0: 1.0, 0.6: 2.0, 1.2: 3.0})


def test_on_resistance_forms():
    assert tank.on_resistance(0.05, 20.0, -1.0) == pytest.approx((20.0, 20.05))
    with pytest.raises(TankError, match="not on"):
        tank.on_resistance(0.0, 20.0, -1.0)
    with pytest.raises(TankError, match="not positive"):
        tank.on_resistance(0.05, -1.0, -1.0)


@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_plates_lowest_off_in_both_orders(first, second):
    rows = [[0.0, 0, 0, first, second, 0.01, 0.02, 0], [1.0, 0, 0, 0.5, 0.5, 0.01, -0.03, 0]]
    plates = tank.plates(rows, "10", 0.0)
    assert plates.lowest_off == pytest.approx(0.20)
    assert plates.on_peak == {1: pytest.approx(0.03)}


# ------------------------------------------------------------------------------
# Verdicts, a step past each limit
# ------------------------------------------------------------------------------

class _Report:
    def __init__(self, value, device="xdut.xs0", pair="v_gd"):
        self.worst_value, self.worst_device, self.worst_pair = value, device, pair


def _table(share=0.5, lowest=0.3, drift=1e-5, on_plate=0.01, stress=1.4):
    bank_row = {"plates": tank.Plates(lowest, {0: on_plate}, {0: on_plate}), "drift": drift}
    entry = {"share": {0.45: share, 0.6: 0.6}, "large_share": 0.6, "bank": {"01": bank_row},
             "stress": [("bank", "code 01", _Report(stress))]}
    return {"tt": entry, "slow": entry}


@pytest.mark.parametrize("change, index", [
    ({"share": 0.3333}, 0), ({"lowest": -0.001}, 1), ({"drift": 5.01e-4}, 2),
    ({"on_plate": 0.0501}, 3), ({"stress": 1.6501}, 4),
])
def test_each_verdict_just_past(change, index):
    assert all(met for _, met in tank_parts.verdicts(_table()))
    verdicts = tank_parts.verdicts(_table(**change))
    assert [met for _, met in verdicts] == [k != index for k in range(5)]


def test_worst_stress_named_in_both_orders():
    for values in ((1.2, 1.4), (1.4, 1.2)):
        table = _table(stress=1.0)
        table["slow"] = dict(table["slow"], stress=[("bank", "a", _Report(values[0], "xdut.one")),
                                                    ("bank", "b", _Report(values[1], "xdut.two"))])
        text = tank_parts.verdicts(table)[4][0]
        assert ("xdut.two" if values[1] > values[0] else "xdut.one") in text


# ------------------------------------------------------------------------------
# Tuning swing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tt, slow", [(1.0, 0.9), (0.9, 1.0)])
def test_tuning_runs_at_each_corners_own_swing(monkeypatch, tt, slow):
    monkeypatch.setattr(tank, "TUNING_SWINGS", dict(tank.TUNING_SWINGS, tt=tt, slow=slow))
    listed = dict(tank_parts.jobs(pathlib.Path("netlists")))
    for corner, swing in (("tt", tt), ("slow", slow)):
        for vtune in tank.VTUNES:
            assert listed[("varactor_tuning", corner, vtune)][3]["AMPLITUDE"] == swing / 2
            assert listed[("varactor_large", corner, vtune)][3]["AMPLITUDE"] == tank.SLOW_SWING / 2


def _entry(step, swing_step):
    """A corner of collect's table whose varactor falls by STEP, and SWING_STEP at the tuning swing, fF."""
    def curve(fall):
        return {vt: (100 - fall * vt) * FEMTO for vt in tank.VTUNES}
    return {"mim": 600 * FEMTO, "core": 330 * FEMTO, "large": curve(step), "tuning": curve(swing_step),
            "bank": {code: {"c": (30 + 80 * k) * FEMTO} for k, code in enumerate(tank.CODES)}}


def test_shift_file_carries_each_corners_tuning_curve(tmp_path):
    # written by tank_parts and read back by the plan, corner by corner
    from rakcell import plan
    table = {corner: _entry(40 + k, 20 + 2 * k) for k, corner in enumerate(tank.SWINGS)}
    path = tmp_path / "tank_shifts.toml"
    path.write_text(tank_parts.shifts(table, "test run"))
    inputs = plan.read_inputs(path)
    for corner, entry in table.items():
        read = inputs.corners[corner]
        assert read.swing == pytest.approx(tank.TUNING_SWINGS[corner])
        assert read.tuning == pytest.approx(tuple(entry["tuning"].values()), rel=1e-5)
        assert read.varactor == pytest.approx(tuple(entry["large"].values()), rel=1e-5)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_deck_field_missing_fails(tmp_path):
    with pytest.raises(TankError, match="@VBIAS@"):
        tank.deck("varactor_ac", "tt", _netlist(tmp_path, "varactor"), {"VCMS": "0.5", "VTUNES": "0"})


def test_deck_without_netlist_fails(tmp_path):
    with pytest.raises(TankError, match="does not exist"):
        tank.deck("varactor_ac", "tt", tmp_path / "none.spice", {})


def test_deck_of_unknown_corner_fails(tmp_path):
    with pytest.raises(SimulationError, match="unknown corner"):
        tank.deck("varactor_ac", "nocorner", _netlist(tmp_path, "varactor"),
                  {"VBIAS": 1.0, "VCMS": "0.5", "VTUNES": "0"})


# ------------------------------------------------------------------------------
# Hand values and second simulations, one point each
# ------------------------------------------------------------------------------

LONE_CONTROL = """\
.control
set num_threads=1
ac lin 1 2.5e9 2.5e9
let c = imag(-i(vg)) / (2 * pi * 2.5e9)
echo "lone.c = $&c"
.endc
.end
"""


def _lone(tmp_path, body):
    """Capacitance at node g of a small tt deck around BODY, F."""
    deck = "* lone device\n" + bench.corner_header("tt") + body + LONE_CONTROL
    return bench.figures(bench.run_deck(deck, tmp_path), ["lone.c"], "lone deck")["lone.c"]


def test_mim_capacitance_by_hand(tmp_path):
    # 10.5 by 10.5 um: 110.25 um2 * 1.5 fF/um2 + 42 um * 0.04 fF/um = 167.1 fF
    c = _lone(tmp_path, "VG g 0 dc 0.5 ac 1\nXC g 0 cap_cmim w=10.5u l=10.5u\n")
    hand = 110.25 * MIM_AREA + 42.0 * MIM_PERIMETER
    assert c == pytest.approx(hand, rel=0.03)


def test_varactor_inversion_capacitance_within_30_percent_below_cox(tmp_path):
    # inversion at VG 1.2 V with source and drain at 0 V; poly depletion and the
    # inversion layer's depth take 0 to 30% off Cox W L
    varactor = cells.load("varactor")
    width  = varactor.finger_width * varactor.fingers
    length = varactor.finger_length
    body = (f"VG g 0 dc 1.2 ac 1\n"
            f"XV 0 g 0 0 sg13_lv_nmos w={width}u l={length}u ng={varactor.fingers}\n")
    c = _lone(tmp_path, body)
    cox = EPS_OXIDE / OXIDE * width * length * 1e-12
    assert 0.7 * cox <= c <= 1.0 * cox


def test_varactor_large_signal_equals_small_signal_where_flat(tmp_path):
    # at VTUNE 1.2 V the C-V curve is flat, so the fundamental of the current
    # under the slow swing must give the small-signal C (a second simulation)
    netlist = _netlist(tmp_path, "varactor")
    small = tank.ac_points(bench.run_deck(tank.deck("varactor_ac", "tt", netlist, {
        "VBIAS": tank.VBIAS, "VCMS": "0.5", "VTUNES": "1.2"}), tmp_path / "ac"), (0.5,), (1.2,), "ac")
    stop = (tank.VARACTOR_SETTLE + tank.VARACTOR_PERIODS * tank.PERIOD) * 1e9
    settle = stop - (tank.VARACTOR_PERIODS + 0.5) * tank.PERIOD * 1e9
    rows = bench.table(bench.run_deck(tank.deck("varactor_tran", "tt", netlist, {
        "VBIAS": tank.VBIAS, "VCM": 0.5, "AMPLITUDE": tank.SLOW_SWING / 2, "VTUNE": 1.2,
        "STOP": f"{stop:.4f}n", "SETTLE": f"{settle:.4f}n"}), tmp_path / "tran", "current.txt"), 3)
    large = tank.large_signal_capacitance(rows, tank.SLOW_SWING / 2, tank.VARACTOR_PERIODS)
    assert large == pytest.approx(small[(0.5, 1.2)][0], rel=0.03)


def _bank_ac(tmp_path, corner, code):
    vdd = bench.CORNERS[corner]["vdd"]
    bit = 0 if code[1] == "1" else 1
    deck = tank.deck("bank_ac", corner, _netlist(tmp_path, "bank"), {
        "VCM": 0.5, "VDD": vdd, "B1": vdd if code[0] == "1" else 0, "B0": vdd if code[1] == "1" else 0,
        "PLATE": f"p{bit}", "SWITCH": f"xs{bit}"})
    names = ["bank.c_diff", "switch.gds", "plate.p_v", "supply.i", "plates.z_real", "plates.z_imag"]
    return bench.figures(bench.run_deck(deck, tmp_path / code), names, f"bank_ac {code}")


def test_bank_capacitance_by_hand(tmp_path):
    # code 11: three units a side in series across the outputs, C = 3 C_unit / 2,
    # with the switches' own capacitance a few percent above it
    bank = cells.load("bank")
    unit = (bank.unit_width * bank.unit_length * MIM_AREA
            + 2 * (bank.unit_width + bank.unit_length) * MIM_PERIMETER)
    figures = _bank_ac(tmp_path, "tt", "11")
    assert figures["bank.c_diff"] == pytest.approx(1.5 * unit, rel=0.05)


def test_on_switch_resistance_two_ways(tmp_path):
    # 1/gds at the operating point against the AC drive across the plates
    figures = _bank_ac(tmp_path, "slow", "01")
    r_op, r_ac = tank.on_resistance(figures["switch.gds"], figures["plates.z_real"], figures["plates.z_imag"])
    assert r_ac == pytest.approx(r_op, rel=0.01)
    assert 5.0 < r_op < 100.0


def test_off_plate_and_bias_current_by_hand(tmp_path):
    # off bit: plates at VDD / 2 from the divider; code 00 draws two dividers,
    # VDD / (2 R_top) each, R_top = 260 ohm/sq times its squares, contacts aside
    bank = cells.load("bank")
    figures = _bank_ac(tmp_path, "tt", "00")
    assert figures["plate.p_v"] == pytest.approx(1.2 / 2, rel=0.03)
    top = RPPD_SHEET * bank.divider_length / bank.divider_width
    assert -figures["supply.i"] == pytest.approx(2 * 1.2 / (2 * top), rel=0.15)


# ------------------------------------------------------------------------------
# Tuning swings against the tuning bench's datasheet table
# ------------------------------------------------------------------------------

def least_swings(text):
    """{corner: least swing} of the no-load rows of Table 8.1 in TEXT; a missing row fails."""
    found = {}
    for line in text.splitlines():
        cells_ = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells_) == 9 and cells_[1] == "none" and cells_[0] in tank.TUNING_SWINGS:
            found[cells_[0]] = float(cells_[7])
    missing = sorted(set(tank.TUNING_SWINGS) - set(found))
    if missing:
        raise ValueError(f"Table 8.1 has no no-load row for {', '.join(missing)}")
    return found


def test_tuning_swings_are_the_benchs_least_rounded_down():
    # each within 0.02 V under the least no-load swing that the tuning bench printed
    measured = least_swings((ROOT / "doc" / "vco_design.md").read_text())
    for corner, swing in tank.TUNING_SWINGS.items():
        assert measured[corner] - 0.02 <= swing <= measured[corner], (corner, swing, measured[corner])


def test_least_swings_without_a_corner_fails():
    text = "| tt | none | 2.6 to 2.7 | a | b | c | 100.0% | 1.006 | 2.409 |\n"
    with pytest.raises(ValueError, match="no no-load row for fast, slow, ss_cold"):
        least_swings(text)



def test_least_swings_garbled_fails():
    text = "| tt | none | 2.6 to 2.7 | a | b | c | 100.0% | 1.0x6 | 2.409 |\n"
    with pytest.raises(ValueError, match="could not convert"):
        least_swings(text)
