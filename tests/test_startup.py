# ==============================================================================
# test_startup.py : start-up figure, its bench deck and the noise generator
# ==============================================================================
# Synthetic waveforms are written by test_voltage.write_raw. The two
# simulation tests run the bench deck at tt on the schematic outside signoff,
# with the cell netlists written from the design files.

import concurrent.futures
import dataclasses
import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

from rakcell import bench, sizing, startup
from rakcell.checks import voltage
from rakcell.startup import Peak, StartupError

from test_voltage import write_raw

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
sys.path.insert(0, str(ROOT / "benches"))

import startup_noise                                 # noqa: E402
from startup_noise import NoiseError                 # noqa: E402

NANO       = 1e-9
STEP       = 10e-12
FREQUENCY  = 2.5e9          # 40 samples a period, peaks on the sample grid
VDD        = 1.2
NOISE_LINE = "ANOISE %id([outn outp]) startup_noise\n"


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def _times(stop=160 * NANO):
    return numpy.arange(0, round(stop / STEP) + 1) * STEP


def _enable(times, start=2 * NANO, rise=100e-12):
    return numpy.clip((times - start) / rise, 0, 1) * VDD


def _run(times, amplitude, start=5 * NANO, enable=None):
    """Waveforms of a sine at FREQUENCY from START under the envelope AMPLITUDE(t)."""
    phase = numpy.where(times >= start, numpy.sin(2 * math.pi * FREQUENCY * (times - start)), 0.0)
    difference = amplitude(times) * phase
    return {"v(outp)": 0.6 + difference / 2, "v(outn)": 0.6 - difference / 2,
            "v(en)": _enable(times) if enable is None else enable, "v(vdd)": numpy.full(len(times), VDD)}


def _measure(times, vectors):
    return startup.measure(list(times), *(list(vectors[f"v({net})"]) for net in startup.NETS))


def _growing(final=1.0, start=5 * NANO, constant=3 * NANO):
    return lambda t: final * (1 - numpy.exp(-numpy.clip(t - start, 0, None) / constant))


def _stepped(ratio, at=150 * NANO):
    """Up in 1 ns from 5 ns to 1 V, then RATIO V from AT on: the two windows differ by construction."""
    def amplitude(t):
        rise = 1 - numpy.exp(-numpy.clip(t - 5 * NANO, 0, None) / NANO)
        return numpy.where(t < at, 1.0, ratio) * rise
    return amplitude


# ------------------------------------------------------------------------------
# Figure code
# ------------------------------------------------------------------------------

def test_growing_sine_reaches_90_percent_where_built():
    times = _times()
    found = _measure(times, _run(times, _growing()))

    # envelope at 90% at 5 ns + 3 ns ln 10; the waveform's own peak follows within a period
    built = 5 * NANO + 3 * NANO * math.log(10)
    assert found.edge == pytest.approx(2.05 * NANO, abs=1e-15)
    assert built <= found.reached <= built + 1 / FREQUENCY
    assert found.nanoseconds == pytest.approx((found.reached - found.edge) / NANO)
    assert found.final == pytest.approx(1.0, rel=1e-6) and found.frequency == pytest.approx(FREQUENCY, rel=1e-6)


def test_a_slower_start_gives_a_later_figure():
    times = _times()
    fast = _measure(times, _run(times, _growing(constant=2 * NANO)))
    slow = _measure(times, _run(times, _growing(constant=6 * NANO)))
    assert fast.nanoseconds < slow.nanoseconds
    assert slow.nanoseconds - fast.nanoseconds == pytest.approx(4 * math.log(10), abs=1 / FREQUENCY / NANO)


@pytest.mark.parametrize("ratio, settled", [
    (1 / (1 - 1.05 * startup.SETTLED), False),     # grows, just past
    (1 / (1 - 0.95 * startup.SETTLED), True),      # grows, just inside
    (1 / (1 + 1.05 * startup.SETTLED), False),     # shrinks, just past
    (1 / (1 + 0.95 * startup.SETTLED), True),      # shrinks, just inside
])
def test_settling_either_side_in_both_directions(ratio, settled):
    times = _times()
    vectors = _run(times, _stepped(ratio))
    if settled:
        found = _measure(times, vectors)
        assert found.final == pytest.approx(ratio, rel=1e-6) and found.before == pytest.approx(1.0, rel=1e-6)
    else:
        with pytest.raises(StartupError, match="not settled"):
            _measure(times, vectors)


