"""Refinement and slowest-state tests"""

from __future__ import annotations

import numpy as np
import pytest

from wearpath import ageing, decks
from wearpath.arcs import Arc, SideState
from wearpath.characterize import (
    BOUND_AXIS_POINTS,
    BOUND_SHARE_AT_CENTRE,
    FIRST_ROW_POINTS,
    MAX_AXIS_POINTS,
    QUANTITIES,
    ArcWork,
    Characterizer,
    geometric_axis,
    leave_out_bound_misses,
    midpoints,
    refine,
    worst_centre_text,
)
from wearpath.kit import Cell, Kit, Pin, Transistor
from wearpath.ngspice import MeasureFailed, Runner, SimulationError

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


# Give each shifted condition a change that is bilinear too, about 10 ps in nmos50, where the 0.8 ps
# floor rules, and about 80 ps in pmos50, where 2 % of the change does
CHANGES = {"fresh": (0.0, 0.0), "nmos50": (0.010, 0.002), "pmos50": (0.080, -0.003)}


def change(condition: str, slew: float, load: float) -> float:
    """Give a condition's change from fresh in ns, bilinear in slew and load."""
    base, slope = CHANGES[condition]
    return base + slope * slew + 0.5 * slope * load + slope * slew * load


def fill(work: ArcWork, value) -> None:
    """Fill the grid and every cell centre in every condition, from value(state, quantity, slew, load)."""
    slews = work.slews + midpoints(work.slews)
    loads = work.loads + midpoints(work.loads)
    for slew in slews:
        for load in loads:
            for state in range(len(work.arc.states)):
                for condition in CHANGES:
                    values = {q: value(state, q, slew, load) + change(condition, slew, load) for q in QUANTITIES}
                    values["capacitance_first"] = 0.002
                    values["capacitance_second"] = 0.002
                    work.points.setdefault((slew, load), {})[(state, condition)] = values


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
    """Overwrite one fresh quantity at the centre of cell (i, k), moving every condition with it."""
    centre = (midpoints(work.slews)[i], midpoints(work.loads)[k])
    moved = value - work.points[centre][(state, "fresh")][quantity]
    for condition in CHANGES:
        work.points[centre][(state, condition)][quantity] += moved


def missed(work: ArcWork, i: int, k: int, quantity: str, share: float, sign: float = 1.0) -> float:
    """Set a centre that misses its bilinear value by a share of the simulated value."""
    value = predicted(work, quantity, i, k) / (1.0 - sign * share)
    set_centre(work, i, k, quantity, value)
    return value


def exact(state, quantity, slew, load):
    return bilinear(quantity, slew, load)


def large(state, quantity, slew, load):
    """Give bilinear values near 5 ns, whose 2 % allowance dwarfs any miss of a change."""
    return 5.0 + bilinear(quantity, slew, load)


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
    assert "times its allowance in the fresh cell_fall" in work.note


@pytest.mark.parametrize("larger", ["fresh", "change"])
def test_cap_names_the_worse_of_a_fresh_miss_and_a_change_miss(larger):
    print(f"refine a 12 x 12 table with a fresh miss and a pmos50 change miss on one interval, the {larger} worse",
          flush=True)
    work = work_with(MAX_AXIS_POINTS, MAX_AXIS_POINTS)
    fill(work, exact)
    missed(work, 4, 2, "delay_second", 0.03 if larger == "fresh" else 0.021)

    # Move the shifted value alone at another centre of the same slew interval, past the 0.8 ps floor
    centre = (midpoints(work.slews)[4], midpoints(work.loads)[9])
    work.points[centre][(0, "pmos50")]["transition_first"] += (3.2 if larger == "change" else 1.8) / 1000.0
    assert not refine(work)
    print(f"  note: {work.note}", flush=True)
    entry = next(part for part in work.note.split(": ", 1)[1].split("; ") if part.startswith(f"slew {midpoints(work.slews)[4]:g} "))
    expected = "the fresh cell_rise" if larger == "fresh" else "the pmos50 change of fall_transition"
    assert entry.endswith(f"in {expected}")
    assert f"load {midpoints(work.loads)[2]:g} misses" in work.note
    assert f"load {midpoints(work.loads)[9]:g} misses" in work.note


@pytest.mark.parametrize("limit, loads_count, share, left", [
    (MAX_AXIS_POINTS, 3, 0.021, "note"),
    (BOUND_AXIS_POINTS, MAX_AXIS_POINTS, 0.05, "bound_miss"),
], ids=["allowance", "bound"])
def test_limit_holds_one_axis_and_grows_the_other(limit, loads_count, share, left):
    print(f"refine a {limit} x {loads_count} table with a {share:.1%} miss", flush=True)
    work = work_with(limit, loads_count)
    slews, loads = list(work.slews), list(work.loads)
    fill(work, exact)
    missed(work, 4, 1, "delay_first", share)
    assert refine(work)
    assert work.slews == slews
    assert work.loads == sorted(loads + [midpoints(loads)[1]])
    text = getattr(work, left)
    print(f"  left: {text}", flush=True)
    assert f"slew {midpoints(slews)[4]:g} " in text
    assert f"load {midpoints(loads)[1]:g} " not in text
    if left == "bound_miss":
        assert text.endswith(f"in 1 interval, the worst slew {midpoints(slews)[4]:g} misses 1.00 of the bound in the fresh cell_fall")


