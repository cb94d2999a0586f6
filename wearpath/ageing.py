"""Aged tables"""

from __future__ import annotations

import csv
import hashlib
import json
import math
from collections.abc import Iterable
from dataclasses import dataclass
from pathlib import Path

from wearpath import netlist
from wearpath.kit import Cell, InputError
from wearpath.liberty import (
    DISABLE_TYPES,
    TABLE_KINDS,
    TIMING_TYPES,
    CellModel,
    InputPin,
    OutputPin,
    ScalarTable,
    TimingGroup,
)
from wearpath.table import Table, slowest

# Name the polarities that each uniform age shifts
AGES = {
    "nbti": ("p",),
    "pbti": ("n",),
    "bti": ("n", "p"),
}

# Name the conditions of the stored tables
FRESH = "fresh"
NMOS = "nmos50"
PMOS = "pmos50"
CONDITIONS = (FRESH, NMOS, PMOS)

# Name the tables of a disable state and the keys of a three-state output
DISABLE_KINDS = {"cell_rise", "cell_fall"}
THREE_STATE_KEYS = ("three_state", "capacitance", "load_offset")

DERATE_COLUMNS = (
    "cell", "arc", "when", "table", "slew_ns", "load_pf", "fresh_ns", "aged_ns", "change_ps", "change_pct",
)


class TablesError(InputError):
    """A tables file that cannot be read."""


@dataclass(frozen=True)
class Shifts:
    """The mean shifts of one age, in mV."""

    nmos_mv: float
    pmos_mv: float


def read_tables(path) -> tuple[dict, str]:
    """Read the tables that characterize wrote, with the SHA-256 of the very bytes read, refusing a missing or garbled file."""
    path = Path(path)
    try:
        data = path.read_bytes()
        record = json.loads(data.decode("utf-8"))
    except OSError as problem:
        raise TablesError(f"{path}: cannot read the tables ({problem.strerror or problem}); run characterize first") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise TablesError(f"{path}: the tables are garbled ({problem})") from None
    check_record(record, str(path))
    return record, hashlib.sha256(data).hexdigest()


def check_record(record: dict, where: str) -> None:
    """Check the keys and shapes that every later step reads, naming the file, cell and arc of a garbled one."""
    try:
        record["flavour"], record["corner"]
        for name in CONDITIONS:
            record["conditions"][name]
        for cell in record["cells"]:
            for key in ("cell", "name", "area", "inputs", "outputs", "models", "arcs"):
                cell[key]
            outputs = {}
            for output in cell["outputs"]:
                output["name"], output["function"], output["max_capacitance"]
                check_output(cell, output, where)
                outputs[output["name"]] = output
            for arc in cell["arcs"]:
                for key in ("related_pin", "output", "timing_type", "timing_sense", "slews", "loads", "centre", "simulated"):
                    arc[key]
                check_arc(cell, arc, outputs, where)
            check_pin_capacitance(cell, where)
    except (KeyError, TypeError) as problem:
        raise TablesError(f"{where}: the tables lack {problem}") from None
    except ValueError as problem:
        raise TablesError(f"{where}: a table does not fit its axes ({problem})") from None
    if not record["cells"]:
        raise TablesError(f"{where}: the tables hold no cell")
    condition_shifts(record)