@pytest.mark.parametrize("span, measured", [(2 * startup.WINDOW + 2 * STEP, True),
                                             (2 * startup.WINDOW - 2 * STEP, False)])
def test_least_run_length_either_side(span, measured):
    # a core that starts in 20 ps at 2.1 ns, settled through both windows when they fit
    times = _times(stop=span)
    vectors = _run(times, _growing(start=2.1 * NANO, constant=0.02 * NANO), start=2.1 * NANO)
    if measured:
        found = _measure(times, vectors)
        assert found.final == pytest.approx(1.0, rel=1e-3) and found.nanoseconds < 1.0
    else:
        with pytest.raises(StartupError, match="under two 10 ns windows"):
            _measure(times, vectors)


def test_still_growing_at_the_end_fails():
    times = _times()
    with pytest.raises(StartupError, match="not settled"):
        _measure(times, _run(times, _growing(start=60 * NANO, constant=50 * NANO)))


def test_a_run_that_never_starts_gives_no_figure():
    # the tank's noise alone, never 90% of a running core's amplitude
    times = _times()
    generator = numpy.random.default_rng(7)
    vectors = _run(times, lambda t: numpy.full(len(t), 1e-4))
    vectors["v(outp)"] = vectors["v(outp)"] + generator.normal(0, 1e-5, len(times))
    with pytest.raises(StartupError, match="no start"):
        _measure(times, vectors)


@pytest.mark.parametrize("final, started", [(1.01 * startup.LEAST_PEAK, True), (0.99 * startup.LEAST_PEAK, False)])
def test_least_final_amplitude_either_side(final, started):
    times = _times()
    vectors = _run(times, _growing(final=final))
    if started:
        assert _measure(times, vectors).final == pytest.approx(final, rel=1e-6)
    else:
        with pytest.raises(StartupError, match="no start"):
            _measure(times, vectors)


def test_least_periods_in_a_window_either_side():
    peaks = [Peak(k * NANO, 1.0) for k in range(startup.LEAST_PERIODS)]
    assert startup.window_amplitude(peaks, 0, 20 * NANO) == 1.0
    with pytest.raises(StartupError, match="periods"):
        startup.window_amplitude(peaks[1:], 0, 20 * NANO)


def test_never_reaching_a_level_is_none():
    assert startup.reach_time([0.0, 1.0, 2.0], [0.0, 0.5, 0.8], 0.9) is None
    assert startup.reach_time([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.75) == pytest.approx(1.5)


def test_enable_that_never_rises_or_starts_high_fails():
    times = _times()
    with pytest.raises(StartupError, match="never rises"):
        _measure(times, _run(times, _growing(), enable=numpy.zeros(len(times))))
    with pytest.raises(StartupError, match="not low"):
        _measure(times, _run(times, _growing(), enable=numpy.full(len(times), VDD)))


def test_oscillating_before_the_edge_fails():
    times = _times()
    late = _enable(times, start=20 * NANO)
    with pytest.raises(StartupError, match="before the EN edge"):
        _measure(times, _run(times, _growing(), enable=late))


@pytest.mark.parametrize("humps", [(0.3, 0.5), (0.5, 0.3)])
def test_envelope_takes_the_larger_hump_in_either_order(humps):
    times = [k * 1.0 for k in range(7)]
    values = [-1.0, humps[0], 0.1, humps[1], -1.0, 0.2, -1.0]
    peaks = startup.envelope(times, values)
    assert peaks == [Peak(1.0 if humps[0] > humps[1] else 3.0, 0.5)]


@pytest.mark.parametrize("burst, expected_ns", [(0.95, 12), (0.85, 20)])
def test_first_of_two_rises_that_reaches_the_level(burst, expected_ns):
    # a burst from 12 to 16 ns above or below 90% of the final, then the final from 20 ns
    def amplitude(t):
        return numpy.where(t >= 20 * NANO, 1.0, numpy.where((t >= 12 * NANO) & (t < 16 * NANO), burst, 0.0))
    times = _times()
    found = _measure(times, _run(times, amplitude))
    assert expected_ns * NANO <= found.reached <= expected_ns * NANO + 1 / FREQUENCY


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_written_run_reads_as_measured(tmp_path):
    times = _times()
    vectors = _run(times, _growing())
    raw = write_raw(tmp_path / "startup.raw", list(times), {name: list(v) for name, v in vectors.items()})
    read, measured = startup.read(raw), _measure(times, vectors)
    assert read.drift is None and measured.drift is None
    assert dataclasses.astuple(read)[:-1] == pytest.approx(dataclasses.astuple(measured)[:-1], rel=1e-12)


def _windows(folder, times, vectors, supply):
    """startup.txt beside the raw file: time, v(outp), v(outn) and i(vdd) of SUPPLY(t) amperes."""
    rows = zip(times, vectors["v(outp)"], vectors["v(outn)"], -supply(times))
    (folder / startup.WINDOWS).write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n"
                                                  for row in rows))


