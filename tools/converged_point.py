"""Converged check point"""

from __future__ import annotations

import argparse
import math
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from wearpath import ageing, decks, interrupts
from wearpath import sensitivity as check
from wearpath.characterize import GUESSED, ArcWork, Characterizer
from wearpath.cli import job_count, prepare_build
from wearpath.kit import InputError, Kit
from wearpath.ngspice import Job, MeasureFailed, Runner, SimulationError, available_cores
from wearpath.stress import parse_lifetime, read_stress
from wearpath.table import Table

PROGRAM = "converged_point"
DEFAULT_TABLES = "build/tables/tt_025C_1v80/hvt.json"
DEFAULT_BUILD = "/tmp/wearpath-converged-point"
DEFAULT_DIVISOR = 2000

# Print the tables in the Liberty's order
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Run the sensitivity check's pairs (dVn, dVp) in mV
PAIRS_MV = ((50.0, 50.0), (10.0, 50.0), (50.0, 10.0))

# Name the 50 mV pair that the interaction and the convergence run use
BOTH = "n50p50"

# Read each value as ngspice echoes it in a row, to this many significant digits
ECHOED_DIGITS = 6

# Put at most this many conditions of the point in one deck, so that two workers share the point
CONDITIONS_PER_DECK = 3

# Mark no capacitance point. A grid node at the arc's centre would otherwise measure charge,
# with a step bound by the input ramp and a window twice as long.
NO_CHARGE_POINT = (0.0, 0.0)


class Parser(argparse.ArgumentParser):
    """An argument parser that refuses in one line."""

    def error(self, message: str) -> None:
        print(f"{self.prog}: {message}", file=sys.stderr)
        raise SystemExit(2)


@dataclass(frozen=True)
class Pair:
    """One shifted condition of the point, in mV."""

    name: str
    nmos_mv: float
    pmos_mv: float

    @property
    def condition(self) -> tuple[str, float, float]:
        return (self.name, self.nmos_mv / 1000.0, self.pmos_mv / 1000.0)

    @property
    def shown(self) -> str:
        return f"{self.name} ({self.nmos_mv:.4g}, {self.pmos_mv:.4g})"


@dataclass
class Comparison:
    """One table value's simulated change at the point against three models, in ps."""

    when: str
    kind: str
    pair: Pair
    simulated_ps: float
    converged_ps: float
    stored_ps: float
    at_point_ps: float

    @property
    def error_ps(self) -> float:
        return self.converged_ps - self.simulated_ps

    @property
    def allowed_ps(self) -> float:
        return check.allowed(self.simulated_ps)

    @property
    def bound_share(self) -> float:
        return share(self.error_ps, self.simulated_ps)

    @property
    def stored_share(self) -> float:
        return share(self.stored_ps - self.simulated_ps, self.simulated_ps)

    @property
    def at_point_share(self) -> float:
        return share(self.at_point_ps - self.simulated_ps, self.simulated_ps)


@dataclass
class NodeSensitivity:
    """Converged alpha and beta at one node, and the stored ones less them, in ps per mV."""

    when: str
    kind: str
    node: tuple[float, float]
    alpha: float
    alpha_difference: float
    beta: float
    beta_difference: float


@dataclass
class Interaction:
    """The point's single and joint 50 mV changes of one table, in ps."""

    when: str
    kind: str
    nmos_ps: float
    pmos_ps: float
    both_ps: float

    @property
    def term_ps(self) -> float:
        return interaction(self.both_ps, self.nmos_ps, self.pmos_ps)


@dataclass
class Move:
    """How far one table value and its (50, 50) change move at twice the divisor, in ps."""

    when: str
    kind: str
    fresh_ps: float
    fresh_move_ps: float
    both_ps: float
    both_move_ps: float

    @property
    def both_share(self) -> float:
        return abs(self.both_move_ps) / check.allowed(self.both_ps)


def share(error_ps: float, simulated_ps: float) -> float:
    """Give an error as a share of the check's bound on its simulated change."""
    return abs(error_ps) / check.allowed(simulated_ps)


