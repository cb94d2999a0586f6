"""Path timing with OpenSTA"""

from __future__ import annotations

import math
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from wearpath.kit import InputError
from wearpath.paths import Path as TimedPath
from wearpath.tools import complaints, ending, run_sta, tcl_word

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "time_paths.tcl"
SOURCES = ROOT / "paths"

# Hold OpenSTA's load of each driver to the SPEF and pin capacitances within 0.1 fF
LOAD_LIMIT_PF = 0.0001

# Hold the arrival after the SDF round trip to the first session's within 0.1 ps
SDF_LIMIT_PS = 0.1

# Tie a stage's delay in the path report to its timing edge within the last printed digit, in ns
PRINTED_NS = 1.5e-6

# Hold a report's running time to the sum of its delays within three printed digits, in ns
SUM_NS = 3e-6

DELAYS = ("max", "min")
EDGE_SIGNS = {"rise": "^", "fall": "v"}

# Give each of OpenSTA's transitions as the rise or fall that a path report shows,
# with the three-state transitions as OpenSTA maps them
TRANSITIONS = {"^": "rise", "v": "fall", "Z1": "rise", "0Z": "rise", "Z0": "fall", "1Z": "fall"}

# Name OpenSTA's timing roles by the Liberty timing types
ROLES = {
    "combinational": "combinational",
    "tristate enable": "three_state_enable",
    "tristate disable": "three_state_disable",
}

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"

# Read the path report
POINT = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([v^])\s+(\S+)\s+\(([^()]+)\)$")
EXTERNAL = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([v^])\s+input external delay$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
PATH_LINES = (
    re.compile(r"^Startpoint: \S+ \(input port\)$"),
    re.compile(r"^Endpoint: \S+ \(output port\)$"),
    re.compile(r"^Path Group: unconstrained$"),
    re.compile(r"^\s*Delay\s+Time\s+Description$"),
    re.compile(r"^-+$"),
    re.compile(r"^\(Path is unconstrained\)$"),
)
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")

# Read the timing edges
EDGE_HEAD = re.compile(r"^(\S+) -> (\S+) ([a-z][a-z ]*[a-z])$")
EDGE_DISABLED = re.compile(r"^  Disabled by (.+)$")
EDGE_CONDITION = re.compile(r"^  Condition: (.+)$")
EDGE_ARC = re.compile(rf"^  (\S+) -> (\S+) ({NUMBER}):({NUMBER})( disabled)?$")

# Read the net report
NET_HEAD = re.compile(r"^Net (\S+)$")
NET_VALUE = re.compile(rf"^ (Pin|Wire|Total) capacitance: ({NUMBER})(?:-({NUMBER}))?$")
NET_COUNT = re.compile(r"^ Number of (drivers|loads|pins): (\d+)$")
NET_PIN = re.compile(r"^ (\S+) (.+)$")

# Read the parasitic annotation and the SDF annotation
FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
ANNOTATED = re.compile(r"^ (primary input net|primary output net|internal net|delay)\s+(\S+) -> (\S+)(?: (.*))?$")
ANNOTATION_LINES = (
    re.compile(r"^\s*Not\s*$"),
    re.compile(r"^Delay type\s+Total\s+Annotated\s+Annotated$"),
    re.compile(r"^-+$"),
    re.compile(r"^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)(\s+\d+){3}$"),
    re.compile(r"^(\s+\d+){3}$"),
    re.compile(r"^Annotated Arcs$"),
)

# Read SPEF
# Read the SDF cell types and two-value IOPATHs that the enable rewrite touches
CELLTYPE = re.compile(r'^\s*\(CELLTYPE "([^"]+)"\)\s*$')
IOPATH = re.compile(
    r"^(?P<indent>\s*)\(IOPATH (?P<input>\S+) (?P<output>\S+) (?P<rise>\([^()]*\)) (?P<fall>\([^()]*\))"
    r"(?P<more>(?: \([^()]*\))*)\)(?P<close>\)*)\s*$"
)

SPEF_UNIT = re.compile(r"^\*([CR])_UNIT\s+(\S+)\s+(\S+)$")
SPEF_NET = re.compile(rf"^\*D_NET\s+(\S+)\s+({NUMBER})$")
SPEF_CAP = re.compile(rf"^\d+\s+(\S+)\s+({NUMBER})$")
SPEF_RES = re.compile(rf"^\d+\s+(\S+)\s+(\S+)\s+({NUMBER})$")
SPEF_PORT = re.compile(r"^\S+\s+[IOB]$")
SPEF_PIN = re.compile(r"^\*([PI])\s+(\S+)\s+[IOB](?:\s+\*D\s+\S+)?$")
SPEF_UNITS = {"C": ("1", "PF"), "R": ("1", "OHM")}


