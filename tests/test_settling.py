# ==============================================================================
# test_settling.py : settling bench's fit, windows, deck and one run
# ==============================================================================
# The last test runs benches/tune.sp in its long form at tt on the schematic
# for 120 ns, about a quarter of a minute of one thread.

import dataclasses
import math
import pathlib
import shutil
import sys

import pytest

from rakcell import sizing, startup

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settling                                      # noqa: E402
from settling import Fit, SettlingError, time_constant   # noqa: E402

NANO      = 1e-9
WINDOW    = 5 * NANO
CENTRES   = [(12.5 + 5 * k) * NANO for k in range(60)]    # 10 to 310 ns
FREQUENCY = 2.5e9


# ------------------------------------------------------------------------------
# Synthetic window means
# ------------------------------------------------------------------------------

def _means(amplitude, tau, final=0.7):
    """Exact 5 ns window means of final + amplitude exp(-t/tau) at CENTRES."""
    means = []
    for centre in CENTRES:
        start = centre - WINDOW / 2
        share = tau / WINDOW * (math.exp(-start / tau) - math.exp(-(start + WINDOW) / tau))
        means.append(final + amplitude * share)
    return means


def _deviations(millivolts, final=0.7):
    """Window means whose deviations from the last are MILLIVOLTS, then the last."""
    return [final + value * 1e-3 for value in millivolts] + [final]


# ------------------------------------------------------------------------------
# Time-constant fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [6 * NANO, 12 * NANO, 40 * NANO])
@pytest.mark.parametrize("amplitude", [50e-3, -300e-3])
def test_exponential_recovered_within_two_percent(tau, amplitude):
    fit = time_constant(CENTRES, _means(amplitude, tau))
    assert fit.tau == pytest.approx(tau, rel=0.02)
    assert fit.count >= 3


@pytest.mark.parametrize("taus", [(6, 12), (12, 6)])
def test_two_time_constants_keep_their_order(taus):
    found = [time_constant(CENTRES, _means(50e-3, tau * NANO)).tau for tau in taus]
    for tau, fitted in zip(taus, found):
        assert fitted == pytest.approx(tau * NANO, rel=0.02)
    assert (found[0] < found[1]) == (taus[0] < taus[1])


@pytest.mark.parametrize("fast_sign", [1, -1])
def test_fast_move_of_other_sign_ahead_of_slow_one(fast_sign):
    """The fit takes the slow mode after the last change of sign."""
    fast = _means(fast_sign * 20e-3, 5 * NANO, 0.0)
    slow = _means(-fast_sign * 2e-3, 50 * NANO, 0.0)
    fit = time_constant(CENTRES, [0.7 + a + b for a, b in zip(fast, slow)])
    assert fit.tau == pytest.approx(50 * NANO, rel=0.05)


@pytest.mark.parametrize("rise", [[], [1.0], [0.5, 1.0]])
def test_fit_starts_at_the_largest_deviation(rise):
    # halving every window from the peak, after a rise of either length
    moves = rise + [3.0 * 0.5 ** k for k in range(6)]
    fit = time_constant(CENTRES[:len(moves) + 1], _deviations(moves))
    assert fit.tau == pytest.approx(WINDOW / math.log(2), rel=1e-9)
    assert fit.count == 4


def test_node_that_never_moves_has_no_tau():
    fit = time_constant(CENTRES, [0.3] * len(CENTRES))
    assert fit == Fit(None, 0.0, 0, CENTRES[0])


@pytest.mark.parametrize("third, fitted", [(0.201, True), (0.199, False)])
def test_floor_either_side(third, fitted):
    fit = time_constant(CENTRES[:5], _deviations([2.0, 0.8, third, 0.05]))
    assert (fit.tau is not None) == fitted
    if not fitted:
        assert fit.settled == CENTRES[2]


