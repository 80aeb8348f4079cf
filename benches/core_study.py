# ==============================================================================
# core_study.py : both core options at four corners, schematic .op
# ==============================================================================
# Sizes the core with rakcell.sizing from designs/vco.toml, runs
# benches/core/core_op.sp for the directly coupled and the AC-coupled PMOS
# pair at tt, slow, fast and ss -40 C, and writes doc/vco_design.md.
#
#     python benches/core_study.py [--jobs N] [--doc doc/vco_design.md]

import argparse
import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

from rakcell import bench, cells, plan, sizing, tune  # noqa: E402
import tomllib                                     # noqa: E402

RUNS    = ROOT / "build" / "benches" / "core"
OPTIONS = ("coupled", "direct")
NAMES   = {"coupled": "AC-coupled PMOS gates", "direct": "directly coupled PMOS pair"}


def _run(job):
    if job[0] == "tank":
        return _tank(*job[1:])
    if job[0] == "gain":
        return _gain(*job[1:])
    core, corner, option, scale, folder = job
    lines = bench.run_deck(sizing.study_deck(core, corner, option, scale), folder)
    return sizing.simulated(lines, corner, option)[0]


def _tank(core, vtune, folder):
    """The .ac resonance of the whole tank at tt, code 01, no load."""
    side = tomllib.loads(sizing.DESIGN.read_text())["tank"]["fixed_mim_side"]
    drawn = cells.load("spiral_vco")
    fields = dict(sizing.study_fields(core, "tt", "coupled"), SPIRAL_W=drawn.width, SPIRAL_S=drawn.spacing,
                  SPIRAL_D=drawn.inner_diameter, SPIRAL_N=drawn.turns, FIXED=side, VTUNE=vtune,
                  VBIAS=sizing.VARACTOR_BIAS, B0=1.2, B1=0)
    includes = [ROOT / "models" / "inductor.lib", ROOT / "build" / "spice" / "varactor.spice",
                ROOT / "build" / "spice" / "bank.spice"]
    rows = bench.table(bench.run_deck(bench.filled(plan.TANK_DECK, "tt", fields, includes), folder, "tank_z.txt"), 3)
    return plan.resonance(rows)


def _gain(code, step, folder):
    """The tuning bench's df/dVTUNE at tt, no load, over the plan's VTUNE step STEP of CODE, Hz/V."""
    import tune_curves
    tune_curves.VTUNES = step
    bench.run_deck(tune_curves.deck("tt", "0", code), folder)
    found = sorted((tune.read_run(path) for path in folder.glob("tune_*.txt")), key=lambda run: run.vtune)
    if len(found) != 2:
        raise SystemExit(f"core_study: {len(found)} tuning runs in {folder}, not 2")
    return (found[1].frequency - found[0].frequency) / (found[1].vtune - found[0].vtune)


def steepest_steps():
    """{code: (VTUNE step, plan's df/dVTUNE)} of the plan's steepest step of each code at tt, no load."""
    result = sizing.tank_plan()
    tank = plan.Tank(plan.read_inputs(), sizing.spiral_of(), result.leads, correction=plan.read_corrections())
    volts = tank.inputs.vtunes
    steps = {}
    for code in plan.CODES:
        f = [tank.frequency(result.design, "tt", code, k, 0.0, 0.0, tuning=True) for k in range(len(volts))]
        slopes = [(f[k + 1] - f[k]) / (volts[k + 1] - volts[k]) for k in range(len(volts) - 1)]
        k = max(range(len(slopes)), key=lambda index: abs(slopes[index]))
        steps[code] = ((volts[k], volts[k + 1]), slopes[k])
    return steps


def runs(core, workers):
    """{(option, corner, nmos scale): simulated Prediction}."""
    keys = [(option, corner, 1.0) for option in OPTIONS for corner in sizing.CORNERS]
    keys += [("coupled", corner, 0.25) for corner in ("tt", "slow")]
    jobs = [(core, corner, option, scale, RUNS / f"{option}_{corner}_{scale:g}") for option, corner, scale in keys]
    keys += [("tank", 0.0), ("tank", 1.2)]
    jobs += [("tank", core, 0.0, RUNS / "tank_0"), ("tank", core, 1.2, RUNS / "tank_1.2")]
    for code, (step, _) in steepest_steps().items():
        keys.append(("gain", code))
        jobs.append(("gain", code, step, RUNS / f"gain_{code}"))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(zip(keys, pool.map(_run, jobs)))


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def _row(p):
    return (f"| {p.corner} | {p.tail_current * 1e3:.3f} | {p.tail_node:.3f} | {p.headroom * 1e3:.0f} "
            f"| {p.gm_n * 1e3:.2f} | {p.gm_p * 1e3:.2f} | {p.k:.3f} | {p.alpha:.2f} | {p.ratio:.3f} "
            f"| {p.device_ratio:.3f} | {(p.pmos_vds - p.pmos_vdsat) * 1e3:.0f} | {p.capacitance * 1e15:.0f} |")


