"""Library mapping check"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from wearpath import interrupts
from wearpath.tools import UNSAFE, complaints, ending, quoted, run_sta, run_tool, tcl_word, tool_line

ROOT = Path(__file__).resolve().parent.parent
PIN_PATHS_SCRIPT = ROOT / "sta" / "pin_paths.tcl"
TIME_MAPPED_SCRIPT = ROOT / "sta" / "time_mapped.tcl"
ADDER = ROOT / "paths" / "adder4.v"
PROJECT_FILES = (PIN_PATHS_SCRIPT, TIME_MAPPED_SCRIPT, ADDER)

CELLS_TOP = "mapping_cells"
ADDER_TOP = "adder4"

# Give each port of adder4 its direction and width
ADDER_PORTS = {
    "a": ("input", 4),
    "b": ("input", 4),
    "cin": ("input", 1),
    "sum": ("output", 4),
    "cout": ("output", 1),
}
ADDER_OUTPUTS = ("sum[0]", "sum[1]", "sum[2]", "sum[3]", "cout")

# Name the output edges and OpenSTA's marks for them
EDGES = {"rise": "^", "fall": "v"}
EDGE_WORDS = {"rise": "rising", "fall": "falling"}

# Name the kinds of pin check. A blocked check wants no path on either output edge, as
# from a data pin of a three-state output whose enable holds it off. The others want both.
DATA = "data"
BLOCKED = "blocked"
ENABLE = "enable"
DISABLE = "disable"

# Name the output of a disable arc on each edge, as OpenSTA maps 0Z to rise and 1Z to fall
DISABLE_WORDS = {"rise": "0 to Z", "fall": "1 to Z"}

SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
BUS_GROUPS = ("bus", "bundle")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
FUNCTION_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
ENABLE_PIN = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)('?)\Z")

# Name the files of one library's check, which each run clears first
OUTPUT_FILES = (
    "cells.v",
    "pin_paths_run.tcl",
    "pin_paths.log",
    "adder4.ys",
    "yosys.log",
    "adder4_mapped.v",
    "adder4_mapped.json",
    "time_mapped_run.tcl",
    "time_mapped.log",
    "worst_path.txt",
)
YOSYS_TEMPORARY = "yosys_tmp"
REPORT = "report.txt"

# Name the parts of the check in the failure lines
LIBRARY_PART = "library"
PIN_PART = "pin paths"
MAPPING_PART = "adder4 mapping"
TIMING_PART = "adder4 timing"


class Refused(Exception):
    """An input that the check refuses before it runs anything."""


@dataclass
class Cell:
    """A library cell with each output, the inputs that its function names and the enable of a three-state output."""

    name: str
    inputs: list[str]
    outputs: dict[str, list[str]]
    enables: dict[str, tuple[str, int]] = field(default_factory=dict)
    # Name the three-state outputs that carry a three_state_disable group
    disables: set[str] = field(default_factory=set)


@dataclass
class Library:
    """The cells of a library as the check reads them."""

    names: list[str]
    cells: list[Cell]
    problems: list[str]
    three_state: set[str] = field(default_factory=set)


@dataclass
class PinCheck:
    """One input port of the cell netlist, the output port that it must reach and how.

    start is the input edge that the path must begin with, and held gives the level at
    which another input port is held by case analysis while the path is asked for.
    """

    cell: str
    pin: str
    output: str
    instance: str
    kind: str = DATA
    start: str = "any"
    held: dict[str, int] = field(default_factory=dict)

    @property
    def source(self) -> str:
        return f"{self.instance}_{self.pin}"

    @property
    def target(self) -> str:
        return f"{self.instance}_{self.output}"

    @property
    def hold(self) -> str:
        """Give the held ports as one report word."""
        if not self.held:
            return "none"
        return ",".join(f"{self.instance}_{pin}={level}" for pin, level in sorted(self.held.items()))

    @property
    def key(self) -> tuple[str, str, str, str]:
        return (self.source, self.target, self.start, self.hold)

    @property
    def route(self) -> list[str]:
        return [self.source, f"{self.instance}/{self.pin}", f"{self.instance}/{self.output}", self.target]

    @property
    def what(self) -> str:
        """Name the pin and the way it is asked for in a failure line."""
        if self.kind == ENABLE:
            return f"pin {self.pin} {EDGE_WORDS[self.start]} (three_state_enable)"
        if self.kind == DISABLE:
            return f"pin {self.pin} {EDGE_WORDS[self.start]} (three_state_disable)"
        held = " and ".join(f"{pin} at {level}" for pin, level in sorted(self.held.items()))
        return f"pin {self.pin} with {held}" if held else f"pin {self.pin}"


@dataclass
class Result:
    """What the check found for one library."""

    library: str
    cells: int | None = None
    pins: int | None = None
    mapped: int | None = None
    worst_ps: float | None = None
    failures: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)


def say(text: str) -> None:
    """Print one progress line at once."""
    print(f"mapping: {text}", flush=True)


def attribute(group, name: str) -> str | None:
    """Give a simple attribute of a parsed group as text, or None."""
    for item in group.attributes:
        if item.name == name:
            value = item.value
            return str(getattr(value, "value", value)).strip().strip('"')
    return None


def read_library(parsed) -> Library:
    """Read every cell of a parsed library with its pins, and name each cell that the check cannot cover."""
    library = Library([], [], [])
    for group in parsed.get_groups("cell"):
        name = str(group.args[0]).strip('"') if group.args else ""
        library.names.append(name)
        problems = cell_problems(group, name)
        if problems:
            library.problems += problems
            continue

        # Sort the pins by direction
        inputs: list[str] = []
        functions: dict[str, str] = {}
        three_states: dict[str, str] = {}
        disables: set[str] = set()
        for pin in group.get_groups("pin"):
            direction = attribute(pin, "direction")
            for argument in pin.args:
                pin_name = str(argument).strip('"')
                if not IDENTIFIER.match(pin_name):
                    problems.append(f"{name} pin {pin_name!r} is not a plain identifier")
                elif direction == "input":
                    inputs.append(pin_name)
                elif direction == "output":
                    function = attribute(pin, "function") or ""
                    if not function:
                        problems.append(f"{name}/{pin_name} has no function")
                    functions[pin_name] = function
                    three_state = attribute(pin, "three_state")
                    if three_state is not None:
                        three_states[pin_name] = three_state
                        library.three_state.add(name)
                    if any(str(attribute(timing, "timing_type") or "").startswith("three_state_disable")
                           for timing in pin.get_groups("timing")):
                        disables.add(pin_name)
                else:
                    problems.append(f"{name}/{pin_name} has direction {direction}, which the check does not cover")
        if not functions and not problems:
            problems.append(f"{name} has no output pin")

        # Find the inputs of each output
        outputs = {}
        for output, function in functions.items():
            named = list(dict.fromkeys(FUNCTION_NAME.findall(function)))
            strangers = [word for word in named if word not in inputs]
            if strangers:
                listed = ", ".join(strangers)
                problems.append(f"{name}/{output} function names {listed}, which is not an input of the cell")
            outputs[output] = [pin for pin in inputs if pin in named]

        # Find the enable of each three-state output
        enables = {}
        for output, three_state in three_states.items():
            enable, problem = read_enable(three_state, inputs, outputs[output])
            if problem:
                problems.append(f"{name}/{output} three_state {three_state!r} {problem}")
            else:
                enables[output] = enable
        used = {pin for feeding in outputs.values() for pin in feeding} | {pin for pin, _ in enables.values()}
        for pin in inputs:
            if functions and pin not in used:
                problems.append(f"{name} pin {pin} feeds no output function, so no path can be asked for")

        if problems:
            library.problems += problems
        else:
            library.cells.append(Cell(name, inputs, outputs, enables, disables))
    return library


def read_enable(three_state: str, inputs: list[str], feeding: list[str]) -> tuple[tuple[str, int], str]:
    """Read a three_state expression of one input pin, and give the pin and the level that drives the output.

    The output is off while the expression is true, so "(TE_B)" drives at TE_B 0 and
    "(!TE)" at TE 1. The check covers no other expression.
    """
    # Strip the brackets
    if three_state.count("(") != three_state.count(")"):
        return ("", 0), "has unbalanced brackets"
    bare = three_state.replace("(", "").replace(")", "").replace(" ", "")

    # Read the pin and its sense
    found = ENABLE_PIN.match(bare)
    if not found or (found.group(1) and found.group(3)):
        return ("", 0), "is not one input pin or its inverse, which the check does not cover"
    pin = found.group(2)
    if pin not in inputs:
        return ("", 0), f"names {pin}, which is not an input of the cell"
    if pin in feeding:
        return ("", 0), f"names {pin}, which the function also names, and the check does not cover that"
    inverted = bool(found.group(1) or found.group(3))
    return (pin, 1 if inverted else 0), ""


def cell_problems(group, name: str) -> list[str]:
    """Name what keeps a cell out of the netlist before its pins are read."""
    if not IDENTIFIER.match(name):
        return [f"cell name {name!r} is not a plain identifier"]
    kinds = {inner.group_name for inner in group.groups}
    if kinds & set(SEQUENTIAL_GROUPS):
        return [f"{name} is sequential, which the check does not cover"]
    if kinds & set(BUS_GROUPS):
        return [f"{name} has bus or bundle pins, which the check does not cover"]
    return []


def cells_netlist(cells: list[Cell]) -> tuple[str, list[PinCheck]]:
    """Write one instance of every cell with each pin on its own port."""
    checks = []
    ports = []
    declarations = []
    instances = []
    for number, cell in enumerate(cells, start=1):
        instance = f"u{number}"

        # Give each pin its own port
        connections = []
        for pin in cell.inputs:
            ports.append(f"{instance}_{pin}")
            declarations.append(f"    input {instance}_{pin};")
            connections.append(f".{pin}({instance}_{pin})")
        for output, feeding in cell.outputs.items():
            ports.append(f"{instance}_{output}")
            declarations.append(f"    output {instance}_{output};")
            connections.append(f".{output}({instance}_{output})")
            checks += output_checks(cell, output, feeding, instance)
        instances.append(f"    {cell.name} {instance} ({', '.join(connections)});")

    lines = ["// Mapping check netlist, one instance per cell", f"module {CELLS_TOP} ("]
    lines += [f"    {port}," for port in ports[:-1]] + [f"    {ports[-1]}"]
    lines += [");"] + declarations + instances + ["endmodule"]
    return "\n".join(lines) + "\n", checks


def output_checks(cell: Cell, output: str, feeding: list[str], instance: str) -> list[PinCheck]:
    """Give the pin checks of one output.

    Each data pin of a three-state output is asked for with the enable held driving, as
    its when condition states, and again held off, where OpenSTA must find no path. The
    enable pin is asked for from its driving edge (three_state_enable), and from its other
    edge (three_state_disable) where the library writes a disable group.
    """
    if output not in cell.enables:
        return [PinCheck(cell.name, pin, output, instance) for pin in feeding]
    enable, level = cell.enables[output]
    driving = "rise" if level == 1 else "fall"
    releasing = "fall" if level == 1 else "rise"

    # Ask for each data pin held driving and held off
    checks = []
    for pin in feeding:
        checks.append(PinCheck(cell.name, pin, output, instance, DATA, "any", {enable: level}))
        checks.append(PinCheck(cell.name, pin, output, instance, BLOCKED, "any", {enable: 1 - level}))

    # Ask for the enable pin from each edge
    checks.append(PinCheck(cell.name, enable, output, instance, ENABLE, driving))
    if output in cell.disables:
        checks.append(PinCheck(cell.name, enable, output, instance, DISABLE, releasing))
    return checks


def tcl_check(check: PinCheck) -> str:
    """Write one pin check as the Tcl list that pin_paths.tcl reads."""
    held = " ".join(f"{check.instance}_{pin} {level}" for pin, level in sorted(check.held.items()))
    return f"{{{check.source} {check.target} {check.start} {{{held}}}}}"


def number_or_none(text: str) -> float | None:
    """Read a finite number, or give None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_linked(fields: list[str], top: str) -> int | None:
    """Read a 'linked TOP N instances' line, or give None."""
    if len(fields) == 4 and fields[1] == top and fields[2].isdigit() and fields[3] == "instances":
        return int(fields[2])
    return None