class TimingError(InputError):
    """A path that cannot be timed, or a report, SPEF or library that cannot be read."""


@dataclass(frozen=True)
class Arc:
    """One cell arc of a reported path, with its timing type and state."""

    instance: str
    input: str
    output: str
    input_edge: str
    output_edge: str
    timing_type: str
    condition: str
    delay_ps: float


@dataclass(frozen=True)
class Point:
    """One pin of a path report with its edge, its delay and its time in ns."""

    pin: str
    edge: str
    delay_ns: float
    time_ns: float


@dataclass
class PathReport:
    """One reported path with its pins in order and its arrival in ns."""

    delay: str
    points: list[Point]
    arrival_ns: float

    def cell_steps(self) -> list[tuple[Point, Point]]:
        """Give each pair of pins that crosses a cell."""
        return [(a, b) for a, b in zip(self.points, self.points[1:]) if same_instance(a.pin, b.pin)]


@dataclass
class TimingEdge:
    """One timing edge between two pins of a cell as report_edges gives it."""

    source: str
    target: str
    role: str
    disabled: str = ""
    condition: str = ""
    arcs: list[tuple[str, str, float, float, bool]] = field(default_factory=list)


@dataclass
class NetReport:
    """OpenSTA's capacitances of one net in pF, each as its lowest and highest value."""

    net: str
    wire_pf: tuple[float, float]
    total_pf: tuple[float, float]
    drivers: list[str]
    loads: list[str]


@dataclass(frozen=True)
class NetLoad:
    """A driver's net load from OpenSTA against the SPEF plus the pin and port capacitances, in pF."""

    net: str
    driver: str
    reported_pf: tuple[float, float]
    expected_pf: tuple[float, float]
    wire_pf: tuple[float, float]
    spef_pf: float


@dataclass
class Timing:
    """What OpenSTA gives for one path on one library, and what the checks found."""

    path: str
    library: Path
    arrival_ps: dict[str, float]
    arcs: dict[str, list[Arc]]
    loads: list[NetLoad]
    sdf_arrival_ps: dict[str, float]
    problems: list[str]
    unannotated: list[str]

    @property
    def passed(self) -> bool:
        """Tell whether every check passed, the SDF annotation among them."""
        return not self.problems and not self.unannotated


def say(text: str) -> None:
    """Print one progress line at once."""
    print(f"timing: {text}", flush=True)


def same_instance(first: str, second: str) -> bool:
    """Tell whether two pin names belong to one instance."""
    return "/" in first and "/" in second and first.split("/")[0] == second.split("/")[0]


def number(text: str, what: str) -> float:
    """Read a finite number, or refuse it."""
    try:
        value = float(text)
    except ValueError:
        raise TimingError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TimingError(f"{what} is not finite: {text!r}")
    return value


def described(path: TimedPath) -> None:
    """Refuse a path description whose stages do not join up."""
    if not path.stages:
        raise TimingError(f"{path.name} has no stages")
    names = [path.name, path.source, path.sink, *path.ports]
    names += [part for stage in path.stages for part in (stage.instance, stage.input, stage.output)]
    for name in names:
        if not IDENTIFIER.match(name):
            raise TimingError(f"{path.name}: {name!r} is not a plain identifier")
    for stage in path.stages:
        for edge in (stage.input_edge, stage.output_edge):
            if edge not in EDGE_SIGNS:
                raise TimingError(f"{path.name}: {stage.instance} names the edge {edge!r}, not rise or fall")

    # Join each stage's output net to the next stage's input
    try:
        nets = [(path.instance(s.instance).pins[s.input], path.instance(s.instance).pins[s.output]) for s in path.stages]
    except KeyError as problem:
        raise TimingError(f"{path.name}: a stage names {problem}, which the netlist does not hold") from None
    if nets[0][0] != path.source or nets[-1][1] != path.sink:
        raise TimingError(f"{path.name}: the stages run from {nets[0][0]} to {nets[-1][1]}, not {path.source} to {path.sink}")
    for first, second, (_, out), (into, _) in zip(path.stages, path.stages[1:], nets, nets[1:]):
        if out != into:
            raise TimingError(f"{path.name}: {first.instance} drives {out}, but {second.instance} takes {into}")
        if first.output_edge != second.input_edge:
            raise TimingError(
                f"{path.name}: {first.instance} gives a {first.output_edge} edge, "
                f"but {second.instance} takes a {second.input_edge} edge"
            )


