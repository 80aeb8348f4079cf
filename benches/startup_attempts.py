# ==============================================================================
# startup_attempts.py : each attempt at the EN-edge mend, re-run
# ==============================================================================
# Applies each attempt of doc/startup_sweep.md section 4 as an edit to the
# committed cell views of a checkout before the mend, runs the start-up deck
# at six points of the sweep at tt, slow and fast, and writes the largest
# pair of each attempt between the document's markers. An ideal RELEASE is a
# pulse source at the bench, which only an attempt may use.
#
#     python benches/startup_attempts.py --before TREE [--jobs N]

import argparse
import concurrent.futures
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

from rakcell import bench, startup                      # noqa: E402
from rakcell.checks import voltage                      # noqa: E402
import startup_cause                                    # noqa: E402
import startup_sweep                                    # noqa: E402

DOC     = ROOT / "doc" / "startup_sweep.md"
RUNS    = ROOT / "build" / "benches" / "startup_attempts"
CORNERS = ("tt", "slow", "fast")
POINTS  = (("00", 1.2, 0), ("00", 0.0, 0), ("01", 0.0, 0), ("10", 0.0, 100), ("11", 0.0, 100), ("11", 1.2, 0))
BEGIN, END = "<!-- attempts: begin -->", "<!-- attempts: end -->"

# ------------------------------------------------------------------------------
# Attempts, as edits of the views before the mend
# ------------------------------------------------------------------------------

VARACTOR_PORTS = (".subckt varactor OUTP OUTN VTUNE VBIAS VSS\n", ".subckt varactor OUTP OUTN VTUNE VBIAS VSS VDD HOLD\n"
                  "XBP GP HOLD VBIAS VDD sg13_lv_pmos w=10u l=0.13u ng=2\n"
                  "XBN GN HOLD VBIAS VDD sg13_lv_pmos w=10u l=0.13u ng=2\n")
VARACTOR_HOLD  = [("varactor.spice", *VARACTOR_PORTS),
                  ("vco.spice", "XVAR  OUTP OUTN VTUNE VBIAS VSS varactor\n",
                   "XVAR  OUTP OUTN VTUNE VBIAS VSS VDD release varactor\n")]
PLATES_FROM_OUTPUTS = [edit for k in "01" for edit in (
    ("bank.spice", f"XRT{k}  VDD L{k} VSS rppd w=0.5u l=24u b=11\n", f"XRT{k}  OUTP L{k} VSS rppd w=0.5u l=24u b=11\n"),
    ("bank.spice", f"XRB{k}  L{k} VSS VSS rppd w=0.5u l=24u b=23\n", f"XRB{k}  OUTN L{k} VSS rppd w=0.5u l=24u b=11\n"))]
PLATES_AT_HALF = [("bank.spice", f"XRB{k}  L{k} VSS VSS rppd w=0.5u l=24u b=23\n",
                   f"XRB{k}  L{k} VSS VSS rppd w=0.5u l=24u b=11\n") for k in "01"]

ATTEMPTS = {
    "A0": ("none, the design before the mend", [], None),
    "A1": ("varactor gates held by 10 um PMOS until an ideal RELEASE 15 ns after EN", VARACTOR_HOLD, 15),
    "A2": ("off plates' divider legs from OUTP and OUTN, no hold", PLATES_FROM_OUTPUTS, None),
    "A3": ("A1 with the off plates' divider legs from OUTP and OUTN", VARACTOR_HOLD + PLATES_FROM_OUTPUTS, 15),
    "A4": ("A1 with off plates at VDD/2", VARACTOR_HOLD + PLATES_AT_HALF, 15),
    "A5": ("A4 with RELEASE 8 ns after EN", VARACTOR_HOLD + PLATES_AT_HALF, 8),
    "A6": ("A4 with RELEASE 5 ns after EN", VARACTOR_HOLD + PLATES_AT_HALF, 5),
}


