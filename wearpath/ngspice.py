"""ngspice runner and row parser"""

from __future__ import annotations

import hashlib
import json
import math
import os
import queue
import re
import shutil
import signal
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wearpath import crossing
from wearpath.interrupts import CHILDREN, Interrupted

# Allow the measured input slew this far from the request
SLEW_TOLERANCE = 0.005

# Match ngspice's error lines
ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
]

# Match failed measurements
MEASURE_FAILED = [
    re.compile(r"^\s*meas\b.*\bfailed!", re.IGNORECASE),
    re.compile(r"error:\s*measure\b", re.IGNORECASE),
    re.compile(r"^UNSETTLED\b"),
]

# A tran may end in "Timestep too small" at its very last step, after every
# measured instant. Such an abort is let pass only when the WINDOW line that the
# deck prints after each tran shows that its window closed before the failing time.
LATE_ABORT = re.compile(r"timestep too small; time = ([0-9.eE+-]+)", re.IGNORECASE)
ABORTED = re.compile(r"^\s*tran simulation\(s\) aborted\s*$")
WINDOW = re.compile(r"^WINDOW\b.*\bstop=(\S+)")

# Match the lines that include a file. A .lib line with one word opens a section,
# and one with a file and a section includes the file.
INCLUDE = re.compile(r"""^\s*\.(?:include|inc)\s+["']?([^"'\s]+)["']?""", re.IGNORECASE)
LIBRARY = re.compile(r"""^\s*\.lib\s+["']?([^"'\s]+)["']?\s+\S+""", re.IGNORECASE)


class SimulationError(Exception):
    """A deck that ngspice did not run cleanly, of which nothing is kept."""


class MeasureFailed(SimulationError):
    """A measurement that found no value, which rejects the arc it belongs to."""


@dataclass
class Job:
    """One deck to run, with the number of rows its loops imply."""

    label: str
    text: str
    rows: int


def ngspice_command() -> str:
    """Find ngspice on PATH, or stop."""
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


_version_line: str | None = None


def version() -> str:
    """Return ngspice's version line."""
    global _version_line
    if _version_line is None:
        result = subprocess.run([ngspice_command(), "-v"], capture_output=True, text=True, check=False)
        lines = [line.strip() for line in result.stdout.splitlines() if "ngspice" in line.lower()]
        if result.returncode != 0 or not lines:
            raise SimulationError(f"ngspice -v gave no version line (exit {result.returncode})")
        _version_line = lines[0]
    return _version_line


def included_files(text: str, folder: Path | None = None, seen: set[Path] | None = None) -> list[Path]:
    """List every file that a deck includes, following includes inside them."""
    seen = set() if seen is None else seen
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line) or LIBRARY.match(line)
        if not match:
            continue
        path = Path(match.group(1))
        if not path.is_absolute():
            if folder is None:
                raise SimulationError(f"deck includes a relative path: {line.strip()}")
            path = folder / path
        path = path.resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise SimulationError(f"deck includes a missing file: {path}")
        seen.add(path)
        found.append(path)
        found.extend(included_files(path.read_text(errors="replace"), path.parent, seen))
    return found


def file_digest(path: Path) -> str:
    """Hash one included file as it is now."""
    # Hash on every call, since a digest kept per process hides a file changed since.
    return hashlib.sha256(path.read_bytes()).hexdigest()


def cache_key(text: str) -> str:
    """Hash the deck, every file it includes and the ngspice version."""
    digest = hashlib.sha256()
    digest.update(text.encode())
    for path in included_files(text):
        digest.update(str(path).encode())
        digest.update(file_digest(path).encode())
    digest.update(version().encode())
    return digest.hexdigest()


