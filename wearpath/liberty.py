"""Liberty writer"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wearpath.kit import Header
from wearpath.table import Table

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")

TIMING_TYPES = (
    "combinational",
    "combinational_rise",
    "combinational_fall",
    "three_state_enable",
    "three_state_enable_rise",
    "three_state_enable_fall",
    "three_state_disable",
    "three_state_disable_rise",
    "three_state_disable_fall",
)

# Name each table kind in the order it is written
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Name the groups and kinds that may hold a scalar table
DISABLE_TYPES = ("three_state_disable", "three_state_disable_rise", "three_state_disable_fall")
SCALAR_KINDS = ("rise_transition", "fall_transition")

# Give each supply pin its type and bias pin, as the kit writes them
PG_PINS = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", ""),
    ("VPB", "nwell", ""),
    ("VPWR", "primary_power", "VPB"),
)

SIGNIFICANT_DIGITS = 6
HEADER_DIGITS = 10
INDENT = "    "
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


@dataclass(frozen=True)
class ScalarTable:
    """A table of one value without index or template, which only a disable group's transitions may be."""

    value: float = 0.0


@dataclass
class TimingGroup:
    """One timing group of an output pin."""

    related_pin: str
    timing_sense: str
    timing_type: str = "combinational"
    when: str = ""
    sdf_cond: str = ""
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | ScalarTable | None = None
    fall_transition: Table | ScalarTable | None = None


@dataclass
class OutputPin:
    """An output pin with its function and timing groups."""

    name: str
    function: str
    three_state: str = ""
    max_capacitance: float = 0.0
    timing: list[TimingGroup] = field(default_factory=list)
    # Write the pin's own capacitance when set, which a three-state output needs
    capacitance: float = 0.0


@dataclass
class InputPin:
    """An input pin with its measured capacitances in pF."""

    name: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float


@dataclass
class CellModel:
    """A characterised cell as the library holds it."""

    name: str
    area: float
    inputs: list[InputPin]
    outputs: list[OutputPin]
    note: str = ""


def number(value: float, digits: int = SIGNIFICANT_DIGITS) -> str:
    """Format a finite number positionally with the given significant digits."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write the non-finite number {value}")

    # Add zero to turn -0.0 into 0.0
    return np.format_float_positional(
        value + 0.0, precision=digits, unique=False, fractional=False, trim="-"
    )


def quoted(text: str, what: str) -> str:
    """Quote a Liberty string, refusing text that would break the file."""
    if '"' in text or "\n" in text or "\\" in text:
        raise ValueError(f"{what} holds a quote, backslash or line break: {text!r}")
    return f'"{text}"'


def index_text(axis: np.ndarray, what: str) -> str:
    """Format an index axis, which must rise strictly after formatting."""
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise ValueError(f"{what} must be a non-empty list of numbers")
    texts = [number(v) for v in axis]
    written = [float(t) for t in texts]
    if any(b <= a for a, b in zip(written, written[1:])):
        raise ValueError(f"{what} does not rise strictly as written: {', '.join(texts)}")
    return ", ".join(texts)


def check_scalar(table: ScalarTable, kind: str, group: TimingGroup, what: str) -> None:
    """Allow a scalar table only as a zero transition of a disable group."""
    if kind not in SCALAR_KINDS or group.timing_type not in DISABLE_TYPES:
        raise ValueError(f"{what} is a scalar table, which only the transitions of a three_state_disable group may be")
    if float(table.value) != 0.0:
        raise ValueError(f"{what} is the scalar {table.value}, but only the zero of an output with no edge is written")


def check_table(table: Table, what: str) -> tuple[str, str]:
    """Check a table's shape and values and give its two index texts."""
    slews = index_text(table.slews, f"{what} slews")
    loads = index_text(table.loads, f"{what} loads")
    values = np.asarray(table.values, dtype=float)
    if values.shape != (len(table.slews), len(table.loads)):
        raise ValueError(
            f"{what} values have shape {values.shape}, "
            f"expected ({len(table.slews)}, {len(table.loads)})"
        )
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} holds a NaN or infinite value")
    return slews, loads


def positive(value: float, what: str, allow_zero: bool = False) -> float:
    """Check that a number is finite and positive."""
    value = float(value)
    if not math.isfinite(value) or value < 0.0 or (value == 0.0 and not allow_zero):
        raise ValueError(f"{what} must be a finite positive number, not {value}")
    return value