def sections(output: str, top: str, instances: int) -> dict[tuple[str, ...], list[str]]:
    """Split a session's output into its sections, refusing any line outside them that the check does not know."""
    found: dict[tuple[str, ...], list[str]] = {}
    current: tuple[str, ...] | None = None
    linked = None
    for line in output.splitlines():
        words = line.split()

        # Open and close a section
        if words[:1] == ["begin"] and len(words) > 1:
            if current is not None:
                raise TimingError(f"sta opened {' '.join(words[1:])} inside {' '.join(current)}")
            current = tuple(words[1:])
            if current in found:
                raise TimingError(f"sta printed the section {' '.join(current)} twice")
            found[current] = []
            continue
        if words[:1] == ["end"] and len(words) > 1:
            if current != tuple(words[1:]):
                raise TimingError(f"sta closed {' '.join(words[1:])}, which was not open")
            current = None
            continue
        if current is not None:
            found[current].append(line)
            continue

        # Know every line between the sections
        if not words or words[0].startswith(("Warning", "Error", "WARNING", "ERROR")):
            continue
        if words[0] == "linked" and words[1:2] == [top] and len(words) == 4 and words[3] == "instances":
            linked = int(words[2]) if words[2].isdigit() else None
            continue
        if line in ("wrote sdf", "done write", "done read"):
            continue
        raise TimingError(f"sta printed a line that the check does not know: {line.strip()}")
    if current is not None:
        raise TimingError(f"sta left the section {' '.join(current)} open")
    if linked != instances:
        raise TimingError(f"sta linked {linked} instances of {top}, expected {instances}")
    return found


def section(found: dict[tuple[str, ...], list[str]], *key: str) -> list[str]:
    """Give one section's lines, or refuse a missing section."""
    if key not in found:
        raise TimingError(f"the report lacks its section {' '.join(key)}")
    return [line for line in found[key] if not line.startswith(("Warning", "Error", "WARNING", "ERROR"))]


def parse_path(lines: list[str], delay: str, source: str, sink: str) -> PathReport:
    """Read one full path report with its input pins."""
    points: list[Point] = []
    arrival = None
    kind = None

    # Read each pin, the path type and the arrival
    for line in lines:
        if not line.strip():
            continue
        if line.strip() == "No paths found.":
            raise TimingError(f"OpenSTA finds no {delay} path with the named edges")
        typed = PATH_TYPE.match(line)
        if typed:
            kind = typed.group(1)
            continue
        point = POINT.match(line)
        if point:
            delay_ns, time_ns = number(point.group(1), "a delay"), number(point.group(2), "a time")
            points.append(Point(point.group(4), point.group(3), delay_ns, time_ns))
            continue
        reached = ARRIVAL.match(line)
        if reached:
            if arrival is not None:
                raise TimingError(f"the {delay} path gives two arrivals")
            arrival = number(reached.group(1), "the arrival")
            continue
        if EXTERNAL.match(line) or any(pattern.match(line) for pattern in PATH_LINES):
            continue
        raise TimingError(f"the {delay} path report holds a line that the check does not know: {line.strip()}")

    # Require the whole path from the source to the sink
    if kind != delay:
        raise TimingError(f"the {delay} path report gives the path type {kind}")
    if arrival is None:
        raise TimingError(f"the {delay} path report gives no arrival")
    if not points or points[0].pin != source or points[-1].pin != sink:
        ends = f"{points[0].pin} to {points[-1].pin}" if points else "nowhere"
        raise TimingError(f"the {delay} path runs from {ends}, not {source} to {sink}")
    for before, after in zip(points, points[1:]):
        if abs(before.time_ns + after.delay_ns - after.time_ns) > SUM_NS:
            raise TimingError(f"the {delay} path's times do not add up at {after.pin}")
    if abs(points[-1].time_ns - arrival) > SUM_NS:
        raise TimingError(f"the {delay} path's arrival {arrival} is not the time at {sink}")
    return PathReport(delay, points, arrival)


def parse_edges(lines: list[str], source: str, target: str) -> list[TimingEdge]:
    """Read report_edges between two pins of one cell."""
    edges: list[TimingEdge] = []
    for line in lines:
        if not line.strip():
            continue

        # Open an edge
        head = EDGE_HEAD.match(line)
        if head:
            if (head.group(1), head.group(2)) != (source, target):
                raise TimingError(f"report_edges gives {head.group(1)} -> {head.group(2)}, not {source} -> {target}")
            edges.append(TimingEdge(head.group(1), head.group(2), head.group(3)))
            continue

        # Read what OpenSTA says of the open edge and its arcs
        if not edges:
            raise TimingError(f"report_edges holds a line before its first edge: {line.strip()}")
        disabled = EDGE_DISABLED.match(line)
        condition = EDGE_CONDITION.match(line)
        arc = EDGE_ARC.match(line)
        if disabled:
            edges[-1].disabled = disabled.group(1)
        elif condition:
            edges[-1].condition = condition.group(1)
        elif arc:
            low, high = number(arc.group(3), "an edge delay"), number(arc.group(4), "an edge delay")
            edges[-1].arcs.append((arc.group(1), arc.group(2), low, high, bool(arc.group(5))))
        else:
            raise TimingError(f"report_edges holds a line that the check does not know: {line.strip()}")
    if not edges:
        raise TimingError(f"report_edges gives no edge from {source} to {target}")
    return edges