@pytest.mark.parametrize("third, fitted", [(0.31, True), (0.29, False)])
def test_share_of_the_largest_either_side(third, fitted):
    # 3% of 10 mV is 0.3 mV, over the 0.2 mV floor
    fit = time_constant(CENTRES[:5], _deviations([10.0, 2.0, third, 0.01]))
    assert (fit.tau is not None) == fitted


@pytest.mark.parametrize("count, fitted", [(3, True), (2, False)])
def test_least_windows_either_side(count, fitted):
    moves = [4.0, 1.5, 0.6][:count] + [0.0] * (5 - count)
    fit = time_constant(CENTRES[:6], _deviations(moves))
    assert (fit.tau is not None) == fitted
    assert fit.count == count


@pytest.mark.parametrize("largest, fitted", [(1.01, True), (0.99, False)])
def test_least_move_either_side(largest, fitted):
    # three windows over the floor and the share either way
    fit = time_constant(CENTRES[:6], _deviations([largest, 0.6, 0.35, 0.05, 0.0]))
    assert (fit.tau is not None) == fitted
    assert fit.count == 3
    if not fitted:
        assert fit.settled == CENTRES[3]
        assert fit.largest == pytest.approx(largest * 1e-3, rel=1e-6)


def test_rise_and_fall_under_a_millivolt_is_not_fitted():
    # the tail gate at slow after the fix, in 5 ns windows
    fit = time_constant(CENTRES[:17], _deviations([0.46, 0.59, 0.55, 0.44, 0.33, 0.24, 0.16, 0.11, 0.07, 0.05,
                                                   0.03, 0.02, 0.01, 0.01, 0.0, 0.0]))
    assert fit.tau is None
    assert settling._fit_cell(fit) == "settled by 40 (0.59)"


def test_late_move_of_two_windows_names_when_it_ended():
    fit = time_constant(CENTRES[:8], _deviations([0.0, 0.0, 0.0, 3.0, 1.0, 0.0, 0.0]))
    assert fit.tau is None
    assert fit.settled == CENTRES[5]


def test_deviation_that_grows_fails():
    with pytest.raises(SettlingError, match="grows"):
        time_constant(CENTRES[:5], _deviations([2.0, 1.0, 1.8, 1.9]))


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_sample_fails(bad):
    values = _means(5e-3, 10 * NANO)
    values[4] = bad
    with pytest.raises(SettlingError, match="not finite"):
        time_constant(CENTRES, values)


def test_fewer_windows_than_a_fit_needs_fails():
    with pytest.raises(SettlingError, match="under the 4"):
        time_constant(CENTRES[:3], [0.71, 0.705, 0.7])


def test_unequal_lengths_fail():
    with pytest.raises(SettlingError, match="against"):
        time_constant(CENTRES[:5], [0.7] * 4)


# ------------------------------------------------------------------------------
# Slowest node
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_slowest_of_two_in_either_order(order):
    taus = {"a": 5 * NANO, "b": 20 * NANO}
    assert settling.slowest({name: taus[name] for name in order}) == ("b", 20 * NANO)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_node_too_small_to_fit_takes_no_part(order):
    taus = {"a": None, "b": 1 * NANO}
    assert settling.slowest({name: taus[name] for name in order}) == ("b", 1 * NANO)


def test_no_fitted_node_gives_none():
    assert settling.slowest({"a": None, "b": None}) is None


def test_slowest_of_nothing_fails():
    with pytest.raises(SettlingError):
        settling.slowest({})


def _fit(tau):
    return Fit(tau * NANO, 5e-3, 6, None) if tau else Fit(None, 0.6e-3, 5, 42.5 * NANO)


