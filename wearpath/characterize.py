"""Cell characterisation"""

from __future__ import annotations

import csv
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wearpath import arcs as arcs_module
from wearpath import decks, netlist
from wearpath.kit import Cell, Header, InputError, Kit
from wearpath.liberty import CellModel, InputPin, OutputPin, TimingGroup
from wearpath.ngspice import Job, MeasureFailed, Runner, SimulationError
from wearpath.table import Table, slowest

# Start each axis with this many points, spaced geometrically over the kit's range
GRID_POINTS = 7
MAX_AXIS_POINTS = 12

# Add a midpoint where interpolation misses it by more than this
REFINE_PERCENT = 2.0
# Floor the allowance at 0.8 ps, the same share of signoff's 2 ps floor as 2 % is of its 5 %.
REFINE_FLOOR_NS = 0.0008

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

    @property
    def label(self) -> str:
        return f"{self.cell.base} {self.arc.related_pin}-{self.arc.output}"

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


def table_kinds(sense: str) -> dict[str, str]:
    """Name the table that each edge's delay and transition fills in a state of this sense."""
    first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    return {
        "delay_first": f"cell_{first}",
        "delay_second": f"cell_{second}",
        "transition_first": f"{first}_transition",
        "transition_second": f"{second}_transition",
    }


def missed_table(sense: str, quantity: str, condition: str) -> str:
    """Name the table and condition of a miss, as the fresh cell_rise or the nmos50 change of cell_rise."""
    kinds = table_kinds(sense)
    if condition == decks.FRESH[0]:
        return f"the fresh {kinds[quantity]}"
    return f"the {condition} change of {kinds[quantity]}"


