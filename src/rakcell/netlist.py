# ==============================================================================
# netlist.py : SPICE lines and numbers as the checks read them
# ==============================================================================

import re

SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def lines(text):
    """Lines with '+' continuations joined; Magic wraps long ones."""
    joined = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line)
    return joined


def number(text, error=ValueError):
    """A SPICE number with an optional scale suffix; ERROR when it is none."""
    match = NUMBER.match(text.strip())
    if not match:
        raise error(f"{text!r} is not a SPICE number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale
