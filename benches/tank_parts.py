# ==============================================================================
# tank_parts.py : varactor and bank characterisation at four corners
# ==============================================================================
# Runs the decks of benches/tank on the cells' netlists (the built schematic
# views unless --netlists names another folder), writes doc/tank_parts.md and
# doc/tank_cv.png, and exits 1 when a finding's limit is missed.
#
#     python benches/tank_parts.py [--netlists build/spice] [--jobs N]

import argparse
import concurrent.futures
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from rakcell import bench, cells, sizing, tank     # noqa: E402
from rakcell.checks import voltage                 # noqa: E402

RUNS = ROOT / "build" / "benches" / "tank"


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

def _levels(corner, code):
    vdd = bench.CORNERS[corner]["vdd"]
    return {"VDD": vdd, "B1": vdd if code[0] == "1" else 0, "B0": vdd if code[1] == "1" else 0}


def jobs(netlists):
    """(key, job) pairs; a job is what tank._run takes."""
    varactor = netlists / "varactor.spice"
    bank     = netlists / "bank.spice"
    listed   = []
    for corner in tank.SWINGS:
        folder = RUNS / corner
        swing  = tank.SWINGS[corner]
        listed.append((("mim", corner), ("mim_ac", corner, varactor, {"SIDE": tank.MIM_SIDE},
                                            folder / "mim", None)))
        listed.append((("core", corner), ("core", corner, None, None, folder / "core", None)))
        listed.append((("varactor_ac", corner), ("varactor_ac", corner, varactor, {
            "VBIAS": tank.VBIAS, "VCMS": " ".join(map(str, tank.VCMS)),
            "VTUNES": " ".join(map(str, tank.VTUNES))}, folder / "varactor_ac", None)))
        listed.append((("varactor_fine", corner), ("varactor_ac", corner, varactor, {
            "VBIAS": tank.VBIAS, "VCMS": str(tank.VCM_LARGE),
            "VTUNES": " ".join(map(str, tank.FINE_VTUNES))}, folder / "varactor_fine", None)))

        # large-signal C at the slow swing and at the tuning bench's swing, and
        # the voltage runs at the corner's swing
        stop   = (tank.VARACTOR_SETTLE + tank.VARACTOR_PERIODS * tank.PERIOD) * 1e9
        settle = stop - (tank.VARACTOR_PERIODS + 0.5) * tank.PERIOD * 1e9
        cases  = [("large", vt, tank.SLOW_SWING) for vt in tank.VTUNES]
        cases += [("tuning", vt, tank.TUNING_SWINGS[corner]) for vt in tank.VTUNES]
        cases += [("voltage", vt, swing) for vt in (0.0, 1.2)]
        for kind, vtune, peak in cases:
            listed.append(((f"varactor_{kind}", corner, vtune), ("varactor_tran", corner, varactor, {
                "VBIAS": tank.VBIAS, "VCM": tank.VCM_LARGE, "AMPLITUDE": peak / 2, "VTUNE": vtune,
                "STOP": f"{stop:.4f}n", "SETTLE": f"{settle:.4f}n"},
                folder / f"varactor_{kind}_{vtune}", "current.txt")))

        for code in tank.CODES:
            bit = 0 if code[1] == "1" else 1
            listed.append((("bank_ac", corner, code), ("bank_ac", corner, bank, {
                "VCM": tank.VCM_LARGE, **_levels(corner, code), "PLATE": f"p{bit}", "SWITCH": f"xs{bit}"},
                folder / f"bank_ac_{code}", None)))
            total = tank.BANK_PERIODS * tank.PERIOD * 1e9
            last  = total - (tank.VARACTOR_PERIODS + 0.5) * tank.PERIOD * 1e9
            for kind, start, write in (("figures", 0.0, "*"), ("voltage", last, "write waves.raw")):
                listed.append(((f"bank_{kind}", corner, code), ("bank_tran", corner, bank, {
                    "VCM": tank.VCM_LARGE, "AMPLITUDE": swing / 2, **_levels(corner, code),
                    "STOP": f"{total:.4f}n", "START": f"{start:.4f}n", "WRITE": write},
                    folder / f"bank_{kind}_{code}", "current.txt")))
    return listed


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _run(job):
    """A tank deck, or the core's study deck at the sized design."""
    if job[0] == "core":
        return bench.run_deck(sizing.study_deck(sizing.read_design(), job[1], "coupled"), job[4])
    return tank._run(job)