def parse_value(text: str) -> float:
    """Read one finite number that ngspice printed."""
    value = float(text)
    # Refuse INF and NaN. ngspice prints -INF for ln(0), and float() reads it.
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def parse_rows(output: str, expected: int, label: str = "deck") -> list[dict[str, float]]:
    """Read the ROW lines of a run and reject anything unclean."""
    rows: list[dict[str, float]] = []
    failed_measures = []
    errors = []
    unparsed = []
    late_abort = None
    for number, line in enumerate(output.splitlines(), start=1):
        if line.startswith("WINDOW "):
            window = WINDOW.match(line)
            try:
                stop = parse_value(window.group(1)) if window else None
            except ValueError:
                stop = None
            if stop is None:
                unparsed.append(f"line {number}: {line.strip()}")
            if late_abort is not None:
                time_failed, where = late_abort
                if stop is None or not stop < time_failed:
                    errors.append(f"{where} (inside the measured window)")
                late_abort = None
            continue
        if line.startswith("ROW "):
            row = {}
            key = None
            for token in line.split()[1:]:
                name, sign, value = token.partition("=")
                try:
                    # Read a bare number after a key's value as the next element of that key's list
                    if not sign:
                        if key is None:
                            raise ValueError(token)
                        held = row[key]
                        row[key] = (held if isinstance(held, list) else [held]) + [parse_value(token)]
                        continue
                    if not name:
                        raise ValueError(token)
                    key = name
                    row[key] = parse_value(value)
                except ValueError:
                    unparsed.append(f"line {number}: {line.strip()}")
                    break
            if late_abort is not None:
                errors.append(f"{late_abort[1]} (no window line after it)")
                late_abort = None
            rows.append(row)
            continue
        abort = LATE_ABORT.search(line)
        if abort:
            if late_abort is not None:
                errors.append(late_abort[1])
            late_abort = (float(abort.group(1)), f"line {number}: {line.strip()}")
            continue
        if ABORTED.match(line) and late_abort is not None:
            continue
        if any(pattern.search(line) for pattern in MEASURE_FAILED):
            failed_measures.append(f"line {number} after row {len(rows)}: {line.strip()}")
        elif any(pattern.search(line) for pattern in ERROR_PATTERNS):
            errors.append(f"line {number}: {line.strip()}")
    if late_abort is not None:
        errors.append(late_abort[1])

    # Report a failed measurement first, since its follow-on errors name the missing vector.
    if failed_measures:
        raise MeasureFailed(f"{label}: measurement failed, {failed_measures[0]}")
    if errors:
        raise SimulationError(f"{label}: ngspice error, {errors[0]}")
    if unparsed:
        raise SimulationError(f"{label}: unparsed row at {unparsed[0]}")
    if len(rows) != expected:
        raise SimulationError(f"{label}: {len(rows)} rows where its loops imply {expected}")

    # Check the measured input slew against the request
    for index, row in enumerate(rows):
        if "slew" not in row:
            continue
        # Name the input slews by direction, or by edge where both edges drive the input one way
        inputs = ("input_first", "input_second") if "input_first" in row or "input_second" in row else ("input_rise", "input_fall")
        for key in ("slew", *inputs):
            if isinstance(row.get(key), list):
                raise SimulationError(f"{label}: row {index} gives {key} as a list, not one number")
        if not row["slew"] > 0:
            raise SimulationError(f"{label}: row {index} requests a slew of {row['slew']:.6g} s")
        for key in inputs:
            if key not in row:
                raise SimulationError(f"{label}: row {index} has no {key}")
            error = abs(row[key] - row["slew"]) / row["slew"]
            if not error <= SLEW_TOLERANCE:
                raise SimulationError(
                    f"{label}: row {index} measured input slew {row[key]:.6g} s against {row['slew']:.6g} s "
                    f"requested ({100 * error:.3f} %, allowed {100 * SLEW_TOLERANCE:g} %)"
                )
    return rows


class Cache:
    """Parsed rows kept by deck hash, written by atomic rename."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)

    def path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.json"

    @staticmethod
    def digest(rows: list[dict[str, float]]) -> str:
        return hashlib.sha256(json.dumps(rows, sort_keys=True).encode()).hexdigest()

    def load(self, key: str, expected: int) -> list[dict[str, float]] | None:
        """Return cached rows, or None after removing a corrupt entry."""
        path = self.path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            rows = entry["rows"]
            if entry["key"] != key or len(rows) != expected or entry["digest"] != self.digest(rows):
                raise ValueError("entry does not match its key, row count or digest")
        except (ValueError, KeyError, TypeError) as problem:
            print(f"cache: refused entry {path.name} ({problem}); running the deck again", flush=True)
            path.unlink(missing_ok=True)
            return None
        return rows

    def store(self, key: str, rows: list[dict[str, float]]) -> None:
        """Write rows by atomic rename."""
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        entry = {"key": key, "rows": rows, "digest": self.digest(rows)}
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
        with os.fdopen(handle, "w") as stream:
            json.dump(entry, stream)
        os.replace(temporary, path)


# Wake the waiting main thread this often, in s
WAKE_SECONDS = 0.1


def available_cores() -> int:
    """Count the cores that this process may run on."""
    # os.cpu_count() ignores taskset and cgroup pinning.
    return len(os.sched_getaffinity(0))


def first_error(output: str) -> str:
    """Give ngspice's first error line, or an empty string."""
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            return line.strip()
    return ""


def run_in(folder: Path, job: Job) -> list[dict[str, float]]:
    """Run one deck in a run folder and parse its rows."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(job.text)

    # Drop the last deck's output, so that a deck that never ran keeps none
    (folder / "deck.out").unlink(missing_ok=True)

    # Start ngspice in its own session, so that a terminal's Ctrl-C reaches only
    # this command, which then ends its children itself.
    process = CHILDREN.start(
        ["stdbuf", "-oL", "-eL", ngspice_command(), "-b", "deck.sp"],
        tool="ngspice",
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    try:
        output, _ = process.communicate()
    finally:
        CHILDREN.finished(process)
    (folder / "deck.out").write_text(output)

    # Judge the exit before any row
    code = process.returncode
    if code != 0:
        how = f"by signal {signal.Signals(-code).name}" if code < 0 else f"with exit code {code}"
        error = first_error(output)
        raise SimulationError(f"{job.label}: ngspice ended {how}" + (f", after: {error}" if error else ""))
    return parse_rows(output, job.rows, job.label)


def finish_rows(rows: list[dict[str, float]], label: str) -> list[dict[str, float]] | MeasureFailed:
    """Add the cubic crossings to a deck's raw rows, or give the failure that rejects its arc."""
    try:
        return crossing.finish(rows)
    except crossing.CrossingError as problem:
        return MeasureFailed(f"{label}: no cubic crossing, {problem}")


