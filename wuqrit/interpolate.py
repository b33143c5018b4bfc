# Interpolation of a Qcrit table in load

import numpy as np

from . import WuqritError


def in_load(loads, values, load, what="table"):
    """Qcrit at a load between grid points, linear within the interval that holds it.

    The grid must rise strictly, and a load outside it is refused rather than extrapolated.
    """
    loads = np.asarray(loads, dtype=float)
    values = np.asarray(values, dtype=float)
    if loads.ndim != 1 or loads.shape != values.shape or len(loads) < 2:
        raise WuqritError(f"{what}: needs two or more loads, each with one value")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(loads)):
        raise WuqritError(f"{what}: holds a value that is not a number")
    if np.any(np.diff(loads) <= 0):
        raise WuqritError(f"{what}: loads do not rise strictly ({', '.join(f'{x:g}' for x in loads)})")
    if not loads[0] <= load <= loads[-1]:
        raise WuqritError(f"{what}: load {load:g} lies outside the grid {loads[0]:g} to {loads[-1]:g}")
    index = min(int(np.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
    share = (load - loads[index]) / (loads[index + 1] - loads[index])
    return float(values[index] + share * (values[index + 1] - values[index]))
