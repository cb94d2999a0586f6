"""Cell characterisation"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wearpath import arcs as arcs_module
from wearpath import decks, disable, netlist
from wearpath.kit import Cell, Header, InputError, Kit
from wearpath.ngspice import Job, MeasureFailed, Runner, SimulationError
from wearpath.table import Table

# Start each axis with this many points, spaced geometrically over the kit's range
GRID_POINTS = 7
MAX_AXIS_POINTS = 12

# Add a midpoint where interpolation misses it by more than this
REFINE_PERCENT = 2.0
# Floor the allowance at 0.8 ps, the same share of signoff's 2 ps floor as 2 % is of its 5 %.
REFINE_FLOOR_NS = 0.0008

# Hold the values between points to the specification's bound, 5 % or 2 ps, whichever is larger
BOUND_PERCENT = 5.0
BOUND_FLOOR_NS = 0.002
# Split an interval, past the cap too, while a centre misses more than this share of the bound. The centre
# is not always the worst point of its grid cell, and the table carries its step error besides.
BOUND_SHARE_AT_CENTRE = 0.75
# Stop splitting for the bound at this many points per axis, and leave out a cell that still misses
BOUND_AXIS_POINTS = 24

# Hold every stored change within 1 % of a converged second simulation's or 0.25 ps, whichever is
# larger, at the grid nodes around the points where the sensitivity check once missed through step
# noise and around buf_8's worst point. Only these nodes are simulated to that end (Method, section Crossings).
NOISE_AGREEMENT = 0.01
NOISE_FLOOR_PS = 0.25
NOISE_POINTS = (
    ("o2bb2ai_1", "B1-Y", "!A1_N&A2_N&!B2", 1.305, 0.05749),
    ("nor4_1", "D-Y", "!A&!B&!C", 1.305, 0.02273),
    ("buf_8", "A-X", "", 3.54, 2.998),
)

# Keep axis values short, so that the written index is the simulated point
SIGNIFICANT = 4

# Weigh a row of an arc not simulated yet as this many time points and as many again per ns of input slew,
# close to what the first cells' rows took. The figure only orders the decks of a round.
FIRST_ROW_POINTS = 400.0

QUANTITIES = ("delay_first", "delay_second", "transition_first", "transition_second")

# Start a three-state output's load index this far above its own capacitance, in pF, as the kit does
INDEX_ABOVE_OUTPUT_PF = 0.0005

# Hold a disable delay's first and last load index within this of each other, in ns. The held output
# makes the delay independent of the load, so any larger gap means the deck does not hold it.
DISABLE_FLAT_NS = 1e-6

# Guess these of a new point, in the order that a deck's guesses take
GUESSED = ("transition_first", "transition_second", "delay_first", "delay_second")


def rounded(value: float) -> float:
    """Round to the axis precision."""
    return float(f"{value:.{SIGNIFICANT}g}")


def geometric_axis(low: float, high: float, count: int) -> list[float]:
    """Space points geometrically from low to high."""
    return [rounded(low * (high / low) ** (k / (count - 1))) for k in range(count)]


def midpoints(axis: list[float]) -> list[float]:
    """Give the geometric midpoint of every interval."""
    return [rounded(math.sqrt(a * b)) for a, b in zip(axis, axis[1:])]


@dataclass
class ArcWork:
    """One arc under characterisation, with its grid and simulated points."""

    cell: Cell
    arc: arcs_module.Arc
    slews: list[float]
    loads: list[float]
    centre: tuple[float, float]
    # (slew, load) -> (state, condition) -> values in ns and pF
    points: dict[tuple[float, float], dict[tuple[int, str], dict[str, float]]] = field(default_factory=dict)
    # Axes whose every point is simulated in every condition
    simulated_slews: list[float] = field(default_factory=list)
    simulated_loads: list[float] = field(default_factory=list)
    # Count the time points of the arc's rows so far, to weigh its next deck
    time_points: float = 0.0
    rows_stored: int = 0
    rounds: int = 0
    done: bool = False
    rejected: str = ""
    note: str = ""
    # Take this capacitance in pF off every load index, where the index holds the output's own capacitance
    offset: float = 0.0
    # Write the tables on this load index where the arc is simulated at its first and last load alone
    index_loads: list[float] = field(default_factory=list)
    # Say why an arc whose tables are kept for its input capacitance is left out of every library
    left_out: str = ""
    # Keep the worst centre against the specification's bound as its share, slew, load and table,
    # and say where the bound is still missed at the limit
    worst_centre: tuple[float, float, float, str] = (0.0, 0.0, 0.0, "")
    bound_miss: str = ""

    @property
    def label(self) -> str:
        return f"{self.cell.base} {self.arc.label}"

    @property
    def quantities(self) -> tuple[str, ...]:
        return quantities(self.arc.timing_type)

    def missing(self, points, conditions) -> list[tuple[float, float]]:
        """List the points that lack a condition."""
        wanted = []
        for point in points:
            have = self.points.get(point, {})
            if any((state, c[0]) not in have for state in range(len(self.arc.states)) for c in conditions):
                wanted.append(point)
        return wanted

    def grid_wanted(self) -> list[tuple[float, float]]:
        """List grid points not yet simulated in every condition."""
        return self.missing([(s, l) for s in self.slews for l in self.loads], decks.CONDITIONS)

    def split_wanted(self) -> tuple[list[tuple[float, float]], list[tuple[float, float]]]:
        """Split the wanted grid points into those wanted in every condition and those simulated fresh already."""
        wanted = self.grid_wanted()
        fresh_missing = self.missing(wanted, (decks.FRESH,))
        every = [p for p in wanted if p in fresh_missing]
        shifted = [p for p in wanted if p not in fresh_missing]
        return every, shifted

    def guess(self, state: int, condition: str, point: tuple[float, float]) -> tuple[float, ...] | None:
        """Guess a point's two output transitions and two delays in ns from what is simulated already.

        A point simulated fresh gives its own fresh values. Any other point
        inside the simulated axes takes the bilinear value of its grid cell
        in its own condition. None where neither applies.
        """
        have = self.points.get(point, {})
        for name in (condition, decks.FRESH[0]):
            if (state, name) in have:
                return tuple(have[(state, name)][quantity] for quantity in GUESSED)
        slews, loads = self.simulated_slews, self.simulated_loads
        if len(slews) < 2 or len(loads) < 2:
            return None
        slew, load = point
        if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
            return None
        i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
        k = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
        x = (slew - slews[i]) / (slews[i + 1] - slews[i])
        y = (load - loads[k]) / (loads[k + 1] - loads[k])
        found = []
        for quantity in GUESSED:
            def f(s, l):
                return self.value(s, l, state, condition, quantity)

            found.append(
                (1 - x) * (1 - y) * f(slews[i], loads[k])
                + x * (1 - y) * f(slews[i + 1], loads[k])
                + (1 - x) * y * f(slews[i], loads[k + 1])
                + x * y * f(slews[i + 1], loads[k + 1])
            )
        return tuple(found)

    def centres_wanted(self) -> list[tuple[float, float]]:
        """List cell centres not yet simulated in every condition."""
        centres = [(s, l) for s in midpoints(self.slews) for l in midpoints(self.loads)]
        return self.missing(centres, decks.CONDITIONS)

    def value(self, slew: float, load: float, state: int, condition: str, quantity: str) -> float:
        return self.points[(slew, load)][(state, condition)][quantity]


def noise_share(stored_ps: float, converged_ps: float) -> float:
    """Give a stored change's distance from a converged one as a share of the noise bound."""
    return abs(stored_ps - converged_ps) / max(NOISE_AGREEMENT * abs(converged_ps), NOISE_FLOOR_PS)