def edited(tree, folder, edits):
    """Copies of TREE's committed cell views in FOLDER with EDITS made, each found once."""
    folder.mkdir(parents=True, exist_ok=True)
    texts = {name: (tree / "views" / "spice" / f"{name}.spice").read_text() for name in startup.CELLS}
    for file, old, new in edits:
        name = file.removesuffix(".spice")
        if texts[name].count(old) != 1:
            raise RuntimeError(f"{file} of {tree} does not hold '{old.strip()}' once")
        texts[name] = texts[name].replace(old, new)
    for name, text in texts.items():
        (folder / f"{name}.spice").write_text(text)
    return [folder / f"{name}.spice" for name in startup.CELLS]


def _run(job):
    attempt, tree, corner, (code, vtune, load) = job
    _, edits, release = ATTEMPTS[attempt]
    folder = RUNS / f"{attempt}_{startup_sweep.point_name(corner, code, vtune, load)}"
    views = edited(tree, folder, edits)
    body = startup_sweep.body(code, vtune, load, (tree / "benches" / "startup.sp").read_text())
    body = body.replace("save vdd#branch", "save vdd#branch vbias release" if release else "save vdd#branch")
    if release:
        source = f".global release\nVRELEASE release 0 dc 0 pulse(0 {{vdd}} {2 + release:g}n 100p 100p 1 2)\n"
        body = body.replace("VDD   vdd   0 dc {vdd}\n", "VDD   vdd   0 dc {vdd}\n" + source)
    bench.run_deck(startup.assemble(body, corner, views, tree, f"startup_attempts {attempt}"), folder)
    device, peak = voltage.check(folder / "deck.cir", folder / startup.RAW).worst
    try:
        found = startup.read(folder / startup.RAW)
    except startup.StartupError:
        found = None
    waveform = voltage.read_raw(folder / startup.RAW, {"outp", "outn"})
    still = [k for k, t in enumerate(waveform.time) if t < startup.EDGE_START]
    common = sum(waveform.voltages["outp"][k] + waveform.voltages["outn"][k] for k in still) / (2 * len(still))
    return job, device.name, peak, found, common


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def section(results, run_name, before_name):
    lines = [BEGIN, "",
             f"Table 4 gives run {run_name}, made on the cell views of {before_name} with each attempt's edits. "
             f"The points are code, VTUNE and load of {', '.join(f'{c}/{v:g} V/{l} fF' for c, v, l in POINTS)}. "
             "Each corner's column gives the largest pair over those points, with the device at fast. The last "
             "two columns give, at tt, code 11, VTUNE 0 V and 100 fF, the final frequency and the outputs' "
             "common mode before the EN edge.", "",
             "Table 4 Largest pair of each attempt", "",
             "| Attempt | Change | tt (V) | slow (V) | fast (V) | Device at fast | Slowest start (ns) "
             "| Code 11 (GHz) | Outputs before EN (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for attempt, (text, _, _) in ATTEMPTS.items():
        row = {}
        slowest = 0.0
        for (name, _, corner, point), device, peak, found, common in results:
            if name != attempt:
                continue
            if corner not in row or peak.volts > row[corner][1].volts:
                row[corner] = (device, peak)
            slowest = max(slowest, found.nanoseconds if found else float("inf"))
            if corner == "tt" and point == ("11", 0.0, 100):
                frequency = f"{found.frequency / 1e9:.4f}" if found else "none"
                before = common
        device = row["fast"][0].removeprefix("xdut.")
        lines.append(f"| {attempt} | {text} | " + " | ".join(f"{row[c][1].volts:.3f}" for c in CORNERS)
                     + f" | {device} {row['fast'][1].pair} | {slowest:.2f} | {frequency} | {before:.3f} |")
    lines += ["", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="each attempt at the EN-edge mend")
    parser.add_argument("--before", type=pathlib.Path, required=True, help="checkout of the design before the mend")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    run_name = bench.run_name("startup_attempts", ROOT)
    tree = arguments.before.resolve()
    before_name = startup_cause.tree_name(tree)

    if RUNS.exists():
        shutil.rmtree(RUNS)
    jobs = [(attempt, tree, corner, point) for attempt in ATTEMPTS for corner in CORNERS for point in POINTS]
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(_run, jobs))

    block = section(results, run_name, before_name)
    bench.write_section(DOC, block, BEGIN, END)
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
