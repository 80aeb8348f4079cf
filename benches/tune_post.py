# ==============================================================================
# tune_post.py : tuning bench figures from the runs in SIGNOFF_DIR
# ==============================================================================
# signoff runs this after benches/tune.sp. It prints covered_pct,
# supply_max_ma, swing_min_v and max_pair_v as 'NAME = number', and a
# line for each run with its drift between the windows; it exits non-zero
# when a run gives no figure or has not settled.

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "src"))

from rakcell import settle, tune                        # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    files = sorted(folder.glob("tune_*.txt"))
    if not files:
        print(f"tune: no runs in {folder}", file=sys.stderr)
        return 2
    try:
        runs = [tune.read_run(path) for path in files]
    except tune.TuneError as error:
        print(f"tune: {error}", file=sys.stderr)
        return 2
    for run in runs:
        where = f"tune: load {run.load} code {run.code} VTUNE {run.vtune:g} V:"
        if run.stopped:
            print(f"{where} no oscillation, swing {run.swing * 1e3:.2f} mV, supply {run.supply * 1e3:.3f} mA")
            continue
        print(f"{where} {run.frequency / 1e9:.4f} GHz, "
              f"swing {run.swing:.3f} V, supply {run.supply * 1e3:.3f} mA; drift {settle.text(run.drift)}")
    try:
        values, setters = tune.figures(runs)
    except tune.TuneError as error:
        print(f"tune: {error}", file=sys.stderr)
        return 2

    # device voltages over every kept window; an extracted netlist's nodes are not saved
    try:
        worst = tune.largest_pair(folder / "run.sp", files)
    except tune.Unsaved as error:
        worst = None
        print(f"tune: max_pair_v not measured: {error}")
    except tune.TuneError as error:
        print(f"tune: {error}", file=sys.stderr)
        return 2
    if worst is not None:
        print(f"tune: largest terminal pair {worst.volts:.3f} V on {worst.device} {worst.pair} in {worst.run}")
    supply, swing = setters["supply_max_ma"], setters["swing_min_v"]
    print(f"tune: coverage least at load {setters['covered_pct']}; most supply at load {supply.load} code "
          f"{supply.code} VTUNE {supply.vtune:g} V; least swing at load {swing.load} code {swing.code} "
          f"VTUNE {swing.vtune:g} V")

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if worst is not None:
        print(f"max_pair_v = {worst.volts:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
