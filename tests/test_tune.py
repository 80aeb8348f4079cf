# ==============================================================================
# test_tune.py : tuning bench figures, coverage and a second method each
# ==============================================================================

import os
import math
import pathlib
import subprocess
import sys

import numpy
import pytest

from rakcell import settle, tune
from rakcell.tune import Run, TuneError

from test_voltage import write_raw

CASES  = pathlib.Path(__file__).resolve().parent / "cases" / "tune"
# The kept 40 to 70 ns of the schematic at tt, code 01, VTUNE 0 and no load:
# benches/tune.sp of commit 465c511 cut by tune.narrowed and run through
# rakcell.startup.deck on the cells of commit da4416b, outside signoff.
SAMPLE = CASES / "tune_0_01_0.txt"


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
    # codes 00 and 01 reach COVERED_TOP GHz from below the band; 10 and 11 lie under it
    return [Run(load, "00", 0.0, 2.50e9, 1.0, 2e-3), Run(load, "00", 1.2, covered_top * 1e9, 1.0, 2e-3),
            Run(load, "01", 0.0, 2.40e9, 0.9, 2.1e-3), Run(load, "01", 1.2, 2.52e9, 0.95, 2.05e-3),
            Run(load, "10", 0.0, 2.30e9, 1.0, 2e-3), Run(load, "10", 1.2, 2.42e9, 1.0, 2e-3),
            Run(load, "11", 0.0, 2.20e9, 1.0, 2e-3), Run(load, "11", 1.2, 2.33e9, 1.0, 2e-3)]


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
    with pytest.raises(TuneError, match="no run at load 0 code 00 VTUNE 0 V"):
        tune.figures(_runs("0", 2.59)[1:] + _runs("100f", 2.59))


def test_codes_absent_at_both_loads_fail():
    # the probe: codes 10 and 11 gone at both loads read 100%, 2.1 mA and 0.9 V
    kept = [run for run in _runs("0", 2.59) + _runs("100f", 2.59) if run.code in ("00", "01")]
    with pytest.raises(TuneError, match="no run at load 0 code 10 VTUNE 0 V; .* and 4 more"):
        tune.figures(kept)


@pytest.mark.parametrize("dropped", ["10", "11"])
def test_a_code_absent_at_one_load_fails(dropped):
    runs = _runs("0", 2.59) + [run for run in _runs("100f", 2.59) if run.code != dropped]
    with pytest.raises(TuneError, match=f"load 100f code {dropped} VTUNE 0 V"):
        tune.figures(runs)


def test_an_absent_run_cannot_drop_the_worst_swing_or_supply():
    # the least swing and the most supply sit in code 11; without it the figures would read better
    runs = _runs("0", 2.59) + _runs("100f", 2.59)
    runs[-1] = Run("100f", "11", 1.2, 2.33e9, 0.7, 2.6e-3)
    values, setters = tune.figures(runs)
    assert values["swing_min_v"] == 0.7 and values["supply_max_ma"] == pytest.approx(2.6)
    assert (setters["swing_min_v"].code, setters["supply_max_ma"].code) == ("11", "11")
    with pytest.raises(TuneError, match="code 11 VTUNE 1.2 V"):
        tune.figures(runs[:-1])


def test_a_run_given_twice_fails():
    runs = _runs("0", 2.59) + _runs("100f", 2.59)
    with pytest.raises(TuneError, match="run twice"):
        tune.figures(runs + [runs[3]])


def test_inner_vtune_points_of_the_datasheet_form_count():
    runs = _runs("0", 2.59) + _runs("100f", 2.59) + [Run("0", "01", 0.6, 2.46e9, 0.5, 2.0e-3)]
    values, setters = tune.figures(runs)
    assert values["swing_min_v"] == 0.5 and setters["swing_min_v"].vtune == 0.6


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