def run_all(jobs, workers):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_run, jobs))


def collect(listed, outputs):
    results = dict(zip((key for key, _ in listed), outputs))
    folders = {key: job[4] for key, job in listed}
    table = {}
    for corner in tank.SWINGS:
        swing = tank.SWINGS[corner]
        entry = table.setdefault(corner, {})
        entry["mim"] = bench.figures(results[("mim", corner)], ["mim.c"], f"{corner} mim")["mim.c"]
        core_figures = bench.figures(results[("core", corner)], sizing.FIGURES, f"{corner} core")
        entry["core"] = core_figures["ac.b_core"] / (2 * math.pi * sizing.STUDY_FREQUENCY)

        points = tank.ac_points(results[("varactor_ac", corner)], tank.VCMS, tank.VTUNES, f"{corner} varactor_ac")
        entry["ac"] = points
        entry["share"] = {vcm: tank.upper_share({vt: points[(vcm, vt)][0] for vt in tank.VTUNES})
                          for vcm in tank.VCMS}
        fine = tank.ac_points(results[("varactor_fine", corner)], (tank.VCM_LARGE,), tank.FINE_VTUNES,
                              f"{corner} varactor_fine")
        entry["fine"] = [(vt, fine[(tank.VCM_LARGE, vt)][0]) for vt in tank.FINE_VTUNES]
        entry["q_least"] = min(abs(c) * 2 * 3.141592653589793 * tank.FREQUENCY / g
                               for c, g in points.values())

        for kind, peak in (("large", tank.SLOW_SWING), ("tuning", tank.TUNING_SWINGS[corner])):
            curve = {}
            for vt in tank.VTUNES:
                rows = bench.table(results[(f"varactor_{kind}", corner, vt)], 3, f"{corner} varactor_{kind} {vt}")
                curve[vt] = tank.large_signal_capacitance(rows, peak / 2, tank.VARACTOR_PERIODS)
            entry[kind] = curve
        entry["large_share"] = tank.upper_share(entry["large"])

        stresses = []
        for vt in (0.0, 1.2):
            folder = folders[("varactor_voltage", corner, vt)]
            report = voltage.check(folder / "deck.cir", folder / "waves.raw")
            stresses.append(("varactor", f"VTUNE {vt} V", report))

        bank_rows = {}
        for code in tank.CODES:
            figures = bench.figures(results[("bank_ac", corner, code)],
                                    ["bank.c_diff", "bank.g_diff", "switch.gds", "plate.p_v", "supply.i",
                                     "plates.z_real", "plates.z_imag"], f"{corner} bank_ac {code}")
            row = {"c": figures["bank.c_diff"], "q": figures["bank.c_diff"] * 2 * 3.141592653589793
                   * tank.FREQUENCY / figures["bank.g_diff"], "supply": -figures["supply.i"],
                   "plate_dc": figures["plate.p_v"]}
            if code != "00":
                row["r_op"], row["r_ac"] = tank.on_resistance(figures["switch.gds"], figures["plates.z_real"],
                                                              figures["plates.z_imag"])
            rows = bench.table(results[("bank_figures", corner, code)], 8, f"{corner} bank_figures {code}")
            run = [[r[0], r[1], r[2]] for r in rows]
            first  = tank.window_capacitance(run, swing / 2, tank.BANK_EARLY, tank.BANK_WINDOW)
            second = tank.window_capacitance(run, swing / 2, tank.BANK_PERIODS - tank.BANK_WINDOW,
                                             tank.BANK_WINDOW)
            row["drift"] = abs(second - first) / abs(first)
            row["c_large"] = second
            row["plates"] = tank.plates(rows, code, tank.PERIOD)
            folder = folders[("bank_voltage", corner, code)]
            stresses.append(("bank", f"code {code}", voltage.check(folder / "deck.cir", folder / "waves.raw")))
            bank_rows[code] = row
        entry["bank"] = bank_rows
        entry["stress"] = stresses
        entry["swing"] = swing
    return table


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def _ff(value):
    return f"{value * 1e15:.1f}"


