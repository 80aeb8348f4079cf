# ==============================================================================
# bounds.py : a primitive's field bounds, a step either side
# ==============================================================================

import pytest

from rakcell.units import RangeError


def just_past(low, high, step):
    if isinstance(step, int):
        return low - 1, high + 1
    return round(low - step, 6), round(high + step, 6)


def just_inside(low, high, step):
    if isinstance(step, int):
        return low + 1, high - 1
    return round(low + step, 6), round(high - step, 6)


def check_past(kind, field, low, high, step, others=None):
    """Each value a step past FIELD's bounds raises RangeError naming field, value and bounds."""
    for value in just_past(low, high, step):
        with pytest.raises(RangeError) as caught:
            kind(**(others or {}), **{field: value})
        message = str(caught.value)
        assert field in message and str(value) in message
        assert str(low) in message and str(high) in message
