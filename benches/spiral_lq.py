# ==============================================================================
# spiral_lq.py : spiral L and Q from ngspice, three corners
# ==============================================================================
# Runs .ac on models/inductor.lib, not on the Python model, and writes
# doc/spiral_lq.png. Prints "corner L_nH Q" at 2.5 GHz for each corner.

import datetime
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rakcell import spiral_model as model  # noqa: E402

ROOT    = pathlib.Path(__file__).resolve().parents[1]
FIGURE  = ROOT / "doc" / "spiral_lq.png"
RUNS    = ROOT / "build" / "benches" / "spiral_lq"
SPIRAL  = model.Spiral(turns=3, width=12.0, spacing=5.0, inner_diameter=170.0)

START   = 1e9
STOP    = 5e9
POINTS  = 81          # 50 MHz steps, 2.5 GHz among them
REPORT  = 2.5e9
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}


def sweep(corner):
    rsh, temperature = model.CORNERS[corner]
    rows = model.simulate(model.LIBRARY, RUNS / corner, SPIRAL, rsh, temperature, START, STOP, POINTS)
    frequency  = [f for f, _ in rows]
    inductance = [z.imag / (2 * math.pi * f) for f, z in rows]
    quality    = [z.imag / z.real for _, z in rows]
    return frequency, inductance, quality


def main():
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 6.5))
    print("corner L_nH Q")
    for corner in model.CORNERS:
        frequency, inductance, quality = sweep(corner)
        at = min(range(len(frequency)), key=lambda k: abs(frequency[k] - REPORT))
        if abs(frequency[at] - REPORT) > 1.0:
            raise RuntimeError(f"no point at {REPORT} Hz in the sweep")
        print(f"{corner} {inductance[at] * 1e9:.4f} {quality[at]:.3f}")

        rsh, temperature = model.CORNERS[corner]
        label = f"{corner}: {rsh * 1e3:g} mohm/sq, {temperature:g} C"
        ghz = [f / 1e9 for f in frequency]
        top.plot(ghz, [l * 1e9 for l in inductance], color=COLOURS[corner], label=label)
        bottom.plot(ghz, quality, color=COLOURS[corner], label=label)

    top.set_ylabel("L (nH)")
    bottom.set_ylabel("Q")
    bottom.set_xlabel("frequency (GHz)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    size = SPIRAL
    top.set_title(f"Spiral n {size.turns}, w {size.width:g} um, s {size.spacing:g} um, "
                  f"d {size.inner_diameter:g} um: ngspice .ac on models/inductor.lib", fontsize=10)
    figure.text(0.01, 0.005, f"benches/spiral_lq.py, run {datetime.date.today().isoformat()}", fontsize=8)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE, dpi=120)
    print(f"wrote {FIGURE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