def verdicts(table):
    """Each finding's limit, with its worst value, as (text, met)."""
    share = min(min(entry["share"].values()) for entry in table.values())
    large = min(entry["large_share"] for entry in table.values())
    lowest = min(row["plates"].lowest_off for entry in table.values() for row in entry["bank"].values()
                 if row["plates"].lowest_off is not None)
    drift = max(row["drift"] for entry in table.values() for row in entry["bank"].values())
    on_plate = max(abs(v) for row in table["slow"]["bank"].values() for v in row["plates"].on_mean.values())
    worst = max(((report.worst_value, corner, part, case, report) for corner, entry in table.items()
                 for part, case, report in entry["stress"]), key=lambda item: item[0])
    return [
        (f"VTUNE 0.6 to 1.2 V gives {100 * share:.1f}% of the small-signal change "
         f"and {100 * large:.1f}% of the large-signal change, at least 33.3% wanted (finding 3)",
         share >= tank.SHARE_FLOOR and large >= tank.SHARE_FLOOR),
        (f"lowest off-bit plate voltage {lowest * 1e3:.0f} mV, above 0 V wanted (finding 7)", lowest > 0),
        (f"largest capacitance drift between windows {100 * drift:.4f}%, under 0.05% wanted (finding 7)",
         drift < 5e-4),
        (f"largest on-bit plate voltage at slow {on_plate * 1e3:.1f} mV, under 50 mV wanted (T1)", on_plate < 0.05),
        (f"largest terminal-pair voltage {worst[0]:.3f} V on {worst[4].worst_device} ({worst[4].worst_pair}) "
         f"of the {worst[2]} at {worst[1]}, {worst[3]}, at most 1.65 V wanted (S2)", worst[0] <= voltage.LIMIT),
    ]


