"""ngspice CPU of one cell's decks"""

from __future__ import annotations

import argparse
import multiprocessing
import os
import re
import resource
import shutil
import signal
import statistics
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

from wearpath.characterize import Characterizer
from wearpath.cli import job_count
from wearpath.interrupts import CHILDREN, Interrupted
from wearpath.kit import InputError, Kit
from wearpath.ngspice import Job, Runner, SimulationError, available_cores, finish_rows, run_in

# Take the model loading figure as the median of this many runs
LOAD_RUNS = 3

# Read the round from a deck label
ROUND = re.compile(r"\bround (\d+)\b")


class CostError(Exception):
    """A measurement that is missing or cannot be read."""


@dataclass
class Record:
    """One clean deck with its rows and the CPU seconds of its ngspice."""

    label: str
    rows: list[dict[str, float]]
    seconds: float


@dataclass
class Summary:
    """The decks of one refinement round, or of the whole run."""

    name: str
    decks: int
    rows: int
    seconds: float
    loading: float
    points: int
    most_points: int
    retried: int

    @property
    def transients(self) -> float:
        return self.seconds - self.loading

    @property
    def mean_points(self) -> float:
        return self.points / self.rows


def round_of(label: str) -> int:
    """Read the refinement round from a deck label such as 'inv_1 A-Y round 2'."""
    match = ROUND.search(label)
    if match is None:
        raise CostError(f"deck label '{label}' names no round")
    return int(match.group(1))


def row_points(row: dict[str, float]) -> int:
    """Count the time points of both edges' final transients in one row."""
    total = 0
    for key in ("points_first", "points_second"):
        if key not in row:
            raise CostError(f"a row has no {key}, so its time points are unknown")

        # Refuse a count below one, which only the deck's initial value can give
        if not row[key] >= 1:
            raise CostError(f"a row gives {key}={row[key]:g}, which is no count of time points")
        total += int(row[key])
    return total


def row_tries(row: dict[str, float]) -> int:
    """Read how many tries the slower edge of a row's point took."""
    if "tries_first" not in row or "tries_second" not in row:
        raise CostError("a row lacks the tries of an edge")
    return int(max(row["tries_first"], row["tries_second"]))


def summarise(records: list[Record], load_seconds: float) -> list[Summary]:
    """Sum the decks of each round, and of all rounds in a last line named total."""
    groups: dict[str, list[Record]] = {}
    for record in sorted(records, key=lambda r: round_of(r.label)):
        groups.setdefault(str(round_of(record.label)), []).append(record)
    groups["total"] = list(records)

    summaries = []
    for name, members in groups.items():
        rows = [row for record in members for row in record.rows]
        if not rows:
            raise CostError(f"{name}: no rows to sum")
        points = [row_points(row) for row in rows]
        summaries.append(
            Summary(
                name=name,
                decks=len(members),
                rows=len(rows),
                seconds=sum(record.seconds for record in members),
                loading=len(members) * load_seconds,
                points=sum(points),
                most_points=max(points),
                retried=sum(1 for row in rows if row_tries(row) > 1),
            )
        )
    return summaries


def describe(record: Record) -> str:
    """Give one deck's label, rows, CPU and time points per row."""
    points = [row_points(row) for row in record.rows]
    if not points:
        raise CostError(f"{record.label}: no rows")
    return (
        f"{record.label}: {len(points)} rows, {record.seconds:.2f} s CPU, "
        f"{sum(points) / len(points):.0f} time points per row (most {max(points)})"
    )


def table(summaries: list[Summary]) -> list[str]:
    """Lay the summaries out as a table with one line per round and a total line."""
    lines = [
        f"{'round':>5s}  {'decks':>5s}  {'rows':>5s}  {'CPU s':>8s}  {'loading s':>9s}  {'transients s':>12s}  "
        f"{'mean points':>11s}  {'most points':>11s}  {'retried rows':>12s}"
    ]
    for summary in summaries:
        lines.append(
            f"{summary.name:>5s}  {summary.decks:5d}  {summary.rows:5d}  {summary.seconds:8.2f}  {summary.loading:9.2f}  "
            f"{summary.transients:12.2f}  {summary.mean_points:11.1f}  {summary.most_points:11d}  {summary.retried:12d}"
        )
    return lines