@pytest.mark.parametrize("worse", [2, 8])
@pytest.mark.parametrize("limit, shares, left", [
    (MAX_AXIS_POINTS, (0.03, 0.025), "note"),
    (BOUND_AXIS_POINTS, (0.05, 0.045), "bound_miss"),
], ids=["allowance", "bound"])
def test_last_place_goes_to_the_worst_miss(worse, limit, shares, left):
    print(f"refine a {limit - 1}-point slew axis with misses at intervals 2 and 8, worse at {worse}", flush=True)
    work = work_with(limit - 1, 3)
    slews = list(work.slews)
    fill(work, exact)
    for index in (2, 8):
        missed(work, index, 0, "delay_first", shares[0] if index == worse else shares[1])
    other = 8 if worse == 2 else 2
    assert refine(work)
    assert len(work.slews) == limit
    assert work.slews == sorted(slews + [midpoints(slews)[worse]])
    text = getattr(work, left)
    print(f"  left: {text}", flush=True)
    assert f"slew {midpoints(slews)[other]:g} " in text
    assert f"slew {midpoints(slews)[worse]:g} " not in text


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
    value = predicted(work, "transition_second", 1, 0) / (1.0 - 0.021)
    set_centre(work, 1, 0, "transition_second", value, state=1)
    assert refine(work)
    assert work.slews == sorted(slews + [midpoints(slews)[1]])


def change_at_centre(work: ArcWork, condition: str, i: int, k: int, quantity: str) -> tuple[float, float]:
    """Give the simulated and bilinear change of one centre in a shifted condition, in ns."""
    slews, loads = work.slews, work.loads
    centre = (midpoints(slews)[i], midpoints(loads)[k])
    simulated = work.points[centre][(0, condition)][quantity] - work.points[centre][(0, "fresh")][quantity]
    x = (centre[0] - slews[i]) / (slews[i + 1] - slews[i])
    y = (centre[1] - loads[k]) / (loads[k + 1] - loads[k])

    def corner(s, l):
        return work.points[(s, l)][(0, condition)][quantity] - work.points[(s, l)][(0, "fresh")][quantity]

    bilinear_change = (
        (1 - x) * (1 - y) * corner(slews[i], loads[k])
        + x * (1 - y) * corner(slews[i + 1], loads[k])
        + (1 - x) * y * corner(slews[i], loads[k + 1])
        + x * y * corner(slews[i + 1], loads[k + 1])
    )
    return simulated, bilinear_change


@pytest.mark.parametrize("share, grows", [(0.021, True), (0.019, False)])
def test_miss_of_a_change_past_two_percent_grows(share, grows):
    condition = "pmos50"
    print(f"refine a table whose {condition} change misses by {share:.1%} of itself at one centre", flush=True)
    work = work_with(3, 3)
    slews = list(work.slews)
    fill(work, large)

    # Move the shifted value alone, so that the fresh value stays bilinear
    simulated, bilinear_change = change_at_centre(work, condition, 1, 1, "delay_first")
    wanted = bilinear_change / (1.0 - share)
    centre = (midpoints(work.slews)[1], midpoints(work.loads)[1])
    work.points[centre][(0, condition)]["delay_first"] += wanted - simulated
    print(f"  change {1000 * wanted:.3f} ps against a bilinear {1000 * bilinear_change:.3f} ps", flush=True)
    assert refine(work) == grows
    assert work.slews == (sorted(slews + [midpoints(slews)[1]]) if grows else slews)


@pytest.mark.parametrize("miss_ps, grows", [(0.81, True), (0.79, False)])
def test_miss_of_a_small_change_takes_the_floor(miss_ps, grows):
    print(f"refine a table whose nmos50 change of about 10 ps misses by {miss_ps} ps at one centre", flush=True)
    work = work_with(3, 3)
    fill(work, exact)
    centre = (midpoints(work.slews)[0], midpoints(work.loads)[1])
    work.points[centre][(0, "nmos50")]["transition_second"] += miss_ps / 1000.0
    assert refine(work) == grows


@pytest.mark.parametrize("share, grows", [(0.038, True), (0.037, False)])
def test_bound_miss_splits_past_the_cap(share, grows):
    print(f"refine a 12 x 12 table whose centre misses by {share:.1%}, {share / 0.05:.2f} of the bound", flush=True)
    work = work_with(MAX_AXIS_POINTS, MAX_AXIS_POINTS)
    slews, loads = list(work.slews), list(work.loads)
    fill(work, exact)
    missed(work, 4, 7, "delay_first", share)
    assert refine(work) == grows
    print(f"  note: {work.note or 'none'}", flush=True)
    if grows:
        assert work.slews == sorted(slews + [midpoints(slews)[4]])
        assert work.loads == sorted(loads + [midpoints(loads)[7]])
        assert work.note == ""
    else:
        assert work.slews == slews and work.loads == loads
        assert f"slew {midpoints(slews)[4]:g} misses" in work.note
    print(f"  {worst_centre_text(work)}", flush=True)
    assert work.worst_centre[0] == pytest.approx(share / 0.05, rel=1e-6)