def is_number(value) -> bool:
    """Tell a finite JSON number from anything else, a boolean included."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_output(cell: dict, output: dict, where: str) -> None:
    """Check that an output carries all three keys of a three-state output or none of them."""
    place = f"{where}: {cell['name']} output {output['name']}"
    carried = [key for key in THREE_STATE_KEYS if key in output]
    if not carried:
        return
    if len(carried) < len(THREE_STATE_KEYS):
        lacking = ", ".join(key for key in THREE_STATE_KEYS if key not in output)
        raise TablesError(f"{place} carries {', '.join(carried)} but lacks {lacking}")
    if not isinstance(output["three_state"], str) or not output["three_state"]:
        raise TablesError(f"{place} has the three_state {output['three_state']!r}, not a function")
    capacitance = output["capacitance"]
    if not isinstance(capacitance, dict) or sorted(capacitance) != sorted(CONDITIONS):
        raise TablesError(f"{place} capacitance does not give one figure in each of {', '.join(CONDITIONS)}")
    for name in CONDITIONS:
        if not is_number(capacitance[name]) or capacitance[name] <= 0.0:
            raise TablesError(f"{place} {name} capacitance is {capacitance[name]!r}, not a positive number")
    if not is_number(output["load_offset"]) or output["load_offset"] <= 0.0:
        raise TablesError(f"{place} load_offset is {output['load_offset']!r}, not a positive number")


def check_arc(cell: dict, arc: dict, outputs: dict[str, dict], where: str) -> None:
    """Check one arc's kind, its side levels, its states' tables and its capacitance entries."""
    place = f"{where}: {cell['name']} {arc['related_pin']}-{arc['output']}"
    kind = arc["timing_type"]
    if kind not in TIMING_TYPES:
        raise TablesError(f"{place} has the unknown timing_type {kind!r}")
    place = f"{where}: {cell['name']} {arc_label(arc)}"
    if arc["related_pin"] not in cell["inputs"]:
        raise TablesError(f"{place} starts at {arc['related_pin']}, which is not an input of the cell")
    output = outputs.get(arc["output"])
    if output is None:
        raise TablesError(f"{place} drives {arc['output']}, which is not an output of the cell")
    three_state = "three_state" in output

    # Check the three-state kinds and their side levels
    if kind.startswith("three_state"):
        if not three_state:
            raise TablesError(f"{place} is a {kind} arc on an output that is not three-state")
        check_edge_sides(cell, arc, place)
    if three_state:
        loads = arc["loads"]
        if not all(is_number(load) and load > output["load_offset"] for load in loads):
            raise TablesError(f"{place} has a load index at or below the output's load_offset {output['load_offset']:g} pF")

    # Check that an arc left out of the library says why
    if "left_out" in arc and (not isinstance(arc["left_out"], str) or not arc["left_out"]):
        raise TablesError(f"{place} left_out is {arc['left_out']!r}, not a reason")

    # Check each state's tables and capacitance
    if not arc["states"]:
        raise TablesError(f"{place} has no state")
    for state in arc["states"]:
        state["when"], state["sdf_cond"], state["sense"]
        kinds = set(state["tables"][FRESH])
        if kind in DISABLE_TYPES and kinds != DISABLE_KINDS:
            raise TablesError(f"{place} has the tables {sorted(kinds)}, not exactly cell_rise and cell_fall")
        if not kinds or not kinds <= set(TABLE_KINDS):
            raise TablesError(f"{place} has the tables {sorted(kinds)}")
        for name in CONDITIONS:
            if set(state["tables"][name]) != kinds:
                raise TablesError(f"{place} {name} holds other tables than fresh")
            for table_kind in kinds:
                try:
                    table(arc, state, name, table_kind)
                except ValueError as problem:
                    raise TablesError(f"{place} {name} {table_kind} does not fit its axes ({problem})") from None
        check_state_capacitance(state, place)


def check_edge_sides(cell: dict, arc: dict, place: str) -> None:
    """Check that an enable or disable arc gives the side levels of its two edges."""
    sides = arc.get("edge_sides")
    if not isinstance(sides, list) or len(sides) != 2 or not all(isinstance(side, dict) for side in sides):
        raise TablesError(f"{place} edge_sides is {sides!r}, not a list of two dicts")
    others = set(cell["inputs"]) - {arc["related_pin"]}
    for side in sides:
        for pin, level in side.items():
            if pin not in others or level not in (0, 1) or isinstance(level, bool):
                raise TablesError(f"{place} edge_sides holds {pin}: {level!r}, not a side input at 0 or 1")


def check_state_capacitance(state: dict, place: str) -> None:
    """Check that each edge's capacitance is a number in every condition, or null in every condition."""
    entries = state["capacitance"]
    for name in CONDITIONS:
        if not isinstance(entries[name], list) or len(entries[name]) != 2:
            raise TablesError(f"{place} {name} capacitance is not rise and fall")
    for edge, direction in enumerate(("rise", "fall")):
        values = [entries[name][edge] for name in CONDITIONS]
        if all(value is None for value in values):
            continue
        if not all(is_number(value) for value in values):
            shown = ", ".join(f"{name} {value!r}" for name, value in zip(CONDITIONS, values))
            raise TablesError(f"{place} {direction} capacitance is {shown}, not a number in every condition or null in all")