@pytest.mark.parametrize("ratio, settled", [(1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False)])
def test_supply_drift_either_side_in_both_senses(tmp_path, ratio, settled):
    # the supply of the last 10 ns 0.49% and 0.51% over and under the 10 ns from 130 ns
    times = _times()
    vectors = _run(times, _growing())
    raw = write_raw(tmp_path / "startup.raw", list(times), {name: list(v) for name, v in vectors.items()})
    _windows(tmp_path, times, vectors, lambda t: numpy.where(t < 150 * NANO, 2.4e-3, 2.4e-3 * ratio))
    (tmp_path / "deck.cir").write_text("* no devices\n.end\n")
    if settled:
        with pytest.raises(StartupError, match="voltage check"):
            startup.figures(tmp_path / "deck.cir", raw)
    else:
        with pytest.raises(StartupError, match="startup not settled: supply moves"):
            startup.figures(tmp_path / "deck.cir", raw)


@pytest.mark.parametrize("text, cause", [(None, "cannot read"), ("1e-9 0.5 x -1e-3\n", "unparsed"),
                                         ("1e-9 0.5 0.6 nan\n", "not finite")])
def test_windows_missing_or_garbled_fail(tmp_path, text, cause):
    times = _times()
    vectors = _run(times, _growing())
    raw = write_raw(tmp_path / "startup.raw", list(times), {name: list(v) for name, v in vectors.items()})
    if text is not None:
        (tmp_path / startup.WINDOWS).write_text(text)
    with pytest.raises(StartupError, match=cause):
        startup.figures(tmp_path / "deck.cir", raw)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(StartupError, match="cannot read"):
        startup.read(tmp_path / "startup.raw")


def test_truncated_waveform_fails():
    with pytest.raises(StartupError, match="truncated"):
        startup.read(CASES / "truncated_raw.txt")


def test_garbled_value_fails(tmp_path):
    times = _times(30 * NANO)
    raw = write_raw(tmp_path / "startup.raw", list(times),
                    {name: list(v) for name, v in _run(times, _growing()).items()})
    text = raw.read_text().splitlines()
    text[200] = "\t0.6x"
    raw.write_text("\n".join(text) + "\n")
    with pytest.raises(StartupError, match="not a number"):
        startup.read(raw)


def test_waveform_without_enable_fails(tmp_path):
    times = _times(30 * NANO)
    vectors = {name: list(v) for name, v in _run(times, _growing()).items() if name != "v(en)"}
    with pytest.raises(StartupError, match=r"holds no v\(en\)"):
        startup.read(write_raw(tmp_path / "startup.raw", list(times), vectors))


# ------------------------------------------------------------------------------
# Two starts
# ------------------------------------------------------------------------------

# one switch whose drain follows a sine of the given peak over its grounded gate
TWO_STARTS = """\
* one switch
XM1 d 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.end
"""


def _starts(folder, first_peak, second_peak, second_stop=startup.SECOND_STOP):
    """Deck, both starts' rawfiles and the windows; each start's drain peaks at its given volts."""
    times = _times()
    vectors = _run(times, _growing())
    vectors["v(d)"] = first_peak * (0.5 + 0.5 * numpy.sin(2 * math.pi * FREQUENCY * times))
    raw = write_raw(folder / startup.RAW, list(times), {name: list(v) for name, v in vectors.items()})
    _windows(folder, times, vectors, lambda t: numpy.full(len(t), 2.4e-3))
    short = _times(second_stop)
    write_raw(folder / startup.SECOND, list(short),
              {"v(en)": list(_enable(short)), "v(vdd)": [VDD] * len(short),
               "v(d)": list(second_peak * (0.5 + 0.5 * numpy.sin(2 * math.pi * FREQUENCY * short)))})
    (folder / "deck.cir").write_text(TWO_STARTS)
    return folder / "deck.cir", raw