@pytest.mark.parametrize("miss_ps, grows", [(1.55, True), (1.45, False)])
def test_bound_floor_past_the_cap(miss_ps, grows):
    print(f"refine a 12 x 12 table of about 5 ps whose centre misses by {miss_ps} ps against the 2 ps floor", flush=True)
    work = work_with(MAX_AXIS_POINTS, MAX_AXIS_POINTS)
    fill(work, small)
    centre = (midpoints(work.slews)[1], midpoints(work.loads)[0])
    bilinear_value = work.points[centre][(0, "fresh")]["transition_first"]
    set_centre(work, 1, 0, "transition_first", bilinear_value + miss_ps / 1000.0)
    assert refine(work) == grows
    print(f"  {worst_centre_text(work)}", flush=True)
    assert work.worst_centre[0] == pytest.approx(miss_ps / 2.0, rel=0.02)


@pytest.mark.parametrize("pmos_miss_ps, grows", [(4.5, True), (-4.5, False)], ids=["same sense", "opposite sense"])
def test_joint_value_is_judged_by_the_bound(pmos_miss_ps, grows):
    print(f"refine a 12 x 12 table whose nmos50 change misses by +3.8 ps and pmos50 change by {pmos_miss_ps:+} ps at one centre",
          flush=True)
    work = work_with(MAX_AXIS_POINTS, MAX_AXIS_POINTS)
    fill(work, exact)
    centre = (midpoints(work.slews)[0], midpoints(work.loads)[0])
    work.points[centre][(0, "nmos50")]["delay_first"] += 3.8 / 1000.0
    work.points[centre][(0, "pmos50")]["delay_first"] += pmos_miss_ps / 1000.0

    # Show that each shifted value alone lies within the share, so that only the joint value can split
    values = {c: work.points[centre][(0, c)]["delay_first"] * 1000.0 for c in ("fresh", "nmos50", "pmos50")}
    for condition, miss in (("nmos50", 3.8), ("pmos50", abs(pmos_miss_ps))):
        assert miss / max(0.05 * values[condition], 2.0) < BOUND_SHARE_AT_CENTRE
    assert refine(work) == grows
    print(f"  {worst_centre_text(work)}", flush=True)
    assert work.worst_centre[3] == ("the joint cell_fall" if grows else "the nmos50 cell_fall")


@pytest.mark.parametrize("worse", [2, 8])
def test_miss_left_at_the_limit_names_the_worst(worse):
    print(f"refine a {BOUND_AXIS_POINTS}-point slew axis with bound misses at intervals 2 and 8, worse at {worse}", flush=True)
    work = work_with(BOUND_AXIS_POINTS, 3)
    slews = list(work.slews)
    fill(work, exact)
    for index in (2, 8):
        missed(work, index, 0, "delay_first", 0.05 if index == worse else 0.045)
    refine(work)
    print(f"  left: {work.bound_miss}", flush=True)
    assert work.slews == slews
    assert f"in 2 intervals, the worst slew {midpoints(slews)[worse]:g} misses 1.00 of the bound" in work.bound_miss


@pytest.mark.parametrize("worse", [(1, 2), (3, 5)])
def test_worst_centre_is_the_larger_miss(worse):
    print(f"refine a table with centre misses of 3 % and 3.5 %, the larger at cell {worse}", flush=True)
    work = work_with(MAX_AXIS_POINTS, MAX_AXIS_POINTS)
    fill(work, exact)
    for cell in ((1, 2), (3, 5)):
        missed(work, *cell, "transition_first", 0.035 if cell == worse else 0.03)
    refine(work)
    print(f"  {worst_centre_text(work)}", flush=True)
    share, slew, load, where = work.worst_centre
    assert (slew, load) == (midpoints(work.slews)[worse[0]], midpoints(work.loads)[worse[1]])
    assert where == "the fresh fall_transition"


def test_worst_centre_text_of_a_grid_not_refined():
    print("describe the worst centre of a grid that no round judged", flush=True)
    assert worst_centre_text(work_with(3, 3)) == "no centre judged"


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

    # Write the groups through the one library writer, at zero shift
    arc_record = {
        "related_pin": arc.related_pin, "output": arc.output, "timing_type": arc.timing_type,
        "timing_sense": arc.timing_sense, "slews": work.slews, "loads": work.loads,
        "states": [
            {"when": state.when, "sdf_cond": state.sdf_cond, "sense": state.sense,
             "tables": {name: {kind: table.values.tolist() for kind, table in characterizer.tables(work, index, name).items()}
                        for name, _, _ in decks.CONDITIONS}}
            for index, state in enumerate(arc.states)
        ],
    }
    record = {"conditions": {name: [n, p] for name, n, p in decks.CONDITIONS}}
    cell_record = {"name": "made_up", "outputs": [{"name": arc.output, "function": "x"}], "arcs": [arc_record]}
    groups = [group for _, group in ageing.groups(record, cell_record, arc_record, ageing.Shifts(0.0, 0.0))]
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


# Check the guesses from the simulated grid

GUESS_SLEWS = [0.1, 0.2, 0.4]
GUESS_LOADS = [0.01, 0.02, 0.05]

# Scale each condition's transitions, so that a guess shows which condition it read
CONDITION_SCALE = {"fresh": 1.0, "nmos50": 1.1, "pmos50": 0.95}


def first_transition(slew: float, load: float) -> float:
    """Give a curved surface, which bilinear interpolation does not reproduce."""
    return 1 + 2 * slew + 3 * load + 5 * slew * load + slew * slew


