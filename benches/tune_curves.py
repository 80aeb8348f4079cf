# ==============================================================================
# tune_curves.py : datasheet form of the tuning bench, curves and tables
# ==============================================================================
# Runs benches/tune.sp on the VCO's schematic with seven VTUNE points per code,
# denser below 0.6 V, at tt, slow, fast and the ss -40 C crossing and both
# loads, and writes doc/tune_curves.png and the tuning section of
# doc/vco_design.md between its markers.
#
#     python benches/tune_curves.py [--jobs N]

import argparse
import concurrent.futures
import pathlib
import re
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from rakcell import bench, plan, settle, sizing, tune  # noqa: E402

RUNS    = ROOT / "build" / "benches" / "tune_curves"
DECK    = ROOT / "benches" / "tune.sp"
DOC     = ROOT / "doc" / "vco_design.md"
PLOT    = ROOT / "doc" / "tune_curves.png"
VTUNES  = (0.0, 0.15, 0.3, 0.45, 0.6, 0.9, 1.2)
CORNERS = ("tt", "slow", "fast", "ss_cold")
LOADS   = ("0", "100f")
BEGIN, END = "<!-- tuning: begin -->", "<!-- tuning: end -->"
NETLISTS = ("vco", "bias", "varactor", "bank")


def deck(corner, load, code):
    """The CI deck with one load and code, seven VTUNE points and no waveform files."""
    try:
        text = tune.narrowed(DECK.read_text(), load, code, VTUNES)
    except tune.TuneError as error:
        raise SystemExit(f"tune_curves: {error}") from None
    text = re.sub(r"^\s*write tune_.*$", "", text, flags=re.MULTILINE)
    includes = [ROOT / "models" / "inductor.lib"] + [ROOT / "build" / "spice" / f"{n}.spice" for n in NETLISTS]
    header = bench.corner_header(corner) + f".param vdd={bench.CORNERS[corner]['vdd']!r}\n"
    return (f"* tune curves at {corner}\n" + header
            + "".join(f".include {path}\n" for path in includes) + text)


def _run(job):
    corner, load, code = job
    folder = RUNS / corner / f"{load}_{code}"
    start = time.perf_counter()
    bench.run_deck(deck(corner, load, code), folder)
    spent = time.perf_counter() - start
    return [tune.read_run(path) for path in sorted(folder.glob("tune_*.txt"))], spent


