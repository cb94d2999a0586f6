"""Refinement and slowest-state tests"""

from __future__ import annotations

import numpy as np
import pytest

from wearpath.arcs import Arc, SideState
from wearpath.characterize import (
    MAX_AXIS_POINTS,
    QUANTITIES,
    ArcWork,
    Characterizer,
    geometric_axis,
    midpoints,
    refine,
)
from wearpath.kit import Cell, Kit, Pin
from wearpath.ngspice import Runner

CORNER = "tt_025C_1v80"
SLEW_RANGE = (0.01, 1.5)
LOAD_RANGE = (0.0005, 0.18)

# Give each quantity its own bilinear surface in ns, with four unequal corners.
COEFFICIENTS = {
    "delay_first": (0.10, 0.30, 4.0, 2.0),
    "delay_second": (0.12, 0.25, 5.0, 1.5),
    "transition_first": (0.08, 0.20, 8.0, 3.0),
    "transition_second": (0.09, 0.22, 7.0, 2.5),
}


def bilinear(quantity: str, slew: float, load: float) -> float:
    base, per_slew, per_load, both = COEFFICIENTS[quantity]
    return base + per_slew * slew + per_load * load + both * slew * load


def made_up_cell() -> Cell:
    """Make a three-input cell; it is never simulated."""
    pins = {name: Pin(name, "input") for name in ("A", "B", "C")}
    pins["Y"] = Pin("Y", "output", "(!A&B&!C) | (!A&!B&C)")
    return Cell(
        name="wearpath_test__gate",
        base="gate",
        ports=["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"],
        pins=pins,
        transistors=[],
        area=1.0,
        slew_range=SLEW_RANGE,
        load_range=LOAD_RANGE,
    )


def one_state_arc() -> Arc:
    state = SideState({"B": 1, "C": 0}, "B&!C", "B == 1'b1 && C == 1'b0", "negative_unate")
    return Arc("A", "Y", "negative_unate", [state])


def two_state_arc() -> Arc:
    states = [
        SideState({"B": 1, "C": 0}, "B&!C", "B == 1'b1 && C == 1'b0", "negative_unate"),
        SideState({"B": 0, "C": 1}, "!B&C", "B == 1'b0 && C == 1'b1", "negative_unate"),
    ]
    return Arc("A", "Y", "negative_unate", states)


def work_with(slew_count: int, load_count: int, arc: Arc | None = None) -> ArcWork:
    """Make a work over geometric axes of the given lengths."""
    slews = geometric_axis(*SLEW_RANGE, slew_count)
    loads = geometric_axis(*LOAD_RANGE, load_count)
    centre = (slews[slew_count // 2], loads[load_count // 2])
    return ArcWork(made_up_cell(), arc or one_state_arc(), list(slews), list(loads), centre)


def fill(work: ArcWork, value) -> None:
    """Fill the grid and every cell centre, fresh, from value(state, quantity, slew, load)."""
    slews = work.slews + midpoints(work.slews)
    loads = work.loads + midpoints(work.loads)
    for slew in slews:
        for load in loads:
            for state in range(len(work.arc.states)):
                values = {q: value(state, q, slew, load) for q in QUANTITIES}
                values["capacitance_first"] = 0.002
                values["capacitance_second"] = 0.002
                work.points.setdefault((slew, load), {})[(state, "fresh")] = values


def predicted(work: ArcWork, quantity: str, i: int, k: int) -> float:
    """Give the bilinear value of the centre of cell (i, k) from its corners."""
    slews, loads = work.slews, work.loads
    slew, load = midpoints(slews)[i], midpoints(loads)[k]
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[k]) / (loads[k + 1] - loads[k])
    return (
        (1 - x) * (1 - y) * bilinear(quantity, slews[i], loads[k])
        + x * (1 - y) * bilinear(quantity, slews[i + 1], loads[k])
        + (1 - x) * y * bilinear(quantity, slews[i], loads[k + 1])
        + x * y * bilinear(quantity, slews[i + 1], loads[k + 1])
    )


def set_centre(work: ArcWork, i: int, k: int, quantity: str, value: float, state: int = 0) -> None:
    """Overwrite one quantity at the centre of cell (i, k)."""
    centre = (midpoints(work.slews)[i], midpoints(work.loads)[k])
    work.points[centre][(state, "fresh")][quantity] = value


def missed(work: ArcWork, i: int, k: int, quantity: str, share: float, sign: float = 1.0) -> float:
    """Set a centre that misses its bilinear value by a share of the simulated value."""
    value = predicted(work, quantity, i, k) / (1.0 - sign * share)
    set_centre(work, i, k, quantity, value)
    return value


def exact(state, quantity, slew, load):
    return bilinear(quantity, slew, load)


def test_bilinear_table_does_not_grow():
    print("refine a table that is exactly bilinear", flush=True)
    work = work_with(3, 3)
    slews, loads = list(work.slews), list(work.loads)
    fill(work, exact)
    assert not refine(work)
    assert work.slews == slews and work.loads == loads
    assert work.note == ""


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["above", "below"])
def test_miss_past_two_percent_grows(sign):
    print(f"refine a table whose centre lies 2.1 % {'above' if sign > 0 else 'below'} its bilinear value", flush=True)
    work = work_with(3, 3)
    slews, loads = list(work.slews), list(work.loads)
    fill(work, exact)
    value = missed(work, 0, 1, "delay_second", 0.021, sign)
    print(f"  centre value {value:.6f} ns, bilinear {predicted(work, 'delay_second', 0, 1):.6f} ns", flush=True)
    assert refine(work)
    assert work.slews == sorted(slews + [midpoints(slews)[0]])
    assert work.loads == sorted(loads + [midpoints(loads)[1]])
    assert work.note == ""


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["above", "below"])
def test_miss_within_two_percent_does_not_grow(sign):
    print(f"refine a table whose centre lies 1.9 % {'above' if sign > 0 else 'below'} its bilinear value", flush=True)
    work = work_with(3, 3)
    slews, loads = list(work.slews), list(work.loads)
    fill(work, exact)
    missed(work, 0, 1, "delay_second", 0.019, sign)
    assert not refine(work)
    assert work.slews == slews and work.loads == loads