def parse_pin_paths(output: str, checks: list[PinCheck]) -> tuple[int, list[str], list[str]]:
    """Read the pin path report and give the pins answered, each failure and a note of each disable arc."""
    failures = []
    wanted = {check.key: check for check in checks}
    answers: dict[tuple[str, str, str, str, str], float | None] = {}
    linked = None
    counted = None

    for line in output.splitlines():
        fields = line.split()
        if not fields:
            continue
        problem = tool_line("sta", line)
        if problem:
            failures.append(problem)
            continue

        # Read the link and closing lines
        if fields[0] == "linked" and linked is None and parse_linked(fields, CELLS_TOP) is not None:
            linked = parse_linked(fields, CELLS_TOP)
            continue
        if fields[0] == "checked" and counted is None and len(fields) == 2 and fields[1].isdigit():
            counted = int(fields[1])
            continue

        # Read one answer for a wanted check and edge
        if fields[0] in ("path", "nopath") and len(fields) >= 6:
            key = (fields[1], fields[2], fields[3], fields[4])
            edge = fields[5]
            check = wanted.get(key)
            if check is None or edge not in EDGES:
                failures.append(f"sta answered for a pair that was not asked: {line.strip()}")
                continue
            if (*key, edge) in answers:
                failures.append(f"sta answered twice for {check.cell} {check.what} to {check.output} ({edge})")
                continue
            if fields[0] == "nopath" and len(fields) == 6:
                answers[(*key, edge)] = None
                continue
            seconds = number_or_none(fields[7]) if len(fields) >= 8 else None
            if fields[0] == "path" and fields[6] == EDGES[edge] and seconds is not None:
                if fields[8:] != check.route:
                    failures.append(
                        f"{check.cell} {check.what} path to {check.output} runs through "
                        f"{' '.join(fields[8:])}, not {' '.join(check.route)}"
                    )
                answers[(*key, edge)] = seconds
                continue
        failures.append(f"sta printed a line that the check does not know: {line.strip()}")

    # Require every section of the report
    if linked is None:
        failures.append("the report lacks its 'linked' line, so the netlist was not linked")
    elif linked != len({check.instance for check in checks}):
        failures.append(f"sta linked {linked} instances, expected {len({check.instance for check in checks})}")
    if counted is None:
        failures.append("the report lacks its closing 'checked' line")
    elif counted != 2 * len(checks):
        failures.append(f"sta checked {counted} pin edges, expected {2 * len(checks)}")

    # Judge each check
    unanswered = set()
    notes = []
    for check in checks:
        pin = (check.instance, check.pin, check.output)
        given = {edge: (*check.key, edge) in answers for edge in EDGES}
        found = {edge: answers.get((*check.key, edge)) for edge in EDGES}
        if not all(given.values()):
            unanswered.add(pin)
            listed = ", ".join(edge for edge in EDGES if not given[edge])
            failures.append(f"sta gave no answer for {check.cell} {check.what} to {check.output} ({listed})")
            continue
        if check.kind == DISABLE:
            notes.append(disable_note(check, found))
        failures += judged(check, found)
    answered = len({(check.instance, check.pin, check.output) for check in checks} - unanswered)
    return answered, failures, notes


