"""SPICE deck rendering"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

DECK_FOLDER = Path(__file__).resolve().parent.parent / "decks"

# Set the step rule and the window of each point. A tenth of the output transition holds the step test's
# 0.3 % and the stored changes' noise bound since crossings are read on the cubic (Method, section Step and window).
STEP_DIVISOR = 10
WINDOW_TRANSITIONS = 5
MAX_TRIES = 5

# Take each first step this much under the guessed transition, since a shift can shorten a transition by a few percent
STEP_MARGIN = 0.97

# Give the capacitance point a longer window, since the input still draws charge while the output settles
CHARGE_WINDOW_TRANSITIONS = 10

# Break an input ramp shorter than this many steps into as many equal segments, each a
# breakpoint that ngspice must land on. The maximum step follows the output, so the
# segments and the tight truncation error below resolve a fast input edge and the
# fast inner nodes that follow it. A longer ramp already holds that many steps.
RAMP_SEGMENTS = 10

# Tighten the truncation error's factor to 0.01, against ngspice's default of 7. At 0.1 the inner
# node of buf_8 at its slowest inputs took so few steps that the 50 mV changes of
# its delays moved by up to 1.5 ps with where the time points fell.
TRUNCATION = 0.01

# Sample each output crossing at this many time points, half on each side of the crossing
# that meas found. meas keeps a time to seven digits, so the true pair may lie one over.
CROSSING_SAMPLES = 6

# Start the first edge after the operating point has settled in the source.
START_SECONDS = 20e-12

# Release an enabled output's hold over this window before the first edge, in s
HOLD_UNTIL_SECONDS = 5e-12
RELEASE_SECONDS = 10e-12

# Hold a disabled output this share of the swing away from the level that it was driven to, and
# end its disable delay where the current into it falls for good to this share of its value before
# the edge. Both are conventions that the kit does not state. They were chosen among shares of 1, 5
# and 10 % and held levels of 5, 10 and 20 % by their median error against the kit's disable tables
# (Method, section Disable delay).
DISABLE_HELD_SHARE = 0.2
DISABLE_CURRENT_SHARE = 0.05

# Step a disable edge by this many steps over its input ramp, times the step divisor over its default
DISABLE_RAMP_STEPS = 200

# Run a disable edge this long past twice its input ramp, in s
DISABLE_TAIL_SECONDS = 100e-12

# Measure an output's own capacitance over a ramp of this many steps, and integrate this many ramps
CAPACITANCE_RAMP_STEPS = 200
CAPACITANCE_WINDOW_RAMPS = 4

# Name the kinds of arc deck
MODES = ("combinational", "enable", "disable")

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
    # Run these in the first condition alone
    fresh_points: list[tuple[float, float]] = field(default_factory=list)
    # Run these in every condition but the first
    shifted_points: list[tuple[float, float]] = field(default_factory=list)
    # Run these in the first leading_conditions conditions alone
    leading_points: list[tuple[float, float]] = field(default_factory=list)
    leading_conditions: int = 0
    # Guess transitions and delays in ns, by (state, condition, point)
    guesses: dict[tuple[int, int, tuple[float, float]], tuple[float, float, float, float]] = field(default_factory=dict)
    # Measure the input charge here, in every condition
    charge_point: tuple[float, float] | None = None
    # Hold each gate source at this written shift in V, to which every condition adds its own
    source_shifts: dict[str, float] = field(default_factory=dict)
    # Fix the step in s, for both edges or as (first, second)
    fixed_step: float | tuple[float, float] | None = None
    step_divisor: float = STEP_DIVISOR
    window_transitions: float = WINDOW_TRANSITIONS
    charge_window_transitions: float = CHARGE_WINDOW_TRANSITIONS
    # Guess the first point's output transition in ns; the input slew when None.
    initial_transition: float | None = None
    # Set ngspice's trtol, the truncation error's factor
    truncation: float = TRUNCATION
    # Tell a combinational deck from a three-state enable or disable deck
    mode: str = "combinational"
    # Hold the side inputs of each edge, first then second, in a three-state deck
    edge_sides: list[dict[str, int]] = field(default_factory=list)
    # Take this capacitance in pF off every load, where the index holds the output's own capacitance
    load_offset: float = 0.0
    # Hold a disabled output this share of the swing from its driven level, and end the delay at this share of the current
    held_share: float = DISABLE_HELD_SHARE
    current_share: float = DISABLE_CURRENT_SHARE

    def entries(self) -> list[tuple[int, tuple[float, float]]]:
        """List (condition index, point) in the deck's run order, condition by condition."""
        if self.leading_points and not 1 <= self.leading_conditions <= len(self.conditions):
            raise ValueError(
                f"leading points of {self.cell_name} {self.related_pin} run in {self.leading_conditions} of "
                f"{len(self.conditions)} conditions"
            )
        every = set(self.points)
        fresh_only = set(self.fresh_points) - every
        shifted_only = set(self.shifted_points) - every
        leading_only = set(self.leading_points) - every
        found = []
        for index in range(len(self.conditions)):
            block = every | (fresh_only if index == 0 else shifted_only)
            if index < self.leading_conditions:
                block = block | leading_only
            found += [(index, point) for point in sorted(block)]
        return found

    @property
    def row_count(self) -> int:
        return len(self.states) * len(self.entries())


