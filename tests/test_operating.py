# ==============================================================================
# test_operating.py : core device finder and operating-point figures
# ==============================================================================

import os
import pathlib
import subprocess
import sys

import pytest

from rakcell import bench, operating, sizing
from rakcell.spiral_model import Spiral

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "op"


def names(pairs):
    return sorted(pair.device.name for pair in pairs)


# ------------------------------------------------------------------------------
# Finder
# ------------------------------------------------------------------------------

def test_direct_pairs_found():
    core = operating.find(operating.read(CASES / "direct.spice"))
    assert names(core.nmos) == ["xdut.xn1", "xdut.xn2", "xdut.xnd"]
    assert names(core.pmos) == ["xdut.xp1", "xdut.xp2"]
    assert core.tail == "xdut.tail"
    assert [device.name for device, _ in core.tails] == ["xdut.xt"]
    assert core.spiral.name == "xdut.xl"


def test_diode_and_stray_devices_not_counted():
    core = operating.find(operating.read(CASES / "direct.spice"))
    counted = names(core.nmos) + names(core.pmos)
    assert "xdut.xdiode" not in counted and "xdut.xstray" not in counted


def test_coupled_pairs_found_with_exchanged_channel():
    core = operating.find(operating.read(CASES / "coupled.spice"))
    assert names(core.nmos) == ["xdut.xn1", "xdut.xn2"]
    assert names(core.pmos) == ["xdut.xp1", "xdut.xp2"]
    gates = {pair.device.name: pair.gate for pair in core.pmos}
    assert gates == {"xdut.xp1": "xdut.gp", "xdut.xp2": "xdut.gn"}
    assert [(device.name, drain) for device, drain in core.tails] == [("xdut.xbias.xmt", "xdut.xbias.drain")]


def test_varactor_not_counted():
    core = operating.find(operating.read(CASES / "coupled.spice"))
    assert "xdut.xvar" not in names(core.nmos) + names(core.pmos)


def test_pieces_joined_by_parasitic_resistors():
    core = operating.find(operating.read(CASES / "pieces.spice"))
    assert names(core.nmos) == ["xdut.xn1a", "xdut.xn1b", "xdut.xn2a", "xdut.xn2b"]
    assert names(core.pmos) == ["xdut.xp1a", "xdut.xp1b", "xdut.xp2a", "xdut.xp2b"]
    assert core.tail == "xdut.tail"
    written = {pair.device.name: pair.end for pair in core.pmos}
    assert written == {"xdut.xp1a": "xdut.tail", "xdut.xp1b": "xdut.tail__1",
                       "xdut.xp2a": "xdut.tail__1", "xdut.xp2b": "xdut.tail"}


@pytest.mark.parametrize("case, words", [
    ("missing.spice", "no cross-coupled PMOS with its channel on outn"),
    ("garbled.spice", "cannot read"),
    ("absent.spice",  "No such file"),
])
def test_wrong_netlists_fail(case, words):
    with pytest.raises(operating.FinderError, match=words):
        operating.find(operating.read(CASES / case))


def test_netlist_without_the_top_fails():
    with pytest.raises(operating.FinderError, match="no subcircuit core"):
        operating.read(CASES / "direct.spice", top="core")


def test_port_the_bench_does_not_feed_fails(tmp_path):
    text = (CASES / "direct.spice").read_text().replace("VGATE\n", "VGATE EXTRA\n", 1)
    (tmp_path / "extra.spice").write_text(text)
    with pytest.raises(operating.FinderError, match="extra"):
        operating.read(tmp_path / "extra.spice")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_direct_sum():
    result = operating.combined([10e-3, 12e-3], [14e-3, 16e-3], [1.0, 1.0], 2e-3)
    assert result.gm_n == pytest.approx(11e-3) and result.gm_p == pytest.approx(15e-3)
    assert result.k == pytest.approx(1.0)
    assert result.alpha_g == pytest.approx(6.5)
    assert result.gm_ratio == pytest.approx(15 / 11) and result.device_ratio == pytest.approx(15 / 11)