def second_transition(slew: float, load: float) -> float:
    return 0.5 + 4 * slew + 9 * load + 30 * slew * load + 40 * load * load


def first_delay(slew: float, load: float) -> float:
    return 0.3 + 0.5 * slew + 6 * load + 2 * slew * load + 3 * slew * slew


def second_delay(slew: float, load: float) -> float:
    """Give a delay that turns negative at slow slews and light loads, as a slow input can make it."""
    return -0.1 + 0.2 * slew + 20 * load + 7 * slew * load - 0.5 * slew * slew


def both_transitions(slew: float, load: float, condition: str = "fresh") -> tuple[float, float, float, float]:
    """Give both transitions and both delays, in the order that a guess takes."""
    scale = CONDITION_SCALE[condition]
    return (
        scale * first_transition(slew, load),
        scale * second_transition(slew, load),
        scale * first_delay(slew, load),
        scale * second_delay(slew, load),
    )


def guess_work() -> ArcWork:
    """Make a work whose 3 x 3 grid is simulated in every condition."""
    work = ArcWork(made_up_cell(), one_state_arc(), list(GUESS_SLEWS), list(GUESS_LOADS), (0.2, 0.02))
    for slew in GUESS_SLEWS:
        for load in GUESS_LOADS:
            for condition in CONDITION_SCALE:
                first, second, delay_first, delay_second = both_transitions(slew, load, condition)
                work.points.setdefault((slew, load), {})[(0, condition)] = {
                    "transition_first": first,
                    "transition_second": second,
                    "delay_first": delay_first,
                    "delay_second": delay_second,
                }
    work.simulated_slews = list(GUESS_SLEWS)
    work.simulated_loads = list(GUESS_LOADS)
    return work


def blend(corners: list[tuple[float, tuple[float, float]]], condition: str = "fresh") -> tuple[float, ...]:
    """Weigh grid nodes by hand-computed bilinear weights."""
    return tuple(sum(weight * both_transitions(*node, condition)[k] for weight, node in corners) for k in range(4))


@pytest.mark.parametrize("condition", list(CONDITION_SCALE))
def test_guess_inside_a_cell_is_bilinear(condition):
    print(f"guess the {condition} transitions at slew 0.15 ns, load 0.03 pF", flush=True)
    work = guess_work()

    # Weigh the corners of cell (0, 1) at x = 1/2, y = 1/3
    expected = blend(
        [(1 / 3, (0.1, 0.02)), (1 / 3, (0.2, 0.02)), (1 / 6, (0.1, 0.05)), (1 / 6, (0.2, 0.05))], condition
    )
    found = work.guess(0, condition, (0.15, 0.03))
    surface = both_transitions(0.15, 0.03, condition)
    print(f"  guessed {found[0]:.6f}, {found[1]:.6f} ns; bilinear {expected[0]:.6f}, {expected[1]:.6f} ns; "
          f"surface {surface[0]:.6f}, {surface[1]:.6f} ns", flush=True)
    assert found == pytest.approx(expected, rel=1e-12)

    # Check that the guess is the interpolation and not the surface itself
    assert abs(found[0] - surface[0]) > 1e-3 and abs(found[1] - surface[1]) > 1e-3


def test_guess_in_the_last_interval_of_both_axes():
    print("guess the nmos50 transitions at slew 0.3 ns, load 0.04 pF", flush=True)
    work = guess_work()

    # Weigh the corners of cell (1, 1) at x = 1/2, y = 2/3
    expected = blend(
        [(1 / 6, (0.2, 0.02)), (1 / 6, (0.4, 0.02)), (1 / 3, (0.2, 0.05)), (1 / 3, (0.4, 0.05))], "nmos50"
    )
    found = work.guess(0, "nmos50", (0.3, 0.04))
    print(f"  guessed {found[0]:.6f}, {found[1]:.6f} ns; bilinear {expected[0]:.6f}, {expected[1]:.6f} ns", flush=True)
    assert found == pytest.approx(expected, rel=1e-12)


def test_guess_on_a_grid_line_and_a_grid_node():
    print("guess the pmos50 transitions on the slew line 0.2 ns and at the node 0.4 ns, 0.05 pF", flush=True)
    work = guess_work()

    # Blend the two loads of the slew line alone
    expected = blend([(2 / 3, (0.2, 0.02)), (1 / 3, (0.2, 0.05))], "pmos50")
    found = work.guess(0, "pmos50", (0.2, 0.03))
    print(f"  line: guessed {found[0]:.6f}, {found[1]:.6f} ns; expected {expected[0]:.6f}, {expected[1]:.6f} ns", flush=True)
    assert found == pytest.approx(expected, rel=1e-12)

    # Take a node's own value
    found = work.guess(0, "pmos50", (0.4, 0.05))
    print(f"  node: guessed {found[0]:.6f}, {found[1]:.6f} ns", flush=True)
    assert found == pytest.approx(both_transitions(0.4, 0.05, "pmos50"), rel=1e-12)


@pytest.mark.parametrize("point", [(0.5, 0.03), (0.15, 0.005), (0.05, 0.06), (0.15, 0.06)])
def test_guess_outside_the_axes_is_none(point):
    print(f"guess the transitions at slew {point[0]:g} ns, load {point[1]:g} pF, outside the simulated axes", flush=True)
    work = guess_work()
    assert work.guess(0, "fresh", point) is None
    assert work.guess(0, "nmos50", point) is None


