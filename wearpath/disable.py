"""Three-state disable check"""

from __future__ import annotations

import json
import math
import statistics
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from wearpath import ageing, decks, interrupts, netlist, pending
from wearpath.cli import Parser, job_count, known_place
from wearpath.decks import environment
from wearpath.kit import Cell, InputError, Kit
from wearpath.ngspice import SLEW_TOLERANCE, Job, Runner, SimulationError
from wearpath.table import Table

# Bound each disable table's median error against the kit's table by the specification's plain-netlist limit
KIT_MEDIAN_PERCENT = 25.0

# Bound the second simulation's disagreement by 5 % of the stored delay or 2 ps, whichever is larger
BOUND_PERCENT = 5.0
BOUND_FLOOR_PS = 2.0

# Start the ramp once the operating point has settled in the source
START_SECONDS = 20e-12

# Step by 0.1 ps, fine against delays of tens of ps
STEP_SECONDS = 0.1e-12

# Run each edge this long past twice its input ramp, three times the template's tail
TAIL_SECONDS = 300e-12

# Echo the request to this relative precision
ECHO_TOLERANCE = 1e-4

# Name each edge's table and driven level, the first edge first. The probe's current flows out of
# the cell, so it is negative before an edge whose output was driven low and held above.
EDGES = (
    {"name": "first", "table": "cell_rise", "driven": "low", "sign": -1.0},
    {"name": "second", "table": "cell_fall", "driven": "high", "sign": 1.0},
)
TABLES = tuple(edge["table"] for edge in EDGES)

# List the values that the check deck's row must carry
ROW_KEYS = ("slew", "external") + tuple(
    f"{quantity}_{edge['name']}" for edge in EDGES for quantity in ("input", "held", "before", "after", "delay")
)


class DisableError(InputError):
    """A disable check that cannot run or whose rows or kit tables cannot be read."""


@dataclass(frozen=True)
class Point:
    """The grid point of the second simulation, in ns and pF, with the output's own capacitance."""

    slew_ns: float
    load_pf: float
    load_offset_pf: float

    @property
    def external_pf(self) -> float:
        return self.load_pf - self.load_offset_pf


@dataclass(frozen=True)
class Edge:
    """One edge's stored delay against the second simulation, in ps."""

    table: str
    stored_ps: float
    second_ps: float

    @property
    def disagreement_ps(self) -> float:
        return self.stored_ps - self.second_ps

    @property
    def bound_ps(self) -> float:
        return bound(self.second_ps)

    @property
    def ratio(self) -> float:
        return abs(self.disagreement_ps) / self.bound_ps

    @property
    def passed(self) -> bool:
        return abs(self.disagreement_ps) <= self.bound_ps


@dataclass
class Verdict:
    """Both gates of one disable arc: the kit medians in % and the second simulation's edges."""

    key: str
    medians: dict[str, float]
    edges: list[Edge] = field(default_factory=list)

    @property
    def kit_passed(self) -> bool:
        return all(value <= KIT_MEDIAN_PERCENT for value in self.medians.values())

    @property
    def second_passed(self) -> bool:
        return bool(self.edges) and all(edge.passed for edge in self.edges)

    @property
    def passed(self) -> bool:
        return self.kit_passed and self.second_passed

    def reason(self) -> str:
        """Say why the arc is left out of every library, or give an empty text."""
        parts = []
        if not self.kit_passed:
            parts.append(
                f"its median error against the kit's disable tables is {self.medians['cell_rise']:.1f} % on cell_rise "
                f"and {self.medians['cell_fall']:.1f} % on cell_fall, above {KIT_MEDIAN_PERCENT:g} %"
            )
        if not self.second_passed:
            edge = worst(self.edges)
            parts.append(
                f"the second simulation gives {edge.second_ps:.3f} ps where the table stores {edge.stored_ps:.3f} ps "
                f"on {edge.table} ({edge.ratio:.2f} times the bound)"
            )
        return "left out of every library, since " + " and ".join(parts) if parts else ""


