"""Timing table tests"""

import math

import numpy as np
import pytest

from wearpath.table import (
    Table,
    geometric_midpoints,
    interpolate_axis,
    slowest,
    slowest_index,
)

# Build a 3 x 3 table whose points all differ and which is no bilinear plane.
# The values follow 7 s^1.5 + 13 l + 50 s l plus a distinct offset per point.
SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.002, 0.01, 0.05]
VALUES = [
    [0.0340, 0.1430, 0.6840],
    [0.2604, 0.4054, 1.1264],
    [2.5569, 2.8619, 4.3829],
]


def make_table() -> Table:
    return Table(np.array(SLEWS), np.array(LOADS), np.array(VALUES))


def test_table_is_not_a_plane():
    print("check the test table has distinct points and a cross term")
    flat = [value for row in VALUES for value in row]
    assert len(set(flat)) == 9
    assert 0.0340 - 0.1430 - 0.2604 + 0.4054 != pytest.approx(0.0, abs=1e-6)


def test_at_grid_points():
    print("look up every grid point")
    table = make_table()
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert table.at(slew, load) == pytest.approx(VALUES[row][column], rel=1e-12)


def test_at_inside_first_cell():
    print("look up off the grid in the first cell")
    table = make_table()

    # Interpolate along load on both rows, then along slew
    low = 0.0340 + (0.006 - 0.002) / (0.010 - 0.002) * (0.1430 - 0.0340)
    high = 0.2604 + (0.006 - 0.002) / (0.010 - 0.002) * (0.4054 - 0.2604)
    expected = low + (0.04 - 0.01) / (0.1 - 0.01) * (high - low)

    assert expected == pytest.approx(0.169966667, rel=1e-8)
    assert table.at(0.04, 0.006) == pytest.approx(expected, rel=1e-12)


def test_at_inside_last_cell():
    print("look up off the grid in the last interval of both axes")
    table = make_table()

    # Interpolate along load on both rows, then along slew
    low = 0.4054 + (0.04 - 0.01) / (0.05 - 0.01) * (1.1264 - 0.4054)
    high = 2.8619 + (0.04 - 0.01) / (0.05 - 0.01) * (4.3829 - 2.8619)
    expected = low + (0.2 - 0.1) / (0.5 - 0.1) * (high - low)

    assert expected == pytest.approx(1.710275, rel=1e-8)
    assert table.at(0.2, 0.04) == pytest.approx(expected, rel=1e-12)


def test_at_below_both_axes():
    print("extrapolate below the first point of both axes")
    table = make_table()

    # Extend the first cell's slopes below its corner
    low = 0.0340 + (0.001 - 0.002) / (0.010 - 0.002) * (0.1430 - 0.0340)
    high = 0.2604 + (0.001 - 0.002) / (0.010 - 0.002) * (0.4054 - 0.2604)
    expected = low + (0.005 - 0.01) / (0.1 - 0.01) * (high - low)

    assert expected == pytest.approx(0.00804722, rel=1e-6)
    assert table.at(0.005, 0.001) == pytest.approx(expected, rel=1e-12)


def test_at_above_both_axes():
    print("extrapolate above the last point of both axes")
    table = make_table()

    # Extend the last cell's slopes past its corner
    low = 0.4054 + (0.07 - 0.01) / (0.05 - 0.01) * (1.1264 - 0.4054)
    high = 2.8619 + (0.07 - 0.01) / (0.05 - 0.01) * (4.3829 - 2.8619)
    expected = low + (0.7 - 0.1) / (0.5 - 0.1) * (high - low)

    assert expected == pytest.approx(6.97165, rel=1e-8)
    assert table.at(0.7, 0.07) == pytest.approx(expected, rel=1e-12)


def test_at_one_axis_outside():
    print("extrapolate along one axis while inside the other")
    table = make_table()

    # Extend slew past the last point inside the first load interval
    low = 0.2604 + (0.006 - 0.002) / (0.010 - 0.002) * (0.4054 - 0.2604)
    high = 2.5569 + (0.006 - 0.002) / (0.010 - 0.002) * (2.8619 - 2.5569)
    expected = low + (0.7 - 0.1) / (0.5 - 0.1) * (high - low)
    assert table.at(0.7, 0.006) == pytest.approx(expected, rel=1e-12)

    # Extend load below the first point inside the last slew interval
    low = 0.2604 + (0.001 - 0.002) / (0.010 - 0.002) * (0.4054 - 0.2604)
    high = 2.5569 + (0.001 - 0.002) / (0.010 - 0.002) * (2.8619 - 2.5569)
    expected = low + (0.2 - 0.1) / (0.5 - 0.1) * (high - low)
    assert table.at(0.2, 0.001) == pytest.approx(expected, rel=1e-12)


def test_at_refuses_nan():
    print("refuse a lookup at NaN")
    with pytest.raises(ValueError, match="not finite"):
        make_table().at(math.nan, 0.01)