@pytest.mark.parametrize("condition", list(CONDITION_SCALE))
def test_guess_of_a_fresh_point_is_its_own(condition):
    print(f"guess the {condition} transitions of a point simulated fresh", flush=True)
    work = guess_work()
    work.points[(0.15, 0.03)] = {
        (0, "fresh"): {"transition_first": 7.0, "transition_second": 8.0, "delay_first": 5.0, "delay_second": -0.5}
    }
    found = work.guess(0, condition, (0.15, 0.03))
    print(f"  guessed {found}", flush=True)
    assert found == (7.0, 8.0, 5.0, -0.5)


@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_guess_without_simulated_axes_is_none(axis):
    print(f"guess with no simulated {axis}, then with one", flush=True)
    work = guess_work()
    setattr(work, f"simulated_{axis}", [])
    assert work.guess(0, "fresh", (0.15, 0.03)) is None
    setattr(work, f"simulated_{axis}", [0.2] if axis == "slews" else [0.02])
    assert work.guess(0, "fresh", (0.2, 0.02)) == pytest.approx(both_transitions(0.2, 0.02))
    assert work.guess(0, "fresh", (0.15, 0.03)) is None


def test_refine_keeps_the_axes_before_it_grows_them():
    print("refine a 3 x 3 table that grows, and read its simulated axes", flush=True)
    work = work_with(3, 3)
    slews, loads = list(work.slews), list(work.loads)
    fill(work, exact)
    missed(work, 1, 0, "transition_first", 0.03)
    assert refine(work)
    print(f"  slews {work.slews}, simulated {work.simulated_slews}", flush=True)
    assert work.simulated_slews == slews and work.simulated_loads == loads
    assert len(work.slews) == 4 and len(work.loads) == 4


# Check the split of the wanted grid points


def test_split_wanted_sends_fresh_points_to_the_shifted_list():
    print("split the wanted points of a two-state 3 x 3 grid", flush=True)
    work = work_with(3, 3, two_state_arc())
    slews, loads = work.slews, work.loads
    fresh_only = (slews[0], loads[2])
    new = (slews[1], loads[0])
    half_shifted = (slews[2], loads[1])
    half_fresh = (slews[2], loads[2])

    # Simulate the grid in every condition but at the four marked points
    for slew in slews:
        for load in loads:
            point = (slew, load)
            if point == new:
                continue
            for state in range(2):
                for condition in CONDITION_SCALE:
                    if point == fresh_only and condition != "fresh":
                        continue
                    if point == half_shifted and condition == "pmos50":
                        continue
                    if point == half_fresh and (state == 1 or condition != "fresh"):
                        continue
                    work.points.setdefault(point, {})[(state, condition)] = {"transition_first": 0.1}

    every, shifted = work.split_wanted()
    print(f"  every condition: {every}", flush=True)
    print(f"  shifted conditions: {shifted}", flush=True)
    assert every == [new, half_fresh]
    assert shifted == [fresh_only, half_shifted]


def test_split_wanted_of_a_new_grid():
    print("split the wanted points of a 3 x 3 grid not simulated", flush=True)
    work = work_with(3, 3)
    every, shifted = work.split_wanted()
    assert every == [(s, l) for s in work.slews for l in work.loads]
    assert shifted == []


# Check the rows that store files

CHARGE_COULOMBS = 3.6e-15
FIRST_POINTS, SECOND_POINTS = 300.0, 500.0


@pytest.fixture(scope="module")
def characterizer(tmp_path_factory):
    build = tmp_path_factory.mktemp("store")
    return Characterizer(Kit(), "hvt", CORNER, Runner(build, 1), build)


@pytest.mark.parametrize("timing_type, left_out", [("combinational", True), ("three_state_disable", False)])
def test_bound_miss_leaves_the_cell_out_unless_the_arc_is_a_disable_arc(characterizer, timing_type, left_out):
    print(f"ask whether a cell whose {timing_type} arc misses the bound at the limit can be modelled", flush=True)
    arc = one_state_arc()
    arc.timing_type = timing_type
    work = work_with(3, 3, arc)
    fill(work, exact)
    work.centre = (work.slews[1], work.loads[1])
    work.bound_miss = "interpolation misses more than 0.75 of the bound at 24 points per axis in 1 interval, the worst slew 0.1 misses 1.10 of the bound"
    problem = characterizer.unmodelled(work.cell, [work])
    print(f"  {problem or 'modelled'}", flush=True)
    if left_out:
        assert problem == f"{work.cell.name} A-Y: {work.bound_miss}"
    else:
        assert "interpolation" not in problem


def test_bound_miss_leaves_the_arc_out_with_any_reason_it_had():
    print("leave out a clean arc, an arc left out before, a rejected arc and an arc that meets the bound", flush=True)
    works = [work_with(3, 3) for _ in range(4)]
    miss = "interpolation misses more than 0.75 of the bound at 24 points per axis in 1 interval, the worst slew 0.1"
    works[0].bound_miss = miss
    works[1].bound_miss, works[1].left_out = miss, "left out of every library, since its median error is 27.5 %"
    works[2].bound_miss, works[2].rejected = miss, "measurement failed"
    leave_out_bound_misses(works)
    for work in works:
        print(f"  left out: {work.left_out or 'no'}", flush=True)
    assert works[0].left_out == f"left out of every library, since {miss}"
    assert works[1].left_out == f"left out of every library, since its median error is 27.5 %; {miss}"
    assert works[2].left_out == "" and works[3].left_out == ""