def check_cell(cell: CellModel) -> None:
    """Check a cell's pins and groups before anything is written."""
    if not IDENTIFIER.match(cell.name):
        raise ValueError(f"cell name {cell.name!r} is not a plain identifier")
    positive(cell.area, f"{cell.name} area")
    if not cell.outputs:
        raise ValueError(f"{cell.name} has no output pin")

    # Check the pin names
    names = [pin.name for pin in cell.inputs] + [pin.name for pin in cell.outputs]
    for name in names:
        if not IDENTIFIER.match(name):
            raise ValueError(f"{cell.name} pin name {name!r} is not a plain identifier")
    if len(set(names)) != len(names):
        raise ValueError(f"{cell.name} names a pin twice")
    inputs = {pin.name for pin in cell.inputs}

    # Check the input capacitances
    for pin in cell.inputs:
        for kind in ("capacitance", "rise_capacitance", "fall_capacitance"):
            positive(getattr(pin, kind), f"{cell.name}/{pin.name} {kind}")

    # Check each output and its groups
    for pin in cell.outputs:
        where = f"{cell.name}/{pin.name}"
        if not pin.function:
            raise ValueError(f"{where} has no function")
        positive(pin.max_capacitance, f"{where} max_capacitance", allow_zero=True)
        positive(pin.capacitance, f"{where} capacitance", allow_zero=True)
        if pin.three_state and pin.capacitance <= 0.0:
            raise ValueError(f"{where} is three-state but has no capacitance")
        if not pin.timing:
            raise ValueError(f"{where} has no timing group")
        for group in pin.timing:
            arc = f"{where} from {group.related_pin}"
            if group.related_pin not in inputs:
                raise ValueError(f"{arc}: related_pin is not an input of the cell")
            if group.timing_sense not in TIMING_SENSES:
                raise ValueError(f"{arc}: unknown timing_sense {group.timing_sense!r}")
            if group.timing_type not in TIMING_TYPES:
                raise ValueError(f"{arc}: unknown timing_type {group.timing_type!r}")
            if group.sdf_cond and not group.when:
                raise ValueError(f"{arc}: sdf_cond without when")
            if group.timing_type.startswith("three_state") and not pin.three_state:
                raise ValueError(f"{arc}: a {group.timing_type} group on an output that is not three-state")
            tables = [getattr(group, kind) for kind in TABLE_KINDS]
            if all(table is None for table in tables):
                raise ValueError(f"{arc}: the group has no table")

            # Pair each delay with its transition, as OpenSTA warns on one alone
            for edge in ("rise", "fall"):
                if (getattr(group, f"cell_{edge}") is None) != (getattr(group, f"{edge}_transition") is None):
                    raise ValueError(f"{arc}: cell_{edge} and {edge}_transition must come together")

            # Check each table
            for kind, table in zip(TABLE_KINDS, tables):
                if isinstance(table, ScalarTable):
                    check_scalar(table, kind, group, f"{arc} {kind}")
                elif table is not None:
                    check_table(table, f"{arc} {kind}")


def templates(cells: list[CellModel]) -> dict[tuple[str, str], str]:
    """Name one template per distinct pair of index texts, in order of first use."""
    names: dict[tuple[str, str], str] = {}
    for cell in cells:
        for pin in cell.outputs:
            for group in pin.timing:
                for kind in TABLE_KINDS:
                    table = getattr(group, kind)
                    if table is None or isinstance(table, ScalarTable):
                        continue
                    key = (index_text(table.slews, kind), index_text(table.loads, kind))
                    if key not in names:
                        names[key] = f"wearpath_t{len(names) + 1}"
    return names