def small(state, quantity, slew, load):
    """Give values near 5 ps, where the 0.8 ps floor is larger than 2 %."""
    return 0.004 + 0.0005 * slew + 0.002 * load + 0.001 * slew * load


@pytest.mark.parametrize("miss_ps, grows", [(0.5, False), (0.9, True)])
def test_floor(miss_ps, grows):
    print(f"refine a 5 ps table whose centre misses by {miss_ps} ps", flush=True)
    work = work_with(3, 3)
    fill(work, small)
    centre = (midpoints(work.slews)[1], midpoints(work.loads)[0])
    bilinear_value = work.points[centre][(0, "fresh")]["transition_first"]
    set_centre(work, 1, 0, "transition_first", bilinear_value + miss_ps / 1000.0)
    print(f"  centre {1000 * bilinear_value + miss_ps:.3f} ps against {1000 * bilinear_value:.3f} ps", flush=True)
    assert refine(work) == grows


def test_cap_holds_both_axes_at_twelve():
    print("refine a 12 x 12 table with a 2.1 % miss", flush=True)
    work = work_with(MAX_AXIS_POINTS, MAX_AXIS_POINTS)
    slews, loads = list(work.slews), list(work.loads)
    fill(work, exact)
    missed(work, 4, 7, "delay_first", 0.021)
    assert not refine(work)
    assert work.slews == slews and work.loads == loads
    print(f"  note: {work.note}", flush=True)
    assert "12 points" in work.note
    assert f"slew {midpoints(slews)[4]:g} " in work.note
    assert f"load {midpoints(loads)[7]:g} " in work.note


def test_cap_holds_one_axis_and_grows_the_other():
    print("refine a 12 x 3 table with a 2.1 % miss", flush=True)
    work = work_with(MAX_AXIS_POINTS, 3)
    slews, loads = list(work.slews), list(work.loads)
    fill(work, exact)
    missed(work, 4, 1, "delay_first", 0.021)
    assert refine(work)
    assert work.slews == slews
    assert work.loads == sorted(loads + [midpoints(loads)[1]])
    print(f"  note: {work.note}", flush=True)
    assert f"slew {midpoints(slews)[4]:g} " in work.note
    assert f"load {midpoints(loads)[1]:g} " not in work.note


