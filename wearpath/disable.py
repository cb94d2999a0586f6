"""Three-state disable check"""

from __future__ import annotations

import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from wearpath import ageing, interrupts, netlist, pending
from wearpath import decks
from wearpath.cli import Parser, job_count, known_place
from wearpath.decks import environment
from wearpath.kit import Cell, InputError, Kit
from wearpath.ngspice import SLEW_TOLERANCE, Job, Runner, SimulationError

# Pull Z through 100 kOhm to the rail opposite its driven level
RESISTANCE_OHM = 100e3

# Time Z leaving its start by a tenth of the swing
LEAVE_FRACTION = 0.1

# Bound the disagreement by 5 % of the stored delay or 2 ps, whichever is larger
BOUND_PERCENT = 5.0
BOUND_FLOOR_PS = 2.0

# Start the ramp once the operating point has settled in the source
START_SECONDS = 20e-12

# Step by 0.1 ps, fine against delays of tens of ps
STEP_SECONDS = 0.1e-12

# Run each edge for three pull time constants of the lightest index after the ramp. The 10 % point
# lies at 0.105 of the time constant of the charge that Z really carries, so this window holds it
# for up to about 28 times the index's capacitance.
WINDOW_TIME_CONSTANTS = 3.0

# Refuse a start level further than this share of the swing from the rail that Z is driven to
START_ALLOWANCE = 0.1

# Echo the request to this relative precision
ECHO_TOLERANCE = 1e-4

# Name each edge's table, driven level and pull, the first edge first
EDGES = (
    {"name": "first", "table": "cell_rise", "driven": "low", "pull_name": "VPWR", "direction": "rise", "sign": "+"},
    {"name": "second", "table": "cell_fall", "driven": "high", "pull_name": "ground", "direction": "fall", "sign": "-"},
)

# List the values that the deck's row must carry
ROW_KEYS = ("slew", "external") + tuple(
    f"{quantity}_{edge['name']}" for edge in EDGES for quantity in ("input", "start", "end", "delay")
)


class DisableError(InputError):
    """A disable check that cannot run or whose rows cannot be read."""


@dataclass(frozen=True)
class Point:
    """The grid point of the check, in ns and pF, with Z's own capacitance."""

    slew_ns: float
    load_pf: float
    load_offset_pf: float

    @property
    def external_pf(self) -> float:
        return self.load_pf - self.load_offset_pf


@dataclass(frozen=True)
class Edge:
    """One edge's stored stack-current delay against the pull's 10 % point, in ps."""

    table: str
    stored_ps: float
    voltage_ps: float
    correction_ps: float

    @property
    def remainder_ps(self) -> float:
        return self.voltage_ps - self.correction_ps

    @property
    def disagreement_ps(self) -> float:
        return self.remainder_ps - self.stored_ps

    @property
    def bound_ps(self) -> float:
        return bound(self.stored_ps)

    @property
    def ratio(self) -> float:
        return abs(self.disagreement_ps) / self.bound_ps

    @property
    def passed(self) -> bool:
        return abs(self.disagreement_ps) <= self.bound_ps


@dataclass
class Plan:
    """One three-state cell's check, its deck and what the record stores for it."""

    key: str
    cell_name: str
    arc_label: str
    point: Point
    sides: list[dict[str, int]]
    stored_ps: dict[str, float]
    job: Job


def correction_ps(resistance_ohm: float, capacitance_pf: float) -> float:
    """Give the pull's own delay to the 10 % point, R C ln(10/9), in ps."""
    return resistance_ohm * capacitance_pf * math.log(1.0 / (1.0 - LEAVE_FRACTION))


def bound(stored_ps: float) -> float:
    """Give the allowed disagreement for a stored delay."""
    return max(BOUND_PERCENT / 100.0 * abs(stored_ps), BOUND_FLOOR_PS)


