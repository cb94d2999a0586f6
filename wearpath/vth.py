"""Threshold shift check"""

from __future__ import annotations

import argparse
import csv
import dataclasses
import math
import re
import time
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from wearpath.decks import environment
from wearpath.kit import Cell, Kit, KitError, Transistor, spice_number
from wearpath.netlist import cell_name, device_model, flavour, sources, subcircuit
from wearpath.ngspice import Job, Runner, SimulationError

# Set the shifts, the bias and the current criterion
SHIFTS_V = (0.0, 0.010, 0.050, 0.100)
DRAIN_BIAS_V = 0.05
STEP_V = 0.001
CURRENT_PER_SQUARE_A = 100e-9
TOLERANCE_MV = 2.0

# Take one transistor of each model from this kit cell
SOURCE_CELL = "inv_1"

# Name the bench nodes and the device as the deck does
BENCH_NAME = "X1"
BENCH_PORTS = ["drain", "gate", "source", "bulk"]

# Allow this much rounding in the printed sweep ends
LEVEL_ROUNDING_V = 1e-6

# Name the CSV columns, with width and length in um
CSV_COLUMNS = ["model", "width", "length", "shift_mV", "vth_V", "moved_mV", "error_mV", "pass"]


class ThresholdError(Exception):
    """A sweep that gives no threshold, with no crossing or with a garbled or missing value."""


@dataclass(frozen=True)
class Device:
    """One device model of a flavour, as the bench draws it."""

    flavour: str
    model: str
    parameters: str
    width_um: float
    length_um: float
    transistor: Transistor

    @property
    def polarity(self) -> str:
        return self.transistor.polarity

    @property
    def target_current(self) -> float:
        """The threshold current, 100 nA times W/L."""
        return CURRENT_PER_SQUARE_A * self.width_um / self.length_um

    @property
    def label(self) -> str:
        return f"vth {self.flavour} {self.model} w={self.width_um:g} l={self.length_um:g}"


def threshold_voltage(levels: Sequence[float], currents: Sequence[float], target: float) -> float:
    """Find the |Vgs| at which the current first reaches target, by linear interpolation.

    levels are the swept |Vgs| values in rising order and currents the drain
    currents at them. The crossing lies between the last point below target and
    the first point at or above it. A sweep that starts at or above target has no
    crossing, as does one that never reaches it.
    """
    if len(levels) != len(currents):
        raise ThresholdError(f"{len(levels)} sweep levels but {len(currents)} currents")
    if len(levels) < 2:
        raise ThresholdError(f"a sweep of {len(levels)} points has no interval")
    if not (math.isfinite(target) and target > 0):
        raise ThresholdError(f"target current {target} is not a positive number")

    # Refuse values that are not finite numbers
    for index, (level, current) in enumerate(zip(levels, currents)):
        if not (isinstance(level, (int, float)) and math.isfinite(level)):
            raise ThresholdError(f"sweep level {index} is {level!r}, not a finite number")
        if not (isinstance(current, (int, float)) and math.isfinite(current)):
            raise ThresholdError(f"current {index} is {current!r}, not a finite number")
    for index in range(1, len(levels)):
        if not levels[index] > levels[index - 1]:
            raise ThresholdError(f"sweep levels do not rise at point {index}: {levels[index - 1]} then {levels[index]}")

    # Find the first point at or above the target
    if currents[0] >= target:
        raise ThresholdError(
            f"the current is {currents[0]:.6g} A at |Vgs| = {levels[0]:g} V, already at or above {target:.6g} A"
        )
    for index in range(1, len(currents)):
        if currents[index] >= target:
            low, high = currents[index - 1], currents[index]
            fraction = (target - low) / (high - low)
            return levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    raise ThresholdError(
        f"the current never reaches {target:.6g} A up to |Vgs| = {levels[-1]:g} V (largest {max(currents):.6g} A)"
    )