def resolution(value_ps: float) -> float:
    """Give the last digit in ps of a value that ngspice echoes."""
    return 10.0 ** (math.floor(math.log10(abs(value_ps))) - (ECHOED_DIGITS - 1))


def interaction(both_ps: float, nmos_ps: float, pmos_ps: float) -> float:
    """Give what the (50, 50) change holds beyond the sum of the (50, 0) and (0, 50) changes."""
    return both_ps - nmos_ps - pmos_ps


def interval(axis: list[float], value: float) -> int | None:
    """Give the interval of an axis that holds a value, as Table.at picks it, or None off the axis."""
    if not axis[0] <= value <= axis[-1]:
        return None

    # Take the last node at or below the value, and the last interval for the last node
    below = sum(1 for node in axis if node <= value) - 1
    return min(below, len(axis) - 2)


def surrounding(arc: dict, slew: float, load: float) -> tuple[int, int]:
    """Give the slew and load intervals around a point, refusing a point off the arc's grid."""
    slews, loads = arc["slews"], arc["loads"]
    row, column = interval(slews, slew), interval(loads, load)

    # Name every axis that the point leaves
    outside = []
    if row is None:
        outside.append(f"slew {slew:g} ns lies outside {slews[0]:g} to {slews[-1]:g} ns")
    if column is None:
        outside.append(f"load {load:g} pF lies outside {loads[0]:g} to {loads[-1]:g} pF")
    if outside:
        raise InputError(f"the point is off the grid of {ageing.arc_label(arc)}: " + " and ".join(outside))
    return row, column


def nodes(arc: dict, row: int, column: int) -> list[tuple[float, float]]:
    """List the four grid nodes of an interval pair, slew by slew."""
    return [(arc["slews"][i], arc["loads"][k]) for i in (row, row + 1) for k in (column, column + 1)]


def node_table(arc: dict, row: int, column: int, values: dict[tuple[float, float], float]) -> Table:
    """Form the 2 by 2 table of values at the four nodes."""
    slews = arc["slews"][row : row + 2]
    loads = arc["loads"][column : column + 2]
    return Table(slews, loads, [[values[(slew, load)] for load in loads] for slew in slews])


def find_cell(record: dict, name: str) -> dict:
    """Find a cell of the tables by its short or full name."""
    for cell in record["cells"]:
        if name in (cell["cell"], cell["name"]):
            return cell
    held = ", ".join(cell["cell"] for cell in record["cells"])
    raise InputError(f"cell '{name}' is not in the tables (they hold {held})")


def find_arc(cell: dict, label: str) -> dict:
    """Find an arc of a cell by PIN-OUT."""
    for arc in cell["arcs"]:
        if ageing.arc_label(arc) == label:
            return arc
    held = ", ".join(ageing.arc_label(arc) for arc in cell["arcs"])
    raise InputError(f"{cell['cell']} has no arc '{label}' in the tables (it has {held})")


def choose_point(arc: dict, slew: float | None, load: float | None, index: int | None) -> tuple[float, float]:
    """Take the point given by slew and load, or by its index among the arc's check points."""
    if index is None:
        return (slew, load)
    points = check.check_points(arc)
    if not 0 <= index < len(points):
        raise InputError(f"{ageing.arc_label(arc)} has check points 0 to {len(points) - 1}, not {index}")
    return points[index]


def state_name(state: dict) -> str:
    return state["when"] or "any"


def rebuild(characterizer: Characterizer, cell_record: dict, arc_record: dict) -> tuple:
    """Rebuild the kit's cell and arc that the tables name, refusing other states."""
    cell = characterizer.kit.cell(cell_record["cell"], characterizer.corner)
    for arc in characterizer.arcs(cell):
        if arc.label == ageing.arc_label(arc_record):
            if [state.when for state in arc.states] != [state["when"] for state in arc_record["states"]]:
                raise InputError(f"{cell_record['cell']} {ageing.arc_label(arc_record)} has other states in the tables")
            return cell, arc
    raise InputError(f"the kit's {cell_record['cell']} has no arc {ageing.arc_label(arc_record)}")


