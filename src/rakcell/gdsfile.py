# ==============================================================================
# gdsfile.py : reading a built GDS with a clear error
# ==============================================================================

import os

import klayout.db as db


def read(gds_path, error):
    """The layout in GDS_PATH; ERROR (an exception class) names what went wrong."""
    path = os.fspath(gds_path)
    if not os.path.exists(path):
        raise error(f"GDS file {path} does not exist")
    if not os.path.isfile(path):
        raise error(f"GDS path {path} is not a file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as cause:
        raise error(f"cannot read GDS file {path}: {cause}") from cause
    return layout