def load_deck(text: str) -> str:
    """Keep an arc deck up to its control block, and end it there, so that ngspice only reads the circuit."""
    lines = text.splitlines()
    stripped = [line.strip() for line in lines]
    if ".control" not in stripped:
        raise CostError("the arc deck has no .control line to cut at")
    head = lines[: stripped.index(".control")]
    return "\n".join(head + [".control", "quit", ".endc", ".end"]) + "\n"


def cpu_seconds(before: resource.struct_rusage, after: resource.struct_rusage) -> float:
    """Give the user and system CPU between two readings."""
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def worker_signals() -> None:
    """End this worker's ngspice and then the worker on SIGINT or SIGTERM."""
    # ngspice runs in its own session, so no signal reaches it unless the worker passes it on.

    def stop(number: int, frame) -> None:
        CHILDREN.end_all(number)
        os._exit(128 + number)

    for number in (signal.SIGINT, signal.SIGTERM):
        signal.signal(number, stop)


def timed_run(root: Path, job: Job) -> tuple[list[dict[str, float]] | SimulationError, float]:
    """Run one deck in this worker's folder, and give its rows or rejection with its ngspice's CPU seconds."""
    # Read the children's CPU around the one ngspice. The count holds only children
    # that were waited for, and the worker runs one at a time, so the difference is this deck's.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = finish_rows(run_in(root / f"worker{os.getpid()}", job), job.label)
    except SimulationError as problem:
        result = problem
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, cpu_seconds(before, after)


class CostRunner(Runner):
    """A runner that never reads the cache and records the ngspice CPU of every deck."""

    def __init__(self, build: Path, jobs: int | None = None):
        super().__init__(build, jobs)
        self.records: list[Record] = []
        self.failures: list[SimulationError] = []
        self.sample: str | None = None

    def pool(self, workers: int) -> ProcessPoolExecutor:
        """Start worker processes that end their ngspice on a signal."""
        return ProcessPoolExecutor(max_workers=workers, initializer=worker_signals)

    def run(self, jobs: list[Job]) -> list[list[dict[str, float]] | SimulationError]:
        """Run decks and return each one's rows or the error that rejected it, recording each one's CPU."""
        if self.sample is None and jobs:
            self.sample = jobs[0].text
        results: list = [None] * len(jobs)
        pool = self.pool(self.jobs)
        try:
            # Queue every deck
            futures = {pool.submit(timed_run, self.folder, job): index for index, job in enumerate(jobs)}

            # Report each deck as it ends
            for done, future in enumerate(as_completed(futures), start=1):
                index = futures[future]
                result, seconds = future.result()
                results[index] = result
                label = jobs[index].label
                if isinstance(result, SimulationError):
                    self.failures.append(result)
                    print(f"  [{done}/{len(jobs)}] {label}: rejected, {seconds:.2f} s CPU", flush=True)
                    continue
                record = Record(label, result, seconds)
                self.records.append(record)
                print(f"  [{done}/{len(jobs)}] {describe(record)}", flush=True)
        # Leave queued decks unstarted on a failure
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
        pool.shutdown()
        return results

    def load_seconds(self, text: str, label: str) -> list[float]:
        """Run a deck that only loads the circuit, one run at a time, and give each run's CPU seconds."""
        found = []
        pool = self.pool(1)
        try:
            for number in range(1, LOAD_RUNS + 1):
                job = Job(f"{label} model loading {number}", text, 0)
                result, seconds = pool.submit(timed_run, self.folder, job).result()
                if isinstance(result, SimulationError):
                    raise result
                print(f"  model loading run {number}: {seconds:.2f} s CPU", flush=True)
                found.append(seconds)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
        pool.shutdown()
        return found


