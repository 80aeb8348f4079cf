# ==============================================================================
# startup_sweep.py : start-up over codes, VTUNE ends and loads
# ==============================================================================
# Runs benches/startup.sp at each bank code, both VTUNE ends and both loads,
# at tt, slow and fast, with only VT, VB0, VB1 and the load capacitors
# changed, and writes the largest terminal pair of each start between the
# markers of doc/startup_sweep.md named by --section. CI runs the committed
# start and the sweep's worst point, not this sweep.
#
#     python benches/startup_sweep.py --section before|after [--jobs N]

import argparse
import concurrent.futures
import pathlib
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from rakcell import bench, startup                      # noqa: E402
from rakcell.checks import voltage                      # noqa: E402

DOC     = ROOT / "doc" / "startup_sweep.md"
RUNS    = ROOT / "build" / "benches" / "startup_sweep"
CORNERS = ("tt", "slow", "fast")
CODES   = ("00", "01", "10", "11")
VTUNES  = (0.0, 1.2)            # V
LOADS   = (0, 100)              # fF on each output

# the deck's second start, which the sweep leaves out; a deck from before
# the second start holds none
SECOND = ("* second start\n", 'echo "second start done"\n')
PLATES = 30e-9                  # s, window of the least off-plate voltage before the stop

# the deck's lines that a point replaces
LINES = {"VT":  "VT    vtune 0 dc 0\n",
         "VB0": "VB0   b0    0 dc {vdd}\n",
         "VB1": "VB1   b1    0 dc {vdd}\n",
         "CLP": "CLP   outp 0 100f\n",
         "CLN": "CLN   outn 0 100f\n"}


# ------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------

def body(code, vtune, load, text=None):
    """The start-up deck at CODE, VTUNE and LOAD fF on each output."""
    text = startup.DECK.read_text() if text is None else text
    begin, end = SECOND
    if text.count(begin) or text.count(end):
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise startup.StartupError("benches/startup.sp does not hold its second start once")
        text = text[:text.index(begin)] + text[text.index(end) + len(end):]
    for name, line in LINES.items():
        if text.count(line) != 1:
            raise startup.StartupError(f"benches/startup.sp does not hold '{line.strip()}' once")
    bits = {"VB0": code[1] == "1", "VB1": code[0] == "1"}
    text = text.replace(LINES["VT"], f"VT    vtune 0 dc {vtune:g}\n")
    for name, on in bits.items():
        text = text.replace(LINES[name], LINES[name] if on else LINES[name].replace("{vdd}", "0"))
    for name in ("CLP", "CLN"):
        text = text.replace(LINES[name], LINES[name].replace("100f", f"{load}f") if load else "")
    return text


def point_name(corner, code, vtune, load):
    return f"{corner}_{code}_{vtune:g}_{load}"


def least_plate(raw, code):
    """Least voltage of an off bit's plates over the last PLATES of RAW; None at code 11."""
    nets = {f"xdut.xbank.p{k}{side}" for k in (0, 1) if code[1 - k] == "0" for side in "pn"}
    if not nets:
        return None
    waveform = voltage.read_raw(raw, nets)
    first = next(k for k, t in enumerate(waveform.time) if t >= startup.STOP - PLATES)
    return min(min(waveform.voltages[net][first:]) for net in nets)


def _run(job):
    corner, code, vtune, load = job
    folder = RUNS / point_name(*job)
    start = time.perf_counter()
    text = startup.deck(body(code, vtune, load), corner, folder)
    try:
        bench.run_deck(text, folder)
        report = voltage.check(folder / "deck.cir", folder / startup.RAW)
        plate = least_plate(folder / startup.RAW, code)
    except (bench.SimulationError, voltage.VoltageError, KeyError, StopIteration) as error:
        return job, None, None, f"no voltage report: {error}", time.perf_counter() - start
    try:
        found = startup.read(folder / startup.RAW)
    except startup.StartupError as error:
        return job, (report, plate), None, str(error), time.perf_counter() - start
    return job, (report, plate), found, None, time.perf_counter() - start


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def section(name, results, run_name, spent):
    begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
    lines = [begin, "",
             f"Table {'1' if name == 'before' else '2'} gives run {run_name}, at each corner, code, VTUNE end and "
             "load, with the largest pair of any device, the device and pair, its time after the EN edge, the "
             f"start-up time, and the least voltage of an off bit's plates over the last {PLATES * 1e9:g} ns.", "",
             f"Table {'1' if name == 'before' else '2'} Largest pair over the start, {name} the mend", "",
             "| Corner | Code | VTUNE (V) | Load (fF) | Largest pair (V) | Device | After edge (ns) | "
             "Start-up (ns) | Least off plate (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    worst = {}
    for (corner, code, vtune, load), (report, plate), found, error in results:
        device, peak = report.worst
        edge = found.edge if found else startup.EDGE_START + startup.EDGE_RISE / 2
        timed = f"{found.nanoseconds:.2f}" if found else "none"
        least = "none" if plate is None else f"{plate:.3f}"
        lines.append(f"| {corner} | {code} | {vtune:.1f} | {load} | {peak.volts:.3f} | "
                     f"{device.name.removeprefix('xdut.')} {peak.pair} | {(peak.time - edge) * 1e9:.1f} | {timed} "
                     f"| {least} |")
        if corner not in worst or peak.volts > worst[corner][0]:
            worst[corner] = (peak.volts, code, vtune, load)
    lines.append("")
    for corner in CORNERS:
        volts, code, vtune, load = worst[corner]
        lines.append(f"- At {corner} the largest pair is {volts:.3f} V, at code {code}, VTUNE {vtune:.1f} V and "
                     f"{load} fF, {voltage.LIMIT - volts:+.3f} V from the 1.65 V rating.")
    failed = [f"{point_name(*job)} ({error})" for job, _, _, error in results if error]
    if failed:
        lines += ["", "These starts gave no start-up figure: " + ", ".join(failed) + "."]
    lines += ["", f"Each start of 160 ns took {min(spent):.1f} to {max(spent):.1f} s of one thread.", "", end]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up over codes, VTUNE ends and loads")
    parser.add_argument("--section", choices=("before", "after"), required=True)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    run_name = bench.run_name("startup_sweep", ROOT)

    if RUNS.exists():
        shutil.rmtree(RUNS)
    jobs = [(corner, code, vtune, load) for corner in CORNERS for code in CODES
            for vtune in VTUNES for load in LOADS]
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        outputs = list(pool.map(_run, jobs))
    broken = [f"{point_name(*job)}: {error}" for job, report, _, error, _ in outputs if report is None]
    if broken:
        print("startup_sweep: " + "; ".join(broken), file=sys.stderr)
        return 2

    results = [(job, report, found, error) for job, report, found, error, _ in outputs]
    block = section(arguments.section, results, run_name, [output[-1] for output in outputs])
    bench.write_section(DOC, block, f"<!-- {arguments.section}: begin -->", f"<!-- {arguments.section}: end -->")
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
