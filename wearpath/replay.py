"""Path replay in ngspice"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from wearpath import netlist
from wearpath.ageing import Shifts
from wearpath.decks import TRUNCATION, environment
from wearpath.kit import InputError, Kit
from wearpath.ngspice import SLEW_TOLERANCE, Job, Runner, SimulationError
from wearpath.paths import Path as TimedPath

# Start the source edge once the operating point has settled, and let the held sink go before it
EDGE_AT_SECONDS = 50e-12
HOLD_UNTIL_SECONDS = 20e-12
RELEASE_SECONDS = 40e-12

# Step by 0.2 ps, fine against stage delays of tens of ps
STEP_SECONDS = 0.2e-12

# Run this long after the source edge, several times the slowest path that the tables give
WINDOW_SECONDS = 3e-9

# Refuse a stage output that ends further than this share of the swing from its rail
END_ALLOWANCE = 0.05

# Read SPEF units
CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15}
RESISTANCE_UNITS = {"OHM": 1.0, "KOHM": 1e3}
UNIT = re.compile(r"^\*(C_UNIT|R_UNIT)\s+(\S+)\s+(\S+)\s*$")


class ReplayError(InputError):
    """A parasitics file, path or replay row that cannot be read."""


@dataclass
class Parasitics:
    """The resistors and capacitors of every net, in ohm and farad, by SPEF node name."""

    nets: dict[str, dict]

    def total_capacitance(self, net: str) -> float:
        return sum(value for _, value in self.nets[net]["capacitors"])


@dataclass
class Replay:
    """One age's replay: the path delay and each stage's input and output crossing from the source's, in ps."""

    age: str
    path_ps: float
    slew_ps: float
    stage_in_ps: list[float]
    stage_out_ps: list[float]
    stage_slew_ps: list[float]

    @property
    def stage_ps(self) -> list[float]:
        return [out - into for into, out in zip(self.stage_in_ps, self.stage_out_ps)]


def number(text: str, what: str) -> float:
    """Read one finite number."""
    try:
        value = float(text)
    except ValueError:
        raise ReplayError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ReplayError(f"{what} is {text!r}, not a finite number")
    return value


