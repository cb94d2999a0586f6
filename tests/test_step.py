"""Step and window against a fine reference"""

from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path

import pytest

from wearpath import decks
from wearpath.characterize import ArcWork, Characterizer, table_kinds
from wearpath.kit import Kit
from wearpath.ngspice import Job, MeasureFailed, Runner, SimulationError

CORNER = "tt_025C_1v80"
FLAVOUR = "hvt"
CELLS = ("nor4_1", "o2bb2ai_1", "buf_8", "inv_1", "nand2_1", "mux2i_2", "fa_1")
# Take fa_1's SUM, whose two stages give the longest delay behind a fast ramp, and every other cell's first arc
ARCS = {"fa_1": "A-SUM"}
# Run a first pass for a cell that the CI sample leaves out, whose transitions the tables lack
OUTSIDE_SAMPLE = ("fa_1",)
TABLES = Path(__file__).resolve().parent.parent / "build" / "tables" / CORNER / f"{FLAVOUR}.json"
POINTS = ("fastest", "slow input, lightest load", "fast input, heaviest load")

# Hold both delays and both transitions within 0.3 % of a 0.1 ps fixed step
REFERENCE_STEP = 1e-13
TOLERANCE = 0.003
COMPARED = ("delay_first", "delay_second", "transition_first", "transition_second")

# Give the reference a window of ten transitions, twice the rule's
REFERENCE_WINDOW = 10

# Try one notch coarser than the rule on each axis
COARSER_DIVISOR = 9
SHORTER_WINDOW = 4

# Start each run 5 % above the first pass's transitions, and at its delays, so that
# its first try is coarser than the rule and the second lands on the rule's bound.
ABOVE = 1.05

# Allow the step this much over its bound, for the six digits that ngspice prints.
ROUNDING = 0.001

# Give every quantity a positive reference value
POSITIVE_REFERENCE = {"delay_first": 0.1, "delay_second": 0.2, "transition_first": 0.05, "transition_second": 0.07}


def relative_errors(normal: dict[str, float], reference: dict[str, float]) -> dict[str, float]:
    """Give each compared quantity's error as a share of the reference value."""
    return {key: abs(normal[key] - reference[key]) / abs(reference[key]) for key in COMPARED}


def misses(errors: dict[str, float]) -> list[str]:
    """List the quantities whose error is over the tolerance."""
    return [key for key, error in errors.items() if not error <= TOLERANCE]


def step_bounds(row: dict[str, float], divisor: float) -> dict[str, float]:
    """Give each edge's largest step under the rule, from the edge's own linear transition that the deck refined it by."""
    return {edge: abs(row[f"linear_transition_{edge}"]) / divisor for edge in ("first", "second")}


def corner_points(cell, output: str) -> dict[str, tuple[float, float]]:
    """Name the three points of a cell's output that the rule must hold at."""
    (fast, slow), (light, heavy) = cell.slew_range, cell.output_load_range(output)
    return dict(zip(POINTS, ((fast, light), (slow, light), (fast, heavy))))


def stored_rows(record: dict, cell_name: str, arc, points: dict[str, tuple[float, float]]) -> dict[str, dict[str, float]] | None:
    """Give each point the stored transitions and delays of the state taken, in s, from the grid corner that it lies on.

    The three points are corners of the arc's grid, which the build simulated
    at the rule already, so they need no first run of their own. None where
    the tables hold no such cell, as for a cell left out of the CI sample.
    """
    cells = [cell for cell in record["cells"] if cell["cell"] == cell_name]
    if not cells:
        return None
    stored = [
        found for found in cells[0]["arcs"]
        if (found["related_pin"], found["output"], found["timing_type"]) == (arc.related_pin, arc.output, arc.timing_type)
    ]
    assert len(stored) == 1, f"the tables hold no single {cell_name} {arc.label}"
    stored = stored[0]
    state = next(found for found in stored["states"] if found["when"] == arc.states[0].when)
    kinds = table_kinds(state["sense"], arc.timing_type)
    rows = {}
    for kind, (slew, load) in points.items():
        # Take the nearest grid corner, since the written axes are rounded to four digits
        row = min(range(len(stored["slews"])), key=lambda k: abs(math.log(stored["slews"][k] / slew)))
        column = min(range(len(stored["loads"])), key=lambda k: abs(math.log(stored["loads"][k] / load)))
        assert math.isclose(stored["slews"][row], slew, rel_tol=1e-3), f"{cell_name} {kind}: no grid slew at {slew:g} ns"
        assert math.isclose(stored["loads"][column], load, rel_tol=1e-3), f"{cell_name} {kind}: no grid load at {load:g} pF"
        rows[kind] = {quantity: state["tables"]["fresh"][table][row][column] * 1e-9 for quantity, table in kinds.items()}
    return rows