def judged(check: PinCheck, found: dict[str, float | None]) -> list[str]:
    """Name what is wrong with the answers of one check on both edges."""
    where = f"{check.cell} {check.what}"

    # Refuse a path through an output that its enable holds off
    if check.kind == BLOCKED:
        timed = [edge for edge, seconds in found.items() if seconds is not None]
        off = f"though {check.output} is off at that level"
        if len(timed) == len(EDGES):
            return [f"{where} still has a path to {check.output}, {off}"]
        if timed:
            return [f"{where} still has a {EDGE_WORDS[timed[0]]} path to {check.output}, {off}"]
        return []

    # Require a path on both edges
    lacking = [edge for edge, seconds in found.items() if seconds is None]
    if len(lacking) == len(EDGES):
        return [f"{where} has no path to {check.output}"]
    if lacking:
        return [f"{where} has no {EDGE_WORDS[lacking[0]]} path to {check.output}"]
    return []


def disable_note(check: PinCheck, found: dict[str, float | None]) -> str:
    """Describe what OpenSTA found for one disable arc."""
    parts = []
    for edge, seconds in found.items():
        value = "no path" if seconds is None else f"{seconds * 1e12:.1f} ps"
        parts.append(f"{DISABLE_WORDS[edge]} {value}")
    return f"{check.cell} {check.what} to {check.output}: {', '.join(parts)}"


