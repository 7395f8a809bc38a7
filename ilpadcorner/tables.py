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
    """An NLDM table over input slew and load, or over input slew alone (index_2 None)."""

    index_1: list
    index_2: list
    values: np.ndarray

    def __post_init__(self):
        self.values = np.asarray(self.values, dtype=float)
        shape = (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))
        if self.values.shape != shape:
            raise TableError(f"table of shape {self.values.shape} does not fit indexes of shape {shape}")
        for index in (self.index_1, self.index_2 or []):
            if any(b <= a for a, b in zip(index, index[1:])):
                raise TableError(f"index {index} is not strictly increasing")
        if not np.all(np.isfinite(self.values)):
            raise TableError("table holds a value that is not finite")

    def lookup(self, x, y=None):
        """Bilinear inside the grid, linear from the last interval outside it; a table over
        slew alone takes no load."""
        i = _interval(self.index_1, x)
        x0, x1 = self.index_1[i], self.index_1[i + 1]
        u = (x - x0) / (x1 - x0)
        f = self.values
        if self.index_2 is None:
            return float((1 - u) * f[i] + u * f[i + 1])
        j = _interval(self.index_2, y)
        y0, y1 = self.index_2[j], self.index_2[j + 1]
        v = (y - y0) / (y1 - y0)
        return float(
            (1 - u) * (1 - v) * f[i, j]
            + u * (1 - v) * f[i + 1, j]
            + (1 - u) * v * f[i, j + 1]
            + u * v * f[i + 1, j + 1]
        )


def numbers(value):
    """The numbers of a Liberty index or values string."""
    return [float(word) for word in str(value[0]).replace('"', "").split(",") if word.strip()]


def from_group(group):
    """A Table from a parsed Liberty table group, with or without index_2."""
    index_2 = group.get("index_2")
    values = np.asarray(group.get_array("values"), dtype=float)
    if index_2 is None:
        if values.ndim != 2 or values.shape[0] != 1:
            raise TableError(f"a table over one index holds {values.shape[0]} rows of values")
        return Table(numbers(group["index_1"]), None, values[0])
    return Table(numbers(group["index_1"]), numbers(index_2), values)
