# ==============================================================================
# gdsfile.py : reading a built GDS, and its geometry in um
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


def cell(layout, gds_path, cell_name, error):
    """Cell CELL_NAME of LAYOUT, or its one top cell where CELL_NAME is None."""
    if cell_name is not None:
        found = layout.cell(cell_name) if isinstance(cell_name, str) else None
        if found is None:
            known = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
            raise error(f"GDS file {gds_path} has no cell {cell_name!r} (cells: {known})")
        return found

    tops = layout.top_cells()
    if not tops:
        raise error(f"GDS file {gds_path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise error(f"GDS file {gds_path} has {len(tops)} top cells ({names}); name the cell to check")
    return tops[0]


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


# ------------------------------------------------------------------------------
# Geometry in um
# ------------------------------------------------------------------------------

def um(value, dbu):
    """VALUE in database units as um, rounded to 0.1 nm."""
    return round(value * dbu, 4)


def box_um(box, dbu):
    """BOX as (x0, y0, x1, y1) in um."""
    return (um(box.left, dbu), um(box.bottom, dbu), um(box.right, dbu), um(box.top, dbu))


def where(box, dbu):
    """Centre of BOX as text in um."""
    x = um((box.left + box.right) / 2, dbu)
    y = um((box.bottom + box.top) / 2, dbu)
    return f"({x:.3f}, {y:.3f}) um"