def test_peak_swing_against_the_fft_fundamental():
    """Peak-detected swing against the FFT amplitude of the fundamental on the same window.

    The sample's third harmonic is about 6% of its fundamental and flattens
    the peaks, so the two agree to about 2%; one output in place of the
    difference would read half.
    """
    times, difference, _ = _columns()
    second = tune.read_windows(SAMPLE)[1]
    frequency, swing = second.frequency, second.amplitude
    kept = times >= times[-1] - settle.WINDOW
    times, difference = times[kept], difference[kept]

    # a whole count of periods at the end, uniform 2 ps steps
    step = 2e-12
    count = int(round(int((times[-1] - times[0]) * frequency) / frequency / step))
    grid = times[-1] - step * numpy.arange(count)[::-1]
    samples = numpy.interp(grid, times, difference)
    spectrum = numpy.abs(numpy.fft.rfft(samples)) * 2 / count
    k = int(numpy.argmax(spectrum[1:])) + 1
    assert k == round(count * step * frequency)
    assert swing == pytest.approx(spectrum[k], rel=0.05)

    # one output alone, the factor of 2 the comparison must catch
    outp = numpy.loadtxt(SAMPLE)[:, 1][kept]
    assert (outp.max() - outp.min()) / 2 != pytest.approx(spectrum[k], rel=0.05)


@pytest.mark.parametrize("column", [1, 3])
@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_a_value_that_is_not_finite_fails(tmp_path, column, word):
    # the probe: nan over v(outp) at its peak read a swing of 1.0024 V, over i(vdd) a supply of nan
    rows = [line.split() for line in SAMPLE.read_text().splitlines()]
    peak = max(range(len(rows)), key=lambda k: float(rows[k][1]))
    rows[peak][column] = word
    path = tmp_path / SAMPLE.name
    path.write_text("".join(" ".join(row) + "\n" for row in rows))
    with pytest.raises(TuneError, match="not finite"):
        tune.read_windows(path)


def test_read_run_of_the_sample():
    run = tune.read_run(SAMPLE)
    assert (run.load, run.code, run.vtune) == ("0", "01", 0.0)
    assert 2.0e9 < run.frequency < 3.0e9 and 0.3 < run.swing < 1.5 and 1e-3 < run.supply < 3e-3


def _quiet(path, difference, supply=lambda t: 2e-3):
    """30 ns at 4 ps of outputs apart by DIFFERENCE(t) around 0.55 V."""
    rows = []
    for k in range(7501):
        t = k * 4e-12
        rows.append(f"{t:.6e} {0.55 + difference(t) / 2:.9e} {0.55 - difference(t) / 2:.9e} {-supply(t):.9e}\n")
    path.write_text("".join(rows))
    return path


def test_a_stopped_run_reads_as_stopped_with_its_swing(tmp_path):
    # a VCO that does not oscillate fails the swing row instead of voiding the bench
    run = tune.read_run(_quiet(tmp_path / "tune_0_00_0.txt", lambda t: 0.0))
    assert run.stopped and run.frequency == 0.0 and run.swing == 0.0
    assert run.supply == pytest.approx(2e-3)


@pytest.mark.parametrize("peak, stops", [(0.0099, True), (0.0101, False)])
def test_a_run_without_crossings_stops_only_under_the_limit(tmp_path, peak, stops):
    # a sine offset above zero never crosses it, with PEAK of swing
    path = _quiet(tmp_path / "tune_0_00_0.txt", lambda t: 0.05 + peak * math.sin(2 * math.pi * 2.5e9 * t))
    if stops:
        assert tune.read_run(path).stopped
    else:
        with pytest.raises(TuneError, match="mV of swing, over the 10 mV of a stopped run"):
            tune.read_run(path)


@pytest.mark.parametrize("ratio, stops", [(1.0049, True), (1.0051, False)])
def test_a_stopped_run_must_hold_its_supply(tmp_path, ratio, stops):
    supply = lambda t: 2e-3 if t < 20e-9 else 2e-3 * ratio           # noqa: E731
    path = _quiet(tmp_path / "tune_0_00_0.txt", lambda t: 0.0, supply)
    if stops:
        assert tune.read_run(path).stopped
    else:
        with pytest.raises(TuneError, match="stopped, but not settled"):
            tune.read_run(path)


def test_a_stopped_run_sets_the_least_swing_and_no_sub_band():
    runs = _runs("0", 2.59) + _runs("100f", 2.59)
    runs[0] = Run("0", "00", 0.0, 0.0, 0.0, 2.2e-3, stopped=True)
    for ordered in (runs, runs[::-1]):
        values, setters = tune.figures(ordered)
        assert values["swing_min_v"] == 0.0 and setters["swing_min_v"].stopped
        assert values["supply_max_ma"] == pytest.approx(2.2)
    # code 00 at no load keeps only its VTUNE 1.2 V end, a point at 2.59 GHz
    assert tune.sub_bands(runs, "0")[0] == (2.59e9, 2.59e9)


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


