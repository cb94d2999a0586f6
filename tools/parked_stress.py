"""Parked-input stress on buf_8"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from wearpath import decks, interrupts
from wearpath.characterize import ArcWork, Characterizer
from wearpath.cli import job_count
from wearpath.kit import Kit
from wearpath.netlist import source_name
from wearpath.ngspice import Job, Runner, available_cores

CORNER = "tt_025C_1v80"
SHIFT_V = 0.05
POINTS = [(0.05, 0.005), (0.3, 0.05), (1.5, 0.2)]


@interrupts.command("parked_stress", "cached none of them")
def main() -> int:
    parser = argparse.ArgumentParser(
        description="Age the two stages of buf_8 as an input parked low or high would age them, and compare "
        "the delays with the four ages fresh, nbti, pbti and bti. Run it from the project's root."
    )
    parser.add_argument("--jobs", type=job_count, default=available_cores())
    parser.add_argument("--build", default="build")
    args = parser.parse_args()

    # Read buf_8 and sort its devices into the two stages by gate
    kit = Kit()
    cell = kit.cell("buf_8", CORNER)
    runner = Runner(Path(args.build), args.jobs)
    characterizer = Characterizer(kit, "hvt", CORNER, runner, Path(args.build))
    arc = characterizer.arcs(cell)[0]
    work = ArcWork(cell, arc, [], [], (0.0, 0.0))
    first = [t for t in cell.transistors if t.gate == "A"]
    second = [t for t in cell.transistors if t.gate != "A"]

    # Name the devices that each pattern shifts
    def pick(devices, polarity):
        return [f"v.xdut.{source_name(t).lower()}" for t in devices if t.polarity == polarity]

    every = cell.transistors
    patterns = {
        "fresh": ([], []),
        "nbti": ([], pick(every, "p")),
        "pbti": (pick(every, "n"), []),
        "bti": (pick(every, "n"), pick(every, "p")),
        "parked low": (pick(second, "n"), pick(first, "p")),
        "parked high": (pick(first, "n"), pick(second, "p")),
    }

    # Run one deck per pattern
    jobs, shapes = [], []
    for name, (nmos, pmos) in patterns.items():
        deck = characterizer.deck(work, POINTS, conditions=((name.replace(" ", "_"), SHIFT_V, SHIFT_V),))
        deck.nmos_sources = nmos
        deck.pmos_sources = pmos
        text = decks.render_arc(deck)
        jobs.append(Job(f"buf_8 {name}", text, deck.row_count))
        shapes.append(deck.entries())
    try:
        results = runner.run(jobs)
    finally:
        runner.close()

    # Collect rising and falling delays in ps at each point
    delays = {}
    for (name, _), entries, rows in zip(patterns.items(), shapes, results):
        if isinstance(rows, Exception):
            print(f"parked_stress: {name} failed: {rows}", file=sys.stderr)
            return 1
        for position, (_, point) in enumerate(entries):
            delays[(name, point)] = (rows[position]["delay_first"] * 1e12, rows[position]["delay_second"] * 1e12)

    # Print each pattern's change from fresh
    print(f"buf_8 A to X, {CORNER}, hvt, {SHIFT_V * 1e3:.0f} mV on each shifted device; change from fresh in ps")
    print(f"{'pattern':12s}" + "".join(f"  rise {s:g} ns {l * 1e3:g} fF  fall {s:g} ns {l * 1e3:g} fF" for s, l in POINTS))
    for name in patterns:
        cells = []
        for point in POINTS:
            rise, fall = delays[(name, point)]
            base_rise, base_fall = delays[("fresh", point)]
            cells += [f"{rise - base_rise:+21.2f}", f"{fall - base_fall:+21.2f}"]
        print(f"{name:12s}" + "".join(f"  {c}" for c in cells))
    ages = ("fresh", "nbti", "pbti", "bti")
    for edge, column in (("rise", 0), ("fall", 1)):
        for name in ("parked low", "parked high"):
            outside = []
            for point in POINTS:
                value = delays[(name, point)][column]
                span = [delays[(age, point)][column] for age in ages]
                if value < min(span):
                    outside.append(f"{min(span) - value:.2f} ps before the earliest age")
                elif value > max(span):
                    outside.append(f"{value - max(span):.2f} ps after the latest age")
                else:
                    outside.append("inside the ages")
            print(f"{edge} {name}: " + "; ".join(outside))
    return 0


if __name__ == "__main__":
    sys.exit(main())