def test_unsorted_axis_raises():
    print("refuse an unsorted slew axis")
    with pytest.raises(ValueError, match="slews is not strictly increasing"):
        Table(np.array([0.1, 0.01, 0.5]), np.array(LOADS), np.array(VALUES))


def test_repeated_point_raises():
    print("refuse a load axis with a repeated point")
    with pytest.raises(ValueError, match="loads is not strictly increasing"):
        Table(np.array(SLEWS), np.array([0.002, 0.01, 0.01]), np.array(VALUES))


def test_one_point_axis_raises():
    print("refuse a one-point load axis")
    with pytest.raises(ValueError, match="at least 2 points"):
        Table(np.array(SLEWS), np.array([0.01]), np.array([[0.1], [0.2], [0.3]]))


def test_two_point_axes_accepted():
    print("accept the smallest table, 2 x 2")
    table = Table(np.array([0.01, 0.1]), np.array([0.002, 0.01]), np.array([[1.0, 2.0], [3.0, 5.0]]))
    assert table.at(0.1, 0.01) == pytest.approx(5.0)


def test_nan_value_raises():
    print("refuse a NaN table value")
    values = np.array(VALUES)
    values[1, 2] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        Table(np.array(SLEWS), np.array(LOADS), values)


def test_infinite_axis_raises():
    print("refuse an infinite axis point")
    with pytest.raises(ValueError, match="not finite"):
        Table(np.array([0.01, 0.1, math.inf]), np.array(LOADS), np.array(VALUES))


def test_shape_mismatch_raises():
    print("refuse values whose shape misses the axes")
    with pytest.raises(ValueError, match="shape"):
        Table(np.array(SLEWS), np.array(LOADS), np.array(VALUES).T[:, :2])
    with pytest.raises(ValueError, match="shape"):
        Table(np.array(SLEWS), np.array(LOADS[:2]), np.array(VALUES))


def test_interpolate_axis():
    print("interpolate and extrapolate one axis")
    assert interpolate_axis(1.0, 3.0, 10.0, 20.0, 2.5) == pytest.approx(17.5)
    assert interpolate_axis(1.0, 3.0, 10.0, 20.0, 4.0) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        interpolate_axis(1.0, 1.0, 10.0, 20.0, 2.0)


def test_geometric_midpoints():
    print("take geometric midpoints")
    midpoints = geometric_midpoints(np.array([0.01, 0.04, 0.25]))
    assert midpoints.tolist() == pytest.approx([0.02, 0.1])
    with pytest.raises(ValueError, match="positive"):
        geometric_midpoints(np.array([0.0, 0.04]))
    with pytest.raises(ValueError, match="at least 2 points"):
        geometric_midpoints(np.array([0.04]))


# Make two tables on one grid, each slower than the other at two points.
FIRST = [[0.30, 0.50], [0.70, 0.90]]
SECOND = [[0.20, 0.55], [0.80, 0.85]]
SLOWEST = [[0.30, 0.55], [0.80, 0.90]]


def test_slowest_both_orders():
    print("take the slowest of two tables in both orders")
    slews = np.array([0.01, 0.1])
    loads = np.array([0.002, 0.01])
    first = Table(slews, loads, np.array(FIRST))
    second = Table(slews, loads, np.array(SECOND))
    for tables in ([first, second], [second, first]):
        result = slowest(tables)
        assert result.values.tolist() == SLOWEST
        assert result.slews.tolist() == [0.01, 0.1]
        assert result.loads.tolist() == [0.002, 0.01]


def test_slowest_refuses_other_axes():
    print("refuse tables on different grids")
    first = Table(np.array([0.01, 0.1]), np.array([0.002, 0.01]), np.array(FIRST))
    other_loads = Table(np.array([0.01, 0.1]), np.array([0.002, 0.02]), np.array(SECOND))
    other_size = make_table()
    with pytest.raises(ValueError, match="axes"):
        slowest([first, other_loads])
    with pytest.raises(ValueError, match="axes"):
        slowest([first, other_size])


def test_slowest_refuses_empty():
    print("refuse an empty list of tables")
    with pytest.raises(ValueError):
        slowest([])


def test_slowest_index_both_orders():
    print("pick the slowest value in both orders")
    assert slowest_index([0.12, 0.15]) == 1
    assert slowest_index([0.15, 0.12]) == 0
    assert slowest_index([0.12, 0.15, 0.14]) == 1
    assert slowest_index([0.14, 0.15, 0.12]) == 1


def test_slowest_index_tie_and_errors():
    print("take the first on a tie and refuse bad lists")
    assert slowest_index([0.15, 0.15, 0.12]) == 0
    with pytest.raises(ValueError):
        slowest_index([])
    with pytest.raises(ValueError, match="not finite"):
        slowest_index([0.1, math.nan])
