# ==============================================================================
# gdsfile.py : reading a built GDS with a clear error
# ==============================================================================

import os

import klayout.db as db

from rakcell import kit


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


def layer_index(layout, name, purpose=kit.DRAWING):
    """Index of layer NAME and PURPOSE in LAYOUT, or None where it has none."""
    index = layout.find_layer(kit.LAYERS[name], purpose)
    if index is None or index < 0:
        return None
    return index


def drawing(cell, name, purpose=kit.DRAWING):
    """Merged shapes of layer NAME through all subcells of CELL."""
    index = layer_index(cell.layout(), name, purpose)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
