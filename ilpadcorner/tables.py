"""NLDM tables and their interpolation."""

from bisect import bisect_right
from dataclasses import dataclass

import numpy as np


class TableError(Exception):
    pass


def _interval(index, value):
    """Lower point of the interval that holds value, the first or last one outside the grid."""
    if len(index) < 2:
        raise TableError("an index needs two points to interpolate")
    position = bisect_right(index, value) - 1
    return min(max(position, 0), len(index) - 2)


@dataclass
class Table:
    index_1: list
    index_2: list
    values: np.ndarray

    def __post_init__(self):
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise TableError(
                f"table of shape {self.values.shape} does not fit indexes of "
                f"{len(self.index_1)} and {len(self.index_2)} points"
            )
        for index in (self.index_1, self.index_2):
            if any(b <= a for a, b in zip(index, index[1:])):
                raise TableError(f"index {index} is not strictly increasing")
        if not np.all(np.isfinite(self.values)):
            raise TableError("table holds a value that is not finite")

    def lookup(self, x, y):
        """Bilinear inside the grid, linear from the last interval outside it."""
        i = _interval(self.index_1, x)
        j = _interval(self.index_2, y)
        x0, x1 = self.index_1[i], self.index_1[i + 1]
        y0, y1 = self.index_2[j], self.index_2[j + 1]
        u = (x - x0) / (x1 - x0)
        v = (y - y0) / (y1 - y0)
        f = self.values
        return float(
            (1 - u) * (1 - v) * f[i, j]
            + u * (1 - v) * f[i + 1, j]
            + (1 - u) * v * f[i, j + 1]
            + u * v * f[i + 1, j + 1]
        )