def test_coupled_sum_weights_k_by_gm():
    result = operating.combined([10e-3, 12e-3], [14e-3, 16e-3], [0.8, 0.9], 2e-3)
    k = (0.8 * 14 + 0.9 * 16) / 30
    assert result.k == pytest.approx(k)
    assert result.alpha_g == pytest.approx((11e-3 + k * 15e-3) / 2 / 2e-3)
    assert result.gm_ratio == pytest.approx(k * 15 / 11)
    assert result.device_ratio == pytest.approx(15 / 11)


@pytest.mark.parametrize("gm_nmos, gm_pmos, ratios, g_tank", [
    ([], [1e-3], [1.0], 1e-3),
    ([1e-3], [1e-3], [1.0, 1.0], 1e-3),
    ([0.0], [1e-3], [1.0], 1e-3),
    ([1e-3], [1e-3], [float("nan")], 1e-3),
    ([1e-3], [1e-3], [1.0], 0.0),
])
def test_bad_sums_fail(gm_nmos, gm_pmos, ratios, g_tank):
    with pytest.raises(operating.FinderError):
        operating.combined(gm_nmos, gm_pmos, ratios, g_tank)


@pytest.mark.parametrize("voltages, saturation", [([0.90, 0.95], [0.10, 0.12]), ([0.95, 0.90], [0.12, 0.10])])
def test_headroom_takes_the_worst_in_either_order(voltages, saturation):
    assert operating.headroom(1.2, voltages, saturation) == pytest.approx(1.2 - 0.95 - 0.12)


def test_headroom_without_values_fails():
    with pytest.raises(operating.FinderError):
        operating.headroom(1.2, [], [0.1])