def miss_ratio(predicted: float, simulated: float) -> float:
    """Compare an interpolated value with the simulated one, as a share of the allowance."""
    allowed = max(REFINE_PERCENT / 100.0 * abs(simulated), REFINE_FLOOR_NS)
    return abs(predicted - simulated) / allowed


def bound_share(predicted: float, simulated: float) -> float:
    """Compare an interpolated value with the simulated one, as a share of the specification's bound."""
    allowed = max(BOUND_PERCENT / 100.0 * abs(simulated), BOUND_FLOOR_NS)
    return abs(predicted - simulated) / allowed


def quantities(timing_type: str = "combinational") -> tuple[str, ...]:
    """Name the quantities that an arc of this type measures; a disable edge has a delay alone."""
    return QUANTITIES[:2] if timing_type == "three_state_disable" else QUANTITIES


def table_kinds(sense: str, timing_type: str = "combinational") -> dict[str, str]:
    """Name the table that each edge's delay and transition fills in a state of this sense and arc type.

    A combinational state's first edge is the input's rise. A three-state
    deck orders its edges by the output instead, so the first fills the rise
    tables whatever the sense.
    """
    rises_first = sense == "positive_unate" or timing_type != "combinational"
    first, second = ("rise", "fall") if rises_first else ("fall", "rise")
    kinds = {
        "delay_first": f"cell_{first}",
        "delay_second": f"cell_{second}",
        "transition_first": f"{first}_transition",
        "transition_second": f"{second}_transition",
    }
    return {quantity: kinds[quantity] for quantity in quantities(timing_type)}


def missed_table(sense: str, quantity: str, condition: str, timing_type: str = "combinational") -> str:
    """Name the table and condition of a miss, as the fresh cell_rise or the nmos50 change of cell_rise."""
    kinds = table_kinds(sense, timing_type)
    if condition == decks.FRESH[0]:
        return f"the fresh {kinds[quantity]}"
    return f"the {condition} change of {kinds[quantity]}"


def written_table(sense: str, quantity: str, condition: str, timing_type: str = "combinational") -> str:
    """Name the table and condition of a written value, as the fresh cell_rise or the joint cell_rise."""
    return f"the {condition} {table_kinds(sense, timing_type)[quantity]}"


def worst_centre_text(work: ArcWork) -> str:
    """Say where the worst centre of the final grid lies against the bound."""
    share, slew, load, where = work.worst_centre
    if not where:
        return "no centre judged"
    return (
        f"the worst centre, at {slew:g} ns and {load:g} pF, lies at {share:.2f} of the bound of "
        f"{BOUND_PERCENT:g} % or {BOUND_FLOOR_NS * 1e3:g} ps in {where}"
    )