def read_mapped(
    path: Path, library_cells: set[str], three_state: set[str] | frozenset[str] = frozenset()
) -> tuple[int | None, list[str]]:
    """Read the mapped netlist and give its cell count and each failure."""
    if not path.is_file():
        return None, [f"yosys wrote no netlist {path.name}"]
    try:
        netlist = json.loads(path.read_text())
        modules = netlist["modules"]
        module = modules[ADDER_TOP]
        ports = module["ports"]
        cells = module["cells"]
        types = Counter(cell["type"] for cell in cells.values())
    except (OSError, ValueError, KeyError, TypeError) as problem:
        return None, [f"the netlist {path.name} cannot be read: {type(problem).__name__} {problem}"]

    # Check the modules and ports
    failures = []
    for name in modules:
        if name != ADDER_TOP:
            failures.append(f"the netlist holds the module {name} besides {ADDER_TOP}")
    found = {name: (port.get("direction"), len(port.get("bits", []))) for name, port in ports.items()}
    if found != ADDER_PORTS:
        failures.append(f"the ports of {ADDER_TOP} are {found}, expected {ADDER_PORTS}")

    # Check that every cell is a library cell
    count = sum(types.values())
    if count == 0:
        failures.append(f"the mapped {ADDER_TOP} holds no cells")
    strangers = {name: number for name, number in types.items() if name not in library_cells}
    if strangers:
        listed = ", ".join(f"{name} ({number})" for name, number in sorted(strangers.items()))
        failures.append(f"{sum(strangers.values())} of {count} cells are not cells of the library: {listed}")

    # Refuse a three-state cell, whose enable the adder cannot drive
    enabled = {name: number for name, number in types.items() if name in three_state}
    if enabled:
        listed = ", ".join(f"{name} ({number})" for name, number in sorted(enabled.items()))
        share = f"{sum(enabled.values())} of {count} cells"
        failures.append(f"{share} are three-state, which {ADDER_TOP} has no enable for: {listed}")
    return count, failures