@pytest.mark.parametrize("order", [0, 1])
def test_sentence_names_the_slowest_fitted_and_the_small_ones(order):
    fits = {("slow", "tail gate"): _fit(None), ("tt", "varactor gate p"): _fit(13.2),
            ("slow", "PMOS gate p"): _fit(9.9), ("ss_cold", "tail gate"): _fit(None)}
    keys = list(fits)[::-1] if order else list(fits)
    text = " ".join(settling.slowest_sentences("after", {key: fits[key] for key in keys}))
    assert "slowest fitted bias node after the fix is the varactor gate p at tt, fitted on 6 windows." in text
    assert "The tail gate at " in text and " moved too little to fit." in text
    assert {"slow", "ss_cold"} <= set(text.split("tail gate at ")[1].split(" moved")[0].split(" and "))


def test_sentence_with_no_fitted_node():
    text = settling.slowest_sentences("before", {("tt", "tail gate"): _fit(None)})
    assert text == ["At code 11 no bias node before the fix moved enough to fit."]


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def _columns(stop=60 * NANO, step=10e-12, ripple=0.05):
    """A 2.5 GHz run with 2f ripple on the supply and every node, periods not whole in a window."""
    frequency = FREQUENCY * 1.013
    times = [k * step for k in range(round(stop / step) + 1)]
    difference = [0.9 * math.sin(2 * math.pi * frequency * t) for t in times]
    ripple_of = [ripple * math.cos(4 * math.pi * frequency * t) for t in times]
    columns = {"outp": [0.6 + d / 2 for d in difference], "outn": [0.6 - d / 2 for d in difference],
               "vdd#branch": [-2.4e-3 * (1 + r) for r in ripple_of]}
    for index, name in enumerate(settling.NODES):
        columns[name] = [0.1 * index + r for r in ripple_of]
    return times, columns, frequency


def test_window_means_over_whole_periods_drop_the_ripple():
    times, columns, frequency = _columns()
    found = settling.window(times, columns, 20 * NANO, 30 * NANO)
    assert found.frequency == pytest.approx(frequency, rel=1e-4)
    assert found.amplitude == pytest.approx(0.9, rel=1e-3)
    assert found.supply == pytest.approx(2.4e-3, rel=1e-4)
    for index, name in enumerate(settling.NODES):
        assert found.nodes[name] == pytest.approx(0.1 * index, abs=2e-5)

    # the plain mean over the window keeps part of a ripple period
    first = times.index(min(times, key=lambda t: abs(t - 20 * NANO)))
    last = times.index(min(times, key=lambda t: abs(t - 30 * NANO)))
    plain = settling.span_mean(times, columns["tail gate"], times[first], times[last])
    assert abs(plain) > 1e-4


def test_windows_from_ten_ns_up_to_the_stop():
    times, columns, _ = _columns()
    found = settling.windows(times, columns, 60 * NANO)
    assert [(round(w.start / NANO), round(w.end / NANO)) for w in found] == [(10, 20), (20, 30), (30, 40),
                                                                           (40, 50), (50, 60)]


def test_fit_means_every_five_ns_drop_the_ripple():
    times, columns, _ = _columns()
    found = settling.fit_means(times, columns, 60 * NANO)
    assert [(round(m.start / NANO), round(m.end / NANO)) for m in found] == [(10 + 5 * k, 15 + 5 * k)
                                                                           for k in range(10)]
    for means in found:
        for index, name in enumerate(settling.NODES):
            assert means.nodes[name] == pytest.approx(0.1 * index, abs=5e-5)


def _oscillate(times, columns, periods, span):
    """Outputs of PERIODS whole periods over SPAN from 10 ns, flat at -1 V before."""
    frequency = periods / span
    start = 10 * NANO + 0.05 / frequency
    difference = [math.sin(2 * math.pi * frequency * (t - start)) if t >= start else -1.0 for t in times]
    columns["outp"] = [0.6 + d / 2 for d in difference]
    columns["outn"] = [0.6 - d / 2 for d in difference]


@pytest.mark.parametrize("periods, enough", [(8, True), (7, False)])
def test_least_periods_in_a_fit_window_either_side(periods, enough):
    times, columns, _ = _columns(stop=20 * NANO)
    _oscillate(times, columns, periods, 4.9 * NANO)
    if enough:
        settling.node_means(times, columns, 10 * NANO, 15 * NANO)
    else:
        with pytest.raises(SettlingError, match="7 whole periods, under the 8"):
            settling.node_means(times, columns, 10 * NANO, 15 * NANO)


def test_fit_window_past_the_run_fails():
    times, columns, _ = _columns(stop=57 * NANO)
    with pytest.raises(SettlingError, match="does not cover"):
        settling.node_means(times, columns, 55 * NANO, 60 * NANO)


def test_window_past_the_run_fails():
    times, columns, _ = _columns(stop=55 * NANO)
    with pytest.raises(SettlingError, match="does not cover"):
        settling.window(times, columns, 50 * NANO, 60 * NANO)


@pytest.mark.parametrize("periods, oscillating", [(10, True), (9, False)])
def test_least_crossings_in_a_window_either_side(periods, oscillating):
    # 11 rising crossings are the tuning bench's least; the window holds periods + 1
    times, columns, _ = _columns()
    _oscillate(times, columns, periods, 9.9 * NANO)
    if oscillating:
        settling.window(times, columns, 10 * NANO, 20 * NANO)
    else:
        with pytest.raises(SettlingError, match="rising crossings"):
            settling.window(times, columns, 10 * NANO, 20 * NANO)


def _lines(times, columns):
    names = list(settling.WAVES) + list(settling.NODES)
    return [" ".join(f"{value:.9e}" for value in [t] + [columns[name][k] for name in names])
            for k, t in enumerate(times)]


def test_written_table_reads_as_its_windows():
    times, columns, _ = _columns(stop=40 * NANO)
    found, means = settling.read(_lines(times, columns), 40 * NANO)
    assert len(found) == 3 and len(means) == 6
    assert found[0].supply == pytest.approx(2.4e-3, rel=1e-4)


@pytest.mark.parametrize("change", ["short", "nan", "word", "empty"])
def test_garbled_table_fails(change):
    times, columns, _ = _columns(stop=40 * NANO)
    lines = _lines(times, columns)
    if change == "short":
        lines[100] = " ".join(lines[100].split()[:-1])
    elif change == "nan":
        lines[100] = lines[100].replace(lines[100].split()[3], "nan")
    elif change == "word":
        lines[100] = lines[100].replace(lines[100].split()[3], "volts")
    else:
        lines = []
    with pytest.raises(SettlingError):
        settling.read(lines, 40 * NANO)


def test_run_shorter_than_its_stop_fails():
    times, columns, _ = _columns(stop=40 * NANO)
    with pytest.raises(SettlingError, match="does not cover"):
        settling.read(_lines(times, columns), 60 * NANO)


def test_missing_window_fails():
    times, columns, _ = _columns(stop=40 * NANO)
    found, _ = settling.read(_lines(times, columns), 40 * NANO)
    with pytest.raises(SettlingError, match="no window"):
        settling.pick(found, settling.CI_FORM)


@pytest.mark.parametrize("value, digits, text", [(-0.0004, 3, "0.000%"), (0.0004, 3, "0.000%"),
                                                 (-0.0006, 3, "-0.001%"), (0.012, 2, "+0.01%")])
def test_percent_signs(value, digits, text):
    assert settling._percent(value, digits) == text


# ------------------------------------------------------------------------------
# Long deck
# ------------------------------------------------------------------------------

def test_long_deck_runs_from_zero_and_writes_the_nodes():
    body = settling.long_body(settling.DECK.read_text(), "11", 0.0, "100f", 12e-6)
    assert body.count("tran 4p 310n 0 4p") == 1
    assert "write " not in body
    assert "IREF  iref  0 dc 1.2e-05" in body
    wrdata = [line for line in body.splitlines() if "wrdata" in line]
    assert len(wrdata) == 1
    for net in settling.NODES.values():
        assert f"v({net})" in wrdata[0]
    assert "foreach code 11" in body and "foreach load 100f" in body and "foreach vt 0\n" in body