def sweep_levels(supply: float, step: float = STEP_V) -> list[float]:
    """List the |Vgs| points of a sweep from 0 to the supply."""
    intervals = round(supply / step)
    if intervals < 1 or abs(intervals * step - supply) > LEVEL_ROUNDING_V:
        raise ThresholdError(f"supply {supply} V is not a whole number of {step} V steps")
    return [index * step for index in range(intervals + 1)]


def row_currents(row: dict[str, float], count: int) -> list[float]:
    """Take the currents i0 to i(count - 1) of a row, refusing any missing or extra one."""
    keys = [f"i{index}" for index in range(count)]
    missing = [key for key in keys if key not in row]
    if missing:
        raise ThresholdError(f"row has no {missing[0]} ({len(missing)} of {count} currents missing)")
    extra = sorted(set(row) - set(keys) - {"shift", "count", "first", "last"})
    if extra:
        raise ThresholdError(f"row has unexpected entries: {', '.join(extra[:5])}")
    return [row[key] for key in keys]


def thresholds(rows: list[dict[str, float]], supply: float, target: float) -> dict[float, float]:
    """Read |Vth| at each shift from a deck's rows, in the order of SHIFTS_V."""
    levels = sweep_levels(supply)
    if len(rows) != len(SHIFTS_V):
        raise ThresholdError(f"{len(rows)} rows where the deck sweeps {len(SHIFTS_V)} shifts")
    found: dict[float, float] = {}
    for shift, row in zip(SHIFTS_V, rows):
        where = f"row of shift {1000 * shift:g} mV"

        # Check the echoed shift and the sweep's ends and length
        for key in ("shift", "count", "first", "last"):
            if key not in row:
                raise ThresholdError(f"{where} has no {key}")
        if abs(row["shift"] - shift) > 1e-9:
            raise ThresholdError(f"{where} echoes shift={row['shift']}")
        if row["count"] != len(levels):
            raise ThresholdError(f"{where} has {row['count']:g} points where the sweep has {len(levels)}")
        if abs(row["first"] - levels[0]) > LEVEL_ROUNDING_V or abs(row["last"] - levels[-1]) > LEVEL_ROUNDING_V:
            raise ThresholdError(f"{where} sweeps |Vgs| from {row['first']} to {row['last']} V, not 0 to {supply} V")

        try:
            found[shift] = threshold_voltage(levels, row_currents(row, len(levels)), target)
        except ThresholdError as problem:
            raise ThresholdError(f"{where}: {problem}") from problem
    return found


def judge_shift(
    shift: float, vth_fresh: float, vth_shifted: float, tolerance_mv: float = TOLERANCE_MV
) -> tuple[float, float, str | None]:
    """Give the move of |Vth| and its error from the step in mV, and the problem or None."""
    moved_mv = 1000.0 * (vth_shifted - vth_fresh)
    error_mv = moved_mv - 1000.0 * shift
    problem = None
    if not (math.isfinite(moved_mv) and math.isfinite(error_mv)):
        problem = f"shift {1000 * shift:g} mV gives |Vth| {vth_shifted} V against {vth_fresh} V unshifted"
    elif shift > 0 and not moved_mv > 0:
        problem = f"shift {1000 * shift:g} mV moves |Vth| by {moved_mv:+.3f} mV, the wrong way"
    elif not abs(error_mv) <= tolerance_mv:
        problem = (
            f"shift {1000 * shift:g} mV moves |Vth| by {moved_mv:+.3f} mV, "
            f"{error_mv:+.3f} mV from the step (allowed {tolerance_mv:g} mV)"
        )
    return moved_mv, error_mv, problem