def header_lines(name: str, header: Header, generator: str, comments: tuple[str, ...] = ()) -> list[str]:
    """Write the comments, library line and header attributes."""
    # Keep each comment on one line
    command = " ".join(generator.split()).replace("*/", "* /")
    lines = [
        "/* Generated by wearpath. Do not edit. */",
        f"/* Command: {command} */",
    ]
    lines += ["/* " + " ".join(comment.split()).replace("*/", "* /") + " */" for comment in comments]
    lines += [
        f"library ({quoted(name, 'library name')}) {{",
        f"{INDENT}technology (cmos);",
    ]

    # Copy the kit's attributes unchanged
    for key, raw in header.attributes.items():
        text = str(raw).strip()
        if not IDENTIFIER.match(key) or not text or ";" in text or "\n" in text:
            raise ValueError(f"header attribute {key!r} : {raw!r} cannot be written")
        lines.append(f"{INDENT}{key} : {text} ;")

    # Write the load unit
    scale, unit = header.capacitive_load_unit
    if unit.lower() not in ("pf", "ff"):
        raise ValueError(f"capacitive_load_unit {unit!r} is not pf or ff")
    lines.append(f"{INDENT}capacitive_load_unit ({number(scale, HEADER_DIGITS)}, {unit});")

    # Write the supply voltages
    missing = [pin for pin, _, _ in PG_PINS if pin not in header.voltage_map]
    if missing:
        raise ValueError(f"voltage_map lacks {', '.join(missing)}")
    for supply, volts in header.voltage_map.items():
        if not IDENTIFIER.match(supply):
            raise ValueError(f"voltage_map name {supply!r} is not a plain identifier")
        lines.append(f"{INDENT}voltage_map ({supply}, {number(volts, HEADER_DIGITS)});")

    # Write the operating conditions
    conditions = header.operating_conditions
    for key in ("name", "process", "temperature", "voltage", "tree_type"):
        if key not in conditions:
            raise ValueError(f"operating_conditions lacks {key}")
    condition = str(conditions["name"])
    default = str(header.attributes.get("default_operating_conditions", "")).strip().strip('"')
    if default and default != condition:
        raise ValueError(
            f"default_operating_conditions names {default!r}, "
            f"but the operating_conditions group is {condition!r}"
        )
    tree = str(conditions["tree_type"]).strip().strip('"')
    lines += [
        f"{INDENT}operating_conditions ({quoted(condition, 'operating_conditions name')}) {{",
        f"{INDENT * 2}process : {number(conditions['process'], HEADER_DIGITS)} ;",
        f"{INDENT * 2}temperature : {number(conditions['temperature'], HEADER_DIGITS)} ;",
        f"{INDENT * 2}voltage : {number(conditions['voltage'], HEADER_DIGITS)} ;",
        f"{INDENT * 2}tree_type : {quoted(tree, 'tree_type')} ;",
        f"{INDENT}}}",
    ]
    return lines


def template_lines(names: dict[tuple[str, str], str]) -> list[str]:
    """Write the table templates."""
    lines = []
    for (slews, loads), template in names.items():
        lines += [
            f"{INDENT}lu_table_template ({template}) {{",
            f"{INDENT * 2}variable_1 : input_net_transition ;",
            f"{INDENT * 2}variable_2 : total_output_net_capacitance ;",
            f'{INDENT * 2}index_1 ("{slews}");',
            f'{INDENT * 2}index_2 ("{loads}");',
            f"{INDENT}}}",
        ]
    return lines


def table_lines(kind: str, table: Table, names: dict[tuple[str, str], str], depth: int) -> list[str]:
    """Write one table with its own index and one quoted row per slew."""
    slews, loads = check_table(table, kind)
    pad = INDENT * depth
    rows = [", ".join(number(v) for v in row) for row in np.asarray(table.values, dtype=float)]
    lines = [
        f"{pad}{kind} ({names[(slews, loads)]}) {{",
        f'{pad}{INDENT}index_1 ("{slews}");',
        f'{pad}{INDENT}index_2 ("{loads}");',
    ]
    for row_number, row in enumerate(rows):
        start = f"{pad}{INDENT}values (" if row_number == 0 else f"{pad}{INDENT * 2}"
        end = ");" if row_number == len(rows) - 1 else ", \\"
        lines.append(f'{start}"{row}"{end}')
    lines.append(f"{pad}}}")
    return lines


def scalar_lines(kind: str, table: ScalarTable, depth: int) -> list[str]:
    """Write one scalar table, as the kit writes a transition that has no edge."""
    pad = INDENT * depth
    return [f"{pad}{kind} (scalar) {{", f'{pad}{INDENT}values ("{number(table.value)}");', f"{pad}}}"]


