# ==============================================================================
# cells.py : listed cells and their design files
# ==============================================================================

import importlib
import pathlib
import tomllib

# primitive name and its module under rakcell.primitives, imported on use
PRIMITIVES = {
    "CrossCoupledPair": "pair",
    "GuardRing":        "ring",
    "OctagonalSpiral":  "spiral",
    "MosVaractor":      "varactor",
    "SwitchedCapBank":  "bank",
}


# blocks assembled from the primitives, by module under rakcell.blocks
BLOCKS = ("vco", "bias")


class DesignError(ValueError):
    """A design file that is missing, unreadable or names no primitive."""


def holds_spiral(primitive):
    """True for a primitive whose cell needs the own extraction (section 8.2)."""
    return getattr(primitive, "holds_spiral", False)


def root():
    """The project's root, found from this file."""
    return pathlib.Path(__file__).resolve().parents[2]


def listed(top=None):
    """Design files that name a primitive or a block."""
    folder = pathlib.Path(top or root()) / "designs"
    names = []
    for path in sorted(folder.glob("*.toml")):
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError):
            names.append(path.stem)          # load() names the fault
            continue
        if "primitive" in data or "block" in data:
            names.append(path.stem)
    return names


def load(name, top=None):
    """The primitive that designs/NAME.toml describes."""
    names = listed(top)
    if name not in names:
        raise DesignError(f"unknown cell {name!r}; the listed cells are {', '.join(names) or 'none'}")
    path = pathlib.Path(top or root()) / "designs" / f"{name}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from error

    if "block" in data:
        if data["block"] not in BLOCKS:
            raise DesignError(f"{path}: block {data['block']!r} is not one of {', '.join(BLOCKS)}")
        return importlib.import_module(f"rakcell.blocks.{data['block']}").load(top)

    kind = data.get("primitive")
    if kind not in PRIMITIVES:
        raise DesignError(f"{path}: primitive {kind!r} is not one of {', '.join(PRIMITIVES)}")
    parameters = data.get("parameters", {})
    module = importlib.import_module(f"rakcell.primitives.{PRIMITIVES[kind]}")
    try:
        return getattr(module, kind)(**parameters)
    except TypeError as error:
        raise DesignError(f"{path}: {error}") from error