def guesses(arc_record: dict, deck: decks.ArcDeck) -> dict:
    """Guess every entry's transitions and delays from the stored fresh tables."""
    found = {}
    for index, state in enumerate(arc_record["states"]):
        kinds = check.table_kinds(state, arc_record)
        for condition, point in deck.entries():
            found[(index, condition, point)] = tuple(
                ageing.table(arc_record, state, ageing.FRESH, kinds[quantity]).at(*point) for quantity in GUESSED
            )
    return found


def columns(header: list[str], rows: list[list[str]]) -> list[str]:
    """Lay out rows under a header, the first two columns to the left and the rest to the right."""
    widths = [max(len(line[k]) for line in [header, *rows]) for k in range(len(header))]
    lines = []
    for line in [header, *rows]:
        cells = [text.ljust(width) if k < 2 else text.rjust(width) for k, (text, width) in enumerate(zip(line, widths))]
        lines.append("  ".join(cells).rstrip())
    return lines


def say(text: str = "") -> None:
    print(f"{PROGRAM}: {text}" if text else "", flush=True)


def show(header: list[str], rows: list[list[str]]) -> None:
    for line in columns(header, rows):
        print(f"  {line}", flush=True)


class Study:
    """Simulate one check point and its four nodes at a fine step, and compare the models."""

    def __init__(self, args: argparse.Namespace):
        self.args = args
        self.started = time.monotonic()

    def read_inputs(self) -> None:
        """Read the tables, the cell, the arc, the point and the stress, refusing any before a simulation."""
        args = self.args
        self.tables_path = Path(args.tables)
        self.record, self.digest = ageing.read_tables(self.tables_path)
        self.cell_record = find_cell(self.record, args.cell)
        self.arc_record = find_arc(self.cell_record, args.arc)
        self.point = choose_point(self.arc_record, args.slew, args.load, args.point)
        self.row, self.column = surrounding(self.arc_record, *self.point)
        self.nodes = nodes(self.arc_record, self.row, self.column)
        self.nmos_step_mv, self.pmos_step_mv = ageing.condition_shifts(self.record)

        # Read the stress now and age it once the kit gives the supply
        self.stress = self.seconds = None
        if (args.stress is None) != (args.lifetime is None):
            raise InputError("give --stress and --lifetime together, or neither")
        if args.stress is not None:
            self.stress = read_stress(args.stress)
            self.seconds = parse_lifetime(args.lifetime)

    def pairs(self, supply_mv: float) -> list[Pair]:
        """List the point's shifted conditions, the single 50 mV steps first and the aged pairs last."""
        found = [
            Pair(ageing.NMOS, self.nmos_step_mv, 0.0),
            Pair(ageing.PMOS, 0.0, self.pmos_step_mv),
        ]
        found += [Pair(f"n{dvn:g}p{dvp:g}", dvn, dvp) for dvn, dvp in PAIRS_MV]
        if self.stress is not None:
            models = ageing.polarity_models(self.record)
            for age in ageing.AGES:
                shifts = ageing.age_shifts(age, models, self.stress, self.seconds, supply_mv)
                found.append(Pair(age, shifts.nmos_mv, shifts.pmos_mv))
        return found

    def introduce(self) -> None:
        """Print what the run will simulate."""
        args, arc = self.args, self.arc_record
        slew, load = self.point
        checks = check.check_points(arc)
        place = f"check point {checks.index(self.point)}" if self.point in checks else "not a check point"
        say(f"{self.cell_record['name']} {ageing.arc_label(arc)}, {self.record['flavour']}, {self.record['corner']}, "
            f"{len(arc['states'])} state{'s' if len(arc['states']) != 1 else ''}")
        say(f"tables {self.tables_path}, SHA-256 {self.digest}")
        say(f"point {slew:g} ns, {load:g} pF, {place} of the arc")
        say(f"nodes slew {arc['slews'][self.row]:g} and {arc['slews'][self.row + 1]:g} ns (interval {self.row + 1} of "
            f"{len(arc['slews']) - 1}), load {arc['loads'][self.column]:g} and {arc['loads'][self.column + 1]:g} pF "
            f"(interval {self.column + 1} of {len(arc['loads']) - 1})")
        say(f"step a {args.step_divisor}th of each edge's output transition, and a {2 * args.step_divisor}th for the "
            f"convergence run; the characteriser uses a {decks.STEP_DIVISOR}th and the check a {check.STEP_DIVISOR}th")

    def plan(self, characterizer: Characterizer, cell, arc) -> list[tuple[str, ArcWork, decks.ArcDeck]]:
        """Describe every deck, the convergence run first since it is the longest."""
        divisor = self.args.step_divisor
        slews, loads = self.arc_record["slews"], self.arc_record["loads"]

        # Load a three-state output by the index less its own capacitance, as its tables were made
        outputs = {output["name"]: output for output in self.cell_record["outputs"]}
        offset = outputs[arc.output].get("load_offset", 0.0)
        self.node_work = ArcWork(cell, arc, list(slews), list(loads), NO_CHARGE_POINT, offset=offset)
        self.point_work = ArcWork(cell, arc, list(slews), list(loads), NO_CHARGE_POINT, offset=offset)
        self.fine_work = ArcWork(cell, arc, list(slews), list(loads), NO_CHARGE_POINT, offset=offset)
        label = self.node_work.label
        fresh = decks.FRESH
        node_conditions = (fresh, Pair(ageing.NMOS, self.nmos_step_mv, 0.0).condition,
                           Pair(ageing.PMOS, 0.0, self.pmos_step_mv).condition)
        both = next(pair for pair in self.point_pairs if pair.name == BOTH)

        # Run the point's fresh and (50, 50) at twice the divisor
        found = [(f"{label} point fresh and (50, 50) at 1/{2 * divisor}", self.fine_work,
                  characterizer.deck(self.fine_work, [self.point], (fresh, both.condition), step_divisor=2 * divisor))]

        # Run each node in the tables' three conditions
        for slew, load in self.nodes:
            deck = characterizer.deck(self.node_work, [(slew, load)], node_conditions, step_divisor=divisor)
            found.append((f"{label} node {slew:g} ns {load:g} pF at 1/{divisor}", self.node_work, deck))

        # Run the point fresh and in every pair, a few conditions a deck
        conditions = [fresh] + [pair.condition for pair in self.point_pairs]
        for start in range(0, len(conditions), CONDITIONS_PER_DECK):
            chunk = tuple(conditions[start : start + CONDITIONS_PER_DECK])
            deck = characterizer.deck(self.point_work, [self.point], chunk, step_divisor=divisor)
            names = ", ".join(name for name, _, _ in chunk)
            found.append((f"{label} point {names} at 1/{divisor}", self.point_work, deck))
        for _, _, deck in found:
            deck.guesses = guesses(self.arc_record, deck)
        return found

    def simulate(self) -> None:
        """Run every deck and file its rows, stopping on any failure."""
        args = self.args
        kit = Kit(args.kit)
        build = Path(args.build)
        prepare_build(build)
        say(f"build {build}, {args.jobs} worker{'s' if args.jobs != 1 else ''}")
        with Runner(build, args.jobs) as runner:
            characterizer = Characterizer(kit, self.record["flavour"], self.record["corner"], runner, build)
            self.point_pairs = self.pairs(characterizer.header.voltage * 1000.0)
            say("point conditions: fresh, " + ", ".join(pair.shown for pair in self.point_pairs) + " mV")
            cell, arc = rebuild(characterizer, self.cell_record, self.arc_record)
            planned = self.plan(characterizer, cell, arc)
            say(f"{len(planned)} decks, {sum(deck.row_count for _, _, deck in planned)} rows")
            results = runner.run([Job(label, decks.render_arc(deck), deck.row_count) for label, _, deck in planned])
            for (label, work, deck), rows in zip(planned, results):
                if isinstance(rows, SimulationError):
                    raise rows
                try:
                    characterizer.store(work, deck, rows)
                except MeasureFailed as problem:
                    raise SimulationError(f"{label}: {problem}") from None
        say(f"simulated in {time.monotonic() - self.started:.0f} s")

    def change(self, work: ArcWork, point, state: int, condition: str, quantity: str) -> float:
        """Give a simulated change from fresh in ps."""
        fresh = work.value(*point, state, decks.FRESH[0], quantity)
        return (work.value(*point, state, condition, quantity) - fresh) * 1000.0

    def compare(self) -> None:
        """Form converged alpha and beta at the nodes and compare every change at the point."""
        record, cell, arc = self.record, self.cell_record, self.arc_record
        self.differences, self.comparisons, self.interactions, self.moves = [], [], [], []
        for index, state in enumerate(arc["states"]):
            quantities = {kind: quantity for quantity, kind in check.table_kinds(state, arc).items()}
            for kind in KINDS:
                quantity = quantities[kind]
                stored_alpha, stored_beta = ageing.sensitivities(record, cell, arc, index, kind)

                # Form converged alpha and beta at the nodes, in ps per mV
                alpha, beta = {}, {}
                for node in self.nodes:
                    alpha[node] = self.change(self.node_work, node, index, ageing.NMOS, quantity) / self.nmos_step_mv
                    beta[node] = self.change(self.node_work, node, index, ageing.PMOS, quantity) / self.pmos_step_mv
                    i, k = arc["slews"].index(node[0]), arc["loads"].index(node[1])
                    self.differences.append(
                        NodeSensitivity(state_name(state), kind, node, alpha[node], stored_alpha.values[i, k] * 1000.0 - alpha[node],
                                        beta[node], stored_beta.values[i, k] * 1000.0 - beta[node])
                    )
                alpha_table = node_table(arc, self.row, self.column, alpha)
                beta_table = node_table(arc, self.row, self.column, beta)

                # Take alpha and beta of the point itself, which no interpolation touches
                point_alpha = self.change(self.point_work, self.point, index, ageing.NMOS, quantity) / self.nmos_step_mv
                point_beta = self.change(self.point_work, self.point, index, ageing.PMOS, quantity) / self.pmos_step_mv

                # Compare each pair's simulated change with the three models
                changes = {}
                for pair in self.point_pairs:
                    simulated = self.change(self.point_work, self.point, index, pair.name, quantity)
                    changes[pair.name] = simulated
                    if pair.name in (ageing.NMOS, ageing.PMOS):
                        continue
                    converged = alpha_table.at(*self.point) * pair.nmos_mv + beta_table.at(*self.point) * pair.pmos_mv
                    stored = (stored_alpha.at(*self.point) * pair.nmos_mv + stored_beta.at(*self.point) * pair.pmos_mv) * 1000.0
                    at_point = point_alpha * pair.nmos_mv + point_beta * pair.pmos_mv
                    self.comparisons.append(Comparison(state_name(state), kind, pair, simulated, converged, stored, at_point))

                # Take the interaction, and the move at twice the divisor
                self.interactions.append(
                    Interaction(state_name(state), kind, changes[ageing.NMOS], changes[ageing.PMOS], changes[BOTH])
                )
                fresh = self.point_work.value(*self.point, index, decks.FRESH[0], quantity) * 1000.0
                fine_fresh = self.fine_work.value(*self.point, index, decks.FRESH[0], quantity) * 1000.0
                fine_both = self.change(self.fine_work, self.point, index, BOTH, quantity)
                self.moves.append(
                    Move(state_name(state), kind, fresh, fine_fresh - fresh, changes[BOTH], fine_both - changes[BOTH])
                )

    def report(self) -> None:
        """Print every figure, then the summary table."""
        say()
        say("1. stored minus converged alpha and beta at the four nodes, ps per mV")
        show(["state", "table", "slew ns", "load pF", "alpha", "stored-conv", "beta", "stored-conv"],
             [[node.when, node.kind, f"{node.node[0]:g}", f"{node.node[1]:g}", f"{node.alpha:+.4f}",
               f"{node.alpha_difference:+.4f}", f"{node.beta:+.4f}", f"{node.beta_difference:+.4f}"]
              for node in self.differences])

        say()
        say("2. simulated change at the point against the converged model (bilinear in the nodes' alpha and beta), ps")
        say("   share is |error| / max(5 % of the simulated change, 2 ps); the last two columns give the share of "
            "the stored model and of alpha and beta taken at the point itself")
        show(["state", "table", "pair mV", "simulated", "model", "error", "bound", "share", "stored", "at point"],
             [[comparison.when, comparison.kind, comparison.pair.shown, f"{comparison.simulated_ps:+.3f}",
               f"{comparison.converged_ps:+.3f}", f"{comparison.error_ps:+.3f}", f"{comparison.allowed_ps:.3f}",
               f"{comparison.bound_share:.2f}", f"{comparison.stored_share:.2f}", f"{comparison.at_point_share:.2f}"]
              for comparison in self.comparisons])

        say()
        say("3. NMOS-PMOS interaction at the point, change(50,50) - change(50,0) - change(0,50), ps")
        show(["state", "table", "(50,0)", "(0,50)", "(50,50)", "interaction", "of bound"],
             [[found.when, found.kind, f"{found.nmos_ps:+.3f}", f"{found.pmos_ps:+.3f}", f"{found.both_ps:+.3f}",
               f"{found.term_ps:+.3f}", f"{share(found.term_ps, found.both_ps):.2f}"] for found in self.interactions])

        say()
        divisor = self.args.step_divisor
        say(f"4. the point at a {2 * divisor}th against a {divisor}th of the output transition, ps")
        show(["state", "table", "fresh", "move", "(50,50) change", "move", "of bound"],
             [[move.when, move.kind, f"{move.fresh_ps:.3f}", f"{move.fresh_move_ps:+.4f}", f"{move.both_ps:+.3f}",
               f"{move.both_move_ps:+.4f}", f"{move.both_share:.3f}"] for move in self.moves])
        fresh_move = max(self.moves, key=lambda move: abs(move.fresh_move_ps))
        change_move = max(self.moves, key=lambda move: abs(move.both_move_ps))
        coarsest = max(resolution(move.fresh_ps) for move in self.moves)
        say(f"ngspice echoes {ECHOED_DIGITS} significant digits, so the point's values resolve to {coarsest:g} ps and "
            f"a move below that shows as 0")
        say(f"largest move of a fresh value {fresh_move.fresh_move_ps:+.4f} ps ({fresh_move.kind}, {fresh_move.when}), "
            f"of a (50, 50) change {change_move.both_move_ps:+.4f} ps ({change_move.kind}, {change_move.when}), "
            f"{change_move.both_share:.3f} of its bound")

        self.summary()

    def summary(self) -> None:
        """Print one line per state and table: each pair's share of the bound, the interaction and the largest differences."""
        say()
        names = [pair.name for pair in self.point_pairs if pair.name not in (ageing.NMOS, ageing.PMOS)]
        say("summary: share of the bound of the converged model at each pair, interaction in ps, largest |stored-conv| "
            "in ps per mV")
        rows = []
        for found in self.interactions:
            key = (found.when, found.kind)
            shares = {comparison.pair.name: comparison.bound_share for comparison in self.comparisons
                      if (comparison.when, comparison.kind) == key}
            nodes_here = [node for node in self.differences if (node.when, node.kind) == key]
            rows.append([found.when, found.kind] + [f"{shares[name]:.2f}" for name in names] + [
                f"{found.term_ps:+.2f}", f"{max(abs(node.alpha_difference) for node in nodes_here):.4f}",
                f"{max(abs(node.beta_difference) for node in nodes_here):.4f}"])
        show(["state", "table", *names, "interaction", "alpha", "beta"], rows)

        # Name the worst comparison, and the worst of the aged pairs
        worst = max(self.comparisons, key=lambda comparison: comparison.bound_share)
        say(f"worst {worst.bound_share:.2f} of the bound: {worst.kind} {worst.when} at {worst.pair.shown} mV, error "
            f"{worst.error_ps:+.3f} ps on {worst.simulated_ps:+.3f} ps")
        aged = [comparison for comparison in self.comparisons if comparison.pair.name in ageing.AGES]
        if aged:
            worst = max(aged, key=lambda comparison: comparison.bound_share)
            passed = sum(comparison.bound_share <= 1.0 for comparison in aged)
            say(f"aged pairs: {passed} of {len(aged)} within the bound, worst {worst.bound_share:.2f} ({worst.kind} "
                f"{worst.when} at {worst.pair.shown} mV)")

    def run(self) -> int:
        self.read_inputs()
        self.introduce()
        self.simulate()
        self.compare()
        self.report()
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        say(f"{time.monotonic() - self.started:.0f} s wall, {children.ru_utime + children.ru_stime:.0f} s CPU in ngspice, "
            f"{own.ru_utime + own.ru_stime:.0f} s in this process")
        return 0