@pytest.mark.parametrize("first, second, start", [(1.50, 1.60, "second"), (1.60, 1.50, "first")])
def test_row_takes_the_larger_start_in_either_order(tmp_path, first, second, start):
    found, starts = startup.figures(*_starts(tmp_path, first, second))
    name, device, peak = starts.worst
    assert (name, device.name, peak.pair) == (start, "xm1", "v_gd")
    assert peak.volts == pytest.approx(max(first, second), abs=1e-6)
    lines = startup.printed(found, starts)
    assert lines[-1] == f"max_pair_v = {max(first, second):.6g}"
    assert f"max_pair_v is the {start} start's" in "\n".join(lines)
    assert f"{1.65 - max(first, second):+.4f} V inside the 1.65 V rating" in "\n".join(lines)


def test_equal_starts_name_the_first(tmp_path):
    found, starts = startup.figures(*_starts(tmp_path, 1.55, 1.55))
    assert starts.worst[0] == "first"


def test_printed_cost_of_the_second_start(tmp_path):
    # 30 ns at 3.5 CPU s a ns on the extracted netlist
    found, starts = startup.figures(*_starts(tmp_path, 1.5, 1.6))
    text = "\n".join(startup.printed(found, starts))
    assert "the second start adds 30 ns a corner to the spec step, 105 CPU s at 3.5 CPU s a ns" in text


def test_second_start_missing_fails(tmp_path):
    deck, raw = _starts(tmp_path, 1.5, 1.6)
    (tmp_path / startup.SECOND).unlink()
    with pytest.raises(StartupError, match="cannot read the second start"):
        startup.figures(deck, raw)


def test_second_start_garbled_fails(tmp_path):
    deck, raw = _starts(tmp_path, 1.5, 1.6)
    second = tmp_path / startup.SECOND
    text = second.read_text().splitlines()
    text[40] = "\t1.2x"
    second.write_text("\n".join(text) + "\n")
    with pytest.raises(StartupError, match="not a number"):
        startup.figures(deck, raw)


def test_second_start_short_of_its_stop_fails(tmp_path):
    deck, raw = _starts(tmp_path, 1.5, 1.6, second_stop=startup.SECOND_STOP - 1 * NANO)
    with pytest.raises(StartupError, match="short of 30 ns"):
        startup.figures(deck, raw)


def test_second_start_without_its_device_voltage_gives_no_pair_figure(tmp_path):
    deck, raw = _starts(tmp_path, 1.5, 1.6)
    short = _times(startup.SECOND_STOP)
    write_raw(tmp_path / startup.SECOND, list(short), {"v(en)": list(_enable(short)), "v(vdd)": [VDD] * len(short)})
    _no_pair_figure(*startup.figures(deck, raw))


def _no_pair_figure(found, starts):
    # an unsaved terminal leaves max_pair_v out, so its row fails for want of a value
    lines = startup.printed(found, starts)
    assert "has no voltage of" in starts.unsaved
    assert any(line.startswith("startup: max_pair_v not measured: ") for line in lines)
    assert not any(line.startswith("max_pair_v =") for line in lines)
    assert lines[-1].startswith("startup_ns = ")


def test_first_start_without_its_device_voltage_gives_no_pair_figure(tmp_path):
    deck, raw = _starts(tmp_path, 1.5, 1.6)
    times = _times()
    vectors = _run(times, _growing())
    write_raw(raw, list(times), {name: list(v) for name, v in vectors.items()})
    _no_pair_figure(*startup.figures(deck, raw))


def test_second_start_with_enable_high_fails(tmp_path):
    deck, raw = _starts(tmp_path, 1.5, 1.6)
    short = _times(startup.SECOND_STOP)
    write_raw(tmp_path / startup.SECOND, list(short),
              {"v(en)": [VDD] * len(short), "v(vdd)": [VDD] * len(short), "v(d)": [1.0] * len(short)})
    with pytest.raises(StartupError, match="does not rise from low"):
        startup.figures(deck, raw)


def test_post_script_prints_no_figure_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode == 2
    assert "=" not in result.stdout and "startup:" in result.stderr


# ------------------------------------------------------------------------------
# Bench deck
# ------------------------------------------------------------------------------

DECK = startup.DECK.read_text()


