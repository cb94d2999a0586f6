"""Timed paths"""

from __future__ import annotations

from dataclasses import dataclass, field

# Name the library of every path cell
PREFIX = "sky130_fd_sc_hd__"

# Give every wire segment this resistance in ohm and capacitance in pF, a short local route
SEGMENT_OHMS = 20.0
SEGMENT_PF = 0.0008


@dataclass(frozen=True)
class Instance:
    """One cell of a path netlist with the net on each of its pins."""

    name: str
    cell: str
    pins: dict[str, str]

    @property
    def full_cell(self) -> str:
        return PREFIX + self.cell


@dataclass(frozen=True)
class Stage:
    """One arc of a path: the instance, its input and output pin, their edges and the arc's timing type."""

    instance: str
    input: str
    output: str
    input_edge: str
    output_edge: str
    timing_type: str = "combinational"


@dataclass(frozen=True)
class Path:
    """A path netlist with its held inputs, its timed edge, its input ramp and its output load."""

    name: str
    title: str
    ports: list[str]
    instances: list[Instance]
    source: str
    sink: str
    held: dict[str, int]
    stages: list[Stage]
    input_transition_ns: float
    output_load_pf: float
    outputs: list[str] = field(default_factory=list)

    def nets(self) -> list[str]:
        """List every net that a pin of an instance touches, in order of first use."""
        found = []
        for instance in self.instances:
            for net in instance.pins.values():
                if net not in found:
                    found.append(net)
        return found

    def instance(self, name: str) -> Instance:
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise KeyError(name)


# Time the enable arc of ebufn_2 on a net that a second ebufn_2 shares while held off.
# in falls, n1 rises, n2 falls and enables u3, whose A holds Z to rise.
P2 = Path(
    name="p2",
    title="P2 enable",
    ports=["in", "b_side", "a_data", "te_other", "a_other", "out"],
    instances=[
        Instance("u1", "nand2_1", {"A": "in", "B": "b_side", "Y": "n1"}),
        Instance("u2", "inv_1", {"A": "n1", "Y": "n2"}),
        Instance("u3", "ebufn_2", {"A": "a_data", "TE_B": "n2", "Z": "out"}),
        Instance("u4", "ebufn_2", {"A": "a_other", "TE_B": "te_other", "Z": "out"}),
    ],
    source="in",
    sink="out",
    held={"b_side": 1, "a_data": 1, "te_other": 1, "a_other": 0},
    stages=[
        Stage("u1", "A", "Y", "fall", "rise"),
        Stage("u2", "A", "Y", "rise", "fall"),
        Stage("u3", "TE_B", "Z", "fall", "rise", "three_state_enable"),
    ],
    input_transition_ns=0.1,
    output_load_pf=0.01,
    outputs=["out"],
)

PATHS = {"p2": P2}