def parser() -> Parser:
    command = Parser(
        prog=PROGRAM,
        description="Simulate one sensitivity check point and the four grid nodes around it at a fine step, and compare "
        "the simulated changes with alpha and beta converged at the nodes. Run it from the project's root.",
    )
    command.add_argument("--tables", default=DEFAULT_TABLES, help=f"the tables that characterize wrote ({DEFAULT_TABLES})")
    command.add_argument("--cell", required=True, help="the cell's short name, such as buf_8")
    command.add_argument("--arc", required=True, help="the arc as PIN-OUT, such as A-X")
    command.add_argument("--slew", type=float, help="the point's input slew in ns")
    command.add_argument("--load", type=float, help="the point's load in pF")
    command.add_argument("--point", type=int, help="the index of one of the arc's check points, from 0")
    command.add_argument("--step-divisor", type=job_count, default=DEFAULT_DIVISOR,
                         help=f"each edge's step is its output transition divided by this ({DEFAULT_DIVISOR})")
    command.add_argument("--stress", help="a stress file, to add the nbti, pbti and bti pairs")
    command.add_argument("--lifetime", help="the lifetime of the aged pairs, with its unit, as in 10y")
    command.add_argument("--build", default=DEFAULT_BUILD, help=f"build folder with its own cache ({DEFAULT_BUILD})")
    command.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT (sky130A)")
    command.add_argument("--jobs", type=job_count, default=available_cores(), help="ngspice workers")
    return command


