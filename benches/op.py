# ==============================================================================
# op.py : VCO operating-point bench, a signoff command bench
# ==============================================================================
# Reads $SIGNOFF_NETLIST and $SIGNOFF_HEADER, finds the core devices by their
# terminals (src/rakcell/operating.py), runs benches/op.sp in $SIGNOFF_DIR
# and prints the op figures. Exits non-zero with no figure when any step fails.

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "src"))

from rakcell import operating                           # noqa: E402

# figures and their printed precision
PRINTED = ("alpha_g", "gm_ratio", "device_ratio", "k", "gm_n_ms", "gm_p_ms", "g_tank_ms", "g_net_ms",
           "f0_ghz", "tail_ma", "headroom_v", "tail_margin_v", "switch_drop_v", "nmos_devices", "pmos_devices")


def main():
    try:
        cells, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as error:
        print(f"op: {error.args[0]} is not set; signoff sets it for a command bench", file=sys.stderr)
        return 2
    try:
        core, values = operating.measure(cells, header, folder)
    except operating.FinderError as error:
        print(f"op: {error}", file=sys.stderr)
        return 2

    print(f"op: {len(core.nmos)} NMOS and {len(core.pmos)} PMOS cross-coupled, tail node {core.tail}, "
          f"tail {', '.join(device.name for device, _ in core.tails)}, spiral {core.spiral.name}")
    for name in PRINTED:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