def parse_timing(output: str, mapped: int | None) -> tuple[float | None, list[str]]:
    """Read the timing report of the mapped adder and give its worst arrival in ps and each failure."""
    failures = []
    arrivals: dict[str, float | None] = {}
    linked = None
    counted = None

    for line in output.splitlines():
        fields = line.split()
        if not fields:
            continue
        problem = tool_line("sta", line)
        if problem:
            failures.append(problem)
            continue

        # Read the link and closing lines
        if fields[0] == "linked" and linked is None and parse_linked(fields, ADDER_TOP) is not None:
            linked = parse_linked(fields, ADDER_TOP)
            continue
        if fields[0] == "timed" and counted is None and len(fields) == 2 and fields[1].isdigit():
            counted = int(fields[1])
            continue

        # Read one output's worst arrival
        if fields[0] in ("arrival", "noarrival") and len(fields) >= 2 and fields[1] in ADDER_OUTPUTS:
            port = fields[1]
            if port in arrivals:
                failures.append(f"sta answered twice for {port}")
                continue
            if fields[0] == "noarrival" and len(fields) == 2:
                arrivals[port] = None
                continue
            if fields[0] == "arrival" and len(fields) == 5 and fields[2] in EDGES.values():
                seconds = number_or_none(fields[3])
                if seconds is None:
                    failures.append(f"the arrival at {port} is not a finite number: {fields[3]}")
                    arrivals[port] = None
                else:
                    arrivals[port] = seconds * 1e12
                continue
        failures.append(f"sta printed a line that the check does not know: {line.strip()}")

    # Require every section of the report
    if linked is None:
        failures.append(f"the report lacks its 'linked' line, so {ADDER_TOP} was not linked")
    elif mapped is not None and linked != mapped:
        failures.append(f"sta linked {linked} instances, but yosys mapped {mapped}")
    if counted is None:
        failures.append("the report lacks its closing 'timed' line")
    elif counted != len(ADDER_OUTPUTS):
        failures.append(f"sta timed {counted} outputs, expected {len(ADDER_OUTPUTS)}")

    # Name each output without a path and take the worst arrival
    for port in ADDER_OUTPUTS:
        if port not in arrivals:
            failures.append(f"sta gave no answer for the output {port}")
        elif arrivals[port] is None and not any(port in failure for failure in failures):
            failures.append(f"the output {port} has no path from any input")
    found = [value for value in arrivals.values() if value is not None]
    worst = max(found) if found else None
    if worst is not None and worst <= 0.0:
        failures.append(f"the worst arrival {worst:.1f} ps is not positive")
    return worst, failures