@pytest.mark.parametrize("worse", [2, 8])
def test_last_place_goes_to_the_worst_miss(worse):
    print(f"refine an 11-point slew axis with misses at intervals 2 and 8, worse at {worse}", flush=True)
    work = work_with(MAX_AXIS_POINTS - 1, 3)
    slews = list(work.slews)
    fill(work, exact)
    for index in (2, 8):
        missed(work, index, 0, "delay_first", 0.03 if index == worse else 0.025)
    other = 8 if worse == 2 else 2
    assert refine(work)
    assert len(work.slews) == MAX_AXIS_POINTS
    assert work.slews == sorted(slews + [midpoints(slews)[worse]])
    print(f"  note: {work.note}", flush=True)
    assert f"slew {midpoints(slews)[other]:g} " in work.note
    assert f"slew {midpoints(slews)[worse]:g} " not in work.note


def test_missing_centre_fails():
    print("refine a table with one centre not simulated", flush=True)
    work = work_with(3, 3)
    fill(work, exact)
    del work.points[(midpoints(work.slews)[1], midpoints(work.loads)[1])]
    with pytest.raises(KeyError):
        refine(work)


def test_miss_in_second_state_grows():
    print("refine a two-state table whose second state alone misses by 2.1 %", flush=True)
    work = work_with(3, 3, two_state_arc())
    slews = list(work.slews)
    fill(work, exact)
    centre = (midpoints(work.slews)[1], midpoints(work.loads)[0])
    value = predicted(work, "transition_second", 1, 0) / (1.0 - 0.021)
    work.points[centre][(1, "fresh")]["transition_second"] = value
    assert refine(work)
    assert work.slews == sorted(slews + [midpoints(slews)[1]])


# Name the table that each quantity of a negative-unate state fills.
NEGATIVE_TABLES = {
    "delay_first": "cell_fall",
    "delay_second": "cell_rise",
    "transition_first": "fall_transition",
    "transition_second": "rise_transition",
}


def two_state_values(state, quantity, slew, load, work, swapped):
    """Make state 0 slower where the slew index passes the load index, state 1 elsewhere."""
    i = work.slews.index(slew) if slew in work.slews else 0
    k = work.loads.index(load) if load in work.loads else 0
    own = state if not swapped else 1 - state
    step = 0.01 * (i - k) + 0.001 if own == 0 else 0.01 * (k - i)
    return bilinear(quantity, slew, load) + step


def expected_grid(work: ArcWork, state: int, quantity: str, swapped: bool) -> np.ndarray:
    return np.array(
        [[two_state_values(state, quantity, s, l, work, swapped) for l in work.loads] for s in work.slews]
    )


@pytest.mark.parametrize("swapped", [False, True], ids=["in_order", "swapped"])
def test_group_without_when_takes_the_slowest_state(tmp_path, swapped):
    print(f"form the groups of a two-state arc, states {'swapped' if swapped else 'in order'}", flush=True)
    build = tmp_path / "build"
    characterizer = Characterizer(Kit(), "hvt", CORNER, Runner(build, 1), build)
    arc = two_state_arc()
    if swapped:
        arc.states.reverse()
    work = work_with(3, 3, arc)
    fill(work, lambda state, quantity, slew, load: two_state_values(state, quantity, slew, load, work, swapped))

    groups = characterizer.groups(work)
    assert len(groups) == 3, f"expected two state groups and one without when, got {len(groups)}"
    assert [g.when for g in groups[:2]] == [s.when for s in arc.states]
    assert groups[2].when == "" and groups[2].sdf_cond == ""

    # Check each state's own tables, and the slowest of both without when.
    for quantity, kind in NEGATIVE_TABLES.items():
        per_state = [expected_grid(work, state, quantity, swapped) for state in range(2)]
        slowest = np.maximum(per_state[0], per_state[1])
        assert not np.array_equal(slowest, per_state[0]) and not np.array_equal(slowest, per_state[1])
        for state in range(2):
            own = getattr(groups[state], kind).values
            np.testing.assert_array_equal(own, per_state[state], err_msg=f"{kind} state {state}")
        np.testing.assert_array_equal(getattr(groups[2], kind).values, slowest, err_msg=f"{kind} without when")
        print(f"  {kind}: slowest taken from state 0 at {int((slowest == per_state[0]).sum())} points, "
              f"state 1 at {int((slowest == per_state[1]).sum())}", flush=True)
