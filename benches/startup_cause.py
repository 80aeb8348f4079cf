# ==============================================================================
# startup_cause.py : what lifts the MIM-coupled nodes at EN
# ==============================================================================
# Runs the start-up deck at fast, code 00, VTUNE 1.2 V and no load on the
# committed views of this tree and of a checkout before the mend, and writes the lift of
# each node that is coupled to the outputs through a MIM and held through rppd
# into doc/startup_sweep.md, with doc/startup_cause.png. The lift is the mean
# over one period, less the node's value before the EN edge.
#
#     python benches/startup_cause.py --before TREE

import argparse
import concurrent.futures
import pathlib
import shutil
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

from rakcell import bench, startup                      # noqa: E402
from rakcell.checks import voltage                      # noqa: E402
import startup_sweep                                    # noqa: E402

DOC    = ROOT / "doc" / "startup_sweep.md"
PLOT   = ROOT / "doc" / "startup_cause.png"
RUNS   = ROOT / "build" / "benches" / "startup_cause"
POINT  = ("fast", "00", 1.2, 0)
PERIOD = 0.37e-9                # s, one period at code 00, about 2.7 GHz
AFTER  = (1, 3, 5, 10, 20, 40, 80)   # ns after the edge
BEGIN, END = "<!-- cause: begin -->", "<!-- cause: end -->"

# node of each tree, before and after the mend
NODES = {
    "output common mode": ("cm", "cm"),
    "varactor gate":      ("xdut.xvar.gp", "xdut.varp"),
    "bit 1 plate":        ("xdut.xbank.p1p", "xdut.xbank.p1p"),
    "bit 1 level":        ("xdut.xbank.l1", "xdut.xbank.l1"),
    "PMOS gate":          ("xdut.gp", "xdut.gp"),
}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def tree_name(tree):
    """'commit HASH' of the checkout TREE, marked where its tree has other changes."""
    return "commit " + bench.run_name("tree", tree).split(" at commit ", 1)[1]


def deck(tree, corner, body):
    """BODY at CORNER on the committed cell views of TREE."""
    views = [tree / "views" / "spice" / f"{name}.spice" for name in startup.CELLS]
    return startup.assemble(body, corner, views, tree, "startup_cause")


def _run(job):
    name, tree = job
    corner, code, vtune, load = POINT
    folder = RUNS / name
    bench.run_deck(deck(tree, corner, startup_sweep.body(code, vtune, load, (tree / "benches" / "startup.sp")
                                                        .read_text())), folder)
    column = 0 if name == "before" else 1
    nets = {"en", "vdd", "outp", "outn"} | {nodes[column] for nodes in NODES.values()} - {"cm"}
    waveform = voltage.read_raw(folder / startup.RAW, nets)
    time = numpy.array(waveform.time)
    series = {net: numpy.array(waveform.voltages[net]) for net in nets}
    series["cm"] = (series["outp"] + series["outn"]) / 2
    edge = startup.reach_time(list(time), list(series["en"]), series["vdd"][0] / 2)
    return time, {label: series[nodes[column]] for label, nodes in NODES.items()}, edge


def mean_over_period(time, values, at):
    """Mean of VALUES over the period that starts AT."""
    inside = (time >= at) & (time < at + PERIOD)
    if not inside.any():
        raise ValueError(f"no point from {at * 1e9:.2f} ns")
    return float(values[inside].mean())


def running_mean(time, values, grid):
    """Mean of VALUES over the period centred on each GRID time, by the trapezoid rule."""
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (values[1:] + values[:-1]) / 2)))
    return (numpy.interp(grid + PERIOD / 2, time, area) - numpy.interp(grid - PERIOD / 2, time, area)) / PERIOD


def lifts(time, series, edge):
    """{label: [lift at each AFTER]}, volts above the value before the edge."""
    table = {}
    for label, values in series.items():
        still = float(values[time < edge - PERIOD].mean())
        table[label] = [mean_over_period(time, values, edge + ns * 1e-9) - still for ns in AFTER]
    return table


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def plot(runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(len(NODES), 2, figsize=(10, 11), sharex=True, sharey="row")
    for column, name in enumerate(("before", "after")):
        time, series, edge = runs[name]
        shown = time < edge + 60e-9
        for row, (label, values) in enumerate(series.items()):
            axis = axes[row][column]
            axis.plot((time[shown] - edge) * 1e9, values[shown], linewidth=0.3, color="0.6")
            grid = numpy.arange(time[0] + PERIOD / 2, edge + 60e-9, PERIOD / 4)
            axis.plot((grid - edge) * 1e9, running_mean(time, values, grid), linewidth=1.2, color="C0")
            axis.set_title(f"{label}, {name} the mend", fontsize=9)
            axis.set_ylabel("V")
            axis.grid(True, linewidth=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("ns after the EN edge")
    figure.suptitle("fast, code 00, VTUNE 1.2 V, no load: node and its mean over one period", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=110)


def section(runs, run_name, before_name):
    lines = [BEGIN, "",
             f"Table 3 gives run {run_name}, at fast, code 00, VTUNE 1.2 V and no load, on the design before "
             f"the mend ({before_name}) and after it. Each figure is a node's mean over one period, less its "
             "value before the EN edge. Figure `doc/startup_cause.png` draws the waveforms.", "",
             "Table 3 Lift of each node after the EN edge (V)", "",
             "| Node | Design | " + " | ".join(f"{ns} ns" for ns in AFTER) + " |",
             "|---|---|" + "---|" * len(AFTER)]
    for label in NODES:
        for name in ("before", "after"):
            row = lifts(*runs[name])[label]
            lines.append(f"| {label} | {name} | " + " | ".join(f"{value:+.3f}" for value in row) + " |")
    lines += ["", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lift of the MIM-coupled nodes at EN")
    parser.add_argument("--before", type=pathlib.Path, required=True, help="checkout of the design before the mend")
    arguments = parser.parse_args(argv)
    run_name = bench.run_name("startup_cause", ROOT)
    before_name = tree_name(arguments.before)

    if RUNS.exists():
        shutil.rmtree(RUNS)
    jobs = [("before", arguments.before.resolve()), ("after", ROOT)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(("before", "after"), pool.map(_run, jobs)))

    plot(runs)
    block = section(runs, run_name, before_name)
    bench.write_section(DOC, block, BEGIN, END)
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