def document(table, run_name):
    lines = [
        "<!-- generated by benches/tank_parts.py; do not edit -->",
        "",
        "# Tank parts datasheet",
        "",
        f"Every figure here comes from run {run_name}. The decks are in `benches/tank`.",
        "",
        "## 1 Conditions",
        "",
        "The corners are those of the locked limits file. Table 1.1 gives them with each corner's transient swing "
        "for the bank and the voltage runs, and the tuning bench's least swing, at which the varactor's "
        "large-signal C-V is taken a second time for the tuning gain.",
        "",
        "Table 1.1 Corners",
        "",
        "| Corner | MOS | rppd, MIM | VDD (V) | Temperature (C) | Peak differential swing (V) | Tuning swing (V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, setting in ((name, bench.CORNERS[name]) for name in tank.SWINGS):
        lines.append(f"| {corner} | {setting['mos']} | {setting['res']}, {setting['cap']} | {setting['vdd']:.2f} "
                     f"| {setting['temp']:.0f} | {tank.SWINGS[corner]:.1f} | {tank.TUNING_SWINGS[corner]:.2f} |")
    lines += ["", f"The varactor gates are biased at {tank.VBIAS:.2f} V, and the tank nodes sit at a common mode "
              f"of {tank.VCM_LARGE} V in the transients. Frequency is 2.5 GHz throughout.", ""]

    lines += ["## 2 Varactor pair", "",
              "Table 2.1 gives the pair's small-signal differential capacitance, seen at the tank nodes "
              "through the coupling MIMs, at the two ends of the core's common-mode range.", "",
              "Table 2.1 Small-signal differential capacitance (fF)", "",
              "| Corner | VCM (V) | " + " | ".join(f"{vt:.1f} V" for vt in tank.VTUNES) + " | Share above 0.6 V |",
              "|---|---|" + "---|" * len(tank.VTUNES) + "---|"]
    for corner, entry in table.items():
        for vcm in tank.VCMS:
            values = " | ".join(_ff(entry["ac"][(vcm, vt)][0]) for vt in tank.VTUNES)
            lines.append(f"| {corner} | {vcm:.2f} | {values} | {100 * entry['share'][vcm]:.1f}% |")
    lines += ["", f"Table 2.2 gives the effective differential capacitance under the slow swing of "
              f"{tank.SLOW_SWING:.1f} V peak differential, from the fundamental of the current, and the "
              "least small-signal Q of the pair over all points.", "",
              "Table 2.2 Large-signal differential capacitance (fF) and least Q", "",
              "| Corner | " + " | ".join(f"{vt:.1f} V" for vt in tank.VTUNES) + " | Share above 0.6 V | Least Q |",
              "|---|" + "---|" * len(tank.VTUNES) + "---|---|"]
    for corner, entry in table.items():
        values = " | ".join(_ff(entry["large"][vt]) for vt in tank.VTUNES)
        lines.append(f"| {corner} | {values} | {100 * entry['large_share']:.1f}% | {entry['q_least']:.0f} |")
    lines += ["", "Table 2.3 gives the same under each corner's tuning swing of Table 1.1. The frequency plan "
              "takes the band edges from Table 2.2 and the tuning gain from Table 2.3.", "",
              "Table 2.3 Large-signal differential capacitance at the tuning swing (fF)", "",
              "| Corner | Swing (V) | " + " | ".join(f"{vt:.1f} V" for vt in tank.VTUNES) + " | Share above 0.6 V |",
              "|---|---|" + "---|" * len(tank.VTUNES) + "---|"]
    for corner, entry in table.items():
        values = " | ".join(_ff(entry["tuning"][vt]) for vt in tank.VTUNES)
        lines.append(f"| {corner} | {tank.TUNING_SWINGS[corner]:.2f} | {values} "
                     f"| {100 * tank.upper_share(entry['tuning']):.1f}% |")
    lines += ["", "Figure `doc/tank_cv.png` shows the small-signal curves in 0.05 V steps and the "
              "large-signal points at both swings.", ""]

    lines += ["## 3 Switched bank", "",
              "Table 3.1 gives the bank's differential capacitance and Q for each code (B1 B0), the "
              "supply current of its bias, and the on switch's resistance twice: from the operating "
              "point's 1/gds and from an AC drive across the bit's plates.", "",
              "Table 3.1 Bank at 2.5 GHz", "",
              "| Corner | Code | C (fF) | Q | Bias current (uA) | Switch on (ohm), op | Switch on (ohm), AC |",
              "|---|---|---|---|---|---|---|"]
    for corner, entry in table.items():
        for code, row in entry["bank"].items():
            r_op = f"{row['r_op']:.2f}" if "r_op" in row else "off"
            r_ac = f"{row['r_ac']:.2f}" if "r_ac" in row else "off"
            lines.append(f"| {corner} | {code} | {_ff(row['c'])} | {row['q']:.1f} | {row['supply'] * 1e6:.2f} "
                         f"| {r_op} | {r_ac} |")
    lines += ["", "Table 3.2 gives the transient figures of each code under the corner's swing: the lowest "
              "plate voltage of an off bit, the mean and largest plate voltage of each on bit, and the change "
              f"of the bank's capacitance between periods {tank.BANK_EARLY} to "
              f"{tank.BANK_EARLY + tank.BANK_WINDOW} and the last {tank.BANK_WINDOW} of {tank.BANK_PERIODS}.",
              "", "Table 3.2 Bank transients", "",
              "| Corner | Code | Lowest off plate (mV) | On plates, mean (mV) | On plates, largest (mV) | Drift |",
              "|---|---|---|---|---|---|"]
    for corner, entry in table.items():
        for code, row in entry["bank"].items():
            plates = row["plates"]
            lowest = f"{plates.lowest_off * 1e3:.0f}" if plates.lowest_off is not None else "none off"
            means = ", ".join(f"B{bit} {value * 1e3:.1f}" for bit, value in plates.on_mean.items()) or "none on"
            peaks = ", ".join(f"B{bit} {value * 1e3:.1f}" for bit, value in plates.on_peak.items()) or "none on"
            lines.append(f"| {corner} | {code} | {lowest} | {means} | {peaks} | {100 * row['drift']:.4f}% |")

    lines += ["", "## 4 Device voltages", "",
              "Table 4.1 gives the largest terminal-pair voltage of any device in each transient, over the "
              f"last {tank.VARACTOR_PERIODS} periods, from `rakcell.checks.voltage`. The limit is 1.65 V, the "
              "low-voltage MOS rating of the SG13G2 Process Specification, section 2.1.", "",
              "Table 4.1 Largest terminal-pair voltage", "",
              "| Corner | Cell | Case | Device | Pair | Voltage (V) |", "|---|---|---|---|---|---|"]
    for corner, entry in table.items():
        for part, case, report in entry["stress"]:
            lines.append(f"| {corner} | {part} | {case} | {report.worst_device} | {report.worst_pair} "
                         f"| {report.worst_value:.3f} |")

    lines += ["", "## 5 Findings", "", "Table 5.1 holds each review finding's limit against its worst value.", "",
              "Table 5.1 Findings", "", "| Finding | Met |", "|---|---|"]
    for text, met in verdicts(table):
        lines.append(f"| {text} | {'yes' if met else 'no'} |")
    return "\n".join(lines) + "\n"


def shifts(table, run_name):
    """The frequency plan's inputs: each corner's tank capacitances, differential, fF."""
    lines = ["# " + "=" * 78, "# tank_shifts.toml : tank capacitances at each corner for the frequency plan",
             "# " + "=" * 78,
             f"# Generated by benches/tank_parts.py, {run_name}; do not edit.",
             "# Differential capacitances in fF: the varactor pair at the slow swing (large",
             "# signal), the bank by code at 2.5 GHz, the core of designs/vco.toml from .ac",
             "# at its operating point, and one MIM's capacitance against tt for the fixed MIM.",
             "# tuning_ff is the varactor pair again at the corner's tuning swing tuning_v",
             "# (peak differential, V), the tuning bench's; the plan's tuning gain takes it.",
             "", "[conditions]", f"vtunes = [{', '.join(f'{vt:.1f}' for vt in tank.VTUNES)}]",
             f"mim_side_um = {tank.MIM_SIDE}", "",
             "# the part sizes these figures were measured on; the plan scales from them"]
    varactor, bank = cells.load("varactor"), cells.load("bank")
    lines += ["[parts]",
              f"varactor_fingers       = {varactor.fingers}",
              f"varactor_coupling_side = {varactor.coupling_width}",
              f"bank_unit_side         = {bank.unit_width}",
              f"bank_switch_fingers    = {bank.switch_fingers}", ""]
    for corner, entry in table.items():
        varactor = ", ".join(f"{entry['large'][vt] * 1e15:.3f}" for vt in tank.VTUNES)
        tuning = ", ".join(f"{entry['tuning'][vt] * 1e15:.3f}" for vt in tank.VTUNES)
        bank = ", ".join(f'"{code}" = {row["c"] * 1e15:.3f}' for code, row in entry["bank"].items())
        lines += [f"[corner.{corner}]",
                  f"mim_ff      = {entry['mim'] * 1e15:.3f}",
                  f"core_ff     = {entry['core'] * 1e15:.3f}",
                  f"varactor_ff = [{varactor}]",
                  f"tuning_v    = {tank.TUNING_SWINGS[corner]:.2f}",
                  f"tuning_ff   = [{tuning}]",
                  f"bank_ff     = {{{bank}}}", ""]
    return "\n".join(lines)


def plot(table, path, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.5, 5))
    colours = {"tt": "black", "slow": "tab:blue", "fast": "tab:red", "ss_cold": "tab:green"}
    for corner, entry in table.items():
        volts = [vt for vt, _ in entry["fine"]]
        axes.plot(volts, [c * 1e15 for _, c in entry["fine"]], color=colours[corner],
                  label=f"{corner}, small signal")
        axes.plot(list(entry["large"]), [c * 1e15 for c in entry["large"].values()], "o--",
                  color=colours[corner], label=f"{corner}, {tank.SLOW_SWING:.1f} V swing")
        axes.plot(list(entry["tuning"]), [c * 1e15 for c in entry["tuning"].values()], "s:",
                  color=colours[corner], label=f"{corner}, {tank.TUNING_SWINGS[corner]:.2f} V swing")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("differential capacitance (fF)")
    axes.set_title("Varactor pair at 2.5 GHz, gates at %.2f V" % tank.VBIAS)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"benches/tank_parts.py, run {run_name}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default=str(ROOT / "build" / "spice"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--doc", default=str(ROOT / "doc" / "tank_parts.md"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "tank_cv.png"))
    parser.add_argument("--shifts", default=str(ROOT / "models" / "tank_shifts.toml"))
    arguments = parser.parse_args(argv)

    name = bench.run_name("tank_parts", ROOT)
    netlists = pathlib.Path(arguments.netlists)
    run_name = f"{name} on the netlists of {netlists.relative_to(ROOT) if netlists.is_relative_to(ROOT) else netlists}"

    listed = jobs(netlists)
    outputs = run_all([job for _, job in listed], arguments.jobs)
    table = collect(listed, outputs)
    pathlib.Path(arguments.doc).write_text(document(table, run_name))
    pathlib.Path(arguments.shifts).write_text(shifts(table, run_name))
    plot(table, arguments.plot, run_name)
    missed = [text for text, met in verdicts(table) if not met]
    for text, met in verdicts(table):
        print(f"{'met ' if met else 'MISS'} {text}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