def refine(work: ArcWork) -> bool:
    """Split the intervals around every cell centre that bilinear interpolation misses.

    Each centre is simulated fresh and compared with the bilinear value of its
    four corners, in every side state, for both delays and both transitions. A
    miss splits both of its intervals, worst first, up to 12 points per axis.
    Returns True when the grid grew.
    """
    slews, loads = work.slews, work.loads
    work.simulated_slews, work.simulated_loads = list(slews), list(loads)
    slew_mids, load_mids = midpoints(slews), midpoints(loads)
    slew_worst = [0.0] * len(slew_mids)
    load_worst = [0.0] * len(load_mids)
    slew_what = [""] * len(slew_mids)
    load_what = [""] * len(load_mids)

    # Compare every centre with its bilinear value
    for i, slew_middle in enumerate(slew_mids):
        x = (slew_middle - slews[i]) / (slews[i + 1] - slews[i])
        for k, load_middle in enumerate(load_mids):
            y = (load_middle - loads[k]) / (loads[k + 1] - loads[k])
            for state in range(len(work.arc.states)):
                for quantity in QUANTITIES:
                    for condition in decks.CONDITIONS:
                        def f(s, l):
                            value = work.value(s, l, state, condition[0], quantity)
                            if condition is not decks.FRESH:
                                value -= work.value(s, l, state, decks.FRESH[0], quantity)
                            return value

                        predicted = (
                            (1 - x) * (1 - y) * f(slews[i], loads[k])
                            + x * (1 - y) * f(slews[i + 1], loads[k])
                            + (1 - x) * y * f(slews[i], loads[k + 1])
                            + x * y * f(slews[i + 1], loads[k + 1])
                        )
                        ratio = miss_ratio(predicted, f(slew_middle, load_middle))
                        what = missed_table(work.arc.states[state].sense, quantity, condition[0])
                        if ratio > slew_worst[i]:
                            slew_worst[i], slew_what[i] = ratio, what
                        if ratio > load_worst[k]:
                            load_worst[k], load_what[k] = ratio, what

    # Split missed intervals, worst first, within the cap
    grew = False
    left = []
    for axis, mids, worst, whats, name in (
        (work.slews, slew_mids, slew_worst, slew_what, "slew"), (work.loads, load_mids, load_worst, load_what, "load")
    ):
        room = MAX_AXIS_POINTS - len(axis)
        for index in sorted((j for j, ratio in enumerate(worst) if ratio > 1.0), key=lambda j: -worst[j]):
            if room <= 0:
                left.append(f"{name} {mids[index]:g} misses {worst[index]:.2f} times its allowance in {whats[index]}")
                continue
            axis.append(mids[index])
            room -= 1
            grew = True
        axis.sort()
    if left:
        work.note = (
            f"refinement stopped at {MAX_AXIS_POINTS} points per axis, with an allowance of "
            f"{REFINE_PERCENT:g} % or {REFINE_FLOOR_NS * 1e3:g} ps: " + "; ".join(left)
        )
    else:
        work.note = ""
    return grew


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
        netlist.flavour(flavour)

    def arcs(self, cell: Cell) -> list[arcs_module.Arc]:
        """Derive the cell's arcs from its functions."""
        found = []
        for output in cell.outputs:
            pin = cell.pins[output]
            if pin.function is None:
                raise InputError(f"{cell.name} output {output} has no function")
            if pin.three_state:
                raise InputError(f"{cell.name} output {output} is three-state, which this stage does not build yet")
            found += arcs_module.arcs_for(pin.function, cell.inputs, output)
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
        """Guess the transitions and delays of every entry that earlier rounds bracket or simulate."""
        found = {}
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
                if deck.fixed_step is None:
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

                # Check the output against the function
                rises_first = row["transition_first"] > 0
                if rises_first != (state.sense == "positive_unate") or (row["transition_second"] > 0) == rises_first:
                    raise MeasureFailed(
                        f"{work.label}: in state {state.when or 'none'} the output moves against the function"
                    )
                values = {
                    "delay_first": row["delay_first"] * 1e9,
                    "delay_second": row["delay_second"] * 1e9,
                    "transition_first": abs(row["transition_first"]) * 1e9,
                    "transition_second": abs(row["transition_second"]) * 1e9,
                    "step_first": row["step_first"],
                    "step_second": row["step_second"],
                }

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

    def characterize(self, names: list[str]) -> tuple[list[CellModel], list[ArcWork]]:
        """Characterise cells and return their models and the work of every arc."""
        cells = [self.kit.cell(name, self.corner) for name in names]
        works = []
        for cell in cells:
            slews = geometric_axis(*cell.slew_range, GRID_POINTS)
            loads = geometric_axis(*cell.load_range, GRID_POINTS)
            for arc in self.arcs(cell):
                centre = (slews[GRID_POINTS // 2], loads[GRID_POINTS // 2])
                works.append(ArcWork(cell, arc, list(slews), list(loads), centre))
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
                text = decks.render_arc(deck)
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

        # Leave out cells that cannot be modelled
        models = []
        self.left_out = {}
        for cell in cells:
            try:
                models.append(self.model(cell, [w for w in works if w.cell is cell]))
            except SimulationError as problem:
                self.left_out[cell.name] = str(problem)
                print(f"characterize: {cell.name} left out of the library: {problem}", flush=True)
        return models, works

    def tables(self, work: ArcWork, state: int, condition: str = "fresh") -> dict[str, Table]:
        """Form the four tables of one state from the first and second edges."""
        slews = np.array(work.slews)
        loads = np.array(work.loads)

        def grid(quantity):
            return np.array([[work.value(s, l, state, condition, quantity) for l in work.loads] for s in work.slews])

        kinds = table_kinds(work.arc.states[state].sense)
        return {kinds[quantity]: Table(slews, loads, grid(quantity)) for quantity in QUANTITIES}

    def groups(self, work: ArcWork) -> list[TimingGroup]:
        """Write one group per side state and a group without when that takes the slowest."""
        arc = work.arc
        per_state = [self.tables(work, k) for k in range(len(arc.states))]
        groups = []
        if len(arc.states) > 1:
            for state, tables in zip(arc.states, per_state):
                groups.append(
                    TimingGroup(arc.related_pin, state.sense, arc.timing_type, state.when, state.sdf_cond, **tables)
                )
        merged = {kind: slowest([tables[kind] for tables in per_state]) for kind in per_state[0]}
        groups.append(TimingGroup(arc.related_pin, arc.timing_sense, arc.timing_type, **merged))
        return groups

    def model(self, cell: Cell, works: list[ArcWork]) -> CellModel:
        """Build the Liberty model of a cell from its arcs."""
        inputs = []
        for pin in cell.inputs:
            rise = fall = 0.0
            for work in works:
                if work.arc.related_pin != pin or work.rejected:
                    continue
                point = work.points[work.centre]
                for state in range(len(work.arc.states)):
                    values = point[(state, "fresh")]
                    rise = max(rise, values["capacitance_first"])
                    fall = max(fall, values["capacitance_second"])
            if rise <= 0.0 or fall <= 0.0:
                raise SimulationError(f"{cell.name} pin {pin} has no measured capacitance (all its arcs rejected)")
            inputs.append(InputPin(pin, max(rise, fall), rise, fall))

        outputs = []
        for output in cell.outputs:
            groups = []
            for work in works:
                if work.arc.output == output and not work.rejected:
                    groups += self.groups(work)
            outputs.append(
                OutputPin(output, cell.pins[output].function, max_capacitance=cell.load_range[1], timing=groups)
            )
        notes = [f"{w.label}: {w.note}" for w in works if w.note]
        return CellModel(netlist.cell_name(cell, self.flavour), cell.area, inputs, outputs, "; ".join(notes))

    def write_tables(self, works: list[ArcWork], path: Path, command: str) -> None:
        """Write every modelled cell's per-state tables in all three conditions as JSON, for the age stage.

        Each arc keeps its axes, every point it simulated, and per state the
        four tables and the capacitance point's rise and fall capacitance in
        every condition. Cells left out of the library and rejected arcs are
        not written.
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
                    centre = work.points[work.centre]
                    states.append(
                        {
                            "when": state.when,
                            "sdf_cond": state.sdf_cond,
                            "sense": state.sense,
                            "tables": {
                                name: {kind: table.values.tolist() for kind, table in self.tables(work, index, name).items()}
                                for name, _, _ in decks.CONDITIONS
                            },
                            "capacitance": {
                                name: [centre[(index, name)]["capacitance_first"], centre[(index, name)]["capacitance_second"]]
                                for name, _, _ in decks.CONDITIONS
                            },
                        }
                    )
                arcs.append(
                    {
                        "related_pin": work.arc.related_pin,
                        "output": work.arc.output,
                        "timing_type": work.arc.timing_type,
                        "timing_sense": work.arc.timing_sense,
                        "slews": work.slews,
                        "loads": work.loads,
                        "centre": list(work.centre),
                        "simulated": sorted([list(point) for point in work.points]),
                        "note": work.note,
                        "states": states,
                    }
                )
            cells.append(
                {
                    "cell": cell.base,
                    "name": netlist.cell_name(cell, self.flavour),
                    "area": cell.area,
                    "inputs": cell.inputs,
                    "outputs": [
                        {"name": output, "function": cell.pins[output].function, "max_capacitance": cell.load_range[1]}
                        for output in cell.outputs
                    ],
                    "models": {
                        polarity: sorted({netlist.device_model(t, self.flavour)[0] for t in cell.transistors if t.polarity == polarity})
                        for polarity in ("n", "p")
                    },
                    "arcs": arcs,
                }
            )
        record = {
            "flavour": self.flavour,
            "corner": self.corner,
            "command": command,
            "conditions": {name: [n_shift, p_shift] for name, n_shift, p_shift in decks.CONDITIONS},
            "cells": cells,
            "left_out": self.left_out,
        }
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".partial")
        partial.write_text(json.dumps(record, indent=1) + "\n")
        partial.replace(path)