def refine(work: ArcWork) -> bool:
    """Split the intervals around every cell centre that bilinear interpolation misses.

    Each centre is simulated in the three conditions and compared with the
    bilinear value of its four corners, in every side state, for both delays and
    both transitions. A miss of three quarters of the specification's bound by
    a value that a library can write splits both intervals, worst first, up to
    24 points per axis. A miss of the allowance by the fresh value or by a
    change then splits them, worst first, while the axis has fewer than 12
    points. Returns True when the grid grew.
    """
    slews, loads = work.slews, work.loads
    work.simulated_slews, work.simulated_loads = list(slews), list(loads)
    slew_mids, load_mids = midpoints(slews), midpoints(loads)
    worst = {"slew": [0.0] * len(slew_mids), "load": [0.0] * len(load_mids)}
    what = {"slew": [""] * len(slew_mids), "load": [""] * len(load_mids)}
    bound = {"slew": [0.0] * len(slew_mids), "load": [0.0] * len(load_mids)}
    bound_what = {"slew": [""] * len(slew_mids), "load": [""] * len(load_mids)}
    worst_centre = (0.0, 0.0, 0.0, "")

    # Compare every centre with its bilinear value
    for i, slew_middle in enumerate(slew_mids):
        x = (slew_middle - slews[i]) / (slews[i + 1] - slews[i])
        for k, load_middle in enumerate(load_mids):
            y = (load_middle - loads[k]) / (loads[k + 1] - loads[k])

            def blend(f):
                return (
                    (1 - x) * (1 - y) * f(slews[i], loads[k])
                    + x * (1 - y) * f(slews[i + 1], loads[k])
                    + (1 - x) * y * f(slews[i], loads[k + 1])
                    + x * y * f(slews[i + 1], loads[k + 1])
                )

            for state in range(len(work.arc.states)):
                sense = work.arc.states[state].sense
                for quantity in work.quantities:
                    def fresh(s, l):
                        return work.value(s, l, state, decks.FRESH[0], quantity)

                    def change(condition):
                        return lambda s, l: work.value(s, l, state, condition, quantity) - fresh(s, l)

                    # Judge the fresh value and each change by the allowance
                    judged = [(decks.FRESH[0], fresh)] + [(c[0], change(c[0])) for c in decks.CONDITIONS[1:]]
                    for condition, f in judged:
                        ratio = miss_ratio(blend(f), f(slew_middle, load_middle))
                        where = missed_table(sense, quantity, condition, work.arc.timing_type)
                        for axis, index in (("slew", i), ("load", k)):
                            if ratio > worst[axis][index]:
                                worst[axis][index], what[axis][index] = ratio, where

                    # Judge by the bound each value that a library with shifts up to 50 mV can write, as
                    # every aged value is a blend of the fresh, nmos50, pmos50 and joint values
                    shifted = [change(c[0]) for c in decks.CONDITIONS[1:]]
                    written = [(decks.FRESH[0], fresh)]
                    written += [(c[0], lambda s, l, d=d: fresh(s, l) + d(s, l)) for c, d in zip(decks.CONDITIONS[1:], shifted)]
                    written += [("joint", lambda s, l: fresh(s, l) + sum(d(s, l) for d in shifted))]
                    for condition, f in written:
                        share = bound_share(blend(f), f(slew_middle, load_middle))
                        where = written_table(sense, quantity, condition, work.arc.timing_type)
                        if share > worst_centre[0]:
                            worst_centre = (share, slew_middle, load_middle, where)
                        for axis, index in (("slew", i), ("load", k)):
                            if share > bound[axis][index]:
                                bound[axis][index], bound_what[axis][index] = share, where

    # Split the bound's misses, then the allowance's, worst first
    # The bound comes first, since it is the specification's and the allowance only refinement's aim.
    grew = False
    left, over = [], []
    for axis, mids, name in ((work.slews, slew_mids, "slew"), (work.loads, load_mids, "load")):
        # Keep the first and last load alone where the tables are written on another index
        if axis is work.loads and work.index_loads:
            continue
        added = set()
        for index in sorted((j for j, share in enumerate(bound[name]) if share > BOUND_SHARE_AT_CENTRE), key=lambda j: -bound[name][j]):
            if len(axis) >= BOUND_AXIS_POINTS:
                over.append((bound[name][index], f"{name} {mids[index]:g} misses {bound[name][index]:.2f} of the bound in {bound_what[name][index]}"))
                continue
            axis.append(mids[index])
            added.add(index)
        for index in sorted((j for j, ratio in enumerate(worst[name]) if ratio > 1.0), key=lambda j: -worst[name][j]):
            if index in added:
                continue
            if len(axis) >= MAX_AXIS_POINTS:
                left.append(f"{name} {mids[index]:g} misses {worst[name][index]:.2f} times its allowance in {what[name][index]}")
                continue
            axis.append(mids[index])
            added.add(index)
        grew = grew or bool(added)
        axis.sort()

    # Note the misses left, and keep the worst centre against the bound
    work.worst_centre = worst_centre
    work.note = ""
    if left:
        work.note = (
            f"refinement by the allowance of {REFINE_PERCENT:g} % or {REFINE_FLOOR_NS * 1e3:g} ps stopped at "
            f"{MAX_AXIS_POINTS} points per axis: " + "; ".join(left)
        )
    work.bound_miss = ""
    if over:
        work.bound_miss = (
            f"interpolation misses more than {BOUND_SHARE_AT_CENTRE:g} of the bound of {BOUND_PERCENT:g} % or "
            f"{BOUND_FLOOR_NS * 1e3:g} ps at {BOUND_AXIS_POINTS} points per axis in {len(over)} "
            f"interval{'s' if len(over) > 1 else ''}, the worst {max(over)[1]}"
        )
    return grew


