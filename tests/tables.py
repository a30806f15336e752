from __future__ import annotations

import bisect

import numpy as np


def bilinear(index_1, index_2, values, x, y):
    """A Liberty table read as a timer reads it, inside the table only."""
    index_1, index_2, values = (np.asarray(a, dtype=float) for a in (index_1, index_2, values))
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise ValueError(f"({x}, {y}) lies outside the table")
    i = min(bisect.bisect_right(list(index_1), x) - 1, len(index_1) - 2)
    j = min(bisect.bisect_right(list(index_2), y) - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    w = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - w) * values[i, j] + u * (1 - w) * values[i + 1, j]
                 + (1 - u) * w * values[i, j + 1] + u * w * values[i + 1, j + 1])
