"""Path check against the replay"""

from __future__ import annotations

import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from wearpath import ageing, index_load, interrupts, pending, replay, timing
from wearpath.cli import Parser, job_count, known_place
from wearpath.kit import InputError, Kit
from wearpath.ngspice import Runner, SimulationError
from wearpath.paths import PATHS

# Name each path's row of the pending list, and the row of the SDF round trip
KEYS = {"p2": "paths:P2-enable"}
SDF_KEY = "paths:sdf"

# Bound OpenSTA's arrival by 10 % of the replay's, the specification's limit over a whole path
ARRIVAL_PERCENT = 10.0

# Bound the change from fresh by a third of the replay's change or 2 ps, whichever is larger
CHANGE_SHARE = 1.0 / 3.0
CHANGE_FLOOR_PS = 2.0


class PathCheckError(InputError):
    """A path check that cannot run or whose figures cannot be read."""


@dataclass(frozen=True)
class Figure:
    """OpenSTA's figure against the replay's, at one age and analysis, in ps."""

    age: str
    analysis: str
    sta_ps: float
    replay_ps: float

    @property
    def error_ps(self) -> float:
        return self.sta_ps - self.replay_ps

    @property
    def bound_ps(self) -> float:
        raise NotImplementedError

    @property
    def ratio(self) -> float:
        return abs(self.error_ps) / self.bound_ps

    @property
    def passed(self) -> bool:
        return abs(self.error_ps) <= self.bound_ps


class Arrival(Figure):
    """OpenSTA's arrival against the replay's, bounded by 10 % of the replay's."""

    @property
    def bound_ps(self) -> float:
        return ARRIVAL_PERCENT / 100.0 * abs(self.replay_ps)


class Change(Figure):
    """OpenSTA's change from fresh against the replay's, bounded by a third of the replay's or 2 ps."""

    @property
    def bound_ps(self) -> float:
        return max(CHANGE_SHARE * abs(self.replay_ps), CHANGE_FLOOR_PS)


def finite(value, what: str) -> float:
    """Refuse a figure that is not one finite number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PathCheckError(f"{what} is {value!r}, not a finite number")
    return float(value)


def arrivals(sta: dict[tuple[str, str], float], replay: dict[str, float]) -> list[Arrival]:
    """Pair every OpenSTA arrival with the replay of its age, refusing an age that either lacks."""
    found = []
    ages = sorted({age for age, _ in sta})
    if not sta or set(ages) != set(replay):
        raise PathCheckError(f"OpenSTA timed the ages {ages} and the replay {sorted(replay)}")
    for (age, analysis), value in sta.items():
        found.append(Arrival(age, analysis, finite(value, f"OpenSTA's {analysis} arrival at {age}"),
                             finite(replay[age], f"the replay at {age}")))
    return found


def changes(found: list[Arrival], fresh: str = "fresh") -> list[Change]:
    """Give each aged arrival's change from fresh in OpenSTA and in the replay, analysis by analysis."""
    base = {item.analysis: item for item in found if item.age == fresh}
    if not base:
        raise PathCheckError(f"no {fresh} arrival to take the changes from")
    result = []
    for item in found:
        if item.age == fresh:
            continue
        if item.analysis not in base:
            raise PathCheckError(f"no {fresh} {item.analysis} arrival for {item.age}")
        start = base[item.analysis]
        result.append(Change(item.age, item.analysis, item.sta_ps - start.sta_ps, item.replay_ps - start.replay_ps))
    return result


def worst(items: list):
    """Give the item furthest out as a share of its bound, the first of equals."""
    if not items:
        raise PathCheckError("no figure to judge")
    found = items[0]
    for item in items[1:]:
        if item.ratio > found.ratio:
            found = item
    return found


@dataclass
class Verdict:
    """Every figure of one path at every age, and what failed."""

    path: str
    key: str
    arrivals: list[Arrival]
    changes: list[Change]
    sdf: list[tuple[str, str, float, float]]
    problems: list[str]

    @property
    def passed(self) -> bool:
        return not self.problems and all(item.passed for item in self.arrivals + self.changes)