def read_spef(path: Path) -> Parasitics:
    """Read a SPEF file's nets, refusing any section, line or unit that the replay does not know."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise ReplayError(f"{path}: cannot read the parasitics ({problem})") from None

    # Read the header units
    units = {}
    body = []
    for number_, line in enumerate(lines, start=1):
        stripped = line.strip()
        match = UNIT.match(stripped)
        if match:
            kind, scale, unit = match.groups()
            table = CAPACITANCE_UNITS if kind == "C_UNIT" else RESISTANCE_UNITS
            if unit.upper() not in table:
                raise ReplayError(f"{path} line {number_}: unknown unit {unit}")
            units[kind] = number(scale, f"{path} line {number_} scale") * table[unit.upper()]
        elif stripped.startswith("*D_NET") or body:
            body.append((number_, stripped))
    if set(units) != {"C_UNIT", "R_UNIT"}:
        raise ReplayError(f"{path}: the header lacks *C_UNIT or *R_UNIT")

    # Read each net's sections
    nets: dict[str, dict] = {}
    net = None
    section = None
    for number_, stripped in body:
        where = f"{path} line {number_}"
        if not stripped or stripped.startswith("//"):
            continue
        fields = stripped.split()
        if fields[0] == "*D_NET":
            if net is not None or len(fields) != 3:
                raise ReplayError(f"{where}: {stripped!r} opens a net inside a net or does not name it and its capacitance")
            net = {"name": fields[1], "total": number(fields[2], where) * units["C_UNIT"], "pins": [], "capacitors": [],
                   "resistors": []}
            section = None
            continue
        if net is None:
            raise ReplayError(f"{where}: {stripped!r} lies outside a net")
        if fields[0] in ("*CONN", "*CAP", "*RES"):
            section = fields[0]
            continue
        if fields[0] == "*END":
            nets[net["name"]] = net
            net, section = None, None
            continue
        if section == "*CONN" and fields[0] in ("*I", "*P") and len(fields) >= 3:
            net["pins"].append((fields[1], fields[2]))
        elif section == "*CAP" and len(fields) == 3:
            net["capacitors"].append((fields[1], number(fields[2], where) * units["C_UNIT"]))
        elif section == "*RES" and len(fields) == 4:
            net["resistors"].append((fields[1], fields[2], number(fields[3], where) * units["R_UNIT"]))
        else:
            raise ReplayError(f"{where}: cannot read {stripped!r}")
    if net is not None:
        raise ReplayError(f"{path}: net {net['name']} has no *END")
    if not nets:
        raise ReplayError(f"{path}: no net")

    # Hold each net's total to its capacitors
    for found in nets.values():
        total = sum(value for _, value in found["capacitors"])
        if not math.isclose(total, found["total"], rel_tol=1e-6, abs_tol=1e-21):
            raise ReplayError(f"{path}: net {found['name']} totals {total:.6g} F in its capacitors, not the {found['total']:.6g} F it states")
    return Parasitics(nets)


def node(name: str) -> str:
    """Name a SPEF node as a SPICE node."""
    if not re.fullmatch(r"[A-Za-z0-9_]+(:[A-Za-z0-9_]+)?", name):
        raise ReplayError(f"the node {name!r} is not a port, an instance pin or a net node")
    return name.replace(":", "_").lower()


def render_deck(
    kit: Kit, corner: str, flavour: str, path: TimedPath, parasitics: Parasitics, ages: dict[str, Shifts]
) -> tuple[str, list[str]]:
    """Render the replay deck of one path over every age, and give the ages in row order."""
    header = kit.header(corner)
    vdd = header.voltage
    cells = {}
    for instance in path.instances:
        cells.setdefault(instance.cell, kit.cell(instance.cell, corner))

    # Check that the parasitics cover every net of the path
    missing = sorted(set(path.nets()) - set(parasitics.nets))
    if missing:
        raise ReplayError(f"the parasitics lack the nets {', '.join(missing)} of {path.title}")

    # Connect every instance pin to its SPEF node and the supplies to the rails
    instances = []
    nmos, pmos = [], []
    for instance in path.instances:
        cell = cells[instance.cell]
        nodes = []
        for port in cell.ports:
            if port in ("VPWR", "VPB"):
                nodes.append("vpwr")
            elif port in ("VGND", "VNB"):
                nodes.append("0")
            elif port in instance.pins:
                nodes.append(node(f"{instance.name}:{port}"))
            else:
                raise ReplayError(f"{instance.name} leaves the pin {port} of {cell.name} unconnected")
        instances.append((instance.name, " ".join(nodes), netlist.cell_name(cell, flavour)))
        for transistor in cell.transistors:
            name = f"v.x{instance.name}.{netlist.source_name(transistor).lower()}"
            (nmos if transistor.polarity == "n" else pmos).append(name)

    # Take every resistor and capacitor of the parasitics
    resistors, capacitors = [], []
    for net in path.nets():
        found = parasitics.nets[net]
        for first, second, value in found["resistors"]:
            resistors.append((f"{len(resistors) + 1}", node(first), node(second), f"{value:.6g}"))
        for place, value in found["capacitors"]:
            capacitors.append((f"{len(capacitors) + 1}", node(place), f"{value:.6g}"))

    # Set the source edge, the held inputs and the stages' nodes
    first = path.stages[0]
    falling = first.input_edge == "fall"
    ramp = path.input_transition_ns * 1e-9 / (header.fraction("slew_upper_threshold_pct_rise") - header.fraction("slew_lower_threshold_pct_rise"))
    low, high = header.fraction("slew_lower_threshold_pct_rise") * vdd, header.fraction("slew_upper_threshold_pct_rise") * vdd
    stages = []
    for stage in path.stages:
        stages.append({
            "input_node": node(f"{stage.instance}:{stage.input}"),
            "output_node": node(f"{stage.instance}:{stage.output}"),
            "input_edge": stage.input_edge,
            "output_edge": stage.output_edge,
            "slew_first": f"{(high if stage.input_edge == 'fall' else low):.6g}",
            "slew_second": f"{(low if stage.input_edge == 'fall' else high):.6g}",
        })
    held = [(node(port), f"{level * vdd:.6g}") for port, level in path.held.items()]
    last = path.stages[-1]
    hold = None
    if last.timing_type == "three_state_enable":
        start_level = 0.0 if last.output_edge == "rise" else vdd
        hold = {"level": f"{start_level:.6g}", "until": f"{HOLD_UNTIL_SECONDS:.6g}", "released": f"{RELEASE_SECONDS:.6g}"}
    names = list(ages)
    probes = sorted({f"v({item})" for stage in stages for item in (stage["input_node"], stage["output_node"])}
                    | {f"v({node(path.source)})", f"v({node(path.sink)})"})

    template = environment().get_template("path.sp.j2")
    text = template.render(
        title=path.title,
        flavour=flavour,
        corner=corner,
        model_library=kit.model_library,
        process=corner.split("_")[0],
        temperature=f"{header.temperature:g}",
        truncation=f"{TRUNCATION:g}",
        subcircuits=[netlist.subcircuit(cell, flavour).strip() for cell in cells.values()],
        vdd=f"{vdd:.6g}",
        source=node(path.source),
        source_start=f"{vdd if falling else 0.0:.6g}",
        source_end=f"{0.0 if falling else vdd:.6g}",
        source_edge=first.input_edge,
        edge_at=f"{EDGE_AT_SECONDS:.6g}",
        ramp_end=f"{EDGE_AT_SECONDS + ramp:.6g}",
        held=held,
        instances=instances,
        resistors=resistors,
        capacitors=capacitors,
        sink=node(path.sink),
        sink_edge=last.output_edge,
        load=f"{path.output_load_pf * 1e-12:.6g}",
        hold=hold,
        probes=probes,
        ages=[(name, ages[name].nmos_mv / 1000.0, ages[name].pmos_mv / 1000.0) for name in names],
        stages=stages,
        nmos_sources=nmos,
        pmos_sources=pmos,
        step=f"{STEP_SECONDS:.6g}",
        stop=f"{EDGE_AT_SECONDS + ramp + WINDOW_SECONDS:.6g}",
        end=f"{EDGE_AT_SECONDS + ramp + WINDOW_SECONDS - 10 * STEP_SECONDS:.6g}",
        start=f"{EDGE_AT_SECONDS:.6g}",
        slew_first=f"{high if falling else low:.6g}",
        slew_second=f"{low if falling else high:.6g}",
        input_mid=f"{header.fraction('input_threshold_pct_rise') * vdd:.6g}",
        output_mid=f"{header.fraction('output_threshold_pct_rise') * vdd:.6g}",
    )
    return text, names


def replays(rows: list[dict], names: list[str], path: TimedPath, vdd: float) -> dict[str, Replay]:
    """Read one replay an age from the deck's rows, refusing a stage that ends away from its rail."""
    if len(rows) != len(names):
        raise ReplayError(f"the replay of {path.title} gave {len(rows)} rows for {len(names)} ages")
    found = {}
    for index, (row, name) in enumerate(zip(rows, names)):
        if int(row.get("age", -1)) != index:
            raise ReplayError(f"the replay of {path.title} gave row {index} for age {row.get('age')!r}")
        keys = ["source_slew", "sink", "sink_end"] + [f"{kind}_{k}" for k in range(len(path.stages)) for kind in ("in", "out", "end", "slew")]
        for key in keys:
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ReplayError(f"the replay of {path.title} at {name} gives {key} as {value!r}")

        # Check the source's ramp against the path's input transition
        error = abs(row["source_slew"] * 1e9 - path.input_transition_ns) / path.input_transition_ns
        if not error <= SLEW_TOLERANCE:
            raise ReplayError(
                f"the replay of {path.title} at {name} ramps its source over {row['source_slew'] * 1e12:.3f} ps, "
                f"not {path.input_transition_ns * 1e3:g} ps"
            )

        # Check that each stage and the sink end at the rail of their edge
        ends = [(f"stage {k} ({stage.instance} {stage.output})", row[f"end_{k}"], stage.output_edge) for k, stage in enumerate(path.stages)]
        ends.append((f"the sink {path.sink}", row["sink_end"], path.stages[-1].output_edge))
        for what, level, edge in ends:
            rail = vdd if edge == "rise" else 0.0
            if not abs(level - rail) <= END_ALLOWANCE * vdd:
                raise ReplayError(f"the replay of {path.title} at {name}: {what} ends at {level:.4g} V, not at its {edge} rail")
        found[name] = Replay(
            name,
            row["sink"] * 1e12,
            row["source_slew"] * 1e12,
            [row[f"in_{k}"] * 1e12 for k in range(len(path.stages))],
            [row[f"out_{k}"] * 1e12 for k in range(len(path.stages))],
            [row[f"slew_{k}"] * 1e12 for k in range(len(path.stages))],
        )
    return found


def replay(kit: Kit, corner: str, flavour: str, path: TimedPath, spef: Path, ages: dict[str, Shifts], runner: Runner) -> dict[str, Replay]:
    """Replay one path at every age in one deck."""
    parasitics = read_spef(spef)
    text, names = render_deck(kit, corner, flavour, path, parasitics, ages)
    result = runner.run([Job(f"{path.title} replay", text, len(names))])[0]
    if isinstance(result, SimulationError):
        raise result
    return replays(result, names, path, kit.header(corner).voltage)
