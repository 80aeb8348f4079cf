# ==============================================================================
# startup_post.py : start-up bench figures from the run in SIGNOFF_DIR
# ==============================================================================
# signoff runs this after benches/startup.sp. It prints startup_ns and
# max_pair_v, the larger of both starts' pairs, as 'NAME = number' with the
# lines behind them, and exits non-zero with no figure when the run gives none.

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "src"))

from rakcell import startup                          # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found, starts = startup.figures(folder / "run.sp", folder / startup.RAW)
    except startup.StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2
    print("\n".join(startup.printed(found, starts)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