def check_shifts(
    vth_by_shift: dict[float, float],
    tolerance_mv: float = TOLERANCE_MV,
    shifts: Sequence[float] = SHIFTS_V,
) -> list[str]:
    """List every way in which the thresholds fail to move by their shifts.

    vth_by_shift maps each shift in V to |Vth| in V and must hold exactly the
    given shifts, 0 among them. An empty list means every shift moved |Vth| by
    the step within the tolerance, upwards.
    """
    if not (math.isfinite(tolerance_mv) and tolerance_mv > 0):
        raise ValueError(f"tolerance {tolerance_mv} mV is not a positive number")
    if not any(shift == 0 for shift in shifts):
        raise ValueError("the expected shifts do not include 0")
    problems = []

    # Match a given shift to an expected one
    def find(shift: float) -> float | None:
        for key in vth_by_shift:
            if abs(key - shift) <= 1e-12:
                return key
        return None

    # Refuse shifts that were not asked for
    for key in vth_by_shift:
        if not any(abs(key - shift) <= 1e-12 for shift in shifts):
            problems.append(f"unexpected shift {1000 * key:g} mV")

    # Take the unshifted threshold
    zero = find(0.0)
    if zero is None:
        problems.append("no unshifted threshold")
        return problems
    fresh = vth_by_shift[zero]
    if not math.isfinite(fresh):
        problems.append(f"unshifted |Vth| is {fresh}")
        return problems

    # Judge each shift against the unshifted threshold
    for shift in shifts:
        if shift == 0:
            continue
        key = find(shift)
        if key is None:
            problems.append(f"no threshold at shift {1000 * shift:g} mV")
            continue
        problem = judge_shift(shift, fresh, vth_by_shift[key], tolerance_mv)[2]
        if problem:
            problems.append(problem)
    return problems


def _size(parameters: str, key: str) -> float:
    """Read w or l in um from a parameter text in the kit's scale."""
    match = re.search(rf"(?:^|\s){key}=(\S+)", parameters, re.IGNORECASE)
    if match is None:
        raise KitError(f"parameters '{parameters}' give no {key}")
    return spice_number(match.group(1))


def devices(kit: Kit, flavour_name: str, corner: str) -> list[Device]:
    """Take one transistor of each kit model from the source cell, drawn as the flavour draws it."""
    cell = kit.cell(SOURCE_CELL, corner)
    found = []
    for kit_model in sorted(flavour(flavour_name)["models"]):
        chosen = [t for t in cell.transistors if t.model == kit_model]
        if not chosen:
            raise KitError(f"{cell.name} has no {kit_model} transistor")

        # Move the transistor onto the bench nodes under the deck's name
        transistor = dataclasses.replace(
            chosen[0], name=BENCH_NAME, drain="drain", gate="gate", source="source", bulk="bulk"
        )
        model, parameters = device_model(transistor, flavour_name)
        found.append(
            Device(
                flavour=flavour_name,
                model=model,
                parameters=parameters,
                width_um=_size(parameters, "w"),
                length_um=_size(parameters, "l"),
                transistor=transistor,
            )
        )
    return found


def bench_cell(device: Device) -> Cell:
    """Wrap the device as a one-transistor cell, so that the netlist writer orients its gate source.

    The netlist writer reads no pins, area or index range, so these are left empty.
    """
    base = f"vth_{device.polarity}fet"
    return Cell(
        name=base,
        base=base,
        ports=list(BENCH_PORTS),
        pins={},
        transistors=[device.transistor],
        area=0.0,
        slew_range=(0.0, 0.0),
        load_range=(0.0, 0.0),
    )


def render_deck(device: Device, kit: Kit, corner: str) -> str:
    """Render the sweep deck of one device at one corner."""
    header = kit.header(corner)
    supply = header.voltage

    # Refuse a supply that is no whole number of sweep steps
    sweep_levels(supply)
    cell = bench_cell(device)
    if device.polarity == "n":
        drain_level = DRAIN_BIAS_V
    else:
        drain_level = supply - DRAIN_BIAS_V

    template = environment().get_template("vth.sp.j2")
    return template.render(
        model=device.model,
        width=f"{device.width_um:g}",
        length=f"{device.length_um:g}",
        flavour=device.flavour,
        corner=corner,
        drain_bias=f"{DRAIN_BIAS_V:g}",
        shifts=SHIFTS_V,
        model_library=kit.model_library,
        process=corner.split("_")[0],
        temperature=f"{header.temperature:g}",
        subcircuit=subcircuit(cell, device.flavour).strip(),
        polarity=device.polarity,
        supply=f"{supply:g}",
        drain_level=f"{drain_level:.6g}",
        cell_name=cell_name(cell, device.flavour),
        shift_source=sources(cell, device.polarity)[0],
        step=f"{STEP_V:g}",
    )


