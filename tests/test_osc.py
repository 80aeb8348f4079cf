# ==============================================================================
# test_osc.py : oscillation bench, its post and the tuning bench's figure
# ==============================================================================

import concurrent.futures
import os
import pathlib
import subprocess
import sys

import pytest

from rakcell import bench, netlist, tune

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "osc"
POST   = ROOT / "benches" / "osc_post.py"
DECK   = ROOT / "benches" / "osc.sp"
TUNE   = ROOT / "benches" / "tune.sp"
CELLS  = ("vco", "bias", "varactor", "bank")

# osc.txt is written by case_rows() below, which test_case_is_its_pattern
# holds it to. From a flat start at 30 ns it holds one pattern at 40 ns and
# again at 60 ns, so that each window of rakcell.settle holds one. The hand
# count of the last is 12 rising crossings of v(outp) - v(outn), the first at
# 60.0625 ns (-0.5 V to 0.3 V over 0.1 ns) and the last at 64.425 ns (-0.2 V
# to 0.6 V). One rising edge touches 0 V at a sample.
CROSSINGS = 12
FIRST     = 60.0625e-9
LAST      = 64.425e-9


def case_rows(stretch=1.0):
    """(time, v(outp), v(outn), i(vdd)) of the hand-made windows, 0.4 ns periods.

    STRETCH scales the periods of the second pattern, to move its frequency.
    """
    rows = [(30e-9, 0.7, 0.5, -2.2e-3)]
    for start, scale in ((40.0, 1.0), (60.0, stretch)):
        differences = [(start - 0.05 * scale, 0.2)]
        for period in range(12):
            edge = {5: [-0.5, 0.0, 0.5, -0.3], 11: [-0.2, 0.6, 0.4, -0.3]}.get(period, [-0.5, 0.3, 0.5, -0.3])
            differences += [(start + scale * (0.4 * period + 0.1 * step), value)
                            for step, value in enumerate(edge)]
        rows += [(round(time, 6) * 1e-9, 0.6 + value / 2, 0.6 - value / 2, -2.2e-3) for time, value in differences]
    return rows


def _post(folder):
    """Exit status, printed figures and error text of the post run on FOLDER."""
    run = subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                         capture_output=True, text=True)
    return run.returncode, run.stdout, run.stderr


def _window(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "osc.txt").write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return folder


# ------------------------------------------------------------------------------
# Post on its own windows
# ------------------------------------------------------------------------------

def test_case_is_its_pattern():
    rows = bench.table((CASES / "osc.txt").read_text().splitlines(), 4, "osc.txt")
    assert rows == [pytest.approx(list(row), rel=1e-8) for row in case_rows()]


def test_post_gives_the_hand_count():
    status, printed, _ = _post(CASES)
    assert status == 0
    value = bench.figures(printed.splitlines(), ["f_ghz"], "osc post")["f_ghz"]
    assert value == pytest.approx((CROSSINGS - 1) / (LAST - FIRST) / 1e9, rel=1e-6)


@pytest.mark.parametrize("end, passes", [(64.15e-9, True), (64.05e-9, False)])
def test_post_just_either_side_of_the_least_crossings(tmp_path, end, passes):
    # cut at 64.15 ns each window holds the 11 rising crossings the tuning
    # bench asks for, the 11th at 64.0625 ns; cut at 64.05 ns only 10
    rows = [row for row in case_rows() if row[0] <= end]
    status, printed, errors = _post(_window(tmp_path, rows))
    if passes:
        assert status == 0 and "f_ghz" in printed
        value = bench.figures(printed.splitlines(), ["f_ghz"], "osc post")["f_ghz"]
        assert value == pytest.approx(10 / (64.0625e-9 - FIRST) / 1e9, rel=1e-6)
    else:
        assert status != 0 and "f_ghz" not in printed and "10 rising crossings" in errors


@pytest.mark.parametrize("stretch, passes", [(1 / 1.00049, True), (1 / 1.00051, False),
                                             (1 / 0.99951, True), (1 / 0.99949, False)])
def test_post_of_windows_either_side_of_the_frequency_drift(tmp_path, stretch, passes):
    # the second pattern's frequency 0.049% and 0.051% above and below the first's
    status, printed, errors = _post(_window(tmp_path, case_rows(stretch)))
    if passes:
        assert status == 0 and "f_ghz" in printed and "drift between the windows" in printed
    else:
        assert status != 0 and "f_ghz" not in printed and "not settled" in errors and "frequency" in errors