def neighbours(points: list[tuple[float, float]]) -> list[int]:
    """Give each point in run order the earlier point whose output transitions are likely closest.

    That is the same point in the first condition, or else the previous point
    of the same slew, or else the point of the nearest earlier slew at the
    nearest load that is no heavier. A lighter load or a faster slew gives
    shorter transitions, so the step taken from such a neighbour rarely needs
    a second try.
    """
    found = []
    for position, (slew, load) in enumerate(points):
        if (slew, load) in points[:position]:
            found.append(points.index((slew, load)))
            continue
        best = -1
        best_distance = math.inf
        for earlier in range(position):
            other_slew, other_load = points[earlier]
            distance = abs(math.log(load / other_load)) + abs(math.log(slew / other_slew))
            if other_slew == slew:
                distance -= 100.0
            if other_load > load:
                distance += 50.0
            if distance <= best_distance:
                best, best_distance = earlier, distance
        found.append(best)
    return found


def connections(ports: list[str], related_pin: str | None, output: str, side_pins: list[str]) -> str:
    """Connect the cell's ports to the bench nodes: the driven input, the output, the side inputs and the supplies."""
    nodes = []
    for port in ports:
        if port == related_pin:
            nodes.append("in")
        elif port == output:
            nodes.append("out")
        elif port in side_pins:
            nodes.append(f"side_{port}")
        elif port in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif port in ("VGND", "VNB"):
            nodes.append("0")
        else:
            nodes.append(f"open_{port}")
    return " ".join(nodes)


def bench_fields(deck: ArcDeck) -> dict:
    """Give the template fields that every arc and disable deck shares: the cell, the bench, the kit and the thresholds."""
    return dict(
        cell_name=deck.cell_name,
        flavour=deck.flavour,
        corner=deck.corner,
        related_pin=deck.related_pin,
        output=deck.output,
        subcircuit=deck.subcircuit.strip(),
        connections=connections(deck.ports, deck.related_pin, deck.output, deck.side_pins),
        side_pins=deck.side_pins,
        conditions=deck.conditions,
        model_library=deck.model_library,
        process=deck.process,
        temperature=f"{deck.temperature:g}",
        vdd=deck.vdd,
        slew_low=f"{deck.slew_low * deck.vdd:.6g}",
        slew_high=f"{deck.slew_high * deck.vdd:.6g}",
        slew_span=deck.slew_high - deck.slew_low,
        input_mid=f"{deck.input_mid * deck.vdd:.6g}",
        nmos_sources=[(name, f"{deck.source_shifts.get(name, 0.0):.6g}") for name in deck.nmos_sources],
        pmos_sources=[(name, f"{deck.source_shifts.get(name, 0.0):.6g}") for name in deck.pmos_sources],
        charge=deck.charge_point is not None,
        edge_levels=edge_levels(deck),
        start=f"{START_SECONDS:.6g}",
        truncation=f"{deck.truncation:g}",
    )


def render(deck: ArcDeck) -> str:
    """Render a deck of its mode."""
    if deck.mode == "disable":
        return render_disable(deck)
    return render_arc(deck)


