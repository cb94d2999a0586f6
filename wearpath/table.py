"""Timing table interpolation"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


def _check_axis(name: str, axis: np.ndarray) -> None:
    """Raise ValueError unless an axis is finite and strictly increasing."""

    # Check shape and length
    if axis.ndim != 1:
        raise ValueError(f"table axis {name} must be one-dimensional, got shape {axis.shape}")
    if axis.size < 2:
        raise ValueError(f"table axis {name} needs at least 2 points, got {axis.size}")

    # Check values and order
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"table axis {name} has a value that is not finite: {axis.tolist()}")
    if not np.all(np.diff(axis) > 0):
        raise ValueError(f"table axis {name} is not strictly increasing: {axis.tolist()}")


@dataclass
class Table:
    """An NLDM table: values over input slew (index_1, ns) and load (index_2, pF)."""

    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def __post_init__(self) -> None:
        self.slews = np.asarray(self.slews, dtype=float)
        self.loads = np.asarray(self.loads, dtype=float)
        self.values = np.asarray(self.values, dtype=float)

        # Check axes
        _check_axis("slews", self.slews)
        _check_axis("loads", self.loads)

        # Check values against the axes
        expected = (self.slews.size, self.loads.size)
        if self.values.shape != expected:
            raise ValueError(
                f"table values have shape {self.values.shape}, axes need {expected}"
            )
        if not np.all(np.isfinite(self.values)):
            raise ValueError("table values include a value that is not finite")

    def at(self, slew: float, load: float) -> float:
        """Return the value at (slew, load) as OpenSTA finds it in a 2-D table.

        Inside the grid this is bilinear in the enclosing cell. Outside, the
        nearest edge cell is used with fractions below 0 or above 1, which
        extrapolates linearly with that cell's slope, as OpenSTA does.
        """

        # Find the cell on each axis
        row = _interval(self.slews, slew)
        column = _interval(self.loads, load)

        # Take fractions within the cell
        slew_fraction = (slew - self.slews[row]) / (self.slews[row + 1] - self.slews[row])
        load_fraction = (load - self.loads[column]) / (self.loads[column + 1] - self.loads[column])

        # Blend the four corners
        corner = self.values[row : row + 2, column : column + 2]
        value = (
            (1 - slew_fraction) * (1 - load_fraction) * corner[0, 0]
            + slew_fraction * (1 - load_fraction) * corner[1, 0]
            + (1 - slew_fraction) * load_fraction * corner[0, 1]
            + slew_fraction * load_fraction * corner[1, 1]
        )
        return float(value)


def _interval(axis: np.ndarray, x: float) -> int:
    """Return the index of the interval holding x, clamped to the edge intervals."""

    if not np.isfinite(x):
        raise ValueError(f"table lookup at a value that is not finite: {x}")

    # Pick the interval whose lower end is the last point at or below x
    index = int(np.searchsorted(axis, x, side="right")) - 1
    return min(max(index, 0), axis.size - 2)


def interpolate_axis(x0: float, x1: float, y0: float, y1: float, x: float) -> float:
    """Return the straight line through (x0, y0) and (x1, y1) at x."""

    if x1 == x0:
        raise ValueError(f"interpolation interval has zero width at {x0}")
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def geometric_midpoints(axis: np.ndarray) -> np.ndarray:
    """Return sqrt(a * b) for each interval (a, b) of an axis."""

    axis = np.asarray(axis, dtype=float)
    _check_axis("axis", axis)

    # Refuse a zero or negative point, whose root is not a midpoint
    if axis[0] <= 0:
        raise ValueError(f"geometric midpoints need positive points, axis starts at {axis[0]}")
    return np.sqrt(axis[:-1] * axis[1:])


def slowest(tables: list[Table]) -> Table:
    """Return the elementwise maximum of tables that share both axes."""

    if not tables:
        raise ValueError("slowest needs at least one table")

    # Check that every table has the first one's axes
    first = tables[0]
    for index, table in enumerate(tables[1:], start=1):
        same_slews = table.slews.shape == first.slews.shape and np.array_equal(table.slews, first.slews)
        same_loads = table.loads.shape == first.loads.shape and np.array_equal(table.loads, first.loads)
        if not (same_slews and same_loads):
            raise ValueError(f"table {index} has axes that differ from table 0")

    # Take the largest value at each point
    values = np.maximum.reduce([table.values for table in tables])
    return Table(first.slews.copy(), first.loads.copy(), values)


def slowest_index(values: list[float]) -> int:
    """Return the index of the largest value, the first one on ties."""

    if len(values) == 0:
        raise ValueError("slowest_index needs at least one value")
    if not all(np.isfinite(value) for value in values):
        raise ValueError(f"slowest_index got a value that is not finite: {list(values)}")
    return int(np.argmax(np.asarray(values, dtype=float)))