def parse(argv: list[str] | None) -> argparse.Namespace:
    """Parse the command line, refusing a point given both ways or neither."""
    command = parser()
    args = command.parse_args(argv)
    by_value = args.slew is not None or args.load is not None
    if by_value and args.point is not None:
        command.error("give the point as --slew and --load or as --point, not both")
    if by_value and (args.slew is None or args.load is None):
        command.error("give both --slew and --load")
    if not by_value and args.point is None:
        command.error("give the point as --slew and --load, or as --point")
    return args


def run_tool(program: str, study) -> int:
    """Run a tool's study under the shared signal handler, and give 0 when done, 1 for a failed simulation and 2 for a refused input."""

    @interrupts.command(program, "cached none of them")
    def run() -> int:
        try:
            return study()
        except InputError as problem:
            print(f"{program}: {' '.join(str(problem).split())}", file=sys.stderr)
            return 2
        except SimulationError as problem:
            print(f"{program}: simulation failed: {' '.join(str(problem).split())}", file=sys.stderr)
            return 1
        except OSError as problem:
            print(f"{program}: {problem.strerror or problem}: {problem.filename}", file=sys.stderr)
            return 1

    return run()


def main(argv: list[str] | None = None) -> int:
    """Run the study, and return 0 when done, 1 for a failed simulation and 2 for a refused input."""
    return run_tool(PROGRAM, lambda: Study(parse(argv)).run())


if __name__ == "__main__":
    sys.exit(main())
