# ==============================================================================
# startup_doc.py : start-up section of the VCO design datasheet
# ==============================================================================
# Runs benches/startup.sp through src/rakcell/startup.py on the committed
# design at four corners, and once at tt without its noise source, and
# writes section 10 of doc/vco_design.md between its markers.
#
#     python benches/startup_doc.py [--jobs N]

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

DOC     = ROOT / "doc" / "vco_design.md"
RUNS    = ROOT / "build" / "benches" / "startup_doc"
CORNERS = ("tt", "slow", "fast", "ss_cold")
LIMIT   = voltage.LIMIT         # V, the startup_device_voltage row
BEGIN, END = "<!-- startup: begin -->", "<!-- startup: end -->"

# the deck's noise source, removed for the quiet run
NOISE_LINE = "ANOISE %id([outn outp]) startup_noise\n"


def _run(job):
    corner, quiet = job
    body = startup.DECK.read_text()
    if quiet:
        if body.count(NOISE_LINE) != 1:
            raise startup.StartupError("benches/startup.sp does not hold its noise source once")
        body = body.replace(NOISE_LINE, "")
    start = time.perf_counter()
    try:
        found, starts = startup.run(corner, RUNS / (corner + ("_quiet" if quiet else "")), body)
    except startup.StartupError as error:
        return None, str(error), time.perf_counter() - start
    return (found, starts), None, time.perf_counter() - start


def release_delay(corner):
    """ns from EN through VDD/2 to RELEASE through VDD/2 in the corner's run."""
    waveform = voltage.read_raw(RUNS / corner / startup.RAW, {"en", "vdd", "xdut.release"})
    times, level = list(waveform.time), waveform.voltages["vdd"][0] / 2
    edge = startup.reach_time(times, list(waveform.voltages["en"]), level)
    released = startup.reach_time(times, list(waveform.voltages["xdut.release"]), level)
    if edge is None or released is None:
        raise startup.StartupError(f"EN or RELEASE never rises through VDD/2 at {corner}")
    return (released - edge) * 1e9


def noise_facts():
    """{key: value} of the noise file's header lines."""
    facts = {}
    for line in startup.NOISE.read_text().splitlines()[:12]:
        words = line.lstrip("# ").split(None, 1)
        if len(words) == 2:
            facts[words[0]] = words[1]
    return facts


def section(results, quiet, spent, run_name):
    facts = noise_facts()
    lines = [BEGIN, "", "## 10 Start-up", "",
             "The start-up bench, `benches/startup.sp`, starts the VCO from its operating point with EN low at "
             "code 11, VTUNE 0 V and 100 fF on each output, and raises EN at 2 ns. From the edge on, a noise "
             "current from `benches/startup/noise.txt` drives the tank. That file holds white Gaussian noise in "
             f"10 ps steps from seed {facts.get('seed', 'unknown')}, at the density of "
             f"{float(facts.get('density_a_rthz', 'nan')) * 1e12:.3f} pA/rtHz that `.noise` gives across the tank "
             f"with EN low at tt ({facts.get('run', 'run unknown')}). Every other figure of this section comes "
             f"from run {run_name}.", "",
             "Table 10.1 gives the time from the EN edge to 90% of the final differential amplitude, that "
             "amplitude, and the largest terminal-pair voltage of any device over the whole run.", "",
             "Table 10.1 Start-up",
             "",
             "| Corner | Start-up (ns) | Final amplitude (V) | Frequency (GHz) | Largest pair (V) | Device | At (ns) |",
             "|---|---|---|---|---|---|---|"]
    over = []
    for corner in CORNERS:
        found, starts = results[corner]
        device, peak = starts.first.worst
        lines.append(f"| {corner} | {found.nanoseconds:.2f} | {found.final:.3f} | {found.frequency / 1e9:.4f} "
                     f"| {peak.volts:.3f} | {device.name} {peak.pair} | {peak.time * 1e9:.2f} |")
    lines += ["", f"The bench then starts again at {startup.SECOND_POINT}, the worst point of the sweep in "
              f"`doc/startup_sweep.md`, for {startup.SECOND_STOP * 1e9:g} ns. Table 10.2 gives its largest pair, "
              "and the larger of the two starts, which the startup_device_voltage row takes, with its margin to "
              "the 1.65 V rating.", "",
              "Table 10.2 Largest pair of both starts", "",
              "| Corner | Second start (V) | Device | At (ns) | Row figure (V) | Start | Margin (V) |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found, starts = results[corner]
        device, peak = starts.second.worst
        start, _, worst = starts.worst
        lines.append(f"| {corner} | {peak.volts:.3f} | {device.name} {peak.pair} | {peak.time * 1e9:.2f} "
                     f"| {worst.volts:.3f} | {start} | {LIMIT - worst.volts:.3f} |")
        if worst.volts > LIMIT:
            over.append(f"{corner} ({worst.volts:.3f} V in the {start} start)")
    delays = ", ".join(f"{release_delay(corner):.2f} ns at {corner}" for corner in CORNERS)
    lines += ["", f"The varactor gates are held at VBIAS until RELEASE rises, {delays}."]
    lines.append("")
    if over:
        lines += [f"The largest pair voltage exceeds the 1.65 V rating at {', '.join(over)}. "
                  "signoff/pending lists the row.", ""]
    tt = results["tt"][0].nanoseconds
    if quiet is None:
        lines.append(f"Without the noise source the run at tt gives no figure, against {tt:.2f} ns with it.")
    else:
        lines.append(f"Without the noise source the run at tt starts in {quiet.nanoseconds:.2f} ns, from the "
                     f"simulator's own asymmetry at the edge, against {tt:.2f} ns with it, so the source and "
                     "not that asymmetry sets the figure.")
    total = (startup.STOP + startup.SECOND_STOP) * 1e9
    lines += ["", f"One run of both starts, {total:g} ns in all, took {min(spent):.1f} to {max(spent):.1f} s of "
              "one thread in this run, with the voltage checks.", "", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up section of doc/vco_design.md")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    run_name = bench.run_name("startup_doc", ROOT)

    if RUNS.exists():
        shutil.rmtree(RUNS)
    jobs = [(corner, False) for corner in CORNERS] + [("tt", True)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        outputs = list(pool.map(_run, jobs))
    # the quiet run may fail only by not starting
    failed = [f"{corner}: {error}" for (corner, quiet), (_, error, _) in zip(jobs, outputs)
              if error and (not quiet or "no start" not in error)]
    if failed:
        print("startup_doc: " + "; ".join(failed), file=sys.stderr)
        return 2
    results = {corner: output[0] for (corner, quiet), output in zip(jobs, outputs) if not quiet}
    quiet = outputs[-1][0][0] if outputs[-1][0] else None
    spent = [output[2] for output in outputs]

    block = section(results, quiet, spent, run_name)
    bench.write_section(DOC, block, BEGIN, END)
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
