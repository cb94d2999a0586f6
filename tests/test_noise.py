"""Stored changes against converged simulations"""

from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from wearpath import ageing, decks
from wearpath import sensitivity as check
from wearpath.characterize import (
    GUESSED, NOISE_AGREEMENT, NOISE_FLOOR_PS, NOISE_POINTS, ArcWork, Characterizer, noise_share,
)
from wearpath.kit import Kit
from wearpath.ngspice import Job, Runner, SimulationError

CORNER = "tt_025C_1v80"
TABLES = Path(__file__).resolve().parent.parent / "build" / "tables" / CORNER / "hvt.json"

# Step the converged runs by a two-thousandth of each edge's output transition
# Halving it moved no 50 mV change at these nodes by more than 0.01 ps (Method, section Crossings).
REFERENCE_DIVISOR = 2000

# Read the converged runs at ngspice's own linear crossings, which at so fine a step give the same
# shares as the cubic ones, so that the cubic crossings are not judged by themselves.
REFERENCE_QUANTITIES = {quantity: f"linear_{quantity}" for quantity in GUESSED}

# Avoid the capacitance point, which would measure charge with a longer window
NO_CHARGE_POINT = (0.0, 0.0)


@dataclasses.dataclass
class Comparison:
    """One stored change at a node against its converged simulation, in ps."""

    label: str
    kind: str
    polarity: str
    node: tuple[float, float]
    stored_ps: float
    converged_ps: float

    @property
    def share(self) -> float:
        return noise_share(self.stored_ps, self.converged_ps)


def worst(comparisons: list[Comparison]) -> Comparison:
    """Pick the comparison with the largest share of its bound."""
    if not comparisons:
        raise ValueError("no comparison to pick from")
    return max(comparisons, key=lambda comparison: comparison.share)


def reference_value(row: dict[str, float], quantity: str) -> float:
    """Read a converged delay, or a transition without its sign as the tables keep it, in s."""
    value = row[REFERENCE_QUANTITIES[quantity]]
    return abs(value) if quantity.startswith("transition") else value


def bracket(axis: list[float], value: float) -> tuple[float, float]:
    """Give the two grid values around a value, refusing a value off the axis."""
    if not axis[0] <= value <= axis[-1]:
        raise ValueError(f"{value:g} lies outside the axis from {axis[0]:g} to {axis[-1]:g}")
    below = min(sum(1 for node in axis if node <= value) - 1, len(axis) - 2)
    return axis[below], axis[below + 1]


def nodes_around(arc: dict, slew: float, load: float) -> list[tuple[float, float]]:
    """List the four grid nodes of the grid cell that holds a point."""
    slews, loads = bracket(arc["slews"], slew), bracket(arc["loads"], load)
    return [(s, l) for s in slews for l in loads]


def find_arc(record: dict, cell_name: str, label: str) -> tuple[dict, dict]:
    """Find a cell and one of its arcs in the stored tables."""
    for cell in record["cells"]:
        if cell["cell"] != cell_name:
            continue
        for arc in cell["arcs"]:
            if ageing.arc_label(arc) == label:
                return cell, arc
    raise KeyError(f"the tables hold no {cell_name} {label}")


def find_state(arc: dict, when: str) -> int:
    """Give the index of a side state by its when."""
    found = [state["when"] for state in arc["states"]]
    if when not in found:
        raise KeyError(f"{ageing.arc_label(arc)} has no state '{when}' (it has {found})")
    return found.index(when)


def test_share_just_inside_and_past_each_limit():
    print("check the bound just inside and just past 1 % and 0.25 ps, in both directions", flush=True)
    assert noise_share(100.99, 100.0) < 1.0 < noise_share(101.01, 100.0)
    assert noise_share(-99.01, -100.0) < 1.0 < noise_share(-98.99, -100.0)
    assert noise_share(10.249, 10.0) < 1.0 < noise_share(10.251, 10.0)
    assert noise_share(-10.249, -10.0) < 1.0 < noise_share(-9.749, -10.0)


def test_worst_is_picked_in_either_order():
    print("pick the worst of two unequal comparisons in both orders, and refuse none", flush=True)
    small = Comparison("a", "cell_rise", "alpha", (1.0, 1.0), 10.1, 10.0)
    large = Comparison("b", "cell_fall", "beta", (1.0, 1.0), 10.4, 10.0)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(ValueError):
        worst([])


def test_reference_reads_each_transition_without_its_sign():
    print("read a falling transition as its magnitude and a delay as it is", flush=True)
    row = {"linear_transition_first": -4e-11, "linear_transition_second": 3e-11, "linear_delay_first": -1e-12}
    assert reference_value(row, "transition_first") == pytest.approx(4e-11)
    assert reference_value(row, "transition_second") == pytest.approx(3e-11)
    assert reference_value(row, "delay_first") == pytest.approx(-1e-12)
    with pytest.raises(KeyError):
        reference_value(row, "delay_second")


def test_nodes_of_a_point_off_the_grid_are_refused():
    print("give the nodes in the last interval, and refuse a point beyond either end", flush=True)
    arc = {"slews": [0.1, 0.5, 1.5], "loads": [0.01, 0.05]}
    assert nodes_around(arc, 1.5, 0.05) == [(0.5, 0.01), (0.5, 0.05), (1.5, 0.01), (1.5, 0.05)]
    with pytest.raises(ValueError):
        nodes_around(arc, 1.6, 0.02)
    with pytest.raises(ValueError):
        nodes_around(arc, 0.2, 0.009)