def parse_net(lines: list[str], net: str) -> NetReport:
    """Read report_net of one net."""
    values: dict[str, tuple[float, float]] = {}
    pins: dict[str, list[str]] = {}
    listing = None
    named = None
    for line in lines:
        if not line.strip():
            continue
        head = NET_HEAD.match(line)
        value = NET_VALUE.match(line)
        count = NET_COUNT.match(line)
        if head:
            named = head.group(1)
        elif value:
            low = number(value.group(2), f"the {value.group(1).lower()} capacitance of {net}")
            high = number(value.group(3), f"the {value.group(1).lower()} capacitance of {net}") if value.group(3) else low
            values[value.group(1)] = (low, high)
        elif count:
            continue
        elif line in ("Driver pins", "Load pins"):
            listing = line
            pins[listing] = []
        elif listing and NET_PIN.match(line):
            pins[listing].append(NET_PIN.match(line).group(1))
        else:
            raise TimingError(f"report_net of {net} holds a line that the check does not know: {line.strip()}")

    # Require the net's name, capacitances and drivers
    if named != net:
        raise TimingError(f"report_net names the net {named}, not {net}")
    for kind in ("Wire", "Total"):
        if kind not in values:
            raise TimingError(f"report_net of {net} gives no {kind.lower()} capacitance")
    if "Driver pins" not in pins:
        raise TimingError(f"report_net of {net} lists no driver pins")
    return NetReport(net, values["Wire"], values["Total"], pins["Driver pins"], pins.get("Load pins", []))


def parse_parasitics(lines: list[str]) -> list[str]:
    """Read report_parasitic_annotation and name each driver that the SPEF left out."""
    counts = {}
    problems = []
    for line in lines:
        if not line.strip():
            continue
        found = FOUND.match(line)
        if found:
            counts[found.group(2)] = int(found.group(1))
            if int(found.group(1)):
                problems.append(f"OpenSTA finds {found.group(1)} {found.group(2)} drivers in the SPEF")
        elif line.startswith(" ") and counts:
            problems.append(f"OpenSTA lists {line.strip()} as unannotated")
        else:
            raise TimingError(f"the parasitic annotation holds a line that the check does not know: {line.strip()}")
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise TimingError(f"the parasitic annotation gives no count of {kind} drivers")
    return problems


def parse_annotated(lines: list[str]) -> set[tuple[str, str, str]]:
    """Read report_annotated_delay's list of annotated arcs as their kind and two pins."""
    found = set()
    listed = False
    for line in lines:
        if not line.strip():
            continue
        arc = ANNOTATED.match(line)
        if arc and listed:
            found.add((arc.group(1), arc.group(2), arc.group(3)))
            continue
        if line == "Annotated Arcs":
            listed = True
        if any(pattern.match(line) for pattern in ANNOTATION_LINES):
            continue
        raise TimingError(f"the SDF annotation holds a line that the check does not know: {line.strip()}")
    if not listed:
        raise TimingError("the SDF annotation lists no annotated arcs")
    return found