def _fixed(value: float) -> str:
    """Write a value in mV to 0.1 uV, without a negative zero."""
    return f"{round(value, 4) + 0.0:.4f}"


def table_rows(device: Device, vth_by_shift: dict[float, float] | None) -> list[dict[str, object]]:
    """Give the CSV rows of one device, which fails at every shift when it has no thresholds."""
    rows = []
    for shift in SHIFTS_V:
        row: dict[str, object] = {
            "model": device.model,
            "width": f"{device.width_um:g}",
            "length": f"{device.length_um:g}",
            "shift_mV": f"{1000 * shift:g}",
            "vth_V": "",
            "moved_mV": "",
            "error_mV": "",
            "pass": False,
        }
        if vth_by_shift is not None:
            moved_mv, error_mv, problem = judge_shift(shift, vth_by_shift[0.0], vth_by_shift[shift])
            row.update(
                vth_V=f"{vth_by_shift[shift]:.6f}",
                moved_mV=_fixed(moved_mv),
                error_mV=_fixed(error_mv),
                **{"pass": problem is None},
            )
        rows.append(row)
    return rows


def print_table(rows: list[dict[str, object]]) -> None:
    """Print the results as a table."""
    print(
        f"{'model':<30} {'W um':>6} {'L um':>6} {'shift mV':>9} {'|Vth| V':>9} "
        f"{'moved mV':>9} {'error mV':>9}  result",
        flush=True,
    )
    for row in rows:
        print(
            f"{row['model']:<30} {row['width']:>6} {row['length']:>6} {row['shift_mV']:>9} "
            f"{row['vth_V'] or '-':>9} {row['moved_mV'] or '-':>9} {row['error_mV'] or '-':>9}  "
            f"{'pass' if row['pass'] else 'FAIL'}",
            flush=True,
        )


def main(args: argparse.Namespace) -> int:
    """Measure |Vth| of each device of a flavour at every shift, and return 0 when all pass and 1 otherwise."""
    started = time.monotonic()
    kit = Kit(args.kit)
    supply = kit.header(args.corner).voltage
    found = devices(kit, args.flavour, args.corner)
    print(
        f"vth: {args.flavour} at {args.corner}, {len(found)} devices, shifts "
        f"{', '.join(f'{1000 * s:g}' for s in SHIFTS_V)} mV, |Vds| = {DRAIN_BIAS_V:g} V",
        flush=True,
    )

    # Run one deck per device
    jobs = [Job(device.label, render_deck(device, kit, args.corner), len(SHIFTS_V)) for device in found]
    with Runner(Path(args.build), args.jobs) as runner:
        results = runner.run(jobs)

    # Judge each device
    failures = []
    table = []
    for device, result in zip(found, results):
        vth_by_shift = None
        if isinstance(result, SimulationError):
            failures.append(f"{device.label}: {result}")
        else:
            try:
                vth_by_shift = thresholds(result, supply, device.target_current)
            except ThresholdError as problem:
                failures.append(f"{device.label}: {problem}")
            else:
                failures.extend(f"{device.label}: {p}" for p in check_shifts(vth_by_shift))
        table.extend(table_rows(device, vth_by_shift))

    # Report and write the CSV
    print_table(table)
    path = Path(args.build) / "vth" / args.corner / f"{args.flavour}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=CSV_COLUMNS)
        writer.writeheader()
        writer.writerows(table)
    print(f"vth: wrote {path}", flush=True)
    for failure in failures:
        print(f"vth: FAIL {failure}", flush=True)
    verdict = "all devices pass" if not failures else f"{len(failures)} problems"
    print(f"vth: {verdict}, {time.monotonic() - started:.0f} s", flush=True)
    return 0 if not failures else 1