def check_pin_capacitance(cell: dict, where: str) -> None:
    """Refuse an input that has no rise or no fall capacitance over all its arcs."""
    for pin in cell["inputs"]:
        found = {"rise": False, "fall": False}
        for arc in cell["arcs"]:
            if arc["related_pin"] != pin:
                continue
            for state in arc["states"]:
                for edge, direction in enumerate(found):
                    found[direction] |= state["capacitance"][FRESH][edge] is not None
        lacking = [direction for direction, present in found.items() if not present]
        if lacking:
            raise TablesError(f"{where}: {cell['name']} pin {pin} has no {' or '.join(lacking)} capacitance over its arcs")


def polarity_models(record: dict) -> dict[str, str]:
    """Give the one device model of each polarity that the tables' cells use."""
    found: dict[str, set[str]] = {"n": set(), "p": set()}
    for cell in record["cells"]:
        for polarity in found:
            found[polarity].update(cell["models"][polarity])

    # Refuse two models of one polarity, which one alpha or beta cannot tell apart
    for polarity, models in found.items():
        if len(models) != 1:
            raise TablesError(f"the tables use {len(models)} {polarity.upper()}MOS models ({', '.join(sorted(models))}), not one")
    return {polarity: models.pop() for polarity, models in found.items()}


def age_shifts(age: str, models: dict[str, str], stress, seconds: float, supply_mv: float) -> Shifts:
    """Give the mean shifts of one age at a lifetime, from each polarity's model.

    A mean shift at or above the supply is refused, since no device can carry it.
    """
    if age not in AGES:
        raise InputError(f"unknown age '{age}' (known: {', '.join(AGES)})")
    shifted = AGES[age]
    stress.require(models.values())
    found = {}
    for polarity in ("n", "p"):
        found[polarity] = stress.mean_shift_mv(models[polarity], seconds, supply_mv) if polarity in shifted else 0.0
    return Shifts(found["n"], found["p"])


def table(arc: dict, state: dict, condition: str, kind: str) -> Table:
    """Form one stored table."""
    return Table(arc["slews"], arc["loads"], state["tables"][condition][kind])


def condition_shifts(record: dict) -> tuple[float, float]:
    """Give the NMOS shift of the NMOS condition and the PMOS shift of the PMOS condition, in mV."""
    conditions = record["conditions"]
    nmos = conditions[NMOS][0] * 1000.0
    pmos = conditions[PMOS][1] * 1000.0
    if nmos <= 0.0 or pmos <= 0.0:
        raise TablesError(f"the shifted conditions shift by {nmos:g} and {pmos:g} mV, not a positive step")
    if list(conditions[FRESH]) != [0.0, 0.0] or conditions[NMOS][1] != 0.0 or conditions[PMOS][0] != 0.0:
        raise TablesError(f"the conditions {conditions} do not shift one polarity each from a fresh start")
    return nmos, pmos