def plot(results, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(10, 7.5), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        for load, style in (("0", "-"), ("100f", "--")):
            for code in ("00", "01", "10", "11"):
                runs = sorted((r for r in results[corner] if r.load == load and r.code == code),
                              key=lambda r: r.vtune)
                axis.plot([r.vtune for r in runs], [r.frequency / 1e9 for r in runs], style,
                          label=f"code {code}, {'no load' if load == '0' else '100 fF'}")
        axis.axhspan(2.44, 2.59, color="0.9")
        axis.set_title(corner)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("VTUNE (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("frequency (GHz)")
    axes[0, 0].legend(fontsize=6, ncol=2)
    figure.suptitle("VCO schematic, tuning bench datasheet form; band 2.44 to 2.59 GHz shaded")
    figure.text(0.01, 0.005, f"benches/tune_curves.py, run {run_name}", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    figure.savefig(PLOT, dpi=100)


def section(results, spent, run_name):
    shifts = tomllib.loads(plan.CORRECTIONS.read_text())
    lines = [BEGIN, "", "## 8 Tuning", "",
             f"The tuning bench, `benches/tune.sp`, runs on the VCO's schematic. Every figure of this section "
             f"comes from run {run_name}, the datasheet form with VTUNE at "
             f"{', '.join(f'{v:g}' for v in VTUNES)} V; the CI form keeps only 0 and 1.2 V and is the one "
             "signoff judges. Figure `doc/tune_curves.png` draws the curves.", "",
             "Table 8.1 gives each corner's sub-bands and coverage at both loads.", "",
             "Table 8.1 Sub-bands (GHz) and coverage", "",
             "| Corner | Load | 00 | 01 | 10 | 11 | Coverage | Least swing (V) | Most supply (mA) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for load in LOADS:
            bands = dict(zip(("00", "01", "10", "11"), tune.sub_bands(results[corner], load)))
            runs = [r for r in results[corner] if r.load == load]
            cells = " | ".join(f"{low / 1e9:.3f} to {high / 1e9:.3f}" for low, high in bands.values())
            lines.append(f"| {corner} | {'none' if load == '0' else '100 fF'} | {cells} "
                         f"| {tune.coverage(bands.values()):.1f}% | {min(r.swing for r in runs):.3f} "
                         f"| {max(r.supply for r in runs) * 1e3:.3f} |")
    lines += ["", "Table 8.2 gives each corner's shift against tt as the plan first predicted it and as the "
              "bench measured it, and the extra differential capacitance the bench shows beyond the plan's "
              "parts and core. `rakcell size` adds that capacitance at each corner (fourth review, U5); "
              "`models/tune_shifts.toml` holds it with the run that measured it. The last two columns give the "
              "committed design's least band-edge margin at each corner as the plan sees it without the "
              "measured capacitance and with it, L 2% off and the leads counted.", "",
              "Table 8.2 Shifts and the measured extra capacitance", "",
              "| Corner | Shift, plan | Shift, measured | Extra C (fF) | Spread over runs (fF) "
              "| Least edge margin, plan before | after |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        entry = shifts["corner"][corner]
        lines.append(f"| {corner} | {100 * (entry['shift_predicted'] - 1):+.2f}% | "
                     f"{100 * (entry['shift_measured'] - 1):+.2f}% | {entry['extra_ff']:.1f} | "
                     f"{entry['least_ff']:.1f} to {entry['most_ff']:.1f} | {100 * entry['edge_before']:.2f}% "
                     f"| {100 * entry['edge_after']:.2f}% |")
    lines += ["", "Table 8.3 gives the measured edge margins of the committed design: code 11's lowest "
              "frequency below 2.44 GHz with no load, and code 00's highest above 2.59 GHz with 100 fF, "
              "as fractions of the edge. The schematic has no leads and the model's own L, so these "
              "margins lack the plan's 2% on L and the leads' 15 pH.", "",
              "Table 8.3 Measured edge margins", "", "| Corner | Band bottom | Band top |", "|---|---|---|"]
    for corner in CORNERS:
        runs = results[corner]
        low = min(r.frequency for r in runs if r.load == "0" and r.code == "11")
        high = max(r.frequency for r in runs if r.load == "100f" and r.code == "00")
        lines.append(f"| {corner} | {100 * (plan.BAND[0] / low - 1):.2f}% | {100 * (high / plan.BAND[1] - 1):.2f}% |")
    every = [run for corner in CORNERS for run in results[corner]]
    tune.settled(every)
    largest = {name: max(abs(run.drift[name]) for run in every) for name in settle.LIMITS}
    lines += ["", f"Every run's last 10 ns agree with its 10 ns from 40 ns within the drift limits. The largest "
              f"drifts over all {len(every)} runs are {100 * largest['frequency']:.4f}% in frequency, "
              f"{100 * largest['amplitude']:.3f}% in amplitude and {100 * largest['supply']:.3f}% in supply "
              f"current, against {100 * settle.LIMITS['frequency']:g}%, {100 * settle.LIMITS['amplitude']:g}% "
              f"and {100 * settle.LIMITS['supply']:g}%."]
    per = [seconds / len(VTUNES) for seconds in spent]
    lines += ["", f"One tuning transient of 70 ns on the schematic took {min(per):.1f} to {max(per):.1f} s of one "
              f"thread in this run, {sum(spent) / 60:.1f} CPU minutes for all {len(spent) * len(VTUNES)}. The "
              "CI budget allows 15 minutes on 2 cores for the whole spec step on the extracted netlists.",
              "", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet form of the tuning bench")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    name = bench.run_name("tune_curves", ROOT)
    run_name = name

    jobs = [(c, l, code) for c in CORNERS for l in LOADS for code in ("00", "01", "10", "11")]
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        outputs = list(pool.map(_run, jobs))
    results = {c: [] for c in CORNERS}
    spent = []
    for (corner, _, _), (runs, seconds) in zip(jobs, outputs):
        results[corner] += runs
        spent.append(seconds)

    plot(results, run_name)
    block = section(results, spent, run_name)
    bench.write_section(DOC, block, BEGIN, END)
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
