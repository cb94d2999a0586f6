"""Three-state index load check"""

from __future__ import annotations

import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from wearpath import ageing, decks, interrupts, pending
from wearpath.characterize import ArcWork, Characterizer, table_kinds
from wearpath.cli import Parser, job_count, known_place
from wearpath.kit import InputError
from wearpath.ngspice import Job, MeasureFailed, Runner, SimulationError
from wearpath.sensitivity import STEP_DIVISOR, read_result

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
    report: str = "the report"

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


def number(text: str, what: str, place: str) -> float:
    """Read one finite number of an item's text, refusing such as '.' and '1e999'."""
    try:
        value = float(text)
    except ValueError:
        raise IndexLoadError(f"{place}: the {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise IndexLoadError(f"{place}: the {what} {text} is not a finite number")
    return value


def parse_item(entry: dict, base: str, where: str = "the report") -> Item:
    """Read one of signoff's arc items, refusing a name, text or number that does not parse."""
    try:
        name, text = entry["name"], entry["text"]
    except (KeyError, TypeError):
        raise IndexLoadError(f"{where}: an arcs item lacks its name or text: {entry!r}") from None
    if not isinstance(name, str) or not isinstance(text, str):
        raise IndexLoadError(f"{where}: an arcs item's name or text is not a string: {entry!r}")
    found = ITEM.fullmatch(name)
    numbers = TEXT.search(text)
    if found is None or numbers is None:
        raise IndexLoadError(f"{where}: cannot read the item {name}: {text}")

    # Read the numbers and the age
    place = f"{where}: {name}"
    slew_ps = number(numbers["slew"], "slew", place)
    load_ff = number(numbers["load"], "load", place)
    table_ps = number(numbers["table"], "table value", place)
    if not slew_ps > 0:
        raise IndexLoadError(f"{place}: the slew {slew_ps:g} ps is not positive")
    try:
        age = age_of(found["corner"], base)
    except IndexLoadError as problem:
        raise IndexLoadError(f"{place}: {problem}") from None

    arc, _, when = found["arc"].partition("@")
    kind = "cell" if found["kind"] == "delay" else "transition"
    table = f"cell_{found['edge']}" if kind == "cell" else f"{found['edge']}_transition"
    return Item(
        name=name,
        cell=found["cell"],
        age=age,
        arc=arc,
        when=when,
        table=table,
        slew_ns=slew_ps / 1000.0,
        load_pf=load_ff / 1000.0,
        signoff_table_ps=table_ps,
        report=where,
    )


def missed_items(report: dict, cells: set[str], base: str, where: str = "the report") -> list[Item]:
    """Give every failed arcs item of the three-state cells named, refusing a report without arcs items or with one it cannot read."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise IndexLoadError(f"{where}: the report has no arcs check with items") from None
    if not isinstance(items, list):
        raise IndexLoadError(f"{where}: the report's arcs items are not a list")
    if not items:
        raise IndexLoadError(f"{where}: the report's arcs check holds no items")

    # Read every item's name and status, naming an item without a name by its place
    found = []
    for position, entry in enumerate(items):
        place = f"{where}: arcs item {position}"
        if not isinstance(entry, dict):
            raise IndexLoadError(f"{place} is a {type(entry).__name__}, not an object")
        name, status = entry.get("name"), entry.get("status")
        if not isinstance(name, str) or not name:
            raise IndexLoadError(f"{place} has the name {name!r}, not a non-empty string")
        if not isinstance(status, str):
            raise IndexLoadError(f"{where}: {name} has the status {status!r}, not a string")
        if status == "pass" or name.split("/")[0] not in cells:
            continue
        found.append(parse_item(entry, base, where))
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
    raise IndexLoadError(f"{item.report}: {item.name}: {cell['name']} has no such arc and state in the tables")


def table_value(record: dict, cell: dict, arc: dict, state: int, item: Item, shifts: ageing.Shifts) -> float:
    """Read the written table at the item's point in ps, as OpenSTA interpolates it."""
    tables = ageing.aged_tables(record, cell, arc, state, shifts)
    if item.table not in tables:
        raise IndexLoadError(f"{item.report}: {item.name}: the tables have no {item.table}")
    return tables[item.table].at(item.slew_ns, item.load_pf) * 1000.0


def age_shifts(result: dict, where: Path) -> dict[str, ageing.Shifts]:
    """Give each age's shifts from the sensitivity check's result, refusing a pair that is not two finite numbers."""
    ages = {ageing.FRESH: ageing.Shifts(0.0, 0.0)}
    given = result["shifts_mv"]
    for name in ageing.AGES:
        pair = given.get(name) if isinstance(given, dict) else None
        numbers = isinstance(pair, list) and len(pair) == 2 and all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in pair
        )
        if not numbers:
            raise IndexLoadError(f"{where}: shifts_mv of {name} is {pair!r}, not two finite numbers in mV")
        ages[name] = ageing.Shifts(float(pair[0]), float(pair[1]))
    return ages