def leave_out_bound_misses(works: list[ArcWork]) -> None:
    """Leave out every arc that is not rejected and still misses the bound, keeping a reason it had already."""
    for work in works:
        if work.bound_miss and not work.rejected:
            work.left_out = f"{work.left_out}; {work.bound_miss}" if work.left_out else f"left out of every library, since {work.bound_miss}"
            print(f"characterize: {work.label} {work.left_out}", flush=True)


def disable_load_dependence(work: ArcWork, conditions=decks.CONDITIONS) -> str:
    """Say where a disable delay differs between the first and last load, or give an empty text."""
    first, last = work.loads[0], work.loads[-1]
    for slew in work.slews:
        for condition, _, _ in conditions:
            for quantity in work.quantities:
                light = work.value(slew, first, 0, condition, quantity)
                heavy = work.value(slew, last, 0, condition, quantity)
                if not abs(heavy - light) <= DISABLE_FLAT_NS:
                    return (
                        f"the {condition} {quantity.replace('_', ' ')} at slew {slew:g} ns is {light * 1e3:.4f} ps at "
                        f"{first:g} pF and {heavy * 1e3:.4f} ps at {last:g} pF, though the held output should not feel the load"
                    )
    return ""


class Characterizer:
    """Characterise cells of one flavour and corner."""

    def __init__(self, kit: Kit, flavour: str, corner: str, runner: Runner, build: Path):
        self.kit = kit
        self.flavour = flavour
        self.corner = corner
        self.runner = runner
        self.build = Path(build)
        self.header: Header = kit.header(corner)
        self.process = corner.split("_")[0]
        self.left_out: dict[str, str] = {}
        # Keep each three-state output's own capacitance in pF by condition, by cell name and output
        self.output_capacitance: dict[tuple[str, str], dict[str, float]] = {}
        netlist.flavour(flavour)

    def arcs(self, cell: Cell) -> list[arcs_module.Arc]:
        """Derive the cell's arcs from its functions."""
        found = []
        for output in cell.outputs:
            pin = cell.pins[output]
            if pin.function is None:
                raise InputError(f"{cell.name} output {output} has no function")
            if not pin.three_state:
                found += arcs_module.arcs_for(pin.function, cell.inputs, output)
                continue

            # Give each enable and disable arc one state, whose edges the output's level tells apart
            for arc in arcs_module.three_state_arcs(pin.function, pin.three_state, cell.inputs, output):
                found.append(arc if arc.kind == "" else arcs_module.paired_edges(arc, pin.function))
        return found

    def deck(
        self, work: ArcWork, points, conditions=decks.CONDITIONS, fresh_points=(), shifted_points=(), shifts=None, **options
    ) -> decks.ArcDeck:
        """Describe the deck of one arc over some points, with its capacitance point where the deck holds it.

        The points run in every condition, the fresh points in the first
        condition alone and the shifted points in every other. The capacitance
        point is the arc's centre where it runs in every condition. Shifts in V
        by transistor name are written into the netlist's gate sources, and each
        condition adds its own shift on top of them. The options go to the deck
        as they are, such as a fixed step or a first guess of the output
        transition.
        """
        cell = work.cell
        arc = work.arc
        side = [p for p in cell.inputs if p != arc.related_pin]
        header = self.header
        if header.fraction("slew_lower_threshold_pct_rise") != header.fraction("slew_lower_threshold_pct_fall") or header.fraction(
            "slew_upper_threshold_pct_rise"
        ) != header.fraction("slew_upper_threshold_pct_fall"):
            raise InputError("rise and fall slew thresholds differ, which the arc deck does not support")
        if header.fraction("output_threshold_pct_rise") != header.fraction("output_threshold_pct_fall"):
            raise InputError("rise and fall output thresholds differ, which the arc deck does not support")
        states = [{pin: state.values.get(pin, 0) for pin in side} for state in arc.states]
        points, fresh_points = list(points), list(fresh_points)
        charge_point = work.centre if work.centre in points else None
        shifts = dict(shifts or {})
        source_shifts = {
            f"v.xdut.{netlist.source_name(t).lower()}": shifts[t.name] for t in cell.transistors if t.name in shifts
        }
        return decks.ArcDeck(
            cell_name=netlist.cell_name(cell, self.flavour),
            flavour=self.flavour,
            corner=self.corner,
            related_pin=arc.related_pin,
            output=arc.output,
            subcircuit=netlist.subcircuit(cell, self.flavour, shifts),
            source_shifts=source_shifts,
            ports=cell.ports,
            side_pins=side,
            states=states,
            points=points,
            fresh_points=fresh_points,
            shifted_points=list(shifted_points),
            charge_point=charge_point,
            model_library=str(self.kit.model_library),
            process=self.process,
            temperature=header.temperature,
            vdd=header.voltage,
            slew_low=header.fraction("slew_lower_threshold_pct_rise"),
            slew_high=header.fraction("slew_upper_threshold_pct_rise"),
            input_mid=header.fraction("input_threshold_pct_rise"),
            output_mid=header.fraction("output_threshold_pct_rise"),
            nmos_sources=netlist.sources(cell, "n"),
            pmos_sources=netlist.sources(cell, "p"),
            conditions=conditions,
            mode=arc.kind or "combinational",
            edge_sides=[{pin: sides[pin] for pin in side} for sides in arc.edges],
            load_offset=work.offset,
            **options,
        )

    def cost(self, work: ArcWork, deck: decks.ArcDeck) -> float:
        """Estimate a deck's work as transistors times time points."""
        if work.rows_stored:
            per_row = [work.time_points / work.rows_stored] * len(deck.entries())
        else:
            per_row = [FIRST_ROW_POINTS * (1.0 + slew) for _, (slew, _) in deck.entries()]
        return len(work.cell.transistors) * len(work.arc.states) * sum(per_row)

    def guesses(self, work: ArcWork, deck: decks.ArcDeck) -> dict:
        """Guess the transitions and delays of every entry that earlier rounds bracket or simulate.

        A disable deck takes its step from the input ramp and needs none.
        """
        found = {}
        if deck.mode == "disable":
            return found
        for state in range(len(work.arc.states)):
            for condition, point in deck.entries():
                guess = work.guess(state, deck.conditions[condition][0], point)
                if guess is not None:
                    found[(state, condition, point)] = guess
        return found

    def store(self, work: ArcWork, deck: decks.ArcDeck, rows: list[dict[str, float]]) -> None:
        """File the rows of a deck under their points, checking the loop order."""
        vdd = self.header.voltage
        entries = deck.entries()
        if len(rows) != len(work.arc.states) * len(entries):
            raise SimulationError(f"{work.label}: {len(rows)} rows for {len(work.arc.states)} states of {len(entries)} points")
        index = 0
        first_steps = {}
        for state_index, state in enumerate(work.arc.states):
            for position, (condition_index, (slew, load)) in enumerate(entries):
                row = rows[index]
                index += 1
                expected = (state_index, condition_index, position)
                found = (int(row["state"]), int(row["condition"]), int(row["point"]))
                if found != expected:
                    raise SimulationError(f"{work.label}: row {index} is {found}, expected {expected}")
                if not math.isclose(row["slew"], slew * 1e-9, rel_tol=1e-4) or not math.isclose(
                    row["load"], load * 1e-12, rel_tol=1e-4
                ):
                    raise SimulationError(f"{work.label}: row {index} echoes another slew or load")
                charge_here = (slew, load) == deck.charge_point

                # Check each edge's final step against its rule, on the linear transition the deck refined it by
                # A step shared with the point's first condition may lie up to the step margin over the rule.
                first_steps.setdefault((state_index, slew, load), row)
                if deck.fixed_step is None and deck.mode != "disable":
                    for edge in ("first", "second"):
                        bound, what = abs(row[f"linear_transition_{edge}"]), "transition"
                        if charge_here and row["slew"] < bound:
                            bound, what = row["slew"], "input slew"
                        limit = bound / deck.step_divisor
                        if row[f"shared_{edge}"] > 0.5:
                            first = first_steps[(state_index, slew, load)]
                            if first is row or row[f"step_{edge}"] != first[f"step_{edge}"]:
                                raise MeasureFailed(
                                    f"{work.label}: the {edge} edge at slew {slew:g} ns, load {load:g} pF claims the step "
                                    f"of its first condition but takes another"
                                )
                            limit /= decks.STEP_MARGIN
                        if row[f"step_{edge}"] > limit * 1.001:
                            raise MeasureFailed(
                                f"{work.label}: the {edge} edge's step at slew {slew:g} ns, load {load:g} pF stayed "
                                f"above 1/{deck.step_divisor:g} of its {what} after {int(row[f'tries_{edge}'])} tries"
                            )

                # Check the output against the function, or that the held output drew its driven current before the edge
                # The current into the output is positive where it was driven low and held above, so a swapped edge shows.
                if deck.mode == "disable":
                    for edge, sign in (("first", 1.0), ("second", -1.0)):
                        before, after = row[f"before_{edge}"], row[f"after_{edge}"]
                        if not sign * before > 0.0:
                            raise MeasureFailed(
                                f"{work.label}: the held output of the {edge} edge at slew {slew:g} ns, load {load:g} pF "
                                f"drew {before:.3g} A before the edge, against the sense of its driven level"
                            )
                        if not abs(after) < deck.current_share:
                            raise MeasureFailed(
                                f"{work.label}: the current into the held output of the {edge} edge at slew {slew:g} ns, "
                                f"load {load:g} pF was still {after:.3g} of its value before the edge at the end of its window"
                            )
                else:
                    rises_first = row["transition_first"] > 0
                    expected = state.sense == "positive_unate" or deck.mode == "enable"
                    if rises_first != expected or (row["transition_second"] > 0) == rises_first:
                        raise MeasureFailed(
                            f"{work.label}: in state {state.when or 'none'} the output moves against the function"
                        )
                values = {
                    "delay_first": row["delay_first"] * 1e9,
                    "delay_second": row["delay_second"] * 1e9,
                    "step_first": row["step_first"],
                    "step_second": row["step_second"],
                }
                if deck.mode != "disable":
                    values["transition_first"] = abs(row["transition_first"]) * 1e9
                    values["transition_second"] = abs(row["transition_second"]) * 1e9

                # Take the capacitance from the charge point alone, in every condition, whose step resolves the input ramp
                if charge_here:
                    if "charge_first" not in row or "charge_second" not in row:
                        raise SimulationError(f"{work.label}: row {index} at the capacitance point has no charge")
                    values["capacitance_first"] = abs(row["charge_first"]) / vdd * 1e12
                    values["capacitance_second"] = abs(row["charge_second"]) / vdd * 1e12
                condition = deck.conditions[condition_index][0]
                work.points.setdefault((slew, load), {})[(state_index, condition)] = values
                work.time_points += row["points_first"] + row["points_second"]
                work.rows_stored += 1

    def output_capacitance_deck(self, cell: Cell, output: str) -> decks.OutputCapacitanceDeck:
        """Describe the deck that drives a three-state output by a ramp while the cell holds it off.

        Every level of the other inputs that the function and three_state read
        is a state, with the output off, and the ramp's slew is the middle of
        the cell's slew axis.
        """
        pin = cell.pins[output]
        used = arcs_module.variables(pin.function) | arcs_module.variables(pin.three_state)
        states = []
        for bits in range(2 ** len(cell.inputs)):
            values = {name: (bits >> k) & 1 for k, name in enumerate(reversed(cell.inputs))}
            if all(values[name] == 0 for name in cell.inputs if name not in used):
                if arcs_module.evaluate(pin.three_state, values):
                    states.append(values)
        if not states:
            raise InputError(f"{cell.name} output {output} is never off")
        header = self.header
        slews = geometric_axis(*cell.slew_range, GRID_POINTS)
        return decks.OutputCapacitanceDeck(
            cell_name=netlist.cell_name(cell, self.flavour),
            flavour=self.flavour,
            corner=self.corner,
            output=output,
            subcircuit=netlist.subcircuit(cell, self.flavour),
            ports=cell.ports,
            side_pins=list(cell.inputs),
            states=states,
            slew=slews[GRID_POINTS // 2],
            model_library=str(self.kit.model_library),
            process=self.process,
            temperature=header.temperature,
            vdd=header.voltage,
            slew_span=header.fraction("slew_upper_threshold_pct_rise") - header.fraction("slew_lower_threshold_pct_rise"),
            nmos_sources=netlist.sources(cell, "n"),
            pmos_sources=netlist.sources(cell, "p"),
        )

    def output_capacitances(self, cells: list[Cell]) -> dict[tuple[str, str], dict[str, float]]:
        """Measure every three-state output's own capacitance in pF in each condition, the largest over states and edges."""
        wanted = [(cell, output) for cell in cells for output in cell.outputs if cell.pins[output].three_state]
        if not wanted:
            return {}
        built = [self.output_capacitance_deck(cell, output) for cell, output in wanted]
        jobs = [
            Job(f"{cell.base} {output} capacitance", decks.render_output_capacitance(deck), deck.row_count)
            for (cell, output), deck in zip(wanted, built)
        ]
        print(f"characterize: {len(jobs)} output capacitance decks", flush=True)
        found = {}
        for (cell, output), deck, result in zip(wanted, built, self.runner.run(jobs)):
            if isinstance(result, SimulationError):
                raise result
            if len(result) != deck.row_count:
                raise SimulationError(f"{cell.base} {output} capacitance: {len(result)} rows for {deck.row_count}")
            values = {}
            for index, row in enumerate(result):
                expected = (index // len(deck.conditions), index % len(deck.conditions))
                if (int(row["state"]), int(row["condition"])) != expected:
                    raise SimulationError(f"{cell.base} {output} capacitance: row {index} is out of order")
                name = deck.conditions[expected[1]][0]
                for edge in ("first", "second"):
                    value = abs(row[f"charge_{edge}"]) / deck.vdd * 1e12
                    values[name] = max(values.get(name, 0.0), value)
            for name, value in values.items():
                if not value > 0.0:
                    raise SimulationError(f"{cell.base} {output} capacitance is {value:g} pF in {name}")
            found[(cell.name, output)] = values
            print(f"characterize: {cell.base} {output} capacitance {values['fresh'] * 1e3:.4f} fF", flush=True)
        return found

    def characterize(self, names: list[str]) -> list[ArcWork]:
        """Characterise cells and return the work of every arc.

        A three-state output's own capacitance is measured first, since its
        tables index the whole net: the load index starts 0.5 fF above that
        capacitance, and each deck loads the output by the index less it.
        """
        cells = [self.kit.cell(name, self.corner) for name in names]
        self.output_capacitance = self.output_capacitances(cells)
        works = []
        for cell in cells:
            slews = geometric_axis(*cell.slew_range, GRID_POINTS)
            for arc in self.arcs(cell):
                offset = self.output_capacitance.get((cell.name, arc.output), {}).get(decks.FRESH[0], 0.0)
                lightest, heaviest = cell.output_load_range(arc.output)
                low = offset + INDEX_ABOVE_OUTPUT_PF if offset else lightest
                loads = geometric_axis(low, heaviest, GRID_POINTS)
                centre = (slews[GRID_POINTS // 2], loads[GRID_POINTS // 2])
                if arc.kind == "disable":
                    # Simulate the first and last load alone, since the held output makes the delay independent of it
                    ends = [loads[0], loads[-1]]
                    works.append(
                        ArcWork(cell, arc, list(slews), ends, (centre[0], loads[0]), offset=offset, index_loads=list(loads))
                    )
                    continue
                works.append(ArcWork(cell, arc, list(slews), list(loads), centre, offset=offset))
        print(f"characterize: {len(cells)} cells, {len(works)} arcs, {self.flavour}, {self.corner}", flush=True)

        # Simulate and refine until no arc grows
        while True:
            active = [w for w in works if not w.done and not w.rejected]
            if not active:
                break
            # Put the round's new grid points and its cell centres in one deck
            jobs, pending = [], []
            for work in active:
                every, shifted = work.split_wanted()
                centres = work.centres_wanted()
                if not every and not shifted and not centres:
                    continue
                deck = self.deck(work, every + centres, decks.CONDITIONS, shifted_points=shifted)
                deck.guesses = self.guesses(work, deck)
                text = decks.render(deck)
                jobs.append(Job(f"{work.label} round {work.rounds + 1}", text, deck.row_count))
                pending.append((work, deck))

            # Start the costliest decks first, so that no worker is left with a long one at the end
            costs = [self.cost(work, deck) for work, deck in pending]
            order = sorted(range(len(jobs)), key=lambda k: -costs[k])
            jobs = [jobs[k] for k in order]
            pending = [pending[k] for k in order]
            print(f"characterize: round with {len(jobs)} decks", flush=True)
            results = self.runner.run(jobs)
            for (work, deck), result in zip(pending, results):
                if isinstance(result, MeasureFailed):
                    work.rejected = str(result)
                    continue
                if isinstance(result, SimulationError):
                    raise result
                try:
                    self.store(work, deck, result)
                except MeasureFailed as problem:
                    work.rejected = str(problem)
            for work in active:
                if work.rejected:
                    print(f"characterize: {work.label} rejected: {work.rejected}", flush=True)
                    continue
                work.rounds += 1
                grew = refine(work)
                if not grew:
                    work.done = True
                print(
                    f"characterize: {work.label} grid {len(work.slews)}x{len(work.loads)}"
                    f"{' grows' if grew else ' done'}{'; ' + work.note if work.note else ''}",
                    flush=True,
                )

        # Judge each disable arc against the kit's tables and a second simulation
        self.judge_disable(works)

        # Leave out each arc whose values still miss the bound between points
        leave_out_bound_misses(works)

        # Leave out cells that cannot be modelled
        self.left_out = {}
        for cell in cells:
            problem = self.unmodelled(cell, [w for w in works if w.cell is cell])
            if problem:
                self.left_out[cell.name] = problem
                print(f"characterize: {cell.name} left out of the library: {problem}", flush=True)
        return works

    def judge_disable(self, works: list[ArcWork]) -> None:
        """Reject a disable arc whose delay depends on the load, and leave out one that misses the kit median or the second simulation.

        An arc left out keeps its tables in the record, since its deck gives the
        enable pin's rise capacitance, but no library writes its group.
        """
        planned = []
        for work in works:
            if work.arc.kind != "disable" or work.rejected:
                continue
            problem = disable_load_dependence(work)
            if problem:
                work.rejected = problem
                print(f"characterize: {work.label} rejected: {problem}", flush=True)
                continue
            tables = self.tables(work, 0)
            reference = self.kit.reference_tables(
                work.cell.name, self.corner, work.arc.related_pin, work.arc.output, work.arc.timing_type
            )
            medians = disable.kit_medians(tables, reference)
            point = disable.Point(work.slews[len(work.slews) // 2], work.index_loads[0], work.offset)
            sides = [{pin: sides[pin] for pin in sorted(sides)} for sides in work.arc.edges]
            planned.append((work, disable.plan(
                self.kit, self.corner, self.flavour, work.cell, work.arc.related_pin, work.arc.output, point, sides,
                disable.stored_delays(tables, point), medians,
            )))
        if not planned:
            return

        # Run the second simulations and leave out each arc that misses
        print(f"characterize: {len(planned)} disable checks", flush=True)
        verdicts = disable.run([found for _, found in planned], self.runner, self.header.voltage)
        for (work, found), verdict in zip(planned, verdicts):
            figures = ", ".join(
                f"{edge.table} {edge.stored_ps:.3f} ps against {edge.second_ps:.3f} ps" for edge in verdict.edges
            )
            print(
                f"characterize: {work.label} median error against the kit {verdict.medians['cell_rise']:.1f} % on cell_rise, "
                f"{verdict.medians['cell_fall']:.1f} % on cell_fall; second simulation at {found.point.slew_ns:g} ns: {figures}",
                flush=True,
            )
            if not verdict.passed:
                work.left_out = verdict.reason()
                print(f"characterize: {work.label} {work.left_out}", flush=True)

    def unmodelled(self, cell: Cell, works: list[ArcWork]) -> str:
        """Say why a cell cannot be modelled, or give an empty text.

        Every pin needs a rise and a fall capacitance, and every arc's values
        must meet the bound between points.
        """
        for work in works:
            if work.bound_miss and not work.rejected and work.arc.kind != "disable":
                return f"{cell.name} {work.arc.label}: {work.bound_miss}"
        for pin in cell.inputs:
            found = [[], []]
            for work in works:
                if work.arc.related_pin != pin or work.rejected:
                    continue
                for state in range(len(work.arc.states)):
                    for edge, value in enumerate(self.capacitance(work, state, decks.FRESH[0])):
                        if value is not None:
                            found[edge].append(value)
            if not found[0] or not found[1]:
                return f"{cell.name} pin {pin} has no measured {'rise' if not found[0] else 'fall'} capacitance (its arcs rejected)"
        return ""

    def capacitance(self, work: ArcWork, state: int, condition: str) -> list[float | None]:
        """Give a state's input rise and fall capacitance in pF at the arc's centre, None where its deck has no such edge.

        An enable deck lets the input fall in both edges and a disable deck lets
        it rise in both, so each gives one direction, the larger of its edges.
        """
        values = work.points[work.centre][(state, condition)]
        first, second = values["capacitance_first"], values["capacitance_second"]
        if work.arc.kind == "enable":
            return [None, max(first, second)]
        if work.arc.kind == "disable":
            return [max(first, second), None]
        return [first, second]

    def tables(self, work: ArcWork, state: int, condition: str = "fresh") -> dict[str, Table]:
        """Form the tables of one state from the first and second edges."""
        slews = np.array(work.slews)
        loads = np.array(work.index_loads or work.loads)

        # Write a delay simulated at its first load alone at every index
        def grid(quantity):
            if work.index_loads:
                return np.array([[work.value(s, work.loads[0], state, condition, quantity)] * len(loads) for s in work.slews])
            return np.array([[work.value(s, l, state, condition, quantity) for l in work.loads] for s in work.slews])

        kinds = table_kinds(work.arc.states[state].sense, work.arc.timing_type)
        return {kinds[quantity]: Table(slews, loads, grid(quantity)) for quantity in work.quantities}

    def record(self, works: list[ArcWork], command: str) -> dict:
        """Give every modelled cell's per-state tables in all three conditions, as the age stage and the library writer read them.

        Each arc keeps its axes, every point it simulated, and per state its
        tables and the capacitance point's rise and fall capacitance in every
        condition. A three-state output keeps its own capacitance, which its
        load index holds. Cells left out of the library and rejected arcs are
        not written. A disable arc left out of every library keeps its tables,
        which give its input's capacitance, and says why under left_out.
        """
        cells = []
        for cell_name in dict.fromkeys(w.cell.name for w in works):
            if cell_name in self.left_out:
                continue
            cell_works = [w for w in works if w.cell.name == cell_name and not w.rejected]
            cell = cell_works[0].cell
            arcs = []
            for work in cell_works:
                states = []
                for index, state in enumerate(work.arc.states):
                    states.append(
                        {
                            "when": state.when,
                            "sdf_cond": state.sdf_cond,
                            "sense": state.sense,
                            "tables": {
                                name: {kind: table.values.tolist() for kind, table in self.tables(work, index, name).items()}
                                for name, _, _ in decks.CONDITIONS
                            },
                            "capacitance": {name: self.capacitance(work, index, name) for name, _, _ in decks.CONDITIONS},
                        }
                    )
                entry = {
                    "related_pin": work.arc.related_pin,
                    "output": work.arc.output,
                    "timing_type": work.arc.timing_type,
                    "timing_sense": work.arc.timing_sense,
                    "slews": work.slews,
                    "loads": work.index_loads or work.loads,
                    "centre": list(work.centre),
                    "simulated": sorted([list(point) for point in work.points]),
                    "note": work.note,
                    "states": states,
                }
                if work.arc.edges:
                    entry["edge_sides"] = [dict(sides) for sides in work.arc.edges]
                if work.left_out:
                    entry["left_out"] = work.left_out
                arcs.append(entry)
            outputs = []
            for output in cell.outputs:
                heaviest = cell.output_load_range(output)[1]
                entry = {"name": output, "function": cell.pins[output].function, "max_capacitance": heaviest}
                own = self.output_capacitance.get((cell.name, output))
                if own is not None:
                    # Give the largest external load, since the index holds the output's own capacitance
                    entry["max_capacitance"] = rounded(heaviest - own[decks.FRESH[0]])
                    entry["three_state"] = cell.pins[output].three_state
                    entry["capacitance"] = {name: own[name] for name, _, _ in decks.CONDITIONS}
                    entry["load_offset"] = own[decks.FRESH[0]]
                outputs.append(entry)
            cells.append(
                {
                    "cell": cell.base,
                    "name": netlist.cell_name(cell, self.flavour),
                    "area": cell.area,
                    "inputs": cell.inputs,
                    "outputs": outputs,
                    "models": {
                        polarity: sorted({netlist.device_model(t, self.flavour)[0] for t in cell.transistors if t.polarity == polarity})
                        for polarity in ("n", "p")
                    },
                    "arcs": arcs,
                }
            )
        return {
            "flavour": self.flavour,
            "corner": self.corner,
            "command": command,
            "conditions": {name: [n_shift, p_shift] for name, n_shift, p_shift in decks.CONDITIONS},
            "cells": cells,
            "left_out": self.left_out,
        }

    def write_tables(self, record: dict, path: Path) -> None:
        """Write the record of every modelled cell's tables as JSON, for the library writer and the age stage."""
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".partial")
        partial.write_text(json.dumps(record, indent=1) + "\n")
        partial.replace(path)