@dataclass
class Plan:
    """One disable arc's second simulation and what the tables store for it."""

    key: str
    label: str
    point: Point
    sides: list[dict[str, int]]
    stored_ps: dict[str, float]
    medians: dict[str, float]
    job: Job


def bound(second_ps: float) -> float:
    """Give the allowed disagreement for the second simulation's delay."""
    return max(BOUND_PERCENT / 100.0 * abs(second_ps), BOUND_FLOOR_PS)


def worst(edges: list[Edge]) -> Edge:
    """Give the edge that lies furthest out as a share of its bound, the first of equals."""
    if not edges:
        raise DisableError("no edge to judge")
    found = edges[0]
    for edge in edges[1:]:
        if edge.ratio > found.ratio:
            found = edge
    return found


def median_error(own: Table, kit: tuple, what: str) -> float:
    """Give the median of |own - kit| / |kit| in % over the kit's grid points, with own read as OpenSTA reads it.

    A kit value of zero counts as an infinite error unless the own value is
    zero too. A kit table that does not fill its axes with finite numbers fails.
    """
    try:
        kit_table = Table(*kit)
    except (TypeError, ValueError) as problem:
        raise DisableError(f"the kit's {what} cannot be read ({problem})") from None
    errors = []
    for row, slew in enumerate(kit_table.slews):
        for column, load in enumerate(kit_table.loads):
            reference = float(kit_table.values[row, column])
            difference = abs(own.at(float(slew), float(load)) - reference)
            if reference == 0.0:
                errors.append(0.0 if difference == 0.0 else math.inf)
            else:
                errors.append(difference / abs(reference) * 100.0)
    return statistics.median(errors)


def kit_medians(own: dict[str, Table], kit: dict[str, tuple]) -> dict[str, float]:
    """Give each disable table's median error against the kit's table of the same corner, in %."""
    found = {}
    for kind in TABLES:
        if kind not in own:
            raise DisableError(f"the disable arc has no {kind} of its own")
        if kind not in kit:
            raise DisableError(f"the kit gives no {kind} for the disable arc")
        found[kind] = median_error(own[kind], kit[kind], kind)
    return found


def choose(candidates: dict[tuple[float, float], dict[str, float]]) -> tuple[float, float]:
    """Give the candidate convention with the smaller worse median of the two tables, the first of equals."""
    if not candidates:
        raise DisableError("no candidate convention to choose from")
    best = None
    for key, medians in candidates.items():
        worse = max(medians[kind] for kind in TABLES)
        if best is None or worse < best[1]:
            best = (key, worse)
    return best[0]


def render_deck(
    kit: Kit, corner: str, flavour: str, cell: Cell, related_pin: str, output: str, point: Point,
    sides: list[dict[str, int]], held_share: float, current_share: float,
) -> str:
    """Render the second simulation of both edges of one disable arc at its point."""
    header = kit.header(corner)
    vdd = header.voltage
    slew_low = header.fraction("slew_lower_threshold_pct_rise")
    slew_high = header.fraction("slew_upper_threshold_pct_rise")
    if not 0.0 <= slew_low < slew_high <= 1.0:
        raise DisableError(f"the slew thresholds {slew_low:g} and {slew_high:g} of {corner} are not a rising pair")

    # Time the ramp and the window
    slew = point.slew_ns * 1e-9
    ramp = slew / (slew_high - slew_low)
    stop = START_SECONDS + 2 * ramp + TAIL_SECONDS

    # Set the side pins and the held level of each edge
    side_pins = list(sides[0])
    edges = []
    for edge, levels in zip(EDGES, sides):
        held = held_share * vdd if edge["driven"] == "low" else (1.0 - held_share) * vdd
        edges.append({**edge, "sides": [(pin.lower(), f"{levels[pin] * vdd:.6g}") for pin in side_pins], "held": f"{held:.6g}"})

    template = environment().get_template("disable_check.sp.j2")
    return template.render(
        cell_name=netlist.cell_name(cell, flavour),
        flavour=flavour,
        corner=corner,
        related_pin=related_pin,
        output=output,
        model_library=kit.model_library,
        process=corner.split("_")[0],
        temperature=f"{header.temperature:g}",
        subcircuit=netlist.subcircuit(cell, flavour).strip(),
        vdd=f"{vdd:.6g}",
        start=f"{START_SECONDS:.6g}",
        ramp_end=f"{START_SECONDS + ramp:.6g}",
        side_pins=side_pins,
        connections=decks.connections(cell.ports, related_pin, output, side_pins),
        external=f"{point.external_pf * 1e-12:.6g}",
        step=f"{STEP_SECONDS:.6g}",
        stop=f"{stop:.6g}",
        finish=f"{stop + 2 * STEP_SECONDS:.6g}",
        slew=f"{slew:.6g}",
        slew_low=f"{slew_low * vdd:.6g}",
        slew_high=f"{slew_high * vdd:.6g}",
        input_mid=f"{header.fraction('input_threshold_pct_rise') * vdd:.6g}",
        share=f"{current_share:g}",
        edges=edges,
    )