def made_up_transistors(count: int) -> list[Transistor]:
    """Make alternating NMOS and PMOS devices; they are never simulated."""
    found = []
    for index in range(count):
        model = "sky130_fd_pr__nfet_01v8" if index % 2 == 0 else "sky130_fd_pr__pfet_01v8_hvt"
        bulk = "VNB" if index % 2 == 0 else "VPB"
        found.append(Transistor(f"X{index}", "Y", "A", "VGND", bulk, model, 0.65, 0.15, "w=650000u l=150000u"))
    return found


def made_up_rows(deck: decks.ArcDeck, transitions=(0.05, 0.08), charge="charge point") -> list[dict[str, float]]:
    """Make up the rows of a negative-unate deck, each step on its edge's bound.

    The charge goes into the charge point's row, into every row, or into none.
    """
    first, second = transitions
    rows = []
    for state in range(len(deck.states)):
        for position, (condition, (slew, load)) in enumerate(deck.entries()):
            charge_here = (slew, load) == deck.charge_point
            bound_first = min(first, slew) if charge_here else first
            bound_second = min(second, slew) if charge_here else second
            row = {
                "state": float(state),
                "condition": float(condition),
                "point": float(position),
                "slew": slew * 1e-9,
                "load": load * 1e-12,
                "step_first": bound_first * 1e-9 / deck.step_divisor,
                "step_second": bound_second * 1e-9 / deck.step_divisor,
                "tries_first": 2.0,
                "tries_second": 1.0,
                "shared_first": 0.0,
                "shared_second": 0.0,
                "points_first": FIRST_POINTS,
                "points_second": SECOND_POINTS,
                "delay_first": 0.04e-9,
                "delay_second": 0.06e-9,
                "transition_first": -first * 1e-9,
                "transition_second": second * 1e-9,
                "linear_delay_first": 0.04e-9,
                "linear_delay_second": 0.06e-9,
                "linear_transition_first": -first * 1e-9,
                "linear_transition_second": second * 1e-9,
            }
            if charge == "every row" or (charge == "charge point" and charge_here):
                row["charge_first"] = -CHARGE_COULOMBS
                row["charge_second"] = CHARGE_COULOMBS
            rows.append(row)
    return rows


def store_or_refuse(characterizer, work, deck, rows, edge: str, passes: bool) -> None:
    """Store rows that pass the step check, or check that it refuses them for the edge's step."""
    if passes:
        characterizer.store(work, deck, rows)
        print("  stored", flush=True)
        return
    with pytest.raises(MeasureFailed, match=f"the {edge} edge's step") as problem:
        characterizer.store(work, deck, rows)
    print(f"  refused: {problem.value}", flush=True)


def off_centre_deck(characterizer: Characterizer) -> tuple[ArcWork, decks.ArcDeck]:
    """Make a fresh deck of one point away from the capacitance point."""
    work = work_with(3, 3)
    deck = characterizer.deck(work, [(work.slews[0], work.loads[0])], conditions=(decks.FRESH,))
    assert deck.charge_point is None
    return work, deck


@pytest.mark.parametrize("factor, passes", [(1.0, True), (1.0009, True), (1.002, False)])
@pytest.mark.parametrize("faster", ["first", "second"], ids=["first_faster", "second_faster"])
@pytest.mark.parametrize("edge", ["first", "second"])
def test_step_check_of_each_edge(characterizer, edge, faster, factor, passes):
    transitions = (0.05, 0.08) if faster == "first" else (0.08, 0.05)
    own = transitions[0] if edge == "first" else transitions[1]
    print(f"store a row whose {edge} edge steps {factor:g} times 1/{decks.STEP_DIVISOR} of its {own:g} ns transition, "
          f"the {faster} edge faster", flush=True)
    work, deck = off_centre_deck(characterizer)
    rows = made_up_rows(deck, transitions)
    rows[0][f"step_{edge}"] = own * 1e-9 / deck.step_divisor * factor
    if passes:
        characterizer.store(work, deck, rows)
        assert (work.slews[0], work.loads[0]) in work.points
        print("  stored", flush=True)
    else:
        with pytest.raises(MeasureFailed, match=f"the {edge} edge's step") as problem:
            characterizer.store(work, deck, rows)
        print(f"  refused: {problem.value}", flush=True)
        assert work.points == {}


def test_step_check_is_skipped_with_a_fixed_step(characterizer):
    print("store a row of a fixed-step deck whose step is over the rule", flush=True)
    work = work_with(3, 3)
    deck = characterizer.deck(work, [(work.slews[0], work.loads[0])], conditions=(decks.FRESH,), fixed_step=1e-12)
    rows = made_up_rows(deck)
    rows[0]["step_first"] = rows[0]["step_second"] = 1e-9
    characterizer.store(work, deck, rows)
    assert (work.slews[0], work.loads[0]) in work.points