def read_spef(path: Path) -> dict[str, float]:
    """Read the total ground capacitance of each net of a SPEF file in pF.

    The check reads the project's own SPEF, which has no name map and no coupling
    capacitor, and whose D_NET total is the sum of its capacitors.
    """
    try:
        text = path.read_text()
    except OSError as problem:
        raise TimingError(f"cannot read the SPEF {path}: {problem.strerror or problem}") from None

    # Walk the nets
    units: dict[str, tuple[str, str]] = {}
    totals: dict[str, float] = {}
    net = None
    part = None
    stated = 0.0
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("//")[0].strip()
        where = f"{path.name} line {index}"
        if not line:
            continue
        unit = SPEF_UNIT.match(line)
        opened = SPEF_NET.match(line)
        if unit:
            units[unit.group(1)] = (unit.group(2), unit.group(3).upper())
        elif opened:
            if net is not None:
                raise TimingError(f"{where} opens {opened.group(1)} inside {net}")
            net, part = opened.group(1), None
            if net in totals:
                raise TimingError(f"{where} gives the net {net} twice")
            stated = number(opened.group(2), f"{where} total")
            totals[net] = 0.0
        elif line in ("*CONN", "*CAP", "*RES") and net is not None:
            part = line
        elif line == "*END" and net is not None:
            if abs(totals[net] - stated) > 1e-9:
                raise TimingError(f"{where} closes {net} with capacitors of {totals[net]} pF, not its total {stated} pF")
            net = None
        elif net is None and line == "*PORTS":
            part = line
        elif net is None and line.startswith("*"):
            part = None
        elif net is None and part == "*PORTS" and SPEF_PORT.match(line):
            continue
        elif part == "*CONN" and SPEF_PIN.match(line):
            continue
        elif part == "*CAP" and SPEF_CAP.match(line):
            totals[net] += number(SPEF_CAP.match(line).group(2), f"{where} capacitor")
        elif part == "*RES" and SPEF_RES.match(line):
            continue
        else:
            raise TimingError(f"{where} holds a line that the check does not know: {line}")

    # Require closed nets and the project's units
    if net is not None:
        raise TimingError(f"{path.name} leaves the net {net} open")
    for kind, expected in SPEF_UNITS.items():
        if units.get(kind) != expected:
            raise TimingError(f"{path.name} gives *{kind}_UNIT {units.get(kind)}, not {' '.join(expected)}")
    if not totals:
        raise TimingError(f"{path.name} holds no net")
    return totals


def enable_pairs(library: Path, cells: set[str]) -> set[tuple[str, str, str]]:
    """Give each cell, input and output of the named cells that the library joins by a three_state_enable group."""
    try:
        parsed = parse_liberty(library.read_text())
    except OSError as problem:
        raise TimingError(f"cannot read the library {library}: {problem.strerror or problem}") from None
    except Exception as problem:
        # liberty-parser raises errors of several kinds on a garbled file
        text = str(problem).strip()
        raise TimingError(f"liberty-parser cannot read {library} ({text.splitlines()[0] if text else type(problem).__name__})") from None
    found = set()
    for group in parsed.get_groups("cell"):
        cell = str(group.args[0]).strip('"') if group.args else ""
        if cell not in cells:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = str(timing.get("timing_type") or "").strip('"')
                if kind.startswith("three_state_enable"):
                    found.add((cell, str(timing.get("related_pin")).strip('"'), str(pin.args[0]).strip('"')))
    return found


def six_value_enables(text: str, pairs: set[tuple[str, str, str]], where: str) -> tuple[str, int]:
    """Rewrite each two-value IOPATH of an enable arc into the six-value form, giving the text and the count.

    OpenSTA 3.1.0 writes an enable arc's Z1 and Z0 delays in the rise and fall
    places of a two-value IOPATH, and its reader takes only the 01 and 10
    places of such an IOPATH, so the arc would come back unannotated. SDF's
    six places are 01, 10, 0Z, Z1, 1Z and Z0, so the two values move to the
    fourth and sixth places.
    """
    lines = []
    count = 0
    cell = None
    for number_, line in enumerate(text.splitlines(), start=1):
        celltype = CELLTYPE.match(line)
        if celltype:
            cell = celltype.group(1)
        iopath = IOPATH.match(line)
        if iopath and (cell, iopath.group("input"), iopath.group("output")) in pairs:
            if iopath.group("more"):
                raise TimingError(f"{where} line {number_}: the enable IOPATH of {cell} has more than two values: {line.strip()}")
            line = (
                f"{iopath.group('indent')}(IOPATH {iopath.group('input')} {iopath.group('output')} () () () "
                f"{iopath.group('rise')} () {iopath.group('fall')}){iopath.group('close')}"
            )
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def read_pins(library: Path, cells: set[str]) -> dict[tuple[str, str], tuple[float, float] | None]:
    """Read the rise and fall capacitance of every pin of the named cells, None where an output gives none."""
    try:
        parsed = parse_liberty(library.read_text())
    except OSError as problem:
        raise TimingError(f"cannot read the library {library}: {problem.strerror or problem}") from None
    except Exception as problem:
        # liberty-parser raises errors of several kinds on a garbled file
        text = str(problem).strip()
        raise TimingError(f"liberty-parser cannot read {library} ({text.splitlines()[0] if text else type(problem).__name__})") from None

    # Read each pin's capacitances
    pins: dict[tuple[str, str], tuple[float, float] | None] = {}
    for group in parsed.get_groups("cell"):
        cell = str(group.args[0]).strip('"') if group.args else ""
        if cell not in cells:
            continue
        for pin in group.get_groups("pin"):
            values = {}
            for item in pin.attributes:
                if item.name in ("direction", "capacitance", "rise_capacitance", "fall_capacitance"):
                    values[item.name] = str(getattr(item.value, "value", item.value)).strip().strip('"')
            for argument in pin.args:
                name = str(argument).strip('"')
                where = f"{cell}/{name}"
                if "capacitance" not in values:
                    if values.get("direction") == "input":
                        raise TimingError(f"{library.name}: the input {where} gives no capacitance")
                    pins[(cell, name)] = None
                    continue
                plain = number(values["capacitance"], f"the capacitance of {where}")
                rise = number(values.get("rise_capacitance", str(plain)), f"the rise capacitance of {where}")
                fall = number(values.get("fall_capacitance", str(plain)), f"the fall capacitance of {where}")
                pins[(cell, name)] = (rise, fall)

    # Require every named cell
    missing = sorted(cells - {cell for cell, _ in pins})
    if missing:
        raise TimingError(f"{library.name} holds no cell {', '.join(missing)}")
    return pins