def test_resonance_needs_exactly_one_crossing():
    assert operating.resonance([1.0, 2.0, 3.0], [-2.0, -1.0, 1.0]) == pytest.approx(2.5)
    with pytest.raises(operating.FinderError, match="0 resonances"):
        operating.resonance([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(operating.FinderError, match="2 resonances"):
        operating.resonance([1.0, 2.0, 3.0, 4.0, 5.0], [-1.0, 1.0, -1.0, 1.0, 2.0])


def test_value_outside_the_sweep_fails():
    with pytest.raises(operating.FinderError, match="outside"):
        operating.at([1e9, 2e9], [0.0, 1.0], 3e9)


def printed(core, values=None):
    """Echo lines of an op run with distinct values, VALUES overriding them."""
    lines = {"vdd": 1.2}
    for index in range(len(core.nmos)):
        lines[f"gm.n{index}"] = 10e-3 + index * 2e-3
    for index in range(len(core.pmos)):
        lines[f"gm.p{index}"] = 14e-3 + index * 2e-3
        lines[f"ids.p{index}"] = -1.2e-3
        lines[f"source.p{index}"] = 0.90 + index * 0.05
    for index in range(len(core.tails)):
        lines[f"vdsat.t{index}"] = 0.12
        lines[f"drain.t{index}"] = 0.97
    lines.update(values or {})
    return [f"{name} = {value}" for name, value in lines.items()]


def rows(ratios):
    """Two .ac rows straddling resonance at 2.5 GHz, each PMOS's ratio given at both."""
    return [[2.4e9, -1e-3, -5e-3, 2.2e-3] + [ratio for ratio, _ in ratios],
            [2.6e9, 1e-3, -3e-3, 1.8e-3] + [ratio for _, ratio in ratios]]


def test_evaluate_from_echoes_and_rows():
    core = operating.find(operating.read(CASES / "coupled.spice"))
    values = operating.evaluate(core, printed(core), rows([(0.7, 0.9), (0.8, 1.0)]))
    k = (0.8 * 14 + 0.9 * 16) / 30
    assert values["f0_ghz"] == pytest.approx(2.5)
    assert values["g_tank_ms"] == pytest.approx(2.0)
    assert values["g_net_ms"] == pytest.approx(-4.0)
    assert values["k"] == pytest.approx(k)
    assert values["alpha_g"] == pytest.approx((11e-3 + k * 15e-3) / 2 / 2e-3)
    assert values["tail_ma"] == pytest.approx(2.4)
    assert values["headroom_v"] == pytest.approx(1.2 - 0.95 - 0.12)
    assert values["tail_margin_v"] == pytest.approx(1.2 - 0.97 - 0.12)
    assert values["switch_drop_v"] == pytest.approx(0.97 - 0.95)


def test_two_tail_devices_found():
    core = operating.find(operating.read(CASES / "two_tails.spice"))
    assert [(device.name, drain) for device, drain in core.tails] == [("xdut.xbias.xmt1", "xdut.xbias.drain1"),
                                                                      ("xdut.xbias.xmt2", "xdut.xbias.drain2")]


@pytest.mark.parametrize("first, second", [((0.97, 0.12), (0.95, 0.16)), ((0.95, 0.16), (0.97, 0.12))])
def test_least_tail_margin_over_two_tail_devices_in_both_orders(first, second):
    # margins 1.2 - 0.97 - 0.12 = 0.11 V and 1.2 - 0.95 - 0.16 = 0.09 V
    core = operating.find(operating.read(CASES / "two_tails.spice"))
    change = {"drain.t0": first[0], "vdsat.t0": first[1], "drain.t1": second[0], "vdsat.t1": second[1]}
    values = operating.evaluate(core, printed(core, change), rows([(0.8, 0.8), (0.9, 0.9)]))
    assert values["tail_margin_v"] == pytest.approx(0.09)


@pytest.mark.parametrize("drains, sources", [
    ((0.97, 0.99), (0.90, 0.95)),
    ((0.99, 0.97), (0.90, 0.95)),
    ((0.97, 0.99), (0.95, 0.90)),
    ((0.99, 0.97), (0.95, 0.90)),
])
def test_switch_drop_from_the_highest_drain_and_tail_node_in_every_order(drains, sources):
    core = operating.find(operating.read(CASES / "two_tails.spice"))
    change = {"drain.t0": drains[0], "drain.t1": drains[1], "source.p0": sources[0], "source.p1": sources[1]}
    values = operating.evaluate(core, printed(core, change), rows([(0.8, 0.8), (0.9, 0.9)]))
    assert values["switch_drop_v"] == pytest.approx(0.99 - 0.95)
    assert values["headroom_v"] == pytest.approx(1.2 - 0.95 - 0.12)


@pytest.mark.parametrize("column", [1, 2, 3, 4])
def test_evaluate_with_a_value_that_is_not_finite_fails(column):
    core = operating.find(operating.read(CASES / "coupled.spice"))
    table = rows([(0.8, 0.8), (0.9, 0.9)])
    table[0][column] = float("nan")
    with pytest.raises(operating.FinderError, match="not finite"):
        operating.evaluate(core, printed(core), table)


@pytest.mark.parametrize("change", [{"gm.n1": "nan"}, {"vdsat.t0": "x"}])
def test_evaluate_with_a_bad_echo_fails(change):
    core = operating.find(operating.read(CASES / "coupled.spice"))
    with pytest.raises(operating.FinderError):
        operating.evaluate(core, printed(core, change), rows([(0.8, 0.8), (0.9, 0.9)]))


def test_evaluate_with_a_missing_echo_fails():
    core = operating.find(operating.read(CASES / "coupled.spice"))
    with pytest.raises(operating.FinderError, match="gm.p1"):
        operating.evaluate(core, [line for line in printed(core) if not line.startswith("gm.p1")],
                           rows([(0.8, 0.8), (0.9, 0.9)]))


def test_evaluate_with_a_short_row_fails():
    core = operating.find(operating.read(CASES / "coupled.spice"))
    table = rows([(0.8, 0.8), (0.9, 0.9)])
    table[1] = table[1][:-1]
    with pytest.raises(operating.FinderError, match="columns"):
        operating.evaluate(core, printed(core), table)


# ------------------------------------------------------------------------------
# Simulation at tt on the schematic
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op_tt")
    cells, header = operating.schematic(folder, "tt")
    return operating.measure(cells, header, folder)


def test_alpha_against_the_core_admittance(tt_run, tmp_path):
    """(gm_n + k gm_p)/2 against the core's own Re(Y) at f0, a second simulation."""
    _, values = tt_run
    deck = sizing.study_deck(sizing.read_design(), "tt", "coupled", frequency=values["f0_ghz"] * 1e9)
    core = bench.figures(bench.run_deck(deck, tmp_path), ["ac.g_core"], "core study")
    active = values["alpha_g"] * values["g_tank_ms"] * 1e-3
    assert -core["ac.g_core"] == pytest.approx(active, rel=0.15)


def test_headroom_and_tail_margin_against_the_core_study(tt_run, tmp_path):
    """The op bench's headroom against the core study's, a second simulation at tt.

    The study's tail feeds the pair with no EN switch, so its headroom is the
    op bench's headroom_v, and the tail's own margin lies under it by the
    switch's drop, 12 mV at tt on the schematic.
    """
    _, values = tt_run
    lines = bench.run_deck(sizing.study_deck(sizing.read_design(), "tt", "coupled"), tmp_path)
    study, _ = sizing.simulated(lines, "tt", "coupled")
    assert values["headroom_v"] == pytest.approx(study.headroom, abs=0.005)
    assert 0.0 < study.headroom - values["tail_margin_v"] <= 0.03
    assert values["tail_margin_v"] + values["switch_drop_v"] == pytest.approx(values["headroom_v"], abs=1e-9)


def test_predicted_coupling_ratio(tt_run):
    _, values = tt_run
    predicted = sizing.predict(sizing.read_design(), "tt")
    assert values["k"] == pytest.approx(predicted.k, rel=0.05)


def test_spiral_conductance_against_the_model(tt_run):
    """The bench's g_tank by .ac against the spiral model's own formula."""
    core, values = tt_run
    parameters = dict(word.split("=") for word in core.spiral.parameters)
    spiral = Spiral(turns=int(parameters["nr_r"]), width=float(parameters["w"].rstrip("u")),
                    spacing=float(parameters["s"].rstrip("u")), inner_diameter=float(parameters["d"].rstrip("u")))
    setting = bench.CORNERS["tt"]
    model = spiral.tank_conductance(values["f0_ghz"] * 1e9, setting["rsh_tm2"], setting["temp"])
    assert values["g_tank_ms"] * 1e-3 == pytest.approx(model, rel=0.02)


def test_tail_current_near_the_mirror_ratio(tt_run):
    _, values = tt_run
    assert values["tail_ma"] == pytest.approx(2.4, rel=0.05)


def test_bench_that_cannot_run_prints_no_figure(tmp_path):
    cells, header = operating.schematic(tmp_path, "tt")
    header.write_text(header.read_text().replace("cornerMOSlv.lib", "nokit.lib"))
    env = dict(os.environ, SIGNOFF_NETLIST=str(cells), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "op.py")], env=env, capture_output=True,
                         text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_bench_on_a_garbled_netlist_prints_no_figure(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "garbled.spice"), SIGNOFF_HEADER=str(tmp_path / "h"),
               SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "op.py")], env=env, capture_output=True,
                         text=True)
    assert run.returncode != 0 and "=" not in run.stdout


# ------------------------------------------------------------------------------
# The nmos_quartered patch at slow against the sizing's prediction
# ------------------------------------------------------------------------------

def test_quartered_nmos_against_the_prediction(tmp_path):
    """The fault's figures at slow within 25% of the sizing's.

    The prediction puts the PMOS pair out of saturation, where the tables
    hold no point, so it is looser here than at the design point.
    """
    import shutil
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "nmos_quartered.patch")], cwd=tmp_path,
                   check=True, capture_output=True)

    netlist, header = operating.schematic(tmp_path / "run", "slow", tmp_path)
    _, values = operating.measure(netlist, header, tmp_path / "run")

    core = sizing.read_design(tmp_path / "designs" / "vco.toml")
    assert core.nmos_width == pytest.approx(sizing.read_design().nmos_width / 4)
    predicted = sizing.predict(core, "slow", frequency=values["f0_ghz"] * 1e9)
    assert values["alpha_g"] == pytest.approx(predicted.alpha, rel=0.25)
    assert values["gm_ratio"] == pytest.approx(predicted.ratio, rel=0.25)
    assert values["device_ratio"] == pytest.approx(predicted.device_ratio, rel=0.25)