def edge_levels(deck: ArcDeck) -> dict | None:
    """Give each edge of a three-state deck its side levels in V and the output's starting rail."""
    if deck.mode == "combinational":
        return None
    if len(deck.edge_sides) != 2 or any(set(sides) != set(deck.side_pins) for sides in deck.edge_sides):
        raise ValueError(f"arc deck {deck.cell_name} {deck.related_pin} needs the side levels of both edges")
    found = {}
    for name, sides in zip(("first", "second"), deck.edge_sides):
        # Start an enabled output at the rail opposite to where it goes
        rail = 0 if name == "first" else deck.vdd
        if deck.mode == "disable":
            rail = deck.vdd - rail
        found[name] = {"sides": [(pin, f"{sides[pin] * deck.vdd:.6g}") for pin in deck.side_pins], "preset": f"{rail:.6g}"}
    return found


def render_arc(deck: ArcDeck) -> str:
    """Render an arc deck; rows come back state by state in the order of deck.entries()."""
    if deck.mode not in ("combinational", "enable"):
        raise ValueError(f"arc deck {deck.cell_name} {deck.related_pin} is a {deck.mode} deck")
    entries = deck.entries()
    if not entries:
        raise ValueError(f"arc deck {deck.cell_name} {deck.related_pin} has no points")
    if deck.charge_point is not None and any((c, deck.charge_point) not in entries for c in range(len(deck.conditions))):
        raise ValueError(
            f"arc deck {deck.cell_name} {deck.related_pin} lacks its charge point {deck.charge_point} in some condition"
        )
    unknown = sorted(set(deck.source_shifts) - set(deck.nmos_sources) - set(deck.pmos_sources))
    if unknown:
        raise ValueError(f"arc deck {deck.cell_name} {deck.related_pin} shifts sources it does not alter: {', '.join(unknown)}")
    near = neighbours([point for _, point in entries])

    # Give each point a second neighbour where both lie below it on its slew, to extrapolate its window
    rows = []
    for k, (condition, point) in enumerate(entries):
        j = near[k]
        i = near[j] if j >= 0 else -1
        line = [entries[n] for n in (i, j)] if i >= 0 else []
        below = len(line) == 2 and all(c == condition and p[0] == point[0] for c, p in line)
        second = i if below and line[0][1][1] < line[1][1][1] < point[1] else -1
        shared = int(j >= 0 and entries[j][1] == point and entries[j][0] < condition)
        rows.append((point[0], point[1], j, condition, int(point == deck.charge_point), second, shared))
    guesses = []
    for state in range(len(deck.states)):
        for condition, point in entries:
            first, second, delay_first, delay_second = deck.guesses.get((state, condition, point), (0.0, 0.0, 0.0, 0.0))
            guesses.append((first, second, max(delay_first, 0.0), max(delay_second, 0.0)))

    template = environment().get_template("arc.sp.j2")
    return template.render(
        **bench_fields(deck),
        states=deck.states,
        points=rows,
        guesses=guesses,
        crossing_levels=[
            (name, f"{fraction * deck.vdd:.6g}")
            for name, fraction in (("low", deck.slew_low), ("middle", deck.output_mid), ("high", deck.slew_high))
        ],
        crossing_samples=CROSSING_SAMPLES,
        output_mid=f"{deck.output_mid * deck.vdd:.6g}",
        preset=deck.mode == "enable",
        hold_until=f"{HOLD_UNTIL_SECONDS:.6g}",
        release_at=f"{RELEASE_SECONDS:.6g}",
        # An enable deck lets the input fall in both edges, and names its input slews by edge
        edge_inputs={"first": (0, deck.vdd, "rise"), "second": (deck.vdd, 0, "fall")}
        if deck.mode == "combinational"
        else {"first": (deck.vdd, 0, "fall"), "second": (deck.vdd, 0, "fall")},
        input_keys=("input_rise", "input_fall") if deck.mode == "combinational" else ("input_first", "input_second"),
        load_offset=f"{deck.load_offset * 1e-12:.6g}" if deck.load_offset else "",
        fixed_step=(deck.fixed_step, deck.fixed_step) if isinstance(deck.fixed_step, (int, float)) else deck.fixed_step,
        initial_transition=deck.initial_transition,
        step_divisor=f"{deck.step_divisor:g}",
        window_transitions=f"{deck.window_transitions:g}",
        charge_window_transitions=f"{deck.charge_window_transitions:g}",
        max_tries=MAX_TRIES,
        step_margin=f"{STEP_MARGIN:g}",
        ramp_segments=RAMP_SEGMENTS,
        settled=f"{0.98 * deck.vdd:.6g}",
    )


