"""Sensitivity check"""

from __future__ import annotations

import csv
import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from wearpath import ageing, characterize, decks
from wearpath.characterize import GUESSED, ArcWork, Characterizer, rounded
from wearpath.kit import InputError
from wearpath.ngspice import Job, MeasureFailed, SimulationError

# Shift pairs (dVn, dVp) in mV that judge the sensitivity table, the specification's joint-shift
# acceptance with the unequal pairs that tell alpha from beta in both directions
PAIRS_MV = ((50.0, 50.0), (10.0, 50.0), (50.0, 10.0))

# Name the group of the 50 mV pairs, beside one group per written age
SENSITIVITY = "sensitivity"
GROUPS = (SENSITIVITY, *ageing.AGES)

# Bound the model's error by 5 % of the simulated change or 2 ps, whichever is larger, the specification's bound
BOUND_PERCENT = 5.0
BOUND_FLOOR_PS = 2.0

# Place each check point this share of the way into its interval, geometrically
FRACTION = 1.0 / 3.0

# Reach two thirds into the last slew interval at the lightest load as well, since the NMOS-PMOS
# interaction at a slow input and a light load grows towards the slowest slew.
SLOW_FRACTIONS = (FRACTION, 2.0 / 3.0)

# Step the check's edges by a fifty-sixth of the output transition, since a change of a few ps at a slow
# input moved by up to 0.45 ps between a fourteenth and a fifty-sixth.
STEP_DIVISOR = 56

# Name an arc as CELLNAME/PIN-OUT, with -enable or -disable after a three-state arc
ARC_KEY = re.compile(r"[A-Za-z0-9_]+/[A-Za-z0-9_]+-[A-Za-z0-9_]+(-enable|-disable)?")

TABLE_COLUMNS = (
    "related_pin", "output", "timing_type", "when", "table", "slew_ns", "load_pf", "fresh_ns", "alpha_ps_per_mv", "beta_ps_per_mv",
)


COLUMNS = (
    "cell", "arc", "when", "table", "slew_ns", "load_pf", "dvn_mv", "dvp_mv", "pair",
    "fresh_ns", "simulated_ps", "model_ps", "error_ps", "allowed_ps", "result",
)


class CheckError(InputError):
    """A check result that cannot be read."""


@dataclass
class Comparison:
    """One table value's simulated change against the model's."""

    cell: str
    arc: str
    when: str
    table: str
    slew: float
    load: float
    dvn_mv: float
    dvp_mv: float
    pair: str
    fresh_ns: float
    simulated_ps: float
    model_ps: float

    @property
    def error_ps(self) -> float:
        return self.model_ps - self.simulated_ps

    @property
    def allowed_ps(self) -> float:
        return allowed(self.simulated_ps)

    @property
    def passed(self) -> bool:
        return abs(self.error_ps) <= self.allowed_ps


def allowed(change_ps: float) -> float:
    """Give the bound on the model's error for a simulated change."""
    return max(BOUND_PERCENT / 100.0 * abs(change_ps), BOUND_FLOOR_PS)