def resolve(record: dict, items: list[Item], ages: dict[str, ageing.Shifts]) -> list[tuple[Item, dict, int]]:
    """Find each item's arc and state and read its table value, refusing a load that leaves no external load."""
    cells = three_state_cells(record)
    found = []
    for item in items:
        cell = cells[item.cell]
        arc, state = find_arc(cell, item)

        # Refuse a load at or below the age's own capacitance of the output, whose deck would hold a negative CLOAD
        output = next((output for output in cell["outputs"] if output["name"] == arc["output"]), {})
        if output.get("load_offset") is None:
            raise IndexLoadError(f"{item.report}: {item.name}: {cell['name']} output {arc['output']} has no load_offset")
        offset = ageing.own_capacitance(record, output, ages[item.age])
        if not item.load_pf > offset:
            raise IndexLoadError(
                f"{item.report}: {item.name}: the load {item.load_pf * 1000:g} fF is at or below {arc['output']}'s own "
                f"capacitance of {offset * 1000:g} fF, so no external load is left to simulate"
            )
        item.table_ps = table_value(record, cell, arc, state, item, ages[item.age])
        found.append((item, arc, state))
    return found


def direct_runs(characterizer: Characterizer, record: dict, resolved: list[tuple[Item, dict, int]], ages: dict[str, ageing.Shifts]) -> None:
    """Simulate every item at its slew and its index less the output's own capacitance, in its age's shifts.

    Each age's index holds that age's own capacitance of the output, so an
    aged item's external load is its index less the aged capacitance. The
    items of one arc and age share a deck, since loading the models costs
    more than a point's transients.
    """
    cells = three_state_cells(record)
    groups: dict[tuple[str, str, str], list[tuple[Item, dict, int]]] = {}
    for item, arc, state in resolved:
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


@dataclass
class Inputs:
    """Everything the check reads before any deck runs."""

    record: dict
    digest: str
    cells: dict[str, dict]
    ages: dict[str, ageing.Shifts]
    items: list[Item]
    resolved: list[tuple[Item, dict, int]]
    rows: list[tuple[str, str]] | None


def read_inputs(build: Path, corner: str, flavour: str, reports: list[str], listing: str | None) -> Inputs:
    """Read the tables, the sensitivity check's shifts, the reports and the pending list, refusing any that cannot be read."""
    # Read the tables and their three-state cells
    path = build / "tables" / corner / f"{flavour}.json"
    record, digest = ageing.read_tables(path)
    if (record["flavour"], record["corner"]) != (flavour, corner):
        raise IndexLoadError(f"{path} holds {record['flavour']} at {record['corner']}, not {flavour} at {corner}")
    try:
        cells = three_state_cells(record)
    except IndexLoadError as problem:
        raise IndexLoadError(f"{path}: {problem}") from None

    # Read each age's shifts from the sensitivity check made on these tables
    checked = build / "sensitivity" / corner / flavour / "check" / "result.json"
    result = read_result(checked)
    if result["tables_sha256"] != digest:
        raise IndexLoadError(f"{checked}: the sensitivity check read other tables than {path}, so its shifts may not fit")
    ages = age_shifts(result, checked)

    # Read the missed items, refusing one that two reports or one report hold twice
    items = []
    seen: dict[str, str] = {}
    for report in reports:
        for item in missed_items(read_report(Path(report)), set(cells), corner, report):
            if item.name in seen:
                raise IndexLoadError(f"{report}: {item.name} is also in {seen[item.name]}, so it would count twice")
            seen[item.name] = report
            items.append(item)
    resolved = resolve(record, items, ages)
    try:
        rows = pending.read_rows(Path(listing)) if listing else None
    except pending.PendingError as problem:
        raise IndexLoadError(str(problem)) from None
    return Inputs(record, digest, cells, ages, items, resolved, rows)