def driver_nets(path: TimedPath) -> list[tuple[str, str]]:
    """Give each net that a stage drives, with its driver pin."""
    found = []
    for stage in path.stages:
        instance = path.instance(stage.instance)
        found.append((instance.pins[stage.output], f"{stage.instance}/{stage.output}"))
    return found


def expected_load(
    path: TimedPath, net: str, spef: dict[str, float], pins: dict[tuple[str, str], tuple[float, float] | None]
) -> tuple[float, float]:
    """Give a net's load in pF as its lowest and highest over rise and fall.

    It is the SPEF's capacitance, every library pin capacitance on the net, the
    driver's own among them (as ebufn_2's Z), and the SDC's load on an output port.
    """
    if net not in spef:
        raise TimingError(f"the SPEF holds no net {net}")
    rise = fall = spef[net]

    # Add every pin on the net and the port's load
    for instance in path.instances:
        for pin, joined in instance.pins.items():
            if joined != net:
                continue
            if (instance.full_cell, pin) not in pins:
                raise TimingError(f"the library gives no pin {instance.full_cell}/{pin}")
            capacitance = pins[(instance.full_cell, pin)]
            if capacitance is not None:
                rise += capacitance[0]
                fall += capacitance[1]
    if net in path.outputs:
        rise += path.output_load_pf
        fall += path.output_load_pf
    return min(rise, fall), max(rise, fall)


def stage_arcs(report: PathReport, edges: dict[tuple[str, str], list[TimingEdge]]) -> list[Arc]:
    """Give each cell arc of a reported path with the timing type of the one enabled arc that matches it.

    The arc's edges must match, and its delay must equal the report's at the
    report's own delay kind (max or min) to the printed digit.
    """
    arcs = []
    for before, after in report.cell_steps():
        key = (before.pin, after.pin)
        if key not in edges:
            raise TimingError(f"the report gives no timing edges from {before.pin} to {after.pin}")

        # Find the enabled arcs of the path's edges
        matches = []
        for edge in edges[key]:
            if edge.disabled:
                continue
            for start, end, low, high, off in edge.arcs:
                if start not in TRANSITIONS or end not in TRANSITIONS:
                    raise TimingError(f"OpenSTA names the transition {start} -> {end}, which the check does not know")
                if off or start != before.edge or TRANSITIONS[end] != sign_edge(after.edge):
                    continue
                value = high if report.delay == "max" else low
                if abs(value - after.delay_ns) <= PRINTED_NS:
                    matches.append(edge)

        # Take the one role of the matching arcs
        roles = {edge.role for edge in matches}
        if len(roles) != 1:
            listed = ", ".join(sorted(roles)) or "none"
            raise TimingError(
                f"{before.pin} {before.edge} -> {after.pin} {after.edge} at {after.delay_ns} ns "
                f"matches the enabled arcs of roles {listed}, not one"
            )
        role = roles.pop()
        if role not in ROLES:
            raise TimingError(f"OpenSTA names the role {role!r}, which the check does not know")
        instance, input_pin = before.pin.split("/")
        arcs.append(
            Arc(
                instance,
                input_pin,
                after.pin.split("/")[1],
                sign_edge(before.edge),
                sign_edge(after.edge),
                ROLES[role],
                matches[0].condition,
                after.delay_ns * 1000.0,
            )
        )
    return arcs


def sign_edge(sign: str) -> str:
    """Name the edge of a report's sign."""
    return "rise" if sign == "^" else "fall"


def arc_problems(path: TimedPath, arcs: list[Arc], delay: str) -> list[str]:
    """Name each reported arc that differs from the path's stages."""
    problems = []
    wanted = [(s.instance, s.input, s.output, s.input_edge, s.output_edge, s.timing_type) for s in path.stages]
    found = [(a.instance, a.input, a.output, a.input_edge, a.output_edge, a.timing_type) for a in arcs]
    if len(found) != len(wanted):
        problems.append(f"the {delay} path crosses {len(found)} cells, but {path.name} has {len(wanted)} stages")
    for position, (given, stage) in enumerate(zip(found, wanted), start=1):
        if given != stage:
            problems.append(
                f"the {delay} path's arc {position} is {' '.join(given)}, but the stage is {' '.join(stage)}"
            )
    return problems