# ------------------------------------------------------------------------------
# Largest terminal pair over the runs
# ------------------------------------------------------------------------------

SWITCH = "* one switch\nXM1 d g s 0 sg13_lv_nmos w=1u l=0.13u ng=1\n.end\n"


def _voltage_runs(folder, peaks):
    """A window and a waveform for each run name, the drain at its peak at 2 ns."""
    deck = folder / "run.sp"
    deck.write_text(SWITCH)
    windows = []
    for name, peak in peaks.items():
        window = folder / f"{name}.txt"
        window.write_text("")
        write_raw(folder / f"{name}.raw", [0.0, 1e-9, 2e-9, 3e-9],
                  {"v(d)": [0.0, 0.5, peak, 0.2], "v(g)": [0.0] * 4, "v(s)": [0.0] * 4})
        windows.append(window)
    return deck, windows


@pytest.mark.parametrize("peaks, run", [((1.3, 1.5), "tune_0_00_1.2"), ((1.5, 1.3), "tune_0_00_0")])
def test_largest_pair_over_runs_in_both_orders(tmp_path, peaks, run):
    deck, windows = _voltage_runs(tmp_path, dict(zip(("tune_0_00_0", "tune_0_00_1.2"), peaks)))
    worst = tune.largest_pair(deck, windows)
    assert (worst.volts, worst.device, worst.run) == (pytest.approx(1.5), "xm1", run)


def test_a_window_without_its_waveform_fails(tmp_path):
    deck, windows = _voltage_runs(tmp_path, {"tune_0_00_0": 1.3, "tune_0_00_1.2": 1.5})
    (tmp_path / "tune_0_00_1.2.raw").unlink()
    with pytest.raises(TuneError, match="no waveform tune_0_00_1.2.raw"):
        tune.largest_pair(deck, windows)


def test_a_waveform_without_its_window_fails(tmp_path):
    deck, windows = _voltage_runs(tmp_path, {"tune_0_00_0": 1.3, "tune_0_00_1.2": 1.5})
    with pytest.raises(TuneError, match="without a window: tune_0_00_1.2.raw"):
        tune.largest_pair(deck, windows[:1])


def test_an_unsaved_terminal_is_told_apart_from_a_garbled_waveform(tmp_path):
    # as on an extracted netlist, whose terminal nodes the deck does not save
    deck, windows = _voltage_runs(tmp_path, {"tune_0_00_0": 1.3})
    write_raw(tmp_path / "tune_0_00_0.raw", [0.0, 1e-9], {"v(d)": [0.0, 0.5], "v(g)": [0.0] * 2})
    with pytest.raises(tune.Unsaved, match="has no voltage of s "):
        tune.largest_pair(deck, windows)
    (tmp_path / "tune_0_00_0.raw").write_text("Title: cut short\n")
    with pytest.raises(TuneError) as caught:
        tune.largest_pair(deck, windows)
    assert not isinstance(caught.value, tune.Unsaved)


def test_a_garbled_waveform_or_no_run_fails(tmp_path):
    deck, windows = _voltage_runs(tmp_path, {"tune_0_00_0": 1.3})
    (tmp_path / "tune_0_00_0.raw").write_text("Title: cut short\n")
    with pytest.raises(TuneError, match="voltage check of tune_0_00_0.raw"):
        tune.largest_pair(deck, windows)
    with pytest.raises(TuneError, match="no runs"):
        tune.largest_pair(deck, [])


def test_post_script_fails_on_a_missing_waveform(tmp_path):
    """benches/tune_post.py on the sample's window with no waveform prints no figure."""
    for load in tune.LOADS:
        for code in tune.CODES:
            for end in ("0", "1.2"):
                (tmp_path / f"tune_{load}_{code}_{end}.txt").write_text(SAMPLE.read_text())
    (tmp_path / "run.sp").write_text(SWITCH)
    script = pathlib.Path(__file__).resolve().parents[1] / "benches" / "tune_post.py"
    run = subprocess.run([sys.executable, str(script)], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no waveform" in run.stderr and "=" not in run.stdout
