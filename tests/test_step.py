"""Print step against a fine reference"""

from __future__ import annotations

import dataclasses
import math

import pytest

from wearpath import decks
from wearpath.characterize import ArcWork, Characterizer
from wearpath.kit import Kit
from wearpath.ngspice import Job, Runner, SimulationError

CORNER = "tt_025C_1v80"
FLAVOUR = "hvt"
CELLS = ("nor4_1", "o2bb2ai_1", "buf_8", "inv_1", "nand2_1")

# Hold both delays and both transitions within 0.3 % of a 0.1 ps fixed step
REFERENCE_STEP = 1e-13
TOLERANCE = 0.003
COMPARED = ("delay_first", "delay_second", "transition_first", "transition_second")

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


def step_bound(row: dict[str, float]) -> float:
    """Give the largest step the rule allows for a row's slew and own transitions."""
    fastest = min(abs(row["transition_first"]), abs(row["transition_second"]))
    return min(row["slew"], fastest) / decks.STEP_DIVISOR


def point_rows(deck: decks.ArcDeck, rows: list[dict[str, float]], label: str) -> dict[tuple[float, float], dict]:
    """File the rows of a one-state, fresh deck under their points."""
    assert len(rows) == len(deck.points), f"{label}: {len(rows)} rows for {len(deck.points)} points"
    filed = {}
    for position, row in enumerate(rows):
        slew, load = deck.points[deck.order[position]]
        assert int(row["point"]) == position, f"{label}: row {position} is point {row['point']}"
        assert math.isclose(row["slew"], slew * 1e-9, rel_tol=1e-4), f"{label}: row {position} echoes another slew"
        assert math.isclose(row["load"], load * 1e-12, rel_tol=1e-4), f"{label}: row {position} echoes another load"
        filed[(slew, load)] = row
    return filed


def run_all(runner: Runner, jobs: list[Job]) -> list[list[dict[str, float]]]:
    """Run decks and stop on the first that ngspice rejected."""
    results = runner.run(jobs)
    for job, result in zip(jobs, results):
        if isinstance(result, SimulationError):
            raise AssertionError(f"{job.label}: {result}")
    return results


