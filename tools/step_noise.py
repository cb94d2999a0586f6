"""Step noise of the stored changes"""

from __future__ import annotations

import argparse
import dataclasses
import sys
import time
from pathlib import Path

from converged_point import NO_CHARGE_POINT, Parser, find_arc, find_cell, nodes, run_tool, show, surrounding

from wearpath import ageing, decks
from wearpath import sensitivity as check
from wearpath.characterize import (
    GUESSED, NOISE_AGREEMENT, NOISE_FLOOR_PS, NOISE_POINTS, ArcWork, Characterizer, noise_share,
)
from wearpath.cli import job_count, prepare_build
from wearpath.kit import InputError, Kit
from wearpath.ngspice import Job, Runner, SimulationError, available_cores

PROGRAM = "step_noise"
DEFAULT_TABLES = "build/tables/tt_025C_1v80/hvt.json"
DEFAULT_BUILD = "/tmp/wearpath-step-noise"
DEFAULT_VARIANTS = "14:0.1,14:0.03,14:0.01,20:0.1,28:0.1,4000:0.01"
DEFAULT_REFERENCE = "2000:0.01"

# Read each run at ngspice's linear crossings and at the cubic ones
CROSSINGS = {"linear": "linear_{}", "cubic": "{}"}


@dataclasses.dataclass(frozen=True)
class Variant:
    """A step divisor and a truncation factor."""

    divisor: float
    truncation: float

    @property
    def name(self) -> str:
        return f"1/{self.divisor:g}, trtol {self.truncation:g}"


def say(text: str = "") -> None:
    print(f"{PROGRAM}: {text}" if text else "", flush=True)


def variant(text: str) -> Variant:
    """Read DIVISOR:TRUNCATION, both positive."""
    divisor, colon, truncation = text.partition(":")
    try:
        found = Variant(float(divisor), float(truncation))
    except ValueError:
        raise argparse.ArgumentTypeError(f"takes DIVISOR:TRUNCATION, not '{text}'") from None
    if not colon or not found.divisor > 0 or not found.truncation > 0:
        raise argparse.ArgumentTypeError(f"takes a positive DIVISOR:TRUNCATION, not '{text}'")
    return found


def variants(text: str) -> list[Variant]:
    return [variant(part) for part in text.split(",")]


def value(row: dict[str, float], quantity: str, crossing: str) -> float:
    """Read a delay, or a transition without its sign, in ps."""
    found = row[CROSSINGS[crossing].format(quantity)] * 1e12
    return abs(found) if quantity.startswith("transition") else found


def changes(rows: dict[str, dict], quantity: str, crossing: str) -> dict[str, float]:
    """Give the 50 mV changes of one quantity at one node, by condition, in ps."""
    fresh = value(rows[ageing.FRESH], quantity, crossing)
    return {condition: value(rows[condition], quantity, crossing) - fresh for condition in (ageing.NMOS, ageing.PMOS)}


def compare(filed: dict, key: tuple[str, str], run: Variant, reference_run: Variant, crossing: str) -> tuple[float, str]:
    """Give the worst share of the bound of one arc and run at one kind of crossing, and where it lies.

    The reference is always read at ngspice's linear crossings.
    """
    worst, where = None, ""
    for (found_key, node, found_run), (rows, kinds) in filed.items():
        if found_key != key or found_run != run:
            continue
        reference_rows, _ = filed[(key, node, reference_run)]
        for quantity, kind in kinds.items():
            reference = changes(reference_rows, quantity, "linear")
            for condition, change in changes(rows, quantity, crossing).items():
                found = noise_share(change, reference[condition])
                if worst is None or found > worst:
                    worst = found
                    where = (f"{kind} {condition} at {node[0]:g} ns, {node[1]:g} pF, {change:+.3f} ps "
                             f"against {reference[condition]:+.3f} ps")
    if worst is None:
        raise InputError(f"no run of {key[0]} {key[1]} at {run.name}")
    return worst, where


