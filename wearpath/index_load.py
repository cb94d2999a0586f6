"""Three-state index load check"""

from __future__ import annotations

import argparse
import json
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from wearpath import ageing, decks, pending
from wearpath.characterize import ArcWork, Characterizer, table_kinds
from wearpath.kit import InputError, Kit
from wearpath.ngspice import Job, MeasureFailed, Runner, SimulationError
from wearpath.sensitivity import STEP_DIVISOR

# Bound the table's error by 5 % of the direct run or 2 ps, whichever is larger, the specification's arc limits
BOUND_PERCENT = 5.0
BOUND_FLOOR_PS = 2.0

# Read signoff's arc items, CELL/CORNER/delay or slew/ARC/rise or fall, with /between off the grid
ITEM = re.compile(
    r"(?P<cell>[A-Za-z0-9_]+)/(?P<corner>[A-Za-z0-9_]+)/(?P<kind>delay|slew)/(?P<arc>[^/]+)/(?P<edge>rise|fall)(?P<between>/between)?"
)
TEXT = re.compile(r"the table gives (?P<table>[-0-9.e+]+) ps at slew (?P<slew>[0-9.e+]+) ps \(a straight ramp\), load (?P<load>[0-9.e+]+) fF")

# Name the signoff arc of each record arc: A-Z@WHEN for a data arc, TE_B-Z~neg for an enable arc
ENABLE_SENSE = {"negative_unate": "neg", "positive_unate": "pos"}


class IndexLoadError(InputError):
    """A report or record that the check cannot read."""


@dataclass
class Item:
    """One missed signoff item on a three-state output, with the project's own direct run."""

    name: str
    cell: str
    age: str
    arc: str
    when: str
    table: str
    slew_ns: float
    load_pf: float
    signoff_table_ps: float
    table_ps: float = 0.0
    direct_ps: float = 0.0

    @property
    def error_ps(self) -> float:
        return self.table_ps - self.direct_ps

    @property
    def bound_ps(self) -> float:
        return bound(self.direct_ps)

    @property
    def passed(self) -> bool:
        return abs(self.error_ps) <= self.bound_ps


def bound(direct_ps: float) -> float:
    """Give the allowed error for a direct run's value."""
    return max(BOUND_PERCENT / 100.0 * abs(direct_ps), BOUND_FLOOR_PS)


def worst(items: list[Item]) -> Item:
    """Pick the item furthest from its direct run as a share of its bound."""
    if not items:
        raise IndexLoadError("no item to judge")
    return max(items, key=lambda item: abs(item.error_ps) / item.bound_ps)


def age_of(corner: str, base: str) -> str:
    """Name the age of a signoff corner, fresh for the base corner and the suffix for an aged one."""
    if corner == base:
        return ageing.FRESH
    prefix = base + "_"
    if corner.startswith(prefix) and corner[len(prefix):] in ageing.AGES:
        return corner[len(prefix):]
    raise IndexLoadError(f"corner {corner} is neither {base} nor one of its ages")


def signoff_arc(arc: dict, alone: bool = False) -> str:
    """Name a record arc as signoff names it in an item.

    signoff marks a three-state arc by its kind only where its pin pair has
    another group, so an enable arc whose disable arc is left out of the
    library goes by its pins alone.
    """
    label = f"{arc['related_pin']}-{arc['output']}"
    if arc["timing_type"] == "combinational":
        return f"{label}@{arc['states'][0]['when']}" if arc["states"][0]["when"] else label
    if alone:
        return label
    if arc["timing_type"] == "three_state_enable":
        return f"{label}~{ENABLE_SENSE[arc['timing_sense']]}"
    return f"{label}~disable"


def parse_item(entry: dict, base: str) -> Item:
    """Read one of signoff's arc items, refusing a name or text that does not parse."""
    try:
        name, text = entry["name"], entry["text"]
    except (KeyError, TypeError):
        raise IndexLoadError(f"an arcs item lacks its name or text: {entry!r}") from None
    found = ITEM.fullmatch(name)
    numbers = TEXT.search(text)
    if found is None or numbers is None:
        raise IndexLoadError(f"cannot read the item {name}: {text}")
    arc, _, when = found["arc"].partition("@")
    kind = "cell" if found["kind"] == "delay" else "transition"
    table = f"cell_{found['edge']}" if kind == "cell" else f"{found['edge']}_transition"
    return Item(
        name=name,
        cell=found["cell"],
        age=age_of(found["corner"], base),
        arc=arc,
        when=when,
        table=table,
        slew_ns=float(numbers["slew"]) / 1000.0,
        load_pf=float(numbers["load"]) / 1000.0,
        signoff_table_ps=float(numbers["table"]),
    )


