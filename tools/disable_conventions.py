"""Disable delay conventions against the kit"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from wearpath import decks, disable
from wearpath.characterize import INDEX_ABOVE_OUTPUT_PF, ArcWork, Characterizer, disable_load_dependence, geometric_axis
from wearpath.kit import InputError, Kit
from wearpath.ngspice import Job, MeasureFailed, Runner, SimulationError, available_cores

PROGRAM = "disable_conventions"

# Fix the candidates before comparing, as shares of the swing and of the current (Method, section Disable delay)
HELD_SHARES = (0.05, 0.1, 0.2)
CURRENT_SHARES = (0.01, 0.05, 0.1)


def say(text: str) -> None:
    print(f"{PROGRAM}: {text}", flush=True)


def candidate_work(characterizer: Characterizer, cell, arc, slews: list[float], offset: float) -> ArcWork:
    """Give a disable arc's work on the kit's slews at its first and last load index, fresh alone."""
    heaviest = cell.output_load_range(arc.output)[1]
    loads = geometric_axis(offset + INDEX_ABOVE_OUTPUT_PF, heaviest, 7)
    return ArcWork(cell, arc, list(slews), [loads[0], loads[-1]], (slews[0], loads[0]), offset=offset, index_loads=loads)


def main(argv: list[str] | None = None) -> int:
    """Simulate every candidate convention of one cell's disable arc on the kit's slews and give its median errors."""
    parser = argparse.ArgumentParser(prog=PROGRAM, description=main.__doc__)
    parser.add_argument("--cell", default="ebufn_2")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--flavour", default="hvt")
    parser.add_argument("--build", default="/tmp/wearpath-disable-conventions", help="a build folder of its own")
    parser.add_argument("--jobs", type=int, default=available_cores())
    args = parser.parse_args(argv)
    started = time.monotonic()
    if args.jobs < 1:
        print(f"{PROGRAM}: --jobs must be at least 1, not {args.jobs}", file=sys.stderr)
        return 2

    try:
        kit = Kit()
        with Runner(Path(args.build), args.jobs) as runner:
            characterizer = Characterizer(kit, args.flavour, args.corner, runner, Path(args.build))
            cell = kit.cell(args.cell, args.corner)
            arcs = [arc for arc in characterizer.arcs(cell) if arc.kind == "disable"]
            if len(arcs) != 1:
                raise InputError(f"{cell.name} has {len(arcs)} disable arcs, not one")
            arc = arcs[0]
            reference = kit.reference_tables(cell.name, args.corner, arc.related_pin, arc.output, arc.timing_type)
            slews = reference["cell_rise"][0]
            if reference["cell_fall"][0] != slews:
                raise InputError(f"the kit's disable tables of {cell.name} have two slew axes")

            # Measure the output's own capacitance, on which the load index stands
            offset = characterizer.output_capacitances([cell])[(cell.name, arc.output)][decks.FRESH[0]]
            say(f"{cell.name} {arc.label}, {arc.output} capacitance {offset * 1e3:.4f} fF, {len(slews)} slews of the kit")

            # Simulate each candidate at the kit's slews
            candidates = [(held, share) for held in HELD_SHARES for share in CURRENT_SHARES]
            planned = []
            for held, share in candidates:
                work = candidate_work(characterizer, cell, arc, slews, offset)
                points = [(slew, load) for slew in slews for load in work.loads]
                deck = characterizer.deck(work, points, (decks.FRESH,), held_share=held, current_share=share)
                planned.append((work, deck, Job(f"held {held:g}, share {share:g}", decks.render(deck), deck.row_count)))
            results = runner.run([job for *_, job in planned])

            # Judge each candidate against the kit's tables
            medians = {}
            for (held, share), (work, deck, job), result in zip(candidates, planned, results):
                if isinstance(result, SimulationError):
                    raise result
                characterizer.store(work, deck, result)
                problem = disable_load_dependence(work, (decks.FRESH,))
                if problem:
                    raise SimulationError(f"{job.label}: {problem}")
                medians[(held, share)] = disable.kit_medians(characterizer.tables(work, 0), reference)
    except (InputError, SimulationError, MeasureFailed) as problem:
        print(f"{PROGRAM}: {problem}", file=sys.stderr)
        return 1

    # Print the table and the choice
    chosen = disable.choose(medians)
    say("held share  current share  cell_rise median %  cell_fall median %  worse %")
    for (held, share), found in medians.items():
        worse = max(found.values())
        mark = "  chosen" if (held, share) == chosen else ""
        say(f"{held:10g}  {share:13g}  {found['cell_rise']:18.1f}  {found['cell_fall']:18.1f}  {worse:7.1f}{mark}")
    best = medians[chosen]
    verdict = "meets" if max(best.values()) <= disable.KIT_MEDIAN_PERCENT else "misses"
    say(
        f"chosen held {chosen[0]:g}, share {chosen[1]:g}, which {verdict} the limit of {disable.KIT_MEDIAN_PERCENT:g} % "
        f"on its worse table; {time.monotonic() - started:.0f} s"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
