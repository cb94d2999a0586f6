"""Aged tables"""

from __future__ import annotations

import csv
import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

from wearpath import netlist
from wearpath.kit import Cell, InputError
from wearpath.liberty import TABLE_KINDS, CellModel, InputPin, OutputPin, TimingGroup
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

    # Check the keys and shapes that every later step reads
    try:
        record["flavour"], record["corner"]
        for name in (FRESH, NMOS, PMOS):
            record["conditions"][name]
        for cell in record["cells"]:
            for key in ("cell", "name", "area", "inputs", "outputs", "models", "arcs"):
                cell[key]
            for output in cell["outputs"]:
                output["name"], output["function"], output["max_capacitance"]
            for arc in cell["arcs"]:
                for key in ("related_pin", "output", "timing_type", "timing_sense", "slews", "loads", "centre", "simulated"):
                    arc[key]
                if not arc["states"]:
                    raise TablesError(f"{path}: {cell['name']} {arc_label(arc)} has no state")
                for state in arc["states"]:
                    state["when"], state["sdf_cond"], state["sense"]
                    kinds = set(state["tables"][FRESH])
                    if not kinds or not kinds <= set(TABLE_KINDS):
                        raise TablesError(f"{path}: {cell['name']} {arc_label(arc)} has the tables {sorted(kinds)}")
                    for name in (FRESH, NMOS, PMOS):
                        if set(state["tables"][name]) != kinds:
                            raise TablesError(f"{path}: {cell['name']} {arc_label(arc)} {name} holds other tables than fresh")
                        for kind in kinds:
                            table(arc, state, name, kind)
                        if len(state["capacitance"][name]) != 2:
                            raise TablesError(f"{path}: {cell['name']} {arc_label(arc)} {name} capacitance is not rise and fall")
    except (KeyError, TypeError) as problem:
        raise TablesError(f"{path}: the tables lack {problem}") from None
    except ValueError as problem:
        raise TablesError(f"{path}: a table does not fit its axes ({problem})") from None
    if not record["cells"]:
        raise TablesError(f"{path}: the tables hold no cell")
    condition_shifts(record)
    return record, hashlib.sha256(data).hexdigest()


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
    """Age the four tables of one state."""
    state = arc["states"][state_index]
    found = {}
    for kind in state["tables"][FRESH]:
        alpha, beta = sensitivities(record, cell, arc, state_index, kind)
        found[kind] = aged_table(table(arc, state, FRESH, kind), alpha, beta, shifts)
    return found


def aged_capacitance(record: dict, state: dict, shifts: Shifts) -> tuple[float, float]:
    """Age one state's rise and fall capacitance as its delays are aged."""
    nmos_step, pmos_step = condition_shifts(record)
    found = []
    for edge in (0, 1):
        fresh = state["capacitance"][FRESH][edge]
        alpha = (state["capacitance"][NMOS][edge] - fresh) / nmos_step
        beta = (state["capacitance"][PMOS][edge] - fresh) / pmos_step
        found.append(fresh + alpha * shifts.nmos_mv + beta * shifts.pmos_mv)
    return found[0], found[1]


def arc_label(arc: dict) -> str:
    return f"{arc['related_pin']}-{arc['output']}"


def groups(record: dict, cell: dict, arc: dict, shifts: Shifts) -> list[tuple[str, TimingGroup]]:
    """Write one group per side state and a group without when that takes the slowest aged state."""
    per_state = [aged_tables(record, cell, arc, index, shifts) for index in range(len(arc["states"]))]
    found = []
    if len(arc["states"]) > 1:
        for state, tables in zip(arc["states"], per_state):
            group = TimingGroup(arc["related_pin"], state["sense"], arc["timing_type"], state["when"], state["sdf_cond"], **tables)
            found.append((state["when"], group))
    merged = {kind: slowest([tables[kind] for tables in per_state]) for kind in per_state[0]}
    found.append(("", TimingGroup(arc["related_pin"], arc["timing_sense"], arc["timing_type"], **merged)))
    return found


def cell_model(record: dict, cell: dict, shifts: Shifts) -> CellModel:
    """Build one cell's aged model with every arc that the tables hold."""
    arcs = cell["arcs"]

    # Take each pin's capacitance over all its arcs and states
    inputs = []
    for pin in cell["inputs"]:
        rise = fall = 0.0
        for arc in cell["arcs"]:
            if arc["related_pin"] != pin:
                continue
            for state in arc["states"]:
                state_rise, state_fall = aged_capacitance(record, state, shifts)
                rise, fall = max(rise, state_rise), max(fall, state_fall)
        if rise <= 0.0 or fall <= 0.0:
            raise TablesError(f"{cell['name']} pin {pin} has no capacitance in the tables")
        inputs.append(InputPin(pin, max(rise, fall), rise, fall))

    # Gather the groups of each output
    outputs = []
    for output in cell["outputs"]:
        timing = []
        for arc in arcs:
            if arc["output"] == output["name"]:
                timing += [group for _, group in groups(record, cell, arc, shifts)]
        if not timing:
            raise TablesError(f"{cell['name']} output {output['name']} has no arc in the tables")
        outputs.append(OutputPin(output["name"], output["function"], max_capacitance=output["max_capacitance"], timing=timing))
    notes = [f"{cell['cell']} {arc_label(arc)}: {arc['note']}" for arc in arcs if arc.get("note")]
    return CellModel(cell["name"], cell["area"], inputs, outputs, "; ".join(notes))


def derate_rows(record: dict, shifts: Shifts, cells: set[str]) -> list[dict]:
    """List every table point of every group of the cells named, with its fresh and aged value."""
    fresh_shifts = Shifts(0.0, 0.0)
    rows = []
    for cell in record["cells"]:
        if cell["name"] not in cells:
            continue
        for arc in cell["arcs"]:
            fresh_groups = groups(record, cell, arc, fresh_shifts)
            aged_groups = groups(record, cell, arc, shifts)
            for (when, fresh), (_, aged) in zip(fresh_groups, aged_groups):
                for kind in TABLE_KINDS:
                    before, after = getattr(fresh, kind), getattr(aged, kind)
                    if before is None:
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
