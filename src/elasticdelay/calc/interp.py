"""NLDM table look-up: bilinear interpolation in (input transition, output load).

Inside the table this is the bilinear form OpenSTA and other table-lookup tools
use; outside it the end intervals are extended linearly.
"""
from __future__ import annotations

import numpy as np


def _bracket(axis: np.ndarray, x: float) -> tuple[int, float]:
    """Lower index i of the interval used for x and the fraction within it.

    Points beyond either end use the end interval (linear extrapolation).
    """
    n = len(axis)
    if n < 2:
        raise ValueError("a table axis needs at least two points")
    if np.any(np.diff(axis) <= 0):
        raise ValueError("table axis is not strictly increasing")
    i = int(np.searchsorted(axis, x, side="right") - 1)
    i = min(max(i, 0), n - 2)
    f = (x - axis[i]) / (axis[i + 1] - axis[i])
    return i, float(f)


def bilinear(index_1, index_2, values, x1: float, x2: float) -> float:
    """Value of table `values` (shape len(index_1) x len(index_2)) at (x1, x2)."""
    a1 = np.asarray(index_1, float)
    a2 = np.asarray(index_2, float)
    v = np.asarray(values, float)
    if v.shape != (len(a1), len(a2)):
        raise ValueError(f"table shape {v.shape} does not match its indices ({len(a1)}, {len(a2)})")
    i, f = _bracket(a1, float(x1))
    j, g = _bracket(a2, float(x2))
    return float((1 - f) * (1 - g) * v[i, j] + f * (1 - g) * v[i + 1, j]
                 + (1 - f) * g * v[i, j + 1] + f * g * v[i + 1, j + 1])
