# ==============================================================================
# cells.py : listed cells and their design files
# ==============================================================================

import pathlib
import tomllib

from rakcell.primitives.pair import CrossCoupledPair
from rakcell.primitives.ring import GuardRing
from rakcell.primitives.spiral import OctagonalSpiral

PRIMITIVES = {
    "CrossCoupledPair": CrossCoupledPair,
    "GuardRing":        GuardRing,
    "OctagonalSpiral":  OctagonalSpiral,
}


class DesignError(ValueError):
    """A design file that is missing, unreadable or names no primitive."""


def holds_spiral(primitive):
    """True for a primitive whose cell needs the own extraction (section 8.2)."""
    return getattr(primitive, "holds_spiral", False)


def root():
    """The project's root, found from this file."""
    return pathlib.Path(__file__).resolve().parents[2]


def listed(top=None):
    folder = pathlib.Path(top or root()) / "designs"
    return sorted(path.stem for path in folder.glob("*.toml"))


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

    kind = data.get("primitive")
    if kind not in PRIMITIVES:
        raise DesignError(f"{path}: primitive {kind!r} is not one of {', '.join(PRIMITIVES)}")
    parameters = data.get("parameters", {})
    try:
        return PRIMITIVES[kind](**parameters)
    except TypeError as error:
        raise DesignError(f"{path}: {error}") from error