def one_point_job(characterizer, work, point, label, **options) -> tuple[Job, decks.ArcDeck]:
    """Build the fresh deck of one point."""
    deck = characterizer.deck(work, [point], conditions=(decks.FRESH,), **options)
    return Job(label, decks.render_arc(deck), deck.row_count), deck


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run each cell at its two points with the step rule, then each point again.

    The second wave holds, for every point, a reference at 0.1 ps and a run at
    the normal run's own step, both with the window that the normal run's
    slower transition gives. The slow point also runs alone, where the rule
    sets its step from its own transition, the largest step that it allows.
    """
    build = tmp_path_factory.mktemp("step")
    kit = Kit()
    runner = Runner(build)
    characterizer = Characterizer(kit, FLAVOUR, CORNER, runner, build)

    # Build one deck per cell over its fastest and its slow-input, lightest-load point
    works, normal_decks, slow_points, jobs = {}, {}, {}, []
    for name in CELLS:
        cell = kit.cell(name, CORNER)
        arc = characterizer.arcs(cell)[0]
        arc = dataclasses.replace(arc, states=arc.states[:1])
        points = [(cell.slew_range[0], cell.load_range[0]), (cell.slew_range[1], cell.load_range[0])]
        work = ArcWork(cell, arc, [p[0] for p in points], [cell.load_range[0]], points[0])
        deck = characterizer.deck(work, points, conditions=(decks.FRESH,))
        label = f"{name} {arc.related_pin}-{arc.output} step rule"
        jobs.append(Job(label, decks.render_arc(deck), deck.row_count))
        works[name] = work
        normal_decks[name] = deck
        slow_points[name] = points[1]
    print(f"step: {len(jobs)} decks with the step rule", flush=True)
    normal = {}
    for name, job, rows in zip(CELLS, jobs, run_all(runner, jobs)):
        normal[name] = point_rows(normal_decks[name], rows, job.label)

    # Build the second wave, each window set from the normal run's slower transition
    keys, jobs, second_decks = [], [], []
    for name in CELLS:
        for point, row in normal[name].items():
            slower = max(abs(row["transition_first"]), abs(row["transition_second"])) * 1e9
            where = f"{name} at {point[0]:g} ns, {point[1]:g} pF"
            runs_of_point = [
                ("reference", f"{where}, 0.1 ps", {"fixed_step": REFERENCE_STEP}),
                ("same step", f"{where}, own step, longer window", {"fixed_step": row["step"]}),
            ]
            if point == slow_points[name]:
                runs_of_point.append(("at bound", f"{where}, step rule alone", {}))
            for kind, label, options in runs_of_point:
                job, deck = one_point_job(
                    characterizer, works[name], point, label, initial_transition=slower, **options
                )
                jobs.append(job)
                second_decks.append(deck)
                keys.append((kind, name, point))
    print(f"step: {len(jobs)} single-point decks", flush=True)
    second = {"reference": {}, "same step": {}, "at bound": {}}
    for (kind, name, point), deck, job, rows in zip(keys, second_decks, jobs, run_all(runner, jobs)):
        second[kind][(name, point)] = point_rows(deck, rows, job.label)[point]
    return normal, second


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


def error_table(title: str, pairs) -> list[str]:
    """Print the errors of (label, run, reference) triples and list the misses."""
    print(f"  {title}", flush=True)
    columns = " ".join(f"{key:>18s}" for key in COMPARED)
    print(f"  {'point':34s} {'step ps':>8s} {'stop ns':>19s}  {columns}", flush=True)
    failed = []
    for label, row, fine in pairs:
        errors = relative_errors(row, fine)
        window = f"{row['stop'] * 1e9:.3f} / {fine['stop'] * 1e9:.3f}"
        print(f"  {label:34s} {row['step'] * 1e12:8.4f} {window:>19s}  "
              + " ".join(f"{errors[key] * 100:17.4f}%" for key in COMPARED), flush=True)
        for key in misses(errors):
            failed.append(f"{label}: {key} {row[key]:.6g} s against {fine[key]:.6g} s ({errors[key] * 100:.3f} %)")
    return failed


def test_every_step_keeps_to_the_rule(runs):
    normal, second = runs
    print("check each step against min(slew, own fastest transition) / 15", flush=True)
    rows = [(f"{name} pair", point, row) for name, points in normal.items() for point, row in points.items()]
    rows += [(f"{name} alone", point, row) for (name, point), row in second["at bound"].items()]
    over = []
    for label, (slew, load), row in rows:
        bound = step_bound(row)
        print(f"  {label:16s} {slew:6g} ns {load:8g} pF  step {row['step'] * 1e12:8.4f} ps  "
              f"bound {bound * 1e12:8.4f} ps", flush=True)
        if not row["step"] <= bound * (1 + ROUNDING):
            over.append(f"{label} at {slew:g} ns, {load:g} pF: step {row['step']:.6g} s over {bound:.6g} s")
    assert not over, "\n".join(over)


def test_step_rule_matches_the_reference(runs):
    normal, second = runs
    print(f"compare the step rule with a {REFERENCE_STEP * 1e12:g} ps step, limit {TOLERANCE * 100:g} %", flush=True)
    pairs = []
    for (name, point), fine in second["reference"].items():
        assert fine["step"] == pytest.approx(REFERENCE_STEP, rel=1e-4), f"{name}: reference step {fine['step']}"
        pairs.append((f"{name} {point[0]:g} ns {point[1]:g} pF pair", normal[name][point], fine))
        if (name, point) in second["at bound"]:
            pairs.append((f"{name} {point[0]:g} ns {point[1]:g} pF alone", second["at bound"][(name, point)], fine))
    failed = error_table("error against the reference; stop is run / reference", pairs)
    assert not failed, "step rule misses the reference:\n" + "\n".join(failed)


def test_window_does_not_move_results(runs):
    normal, second = runs
    print(f"rerun each point at its own step in the reference's window, limit {TOLERANCE * 100:g} %", flush=True)
    pairs = []
    for (name, point), longer in second["same step"].items():
        row = normal[name][point]
        assert longer["step"] == pytest.approx(row["step"], rel=1e-4), f"{name}: step {longer['step']}"
        assert longer["stop"] == pytest.approx(second["reference"][(name, point)]["stop"], rel=1e-4)
        pairs.append((f"{name} {point[0]:g} ns {point[1]:g} pF", row, longer))
    failed = error_table("change from the window alone; stop is normal / reference", pairs)
    assert not failed, "results move with the window:\n" + "\n".join(failed)