@pytest.mark.parametrize("factor, passes", [(1.0, True), (1.002, False)])
@pytest.mark.parametrize("edge", ["first", "second"])
def test_shared_step_may_lie_within_the_margin(characterizer, edge, factor, passes):
    print(f"store a nmos50 row that shares its fresh step, {factor:g} times the margin over its own {edge} rule",
          flush=True)
    work = work_with(3, 3)
    deck = characterizer.deck(work, [(work.slews[0], work.loads[0])])
    rows = made_up_rows(deck)
    own = abs(rows[1][f"linear_transition_{edge}"]) * 1e9
    shared = own * 1e-9 / deck.step_divisor / decks.STEP_MARGIN * factor
    for row in rows[:2]:
        row[f"step_{edge}"] = shared
    rows[1][f"shared_{edge}"] = 1.0
    rows[0][f"linear_transition_{edge}"] = rows[0][f"transition_{edge}"] = rows[0][f"transition_{edge}"] / decks.STEP_MARGIN * factor
    store_or_refuse(characterizer, work, deck, rows, edge, passes)


@pytest.mark.parametrize("first_step", ["smaller", "larger", "own row"])
def test_shared_step_must_be_the_first_conditions(characterizer, first_step):
    print(f"store a pmos50 row that claims its fresh step while the fresh step is {first_step}", flush=True)
    work = work_with(3, 3)
    deck = characterizer.deck(work, [(work.slews[0], work.loads[0])])
    rows = made_up_rows(deck)
    target = 0 if first_step == "own row" else 2
    rows[target]["shared_first"] = 1.0
    if first_step != "own row":
        rows[0]["step_first"] *= 0.99 if first_step == "smaller" else 1.0 / 0.99
        rows[0]["linear_transition_first"] /= 0.98
    with pytest.raises(MeasureFailed, match="claims the step of its first condition") as problem:
        characterizer.store(work, deck, rows)
    print(f"  refused: {problem.value}", flush=True)


def charge_deck(characterizer: Characterizer, points=None) -> tuple[ArcWork, decks.ArcDeck]:
    """Make a three-condition deck that holds the work's capacitance point."""
    work = work_with(3, 3)
    deck = characterizer.deck(work, points or [work.centre])
    assert deck.charge_point == work.centre
    return work, deck


@pytest.mark.parametrize("factor, passes", [(1.0, True), (1.002, False)])
@pytest.mark.parametrize("edge", ["first", "second"])
def test_step_check_at_the_charge_point_takes_the_slew(characterizer, edge, factor, passes):
    work, deck = charge_deck(characterizer)
    slew = work.centre[0]
    transitions = (2.5 * slew, 3.0 * slew)
    print(f"store a charge-point row whose {edge} edge steps {factor:g} times 1/{decks.STEP_DIVISOR} of its "
          f"{slew:g} ns slew, under transitions of {transitions[0]:g} and {transitions[1]:g} ns", flush=True)
    rows = made_up_rows(deck, transitions)
    assert [int(row["condition"]) for row in rows] == [0, 1, 2]
    rows[0][f"step_{edge}"] = slew * 1e-9 / deck.step_divisor * factor
    store_or_refuse(characterizer, work, deck, rows, edge, passes)


@pytest.mark.parametrize("edge", ["first", "second"])
def test_step_of_the_transition_fails_at_the_charge_point(characterizer, edge):
    print(f"store a charge-point row whose {edge} edge steps by its transition, not its slew", flush=True)
    work, deck = charge_deck(characterizer)
    slew = work.centre[0]
    transitions = (2.5 * slew, 3.0 * slew)
    rows = made_up_rows(deck, transitions)
    own = transitions[0] if edge == "first" else transitions[1]
    rows[0][f"step_{edge}"] = own * 1e-9 / deck.step_divisor
    with pytest.raises(MeasureFailed, match=f"the {edge} edge's step") as problem:
        characterizer.store(work, deck, rows)
    print(f"  refused: {problem.value}", flush=True)


def test_charge_point_row_without_charge_fails(characterizer):
    print("store a charge-point row without its charge", flush=True)
    work, deck = charge_deck(characterizer)
    rows = made_up_rows(deck, charge="none")
    with pytest.raises(SimulationError, match="no charge") as problem:
        characterizer.store(work, deck, rows)
    print(f"  refused: {problem.value}", flush=True)
    assert not isinstance(problem.value, MeasureFailed)


def test_capacitance_is_filed_at_the_charge_point_alone(characterizer):
    print("store rows that all carry a charge, of a deck with its charge point and one more point, in every condition", flush=True)
    work = work_with(3, 3)
    other = (work.slews[2], work.loads[0])
    work, deck = charge_deck(characterizer, [work.centre, other])
    characterizer.store(work, deck, made_up_rows(deck, charge="every row"))

    # Check the capacitance of every filed entry
    vdd = characterizer.header.voltage
    filed = 0
    for point, by_key in work.points.items():
        for (state, condition), values in by_key.items():
            has = "capacitance_first" in values or "capacitance_second" in values
            print(f"  {point} {condition}: {'capacitance' if has else 'no capacitance'}", flush=True)
            if point == work.centre:
                assert values["capacitance_first"] == pytest.approx(CHARGE_COULOMBS / vdd * 1e12)
                assert values["capacitance_second"] == pytest.approx(CHARGE_COULOMBS / vdd * 1e12)
                filed += 1
            else:
                assert not has
    assert filed == 3
    assert len(work.points) == 2 and all(len(by_key) == 3 for by_key in work.points.values())


