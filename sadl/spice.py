"""Figures printed by an ngspice batch run."""

import math
import re

_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
_TROUBLE = re.compile(r"error|failed|out of interval|singular|timestep too small", re.I)


class SpiceError(RuntimeError):
    pass


def read_figures(text, names):
    """'name = value' lines of ngspice output -> {name: float} for every name asked for.

    Any error line of ngspice, a figure that is not a number or one that is missing fails.
    """
    trouble = [line for line in text.splitlines() if _TROUBLE.search(line)]
    if trouble:
        raise SpiceError("ngspice reported: " + "; ".join(trouble[:3]))
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SpiceError(f"figure not a number: {line.strip()!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"figures missing from the ngspice output: {', '.join(missing)}")
    return found
