# ==============================================================================
# test_settle.py : drift between the two windows of a bench
# ==============================================================================

import math

import pytest

from rakcell import settle, tune
from rakcell.settle import SettleError, Window
from rakcell.tune import Run, TuneError

BASE = Window(2.5e9, 1.0, 2.4e-3)


def _moved(name, ratio):
    """BASE with figure NAME multiplied by RATIO."""
    values = {"frequency": BASE.frequency, "amplitude": BASE.amplitude, "supply": BASE.supply}
    values[name] *= ratio
    return Window(**values)


# ------------------------------------------------------------------------------
# Limits, either side and both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(settle.LIMITS))
@pytest.mark.parametrize("share, passes", [(0.98, True), (1.02, False)])
@pytest.mark.parametrize("later_larger", [True, False])
def test_each_limit_either_side_in_both_orders(name, share, passes, later_larger):
    # the later window larger or smaller by just under or just over the limit
    limit = settle.LIMITS[name]
    other = _moved(name, 1 / (1 - share * limit) if later_larger else 1 / (1 + share * limit))
    if passes:
        found = settle.check(BASE, other)
        assert found[name] == pytest.approx(share * limit if later_larger else -share * limit, rel=1e-9)
    else:
        with pytest.raises(SettleError, match=f"not settled: {name} moves"):
            settle.check(BASE, other)


def test_each_figure_past_its_limit_is_named():
    late = Window(BASE.frequency * 1.001, BASE.amplitude * 1.01, BASE.supply * 0.99)
    with pytest.raises(SettleError) as caught:
        settle.check(BASE, late, "tune_0_11_0")
    text = str(caught.value)
    assert text.startswith("tune_0_11_0 not settled") and all(name in text for name in settle.LIMITS)


def test_equal_windows_drift_nothing():
    assert settle.check(BASE, BASE) == {name: 0.0 for name in settle.LIMITS}


# ------------------------------------------------------------------------------
# Missing or garbled windows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, word", [(None, BASE, "first"), (BASE, None, "second")])
def test_a_missing_window_fails(first, second, word):
    with pytest.raises(SettleError, match=f"{word} window missing"):
        settle.check(first, second)


@pytest.mark.parametrize("name", list(settle.LIMITS))
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("late", [True, False])
def test_a_figure_that_is_not_finite_fails(name, value, late):
    garbled = _moved(name, value)
    first, second = (BASE, garbled) if late else (garbled, BASE)
    with pytest.raises(SettleError, match="not finite"):
        settle.check(first, second)


def test_a_zero_figure_in_the_second_window_fails():
    with pytest.raises(SettleError, match="zero"):
        settle.check(BASE, _moved("supply", 0.0))


# ------------------------------------------------------------------------------
# Windows read from a bench's file
# ------------------------------------------------------------------------------

STEP = 4e-12


def _write(path, frequency_first, frequency_second, span=30e-9, start=40e-9, ripple=0.0):
    """A sine of 1 V differential whose frequency steps at mid-span; supply 2.4 mA with a 2f ripple."""
    rows, phase = [], 0.0
    count = int(round(span / STEP))
    for k in range(count + 1):
        time = start + k * STEP
        frequency = frequency_first if time < start + span / 2 else frequency_second
        if k:
            phase += 2 * math.pi * frequency * STEP
        supply = 2.4e-3 * (1 + ripple * math.sin(2 * phase))
        rows.append(f"{time:.9e} {0.6 + 0.5 * math.sin(phase):.9e} {0.6 - 0.5 * math.sin(phase):.9e} "
                    f"{-supply:.9e}\n")
    path.write_text("".join(rows))
    return path


def test_windows_are_the_last_ten_ns_and_the_ten_from_twenty_before(tmp_path):
    first, second = tune.read_windows(_write(tmp_path / "tune_0_00_0.txt", 2.50e9, 2.51e9))
    assert first.frequency == pytest.approx(2.50e9, rel=2e-4)
    assert second.frequency == pytest.approx(2.51e9, rel=2e-4)
    assert first.amplitude == pytest.approx(1.0, rel=1e-3) and second.amplitude == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("span, reads", [(30e-9, True), (29.9e-9, False)])
def test_a_span_either_side_of_two_windows(tmp_path, span, reads):
    path = _write(tmp_path / "tune_0_00_0.txt", 2.5e9, 2.5e9, span=span)
    if reads:
        tune.read_windows(path)
    else:
        with pytest.raises(TuneError, match="under the 30 ns of two windows"):
            tune.read_windows(path)


def test_supply_averaged_over_whole_periods(tmp_path):
    # a 90% ripple at twice the frequency: whole periods give the mean, where
    # the plain mean of the first 10 ns (24.7 periods) reads 0.52% high
    path = _write(tmp_path / "tune_0_00_0.txt", 2.47e9, 2.47e9, ripple=0.9)
    first, second = tune.read_windows(path)
    assert first.supply == pytest.approx(2.4e-3, rel=2e-4) and second.supply == pytest.approx(2.4e-3, rel=2e-4)


@pytest.mark.parametrize("step, settled", [(1.00049, True), (1.00051, False), (0.99951, True), (0.99949, False)])
def test_read_run_settles_either_side_in_both_senses(tmp_path, step, settled):
    path = _write(tmp_path / "tune_0_00_0.txt", 2.5e9, 2.5e9 * step)
    run = tune.read_run(path)
    assert run.frequency == pytest.approx(2.5e9 * step, rel=2e-5)
    if settled:
        tune.settled([run])
    else:
        with pytest.raises(TuneError, match="not settled at load 0 code 00 VTUNE 0 V: frequency"):
            tune.settled([run])


def test_figures_refuse_an_unsettled_run():
    runs = [Run(load, code, end, 2.5e9, 1.0, 2e-3, {"frequency": 0.0, "amplitude": 0.0, "supply": 0.0})
            for load in tune.LOADS for code in tune.CODES for end in tune.ENDS]
    tune.figures(runs)
    runs[5] = Run(runs[5].load, runs[5].code, runs[5].vtune, 2.5e9, 1.0, 2e-3,
                  {"frequency": 0.0, "amplitude": 0.0, "supply": -0.006})
    with pytest.raises(TuneError, match=f"code {runs[5].code} .*supply moves -0.6000%"):
        tune.figures(runs)