def check_pin_paths(
    library: Path, cells: list[Cell], folder: Path, sta: str
) -> tuple[int | None, list[str], list[str]]:
    """Ask OpenSTA for a path from every input pin of every cell to its output."""
    if not cells:
        return None, ["no cell could be checked"], []
    netlist, checks = cells_netlist(cells)
    (folder / "cells.v").write_text(netlist)

    # Write the calling script, which you can run again by hand
    pairs = "\n".join(f"    {tcl_check(check)}" for check in checks)
    script = folder / "pin_paths_run.tcl"
    script.write_text(
        f"# Pin path check of {library.name}\n"
        f"set library {tcl_word(library)}\n"
        f"set netlist {tcl_word(folder / 'cells.v')}\n"
        f"set top {CELLS_TOP}\n"
        f"set checks {{\n{pairs}\n}}\n"
        f"source {tcl_word(PIN_PATHS_SCRIPT)}\n"
    )

    # Run OpenSTA and read its report
    run = run_sta(script, folder / "pin_paths.log", folder, sta)
    problem = ending(run)
    if problem:
        return 0, [problem], []
    return parse_pin_paths(run.output, checks)


def check_mapping(
    library: Path, names: set[str], three_state: set[str], folder: Path, yosys: str, abc: str
) -> tuple[int | None, list[str]]:
    """Map adder4 onto the library with Yosys and ABC."""
    # Give Yosys its own temporary folder. Yosys 0.69 keeps ABC's copy of a library under
    # TMPDIR, named by the library's path, and reuses it while the copy is no older than
    # the file. A library rewritten at the same path within the same second was mapped from
    # the old copy.
    temporary = folder / YOSYS_TEMPORARY
    shutil.rmtree(temporary, ignore_errors=True)
    temporary.mkdir()
    environment = dict(os.environ, TMPDIR=str(temporary))

    # Write the synthesis script. Yosys 0.69 keeps one ABC process per run and feeds it
    # commands through a pipe, and under CI that exchange hung with both processes asleep.
    # With -exe, Yosys starts a new ABC on a script file for each call, and synth runs no
    # ABC of its own, so the one ABC call is the mapping onto the library. ABC leaves out
    # a three-state cell when it reads the library, and says so only with read_lib -w.
    mapped = folder / "adder4_mapped.v"
    mapped_json = folder / "adder4_mapped.json"
    script = folder / "adder4.ys"
    script.write_text(
        f"# Map adder4 onto {library.name}\n"
        f"read_verilog {quoted(ADDER)}\n"
        f"synth -top {ADDER_TOP} -noabc\n"
        f"abc -exe {quoted(abc)} -liberty {quoted(library)}\n"
        "opt_clean\n"
        f"stat -liberty {quoted(library)}\n"
        f"write_verilog -noattr {quoted(mapped)}\n"
        f"write_json {quoted(mapped_json)}\n"
    )

    # Run Yosys and read the mapped netlist
    run = run_tool([yosys, "-s", str(script)], folder / "yosys.log", folder, environment)
    problem = ending(run)
    if problem:
        return None, [problem]
    count, failures = read_mapped(mapped_json, names, three_state)
    if not mapped.is_file():
        failures.append(f"yosys wrote no netlist {mapped.name}")
    return count, complaints(run) + failures