def write_result(path: Path, digest: str, items: list[Item]) -> None:
    """Write the result by rename, so that a reader never finds half of it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    found = [{**vars(item), "error_ps": item.error_ps, "bound_ps": item.bound_ps, "passed": item.passed} for item in items]
    partial.write_text(json.dumps({"tables_sha256": digest, "items": found}, indent=1) + "\n")
    partial.replace(path)


def parser() -> Parser:
    """Describe the command line."""
    command = Parser(
        prog="python -m wearpath.index_load",
        description="Check each missed signoff item of a three-state output by a direct run at its index less the output's own capacitance.",
        label="index load",
    )
    command.add_argument("reports", nargs="+", metavar="REPORT", help="signoff report.json files, each named once")
    command.add_argument("--build", default="build", metavar="DIR", help="build folder (default build)")
    command.add_argument("--corner", default="tt_025C_1v80", metavar="NAME", help="kit corner (default tt_025C_1v80)")
    command.add_argument("--flavour", default="hvt", metavar="NAME", help="threshold flavour (default hvt)")
    command.add_argument("--kit", default="sky130A", metavar="NAME", help="process kit folder under $PDK_ROOT (default sky130A)")
    command.add_argument("--jobs", type=job_count, default=None, metavar="N", help="ngspice workers, at least 1")
    command.add_argument("--pending", metavar="FILE", help="the pending list, which must hold a 'tool:' row for each missed item")
    return command


@interrupts.command("index load", "cached none of them")
def main(argv: list[str] | None = None) -> int:
    """Run the check on signoff's reports and print one line an item."""
    command = parser()
    args = command.parse_args(argv)
    started = time.monotonic()
    build = Path(args.build)

    # Refuse an unknown kit, corner or flavour and a report named twice
    try:
        kit = known_place(args.kit, args.corner, args.flavour)
    except InputError as problem:
        command.error(str(problem))
    named = [Path(report).resolve() for report in args.reports]
    for report, path in zip(args.reports, named):
        if named.count(path) > 1:
            command.error(f"the report {report} is named twice")

    # Read every input before any deck runs
    try:
        inputs = read_inputs(build, args.corner, args.flavour, args.reports, args.pending)
    except InputError as problem:
        print(f"index load: {problem}", file=sys.stderr, flush=True)
        return 2
    items, cells = inputs.items, inputs.cells
    print(f"index load: {len(items)} missed items of {', '.join(sorted(cells))} in {len(args.reports)} reports", flush=True)
    problems = tool_row_problems(inputs.rows or [], set(cells))

    # Fail a check that has nothing to check, and leave no earlier result that could pass for this one
    path = build / "index_load" / args.corner / args.flavour / "result.json"
    if not items:
        path.unlink(missing_ok=True)
        for problem in problems:
            print(f"index load: FAIL {problem}", flush=True)
        print(
            f"index load: FAIL the reports hold no missed item of {', '.join(sorted(cells))}, so the check checked "
            f"nothing and wrote no result",
            flush=True,
        )
        return 1

    # Simulate each item at its index less the output's own capacitance
    try:
        with Runner(build, args.jobs) as runner:
            characterizer = Characterizer(kit, args.flavour, args.corner, runner, build)
            direct_runs(characterizer, inputs.record, inputs.resolved, inputs.ages)
    except InputError as problem:
        print(f"index load: {problem}", file=sys.stderr, flush=True)
        return 2
    except SimulationError as problem:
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
    unheld = item_problems(items, inputs.rows)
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
    write_result(path, inputs.digest, items)
    print(f"index load: wrote {path}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