def keep_rejected(folder: Path, kept: Path) -> None:
    """Copy a rejected deck and its output out of the run folder."""
    kept.mkdir(parents=True, exist_ok=True)
    for name in ("deck.sp", "deck.out"):
        if (folder / name).exists():
            shutil.copyfile(folder / name, kept / name)


def keep_raw(text: str, rows: list[dict], kept: Path) -> None:
    """Write a deck and the raw rows it printed, for a deck that ran cleanly but was rejected after."""
    kept.mkdir(parents=True, exist_ok=True)
    (kept / "deck.sp").write_text(text)
    (kept / "rows.json").write_text(json.dumps(rows, indent=1) + "\n")


def slug(label: str) -> str:
    """Turn a deck label into a folder name."""
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", label).strip("_")


class Runner:
    """A pool of workers, each with one run folder and one ngspice at a time."""

    def __init__(self, build: Path, jobs: int | None = None):
        self.build = Path(build)
        self.jobs = available_cores() if jobs is None else jobs
        if self.jobs < 1:
            raise ValueError(f"a runner needs at least one worker, not {self.jobs}")
        self.cache = Cache(self.build / "cache")
        self.rejected = self.build / "rejected"

        # Name the run folder after the process
        (self.build / "run").mkdir(parents=True, exist_ok=True)
        self.folder = Path(tempfile.mkdtemp(prefix=f"{os.getpid()}-", dir=self.build / "run"))

    def close(self) -> None:
        """Remove this run's folders."""
        shutil.rmtree(self.folder, ignore_errors=True)

    def __enter__(self) -> Runner:
        return self

    def __exit__(self, *exception) -> None:
        self.close()

    def run(self, jobs: list[Job]) -> list[list[dict[str, float]] | SimulationError]:
        """Run decks and return each one's rows or the error that rejected it."""
        folders: queue.Queue[Path] = queue.Queue()
        for worker in range(self.jobs):
            folders.put(self.folder / f"worker{worker}")
        lock = threading.Lock()
        done = [0]

        def one(job: Job):
            key = cache_key(job.text)
            rows = self.cache.load(key, job.rows)
            started = time.monotonic()
            source = "cache"
            if rows is None:
                folder = folders.get()
                try:
                    rows = run_in(folder, job)
                except SimulationError as problem:
                    rows = problem
                    if CHILDREN.stopping is None:
                        kept = self.rejected / f"{slug(job.label)}-{key[:12]}"
                        keep_rejected(folder, kept)
                        rows = type(problem)(f"{problem} (deck and output kept in {kept})")
                finally:
                    folders.put(folder)
                source = "ngspice"

                # Cache nothing once stopping
                if CHILDREN.stopping is not None:
                    raise Interrupted(CHILDREN.stopping)
                if not isinstance(rows, SimulationError):
                    self.cache.store(key, rows)

            # Measure the cubic crossings of arc rows, which the cache keeps raw, and keep a deck they reject
            if not isinstance(rows, SimulationError):
                raw = rows
                rows = finish_rows(rows, job.label)
                if isinstance(rows, SimulationError) and CHILDREN.stopping is None:
                    kept = self.rejected / f"{slug(job.label)}-{key[:12]}"
                    keep_raw(job.text, raw, kept)
                    rows = type(rows)(f"{rows} (deck and rows kept in {kept})")
            with lock:
                done[0] += 1
                state = "rejected" if isinstance(rows, SimulationError) else f"{job.rows} rows"
                print(
                    f"  [{done[0]}/{len(jobs)}] {job.label}: {state} from {source}, "
                    f"{time.monotonic() - started:.1f} s",
                    flush=True,
                )
            return rows

        # Leave queued decks unstarted when a signal stops the command. The running
        # ones end as soon as their killed ngspice does.
        pool = ThreadPoolExecutor(max_workers=self.jobs)
        try:
            futures = [pool.submit(one, job) for job in jobs]
            results = [wait_awake(future) for future in futures]
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
        pool.shutdown()
        return results


def wait_awake(future):
    """Wait for a deck in short slices, so that the main thread runs a signal handler at once.

    The kernel may hand SIGINT or SIGTERM to a worker thread. A main thread that
    waits without a timeout then runs the handler only when a deck ends, and that
    deck is cached before the command learns that it is stopping.
    """
    while True:
        try:
            return future.result(timeout=WAKE_SECONDS)
        except TimeoutError:
            continue