def run_all(runner: Runner, jobs: list[Job]) -> list[list[dict[str, float]] | MeasureFailed]:
    """Run decks, keep an unsettled or failed measurement as its result and stop on any other error."""
    results = runner.run(jobs)
    for job, result in zip(jobs, results):
        if isinstance(result, SimulationError) and not isinstance(result, MeasureFailed):
            raise AssertionError(f"{job.label}: {result}")
    return results


def point_rows(deck: decks.ArcDeck, rows: list[dict[str, float]], label: str) -> dict[tuple[float, float], dict]:
    """File the rows of a one-state, one-condition deck under their points."""
    entries = deck.entries()
    assert len(rows) == len(entries), f"{label}: {len(rows)} rows for {len(entries)} points"
    filed = {}
    for position, (row, (_, point)) in enumerate(zip(rows, entries)):
        assert int(row["point"]) == position, f"{label}: row {position} is point {row['point']}"
        assert math.isclose(row["slew"], point[0] * 1e-9, rel_tol=1e-4), f"{label}: row {position} echoes another slew"
        assert math.isclose(row["load"], point[1] * 1e-12, rel_tol=1e-4), f"{label}: row {position} echoes another load"
        filed[point] = row
    return filed


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run every cell's three points at the rule, one notch off the rule on each axis, and at 0.1 ps.

    Each point's transitions and delays come from the build's tables, whose
    grid has the three points as corners, or from a first pass at the rule
    for a cell that the CI sample leaves out. Every deck holds one cell's three
    points and starts each from those transitions, 5 % high, so that its
    first try is coarser than the rule and its step comes down to the bound
    of its divisor. The reference takes a fixed step of 0.1 ps and a window of ten
    transitions, and a last deck holds the rule's steps in the reference's
    window. A deck rejected for an unsettled point or a failed measurement
    keeps its error in place of its rows.
    """
    build = tmp_path_factory.mktemp("step")
    kit = Kit()
    runner = Runner(build)
    characterizer = Characterizer(kit, FLAVOUR, CORNER, runner, build)

    # Take each cell's arc in its first state, away from its capacitance point
    assert TABLES.is_file(), f"{TABLES} is missing; run make characterize first"
    record = json.loads(TABLES.read_text())
    works, points, first = {}, {}, {}
    for name in CELLS:
        cell = kit.cell(name, CORNER)
        arcs = characterizer.arcs(cell)
        arc = next(found for found in arcs if found.label == ARCS[name]) if name in ARCS else arcs[0]
        arc = dataclasses.replace(arc, states=arc.states[:1])
        works[name] = ArcWork(cell, arc, [], [], (0.0, 0.0))
        points[name] = corner_points(cell, arc.output)

        # Take each point's transitions and delays from the build's grid
        for kind, row in (stored_rows(record, name, arc, points[name]) or {}).items():
            first[(name, kind)] = row

    def run(kinds: dict, guesses, names=CELLS) -> dict:
        """Run one deck per cell and kind of run, and file its rows by point name."""
        jobs, keys, shapes = [], [], []
        for name in names:
            for run_name, options in kinds.items():
                options = dict(options)
                if callable(options.get("fixed_step")):
                    options["fixed_step"] = options["fixed_step"](name)
                deck = characterizer.deck(works[name], list(points[name].values()), conditions=(decks.FRESH,), **options)
                deck.guesses = guesses(name)
                jobs.append(Job(f"{name} {run_name}", decks.render_arc(deck), deck.row_count))
                keys.append((run_name, name))
                shapes.append(deck)
        filed = {run_name: {} for run_name in kinds}
        for (run_name, name), job, deck, rows in zip(keys, jobs, shapes, run_all(runner, jobs)):
            if isinstance(rows, SimulationError):
                for kind in POINTS:
                    filed[run_name][(name, kind)] = rows
                continue
            by_point = point_rows(deck, rows, job.label)
            for kind, point in points[name].items():
                filed[run_name][(name, kind)] = by_point[point]
        return filed

    # Find the transitions of a cell that the tables lack with the rule
    lacking = [name for name in CELLS if (name, POINTS[0]) not in first]
    assert set(lacking) <= set(OUTSIDE_SAMPLE), f"the tables hold no {', '.join(lacking)}; run make characterize first"
    if lacking:
        print(f"step: first pass at the rule for {', '.join(lacking)}, which the CI sample leaves out", flush=True)
        found = run({"first pass": {}}, lambda name: {}, lacking)["first pass"]
        for key, row in found.items():
            assert not isinstance(row, SimulationError), f"{key}: {row}"
        first.update(found)

    def above(name):
        found = {}
        for kind, point in points[name].items():
            row = first[(name, kind)]
            found[(0, 0, point)] = (
                abs(row["transition_first"]) * 1e9 * ABOVE,
                abs(row["transition_second"]) * 1e9 * ABOVE,
                row["delay_first"] * 1e9,
                row["delay_second"] * 1e9,
            )
        return found

    # Run each point at the rule, one notch off it and at the reference
    print("step: the rule, one notch off it and the reference", flush=True)
    second = run(
        {
            "rule": {},
            "coarser step": {"step_divisor": COARSER_DIVISOR},
            "shorter window": {"window_transitions": SHORTER_WINDOW},
            "reference": {"fixed_step": REFERENCE_STEP, "window_transitions": REFERENCE_WINDOW},
        },
        above,
    )
    for key, row in second["rule"].items():
        assert not isinstance(row, SimulationError), f"{key} at the rule: {row}"

    # Hold the rule's smallest step of each cell in the reference's window
    def rule_step(name):
        return min(min(second["rule"][(name, kind)]["step_first"], second["rule"][(name, kind)]["step_second"]) for kind in POINTS)

    print("step: the rule's step in the reference's window", flush=True)
    longer = run({"longer window": {"fixed_step": rule_step, "window_transitions": REFERENCE_WINDOW}}, above)
    second.update(longer)
    for key, row in second["longer window"].items():
        assert not isinstance(row, SimulationError), f"{key} in the longer window: {row}"
    runner.close()
    return second


def test_comparison_misses_only_past_the_limit():
    print("check the comparison just inside and just past 0.3 %", flush=True)
    reference = {"delay_first": -0.1, "delay_second": 0.2, "transition_first": -0.05, "transition_second": 0.07}
    inside = {key: value * 1.0029 for key, value in reference.items()}
    assert misses(relative_errors(inside, reference)) == []
    for key in COMPARED:
        past = dict(inside)
        past[key] = reference[key] * 0.9969
        assert misses(relative_errors(past, reference)) == [key]


def test_missing_quantity_is_refused():
    print("check that a missing quantity fails", flush=True)
    partial = dict(POSITIVE_REFERENCE)
    del partial["transition_second"]
    with pytest.raises(KeyError):
        relative_errors(partial, POSITIVE_REFERENCE)


def test_zero_reference_is_refused():
    print("check that a zero reference fails", flush=True)
    zero = dict(POSITIVE_REFERENCE, delay_first=0.0)
    with pytest.raises(ZeroDivisionError):
        relative_errors(POSITIVE_REFERENCE, zero)


def test_nan_value_misses():
    print("check that NaN misses", flush=True)
    nan = dict(POSITIVE_REFERENCE, delay_first=float("nan"))
    assert misses(relative_errors(nan, POSITIVE_REFERENCE)) == ["delay_first"]


def test_bounds_follow_each_edge():
    print("check that each edge's bound follows its own transition, in both orders", flush=True)
    row = {"linear_transition_first": -3e-11, "linear_transition_second": 1.5e-10}
    assert step_bounds(row, 15) == {"first": pytest.approx(2e-12), "second": pytest.approx(1e-11)}
    swapped = {"linear_transition_first": 1.5e-10, "linear_transition_second": -3e-11}
    assert step_bounds(swapped, 15) == {"first": pytest.approx(1e-11), "second": pytest.approx(2e-12)}


def error_table(title: str, pairs) -> list[str]:
    """Print the errors of (label, run, reference) triples and list the misses."""
    print(f"  {title}", flush=True)
    columns = " ".join(f"{key:>18s}" for key in COMPARED)
    print(f"  {'point':44s} {'steps ps':>17s}  {columns}", flush=True)
    failed = []
    for label, row, fine in pairs:
        errors = relative_errors(row, fine)
        steps = f"{row['step_first'] * 1e12:.3f}/{row['step_second'] * 1e12:.3f}"
        print(f"  {label:44s} {steps:>17s}  " + " ".join(f"{errors[key] * 100:17.4f}%" for key in COMPARED), flush=True)
        for key in misses(errors):
            failed.append(f"{label}: {key} {row[key]:.6g} s against {fine[key]:.6g} s ({errors[key] * 100:.3f} %)")
    return failed


def test_every_step_keeps_to_the_rule(runs):
    print(f"check each edge's step against its own transition / {decks.STEP_DIVISOR}", flush=True)
    over = []
    for (name, kind), row in runs["rule"].items():
        bounds = step_bounds(row, decks.STEP_DIVISOR)
        for edge, bound in bounds.items():
            step = row[f"step_{edge}"]
            print(f"  {name:10s} {kind:27s} {edge:6s} step {step * 1e12:8.4f} ps  bound {bound * 1e12:8.4f} ps", flush=True)
            if not step <= bound * (1 + ROUNDING):
                over.append(f"{name} {kind} {edge}: step {step:.6g} s over {bound:.6g} s")
            if not step >= bound * (1 - 0.01):
                over.append(f"{name} {kind} {edge}: step {step:.6g} s more than 1 % under the bound {bound:.6g} s")
    assert not over, "\n".join(over)


def against_reference(runs, run: str) -> list[tuple[str, dict, dict]]:
    """Pair every point of one kind of run with its reference."""
    return [(f"{name} {kind}", row, runs["reference"][(name, kind)]) for (name, kind), row in runs[run].items()]


def test_step_rule_matches_the_reference(runs):
    print(f"compare the step rule with a {REFERENCE_STEP * 1e12:g} ps step, limit {TOLERANCE * 100:g} %", flush=True)
    failed = error_table("error against the reference", against_reference(runs, "rule"))
    assert not failed, "step rule misses the reference:\n" + "\n".join(failed)


def test_coarser_step_misses_somewhere(runs):
    print(f"run the step one notch coarser, 1/{COARSER_DIVISOR} of the transition, and expect a miss", flush=True)
    failed = error_table("error against the reference at the coarser step", against_reference(runs, "coarser step"))
    if not failed:
        pytest.xfail(f"listed: a step of 1/{COARSER_DIVISOR} of the transition held {TOLERANCE * 100:g} % at every point")
    print("  misses: " + "; ".join(failed), flush=True)


def test_window_does_not_move_results(runs):
    print(f"rerun each point at a step no coarser than the rule in a window of {REFERENCE_WINDOW} transitions", flush=True)
    pairs = []
    for (name, kind), longer in runs["longer window"].items():
        row = runs["rule"][(name, kind)]
        for edge in ("first", "second"):
            assert longer[f"step_{edge}"] <= row[f"step_{edge}"] * (1 + ROUNDING), f"{name} {kind}: coarser {edge} step"
        pairs.append((f"{name} {kind}", longer, runs["reference"][(name, kind)]))
    failed = error_table("error against the reference in the longer window", pairs)
    assert not failed, "results move with the window:\n" + "\n".join(failed)


def test_shorter_window_needs_retries_or_misses(runs):
    print(f"run a window of {SHORTER_WINDOW} transitions and expect a retry, an unsettled point or a miss", flush=True)
    found = []
    pairs = []
    for (name, kind), row in runs["shorter window"].items():
        if isinstance(row, SimulationError):
            found.append(f"{name} {kind}: {row}")
            continue
        rule = runs["rule"][(name, kind)]
        extra = row["tries_first"] + row["tries_second"] - rule["tries_first"] - rule["tries_second"]
        if extra > 0:
            found.append(f"{name} {kind}: {int(extra)} more tries than at the rule's window")
        pairs.append((f"{name} {kind}", row, runs["reference"][(name, kind)]))
    found += error_table("error against the reference in the shorter window", pairs)
    if not found:
        pytest.xfail(f"listed: a window of {SHORTER_WINDOW} transitions needed no retry and held at every point")
    print("  found: " + "; ".join(found), flush=True)
