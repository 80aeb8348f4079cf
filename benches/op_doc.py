# ==============================================================================
# op_doc.py : operating-point section of the VCO design datasheet
# ==============================================================================
# Runs the op bench's measurement (src/rakcell/operating.py) on the
# committed schematic at four corners, with and without the nmos_quartered
# patch, beside the sizing's predictions at the same f0, and writes section 9
# of doc/vco_design.md between its markers. signoff's op bench runs the same
# code on the netlist it is given.
#
#     python benches/op_doc.py [--jobs N]

import argparse
import concurrent.futures
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from rakcell import bench, operating, sizing            # noqa: E402

DOC     = ROOT / "doc" / "vco_design.md"
RUNS    = ROOT / "build" / "benches" / "op_doc"
PATCH   = ROOT / "tests" / "faults" / "nmos_quartered.patch"
CORNERS = ("tt", "slow", "fast", "ss_cold")
BEGIN, END = "<!-- operating: begin -->", "<!-- operating: end -->"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _run(job):
    corner, top, folder = job
    cells, header = operating.schematic(folder, corner, top)
    return operating.measure(cells, header, folder)[1]


def quartered_designs(folder):
    """A copy of designs/ with the nmos_quartered patch applied."""
    shutil.copytree(ROOT / "designs", folder / "designs")
    subprocess.run(["git", "apply", str(PATCH)], cwd=folder, check=True, capture_output=True)
    return folder


def core_admittance(f0, folder):
    """Re(Y) of the core alone at tt and F0, from the study's deck."""
    deck = sizing.study_deck(sizing.read_design(), "tt", "coupled", frequency=f0)
    return bench.figures(bench.run_deck(deck, folder), ["ac.g_core"], "core study")["ac.g_core"]


# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

def section(design, quartered, admittance, run_name):
    core = sizing.read_design()
    lines = [BEGIN, "", "## 9 Operating point", "",
             f"The op bench, `benches/op.py`, finds the cross-coupled devices by their terminals and runs "
             f"`benches/op.sp` at code 11, VTUNE 0 V and 100 fF on each output, the tank's lowest frequency. "
             f"f0 is where the tank's susceptance crosses zero in `.ac`, k is each PMOS gate's voltage over the "
             f"opposite output's there, and g_tank is the spiral model's conductance at f0. Every figure of this "
             f"section comes from run {run_name} on the committed schematic.", "",
             "Table 9.1 gives the operating point at each corner, with the sizing's alpha_g and gm ratio at "
             "the same f0 beside it.", "",
             "Table 9.1 Operating point",
             "",
             "| Corner | f0 (GHz) | gm_n (mS) | gm_p (mS) | k | g_tank (mS) | alpha_g | sizing | gm_ratio | sizing "
             "| device ratio | tail (mA) | headroom (mV) | tail margin (mV) | switch drop (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        v = design[corner]
        p = sizing.predict(core, corner, frequency=v["f0_ghz"] * 1e9)
        lines.append(f"| {corner} | {v['f0_ghz']:.3f} | {v['gm_n_ms']:.2f} | {v['gm_p_ms']:.2f} | {v['k']:.3f} "
                     f"| {v['g_tank_ms']:.3f} | {v['alpha_g']:.2f} | {p.alpha:.2f} | {v['gm_ratio']:.3f} "
                     f"| {p.ratio:.3f} | {v['device_ratio']:.3f} | {v['tail_ma']:.3f} "
                     f"| {v['headroom_v'] * 1e3:.0f} | {v['tail_margin_v'] * 1e3:.0f} "
                     f"| {v['switch_drop_v'] * 1e3:.1f} |")
    tt = design["tt"]
    active = tt["alpha_g"] * tt["g_tank_ms"]
    lines += ["", "Headroom is VDD less the tail node and the tail's Vdsat. The tail margin "
              "is the tail PMOS's own Vsd over its Vdsat, which also loses the EN switch's drop, and the "
              "tail_headroom row holds it to 50 mV.", "",
              f"As a second simulation, the core alone (`benches/core/core_op.sp`) has a differential "
              f"conductance of {admittance * 1e3:.2f} mS at tt and {tt['f0_ghz']:.3f} GHz, against "
              f"(gm_n + k gm_p)/2 = {active:.2f} mS from the op bench's gm, "
              f"{abs(active / (admittance * 1e3) + 1) * 100:.0f}% apart. "
              "`test_alpha_against_the_core_admittance` holds the two within 15%.", "",
              "Section 5 takes g_tank at the sizing's estimate of 2.2 GHz for the lowest band frequency, so its "
              "alpha_g figures are lower than these, which take it at the measured f0.", "",
              "Table 9.2 gives the figures with the nmos_quartered patch applied, beside the sizing's "
              "prediction for the quartered design at the same f0. The sizing puts the PMOS pair out of "
              "saturation there, outside its tables.", "",
              "Table 9.2 NMOS width quartered",
              "",
              "| Corner | alpha_g | sizing | gm_ratio | sizing | device ratio | sizing | tail margin (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    quartered_core = sizing.read_design(RUNS / "quartered" / "designs" / "vco.toml")
    for corner in CORNERS:
        v = quartered[corner]
        p = sizing.predict(quartered_core, corner, frequency=v["f0_ghz"] * 1e9)
        lines.append(f"| {corner} | {v['alpha_g']:.2f} | {p.alpha:.2f} | {v['gm_ratio']:.3f} | {p.ratio:.3f} "
                     f"| {v['device_ratio']:.3f} | {p.device_ratio:.3f} | {v['tail_margin_v'] * 1e3:.0f} |")
    least = min(quartered[corner]["alpha_g"] for corner in CORNERS[:3])
    lines += ["", f"With the NMOS quartered, alpha_g stays at {least:.2f} or more at tt, slow and fast, over the "
              "row's 2, so the fault nmos_quartered is not caught by this design and stands as a listed miss. "
              "The gm ratio leaves 0.8 to 1.25 at every corner, which catches nmos_quartered_balance.", "", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating-point section of doc/vco_design.md")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    run_name = bench.run_name("op_doc", ROOT)

    if RUNS.exists():
        shutil.rmtree(RUNS)
    top = quartered_designs(RUNS / "quartered")
    jobs = ([(corner, None, RUNS / "design" / corner) for corner in CORNERS]
            + [(corner, top, RUNS / "quartered" / corner) for corner in CORNERS])
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(_run, jobs))
        design = dict(zip(CORNERS, results[:len(CORNERS)]))
        quartered = dict(zip(CORNERS, results[len(CORNERS):]))
        admittance = core_admittance(design["tt"]["f0_ghz"] * 1e9, RUNS / "core")
    except (operating.FinderError, bench.SimulationError) as error:
        print(f"op_doc: {error}", file=sys.stderr)
        return 2

    block = section(design, quartered, admittance, run_name)
    bench.write_section(DOC, block, BEGIN, END)
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
