"""Process kit reader"""

from __future__ import annotations

import copy
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group


class InputError(Exception):
    """An input that a command refuses before it simulates anything."""


class KitError(InputError):
    """A kit, cell or corner that cannot be read."""


@dataclass(frozen=True)
class Transistor:
    """One MOSFET of a cell subcircuit, as the kit writes it."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_um: float
    length_um: float
    parameters: str

    @property
    def polarity(self) -> str:
        return "p" if "pfet" in self.model else "n"


@dataclass(frozen=True)
class Pin:
    """A signal pin with what the kit's Liberty says of it."""

    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None


@dataclass
class Cell:
    """A kit cell: subcircuit, pins, area and index range at one corner."""

    name: str
    base: str
    ports: list[str]
    pins: dict[str, Pin]
    transistors: list[Transistor]
    area: float
    slew_range: tuple[float, float]
    load_range: tuple[float, float]
    # Give each output the load range of its own tables, where the kit's outputs differ
    output_load_ranges: dict[str, tuple[float, float]] = field(default_factory=dict)

    def output_load_range(self, output: str) -> tuple[float, float]:
        """Give the load range of one output's tables, or the cell's where the kit gives none apart."""
        return self.output_load_ranges.get(output, self.load_range)

    @property
    def inputs(self) -> list[str]:
        return [p for p in self.ports if p in self.pins and self.pins[p].direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p in self.ports if p in self.pins and self.pins[p].direction != "input"]


@dataclass
class Header:
    """The library header of one kit corner."""

    corner: str
    attributes: dict[str, object] = field(default_factory=dict)
    capacitive_load_unit: tuple[float, str] = (1.0, "pf")
    operating_conditions: dict[str, object] = field(default_factory=dict)
    voltage_map: dict[str, float] = field(default_factory=dict)

    @property
    def voltage(self) -> float:
        return float(self.operating_conditions["voltage"])

    @property
    def temperature(self) -> float:
        return float(self.operating_conditions["temperature"])

    def fraction(self, key: str) -> float:
        """Give a threshold attribute such as slew_lower_threshold_pct_rise as a fraction."""
        return float(self.attributes[key]) / 100.0


# List the simple header attributes that are copied as the kit writes them
HEADER_ATTRIBUTES = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "default_max_transition",
    "default_operating_conditions",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
)

# Name the tables whose indices give a cell's range
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

# Map SPICE scale suffixes to powers of ten
SPICE_EXPONENTS = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)

# Match the Liberty tokens that matter for brace counting
LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)
SIMPLE_ATTRIBUTE = re.compile(r"^[ \t]*(\w+)[ \t]*:[ \t]*(.*?)[ \t]*;[ \t]*$", re.MULTILINE)


def spice_number(text: str) -> float:
    """Read a SPICE number with an optional scale suffix, such as 650000u or 1.5n.

    Unit letters after the suffix (1.5nF), which ngspice ignores, are refused.
    """
    match = SPICE_NUMBER.fullmatch(str(text).strip())
    if match is None:
        raise KitError(f"'{text}' is not a number with an optional scale suffix (f p n u m k meg g t)")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix is None:
        return value

    # Divide for small scales, which keeps 650000u at exactly 0.65.
    exponent = SPICE_EXPONENTS[suffix.lower()]
    return value * 10.0**exponent if exponent > 0 else value / 10.0**-exponent


def _plain(value: object) -> str:
    """Give a Liberty value as text without quotes."""
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def _number(value: object, what: str) -> float:
    """Give a Liberty value as a float, or stop."""
    try:
        return float(value)
    except (TypeError, ValueError) as error:
        raise KitError(f"{what} is '{value}', not a number") from error


def _parse(text: str, what: str) -> Group:
    """Parse Liberty text with liberty-parser, or stop."""
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"liberty-parser cannot read {what}: {error}") from error


def _read(path: Path, what: str) -> str:
    """Read a kit file, or stop."""
    if not path.is_file():
        raise KitError(f"{what} not found: {path} does not exist")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {what} {path}: {error}") from error


def _depth(text: str) -> int:
    """Count the groups left open at the end of Liberty text."""
    depth = 0
    for token in LIBERTY_TOKEN.finditer(text):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
    return depth


def _group_end(text: str, start: int, what: str) -> int:
    """Find the end of the first group that opens at or after start."""
    depth = 0
    for token in LIBERTY_TOKEN.finditer(text, start):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return token.end()
    raise KitError(f"{what} has no closing brace")