def check_timing(library: Path, folder: Path, mapped: int | None, sta: str) -> tuple[float | None, list[str]]:
    """Time the mapped adder with OpenSTA."""
    script = folder / "time_mapped_run.tcl"
    script.write_text(
        f"# Mapped adder timing on {library.name}\n"
        f"set library {tcl_word(library)}\n"
        f"set netlist {tcl_word(folder / 'adder4_mapped.v')}\n"
        f"set top {ADDER_TOP}\n"
        f"set report {tcl_word(folder / 'worst_path.txt')}\n"
        f"source {tcl_word(TIME_MAPPED_SCRIPT)}\n"
    )

    # Run OpenSTA and read its report
    run = run_sta(script, folder / "time_mapped.log", folder, sta)
    problem = ending(run)
    if problem:
        return None, [problem]
    return parse_timing(run.output, mapped)


def check_library(given: str, folder: Path, sta: str, yosys: str, abc: str) -> Result:
    """Run the three parts of the check on one library."""
    library = Path(given).resolve()
    folder = folder.resolve()
    result = Result(given)

    def fail(part: str, problems: list[str]) -> None:
        for problem in problems:
            line = f"FAIL {given}: {part}: {problem}"
            result.failures.append(line)
            say(line)

    # Clear what an earlier run left
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUT_FILES:
        (folder / name).unlink(missing_ok=True)

    # Parse the library. liberty-parser raises errors of several kinds on a garbled file. A signal
    # raises the shared Interrupted, a BaseException, which passes this catch.
    say(f"{given}: reading the library")
    try:
        parsed = parse_liberty(library.read_text())
    except Exception as problem:
        text = str(problem).strip()
        first = text.splitlines()[0] if text else type(problem).__name__
        fail(LIBRARY_PART, [f"liberty-parser cannot read it ({first}), so no part was run"])
        return result

    # Read the cells
    cells = read_library(parsed)
    result.cells = len(cells.names)
    if not cells.names:
        fail(LIBRARY_PART, ["the library holds no cells, so no part was run"])
        return result
    fail(LIBRARY_PART, cells.problems)

    # Check the pin paths
    pins = sum(len(feeding) for cell in cells.cells for feeding in cell.outputs.values())
    pins += sum(len(cell.enables) for cell in cells.cells)
    say(f"{given}: pin paths of {counted(len(cells.cells), 'cell')} and {counted(pins, 'input pin')} with sta")
    result.pins, problems, result.notes = check_pin_paths(library, cells.cells, folder, sta)
    fail(PIN_PART, problems)
    for note in result.notes:
        say(f"{given}: disable arc {note}")

    # Map the adder
    say(f"{given}: mapping {ADDER_TOP} with yosys")
    result.mapped, problems = check_mapping(library, set(cells.names), cells.three_state, folder, yosys, abc)
    fail(MAPPING_PART, problems)
    if problems:
        fail(TIMING_PART, ["not run, since the mapping failed"])
        return result

    # Time the mapped adder
    say(f"{given}: timing the mapped {ADDER_TOP} with sta")
    result.worst_ps, problems = check_timing(library, folder, result.mapped, sta)
    fail(TIMING_PART, problems)
    return result


def folder_names(libraries: list[Path]) -> list[str]:
    """Name one output folder per library by the shortest path ending that tells them apart."""
    parts = [[re.sub(r"[^A-Za-z0-9._-]", "_", part) for part in path.with_suffix("").parts[1:]] for path in libraries]
    longest = max(len(names) for names in parts)
    for depth in range(1, longest + 1):
        names = ["_".join(names[-depth:]) for names in parts]
        if len(set(names)) == len(names):
            return names

    # Number the folders when the cleaned names still clash
    whole = ["_".join(names) for names in parts]
    return [f"{number}_{name}" for number, name in enumerate(whole, start=1)]


