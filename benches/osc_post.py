# ==============================================================================
# osc_post.py : oscillation frequency from the window in SIGNOFF_DIR
# ==============================================================================
# signoff runs this after benches/osc.sp. It reads osc.txt (time, v(outp),
# v(outn), i(vdd)) and prints f_ghz, from the rising zero crossings of the
# differential output in the last window, as the tuning bench counts them. A
# file that is missing, garbled, does not oscillate or has not settled
# between its two windows prints no figure and exits 2.

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "src"))

from rakcell import settle, tune                        # noqa: E402

WINDOWS = "osc.txt"


def main():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / WINDOWS
    try:
        first, second = tune.read_windows(path)
        found = settle.check(first, second, "osc")
    except (tune.TuneError, settle.SettleError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 2

    print(f"osc: {second.frequency / 1e9:.4f} GHz, swing {second.amplitude:.3f} V, "
          f"supply {second.supply * 1e3:.3f} mA")
    print(f"osc: drift between the windows {settle.text(found)}")
    print(f"f_ghz = {second.frequency / 1e9:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