def measure(args: argparse.Namespace) -> int:
    """Characterise one cell with the recording runner, and print where its ngspice CPU went."""
    # Refuse a build whose cache would answer decks without ngspice
    if args.build is not None and (Path(args.build) / "cache").exists():
        raise CostError(f"{args.build} holds a cache/ folder, and cached decks would show no CPU; give another --build")
    temporary = args.build is None
    build = Path(tempfile.mkdtemp(prefix="deck_cost-")) if temporary else Path(args.build)
    print(
        f"deck_cost: {args.cell}, {args.flavour}, {args.corner}, {args.jobs} worker{'s' if args.jobs != 1 else ''}, "
        f"build {build}" + (" (removed at the end)" if temporary else ""),
        flush=True,
    )
    try:
        # Characterise as the command does
        kit = Kit()
        with CostRunner(build, args.jobs) as runner:
            characterizer = Characterizer(kit, args.flavour, args.corner, runner, build)
            works = characterizer.characterize([args.cell])

            # Stop on any rejected deck or arc
            if runner.failures:
                raise runner.failures[0]
            for work in works:
                if work.rejected:
                    raise CostError(f"{work.label} rejected: {work.rejected}")
            if not runner.records or runner.sample is None:
                raise CostError(f"{args.cell} ran no deck")

            # Print the grid summary as the command writes it
            for work in works:
                print(f"grid: {work.label}: {len(work.slews)}x{len(work.loads)} after {work.rounds} rounds"
                      f"{'; ' + work.note if work.note else ''}", flush=True)

            # Measure model loading alone. The deck runs no analysis, so the figure leaves out
            # the device setup that ngspice does at the first one, which counts as transients.
            print(f"deck_cost: loading the models of one deck {LOAD_RUNS} times", flush=True)
            runs = runner.load_seconds(load_deck(runner.sample), args.cell)
            load = statistics.median(runs)
            summaries = summarise(runner.records, load)
    finally:
        if temporary:
            shutil.rmtree(build, ignore_errors=True)

    # Print the table
    print(
        f"deck_cost: ngspice CPU of {args.cell}, {args.flavour}, {args.corner}, with model loading at "
        f"{load:.2f} s per deck (median of {', '.join(f'{s:.2f}' for s in runs)})",
        flush=True,
    )
    for line in table(summaries):
        print(line, flush=True)
    return 0


def stop(number: int, frame) -> None:
    """End the workers, whose handlers end their ngspice, and unwind the script."""
    # A SIGTERM sent to this process alone reaches no worker, so pass it on.
    for process in multiprocessing.active_children():
        process.terminate()
    raise Interrupted(number)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Characterise one cell as 'wearpath characterize' does, with no cache, and print the ngspice "
        "CPU of its decks by refinement round, split into model loading and transients. Run it from the project's root."
    )
    parser.add_argument("--cell", required=True)
    parser.add_argument("--flavour", default="hvt")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--jobs", type=job_count, default=available_cores())
    parser.add_argument("--build", default=None, help="build folder without a cache/ (a new temporary folder)")
    args = parser.parse_args(argv)

    handlers = {number: signal.signal(number, stop) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        return measure(args)
    except (InputError, SimulationError, CostError) as problem:
        print(f"deck_cost: {problem}", file=sys.stderr)
        return 1
    except BrokenProcessPool:
        print("deck_cost: a worker process ended abruptly, so its deck has no measurement", file=sys.stderr)
        return 1
    except OSError as problem:
        print(f"deck_cost: {problem.strerror or problem}: {problem.filename}", file=sys.stderr)
        return 1
    except Interrupted as problem:
        print(f"deck_cost: {problem}", file=sys.stderr)
        return 128 + problem.number
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


if __name__ == "__main__":
    sys.exit(main())
