# ==============================================================================
# settle.py : drift of a bench's figures between two windows
# ==============================================================================
# Every VCO bench keeps two windows of 10 ns, the second starting 20 ns after
# the first. The varactor gates are the slowest bias nodes that move the
# figures, 15.8 ns at slow (doc/vco_design.md, section 11), so the second
# window lies more than one of their time constants after the first. The
# off-bit bank plates settle slower but move the frequency by under 0.01%.

import dataclasses
import math

WINDOW = 10e-9             # s, each window
GAP    = 20e-9             # s, start of the first window to start of the second
STEP   = 10e-12            # s, largest bench step, by which a kept span may start late

# largest change between the windows, of the second window's value
LIMITS = {
    "frequency": 0.05e-2,
    "amplitude": 0.5e-2,
    "supply":    0.5e-2,
}


class SettleError(RuntimeError):
    """Windows that differ past a limit, or cannot be compared; the message names why."""


@dataclasses.dataclass(frozen=True)
class Window:
    frequency: float       # Hz
    amplitude: float       # V, peak differential
    supply:    float       # A, mean VDD current over whole periods


def drift(first, second):
    """{figure: (second - first) / second} of the two windows; a non-finite or zero figure fails."""
    found = {}
    for name in LIMITS:
        early, late = getattr(first, name), getattr(second, name)
        if not (math.isfinite(early) and math.isfinite(late)):
            raise SettleError(f"{name} is not finite: {early!r} then {late!r}")
        if late == 0:
            raise SettleError(f"{name} is zero in the second window")
        found[name] = (late - early) / late
    return found


def misses(found):
    """Each drift past its limit, as text; empty when all hold."""
    return [f"{name} moves {100 * value:+.4f}% between the windows, past {100 * LIMITS[name]:g}%"
            for name, value in found.items() if abs(value) > LIMITS[name]]


def check(first, second, where="run"):
    """Drifts of the two windows; SettleError naming WHERE when one is past its limit."""
    if first is None or second is None:
        raise SettleError(f"{where}: {'first' if first is None else 'second'} window missing")
    try:
        found = drift(first, second)
    except SettleError as error:
        raise SettleError(f"{where}: {error}") from None
    missed = misses(found)
    if missed:
        raise SettleError(f"{where} not settled: " + "; ".join(missed))
    return found


def text(found):
    """One line of the drifts, in percent."""
    return ", ".join(f"{name} {100 * value:+.4f}%" for name, value in found.items())