def test_post_of_a_missing_window_fails(tmp_path):
    status, printed, errors = _post(tmp_path)
    assert status != 0 and "f_ghz" not in printed and "cannot read" in errors


@pytest.mark.parametrize("text, cause", [("4e-8 0.6 0.6\n", "columns"), ("4e-8 0.6 0.6 x\n", "unparsed"),
                                         ("", "no rows"), ("4e-8 0.6 nan -2e-3\n", "not finite"),
                                         ("4e-8 0.6 0.6 inf\n", "not finite")])
def test_post_of_a_garbled_window_fails(tmp_path, text, cause):
    (tmp_path / "osc.txt").write_text(text)
    status, printed, errors = _post(tmp_path)
    assert status != 0 and "f_ghz" not in printed and cause in errors


def test_post_of_a_flat_window_fails(tmp_path):
    rows = [(40e-9 + step * 4e-12, 0.55, 0.55, -2.2e-3) for step in range(7501)]
    status, printed, errors = _post(_window(tmp_path, rows))
    assert status != 0 and "f_ghz" not in printed and "0 rising crossings" in errors


# ------------------------------------------------------------------------------
# Deck against the tuning deck
# ------------------------------------------------------------------------------

def _elements(path):
    """Words of each element line above the control section."""
    text = path.read_text()
    return [line.split() for line in text[:text.index(".control")].splitlines() if line[:1].isalpha()]


def _tran(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.split()[:1] == ["tran"]]
    assert len(lines) == 1, f"{path.name} holds {len(lines)} tran lines"
    return [netlist.number(word) for word in lines[0][1:]]


def test_deck_keeps_the_tuning_sources_and_kick():
    tuning = {words[0]: words for words in _elements(TUNE)}
    fixed = {"VT": ["VT", "vtune", "0", "dc", "0.6"], "VB0": ["VB0", "b0", "0", "dc", "{vdd}"],
             "VB1": ["VB1", "b1", "0", "dc", "0"]}
    for words in _elements(DECK):
        assert words == fixed.get(words[0], tuning.get(words[0])), " ".join(words)
    assert {words[0] for words in _elements(DECK)} == set(tuning) - {"CLP", "CLN"}


def test_deck_keeps_the_tuning_steps_and_window():
    step, stop, start, largest = _tran(DECK)
    tuning = _tran(TUNE)
    assert (step, largest) == (tuning[0], tuning[3])
    assert stop - start == pytest.approx(tuning[1] - tuning[2], rel=1e-9)
    assert 0 < start - tuning[2] <= step


def test_narrowed_tuning_deck():
    text = tune.narrowed(TUNE.read_text(), "0", "01", [0.6])
    assert "foreach load 0\n" in text and "foreach code 01\n" in text and "foreach vt 0.6\n" in text
    with pytest.raises(tune.TuneError, match="0 times"):
        tune.narrowed(text, "0", "01", [0.6])


# ------------------------------------------------------------------------------
# One simulation of each bench at tt
# ------------------------------------------------------------------------------

def _deck(title, text):
    includes = [ROOT / "models" / "inductor.lib"] + [ROOT / "views" / "spice" / f"{cell}.spice" for cell in CELLS]
    return (f"* {title} at tt\n" + bench.corner_header("tt") + f".param vdd={bench.CORNERS['tt']['vdd']!r}\n"
            + "".join(f".include {path}\n" for path in includes) + text)


def test_frequency_equals_the_tuning_bench(tmp_path):
    # code 01, VTUNE 0.6 V and no load, both runs at once
    decks = {"osc": (_deck("osc", DECK.read_text()), "osc.txt"),
             "tune": (_deck("tune", tune.narrowed(TUNE.read_text(), "0", "01", [0.6])), "tune_0_01_0.6.txt")}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = {name: pool.submit(bench.run_deck, text, tmp_path / name, result)
                for name, (text, result) in decks.items()}
        for run in runs.values():
            run.result()

    oscillation = tune.read_windows(tmp_path / "osc" / "osc.txt")[1].frequency
    tuning = tune.read_run(tmp_path / "tune" / "tune_0_01_0.6.txt")
    print(f"osc {oscillation / 1e9:.6f} GHz, tune {tuning.frequency / 1e9:.6f} GHz")
    assert (tuning.code, tuning.vtune, tuning.load) == ("01", 0.6, "0")
    assert oscillation == pytest.approx(tuning.frequency, rel=1e-3)