# Check the weight of each deck


def costed_work(transistors: int, arc: Arc | None = None) -> ArcWork:
    work = work_with(3, 3, arc)
    work.cell.transistors = made_up_transistors(transistors)
    return work


def test_cost_of_an_arc_with_rows_is_its_mean_per_row(characterizer):
    print("weigh a deck of an arc with rows stored", flush=True)
    work = costed_work(4)
    stored = characterizer.deck(work, [work.centre])
    characterizer.store(work, stored, made_up_rows(stored))
    assert work.rows_stored == 3
    assert work.time_points == pytest.approx(3 * (FIRST_POINTS + SECOND_POINTS))

    # Weigh the next deck by the mean per row, whatever its slews
    deck = characterizer.deck(work, [(work.slews[0], work.loads[0]), (work.slews[2], work.loads[2])])
    expected = 4 * 1 * len(deck.entries()) * (FIRST_POINTS + SECOND_POINTS)
    found = characterizer.cost(work, deck)
    print(f"  {found:g} against {expected:g}", flush=True)
    assert found == pytest.approx(expected)


def test_cost_of_an_unsimulated_arc_follows_the_slew(characterizer):
    print("weigh a deck of an arc not simulated yet", flush=True)
    work = costed_work(4)
    deck = characterizer.deck(work, [(work.slews[0], work.loads[0]), (work.slews[2], work.loads[2])])
    expected = 4 * 1 * sum(FIRST_ROW_POINTS * (1.0 + slew) for _, (slew, _) in deck.entries())
    found = characterizer.cost(work, deck)
    print(f"  {found:g} against {expected:g}", flush=True)
    assert found == pytest.approx(expected)

    # Check that a slower slew weighs more
    slow = characterizer.deck(work, [(work.slews[2], work.loads[0])])
    fast = characterizer.deck(work, [(work.slews[0], work.loads[0])])
    assert characterizer.cost(work, slow) > characterizer.cost(work, fast)


def test_cost_grows_with_transistors_and_states(characterizer):
    print("weigh one grid for cells of 2 and 4 transistors, and arcs of one and two states", flush=True)
    points = [(s, l) for s in geometric_axis(*SLEW_RANGE, 3) for l in geometric_axis(*LOAD_RANGE, 3)]
    costs = {}
    for transistors in (2, 4):
        for arc in (one_state_arc(), two_state_arc()):
            work = costed_work(transistors, arc)
            costs[(transistors, len(arc.states))] = characterizer.cost(work, characterizer.deck(work, points))
    for key, cost in costs.items():
        print(f"  {key[0]} transistors, {key[1]} states: {cost:g}", flush=True)
    assert costs[(4, 1)] == pytest.approx(2 * costs[(2, 1)])
    assert costs[(2, 2)] == pytest.approx(2 * costs[(2, 1)])
    assert costs[(4, 2)] == pytest.approx(4 * costs[(2, 1)])


class StandInKit:
    """Give made-up inverters by name, with the real kit's header."""

    model_library = "/made/up/models/sky130.lib.spice"

    def __init__(self, cells: dict[str, Cell]):
        self.kit = Kit()
        self.cells = cells

    def header(self, corner: str):
        return self.kit.header(corner)

    def cell(self, name: str, corner: str) -> Cell:
        return self.cells[name]


class RecordingRunner:
    """Record the decks in the order they start, and reject every one."""

    def __init__(self):
        self.labels: list[str] = []
        self.jobs = []

    def run(self, jobs):
        self.labels += [job.label for job in jobs]
        self.jobs += jobs
        return [MeasureFailed(f"{job.label}: not run") for job in jobs]


def made_up_inverter(base: str, transistors: int) -> Cell:
    pins = {"A": Pin("A", "input"), "Y": Pin("Y", "output", "!A")}
    return Cell(
        name=f"wearpath_test__{base}",
        base=base,
        ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        pins=pins,
        transistors=made_up_transistors(transistors),
        area=1.0,
        slew_range=SLEW_RANGE,
        load_range=LOAD_RANGE,
    )


@pytest.mark.parametrize("names", [["small", "large"], ["large", "small"]], ids=["small_first", "large_first"])
def test_characterize_starts_the_costliest_deck_first(tmp_path, names):
    print(f"characterise made-up inverters named in the order {', '.join(names)}", flush=True)
    cells = {"small": made_up_inverter("small", 2), "large": made_up_inverter("large", 6)}
    runner = RecordingRunner()
    characterizer = Characterizer(StandInKit(cells), "hvt", CORNER, runner, tmp_path)
    works = characterizer.characterize(names)
    print(f"  decks started: {runner.labels}", flush=True)
    assert runner.labels == ["large A-Y round 1", "small A-Y round 1"]
    assert all(work.rejected for work in works) and sorted(characterizer.left_out) == sorted(w.cell.name for w in works)

    # Check that the order follows the cost of each deck
    by_label = {work.label: work for work in works}
    costs = []
    for job in runner.jobs:
        work = by_label[job.label.removesuffix(" round 1")]
        every, shifted = work.split_wanted()
        deck = characterizer.deck(work, every + work.centres_wanted(), shifted_points=shifted)
        costs.append(characterizer.cost(work, deck))
        assert deck.row_count == job.rows
    print(f"  costs in run order: {costs}", flush=True)
    assert costs[0] > costs[1]
