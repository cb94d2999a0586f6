"""SPICE deck rendering"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

DECK_FOLDER = Path(__file__).resolve().parent.parent / "decks"

# Set the step rule and the window of each point.
STEP_DIVISOR = 15
WINDOW_TRANSITIONS = 10
MAX_TRIES = 5

# Start the first edge after the operating point has settled in the source.
START_SECONDS = 20e-12

# Name the conditions of a characterisation deck: (name, NMOS shift V, PMOS shift V).
FRESH = ("fresh", 0.0, 0.0)
NMOS_50 = ("nmos50", 0.05, 0.0)
PMOS_50 = ("pmos50", 0.0, 0.05)
CONDITIONS = (FRESH, NMOS_50, PMOS_50)


def environment() -> jinja2.Environment:
    """Load the deck templates with strict undefined names."""
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(DECK_FOLDER)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


@dataclass
class ArcDeck:
    """Everything one arc deck needs, in the kit's units (ns, pF, V)."""

    cell_name: str
    flavour: str
    corner: str
    related_pin: str
    output: str
    subcircuit: str
    ports: list[str]
    side_pins: list[str]
    states: list[dict[str, int]]
    points: list[tuple[float, float]]
    model_library: str
    process: str
    temperature: float
    vdd: float
    slew_low: float
    slew_high: float
    input_mid: float
    output_mid: float
    nmos_sources: list[str]
    pmos_sources: list[str]
    conditions: tuple = CONDITIONS
    charge: bool = False
    fixed_step: float | None = None
    # Guess the first point's output transition in ns; the input slew when None.
    initial_transition: float | None = None
    order: list[int] = field(default_factory=list)

    @property
    def row_count(self) -> int:
        return len(self.states) * len(self.conditions) * len(self.points)


def order_points(points: list[tuple[float, float]]) -> tuple[list[int], list[int]]:
    """Sort points by slew then load, and give each the neighbour simulated before it.

    The neighbour is the previous point of the same slew, or else the point of
    the nearest earlier slew at the nearest load, so that its output transition
    is close to the one that the point will show.
    """
    order = sorted(range(len(points)), key=lambda i: (points[i][0], points[i][1]))
    neighbours = []
    for position, index in enumerate(order):
        slew, load = points[index]
        best = -1
        best_distance = math.inf
        for earlier in range(position):
            other_slew, other_load = points[order[earlier]]
            distance = abs(math.log(load / other_load)) + abs(math.log(slew / other_slew))
            if other_slew == slew:
                distance -= 100.0
            if distance <= best_distance:
                best, best_distance = earlier, distance
        neighbours.append(best)
    return order, neighbours


def render_arc(deck: ArcDeck) -> str:
    """Render an arc deck; rows come back in the deck's point order."""
    if not deck.points:
        raise ValueError(f"arc deck {deck.cell_name} {deck.related_pin} has no points")
    order, neighbours = order_points(deck.points)
    deck.order = order
    ordered = [(deck.points[i][0], deck.points[i][1], neighbours[k]) for k, i in enumerate(order)]

    # Connect the cell's ports to the bench nodes.
    nodes = []
    for port in deck.ports:
        if port == deck.related_pin:
            nodes.append("in")
        elif port == deck.output:
            nodes.append("out")
        elif port in deck.side_pins:
            nodes.append(f"side_{port}")
        elif port in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif port in ("VGND", "VNB"):
            nodes.append("0")
        else:
            nodes.append(f"open_{port}")

    template = environment().get_template("arc.sp.j2")
    return template.render(
        cell_name=deck.cell_name,
        flavour=deck.flavour,
        corner=deck.corner,
        related_pin=deck.related_pin,
        output=deck.output,
        subcircuit=deck.subcircuit.strip(),
        connections=" ".join(nodes),
        side_pins=deck.side_pins,
        states=deck.states,
        conditions=deck.conditions,
        points=ordered,
        model_library=deck.model_library,
        process=deck.process,
        temperature=f"{deck.temperature:g}",
        vdd=deck.vdd,
        slew_low=f"{deck.slew_low * deck.vdd:.6g}",
        slew_high=f"{deck.slew_high * deck.vdd:.6g}",
        slew_span=deck.slew_high - deck.slew_low,
        input_mid=f"{deck.input_mid * deck.vdd:.6g}",
        output_mid=f"{deck.output_mid * deck.vdd:.6g}",
        nmos_sources=deck.nmos_sources,
        pmos_sources=deck.pmos_sources,
        charge=deck.charge,
        fixed_step=deck.fixed_step,
        initial_transition=deck.initial_transition,
        start=f"{START_SECONDS:.6g}",
        step_divisor=STEP_DIVISOR,
        window_transitions=WINDOW_TRANSITIONS,
        max_tries=MAX_TRIES,
        settled=f"{0.98 * deck.vdd:.6g}",
    )