def sensitivities(record: dict, cell: dict, arc: dict, state_index: int, kind: str) -> tuple[Table, Table]:
    """Give alpha and beta of one table in ns per mV."""
    state = arc["states"][state_index]
    nmos_step, pmos_step = condition_shifts(record)
    fresh = table(arc, state, FRESH, kind)
    alpha = (table(arc, state, NMOS, kind).values - fresh.values) / nmos_step
    beta = (table(arc, state, PMOS, kind).values - fresh.values) / pmos_step
    return Table(fresh.slews, fresh.loads, alpha), Table(fresh.slews, fresh.loads, beta)


def aged_table(fresh: Table, alpha: Table, beta: Table, shifts: Shifts) -> Table:
    """Add alpha mu_n and beta mu_p to the fresh table, keeping every negative change."""
    values = fresh.values + alpha.values * shifts.nmos_mv + beta.values * shifts.pmos_mv
    return Table(fresh.slews, fresh.loads, values)


def aged_tables(record: dict, cell: dict, arc: dict, state_index: int, shifts: Shifts) -> dict[str, Table]:
    """Age the four tables of one state, each on its age's own load index."""
    state = arc["states"][state_index]
    move = index_move(record, cell, arc, shifts)
    found = {}
    for kind in state["tables"][FRESH]:
        alpha, beta = sensitivities(record, cell, arc, state_index, kind)
        aged = aged_table(table(arc, state, FRESH, kind), alpha, beta, shifts)
        found[kind] = Table(aged.slews, aged.loads + move, aged.values)
    return found


def aged_figure(record: dict, figures: dict, shifts: Shifts) -> float:
    """Age one figure given in the three conditions, as fresh plus alpha mu_n plus beta mu_p."""
    nmos_step, pmos_step = condition_shifts(record)
    fresh = figures[FRESH]
    alpha = (figures[NMOS] - fresh) / nmos_step
    beta = (figures[PMOS] - fresh) / pmos_step
    return fresh + alpha * shifts.nmos_mv + beta * shifts.pmos_mv


def aged_capacitance(record: dict, state: dict, shifts: Shifts) -> tuple[float | None, float | None]:
    """Age one state's rise and fall capacitance as its delays are aged, keeping None where the deck had no such edge."""
    found = []
    for edge in (0, 1):
        figures = {name: state["capacitance"][name][edge] for name in CONDITIONS}
        found.append(None if figures[FRESH] is None else aged_figure(record, figures, shifts))
    return found[0], found[1]


def own_capacitance(record: dict, output: dict, shifts: Shifts) -> float:
    """Give a three-state output's own capacitance at one age, aged as an input pin is."""
    return aged_figure(record, output["capacitance"], shifts)


def index_move(record: dict, cell: dict, arc: dict, shifts: Shifts) -> float:
    """Give how far an age's load index of an arc lies from the stored index, in pF.

    A three-state output's tables index the whole net. Each stored point
    simulated an external load of its index less load_offset, and OpenSTA
    adds the written capacitance of the output to that load, so each age's
    index is the stored one less load_offset plus that age's own capacitance.
    A plain output's index is the external load alone and does not move.
    """
    output = output_record(cell, arc)
    if "three_state" not in output:
        return 0.0
    return own_capacitance(record, output, shifts) - output["load_offset"]


def arc_label(arc: dict) -> str:
    """Name an arc by its pins, with the kind of a three-state arc."""
    label = f"{arc['related_pin']}-{arc['output']}"
    if arc["timing_type"].startswith("three_state_enable"):
        return f"{label}-enable"
    if arc["timing_type"].startswith("three_state_disable"):
        return f"{label}-disable"
    return label


def output_record(cell: dict, arc: dict) -> dict:
    """Find the output that an arc drives."""
    for output in cell["outputs"]:
        if output["name"] == arc["output"]:
            return output
    raise TablesError(f"{cell['name']} {arc_label(arc)} drives {arc['output']}, which is not an output of the cell")