def load_problems(loads: list[NetLoad]) -> list[str]:
    """Name each net whose load misses the SPEF plus the pin capacitances by more than the limit."""
    problems = []
    for load in loads:
        for side, reported, expected in zip(("lowest", "highest"), load.reported_pf, load.expected_pf):
            if abs(reported - expected) > LOAD_LIMIT_PF:
                problems.append(
                    f"OpenSTA's {side} load of {load.net} (driven by {load.driver}) is {reported * 1000:.4f} fF, "
                    f"but the SPEF and pins give {expected * 1000:.4f} fF"
                )
        for side, wire in zip(("lowest", "highest"), load.wire_pf):
            if abs(wire - load.spef_pf) > LOAD_LIMIT_PF:
                problems.append(
                    f"OpenSTA's {side} wire capacitance of {load.net} is {wire * 1000:.4f} fF, "
                    f"but the SPEF gives {load.spef_pf * 1000:.4f} fF"
                )
    return problems


def sdf_problems(arrival_ps: dict[str, float], sdf_arrival_ps: dict[str, float]) -> list[str]:
    """Name each arrival that the SDF round trip moves by more than the limit."""
    problems = []
    for delay in DELAYS:
        gap = sdf_arrival_ps[delay] - arrival_ps[delay]
        if abs(gap) > SDF_LIMIT_PS:
            problems.append(
                f"the {delay} arrival after the SDF round trip is {sdf_arrival_ps[delay]:.4f} ps, "
                f"{gap:+.4f} ps from {arrival_ps[delay]:.4f} ps"
            )
    return problems


def unannotated_arcs(report: PathReport, annotated: set[tuple[str, str, str]]) -> list[str]:
    """Name each arc of a path that the SDF left unannotated, so that OpenSTA took it from the library."""
    have = {(source, target) for _, source, target in annotated}
    steps = zip(report.points, report.points[1:])
    return [f"{before.pin} -> {after.pin}" for before, after in steps if (before.pin, after.pin) not in have]


def files(path: TimedPath, library: Path, folder: Path, sources: Path) -> dict[str, Path]:
    """Name every file of one path's sessions."""
    return {
        "library": library,
        "netlist": sources / f"{path.name}.v",
        "spef": sources / f"{path.name}.spef",
        "sdc": sources / f"{path.name}.sdc",
        "sdf": folder / f"{path.name}.sdf",
        "script": SCRIPT,
    }


def session_script(path: TimedPath, library: Path, folder: Path, sources: Path, mode: str) -> Path:
    """Write the calling script of one OpenSTA session."""
    throughs = " ".join(f"{{{stage.input_edge} {stage.instance}/{stage.input}}}" for stage in path.stages)
    stages = " ".join(f"{{{stage.instance}/{stage.input} {stage.instance}/{stage.output}}}" for stage in path.stages)
    nets = " ".join(net for net, _ in driver_nets(path))
    script = folder / f"{path.name}_{mode}.tcl"
    try:
        words = {name: tcl_word(file) for name, file in files(path, library, folder, sources).items()}
    except ValueError as problem:
        raise TimingError(str(problem)) from None
    script.write_text(
        f"# {path.title} timing on {library.name}, {mode} session\n"
        f"set library {words['library']}\n"
        f"set netlist {words['netlist']}\n"
        f"set top {path.name}\n"
        f"set spef {words['spef']}\n"
        f"set sdc {words['sdc']}\n"
        f"set sdf {words['sdf']}\n"
        f"set mode {mode}\n"
        f"set source {path.source}\n"
        f"set source_edge {path.stages[0].input_edge}\n"
        f"set sink {path.sink}\n"
        f"set sink_edge {path.stages[-1].output_edge}\n"
        f"set throughs {{{throughs}}}\n"
        f"set stages {{{stages}}}\n"
        f"set nets {{{nets}}}\n"
        f"source {words['script']}\n"
    )
    return script


def session(path: TimedPath, library: Path, folder: Path, sources: Path, mode: str, sta: str):
    """Run one OpenSTA session and give its sections and each warning or error."""
    script = session_script(path, library, folder, sources, mode)
    run = run_sta(script, folder / f"{path.name}_{mode}.log", folder, sta)
    problem = ending(run)
    if problem:
        raise TimingError(f"the {mode} session failed: {problem}")
    found = sections(run.output, path.name, len(path.instances))
    if f"done {mode}" not in run.output.splitlines():
        raise TimingError(f"the {mode} session gives no closing line")
    return found, [f"{mode} session: {line}" for line in complaints(run)]