@pytest.mark.parametrize("line", ["tran", "wrdata", "write", "IREF"])
@pytest.mark.parametrize("count", [0, 2])
def test_deck_line_not_there_once_fails(line, count):
    text = settling.DECK.read_text()
    pattern = {"tran": settling.TRAN, "wrdata": settling.WRDATA, "write": settling.WRITE,
               "IREF": settling.IREF}[line]
    match = pattern.search(text)
    text = text.replace(match.group(0), "" if count == 0 else match.group(0) + "\n" + match.group(0).strip() + "\n")
    with pytest.raises(SettlingError, match=f"{line} line {count} times"):
        settling.long_body(text, "11", 0.0, "100f", 96e-6)


def test_deck_includes_the_cells_of_the_tree(tmp_path):
    # a tree whose mirror has the one reference finger of the design before the fix
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "designs", tree / "designs")
    shutil.copytree(ROOT / "models", tree / "models")
    design = tree / "designs" / "vco.toml"
    design.write_text(design.read_text().replace("reference_fingers  = 8", "reference_fingers  = 1"))
    folder = tmp_path / "run"
    text = startup.deck("* body\n", "slow", folder, tree, "settling")
    for name in startup.CELLS:
        assert f".include {folder.resolve() / (name + '.spice')}" in text
    assert text.startswith("* settling at slow\n")
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".param vdd=1.14" in text
    assert f".include {(tree / 'models' / 'inductor.lib').resolve()}" in text
    assert "XMREF IREF IREF VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1" in (folder / "bias.spice").read_text()


# ------------------------------------------------------------------------------
# Hand estimate against a run
# ------------------------------------------------------------------------------

def test_hand_estimate_scales_with_the_reference():
    core = sizing.read_design(sizing.design_path(ROOT))
    fewer = dataclasses.replace(core, reference_fingers=1)

    # one eighth of the current at the same density; C loses only 70 um of reference
    ratio = settling.hand_tail_tau(fewer, "tt") / settling.hand_tail_tau(core, "tt")
    assert 8 * core.tail_width / (core.tail_width + 80) < ratio < 8


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_reference_sits_at_its_own_vgs(corner):
    table = sizing._table("sg13_lv_pmos", 0.5, corner)
    point = settling.reference_point(table, 1.2e-6)
    assert point.vds == pytest.approx(point.vgs, abs=settling.REFERENCE_VDS)
    assert 0.2 < point.vds < 0.6


def test_reference_that_does_not_settle_fails():
    table = sizing._table("sg13_lv_pmos", 0.5, "tt")
    with pytest.raises(sizing.SizingError, match="does not meet"):
        settling.reference_point(table, 1.2e-6, iterations=1)


def test_reference_density_outside_the_table_fails():
    table = sizing._table("sg13_lv_pmos", 0.5, "tt")
    with pytest.raises(sizing.SizingError, match="outside the table"):
        settling.reference_point(table, 1.0)


def test_hand_estimate_at_unknown_corner_fails():
    with pytest.raises(sizing.SizingError):
        settling.hand_tail_tau(sizing.read_design(sizing.design_path(ROOT)), "hot")


# tt, code 11, 120 ns in 5 ns windows: the tail gate fits 10.8 ns and the hand C/g gives 6.9 ns, 36% under
def test_hand_estimate_within_40_percent_of_a_run(tmp_path):
    job = settling.Job("after", ROOT, "tt", "11", 0.0, "100f", 120 * NANO)
    run = settling.run(job, tmp_path)
    fit = run.fits()["tail gate"]
    assert fit.tau is not None, f"tail gate gives no fit: {fit}"
    hand = settling.hand_tail_tau(sizing.read_design(sizing.design_path(ROOT)), "tt")
    assert abs(hand - fit.tau) <= 0.4 * fit.tau, f"hand {hand / NANO:.2f} ns, fit {fit.tau / NANO:.2f} ns"