def test_unknown_arc_or_state_is_refused():
    print("refuse an arc or a state that the tables do not hold", flush=True)
    record = {"cells": [{"cell": "inv_1", "arcs": [{"related_pin": "A", "output": "Y", "timing_type": "combinational", "states": [{"when": ""}]}]}]}
    cell, arc = find_arc(record, "inv_1", "A-Y")
    assert find_state(arc, "") == 0
    with pytest.raises(KeyError):
        find_arc(record, "inv_1", "B-Y")
    with pytest.raises(KeyError):
        find_state(arc, "B")


@pytest.fixture(scope="module")
def converged(tmp_path_factory):
    """Simulate the nodes around each point at a two-thousandth of the output transition."""
    if not TABLES.exists():
        pytest.fail(f"no stored tables at {TABLES}; run make characterize first")
    record, digest = ageing.read_tables(TABLES)
    print(f"tables {TABLES}, SHA-256 {digest}", flush=True)
    build = tmp_path_factory.mktemp("noise")
    kit = Kit()
    runner = Runner(build)
    characterizer = Characterizer(kit, "hvt", CORNER, runner, build)

    # Describe one deck a node, in the tables' three conditions and the named state alone
    planned = []
    for cell_name, label, when, slew, load in NOISE_POINTS:
        cell_record, arc_record = find_arc(record, cell_name, label)
        state_index = find_state(arc_record, when)
        cell = kit.cell(cell_name, CORNER)
        arc = next(a for a in characterizer.arcs(cell) if f"{a.related_pin}-{a.output}" == label)
        state = next(s for s in arc.states if s.when == when)
        work = ArcWork(cell, dataclasses.replace(arc, states=[state]), [], [], NO_CHARGE_POINT)
        kinds = check.table_kinds(arc_record["states"][state_index], arc_record)
        for node in nodes_around(arc_record, slew, load):
            deck = characterizer.deck(work, [node], decks.CONDITIONS, step_divisor=REFERENCE_DIVISOR)
            deck.guesses = {
                (0, condition, node): tuple(
                    ageing.table(arc_record, arc_record["states"][state_index], ageing.FRESH, kinds[quantity]).at(*node)
                    for quantity in GUESSED
                )
                for condition in range(len(decks.CONDITIONS))
            }
            planned.append((cell_name, label, cell_record, arc_record, state_index, node, deck))
    print(f"noise: {len(planned)} decks at 1/{REFERENCE_DIVISOR} of the output transition", flush=True)
    jobs = [Job(f"{p[0]} {p[1]} node {p[5][0]:g} ns {p[5][1]:g} pF", decks.render_arc(p[6]), p[6].row_count) for p in planned]
    results = runner.run(jobs)
    runner.close()

    # Compare each stored change with the converged one
    nmos_mv, pmos_mv = ageing.condition_shifts(record)
    comparisons = []
    for (cell_name, label, cell_record, arc_record, state_index, node, deck), rows in zip(planned, results):
        if isinstance(rows, SimulationError):
            raise AssertionError(f"{cell_name} {label} node {node}: {rows}")
        by_condition = {decks.CONDITIONS[int(row["condition"])][0]: row for row in rows}
        kinds = check.table_kinds(arc_record["states"][state_index], arc_record)
        i, k = arc_record["slews"].index(node[0]), arc_record["loads"].index(node[1])
        for quantity, kind in kinds.items():
            alpha, beta = ageing.sensitivities(record, cell_record, arc_record, state_index, kind)
            fresh = reference_value(by_condition[ageing.FRESH], quantity)
            for polarity, table, condition, step_mv in (
                ("alpha", alpha, ageing.NMOS, nmos_mv), ("beta", beta, ageing.PMOS, pmos_mv)
            ):
                simulated = (reference_value(by_condition[condition], quantity) - fresh) * 1e12
                stored = table.values[i, k] * step_mv * 1000.0
                comparisons.append(Comparison(f"{cell_name} {label}", kind, polarity, node, stored, simulated))
    return comparisons


def test_stored_changes_match_converged_simulations(converged):
    print(f"compare every stored 50 mV change with the converged one, bound {NOISE_AGREEMENT * 100:g} % or {NOISE_FLOOR_PS:g} ps",
          flush=True)
    print(f"  {'arc':16s} {'table':16s} {'sens':5s} {'slew ns':>8s} {'load pF':>8s} {'stored ps':>10s} "
          f"{'converged':>10s} {'share':>6s}", flush=True)
    for found in converged:
        print(f"  {found.label:16s} {found.kind:16s} {found.polarity:5s} {found.node[0]:8g} {found.node[1]:8g} "
              f"{found.stored_ps:+10.3f} {found.converged_ps:+10.3f} {found.share:6.2f}", flush=True)
    assert len(converged) == len(NOISE_POINTS) * 4 * 4 * 2
    highest = worst(converged)
    print(f"  worst {highest.share:.2f} of the bound: {highest.label} {highest.kind} {highest.polarity} at "
          f"{highest.node[0]:g} ns, {highest.node[1]:g} pF", flush=True)
    missed = [found for found in converged if not found.share <= 1.0]
    assert not missed, "\n".join(
        f"{found.label} {found.kind} {found.polarity} at {found.node}: stored {found.stored_ps:+.3f} ps, "
        f"converged {found.converged_ps:+.3f} ps ({found.share:.2f} of the bound)" for found in missed
    )