def test_deck_timing_matches_the_figure_code():
    assert f"pulse(0 {{vdd}} {startup.EDGE_START / NANO:g}n {startup.EDGE_RISE * 1e12:g}p" in DECK
    assert f"\ntran {startup.STEP * 1e12:g}p {startup.STOP / NANO:g}n\n" in DECK
    assert f"write {startup.RAW}\n" in DECK and NOISE_LINE in DECK
    assert 'file="$ROOT/benches/startup/noise.txt"' in DECK and startup.NOISE == ROOT / "benches/startup/noise.txt"


def test_deck_feeds_the_design_values():
    core = sizing.read_design()
    assert f"VGATE vgate 0 dc {core.gate_bias:g}\n" in DECK
    assert f"IREF  iref  0 dc {core.reference_current * 1e6:g}u\n" in DECK


def test_noise_run_is_at_the_bench_point():
    for line in startup_noise.CIRCUIT.splitlines():
        if not line.startswith("VEN"):
            assert line + "\n" in DECK, line
    assert "VEN   en    0 dc 0 pulse(" in DECK


def test_deck_saves_every_device_terminal(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text(startup.deck(DECK, "tt", tmp_path))
    wanted = {net for device in voltage.read_deck(deck) for net in device.nets.values()} - {"0"}
    saved = {word for line in DECK.splitlines() if line.startswith("save ") for word in line.split()[1:]}
    assert wanted <= saved and saved - wanted <= set(startup.NETS) | {"vdd", "vdd#branch"}


# ------------------------------------------------------------------------------
# Simulations at tt: two runs alike, one without noise unlike
# ------------------------------------------------------------------------------

def _bench(folder, body):
    """startup_ns line the post script prints for a run in FOLDER, or the StartupError text."""
    try:
        startup.run("tt", folder, body)
    except StartupError as error:
        return None, str(error)
    (folder / "run.sp").symlink_to(folder / "deck.cir")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")],
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("startup_ns = ")]
    return (lines[0] if result.returncode == 0 and len(lines) == 1 else None), result.stdout + result.stderr


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert DECK.count(NOISE_LINE) == 1
    bodies = {"first": DECK, "second": DECK, "quiet": DECK.replace(NOISE_LINE, "")}
    folders = {name: tmp_path_factory.mktemp(name) for name in bodies}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(_bench, folders[name], bodies[name]) for name in bodies}
        return {name: future.result() for name, future in futures.items()}


def test_two_runs_print_the_same_figure(runs):
    (first, log), (second, _) = runs["first"], runs["second"]
    assert first is not None, log
    value = float(first.split("=")[1])
    assert 0 < value <= 100
    assert first == second


def test_a_run_without_noise_differs(runs):
    # either another number or no start, which prints no figure at all
    quiet, log = runs["quiet"]
    if quiet is None:
        assert "no start" in log, log
    else:
        assert quiet != runs["first"][0] and float(quiet.split("=")[1]) > 0


def test_missing_noise_file_voids_the_run(tmp_path):
    body = DECK.replace("startup/noise.txt", "startup/missing.txt")
    with pytest.raises(StartupError, match="cannot open file"):
        startup.run("tt", tmp_path, body)


# ------------------------------------------------------------------------------
# Noise generator
# ------------------------------------------------------------------------------

def test_same_seed_same_file_other_seed_other_file():
    first  = startup_noise.text(5.85e-12, 2.488e9, 16, "run A")
    second = startup_noise.text(5.85e-12, 2.488e9, 16, "run A")
    other  = startup_noise.text(5.85e-12, 2.488e9, 17, "run A")
    assert first == second and first != other


def test_committed_file_is_its_header_regenerated():
    header, _, _ = startup_noise.read(startup.NOISE)
    text = startup_noise.text(float(header["density_a_rthz"]), float(header["resonance_hz"]),
                              int(header["seed"]), header["run"], float(header["step_s"]))
    assert startup.NOISE.read_text() == text
    assert startup.NOISE.read_text().splitlines()[1].startswith("# generated by benches/startup_noise.py")


def test_committed_sequence_deviation_and_span():
    header, times, values = startup_noise.read(startup.NOISE)
    step, density = float(header["step_s"]), float(header["density_a_rthz"])
    samples = numpy.array(values[2:])
    assert times[:2] == [0.0, startup.EDGE_START] and values[:2] == [0.0, 0.0]
    assert times[-1] == pytest.approx(startup.STOP, abs=1e-15)
    assert numpy.diff(times[1:]) == pytest.approx(step, abs=1e-15)
    assert samples.std() == pytest.approx(density / math.sqrt(2 * step), rel=0.03)
    assert abs(samples.mean()) < 0.05 * samples.std()