def render_disable(deck: ArcDeck) -> str:
    """Render a disable deck; rows come back one a point in the order of deck.entries()."""
    if deck.mode != "disable":
        raise ValueError(f"deck {deck.cell_name} {deck.related_pin} is not a disable deck")
    entries = deck.entries()
    if not entries:
        raise ValueError(f"disable deck {deck.cell_name} {deck.related_pin} has no points")
    if len(deck.states) != 1:
        raise ValueError(f"disable deck {deck.cell_name} {deck.related_pin} needs one state, not {len(deck.states)}")
    if not 0.0 < deck.held_share < 0.5 or not 0.0 < deck.current_share < 1.0:
        raise ValueError(
            f"disable deck {deck.cell_name} {deck.related_pin} holds the output at {deck.held_share:g} of the swing and "
            f"ends at {deck.current_share:g} of the current, not within (0, 0.5) and (0, 1)"
        )
    if deck.charge_point is not None and any((c, deck.charge_point) not in entries for c in range(len(deck.conditions))):
        raise ValueError(
            f"disable deck {deck.cell_name} {deck.related_pin} lacks its charge point {deck.charge_point} in some condition"
        )
    if deck.fixed_step is not None or deck.guesses:
        raise ValueError(f"disable deck {deck.cell_name} {deck.related_pin} takes its step from the ramp alone")
    points = [(point[0], point[1], condition, int(point == deck.charge_point)) for condition, point in entries]
    template = environment().get_template("disable.sp.j2")
    return template.render(
        **bench_fields(deck),
        points=points,
        held={"first": f"{deck.held_share * deck.vdd:.6g}", "second": f"{(1.0 - deck.held_share) * deck.vdd:.6g}"},
        current_share=f"{deck.current_share:g}",
        load_offset=f"{deck.load_offset * 1e-12:.6g}",
        ramp_steps=f"{DISABLE_RAMP_STEPS * deck.step_divisor / STEP_DIVISOR:g}",
        tail=f"{DISABLE_TAIL_SECONDS:.6g}",
    )


@dataclass
class OutputCapacitanceDeck:
    """A three-state output driven by its own ramp while the cell holds it off, in every state and condition."""

    cell_name: str
    flavour: str
    corner: str
    output: str
    subcircuit: str
    ports: list[str]
    side_pins: list[str]
    states: list[dict[str, int]]
    slew: float
    model_library: str
    process: str
    temperature: float
    vdd: float
    slew_span: float
    nmos_sources: list[str]
    pmos_sources: list[str]
    conditions: tuple = CONDITIONS
    truncation: float = TRUNCATION

    @property
    def row_count(self) -> int:
        return len(self.states) * len(self.conditions)


def render_output_capacitance(deck: OutputCapacitanceDeck) -> str:
    """Render an output capacitance deck; rows come back state by state, condition by condition."""
    if not deck.states:
        raise ValueError(f"output capacitance deck {deck.cell_name} {deck.output} has no state")
    ramp = deck.slew * 1e-9 / deck.slew_span
    template = environment().get_template("output_capacitance.sp.j2")
    return template.render(
        cell_name=deck.cell_name,
        flavour=deck.flavour,
        corner=deck.corner,
        output=deck.output,
        subcircuit=deck.subcircuit.strip(),
        connections=connections(deck.ports, None, deck.output, deck.side_pins),
        side_pins=deck.side_pins,
        states=deck.states,
        conditions=deck.conditions,
        model_library=deck.model_library,
        process=deck.process,
        temperature=f"{deck.temperature:g}",
        vdd=deck.vdd,
        ramp=f"{ramp:.6g}",
        ramp_steps=CAPACITANCE_RAMP_STEPS,
        window_ramps=CAPACITANCE_WINDOW_RAMPS,
        nmos_sources=deck.nmos_sources,
        pmos_sources=deck.pmos_sources,
        start=f"{START_SECONDS:.6g}",
        truncation=f"{deck.truncation:g}",
    )