def judge(path, key: str, timings: dict, replays: dict) -> Verdict:
    """Judge one path from OpenSTA's timing of each age's library and the replay of each age."""
    sta = {(age, analysis): timing.arrival_ps[analysis] for age, timing in timings.items() for analysis in sorted(timing.arrival_ps)}
    found = arrivals(sta, {age: item.path_ps for age, item in replays.items()})
    problems = []
    sdf = []
    for age, timing in timings.items():
        problems += [f"{age}: {problem}" for problem in timing.problems]
        problems += [f"{age}: the SDF leaves {item} unannotated" for item in timing.unannotated]
        for analysis, value in sorted(timing.sdf_arrival_ps.items()):
            sdf.append((age, analysis, timing.arrival_ps[analysis], value))
    return Verdict(path.name, key, found, changes(found), sdf, problems)


def record(verdicts: list[Verdict], replays: dict, ages: dict, tables_sha256: str, corner: str, flavour: str) -> dict:
    """Give the result file's content."""
    paths = {}
    for verdict in verdicts:
        paths[verdict.path] = {
            "key": verdict.key,
            "title": PATHS[verdict.path].title,
            "arrivals": [
                {"age": item.age, "analysis": item.analysis, "sta_ps": item.sta_ps, "replay_ps": item.replay_ps,
                 "error_ps": item.error_ps, "bound_ps": item.bound_ps, "result": "pass" if item.passed else "miss"}
                for item in verdict.arrivals
            ],
            "changes": [
                {"age": item.age, "analysis": item.analysis, "sta_ps": item.sta_ps, "replay_ps": item.replay_ps,
                 "error_ps": item.error_ps, "bound_ps": item.bound_ps, "result": "pass" if item.passed else "miss"}
                for item in verdict.changes
            ],
            "sdf": [{"age": age, "analysis": analysis, "sta_ps": before, "sdf_ps": after} for age, analysis, before, after in verdict.sdf],
            "stages": {age: {"stage_ps": item.stage_ps, "slew_ps": item.stage_slew_ps} for age, item in replays[verdict.path].items()},
            "problems": verdict.problems,
            "result": "pass" if verdict.passed else "miss",
        }
    return {
        "tables_sha256": tables_sha256,
        "corner": corner,
        "flavour": flavour,
        "shifts_mv": {name: [shifts.nmos_mv, shifts.pmos_mv] for name, shifts in ages.items()},
        "arrival_percent": ARRIVAL_PERCENT,
        "change_share": CHANGE_SHARE,
        "change_floor_ps": CHANGE_FLOOR_PS,
        "paths": paths,
    }


def stale_rows(verdicts: list[Verdict], rows: list[tuple[str, str]] | None) -> list[str]:
    """Name each row of the pending list that stands for a path or SDF round trip that passes."""
    if rows is None:
        return []
    keys = {key for key, _ in rows}
    found = [f"{verdict.key} passes, so its row must go" for verdict in verdicts if verdict.passed and verdict.key in keys]
    sdf_passed = all(not any("SDF" in problem for problem in verdict.problems) for verdict in verdicts)
    if sdf_passed and SDF_KEY in keys:
        found.append(f"{SDF_KEY} passes, so its row must go")
    return found


