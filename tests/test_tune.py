# ==============================================================================
# test_tune.py : tuning bench figures, coverage and a second method each
# ==============================================================================

import math
import pathlib

import numpy
import pytest

from rakcell import tune
from rakcell.tune import Run, TuneError

CASES  = pathlib.Path(__file__).resolve().parent / "cases" / "tune"
SAMPLE = CASES / "tune_0_01_0.txt"       # one kept window of the schematic at tt, code 01, VTUNE 0


def _bands(*pairs):
    return [(low * 1e9, high * 1e9) for low, high in pairs]


# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------

def test_sub_bands_that_just_cover():
    assert tune.coverage(_bands((2.44, 2.50), (2.50, 2.59))) == pytest.approx(100.0)


def test_gap_just_inside_the_band():
    covered = tune.coverage(_bands((2.44, 2.50), (2.5003, 2.59)))
    assert covered < 100.0 and covered == pytest.approx(100 * (1 - 0.3e6 / 150e6))


@pytest.mark.parametrize("pairs", [((2.40, 2.52), (2.50, 2.56)), ((2.50, 2.56), (2.40, 2.52))])
def test_unequal_sub_bands_in_both_orders(pairs):
    assert tune.coverage(_bands(*pairs)) == pytest.approx(100 * (2.56 - 2.44) / 0.15)


def test_sub_band_given_high_first_and_beyond_the_band():
    assert tune.coverage(_bands((2.70, 2.30))) == pytest.approx(100.0)
    assert tune.coverage(_bands((2.60, 2.70))) == 0.0


def _runs(load, covered_top):
    # two codes whose union reaches COVERED_TOP GHz from below the band
    return [Run(load, "00", 0.0, 2.50e9, 1.0, 2e-3), Run(load, "00", 1.2, covered_top * 1e9, 1.0, 2e-3),
            Run(load, "01", 0.0, 2.40e9, 0.9, 2.1e-3), Run(load, "01", 1.2, 2.52e9, 0.95, 2.05e-3)]


@pytest.mark.parametrize("tops", [(2.59, 2.56), (2.56, 2.59)])
def test_two_loads_of_unequal_coverage_in_both_orders(tops):
    runs = _runs("0", tops[0]) + _runs("100f", tops[1])
    values, setters = tune.figures(runs)
    assert values["covered_pct"] == pytest.approx(100 * (2.56 - 2.44) / 0.15)
    assert setters["covered_pct"] == ("0" if tops[0] < tops[1] else "100f")


def test_worst_swing_and_supply_in_both_orders():
    runs = _runs("0", 2.59) + _runs("100f", 2.59)
    for ordered in (runs, runs[::-1]):
        values, _ = tune.figures(ordered)
        assert values["swing_min_v"] == 0.9 and values["supply_max_ma"] == pytest.approx(2.1)


def test_missing_load_or_vtune_end_fails():
    with pytest.raises(TuneError, match="loads"):
        tune.figures(_runs("0", 2.59))
    with pytest.raises(TuneError, match="not both VTUNE ends"):
        tune.figures(_runs("0", 2.59)[1:] + _runs("100f", 2.59))


# ------------------------------------------------------------------------------
# One run, with a second method for each figure
# ------------------------------------------------------------------------------

def _columns():
    rows = numpy.loadtxt(SAMPLE)
    return rows[:, 0], rows[:, 1] - rows[:, 2], -rows[:, 3]


def test_zero_crossings_against_fft_peak():
    times, difference, _ = _columns()
    crossed = tune.frequency(list(times), list(difference))

    # uniform resampling, Hann window, 64 times zero padding, parabolic peak
    step = 2e-12
    grid = numpy.arange(times[0], times[-1], step)
    samples = numpy.interp(grid, times, difference)
    samples = (samples - samples.mean()) * numpy.hanning(len(samples))
    size = 64 * len(samples)
    spectrum = numpy.abs(numpy.fft.rfft(samples, size))
    k = int(numpy.argmax(spectrum[1:])) + 1
    a, b, c = numpy.log(spectrum[k - 1:k + 2])
    peak = (k + 0.5 * (a - c) / (a - 2 * b + c)) / (size * step)
    assert crossed == pytest.approx(peak, rel=0.002)


def test_average_supply_against_integrated_charge():
    times, _, current = _columns()
    mean = tune.average(list(times), list(current))
    charge = numpy.trapezoid(current, times) if hasattr(numpy, "trapezoid") else numpy.trapz(current, times)
    uniform = numpy.interp(numpy.linspace(times[0], times[-1], 20001), times, current).mean()
    assert mean == pytest.approx(charge / (times[-1] - times[0]), rel=1e-9)
    assert mean == pytest.approx(uniform, rel=0.002)


def test_read_run_of_the_sample():
    run = tune.read_run(SAMPLE)
    assert (run.load, run.code, run.vtune) == ("0", "01", 0.0)
    assert 2.0e9 < run.frequency < 3.0e9 and 0.3 < run.swing < 1.5 and 1e-3 < run.supply < 3e-3


def test_a_run_that_does_not_oscillate_fails(tmp_path):
    path = tmp_path / "tune_0_00_0.txt"
    path.write_text("".join(f"{k * 4e-12:.6e} 0.55 0.55 -2e-3\n" for k in range(2500)))
    with pytest.raises(TuneError, match="rising crossings"):
        tune.read_run(path)


@pytest.mark.parametrize("text, cause", [("1e-9 0.5 0.4\n", "columns"), ("1e-9 0.5 x -1e-3\n", "unparsed"),
                                         ("", "no rows")])
def test_a_garbled_run_fails(tmp_path, text, cause):
    path = tmp_path / "tune_100f_11_1.2.txt"
    path.write_text(text)
    with pytest.raises(TuneError, match=cause):
        tune.read_run(path)


def test_a_missing_run_or_foreign_name_fails(tmp_path):
    with pytest.raises(TuneError, match="cannot read"):
        tune.read_run(tmp_path / "tune_0_00_0.txt")
    with pytest.raises(TuneError, match="not a tuning run"):
        tune.read_run(tmp_path / "other.txt")
