# ==============================================================================
# primitive_case.py : a primitive built from test parameters
# ==============================================================================

import klayout.db as db

from rakcell import cells, cli


def build(name, primitive, parameters, folder):
    """(primitive, GDS path, layout, cell) of cell NAME built in FOLDER.

    With PARAMETERS None the committed design file is built; otherwise a
    project root in FOLDER holds a design file of PRIMITIVE with them.
    """
    top = cells.root()
    if parameters is not None:
        top = folder / "root"
        (top / "designs").mkdir(parents=True)
        (top / "src").symlink_to(cells.root() / "src")
        lines = [f'primitive = "{primitive}"', "[parameters]"]
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in parameters.items()]
        (top / "designs" / f"{name}.toml").write_text("\n".join(lines) + "\n")
    cli.build([name], top, folder / "build")
    path   = folder / "build" / "gds" / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    return cells.load(name, top), path, layout, layout.cell(name)