def groups(record: dict, cell: dict, arc: dict, shifts: Shifts) -> list[tuple[str, TimingGroup]]:
    """Write the aged groups of one arc, each with the when it is listed under.

    A plain output gets one group per side state and a group without when
    that takes the slowest state at each point, or the one group of a single
    state. A three-state output gets one group per state with that state's
    when, which may be empty.
    """
    per_state = [aged_tables(record, cell, arc, index, shifts) for index in range(len(arc["states"]))]
    three_state = "three_state" in output_record(cell, arc)
    if arc["timing_type"].startswith("three_state") and not three_state:
        raise TablesError(f"{cell['name']} {arc_label(arc)} is a three-state arc on an output that is not three-state")

    # Give a disable group both transitions
    if arc["timing_type"] in DISABLE_TYPES:
        for tables in per_state:
            # The zero is the kit's convention for an output that has no edge, not a figure.
            # OpenSTA warns on a disable group without transitions.
            tables.update(rise_transition=ScalarTable(0.0), fall_transition=ScalarTable(0.0))

    # Give each state its own group
    found = []
    for state, tables in zip(arc["states"], per_state):
        group = TimingGroup(arc["related_pin"], state["sense"], arc["timing_type"], state["when"], state["sdf_cond"], **tables)
        found.append((state["when"], group))
    if three_state:
        return found

    # Add the slowest state to the side states of a plain output
    if len(arc["states"]) == 1:
        found = []
    merged = {kind: slowest([tables[kind] for tables in per_state]) for kind in per_state[0]}
    found.append(("", TimingGroup(arc["related_pin"], arc["timing_sense"], arc["timing_type"], **merged)))
    return found


def input_pins(record: dict, cell: dict, shifts: Shifts) -> list[InputPin]:
    """Give each input the largest aged rise and fall capacitance over all its arcs and states."""
    pins = []
    for pin in cell["inputs"]:
        rises, falls = [], []
        for arc in cell["arcs"]:
            if arc["related_pin"] != pin:
                continue
            for state in arc["states"]:
                rise, fall = aged_capacitance(record, state, shifts)
                rises += [] if rise is None else [rise]
                falls += [] if fall is None else [fall]
        lacking = [direction for direction, found in (("rise", rises), ("fall", falls)) if not found or max(found) <= 0.0]
        if lacking:
            raise TablesError(f"{cell['name']} pin {pin} has no {' or '.join(lacking)} capacitance in the tables")
        rise, fall = max(rises), max(falls)
        pins.append(InputPin(pin, max(rise, fall), rise, fall))
    return pins


def output_pins(record: dict, cell: dict, shifts: Shifts) -> list[OutputPin]:
    """Give each output its aged groups, and a three-state output its aged capacitance.

    OpenSTA holds max_capacitance against the whole net, the external load
    plus the output's own capacitance, so a three-state output's limit moves
    with its index and stands for the same external load at every age.
    """
    pins = []
    for output in cell["outputs"]:
        timing = []
        for arc in cell["arcs"]:
            if arc["output"] == output["name"] and not arc.get("left_out"):
                timing += [group for _, group in groups(record, cell, arc, shifts)]
        if not timing:
            raise TablesError(f"{cell['name']} output {output['name']} has no arc in the tables")
        pin = OutputPin(output["name"], output["function"], max_capacitance=output["max_capacitance"], timing=timing)

        # Move a three-state output's limit with its index
        if "three_state" in output:
            pin.three_state = output["three_state"]
            pin.capacitance = own_capacitance(record, output, shifts)
            pin.max_capacitance = output["max_capacitance"] + pin.capacitance - output["load_offset"]
        pins.append(pin)
    return pins