def second_delays(rows: list[dict], point: Point, vdd: float, held_share: float, current_share: float) -> dict[str, float]:
    """Read each edge's delay in ps from the check deck's one row, refusing a missing or garbled value."""
    if len(rows) != 1:
        raise DisableError(f"the check deck gave {len(rows)} rows, not one")
    row = rows[0]

    # Check every value is one finite number
    for key in ROW_KEYS:
        if key not in row:
            raise DisableError(f"the check deck's row has no {key}")
        value = row[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DisableError(f"the check deck's row gives {key} as {value!r}, not one finite number")

    # Check the echoed request and the measured ramps
    for key, requested in (("slew", point.slew_ns * 1e-9), ("external", point.external_pf * 1e-12)):
        if not math.isclose(row[key], requested, rel_tol=ECHO_TOLERANCE):
            raise DisableError(f"the check deck echoes {key}={row[key]:.6g} where the check asked for {requested:.6g}")
    for edge in EDGES:
        measured = row[f"input_{edge['name']}"]
        error = abs(measured - row["slew"]) / row["slew"]
        if not error <= SLEW_TOLERANCE:
            raise DisableError(
                f"the {edge['name']} edge's input slew is {measured:.6g} s against {row['slew']:.6g} s "
                f"({100 * error:.3f} %, allowed {100 * SLEW_TOLERANCE:g} %)"
            )

    # Check the held level, the sense of the current before the edge and its fall by the end
    found = {}
    for edge in EDGES:
        name = edge["name"]
        held = held_share * vdd if edge["driven"] == "low" else (1.0 - held_share) * vdd
        if not math.isclose(row[f"held_{name}"], held, abs_tol=1e-6):
            raise DisableError(f"the {name} edge ({edge['table']}) holds the output at {row[f'held_{name}']:.6g} V, not {held:.6g} V")
        if not edge["sign"] * row[f"before_{name}"] > 0.0:
            raise DisableError(
                f"the {name} edge ({edge['table']}) draws {row[f'before_{name}']:.3g} A out of the cell before the edge, "
                f"against the sense of its driven level"
            )
        if not abs(row[f"after_{name}"]) < current_share:
            raise DisableError(
                f"the {name} edge ({edge['table']}) still carries {row[f'after_{name}']:.3g} of its current at the end of its window"
            )
        found[edge["table"]] = row[f"delay_{name}"] * 1e12
    return found


def plan(
    kit: Kit, corner: str, flavour: str, cell: Cell, related_pin: str, output: str, point: Point,
    sides: list[dict[str, int]], stored_ps: dict[str, float], medians: dict[str, float],
    held_share: float = decks.DISABLE_HELD_SHARE, current_share: float = decks.DISABLE_CURRENT_SHARE,
) -> Plan:
    """Plan one disable arc's second simulation."""
    key = f"arc:{cell.name}/{related_pin}-{output}-disable"
    text = render_deck(kit, corner, flavour, cell, related_pin, output, point, sides, held_share, current_share)
    label = f"{cell.base} {related_pin}-{output}-disable check"
    return Plan(key, f"{related_pin}-{output}-disable", point, sides, stored_ps, medians, Job(label, text, 1))


def run(plans: list[Plan], runner: Runner, vdd: float, held_share: float = decks.DISABLE_HELD_SHARE,
        current_share: float = decks.DISABLE_CURRENT_SHARE) -> list[Verdict]:
    """Simulate every plan and give its verdict, stopping on any deck that did not run cleanly."""
    results = runner.run([found.job for found in plans])
    verdicts = []
    for found, result in zip(plans, results):
        if isinstance(result, SimulationError):
            raise result
        second = second_delays(result, found.point, vdd, held_share, current_share)
        edges = [judge(kind, found.stored_ps[kind], second[kind]) for kind in TABLES]
        verdicts.append(Verdict(found.key, found.medians, edges))
    return verdicts


def judge(table: str, stored_ps: float, second_ps: float) -> Edge:
    """Compare one edge, refusing a value that is not a finite number."""
    for name, value in (("stored delay", stored_ps), ("second simulation's delay", second_ps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DisableError(f"{table}: the {name} is {value!r}, not a finite number")
    return Edge(table, float(stored_ps), float(second_ps))


def three_state_arcs(record: dict) -> list[tuple[dict, dict, dict]]:
    """Give each three-state output with its cell and its one disable arc, refusing a record with none."""
    found = []
    for cell in record["cells"]:
        for output in cell["outputs"]:
            if not output.get("three_state"):
                continue
            arcs = [
                arc for arc in cell["arcs"]
                if arc["output"] == output["name"] and arc["timing_type"] == "three_state_disable"
            ]
            if len(arcs) != 1:
                raise DisableError(
                    f"{cell['name']} output {output['name']} is three-state but has {len(arcs)} disable arcs, not one"
                )
            found.append((cell, output, arcs[0]))
    if not found:
        raise DisableError("the tables hold no three-state cell")
    return found


def check_point(arc: dict, output: dict) -> Point:
    """Take the middle slew and the lightest load of the arc's grid."""
    slews, loads = arc["slews"], arc["loads"]
    if not slews or not loads:
        raise DisableError(f"{ageing.arc_label(arc)} has an empty axis")
    if "load_offset" not in output:
        raise DisableError(f"three-state output {output['name']} has no load_offset")
    point = Point(float(slews[len(slews) // 2]), float(loads[0]), float(output["load_offset"]))
    if not point.slew_ns > 0 or not point.load_offset_pf > 0 or not point.external_pf > 0:
        raise DisableError(
            f"{ageing.arc_label(arc)}: slew {point.slew_ns:g} ns, lightest index {point.load_pf:g} pF and "
            f"load_offset {point.load_offset_pf:g} pF leave no positive slew, offset and external load"
        )
    return point


def edge_sides(arc: dict, cell: dict) -> list[dict[str, int]]:
    """Read the side-pin levels of both edges, each pin other than the related one at 0 or 1."""
    sides = arc.get("edge_sides")
    side_pins = sorted(pin for pin in cell["inputs"] if pin != arc["related_pin"])
    if not isinstance(sides, list) or len(sides) != 2:
        raise DisableError(f"{cell['name']} {ageing.arc_label(arc)} has no edge_sides of two edges")
    for levels in sides:
        garbled = not isinstance(levels, dict) or sorted(levels) != side_pins
        if garbled or any(isinstance(level, bool) or level not in (0, 1) for level in levels.values()):
            raise DisableError(
                f"{cell['name']} {ageing.arc_label(arc)} edge_sides {sides} does not set each of {side_pins} to 0 or 1"
            )
    return [{pin: int(levels[pin]) for pin in side_pins} for levels in sides]


def fresh_tables(arc: dict) -> dict[str, Table]:
    """Give the fresh cell_rise and cell_fall of the arc's one state."""
    if len(arc["states"]) != 1:
        raise DisableError(f"{ageing.arc_label(arc)} has {len(arc['states'])} states, not one")
    state = arc["states"][0]
    found = {}
    for kind in TABLES:
        if kind not in state["tables"][ageing.FRESH]:
            raise DisableError(f"{ageing.arc_label(arc)} has no fresh {kind}")
        found[kind] = ageing.table(arc, state, ageing.FRESH, kind)
    return found


def stored_delays(tables: dict[str, Table], point: Point) -> dict[str, float]:
    """Take each table's stored value at the check point, which is a grid point, in ps."""
    found = {}
    for kind, table in tables.items():
        rows = [k for k, slew in enumerate(table.slews) if math.isclose(slew, point.slew_ns, rel_tol=1e-9)]
        columns = [k for k, load in enumerate(table.loads) if math.isclose(load, point.load_pf, rel_tol=1e-9)]
        if len(rows) != 1 or len(columns) != 1:
            raise DisableError(f"{kind} has no grid point at {point.slew_ns:g} ns, {point.load_pf:g} pF")
        found[kind] = float(table.values[rows[0], columns[0]]) * 1000.0
    return found


def plan_from_record(kit: Kit, corner: str, flavour: str, cell: dict, output: dict, arc: dict) -> Plan:
    """Read what the record stores for one disable arc, judge it against the kit's tables and plan its second simulation."""
    point = check_point(arc, output)
    sides = edge_sides(arc, cell)
    tables = fresh_tables(arc)
    kit_cell = kit.cell(cell["cell"], corner)
    reference = kit.reference_tables(cell["cell"], corner, arc["related_pin"], arc["output"], "three_state_disable")
    medians = kit_medians(tables, reference)
    return plan(kit, corner, flavour, kit_cell, arc["related_pin"], arc["output"], point, sides, stored_delays(tables, point), medians)


def verdict_line(verdict: Verdict, written: bool, rows: list[tuple[str, str]] | None) -> tuple[bool, str]:
    """Judge one arc against what the tables hold and the pending list, giving whether it stands and the line to print."""
    if verdict.passed and written:
        return True, f"{verdict.key} meets both gates and stands in the library"
    if verdict.passed:
        return False, f"FAIL {verdict.key} meets both gates but the tables leave it out"
    if written:
        return False, f"FAIL {verdict.key} is in the tables though it is {verdict.reason()[len('left out of every library, '):]}"
    if rows is None:
        return True, f"{verdict.key} {verdict.reason()}"
    listed = pending.covering_row(verdict.key, rows)
    if listed is None:
        return False, f"FAIL {verdict.key} {verdict.reason()}, and has no row in the pending list"
    return True, f"{verdict.key} {verdict.reason()} (stands under {listed})"


def result_record(tables_sha256: str, corner: str, flavour: str, plans: list[Plan], verdicts: list[Verdict], written: list[bool]) -> dict:
    """Give the result file's content."""
    arcs = {}
    for found, verdict, kept in zip(plans, verdicts, written):
        arcs[found.key] = {
            "slew_ns": found.point.slew_ns,
            "load_pf": found.point.load_pf,
            "load_offset_pf": found.point.load_offset_pf,
            "external_pf": found.point.external_pf,
            "kit_median_pct": verdict.medians,
            "edges": [
                {
                    "table": edge.table,
                    "sides": sides,
                    "stored_ps": edge.stored_ps,
                    "second_ps": edge.second_ps,
                    "disagreement_ps": edge.disagreement_ps,
                    "bound_ps": edge.bound_ps,
                    "ratio": edge.ratio,
                    "result": "pass" if edge.passed else "miss",
                }
                for edge, sides in zip(verdict.edges, found.sides)
            ],
            "written": kept,
            "result": "pass" if verdict.passed else "miss",
        }
    return {
        "tables_sha256": tables_sha256,
        "corner": corner,
        "flavour": flavour,
        "held_share": decks.DISABLE_HELD_SHARE,
        "current_share": decks.DISABLE_CURRENT_SHARE,
        "kit_median_percent": KIT_MEDIAN_PERCENT,
        "bound_percent": BOUND_PERCENT,
        "bound_floor_ps": BOUND_FLOOR_PS,
        "step_s": STEP_SECONDS,
        "arcs": arcs,
    }


@interrupts.command("disable", "cached none of them")
def main(argv: list[str] | None = None) -> int:
    """Judge every disable arc of the tables against the kit's tables and a second simulation, and return 0 when all stand."""
    parser = Parser(prog="wearpath.disable", description=__doc__, label="disable")
    parser.add_argument("--build", required=True, help="the build folder that holds tables/CORNER/FLAVOUR.json")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--flavour", required=True)
    parser.add_argument("--pending", help="the pending list, signoff/pending")
    parser.add_argument("--jobs", type=job_count, default=None, help="ngspice workers, at least 1")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)

    # Refuse an unknown kit, corner or flavour before the tables are read
    try:
        known_place(args.kit, args.corner, args.flavour)
    except InputError as problem:
        parser.error(str(problem))

    started = time.monotonic()
    build = Path(args.build)

    # Read the pending list, the tables and the kit before simulating
    try:
        rows = pending.read_rows(Path(args.pending)) if args.pending else None
        record, tables_sha256 = ageing.read_tables(build / "tables" / args.corner / f"{args.flavour}.json")
        if (record["corner"], record["flavour"]) != (args.corner, args.flavour):
            raise DisableError(f"the tables are of {record['flavour']} at {record['corner']}")
        kit = Kit(args.kit)
        vdd = kit.header(args.corner).voltage
        found = three_state_arcs(record)
        plans = [plan_from_record(kit, args.corner, args.flavour, *arc) for arc in found]
        written = [not arc.get("left_out") for _, _, arc in found]
    except (InputError, pending.PendingError, KeyError, TypeError, ValueError) as problem:
        print(f"disable: FAIL {problem}", flush=True)
        return 2
    print(
        f"disable: {args.flavour} at {args.corner}, tables {tables_sha256[:12]}, {len(plans)} disable arcs, "
        f"held {decks.DISABLE_HELD_SHARE:g} of the swing from the driven level, delay to {decks.DISABLE_CURRENT_SHARE:g} "
        f"of the current, second simulation at a step of {STEP_SECONDS * 1e12:g} ps",
        flush=True,
    )

    # Simulate both edges of every arc
    try:
        with Runner(build, args.jobs) as runner:
            verdicts = run(plans, runner, vdd)
    except (SimulationError, DisableError) as problem:
        print(f"disable: FAIL {problem}", flush=True)
        return 1

    # Print the medians and one line per edge
    for found, verdict in zip(plans, verdicts):
        print(
            f"disable: {found.key} median error against the kit {verdict.medians['cell_rise']:.1f} % on cell_rise, "
            f"{verdict.medians['cell_fall']:.1f} % on cell_fall, limit {KIT_MEDIAN_PERCENT:g} %, "
            f"{'pass' if verdict.kit_passed else 'miss'}",
            flush=True,
        )
        for edge in verdict.edges:
            print(
                f"disable: {found.key} {edge.table} at {found.point.slew_ns:g} ns, {found.point.load_pf:g} pF: "
                f"stored {edge.stored_ps:.3f} ps, second simulation {edge.second_ps:.3f} ps, off by "
                f"{edge.disagreement_ps:+.3f} ps against {edge.bound_ps:.3f} ps, {'pass' if edge.passed else 'miss'}",
                flush=True,
            )

    # Write the result
    path = build / "disable" / args.corner / args.flavour / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(result_record(tables_sha256, args.corner, args.flavour, plans, verdicts, written), indent=1) + "\n")
    partial.replace(path)
    print(f"disable: wrote {path}", flush=True)

    # Judge each arc against the tables and the pending list
    failures = 0
    for verdict, kept in zip(verdicts, written):
        stands, line = verdict_line(verdict, kept, rows)
        print(f"disable: {line}", flush=True)
        failures += not stands
    verdict_text = "every disable arc stands" if not failures else f"{failures} disable arcs fail"
    print(f"disable: {verdict_text}, {time.monotonic() - started:.0f} s", flush=True)
    return 0 if not failures else 1


if __name__ == "__main__":
    sys.exit(main())