def _own_level(text: str) -> str:
    """Keep only the text of the outer group's own level, without comments or inner groups."""
    parts = []
    depth = 0
    position = 0
    for token in LIBERTY_TOKEN.finditer(text):
        mark = token.group()
        if mark.startswith('"'):
            continue
        if depth == 1:
            parts.append(text[position : token.start()])
        if mark == "{":
            depth += 1
        elif mark == "}":
            depth -= 1
        position = token.end()
    if depth == 1:
        parts.append(text[position:])
    return "".join(parts)


def _written_attributes(text: str) -> dict[str, list[str]]:
    """Collect the simple attributes of the outer group as written."""
    written: dict[str, list[str]] = {}
    for match in SIMPLE_ATTRIBUTE.finditer(_own_level(text)):
        written.setdefault(match.group(1), []).append(match.group(2))
    return written


def _reads_as(key: str, text: str, parsed: object) -> bool:
    """Tell whether liberty-parser reads the written text as the parsed value."""
    check = _parse(f"library (check) {{\n  {key} : {text};\n}}\n", f"{key} : {text}")
    return check.get_attribute(key) == parsed


def _logical_lines(text: str, what: str) -> list[str]:
    """Join SPICE continuation lines and drop comments and blank lines."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KitError(f"{what} begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _transistor(line: str, what: str) -> Transistor:
    """Read one X line of a cell subcircuit as a transistor."""
    fields = line.split(None, 6)
    if len(fields) < 7 or not fields[0].lower().startswith("x"):
        raise KitError(f"{what} has a line that is not a transistor: {line}")
    name, drain, gate, source, bulk, model, parameters = fields
    if "nfet" not in model and "pfet" not in model:
        raise KitError(f"{what}: {name} instantiates {model}, which is not a transistor")

    # Read the name=value parameters
    values = {}
    for item in parameters.split():
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise KitError(f"{what}: {name} has a parameter that is not name=value: {item}")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise KitError(f"{what}: {name} has no {key}")

    # Read sizes in um, as the kit's models set scale=1.0u.
    width = spice_number(values["w"])
    length = spice_number(values["l"])
    if width <= 0 or length <= 0:
        raise KitError(f"{what}: {name} has w={values['w']} l={values['l']}, which are not positive")
    return Transistor(name, drain, gate, source, bulk, model, width, length, parameters)


class Kit:
    """A process kit and one of its standard cell libraries."""

    def __init__(self, kit: str = "sky130A", library: str = "sky130_fd_sc_hd", pdk_root: str | None = None):
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT", "")
        if not pdk_root:
            raise KitError(f"PDK_ROOT is not set. Set it to the folder that holds {kit}, for example /opt/pdk")
        self.kit = kit
        self.library = library
        self.prefix = f"{library}__"

        # Check the kit and library folders
        self.root = Path(pdk_root) / kit
        if not self.root.is_dir():
            raise KitError(f"kit {kit} not found: {self.root} does not exist")
        self.library_root = self.root / "libs.ref" / library
        if not self.library_root.is_dir():
            raise KitError(f"library {library} not found in kit {kit}: {self.library_root} does not exist")

        # Keep each file's text and each reading once per instance
        self._liberty_texts: dict[str, str] = {}
        self._headers: dict[str, tuple[Header, Group, dict[str, dict[str, str]]]] = {}
        self._cells: dict[tuple[str, str], Cell] = {}
        self._spice_text: str | None = None
        self._lef_text: str | None = None

    def __repr__(self) -> str:
        return f"Kit({self.kit!r}, {self.library!r}, root={str(self.root)!r})"

    @property
    def model_library(self) -> Path:
        """The combined model library that decks load with .lib."""
        path = self.root / "libs.tech" / "combined" / "sky130.lib.spice"
        if not path.is_file():
            raise KitError(f"model library not found: {path} does not exist")
        return path

    @property
    def cell_spice(self) -> Path:
        """The library's cell subcircuits."""
        path = self.library_root / "spice" / f"{self.library}.spice"
        if not path.is_file():
            raise KitError(f"cell SPICE not found: {path} does not exist")
        return path

    @property
    def lef(self) -> Path:
        """The library's LEF, which gives cell sizes."""
        path = self.library_root / "lef" / f"{self.library}.lef"
        if not path.is_file():
            raise KitError(f"LEF not found: {path} does not exist")
        return path

    def corners(self) -> list[str]:
        """List the corners whose Liberty the kit holds, without the ccsnoise variants."""
        folder = self.library_root / "lib"
        pattern = re.compile(rf"{re.escape(self.prefix)}(\w+)\.lib")
        names = []
        for path in folder.glob(f"{self.prefix}*.lib"):
            match = pattern.fullmatch(path.name)
            if match and not match.group(1).endswith("_ccsnoise"):
                names.append(match.group(1))
        if not names:
            raise KitError(f"no Liberty found: {folder} holds no {self.prefix}CORNER.lib")
        return sorted(names)

    def liberty_path(self, corner: str) -> Path:
        """The kit's Liberty of one corner."""
        known = self.corners()
        if corner not in known:
            raise KitError(f"unknown corner '{corner}' (known: {', '.join(known)})")
        return self.library_root / "lib" / f"{self.prefix}{corner}.lib"

    def header(self, corner: str) -> Header:
        """Read the library header of one corner."""
        return copy.deepcopy(self._header(corner)[0])

    def cell(self, name: str, corner: str) -> Cell:
        """Read a cell by full or base name: subcircuit, pins, area and index range."""
        full, base = self._names(name)
        key = (full, corner)
        if key not in self._cells:
            self._cells[key] = self._read_cell(full, base, corner)
        return copy.deepcopy(self._cells[key])

    def _names(self, name: str) -> tuple[str, str]:
        """Give the full and base name of a cell."""
        if not name:
            raise KitError("empty cell name")
        if name.startswith(self.prefix):
            return name, name[len(self.prefix) :]
        return self.prefix + name, name

    def _liberty(self, corner: str) -> str:
        """Read one corner's Liberty text once."""
        if corner not in self._liberty_texts:
            self._liberty_texts[corner] = _read(self.liberty_path(corner), f"Liberty of corner {corner}")
        return self._liberty_texts[corner]

    def _spice(self) -> str:
        """Read the cell SPICE once."""
        if self._spice_text is None:
            self._spice_text = _read(self.cell_spice, "cell SPICE")
        return self._spice_text

    def _lef(self) -> str:
        """Read the LEF once."""
        if self._lef_text is None:
            self._lef_text = _read(self.lef, "LEF")
        return self._lef_text

    def _header(self, corner: str) -> tuple[Header, Group, dict[str, dict[str, str]]]:
        """Read and keep the header, its parsed group and its table templates."""
        if corner in self._headers:
            return self._headers[corner]
        text = self._liberty(corner)
        path = self.liberty_path(corner)

        # Cut the text before the first cell, as parsing the whole file takes seconds.
        first_cell = re.search(r"^[ \t]*cell[ \t]*\(", text, re.MULTILINE)
        if first_cell is None:
            raise KitError(f"{path} has no cell group")
        head = text[: first_cell.start()]
        if _depth(head) != 1:
            raise KitError(f"{path}: the first cell group is not at library level")
        group = _parse(head + "}\n", f"the header of {path}")
        written = _written_attributes(head)

        # Copy each simple attribute as written, once liberty-parser agrees on its value.
        attributes: dict[str, object] = {}
        for key in HEADER_ATTRIBUTES:
            parsed = group.get_attributes(key)
            if not parsed or key not in written:
                raise KitError(f"the header of {path} has no {key}")
            if len(parsed) != 1 or len(written[key]) != 1:
                raise KitError(f"the header of {path} gives {key} more than once")
            if not _reads_as(key, written[key][0], parsed[0]):
                raise KitError(f"the header of {path} writes {key} as {written[key][0]}, which liberty-parser reads as {parsed[0]}")
            attributes[key] = written[key][0]

        # Read the capacitance unit
        unit = group.get_attributes("capacitive_load_unit")
        if len(unit) != 1 or not isinstance(unit[0], list) or len(unit[0]) != 2:
            raise KitError(f"the header of {path} has no single capacitive_load_unit (value, unit)")
        capacitive_load_unit = (_number(unit[0][0], f"capacitive_load_unit in {path}"), _plain(unit[0][1]))

        # Read the default operating conditions
        default = _plain(group.get_attribute("default_operating_conditions"))
        found = [g for g in group.get_groups("operating_conditions") if g.args and _plain(g.args[0]) == default]
        if len(found) != 1:
            raise KitError(f"the header of {path} has {len(found)} operating_conditions groups named {default}, not one")
        conditions: dict[str, object] = {"name": default}
        for attribute in found[0].attributes:
            value = attribute.value
            conditions[attribute.name] = value if isinstance(value, float) else _plain(value)
        for key in ("voltage", "process", "temperature", "tree_type"):
            if key not in conditions:
                raise KitError(f"operating_conditions {default} in {path} has no {key}")
        for key in ("voltage", "process", "temperature"):
            conditions[key] = _number(conditions[key], f"{key} of operating_conditions {default} in {path}")

        # Read the voltage map
        voltage_map: dict[str, float] = {}
        for entry in group.get_attributes("voltage_map"):
            if not isinstance(entry, list) or len(entry) != 2:
                raise KitError(f"the header of {path} has a voltage_map that is not (name, value): {entry}")
            voltage_map[_plain(entry[0])] = _number(entry[1], f"voltage_map {_plain(entry[0])} in {path}")
        if not voltage_map:
            raise KitError(f"the header of {path} has no voltage_map")

        # Keep the variables of each table template
        templates = {}
        for template in group.get_groups("lu_table_template"):
            if template.args:
                templates[_plain(template.args[0])] = {
                    a.name: _plain(a.value) for a in template.attributes if a.name.startswith("variable_")
                }

        header = Header(
            corner=corner,
            attributes=attributes,
            capacitive_load_unit=capacitive_load_unit,
            operating_conditions=conditions,
            voltage_map=voltage_map,
        )
        self._headers[corner] = (header, group, templates)
        return self._headers[corner]

    def _subcircuit(self, full: str) -> tuple[list[str], list[Transistor]]:
        """Read a cell's ports and transistors from the cell SPICE."""
        text = self._spice()
        start = re.search(rf"^\.subckt[ \t]+{re.escape(full)}(?=\s)", text, re.MULTILINE | re.IGNORECASE)
        if start is None:
            raise KitError(f"cell {full} is not in {self.cell_spice}")
        end = re.compile(r"^\.ends\b", re.MULTILINE | re.IGNORECASE).search(text, start.end())
        if end is None:
            raise KitError(f"subcircuit {full} in {self.cell_spice} has no .ends")

        # Read the ports, then one transistor per line
        what = f"subcircuit {full} in {self.cell_spice}"
        lines = _logical_lines(text[start.start() : end.start()], what)
        ports = lines[0].split()[2:]
        if not ports:
            raise KitError(f"{what} has no ports")
        transistors = [_transistor(line, what) for line in lines[1:]]
        if not transistors:
            raise KitError(f"{what} has no transistors")
        return ports, transistors

    def _area(self, full: str) -> float:
        """Read a cell's area from its LEF SIZE."""
        text = self._lef()
        name = re.escape(full)
        macro = re.search(rf"^MACRO[ \t]+{name}[ \t]*$(.*?)^END[ \t]+{name}[ \t]*$", text, re.MULTILINE | re.DOTALL)
        if macro is None:
            raise KitError(f"cell {full} is not in {self.lef}")
        size = re.search(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;", macro.group(1), re.MULTILINE)
        if size is None:
            raise KitError(f"MACRO {full} in {self.lef} has no SIZE")
        width = _number(size.group(1), f"SIZE width of {full} in {self.lef}")
        height = _number(size.group(2), f"SIZE height of {full} in {self.lef}")
        return round(width * height, 4)

    def _cell_group(self, full: str, corner: str) -> Group:
        """Parse one cell's group of the corner's Liberty."""
        text = self._liberty(corner)
        path = self.liberty_path(corner)

        # Cut out the cell's own group, as parsing the whole file takes seconds.
        opening = re.search(
            rf'^[ \t]*cell[ \t]*\([ \t]*"?{re.escape(full)}"?[ \t]*\)[ \t]*\{{', text, re.MULTILINE
        )
        if opening is None:
            raise KitError(f"cell {full} is not in {path}")
        end = _group_end(text, opening.start(), f"cell {full} in {path}")
        library = _parse("library (cell) {\n" + text[opening.start() : end] + "\n}\n", f"cell {full} in {path}")
        return library.get_group("cell")

    def reference_tables(self, name: str, corner: str, related_pin: str, output: str, timing_type: str) -> dict[str, tuple]:
        """Read the kit's delay tables of one timing group, to compare with, as (slews, loads, values) in ns and pF.

        Nothing read here is written into a library. The group must be the one
        of its pin pair and type without when, and each table must fill its
        two axes.
        """
        full, _ = self._names(name)
        path = self.liberty_path(corner)
        group = self._cell_group(full, corner)
        _, _, templates = self._header(corner)
        where = f"{full} {related_pin} to {output} {timing_type} in {path}"

        # Find the one group of the pin pair and type
        found = []
        for pin in group.get_groups("pin"):
            if _plain(pin.args[0]) != output:
                continue
            for timing in pin.get_groups("timing"):
                related = timing.get_attribute("related_pin")
                kind = timing.get_attribute("timing_type")
                if related is None or _plain(related) != related_pin or _plain(kind or "combinational") != timing_type:
                    continue
                if timing.get_attribute("when") is None:
                    found.append(timing)
        if len(found) != 1:
            raise KitError(f"{where}: {len(found)} timing groups without when, not one")

        # Read each delay table on its template's axes
        tables = {}
        for kind in ("cell_rise", "cell_fall"):
            tables_of_kind = [table for table in found[0].groups if table.group_name == kind]
            if len(tables_of_kind) != 1:
                raise KitError(f"{where} has {len(tables_of_kind)} {kind} tables, not one")
            table = tables_of_kind[0]
            template = _plain(table.args[0]) if table.args else ""
            if template not in templates:
                raise KitError(f"{where}: {kind} uses the template {template!r}, which the header does not define")
            try:
                axes = {
                    templates[template][variable]: [float(v) for v in table.get_array(index).ravel()]
                    for index, variable in (("index_1", "variable_1"), ("index_2", "variable_2"))
                }
                values = [[float(v) for v in row] for row in table.get_array("values")]
            except Exception as error:
                raise KitError(f"{where}: {kind} does not parse ({error})") from error
            if set(axes) != {SLEW_VARIABLE, LOAD_VARIABLE}:
                raise KitError(f"{where}: {kind} is indexed by {', '.join(axes)}, not {SLEW_VARIABLE} and {LOAD_VARIABLE}")
            tables[kind] = (axes[SLEW_VARIABLE], axes[LOAD_VARIABLE], values)
        return tables

    def _read_cell(self, full: str, base: str, corner: str) -> Cell:
        """Read a cell from the SPICE, the corner's Liberty and the LEF."""
        ports, transistors = self._subcircuit(full)
        _, _, templates = self._header(corner)
        path = self.liberty_path(corner)
        group = self._cell_group(full, corner)
        if any(g.group_name in ("bus", "bundle") for g in group.groups):
            raise KitError(f"cell {full} in {path} has bus or bundle pins, which are not read")

        # Read the signal pins
        pins: dict[str, Pin] = {}
        for pin in group.get_groups("pin"):
            direction = pin.get_attribute("direction")
            function = pin.get_attribute("function")
            three_state = pin.get_attribute("three_state")
            for argument in pin.args:
                name = _plain(argument)
                if direction is None:
                    raise KitError(f"pin {name} of {full} in {path} has no direction")
                if name not in ports:
                    raise KitError(f"pin {name} of {full} in {path} is not a port of its subcircuit")
                pins[name] = Pin(
                    name,
                    _plain(direction),
                    None if function is None else _plain(function),
                    None if three_state is None else _plain(three_state),
                )
        if not pins:
            raise KitError(f"cell {full} in {path} has no signal pins")

        # Gather the index of every timing table
        slews: list[float] = []
        loads: list[float] = []
        output_loads: dict[str, list[float]] = {}
        for pin in group.get_groups("pin"):
            pin_loads = output_loads.setdefault(_plain(pin.args[0]), [])
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    if table.group_name not in TIMING_TABLES:
                        continue
                    where = f"{table.group_name} of pin {_plain(pin.args[0])} of {full} in {path}"
                    if not table.args:
                        raise KitError(f"{where} names no template")
                    template = _plain(table.args[0])

                    # Skip scalar tables
                    if template == "scalar":
                        continue
                    if template not in templates:
                        raise KitError(f"{where} uses template {template}, which the header does not define")
                    axes: dict[str, list[float]] = {}
                    for index, variable in (("index_1", "variable_1"), ("index_2", "variable_2")):
                        if index not in table or variable not in templates[template]:
                            raise KitError(f"{where} has no {index} or its template {template} has no {variable}")
                        try:
                            values = [float(v) for v in table.get_array(index).ravel()]
                        except Exception as error:
                            raise KitError(f"{where} has an {index} that does not parse: {error}") from error
                        axes[templates[template][variable]] = values
                    if set(axes) != {SLEW_VARIABLE, LOAD_VARIABLE}:
                        raise KitError(f"{where} is indexed by {', '.join(axes)}, not {SLEW_VARIABLE} and {LOAD_VARIABLE}")
                    slews.extend(axes[SLEW_VARIABLE])
                    loads.extend(axes[LOAD_VARIABLE])
                    pin_loads.extend(axes[LOAD_VARIABLE])
        if not slews or not loads:
            raise KitError(f"cell {full} in {path} has no indexed timing table")

        return Cell(
            name=full,
            base=base,
            ports=ports,
            pins=pins,
            transistors=transistors,
            area=self._area(full),
            slew_range=(min(slews), max(slews)),
            load_range=(min(loads), max(loads)),
            output_load_ranges={name: (min(found), max(found)) for name, found in output_loads.items() if found},
        )