def cell_lines(cell: CellModel, names: dict[tuple[str, str], str]) -> list[str]:
    """Write one cell group."""
    pad = INDENT
    lines = [""]
    if cell.note:
        note = " ".join(cell.note.split()).replace("*/", "* /")
        lines.append(f"{pad}/* {note} */")
    lines += [
        f"{pad}cell ({quoted(cell.name, 'cell name')}) {{",
        f"{pad}{INDENT}area : {number(cell.area, HEADER_DIGITS)} ;",
    ]

    # Write the supply pins
    for supply, kind, bias in PG_PINS:
        lines.append(f"{pad}{INDENT}pg_pin ({supply}) {{")
        lines.append(f"{pad}{INDENT * 2}pg_type : {kind} ;")
        if bias:
            lines.append(f"{pad}{INDENT * 2}related_bias_pin : {bias} ;")
        lines.append(f"{pad}{INDENT * 2}voltage_name : {supply} ;")
        lines.append(f"{pad}{INDENT}}}")

    # Write the inputs
    for pin in cell.inputs:
        lines += [
            f"{pad}{INDENT}pin ({pin.name}) {{",
            f"{pad}{INDENT * 2}direction : input ;",
            f"{pad}{INDENT * 2}capacitance : {number(pin.capacitance)} ;",
            f"{pad}{INDENT * 2}rise_capacitance : {number(pin.rise_capacitance)} ;",
            f"{pad}{INDENT * 2}fall_capacitance : {number(pin.fall_capacitance)} ;",
            f"{pad}{INDENT * 2}related_power_pin : VPWR ;",
            f"{pad}{INDENT * 2}related_ground_pin : VGND ;",
            f"{pad}{INDENT}}}",
        ]

    # Write the outputs and their timing groups
    for pin in cell.outputs:
        inner = pad + INDENT * 2
        lines.append(f"{pad}{INDENT}pin ({pin.name}) {{")
        lines.append(f"{inner}direction : output ;")
        if pin.capacitance > 0.0:
            lines.append(f"{inner}capacitance : {number(pin.capacitance)} ;")
        lines.append(f"{inner}function : {quoted(pin.function, 'function')} ;")
        if pin.three_state:
            lines.append(f"{inner}three_state : {quoted(pin.three_state, 'three_state')} ;")
        if pin.max_capacitance > 0.0:
            lines.append(f"{inner}max_capacitance : {number(pin.max_capacitance)} ;")
        lines.append(f"{inner}related_power_pin : VPWR ;")
        lines.append(f"{inner}related_ground_pin : VGND ;")
        for group in pin.timing:
            lines.append(f"{inner}timing () {{")
            lines.append(f"{inner}{INDENT}related_pin : {quoted(group.related_pin, 'related_pin')} ;")
            lines.append(f"{inner}{INDENT}timing_sense : {group.timing_sense} ;")
            lines.append(f"{inner}{INDENT}timing_type : {group.timing_type} ;")
            if group.when:
                lines.append(f"{inner}{INDENT}when : {quoted(group.when, 'when')} ;")
            if group.sdf_cond:
                lines.append(f"{inner}{INDENT}sdf_cond : {quoted(group.sdf_cond, 'sdf_cond')} ;")
            for kind in TABLE_KINDS:
                table = getattr(group, kind)
                if isinstance(table, ScalarTable):
                    lines += scalar_lines(kind, table, depth=4)
                elif table is not None:
                    lines += table_lines(kind, table, names, depth=4)
            lines.append(f"{inner}}}")
        lines.append(f"{pad}{INDENT}}}")

    lines.append(f"{pad}}}")
    return lines


def write_library(
    path, name: str, header: Header, cells: list[CellModel], generator: str, comments: tuple[str, ...] = ()
) -> None:
    """Write cells as an NLDM Liberty library, or raise ValueError before writing."""
    # Check every cell before the file is touched
    if not cells:
        raise ValueError("a library needs at least one cell")
    cell_names = [cell.name for cell in cells]
    if len(set(cell_names)) != len(cell_names):
        raise ValueError("a cell name appears twice")
    for cell in cells:
        check_cell(cell)

    # Build the whole text
    names = templates(cells)
    lines = header_lines(name, header, generator, tuple(comments))
    lines += template_lines(names)
    for cell in cells:
        lines += cell_lines(cell, names)
    lines.append("}")

    # Write it in one step, through a neighbouring file
    target = Path(path)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text("\n".join(lines) + "\n", encoding="ascii", newline="\n")
    partial.replace(target)