def missed_items(report: dict, cells: set[str], base: str) -> list[Item]:
    """Give every failed arcs item of the three-state cells named, refusing a report without its arcs check."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise IndexLoadError("the report has no arcs check with items") from None
    if not isinstance(items, list):
        raise IndexLoadError("the report's arcs items are not a list")
    found = []
    for entry in items:
        if not isinstance(entry, dict) or entry.get("status") == "pass":
            continue
        if str(entry.get("name", "")).split("/")[0] not in cells:
            continue
        found.append(parse_item(entry, base))
    return found


def tool_row_problems(rows: list[tuple[str, str]], cells: set[str]) -> list[str]:
    """Name each 'tool:' arcs row on a cell with no three-state output, which this check cannot stand in for."""
    problems = []
    for key, reason in rows:
        fields = key.split(":")
        if len(fields) > 2 and fields[1] == "arcs" and reason.startswith("tool:") and fields[2].split("/")[0] not in cells:
            problems.append(f"{key} is a 'tool:' row on a cell with no three-state output")
    return problems


def item_problems(items: list[Item], rows: list[tuple[str, str]] | None) -> list[str]:
    """Name each item that misses in the project's own run, or that no 'tool:' row covers where a list is given."""
    problems = []
    for item in items:
        key = ("fresh" if item.age == ageing.FRESH else "aged") + f":arcs:{item.name}"
        if not item.passed:
            problems.append(f"{item.name} misses in the project's own direct run, which no 'tool:' row may hold")
            continue
        if rows is None:
            continue
        covered = pending.covering_row(key, rows)
        if covered is None or not dict(rows)[covered].startswith("tool:"):
            problems.append(f"{key} has no 'tool:' row in the pending list")
    return problems


def read_report(path: Path) -> dict:
    """Read one of signoff's reports, refusing a missing or garbled file."""
    try:
        return json.loads(Path(path).read_text())
    except OSError as problem:
        raise IndexLoadError(f"{path}: cannot read ({problem.strerror or problem}); run signoff first") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise IndexLoadError(f"{path}: the report is garbled ({problem})") from None


def three_state_cells(record: dict) -> dict[str, dict]:
    """Give the cells of the record that have a three-state output, by name."""
    found = {cell["name"]: cell for cell in record["cells"] if any("three_state" in output for output in cell["outputs"])}
    if not found:
        raise IndexLoadError("the tables hold no three-state cell")
    return found


def find_arc(cell: dict, item: Item) -> tuple[dict, int]:
    """Find the record arc and state that an item names."""
    written = [arc for arc in cell["arcs"] if not arc.get("left_out")]
    for arc in written:
        if arc["timing_type"] == "three_state_disable":
            continue
        pair = [other for other in written if (other["related_pin"], other["output"]) == (arc["related_pin"], arc["output"])]
        if signoff_arc(arc, len(pair) == 1).partition("@")[0] != item.arc:
            continue
        for index, state in enumerate(arc["states"]):
            if state["when"] == item.when:
                return arc, index
    raise IndexLoadError(f"{item.name}: {cell['name']} has no such arc and state in the tables")


def table_value(record: dict, cell: dict, arc: dict, state: int, item: Item, shifts: ageing.Shifts) -> float:
    """Read the written table at the item's point in ps, as OpenSTA interpolates it."""
    tables = ageing.aged_tables(record, cell, arc, state, shifts)
    if item.table not in tables:
        raise IndexLoadError(f"{item.name}: the tables have no {item.table}")
    return tables[item.table].at(item.slew_ns, item.load_pf) * 1000.0


def direct_runs(characterizer: Characterizer, record: dict, items: list[Item], ages: dict[str, ageing.Shifts]) -> None:
    """Simulate every item at its slew and its index less the output's own capacitance, in its age's shifts.

    Each age's index holds that age's own capacitance of the output, so an
    aged item's external load is its index less the aged capacitance. The
    items of one arc and age share a deck, since loading the models costs
    more than a point's transients.
    """
    cells = three_state_cells(record)
    groups: dict[tuple[str, str, str], list[tuple[Item, dict, int]]] = {}
    for item in items:
        cell = cells[item.cell]
        arc, state = find_arc(cell, item)
        item.table_ps = table_value(record, cell, arc, state, item, ages[item.age])
        groups.setdefault((item.cell, ageing.arc_label(arc), item.age), []).append((item, arc, state))

    # Describe one deck an arc and age
    planned = []
    for (cell_name, label, age), members in groups.items():
        cell = cells[cell_name]
        arc = members[0][1]
        kit_cell = characterizer.kit.cell(cell["cell"], characterizer.corner)
        matches = [a for a in characterizer.arcs(kit_cell) if a.label == label]
        if len(matches) != 1:
            raise IndexLoadError(f"{cell_name}: the kit's cell has no arc {label}")
        outputs = {output["name"]: output for output in cell["outputs"]}
        points = sorted({(item.slew_ns, item.load_pf) for item, _, _ in members})
        slews, loads = sorted({p[0] for p in points}), sorted({p[1] for p in points})
        shifts = ages[age]

        # Take off the capacitance that this age's library writes on the output
        own = ageing.own_capacitance(record, outputs[arc["output"]], shifts)
        work = ArcWork(kit_cell, matches[0], slews, loads, (0.0, 0.0), offset=own)
        condition = (age, shifts.nmos_mv / 1000.0, shifts.pmos_mv / 1000.0)
        deck = characterizer.deck(work, points, (condition,), step_divisor=STEP_DIVISOR)
        planned.append((members, work, deck, Job(f"{work.label} index load {age}", decks.render(deck), deck.row_count)))

    # Simulate, and take each item's value from its deck
    results = characterizer.runner.run([job for *_, job in planned])
    for (members, work, deck, job), result in zip(planned, results):
        if isinstance(result, SimulationError):
            raise result
        try:
            characterizer.store(work, deck, result)
        except MeasureFailed as problem:
            raise SimulationError(f"{job.label}: {problem}") from None
        for item, arc, state in members:
            kinds = table_kinds(arc["states"][state]["sense"], arc["timing_type"])
            quantity = {kind: quantity for quantity, kind in kinds.items()}[item.table]
            item.direct_ps = work.value(item.slew_ns, item.load_pf, state, item.age, quantity) * 1000.0