HEADER = ["| Corner | Tail (mA) | Tail node (V) | Headroom (mV) | gm_n (mS) | gm_p (mS) | k | alpha_g "
          "| gm_ratio | Device ratio | PMOS Vsd over Vdsat (mV) | C_core (fF) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]


def _quartered_text(p):
    """What the simulated quartered NMOS at slow means for the two faults."""
    alpha_fails = p.alpha < sizing.ALPHA_FLOOR
    ratio_fails = not sizing.RATIO_RANGE[0] <= p.ratio <= sizing.RATIO_RANGE[1]
    margin = p.pmos_vds - p.pmos_vdsat
    return (f"With the NMOS quartered, its larger Vgs lifts the outputs toward the tail node and leaves the PMOS "
            f"pair's Vsd {abs(margin) * 1e3:.0f} mV {'under' if margin < 0 else 'over'} its Vdsat at slow, so "
            f"the tables' prediction "
            f"does not hold and the simulation decides. alpha_g falls to {p.alpha:.2f} at slow, "
            f"{'under' if alpha_fails else 'over'} 2, so nmos_quartered "
            f"{'can fail' if alpha_fails else 'cannot fail'} the alpha_g row there; gm_ratio reads {p.ratio:.3f}, "
            f"{'outside' if ratio_fails else 'inside'} 0.8 to 1.25, so nmos_quartered_balance "
            f"{'can fail' if ratio_fails else 'cannot fail'} gm_ratio at slow.")


def document(core, results, run_name):
    coupled = {corner: results[("coupled", corner, 1.0)] for corner in sizing.CORNERS}
    direct  = {corner: results[("direct", corner, 1.0)] for corner in sizing.CORNERS}
    failing = [f"{corner} ({', '.join(sizing.check(p))})" for corner, p in direct.items() if sizing.check(p)]
    holding = [corner for corner, p in coupled.items() if not sizing.check(p)]
    spiral = sizing.spiral_of()
    lines = [
        "<!-- generated by benches/core_study.py; do not edit -->",
        "",
        "# VCO core design",
        "",
        f"Every simulated figure here comes from run {run_name}; every predicted figure from `rakcell size` "
        "on the same design file, `designs/vco.toml`.",
        "",
        "## 1 Choice",
        "",
        f"The core uses {NAMES['coupled']}. The directly coupled pair stacks Vgs_n and Vsg_p under the tail, "
        f"and at the same widths it misses at {'; '.join(failing) or 'no corner'}. With the PMOS gates coupled "
        f"through {core.coupling_side:g} um MIMs and biased at {core.gate_bias} V through rppd, the tail node is "
        f"set by design and every constraint holds at {', '.join(holding)}.",
        "",
        "Table 1.1 gives the headroom and tail current of both options at slow and at ss -40 C.",
        "",
        "Table 1.1 Headroom at the two binding corners",
        "",
        "| Option | Corner | Tail (mA) | Tail node (V) | Headroom over Vdsat (mV) |",
        "|---|---|---|---|---|",
    ]
    for option, table in (("coupled", coupled), ("direct", direct)):
        for corner in ("slow", "ss_cold"):
            p = table[corner]
            lines.append(f"| {NAMES[option]} | {corner} | {p.tail_current * 1e3:.3f} | {p.tail_node:.3f} "
                         f"| {p.headroom * 1e3:.0f} |")
    lines += [
        "",
        "## 2 Sizes",
        "",
        "Table 2.1 gives the sizes that `rakcell size` writes. The widths come from the gm/Id tables in "
        "`models/gmid` at the slow corner with the tail at 2.04 mA, the bias row's floor.",
        "",
        "Table 2.1 Core sizes",
        "",
        "| Part | Size |",
        "|---|---|",
        f"| NMOS pair, each side | {core.nmos_fingers} fingers of {core.nmos_finger:g} um, L {sizing.PAIR_LENGTH} um |",
        f"| PMOS pair, each side | {core.pmos_fingers} fingers of {core.pmos_finger:g} um, L {sizing.PAIR_LENGTH} um |",
        f"| Tail PMOS | {core.tail_fingers} fingers of {core.tail_finger:g} um, L {core.tail_length} um |",
        f"| PMOS gate coupling | cap_cmim {core.coupling_side:g} um square, {plan.mim(core.coupling_side) * 1e12:.3f} pF |",
        f"| PMOS gate bias | {core.gate_bias} V through rppd {core.gate_resistor[0]} by {core.gate_resistor[1]} um |",
        f"| Mirror reference | {core.reference_fingers} tail fingers, {core.reference_current * 1e6:.2f} uA |",
        "",
        f"The spiral is `spiral_vco`; its model gives g_tank = "
        f"{sizing.conductance(spiral, 'slow') * 1e3:.3f} mS at slow and {sizing.LOW_FREQUENCY / 1e9:.1f} GHz, and "
        f"{sizing.conductance(spiral, 'slow', sizing.RESISTANCE_SCALE) * 1e3:.3f} mS with its series resistance "
        f"raised by {sizing.RESISTANCE_SCALE}. The widths give alpha_g {sizing.ALPHA_FLOOR * sizing.ALPHA_MARGIN:.1f} "
        "or more at slow with the raised resistance and a 2.04 mA tail, and put the device ratio near 1/sqrt(k).",
        "",
        "## 3 Both options at four corners",
        "",
        "Tables 3.1 and 3.2 give the schematic operating point of each option. The mirror's input is an ideal "
        "2.4 mA-equivalent current into the reference fingers, so the tail current departs from 2.4 mA only by the "
        "mirror's Vds mismatch; the bias block's own spread is not in it. alpha_g takes the spiral model's g_tank "
        "at 2.2 GHz at each corner's sheet resistance and temperature. C_core is the core's differential "
        "capacitance from .ac at 2.5 GHz.",
        "",
        f"Table 3.1 {NAMES['coupled']}",
        "",
    ] + HEADER + [_row(p) for p in coupled.values()] + [
        "",
        f"Table 3.2 {NAMES['direct']}",
        "",
    ] + HEADER + [_row(p) for p in direct.values()] + [
        "",
        "## 4 Predictions against the operating point",
        "",
        "Table 4.1 sets the predictions of `rakcell size`, taken at the simulated tail current, against the "
        "operating point of the chosen option. The predicted C_core counts the gates only, so it reads about "
        "half of the simulated one, which holds the junctions too; the frequency plan takes the simulated value.",
        "",
        "Table 4.1 Predicted against simulated, AC-coupled option",
        "",
        "| Corner | alpha_g | k | gm_ratio | Device ratio | C_core (fF) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, p in coupled.items():
        q = sizing.predict(core, corner, tail_current=p.tail_current)
        lines.append(f"| {corner} | {q.alpha:.2f} / {p.alpha:.2f} | {q.k:.3f} / {p.k:.3f} | {q.ratio:.3f} / "
                     f"{p.ratio:.3f} | {q.device_ratio:.3f} / {p.device_ratio:.3f} | {q.capacitance * 1e15:.0f} / "
                     f"{p.capacitance * 1e15:.0f} |")
    lines += [
        "",
        "## 5 Margins",
        "",
        "Table 5.1 gives the figures the faults and the spiral-model margin depend on: the cross-coupled NMOS "
        "width quartered with the tail held, and the spiral's series resistance raised by 35%, which is the most "
        "a field solution has read Q below a current-sheet model for spirals of this kind.",
        "",
        "Table 5.1 Quartered NMOS and raised series resistance",
        "",
        "| Case | alpha_g | gm_ratio | Device ratio |",
        "|---|---|---|---|",
    ]
    for corner in ("tt", "slow"):
        p = results[("coupled", corner, 0.25)]
        q = sizing.predict(core, corner, nmos_scale=0.25, tail_current=p.tail_current)
        lines.append(f"| NMOS quartered at {corner}, predicted / simulated | {q.alpha:.2f} / {p.alpha:.2f} "
                     f"| {q.ratio:.3f} / {p.ratio:.3f} | {q.device_ratio:.3f} / {p.device_ratio:.3f} |")
    raised = sizing.predict(core, "slow", resistance_scale=sizing.RESISTANCE_SCALE,
                            tail_current=sizing.TAIL_RANGE[0])
    lines.append(f"| Series R x 1.35 at slow, 2.04 mA, predicted | {raised.alpha:.2f} | {raised.ratio:.3f} "
                 f"| {raised.device_ratio:.3f} |")
    swing = sizing.slow_swing(core, sizing.RESISTANCE_SCALE)
    lines += [
        "",
        _quartered_text(results[("coupled", "slow", 0.25)]) + f" The current-limited slow swing, (4/pi) I R_p "
        f"with a 2.04 mA tail and the tank parts' loss, is {sizing.slow_swing(core):.3f} V peak differential with "
        f"the model's resistance and {swing:.3f} V with it raised by 35%"
        f"{', under the 0.6 V row: a shortfall the tuning bench must measure' if swing < 0.6 else ''}.",
        "",
        "## 6 Bias budget",
        "",
        f"The tail carries {sizing.TAIL_CURRENT * 1e3:.1f} mA. The reference and its replicas may draw "
        f"{sizing.REFERENCE_BUDGET * 1e3:.1f} mA, which the bias block must keep; the mirror's reference "
        f"fingers alone carry {core.reference_current * 1e6:.1f} uA, so that the tail gate settles in about "
        f"10 ns (section 11).",
        "",
    ]
    return "\n".join(lines + frequency_plan(results))


def frequency_plan(results):
    result = sizing.tank_plan()
    side = plan.mim_side(result.design.fixed)
    worst = plan.least(plan.binding(result.margins))
    raised = plan.least(plan.binding(result.raised))
    msb = next(m for m in result.margins if m.name == "no MSB")
    tank = plan.Tank(plan.read_inputs(), sizing.spiral_of(), 0.0)
    leaded = plan.Tank(plan.read_inputs(), sizing.spiral_of(), result.leads, correction=plan.read_corrections())
    slow01 = leaded.frequency(result.design, "slow", "01", 0, plan.LOAD, plan.L_TOLERANCE)
    slow11 = leaded.frequency(result.design, "slow", "11", 0, plan.LOAD, plan.L_TOLERANCE)
    fast11 = leaded.frequency(result.design, "fast", "11", 0, 0.0, -plan.L_TOLERANCE)
    lines = [
        "## 7 Frequency plan",
        "",
        "`rakcell size` solves the tank on the capacitances of `models/tank_shifts.toml`, written by "
        "`benches/tank_parts.py` from the part benches and the core's .ac at each corner. Code 11 must reach "
        "2.44 GHz at every corner with no load and L 2% low; code 00 must reach 2.59 GHz at every corner with "
        "100 fF on each output and L 2% high; adjacent codes must overlap at every corner and load. L is the "
        f"spiral model's plus two {plan.LEAD_LENGTH:g} um leads of {result.leads * 1e12:.2f} pH loop "
        "inductance. Each binding margin must reach "
        f"{100 * plan.MARGIN_TARGET:g}% over those allowances, and the plan takes the least varactor that holds "
        "it, then the least bank, to keep Kvco low and the MSB step large.",
        "",
        "Table 7.1 gives the tank the plan writes.",
        "",
        "Table 7.1 Tank",
        "",
        "| Part | Size |",
        "|---|---|",
        f"| Fixed MIM, each output to ground | {side:g} um square, {result.design.fixed * 1e15:.0f} fF |",
        f"| Varactor pair | {result.varactor['fingers']} fingers a side, coupling MIM "
        f"{result.varactor['coupling_width']:g} um square |",
        f"| Varactor gate bias | {sizing.VARACTOR_BIAS} V through {result.resistor:g} ohm rppd |",
        f"| Bank | unit MIM {result.bank['unit_width']:g} um square, LSB switch {result.bank['switch_fingers']} "
        "fingers |",
        "",
        "Table 7.2 gives each constraint's least margin over corners and loads, as a fraction of its edge "
        "frequency.",
        "",
        "Table 7.2 Least margin of each constraint",
        "",
        "| Constraint | Corner | Code | Load (fF) | Margin |",
        "|---|---|---|---|---|",
    ]
    for name in sorted({m.name for m in result.margins}):
        m = plan.least([m for m in result.margins if m.name == name])
        lines.append(f"| {name} | {m.corner} | {m.code} | {m.load * 1e15:.0f} | {100 * m.value:.2f}% |")
    lines += [
        "",
        f"The least binding margin is {100 * worst.value:.2f}%, {worst.name} at {worst.corner}, and "
        f"{100 * raised.value:.2f}% with the spiral's series resistance raised by 35%. Without the MSB, code 01 at "
        f"slow with 100 fF sits {100 * abs(msb.value):.2f}% {'below' if msb.value < 0 else 'above'} 2.44 GHz, so "
        f"msb_cap_removed {'cannot' if msb.value < 0 else 'can'} fail coverage at slow. The MSB raises code 11's "
        f"lowest frequency at slow by {100 * (slow01 / slow11 - 1):.1f}%, and code 11's lowest frequency moves "
        f"{100 * (fast11 / slow11 - 1):.1f}% between slow with 100 fF and L 2% high and fast with no load and L 2% "
        "low; with the bottom edge's margin, the first must exceed the second"
        + (", which it does by a hair." if msb.value >= 0 else
           ". A larger bank would widen the MSB step, but its LSB step then needs a wider varactor for the "
           "overlaps and a steeper Kvco, which the plan does not trade for a fault's catch."),
        "",
        f"Kvco peaks at {result.gain / 1e6:.0f} MHz/V at tt. It takes the varactor's large-signal C-V at the "
        f"tuning bench's least swing at tt, {plan.read_inputs().corners['tt'].swing:.2f} V peak differential, "
        "while the band edges take it at the swing row's 0.6 V floor. The varactor gate "
        f"resistor is the one of least FM sideband whose loading stays within {100 * plan.LOADING:g}% of the "
        f"spiral's g_tank: {result.resistor:g} ohm, {result.sideband:.1f} dBc/Hz at 1 MHz, "
        f"{result.loading * 1e6:.1f} uS.",
        "",
        "Table 7.3 sets the plan's sub-band edges of code 01 at tt against the .ac resonance of the whole tank "
        "schematic, core at its operating point included, with no load and no leads.",
        "",
        "Table 7.3 Code 01 at tt, plan against .ac",
        "",
        "| VTUNE (V) | Plan (GHz) | .ac (GHz) | Difference |",
        "|---|---|---|---|",
    ]
    for index, vtune in ((0, 0.0), (6, 1.2)):
        predicted = tank.frequency(plan.Design(plan.mim(side), 1.0, 1.0), "tt", "01", index, 0.0, 0.0)
        measured = results[("tank", vtune)]
        lines.append(f"| {vtune:.1f} | {predicted / 1e9:.4f} | {measured / 1e9:.4f} | "
                     f"{100 * (predicted / measured - 1):+.2f}% |")
    lines += ["", "The plan reads these edges a little high, which the tuning bench's measured shifts replace.", "",
              "Table 7.4 sets the plan's tuning gain at tt, no load, against the tuning bench's over the same "
              "VTUNE step, the plan's steepest of each code.", "",
              "Table 7.4 Tuning gain at tt, plan against the tuning bench", "",
              "| Code | VTUNE step (V) | Plan (MHz/V) | Bench (MHz/V) | Difference |",
              "|---|---|---|---|---|"]
    for code, ((v0, v1), predicted) in steepest_steps().items():
        measured = results[("gain", code)]
        lines.append(f"| {code} | {v0:.1f} to {v1:.1f} | {predicted / 1e6:.1f} | {measured / 1e6:.1f} | "
                     f"{100 * (predicted / measured - 1):+.1f}% |")
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="both core options at four corners")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--doc", default=str(ROOT / "doc" / "vco_design.md"))
    arguments = parser.parse_args(argv)

    core = sizing.read_design()
    name = bench.run_name("core_study", ROOT)
    results = runs(core, arguments.jobs)
    text = document(core, results, name)
    path = pathlib.Path(arguments.doc)
    kept = path.read_text() if path.is_file() else ""
    # sections 8 to 11 are tune_curves.py's, op_doc.py's, startup_doc.py's and settling.py's, kept as they stand
    for block in ("tuning", "operating", "startup", "settling"):
        begin, end = f"<!-- {block}: begin -->", f"<!-- {block}: end -->"
        if begin in kept and end in kept:
            text = text.rstrip("\n") + "\n\n" + kept[kept.index(begin):kept.index(end) + len(end)] + "\n"
    path.write_text(text)
    print(f"wrote {arguments.doc}")
    misses = [f"{corner}: {miss}" for corner in sizing.CORNERS for miss in sizing.check(results[("coupled", corner, 1.0)])]
    for miss in misses:
        print(f"MISS coupled at {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