def cell_models(record: dict, shifts: Shifts, names: Iterable[str] | None = None) -> list[CellModel]:
    """Build the Liberty models of the record's cells, or of the cells named, at one age's shifts.

    This is the one place that models are built, for the fresh library at
    Shifts(0.0, 0.0) as for every aged one. Cells keep the record's order.
    """
    known = [cell["name"] for cell in record["cells"]]
    if names is not None:
        names = set(names)
        unknown = sorted(names - set(known))
        if unknown:
            raise TablesError(f"the tables hold no cell {', '.join(unknown)}")
    chosen = [cell for cell in record["cells"] if names is None or cell["name"] in names]
    if not chosen:
        raise TablesError("no cell of the tables is named")

    # Model each cell with every arc that the tables hold
    models = []
    for cell in chosen:
        inputs = input_pins(record, cell, shifts)
        outputs = output_pins(record, cell, shifts)
        notes = [f"{cell['cell']} {arc_label(arc)}: {arc['note']}" for arc in cell["arcs"] if arc.get("note")]
        notes += [f"{cell['cell']} {arc_label(arc)} {arc['left_out']}" for arc in cell["arcs"] if arc.get("left_out")]
        models.append(CellModel(cell["name"], cell["area"], inputs, outputs, "; ".join(notes)))
    return models


def derate_rows(record: dict, shifts: Shifts, cells: set[str]) -> list[dict]:
    """List every table point of every group of the cells named, with its fresh and aged value.

    Each row pairs the fresh and aged values of one grid point, and gives the
    fresh library's index. A three-state output's aged index lies the change
    of the output's own capacitance away, so the row pairs the two values at
    the same external load.
    """
    fresh_shifts = Shifts(0.0, 0.0)
    rows = []
    for cell in record["cells"]:
        if cell["name"] not in cells:
            continue
        for arc in cell["arcs"]:
            if arc.get("left_out"):
                continue
            fresh_groups = groups(record, cell, arc, fresh_shifts)
            aged_groups = groups(record, cell, arc, shifts)
            for (when, fresh), (_, aged) in zip(fresh_groups, aged_groups):
                for kind in TABLE_KINDS:
                    before, after = getattr(fresh, kind), getattr(aged, kind)
                    if before is None or isinstance(before, ScalarTable):
                        continue
                    for i, slew in enumerate(before.slews):
                        for k, load in enumerate(before.loads):
                            value, aged_value = float(before.values[i, k]), float(after.values[i, k])
                            change = (aged_value - value) * 1000.0
                            if value == 0.0:
                                raise TablesError(f"{cell['name']} {arc_label(arc)} {kind} is 0 at {slew:g} ns, {load:g} pF")
                            rows.append(
                                {
                                    "cell": cell["name"],
                                    "arc": arc_label(arc),
                                    "when": when,
                                    "table": kind,
                                    "slew_ns": float(slew),
                                    "load_pf": float(load),
                                    "fresh_ns": value,
                                    "aged_ns": aged_value,
                                    "change_ps": change,
                                    "change_pct": change / 10.0 / abs(value),
                                }
                            )
    return rows


def write_derates(rows: list[dict], path: Path) -> None:
    """Write the derate rows as CSV."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(DERATE_COLUMNS)
        for row in rows:
            writer.writerow(
                [row["cell"], row["arc"], row["when"], row["table"], f"{row['slew_ns']:g}", f"{row['load_pf']:g}",
                 f"{row['fresh_ns']:.6g}", f"{row['aged_ns']:.6g}", f"{row['change_ps']:.6g}", f"{row['change_pct']:.6g}"]
            )



def aged_netlist(cell: Cell, flavour: str, shifts: Shifts, title: tuple[str, ...] = ()) -> str:
    """Write a cell's subcircuit in the kit's port order with every gate source at its age's shift."""
    volts = {"n": shifts.nmos_mv / 1000.0, "p": shifts.pmos_mv / 1000.0}
    shifted = {t.name: volts[t.polarity] for t in cell.transistors if volts[t.polarity] != 0.0}
    return "".join(f"* {line}\n" for line in title) + netlist.subcircuit(cell, flavour, shifted)
