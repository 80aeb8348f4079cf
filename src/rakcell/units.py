# ==============================================================================
# units.py : numeric fields with a unit and a checked range
# ==============================================================================

import dataclasses
import math


class RangeError(ValueError):
    """A field outside its declared range, or not a number at all."""


# ------------------------------------------------------------------------------
# Declarations
# ------------------------------------------------------------------------------

def quantity(unit, low, high, default=dataclasses.MISSING):
    """A real field in UNIT, allowed from LOW to HIGH inclusive."""
    return dataclasses.field(
        default=default,
        metadata={"unit": unit, "low": low, "high": high, "integer": False},
    )


def count(low, high, default=dataclasses.MISSING):
    """A whole-number field, allowed from LOW to HIGH inclusive."""
    return dataclasses.field(
        default=default,
        metadata={"unit": "", "low": low, "high": high, "integer": True},
    )


# ------------------------------------------------------------------------------
# Checking
# ------------------------------------------------------------------------------

def _describe(owner, field, value):
    unit = field.metadata["unit"]
    shown = f"{value} {unit}".strip() if isinstance(value, (int, float)) else repr(value)
    bounds = f"{field.metadata['low']} to {field.metadata['high']} {unit}".strip()
    return f"{owner}.{field.name} = {shown} is outside {bounds}"


def check(instance):
    """Raise RangeError for the first declared field out of its range."""
    owner = type(instance).__name__
    for field in dataclasses.fields(instance):
        if "low" not in field.metadata:
            continue
        value = getattr(instance, field.name)

        # bool is an int in Python, never a size
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RangeError(_describe(owner, field, value) + " (not a number)")
        if field.metadata["integer"] and not isinstance(value, int):
            raise RangeError(_describe(owner, field, value) + " (not a whole number)")
        if not math.isfinite(value):
            raise RangeError(_describe(owner, field, value))
        if not field.metadata["low"] <= value <= field.metadata["high"]:
            raise RangeError(_describe(owner, field, value))


def unit_of(cls, name):
    """The declared unit of field NAME of dataclass CLS."""
    for field in dataclasses.fields(cls):
        if field.name == name:
            return field.metadata.get("unit", "")
    raise KeyError(name)
