# ==============================================================================
# osc_post.py : oscillation frequency from the window in SIGNOFF_DIR
# ==============================================================================
# signoff runs this after benches/osc.sp. It reads osc.txt (time, v(outp),
# v(outn), i(vdd)) and prints f_ghz, from the rising zero crossings of the
# differential output as the tuning bench counts them. A window that is
# missing, garbled or does not oscillate prints no figure and exits 2.

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "src"))

from rakcell import tune                                # noqa: E402

WINDOW = "osc.txt"


def main():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / WINDOW
    try:
        frequency, swing, supply = tune.read_window(path)
    except tune.TuneError as error:
        print(f"osc: {error}", file=sys.stderr)
        return 2

    print(f"osc: {frequency / 1e9:.4f} GHz, swing {swing:.3f} V, "
          f"supply {supply * 1e3:.3f} mA")
    print(f"f_ghz = {frequency / 1e9:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