def main(argv: list[str] | None = None) -> int:
    """Simulate the nodes around each point in every variant, and compare their changes with the reference."""
    command = Parser(
        prog=PROGRAM,
        description="Simulate the four grid nodes around each point where step noise showed, at several step "
        "divisors and truncation factors, and compare the 50 mV changes with a reference run. Run it from the "
        "project's root.",
    )
    command.add_argument("--tables", default=DEFAULT_TABLES, help=f"the tables that give the grids ({DEFAULT_TABLES})")
    command.add_argument("--variants", type=variants, default=variants(DEFAULT_VARIANTS),
                         help=f"DIVISOR:TRUNCATION pairs, comma separated ({DEFAULT_VARIANTS})")
    command.add_argument("--reference", type=variant, default=variant(DEFAULT_REFERENCE),
                         help=f"the reference run's DIVISOR:TRUNCATION ({DEFAULT_REFERENCE})")
    command.add_argument("--build", default=DEFAULT_BUILD, help=f"build folder with its own cache ({DEFAULT_BUILD})")
    command.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT (sky130A)")
    command.add_argument("--jobs", type=job_count, default=available_cores(), help="ngspice workers")
    return run_tool(PROGRAM, lambda: study(command.parse_args(argv)))


def study(args: argparse.Namespace) -> int:
    """Simulate every node in the reference and every variant, and print the worst shares."""
    started = time.monotonic()
    record, digest = ageing.read_tables(Path(args.tables))
    say(f"tables {args.tables}, SHA-256 {digest}")
    runs = [args.reference, *args.variants]
    say(f"reference {args.reference.name}; variants " + "; ".join(v.name for v in args.variants))
    kit = Kit(args.kit)
    build = Path(args.build)
    prepare_build(build)

    # Describe one deck a node and run, in the three conditions and the named state alone
    planned = []
    with Runner(build, args.jobs) as runner:
        characterizer = Characterizer(kit, record["flavour"], record["corner"], runner, build)
        for cell_name, label, when, slew, load in NOISE_POINTS:
            cell_record = find_cell(record, cell_name)
            arc_record = find_arc(cell_record, label)
            states = [state["when"] for state in arc_record["states"]]
            if when not in states:
                raise InputError(f"{cell_name} {label} has no state '{when}' in the tables")
            state_record = arc_record["states"][states.index(when)]
            cell = kit.cell(cell_record["cell"], record["corner"])
            arc = next(a for a in characterizer.arcs(cell) if f"{a.related_pin}-{a.output}" == label)
            state = next(s for s in arc.states if s.when == when)
            work = ArcWork(cell, dataclasses.replace(arc, states=[state]), [], [], NO_CHARGE_POINT)
            kinds = check.table_kinds(state_record, arc_record)
            for node in nodes(arc_record, *surrounding(arc_record, slew, load)):
                for run in runs:
                    deck = characterizer.deck(work, [node], decks.CONDITIONS, step_divisor=run.divisor,
                                              truncation=run.truncation)
                    deck.guesses = {
                        (0, condition, node): tuple(
                            ageing.table(arc_record, state_record, ageing.FRESH, kinds[quantity]).at(*node)
                            for quantity in GUESSED
                        )
                        for condition in range(len(decks.CONDITIONS))
                    }
                    planned.append(((cell_name, label), node, run, kinds, deck))
        say(f"{len(planned)} decks")
        jobs = [Job(f"{key[0]} {key[1]} {node} {run.name}", decks.render_arc(deck), deck.row_count)
                for key, node, run, _, deck in planned]
        results = runner.run(jobs)

    # File each run's rows by point, node and condition
    filed = {}
    for (key, node, run, kinds, _), rows in zip(planned, results):
        if isinstance(rows, SimulationError):
            raise rows
        filed[(key, node, run)] = ({decks.CONDITIONS[int(row["condition"])][0]: row for row in rows}, kinds)

    # Compare every variant's changes with the reference, at linear and cubic crossings
    say()
    say(f"worst share of the bound, |change - reference| / max({NOISE_AGREEMENT * 100:g} % of the reference, {NOISE_FLOOR_PS:g} ps), "
        "over four tables, both polarities and four nodes; time points of the twelve rows")
    table, places = [], []
    for key in [(cell, label) for cell, label, *_ in NOISE_POINTS]:
        for run in args.variants:
            line = [f"{key[0]} {key[1]}", run.name]
            for crossing in CROSSINGS:
                worst, where = compare(filed, key, run, args.reference, crossing)
                line.append(f"{worst:.2f}")
                places.append(f"{key[0]} {key[1]}, {run.name}, {crossing}: {where}")
            points = sum(row["points_first"] + row["points_second"] for (found_key, _, found_run), (rows, _) in filed.items()
                         if found_key == key and found_run == run for row in rows.values())
            line.append(f"{points:.0f}")
            table.append(line)
    show(["arc", "run", "linear", "cubic", "time points"], table)
    say()
    say("where each worst share lies")
    for place in places:
        print(f"  {place}", flush=True)
    say(f"{time.monotonic() - started:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