@interrupts.command("paths", "cached none of them", tools=("ngspice", "sta"))
def main(argv: list[str] | None = None) -> int:
    """Time every path in OpenSTA on each age's library, replay it in ngspice and judge the two."""
    parser = Parser(prog="wearpath.path_check", description=__doc__, label="paths")
    parser.add_argument("--build", default="build", metavar="DIR")
    parser.add_argument("--corner", default="tt_025C_1v80", metavar="NAME")
    parser.add_argument("--flavour", default="hvt", metavar="NAME")
    parser.add_argument("--kit", default="sky130A", metavar="NAME")
    parser.add_argument("--jobs", type=job_count, default=None, metavar="N", help="ngspice workers, at least 1")
    parser.add_argument("--pending", metavar="FILE", help="the pending list, whose rows of passing paths must go")
    args = parser.parse_args(argv)
    try:
        known_place(args.kit, args.corner, args.flavour)
    except InputError as problem:
        parser.error(str(problem))
    started = time.monotonic()
    build = Path(args.build)

    # Read the tables' hash, the ages' shifts and the pending list before anything runs
    try:
        _, tables_sha256 = ageing.read_tables(build / "tables" / args.corner / f"{args.flavour}.json")
        where = build / "sensitivity" / args.corner / args.flavour / "check" / "result.json"
        try:
            result = json.loads(where.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
            raise PathCheckError(f"{where}: cannot read the sensitivity check's result ({problem})") from None
        if not isinstance(result, dict) or result.get("tables_sha256") != tables_sha256:
            raise PathCheckError(f"{where}: the sensitivity check read other tables than those in the build")
        ages = index_load.age_shifts(result, where)
        rows = pending.read_rows(Path(args.pending)) if args.pending else None
        libraries = {age: build / "lib" / age / args.corner / f"wearpath_{args.flavour}.lib" for age in ages}
        for age, library in libraries.items():
            if not library.is_file():
                raise PathCheckError(f"{library}: no {age} library; run the age stage first")
        kit = Kit(args.kit)
    except (InputError, pending.PendingError) as problem:
        print(f"paths: {problem}", file=sys.stderr, flush=True)
        return 2
    print(f"paths: {len(PATHS)} paths, ages {', '.join(ages)}, tables {tables_sha256[:12]}", flush=True)

    # Time each path on each age's library and replay it at every age
    verdicts, replays = [], {}
    try:
        with Runner(build, args.jobs) as runner:
            for name, path in PATHS.items():
                timings = {}
                for age, library in libraries.items():
                    timings[age] = timing.time_path(path, library, build / "paths" / args.corner / args.flavour / age)
                replays[name] = replay.replay(kit, args.corner, args.flavour, path, timing.SOURCES / f"{name}.spef", ages, runner)
                verdicts.append(judge(path, KEYS[name], timings, replays[name]))
    except (InputError, SimulationError) as problem:
        print(f"paths: FAIL {problem}", flush=True)
        return 1

    # Print every figure
    for verdict in verdicts:
        for item in verdict.arrivals:
            print(
                f"paths: {verdict.path} {item.age} {item.analysis}: OpenSTA {item.sta_ps:.3f} ps, replay {item.replay_ps:.3f} ps, "
                f"error {item.error_ps:+.3f} ps against {item.bound_ps:.3f} ps, {'pass' if item.passed else 'miss'}",
                flush=True,
            )
        for item in verdict.changes:
            print(
                f"paths: {verdict.path} {item.age} {item.analysis} change: OpenSTA {item.sta_ps:+.3f} ps, replay {item.replay_ps:+.3f} ps, "
                f"error {item.error_ps:+.3f} ps against {item.bound_ps:.3f} ps, {'pass' if item.passed else 'miss'}",
                flush=True,
            )
        for age, analysis, before, after in verdict.sdf:
            print(f"paths: {verdict.path} {age} {analysis}: {before:.3f} ps before the SDF and {after:.3f} ps after it", flush=True)
        for problem in verdict.problems:
            print(f"paths: FAIL {verdict.path} {problem}", flush=True)

    # Write the result
    folder = build / "paths" / args.corner / args.flavour
    folder.mkdir(parents=True, exist_ok=True)
    partial = folder / "result.json.partial"
    partial.write_text(json.dumps(record(verdicts, replays, ages, tables_sha256, args.corner, args.flavour), indent=1) + "\n")
    partial.replace(folder / "result.json")
    print(f"paths: wrote {folder / 'result.json'}", flush=True)

    # Judge every path and the pending list
    failures = [f"{verdict.key} misses" for verdict in verdicts if not verdict.passed] + stale_rows(verdicts, rows)
    for failure in failures:
        print(f"paths: FAIL {failure}", flush=True)
    shown = worst([item for verdict in verdicts for item in verdict.arrivals])
    print(
        f"paths: worst arrival {shown.age} {shown.analysis} at "
        f"{shown.ratio:.2f} of its bound; {'every path stands' if not failures else f'{len(failures)} failures'}; "
        f"{time.monotonic() - started:.0f} s",
        flush=True,
    )
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