def time_path(path: TimedPath, library: Path, folder: Path, sources: Path = SOURCES, sta: str | None = None) -> Timing:
    """Time a path on one library with OpenSTA, round-trip its SDF and check what OpenSTA reports."""
    library = Path(library).resolve()
    folder = Path(folder).resolve()
    sources = Path(sources).resolve()

    # Refuse what cannot be timed
    described(path)
    sta = sta or shutil.which("sta")
    if not sta:
        raise TimingError("sta is not on PATH")
    if not library.is_file() or not os.access(library, os.R_OK):
        raise TimingError(f"cannot read the library {library}")
    named = files(path, library, folder, sources)
    for kind in ("netlist", "sdc", "spef"):
        if not named[kind].is_file():
            raise TimingError(f"no {named[kind].name} in {sources}")
    if not SCRIPT.is_file():
        raise TimingError(f"the project file {SCRIPT.relative_to(ROOT)} is missing")
    spef = read_spef(named["spef"])
    pins = read_pins(library, {instance.full_cell for instance in path.instances})

    # Clear what an earlier run left
    folder.mkdir(parents=True, exist_ok=True)
    for mode in ("write", "read"):
        for suffix in (".tcl", ".log"):
            (folder / f"{path.name}_{mode}{suffix}").unlink(missing_ok=True)
    sdf = named["sdf"]
    sdf.unlink(missing_ok=True)

    # Time the path and write the SDF
    say(f"{path.name} on {library}: timing and writing the SDF")
    found, problems = session(path, library, folder, sources, "write", sta)
    problems += parse_parasitics(section(found, "parasitics"))
    reports = {delay: parse_path(section(found, "path", delay), delay, path.source, path.sink) for delay in DELAYS}
    edges = {}
    for stage in path.stages:
        source, target = f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}"
        edges[(source, target)] = parse_edges(section(found, "edges", source, target), stage.input, stage.output)
    arcs = {delay: stage_arcs(reports[delay], edges) for delay in DELAYS}
    for delay in DELAYS:
        problems += arc_problems(path, arcs[delay], delay)

    # Hold each driver's load to the SPEF and the pin capacitances
    loads = []
    for net, driver in driver_nets(path):
        report = parse_net(section(found, "net", net), net)
        if driver not in report.drivers:
            problems.append(f"report_net does not list {driver} as a driver of {net}")
        expected = expected_load(path, net, spef, pins)
        loads.append(NetLoad(net, driver, report.total_pf, expected, report.wire_pf, spef[net]))
    problems += load_problems(loads)
    if not sdf.is_file():
        raise TimingError(f"OpenSTA wrote no SDF {sdf}")

    # Put each enable arc's delays where OpenSTA's reader takes them
    pairs = enable_pairs(library, {instance.full_cell for instance in path.instances})
    enables = sum(1 for instance in path.instances for cell, _, _ in pairs if cell == instance.full_cell)
    text, count = six_value_enables(sdf.read_text(), pairs, str(sdf))
    if count != enables:
        raise TimingError(f"{sdf} holds {count} enable IOPATHs where the netlist's cells have {enables} enable arcs")
    sdf.write_text(text)

    # Read the SDF back in a new session
    say(f"{path.name} on {library}: reading the SDF back")
    found, complained = session(path, library, folder, sources, "read", sta)
    problems += complained + parse_parasitics(section(found, "parasitics"))
    again = {delay: parse_path(section(found, "path", delay), delay, path.source, path.sink) for delay in DELAYS}
    arrival = {delay: reports[delay].arrival_ns * 1000.0 for delay in DELAYS}
    sdf_arrival = {delay: again[delay].arrival_ns * 1000.0 for delay in DELAYS}
    problems += sdf_problems(arrival, sdf_arrival)
    annotated = parse_annotated(section(found, "annotation"))
    unannotated = [arc for delay in DELAYS for arc in unannotated_arcs(again[delay], annotated)]
    problems = list(dict.fromkeys(problems))
    unannotated = list(dict.fromkeys(unannotated))

    # Report the arrivals and every failure
    for delay in DELAYS:
        say(f"{path.name} {delay} arrival {arrival[delay]:.3f} ps, after the SDF {sdf_arrival[delay]:.3f} ps")
    for problem in problems:
        say(f"FAIL {path.name} on {library}: {problem}")
    for arc in unannotated:
        say(f"FAIL {path.name} on {library}: the SDF annotates no delay of {arc}, so OpenSTA took it from the library")
    return Timing(path.name, library, arrival, arcs, loads, sdf_arrival, problems, unannotated)