def judge(table: str, stored_ps: float, voltage_ps: float, correction: float) -> Edge:
    """Compare one edge, refusing a value that is not a finite number."""
    for name, value in (("stored delay", stored_ps), ("voltage delay", voltage_ps), ("correction", correction)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DisableError(f"{table}: the {name} is {value!r}, not a finite number")
    return Edge(table, float(stored_ps), float(voltage_ps), float(correction))


def worst(edges: list[Edge]) -> Edge:
    """Give the edge that lies furthest out as a share of its bound, the first of equals."""
    if not edges:
        raise DisableError("no edge to judge")
    found = edges[0]
    for edge in edges[1:]:
        if edge.ratio > found.ratio:
            found = edge
    return found


def reason(edge: Edge, point: Point) -> str:
    """Say how the two criteria disagree on one edge, as a pending row's reason."""
    return (
        f"{pending.DISABLE_DISAGREEMENT} less R C ln(10/9) disagree by "
        f"{edge.disagreement_ps:+.3f} ps on {edge.stored_ps:.3f} ps ({edge.ratio:.2f} times the bound), "
        f"{edge.table} at {point.slew_ns:g} ns, {point.load_pf:g} pF"
    )


def pending_verdict(key: str, edges: list[Edge], point: Point, rows: list[tuple[str, str]] | None) -> tuple[bool, str]:
    """Judge one cell against the pending list, giving whether it stands and the line to print."""
    missed = not all(edge.passed for edge in edges)
    text = reason(worst(edges), point)
    if rows is None:
        return (False, f"FAIL {key}  {text}") if missed else (True, f"{key} agrees on both edges")
    listed = pending.covering_row(key, rows)
    if missed and listed is None:
        return False, f"FAIL {key}  {text} (no row in the pending list)"
    if missed:
        return True, f"{key}  {text} (stands under {listed})"
    if listed is not None:
        return False, f"FAIL {key} agrees on both edges, so its row {listed} must go"
    return True, f"{key} agrees on both edges"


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


def stored_delays(arc: dict) -> dict[str, float]:
    """Take the fresh cell_rise and cell_fall of the one state at the check point, in ps."""
    if len(arc["states"]) != 1:
        raise DisableError(f"{ageing.arc_label(arc)} has {len(arc['states'])} states, not one")
    state = arc["states"][0]
    row, column = len(arc["slews"]) // 2, 0
    found = {}
    for edge in EDGES:
        kind = edge["table"]
        if kind not in state["tables"][ageing.FRESH]:
            raise DisableError(f"{ageing.arc_label(arc)} has no fresh {kind}")
        value = ageing.table(arc, state, ageing.FRESH, kind).values[row, column] * 1000.0
        if not math.isfinite(value):
            raise DisableError(f"{ageing.arc_label(arc)} stores {value} as its fresh {kind}")
        found[kind] = float(value)
    return found


def render_deck(kit: Kit, corner: str, flavour: str, cell: Cell, arc: dict, point: Point, sides: list[dict[str, int]]) -> str:
    """Render the deck of both edges of one disable arc at its check point."""
    header = kit.header(corner)
    vdd = header.voltage
    slew_low = header.fraction("slew_lower_threshold_pct_rise")
    slew_high = header.fraction("slew_upper_threshold_pct_rise")
    if not 0.0 <= slew_low < slew_high <= 1.0:
        raise DisableError(f"the slew thresholds {slew_low:g} and {slew_high:g} of {corner} are not a rising pair")

    # Time the ramp and the window
    slew = point.slew_ns * 1e-9
    ramp = slew / (slew_high - slew_low)
    stop = START_SECONDS + ramp + WINDOW_TIME_CONSTANTS * RESISTANCE_OHM * point.load_pf * 1e-12

    # Set the side pins and the pull of each edge
    side_pins = list(sides[0])
    edges = []
    for edge, levels in zip(EDGES, sides):
        pull = vdd if edge["driven"] == "low" else 0.0
        edges.append({**edge, "sides": [(pin.lower(), f"{levels[pin] * vdd:.6g}") for pin in side_pins], "pull": f"{pull:.6g}"})

    template = environment().get_template("disable_check.sp.j2")
    return template.render(
        cell_name=netlist.cell_name(cell, flavour),
        flavour=flavour,
        corner=corner,
        related_pin=arc["related_pin"],
        output=arc["output"],
        model_library=kit.model_library,
        process=corner.split("_")[0],
        temperature=f"{header.temperature:g}",
        subcircuit=netlist.subcircuit(cell, flavour).strip(),
        vdd=f"{vdd:.6g}",
        start=f"{START_SECONDS:.6g}",
        ramp_end=f"{START_SECONDS + ramp:.6g}",
        side_pins=side_pins,
        connections=decks.connections(cell.ports, arc["related_pin"], arc["output"], side_pins),
        external=f"{point.external_pf * 1e-12:.6g}",
        resistance=f"{RESISTANCE_OHM:.6g}",
        step=f"{STEP_SECONDS:.6g}",
        stop=f"{stop:.6g}",
        finish=f"{stop + 2 * STEP_SECONDS:.6g}",
        slew=f"{slew:.6g}",
        slew_low=f"{slew_low * vdd:.6g}",
        slew_high=f"{slew_high * vdd:.6g}",
        input_mid=f"{header.fraction('input_threshold_pct_rise') * vdd:.6g}",
        leave=f"{LEAVE_FRACTION * vdd:.6g}",
        edges=edges,
    )


def voltage_delays(rows: list[dict], point: Point, vdd: float) -> dict[str, float]:
    """Read each edge's voltage delay in ps from the deck's one row, refusing a missing or garbled value."""
    if len(rows) != 1:
        raise DisableError(f"the deck gave {len(rows)} rows, not one")
    row = rows[0]

    # Check every value is one finite number
    for key in ROW_KEYS:
        if key not in row:
            raise DisableError(f"the row has no {key}")
        value = row[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DisableError(f"the row gives {key} as {value!r}, not one finite number")

    # Check the echoed request and the measured ramps
    for key, requested in (("slew", point.slew_ns * 1e-9), ("external", point.external_pf * 1e-12)):
        if not math.isclose(row[key], requested, rel_tol=ECHO_TOLERANCE):
            raise DisableError(f"the row echoes {key}={row[key]:.6g} where the check asked for {requested:.6g}")
    for edge in EDGES:
        measured = row[f"input_{edge['name']}"]
        error = abs(measured - row["slew"]) / row["slew"]
        if not error <= SLEW_TOLERANCE:
            raise DisableError(
                f"the {edge['name']} edge's input slew is {measured:.6g} s against {row['slew']:.6g} s "
                f"({100 * error:.3f} %, allowed {100 * SLEW_TOLERANCE:g} %)"
            )

    # Check that Z starts at its driven rail and leaves it towards the pull
    found = {}
    for edge in EDGES:
        name = edge["name"]
        rail = 0.0 if edge["driven"] == "low" else vdd
        start, end = row[f"start_{name}"], row[f"end_{name}"]
        if not abs(start - rail) <= START_ALLOWANCE * vdd:
            raise DisableError(f"the {name} edge ({edge['table']}) starts Z at {start:.4g} V, not driven {edge['driven']}")
        if not abs(end - start) >= LEAVE_FRACTION * vdd or (end > start) != (edge["driven"] == "low"):
            raise DisableError(f"the {name} edge ({edge['table']}) takes Z from {start:.4g} V to {end:.4g} V only")
        found[edge["table"]] = row[f"delay_{name}"] * 1e12
    return found


def plan_check(kit: Kit, corner: str, flavour: str, cell: dict, output: dict, arc: dict) -> Plan:
    """Read what the record stores for one disable arc and render its deck."""
    point = check_point(arc, output)
    sides = edge_sides(arc, cell)
    stored = stored_delays(arc)
    kit_cell = kit.cell(cell["cell"], corner)
    text = render_deck(kit, corner, flavour, kit_cell, arc, point, sides)
    label = f"{cell['cell']} {ageing.arc_label(arc)} check"
    return Plan(f"disable:{cell['cell']}", cell["name"], ageing.arc_label(arc), point, sides, stored, Job(label, text, 1))


def judge_rows(plan: Plan, rows: list[dict], vdd: float) -> list[Edge]:
    """Judge both edges of one planned check from its rows."""
    voltages = voltage_delays(rows, plan.point, vdd)
    correction = correction_ps(RESISTANCE_OHM, plan.point.load_pf)
    return [judge(edge["table"], plan.stored_ps[edge["table"]], voltages[edge["table"]], correction) for edge in EDGES]


def run(plans: list[Plan], runner: Runner, vdd: float) -> list[list[Edge]]:
    """Simulate every plan and judge its edges, stopping on any deck that did not run cleanly."""
    results = runner.run([plan.job for plan in plans])
    found = []
    for plan, result in zip(plans, results):
        if isinstance(result, SimulationError):
            raise result
        found.append(judge_rows(plan, result, vdd))
    return found


def edge_figure(edge: Edge, sides: dict[str, int]) -> dict:
    """Give one edge as the result file keeps it."""
    return {
        "table": edge.table,
        "sides": sides,
        "stored_ps": edge.stored_ps,
        "voltage_ps": edge.voltage_ps,
        "correction_ps": edge.correction_ps,
        "remainder_ps": edge.remainder_ps,
        "disagreement_ps": edge.disagreement_ps,
        "bound_ps": edge.bound_ps,
        "ratio": edge.ratio,
        "result": "pass" if edge.passed else "miss",
    }


def result_record(tables_sha256: str, corner: str, flavour: str, plans: list[Plan], judged: list[list[Edge]]) -> dict:
    """Give the result file's content."""
    cells = {}
    for plan, found in zip(plans, judged):
        cells[plan.key] = {
            "cell": plan.cell_name,
            "arc": plan.arc_label,
            "slew_ns": plan.point.slew_ns,
            "load_pf": plan.point.load_pf,
            "load_offset_pf": plan.point.load_offset_pf,
            "external_pf": plan.point.external_pf,
            "edges": [edge_figure(edge, sides) for edge, sides in zip(found, plan.sides)],
            "result": "pass" if all(edge.passed for edge in found) else "miss",
        }
    return {
        "tables_sha256": tables_sha256,
        "corner": corner,
        "flavour": flavour,
        "resistance_ohm": RESISTANCE_OHM,
        "leave_fraction": LEAVE_FRACTION,
        "bound_percent": BOUND_PERCENT,
        "bound_floor_ps": BOUND_FLOOR_PS,
        "step_s": STEP_SECONDS,
        "cells": cells,
    }


@interrupts.command("disable", "cached none of them")
def main(argv: list[str] | None = None) -> int:
    """Check every disable arc of the tables against a second simulation, and return 0 when all stand."""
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
        plans = [plan_check(kit, args.corner, args.flavour, *found) for found in three_state_arcs(record)]
    except (InputError, pending.PendingError, KeyError, TypeError, ValueError) as problem:
        print(f"disable: FAIL {problem}", flush=True)
        return 2
    print(
        f"disable: {args.flavour} at {args.corner}, tables {tables_sha256[:12]}, {len(plans)} three-state cells, "
        f"pull {RESISTANCE_OHM / 1e3:g} kOhm, step {STEP_SECONDS * 1e12:g} ps",
        flush=True,
    )

    # Simulate both edges of every cell
    try:
        with Runner(build, args.jobs) as runner:
            judged = run(plans, runner, vdd)
    except (SimulationError, DisableError) as problem:
        print(f"disable: FAIL {problem}", flush=True)
        return 1

    # Print one line per edge
    for plan, found in zip(plans, judged):
        for edge in found:
            print(
                f"disable: {plan.cell_name} {edge.table} at {plan.point.slew_ns:g} ns, {plan.point.load_pf:g} pF: "
                f"stored {edge.stored_ps:.3f} ps, 10 % point {edge.voltage_ps:.3f} ps less {edge.correction_ps:.3f} ps "
                f"is {edge.remainder_ps:.3f} ps, off by {edge.disagreement_ps:+.3f} ps against {edge.bound_ps:.3f} ps, "
                f"{'pass' if edge.passed else 'miss'}",
                flush=True,
            )

    # Write the result
    path = build / "disable" / args.corner / args.flavour / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(result_record(tables_sha256, args.corner, args.flavour, plans, judged), indent=1) + "\n")
    partial.replace(path)
    print(f"disable: wrote {path}", flush=True)

    # Judge each cell against the pending list
    failures = 0
    for plan, found in zip(plans, judged):
        stands, line = pending_verdict(plan.key, found, plan.point, rows)
        print(f"disable: {line}", flush=True)
        failures += not stands
    verdict = "every disable arc stands" if not failures else f"{failures} cells fail"
    print(f"disable: {verdict}, {time.monotonic() - started:.0f} s", flush=True)
    return 0 if not failures else 1


if __name__ == "__main__":
    sys.exit(main())