def test_committed_density_is_the_tanks_now(tmp_path):
    # a changed design leaves the committed file stale: run benches/startup_noise.py again
    header, _, _ = startup_noise.read(startup.NOISE)
    density, frequency, resistance = startup_noise.measure(tmp_path)
    assert density == pytest.approx(float(header["density_a_rthz"]), rel=1e-6)
    assert frequency == pytest.approx(float(header["resonance_hz"]), rel=1e-6)
    thermal = math.sqrt(4 * startup_noise.BOLTZMANN * 300.15 / resistance)
    assert density == pytest.approx(thermal, rel=0.05)


def test_deviation_follows_the_density():
    # 1 pA/rtHz at 10 ps is 0.2236 uA
    values = startup_noise.sequence(1e-12, 3, 1e-11, 40000)
    assert values.std() == pytest.approx(1e-12 / math.sqrt(2e-11), rel=0.02)


def _impedance(*imaginary):
    return [(2.0e9 + k * 1e8, 400.0, x) for k, x in enumerate(imaginary)]


def test_resonance_interpolated_on_the_falling_crossing():
    assert startup_noise.resonance(_impedance(30.0, 10.0, -30.0, -50.0)) == pytest.approx(2.125e9)


@pytest.mark.parametrize("imaginary, count", [((30.0, 10.0, 5.0), "0 times"), ((10.0, -5.0, 5.0, -5.0), "2 times")])
def test_resonance_none_or_two_fails(imaginary, count):
    with pytest.raises(NoiseError, match=count):
        startup_noise.resonance(_impedance(*imaginary))


def test_density_interpolated_and_bounded():
    rows = [(2.0e9, 6e-12), (2.1e9, 8e-12)]
    assert startup_noise.density_at(rows, 2.05e9) == pytest.approx(7e-12)
    with pytest.raises(NoiseError, match="outside"):
        startup_noise.density_at(rows, 2.2e9)
    with pytest.raises(NoiseError, match="inoise_spectrum is"):
        startup_noise.density_at([(2.0e9, -1e-12), (2.1e9, -1e-12)], 2.05e9)


def test_noise_file_missing_garbled_or_without_seed_fails(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        startup_noise.read(tmp_path / "noise.txt")
    with pytest.raises(NoiseError, match="lacks seed"):
        startup_noise.read(CASES / "noise_no_seed.txt")
    garbled = tmp_path / "noise.txt"
    garbled.write_text(startup.NOISE.read_text().replace("\n2.01000000e-09 ", "\n2.01000000e-09 x", 1))
    with pytest.raises(NoiseError, match="cannot read"):
        startup_noise.read(garbled)


# ------------------------------------------------------------------------------
# Second start: its 30 ns against 160 ns at tt, slow and fast
# ------------------------------------------------------------------------------

FIRST_START = 'tran 10p 160n\nwrite startup.raw\nwrdata startup.txt v(outp) v(outn) i(vdd)\necho "startup run done"\n'
SECOND_TRAN = "tran 10p 30n\n"


def _second_only(stop_ns):
    """The deck with its first start left out and the second run to STOP_NS."""
    assert DECK.count(FIRST_START) == 1 and DECK.count(SECOND_TRAN) == 1
    return DECK.replace(FIRST_START, "").replace(SECOND_TRAN, f"tran 10p {stop_ns}n\n")


def _second_pair(job):
    corner, stop_ns, folder = job
    bench.run_deck(startup.deck(_second_only(stop_ns), corner, folder), folder)
    device, peak = voltage.check(folder / "deck.cir", folder / startup.SECOND).worst
    return device.name, peak.pair, peak.volts


@pytest.fixture(scope="module")
def second_starts(tmp_path_factory):
    jobs = [(corner, stop, tmp_path_factory.mktemp(f"second_{corner}_{stop}"))
            for corner in ("tt", "slow", "fast") for stop in (30, 160)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip([job[:2] for job in jobs], pool.map(_second_pair, jobs)))


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_second_start_stops_where_its_pair_holds(second_starts, corner):
    # the 30 ns start reads the 160 ns start's largest pair within 5 mV
    short, long = second_starts[corner, 30], second_starts[corner, 160]
    assert abs(short[2] - long[2]) <= 5e-3, (short, long)
    assert startup.SECOND_STOP == 30e-9 and SECOND_TRAN == f"tran 10p {startup.SECOND_STOP * 1e9:g}n\n"