def main(argv: list[str] | None = None) -> int:
    """Run the check on signoff's reports and print one line an item."""
    parser = argparse.ArgumentParser(
        prog="python -m wearpath.index_load",
        description="Check each missed signoff item of a three-state output by a direct run at its index less the output's own capacitance.",
    )
    parser.add_argument("reports", nargs="+", metavar="REPORT", help="signoff report.json files")
    parser.add_argument("--build", default="build", metavar="DIR")
    parser.add_argument("--corner", default="tt_025C_1v80", metavar="NAME")
    parser.add_argument("--flavour", default="hvt", metavar="NAME")
    parser.add_argument("--kit", default="sky130A", metavar="NAME")
    parser.add_argument("--jobs", type=int, default=None, metavar="N")
    parser.add_argument("--pending", metavar="FILE", help="the pending list, which must hold a 'tool:' row for each missed item")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        build = Path(args.build)
        record, digest = ageing.read_tables(build / "tables" / args.corner / f"{args.flavour}.json")
        cells = three_state_cells(record)
        result = json.loads((build / "sensitivity" / args.corner / args.flavour / "check" / "result.json").read_text())
        if result["tables_sha256"] != digest:
            raise IndexLoadError("the sensitivity check read other tables than those in the build, so its shifts may not fit")
        ages = {ageing.FRESH: ageing.Shifts(0.0, 0.0)}
        ages.update({name: ageing.Shifts(*result["shifts_mv"][name]) for name in ageing.AGES})
        items = []
        for report in args.reports:
            items += missed_items(read_report(report), set(cells), args.corner)
        rows = pending.read_rows(Path(args.pending)) if args.pending else None
    except (InputError, OSError, KeyError, TypeError, json.JSONDecodeError, pending.PendingError) as problem:
        print(f"index load: FAIL {problem}", flush=True)
        return 1
    print(f"index load: {len(items)} missed items of {', '.join(sorted(cells))} in {len(args.reports)} reports", flush=True)
    problems = tool_row_problems(rows or [], set(cells))
    if not items:
        for problem in problems:
            print(f"index load: FAIL {problem}", flush=True)
        print(f"index load: nothing to check, {time.monotonic() - started:.0f} s", flush=True)
        return 1 if problems else 0

    # Simulate each item at its index less the output's own capacitance
    kit = Kit(args.kit)
    try:
        with Runner(build, args.jobs) as runner:
            characterizer = Characterizer(kit, args.flavour, args.corner, runner, build)
            direct_runs(characterizer, record, items, ages)
    except (InputError, SimulationError) as problem:
        print(f"index load: FAIL {problem}", flush=True)
        return 1

    # Print each item, then every problem
    for item in items:
        verdict = "pass" if item.passed else "miss"
        print(
            f"index load: {item.name}: table {item.table_ps:.2f} ps (signoff read {item.signoff_table_ps:.2f}), "
            f"direct run at the index less Z {item.direct_ps:.2f} ps, error {item.error_ps:+.2f} ps against "
            f"{item.bound_ps:.2f} ps, {verdict}",
            flush=True,
        )
    unheld = item_problems(items, rows)
    problems += unheld
    for problem in problems:
        print(f"index load: FAIL {problem}", flush=True)
    failed = len(problems)
    shown = worst(items)
    print(
        f"index load: worst {shown.name} at {abs(shown.error_ps) / shown.bound_ps:.2f} of its bound; "
        f"{len(items) - len(unheld)} of {len(items)} items stand; {time.monotonic() - started:.0f} s",
        flush=True,
    )
    folder = build / "index_load" / args.corner / args.flavour
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(
        json.dumps(
            {"tables_sha256": digest, "items": [{**vars(item), "error_ps": item.error_ps, "bound_ps": item.bound_ps,
                                                  "passed": item.passed} for item in items]},
            indent=1,
        )
        + "\n"
    )
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