def counted(number: int, word: str) -> str:
    """Give a count with its word, in the plural unless it is one."""
    plural = word[:-1] + "ies" if word.endswith("y") else word + "s"
    return f"{number} {word if number == 1 else plural}"


def summary(result: Result) -> str:
    """Give the one line of a library's results."""
    def shown(value) -> str:
        return "none" if value is None else str(value)

    worst = "none" if result.worst_ps is None else f"{result.worst_ps:.1f} ps"
    verdict = f"failed ({counted(len(result.failures), 'failure')})" if result.failures else "passed"
    return (
        f"{result.library}: cells {shown(result.cells)}, pins checked {shown(result.pins)}, "
        f"mapped cells {shown(result.mapped)}, worst arrival {worst}, {verdict}"
    )


def refusals(libraries: list[str], output: Path) -> tuple[str, str, str]:
    """Find both tools and refuse any input the check cannot take, before anything runs."""
    seen = set()
    for given in libraries:
        path = Path(given).resolve()
        if not path.is_file():
            raise Refused(f"no library file at {given}")
        if not os.access(path, os.R_OK):
            raise Refused(f"cannot read the library {given}")
        if path in seen:
            raise Refused(f"the library {given} is named twice")
        if UNSAFE.search(str(path)):
            raise Refused(f"the path of {given} holds a brace, backslash, quote or line break")
        seen.add(path)
    if UNSAFE.search(str(output.resolve())):
        raise Refused(f"the output folder {output} holds a brace, backslash, quote or line break")

    # Find the tools
    tools = []
    for tool in ("sta", "yosys", "yosys-abc"):
        found = shutil.which(tool)
        if not found:
            raise Refused(f"{tool} is not on PATH")
        tools.append(found)

    # Make the output folder
    try:
        output.mkdir(parents=True, exist_ok=True)
        (output / REPORT).unlink(missing_ok=True)
    except OSError as problem:
        raise Refused(f"cannot write to {output}: {problem.strerror or problem}") from None
    return tools[0], tools[1], tools[2]


class Parser(argparse.ArgumentParser):
    """An argument parser that refuses in one line."""

    def error(self, message: str) -> None:
        print(f"mapping: REFUSED {message}", file=sys.stderr, flush=True)
        raise SystemExit(2)


@interrupts.command("mapping", "wrote no report", tools=())
def main(argv: list[str] | None = None) -> int:
    """Check that OpenSTA and Yosys can use each library, and report."""
    parser = Parser(prog="wearpath.mapping", description=__doc__)
    parser.add_argument("libraries", nargs="+", metavar="LIB", help="Liberty files to check")
    parser.add_argument(
        "--output", type=Path, default=Path("build/mapping"), help="folder of the report, netlists and logs"
    )
    args = parser.parse_args(argv)

    # Refuse what cannot be checked
    try:
        sta, yosys, abc = refusals(args.libraries, args.output)
        for path in PROJECT_FILES:
            if not path.is_file():
                say(f"FAIL the project file {path.relative_to(ROOT)} is missing")
                return 1
    except Refused as problem:
        print(f"mapping: REFUSED {problem}", file=sys.stderr, flush=True)
        return 2

    # Check each library in its own folder
    results = []
    names = folder_names([Path(given).resolve() for given in args.libraries])
    for given, name in zip(args.libraries, names):
        result = check_library(given, args.output / name, sta, yosys, abc)
        say(summary(result))
        results.append(result)

    # Write the report
    failed = [result for result in results if result.failures]
    if failed:
        verdict = f"{len(failed)} of {counted(len(results), 'library')} failed"
    else:
        verdict = f"{counted(len(results), 'library')} passed"
    lines = ["Mapping check report", ""]
    for result, name in zip(results, names):
        lines.append(f"{summary(result)}, files in {name}/")
        lines += [f"  disable arc {note}" for note in result.notes]
        lines += [f"  {failure}" for failure in result.failures]
    lines += ["", verdict]
    (args.output / REPORT).write_text("\n".join(lines) + "\n")
    say(f"{verdict}; report in {args.output / REPORT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