def axis_points(axis: list[float]) -> list[float]:
    """Place one point a third of the way into the first, a middle and the last interval, geometrically."""
    if len(axis) < 2:
        raise CheckError(f"an axis of {len(axis)} points has no interval")
    last = len(axis) - 2
    chosen = sorted({0, last // 2, last})
    return [rounded(axis[k] * (axis[k + 1] / axis[k]) ** FRACTION) for k in chosen]


def last_interval_points(axis: list[float]) -> list[float]:
    """Place one point each share of SLOW_FRACTIONS of the way into the last interval, geometrically."""
    if len(axis) < 2:
        raise CheckError(f"an axis of {len(axis)} points has no interval")
    low, high = axis[-2], axis[-1]
    return [rounded(low * (high / low) ** fraction) for fraction in SLOW_FRACTIONS]


def check_points(arc: dict) -> list[tuple[float, float]]:
    """Pair the slew and load points on the diagonal, refusing any point that was simulated before.

    An axis with fewer points than the other repeats its last one, so that no
    interval of the longer axis goes unchecked.
    """
    slews, loads = axis_points(arc["slews"]), axis_points(arc["loads"])
    count = max(len(slews), len(loads))
    points = [(slews[min(k, len(slews) - 1)], loads[min(k, len(loads) - 1)]) for k in range(count)]
    return unseen(arc, points)


def corner_points(arc: dict) -> list[tuple[float, float]]:
    """Give the corners off the diagonal, the slow slews with the lightest load and the fastest slew with the heaviest.

    The diagonal pairs slow inputs with heavy loads only, where a slow input
    into a light load switches the output as the input crosses the gate's
    threshold, which the two polarities move apart. The slow points lie a third
    and two thirds into the last slew interval. A corner that the diagonal
    holds already is left out.
    """
    slews, loads = axis_points(arc["slews"]), axis_points(arc["loads"])
    diagonal = set(check_points(arc))
    candidates = [(slew, loads[0]) for slew in last_interval_points(arc["slews"])] + [(slews[0], loads[-1])]
    points = [point for point in candidates if point not in diagonal]
    return unseen(arc, list(dict.fromkeys(points)))


def unseen(arc: dict, points: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """Refuse any point that the grid, a centre or refinement simulated before."""
    simulated = {tuple(point) for point in arc["simulated"]}
    for point in points:
        if point in simulated:
            raise CheckError(f"check point {point} of {ageing.arc_label(arc)} was simulated before")
    return points


def conditions(ages: dict[str, ageing.Shifts]) -> tuple:
    """Name the check's conditions in V, fresh first, then the 50 mV pairs, then each age at its own shifts."""
    if list(ages) != list(ageing.AGES):
        raise CheckError(f"the check needs the shifts of {', '.join(ageing.AGES)}, not of {', '.join(ages) or 'no age'}")
    found = [decks.FRESH]
    for dvn, dvp in PAIRS_MV:
        found.append((f"n{dvn:g}p{dvp:g}", dvn / 1000.0, dvp / 1000.0))
    for name, shifts in ages.items():
        found.append((name, shifts.nmos_mv / 1000.0, shifts.pmos_mv / 1000.0))
    return tuple(found)


def group(pair: str) -> str:
    """Name the group that a condition judges, an age or the sensitivity table."""
    return pair if pair in ageing.AGES else SENSITIVITY


def table_kinds(state: dict, arc: dict) -> dict[str, str]:
    """Name the table that each edge's delay and transition fills in a stored state of an arc."""
    return characterize.table_kinds(state["sense"], arc["timing_type"])


def sha256(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


class SensitivityCheck:
    """Simulate the check points of every arc and compare the changes with alpha and beta."""

    def __init__(self, characterizer: Characterizer, record: dict, ages: dict[str, ageing.Shifts]):
        self.characterizer = characterizer
        self.record = record
        self.ages = ages
        self.conditions = conditions(ages)
        # Keep each arc's simulated points, by cell name and arc
        self.works: dict[tuple[str, str], ArcWork] = {}

    def work(self, cell_record: dict, arc_record: dict) -> ArcWork:
        """Rebuild the arc of the kit's cell that the tables name."""
        characterizer = self.characterizer
        cell = characterizer.kit.cell(cell_record["cell"], characterizer.corner)
        for arc in characterizer.arcs(cell):
            if arc.label == ageing.arc_label(arc_record):
                whens = [state.when for state in arc.states]
                if whens != [state["when"] for state in arc_record["states"]]:
                    raise CheckError(f"{cell_record['name']} {ageing.arc_label(arc_record)} has other states in the tables")
                if arc.edges != arc_record.get("edge_sides", []):
                    raise CheckError(f"{cell_record['name']} {ageing.arc_label(arc_record)} has other edges in the tables")

                # Load a three-state output by the stored index less load_offset in every condition
                # That is the external load that each age's own index point stands for, since each
                # age's index moves by the change of the output's capacitance (ageing.index_move).
                outputs = {output["name"]: output for output in cell_record["outputs"]}
                offset = outputs[arc.output].get("load_offset", 0.0)
                centre = tuple(arc_record["centre"])
                return ArcWork(cell, arc, list(arc_record["slews"]), list(arc_record["loads"]), centre, offset=offset)
        raise CheckError(f"{cell_record['name']} has no arc {ageing.arc_label(arc_record)}")

    def guesses(self, arc_record: dict, deck: decks.ArcDeck) -> dict:
        """Guess every entry's transitions and delays from the fresh tables; a disable deck takes none."""
        found = {}
        if deck.mode == "disable":
            return found
        for index, state in enumerate(arc_record["states"]):
            kinds = table_kinds(state, arc_record)
            for condition, point in deck.entries():
                found[(index, condition, point)] = tuple(
                    ageing.table(arc_record, state, ageing.FRESH, kinds[quantity]).at(*point) for quantity in GUESSED
                )
        return found

    def deck(self, cell_record: dict, arc_record: dict) -> tuple[ArcWork, decks.ArcDeck]:
        """Describe an arc's check deck: the diagonal in every condition and the corners at the 50 mV pairs alone."""
        work = self.work(cell_record, arc_record)
        deck = self.characterizer.deck(
            work, check_points(arc_record), self.conditions, step_divisor=STEP_DIVISOR,
            leading_points=corner_points(arc_record), leading_conditions=1 + len(PAIRS_MV),
        )
        deck.guesses = self.guesses(arc_record, deck)
        return work, deck

    def run_all(self) -> list[Comparison]:
        """Simulate every arc's check points and compare each change with the model."""
        pending = []
        for cell_record in self.record["cells"]:
            for arc_record in cell_record["arcs"]:
                # Skip an arc that no library writes
                if arc_record.get("left_out"):
                    continue
                work, deck = self.deck(cell_record, arc_record)
                label = f"{work.label} sensitivity check"
                pending.append((cell_record, arc_record, work, deck, Job(label, decks.render(deck), deck.row_count)))
        print(
            f"sensitivity: {len(pending)} decks, {len(self.conditions)} conditions on the diagonal's 3 points, "
            f"and the 50 mV pairs alone on the slow, light and the fast, heavy corners off it",
            flush=True,
        )

        # Simulate, and stop on any failure, since a check that cannot run fails
        results = self.characterizer.runner.run([job for *_, job in pending])
        comparisons = []
        for (cell_record, arc_record, work, deck, job), result in zip(pending, results):
            if isinstance(result, SimulationError):
                raise result
            try:
                self.characterizer.store(work, deck, result)
            except MeasureFailed as problem:
                raise SimulationError(f"{job.label}: {problem}") from None
            self.works[(cell_record["name"], ageing.arc_label(arc_record))] = work
            comparisons += self.compare(cell_record, arc_record, work)
        return comparisons

    def compare(self, cell_record: dict, arc_record: dict, work: ArcWork) -> list[Comparison]:
        """Compare the simulated change of every table value with alpha dVn plus beta dVp."""
        found = []
        for index, state in enumerate(arc_record["states"]):
            kinds = table_kinds(state, arc_record)
            for quantity, kind in kinds.items():
                alpha, beta = ageing.sensitivities(self.record, cell_record, arc_record, index, kind)
                judged = [(point, self.conditions[1:]) for point in check_points(arc_record)]
                judged += [(point, self.conditions[1:1 + len(PAIRS_MV)]) for point in corner_points(arc_record)]
                for point, shifted in judged:
                    fresh = work.value(*point, index, decks.FRESH[0], quantity)
                    for name, dvn, dvp in shifted:
                        simulated = (work.value(*point, index, name, quantity) - fresh) * 1000.0
                        model = (alpha.at(*point) * dvn * 1000.0 + beta.at(*point) * dvp * 1000.0) * 1000.0
                        found.append(
                            Comparison(
                                cell_record["name"], ageing.arc_label(arc_record), state["when"], kind, point[0], point[1],
                                dvn * 1000.0, dvp * 1000.0, name, fresh, simulated, model,
                            )
                        )
        return found


def write_comparisons(comparisons: list[Comparison], path: Path) -> None:
    """Write every comparison as CSV."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for c in comparisons:
            writer.writerow(
                [c.cell, c.arc, c.when, c.table, f"{c.slew:g}", f"{c.load:g}", f"{c.dvn_mv:.6g}", f"{c.dvp_mv:.6g}", c.pair,
                 f"{c.fresh_ns:.6g}", f"{c.simulated_ps:.6g}", f"{c.model_ps:.6g}", f"{c.error_ps:.6g}",
                 f"{c.allowed_ps:.6g}", "pass" if c.passed else "miss"]
            )


def figure(c: Comparison) -> dict:
    """Give one comparison as the result file keeps it."""
    return {"ratio": abs(c.error_ps) / c.allowed_ps, "error_ps": c.error_ps, "simulated_ps": c.simulated_ps,
            "pair": c.pair, "dvn_mv": c.dvn_mv, "dvp_mv": c.dvp_mv, "when": c.when, "table": c.table,
            "slew_ns": c.slew, "load_pf": c.load}


def summarise(comparisons: list[Comparison]) -> dict[str, dict]:
    """Give each arc's worst comparison and its count of misses in each group, as a share of the bound."""
    found: dict[str, dict] = {}
    for c in comparisons:
        entry = found.setdefault(f"{c.cell}/{c.arc}", {})
        worst = entry.setdefault(group(c.pair), {"comparisons": 0, "misses": 0, "worst": None})
        worst["comparisons"] += 1
        worst["misses"] += not c.passed
        if worst["worst"] is None or abs(c.error_ps) / c.allowed_ps > worst["worst"]["ratio"]:
            worst["worst"] = figure(c)
    return found


def reason(name: str, worst: dict) -> str:
    """Say how an arc misses one group, by its worst comparison."""
    judged = "the sensitivity table misses the joint-shift acceptance" if name == SENSITIVITY else (
        f"the {name} model misses the check at its own shifts")
    return (
        f"{judged} by {worst['error_ps']:+.3f} ps on a change of {worst['simulated_ps']:.3f} ps "
        f"({worst['ratio']:.2f} times its bound), {worst['table']} {worst['when'] or 'any state'} at "
        f"{worst['slew_ns']:g} ns, {worst['load_pf']:g} pF, ({worst['dvn_mv']:.4g}, {worst['dvp_mv']:.4g}) mV"
    )


def misses(summary: dict[str, dict]) -> dict[str, dict[str, str]]:
    """Give, for the sensitivity table and each age, every arc that misses there with its worst miss."""
    found: dict[str, dict[str, str]] = {name: {} for name in GROUPS}
    for key, entry in summary.items():
        for name in GROUPS:
            if name not in entry:
                raise CheckError(f"{key} has no comparison for {name}")
            if entry[name]["misses"]:
                found[name][key] = reason(name, entry[name]["worst"])
    return found


def left_out_cells(arcs: dict[str, str]) -> dict[str, str]:
    """Give each cell that loses an arc, with the reasons of every arc that it loses."""
    found: dict[str, list[str]] = {}
    for key, why in arcs.items():
        cell, _, arc = key.partition("/")
        found.setdefault(cell, []).append(f"{arc}: {why}")
    return {cell: "; ".join(reasons) for cell, reasons in found.items()}


def listing(missed: dict[str, dict[str, str]]) -> list[tuple[str, str]]:
    """Give every miss as a pending row, arc:GROUP/CELLNAME/PIN-OUT with its reason."""
    return [(f"arc:{name}/{key}", why) for name in GROUPS for key, why in missed[name].items()]


def unlisted(missed: dict[str, dict[str, str]], rows: list[tuple[str, str]]) -> list[str]:
    """List each miss's row that the pending list does not hold exactly."""
    keys = {key for key, _ in rows}
    return [key for key, _ in listing(missed) if key not in keys]


def table_rows(record: dict, excluded: set[str]) -> dict[str, list[list[str]]]:
    """Give every cell's alpha and beta rows in ps per mV, leaving out the arcs named as CELLNAME/PIN-OUT."""
    found: dict[str, list[list[str]]] = {}
    for cell in record["cells"]:
        rows = found.setdefault(cell["name"], [])
        for arc in cell["arcs"]:
            if f"{cell['name']}/{ageing.arc_label(arc)}" in excluded or arc.get("left_out"):
                continue
            for index, state in enumerate(arc["states"]):
                for kind in state["tables"][ageing.FRESH]:
                    fresh = ageing.table(arc, state, ageing.FRESH, kind)
                    alpha, beta = ageing.sensitivities(record, cell, arc, index, kind)
                    for i, slew in enumerate(fresh.slews):
                        for k, load in enumerate(fresh.loads):
                            rows.append(
                                [arc["related_pin"], arc["output"], arc["timing_type"], state["when"], kind, f"{slew:g}", f"{load:g}",
                                 f"{fresh.values[i, k]:.6g}", f"{alpha.values[i, k] * 1000.0:.6g}",
                                 f"{beta.values[i, k] * 1000.0:.6g}"]
                            )
    return found


def write_table_rows(rows: list[list[str]], path: Path) -> None:
    """Write one cell's alpha and beta rows as CSV."""
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(TABLE_COLUMNS)
        writer.writerows(rows)


def read_result(path: Path) -> dict:
    """Read a check result, refusing a missing or garbled file before anything is written from it."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
        if not isinstance(result, dict):
            raise TypeError(f"the result is a {type(result).__name__}, not an object")
        for key in ("stress_sha256", "lifetime_s", "tables_sha256", "shifts_mv", "arcs", "sensitivity_misses", "left_out"):
            result[key]
    except OSError as problem:
        raise CheckError(f"{path}: cannot read the sensitivity check ({problem.strerror or problem}); run it first") from None
    except (UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as problem:
        raise CheckError(f"{path}: the sensitivity check result is garbled ({problem})") from None

    # Refuse listings of the wrong shape, which would write cells unchecked
    left = result["left_out"]
    if not isinstance(left, dict) or sorted(left) != sorted(ageing.AGES):
        raise CheckError(f"{path}: left_out must name the arcs left out of each of {', '.join(ageing.AGES)}")
    for name, arcs in (*left.items(), (SENSITIVITY, result["sensitivity_misses"])):
        if not isinstance(arcs, dict) or not all(
            isinstance(key, str) and ARC_KEY.fullmatch(key) and isinstance(why, str) for key, why in arcs.items()
        ):
            raise CheckError(f"{path}: the arcs that miss {name} must map CELLNAME/PIN-OUT to a reason")
    return result


def read_comparisons(path: Path) -> list[dict]:
    """Read a comparison CSV, refusing a missing column, an unparsed number or an unknown result."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
                raise CheckError(f"{path}: the columns are {reader.fieldnames}, not {', '.join(COLUMNS)}")
            rows = []
            for number, row in enumerate(reader, start=2):
                if None in row or any(value is None for value in row.values()):
                    raise CheckError(f"{path} line {number}: the row has another number of fields")
                for key in ("slew_ns", "load_pf", "dvn_mv", "dvp_mv", "fresh_ns", "simulated_ps", "model_ps", "error_ps", "allowed_ps"):
                    try:
                        row[key] = float(row[key])
                    except ValueError:
                        raise CheckError(f"{path} line {number}: {key} is not a number: {row[key]!r}") from None
                    if not math.isfinite(row[key]):
                        raise CheckError(f"{path} line {number}: {key} is not finite: {row[key]!r}")
                if row["result"] not in ("pass", "miss"):
                    raise CheckError(f"{path} line {number}: result is {row['result']!r}, not pass or miss")
                rows.append(row)
    except OSError as problem:
        raise CheckError(f"{path}: cannot read ({problem.strerror or problem})") from None
    except UnicodeDecodeError as problem:
        raise CheckError(f"{path}: the comparisons are garbled ({problem})") from None
    if not rows:
        raise CheckError(f"{path}: no comparison")
    return rows

