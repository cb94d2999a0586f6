"""ngspice runner tests"""

from __future__ import annotations

import contextlib
import io
import json
import os
import signal
import threading
import time
from pathlib import Path

import pytest

from wearpath.ngspice import (
    Cache,
    Job,
    MeasureFailed,
    Runner,
    SimulationError,
    cache_key,
    parse_rows,
)

# Poll at most this many times, 0.05 s apart
POLLS = 1200

HEADER = [
    "Note: No compatibility mode selected!",
    "Circuit: arc deck",
    "Doing analysis at TEMP = 25.000000 and TNOM = 25.000000",
    "No. of Data Rows : 511",
]
FOOTER = ["Note: Simulation executed from .control section "]

ROWS = [
    "ROW point=0 delay=1.25e-11 transition=2.5e-11 stop=1.2e-08",
    "ROW point=1 delay=3.75e-11 transition=6.125e-11 stop=1.8e-08",
    "ROW point=2 delay=-2.5e-12 transition=1.5e-10 stop=2.50737e-08",
]

# Print the window of the tran that ends in the abort below
WINDOW = "WINDOW edge=second stop=2.50737e-08"

# Use the line that ngspice 45 printed for a tran that could not go on
ABORT = [
    'doAnalyses: TRAN:  Timestep too small; time = 2.50755e-08, timestep = 1.25e-22: trouble with node "x1.a"',
    "",
    "tran simulation(s) aborted",
]

# Use the two lines that ngspice 45 printed for a meas that found no crossing
FAILED_MEASURE = [
    "Error: measure  delay_first  trig(TARG) : out of interval",
    " meas tran delay_first trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1 failed!",
]

SLEW = 1e-10

# Build a resistor and capacitor deck that includes no file
DECK = """* rc deck
v1 in 0 dc 1
r1 in out 1k
c1 out 0 1p
.control
op
echo ROW a=1 b=2
.endc
.end
"""
UNKNOWN_SUBCIRCUIT = DECK.replace("r1 in out 1k", "x1 in out nosuch")


def output(*lines: str) -> str:
    return "\n".join([*HEADER, *lines, *FOOTER]) + "\n"


def slew_row(point: int, rise: float, fall: float) -> str:
    """Give a row whose measured input slews are the request times rise and fall."""
    return (
        f"ROW point={point} slew={SLEW:.6e} input_rise={SLEW * rise:.6e} "
        f"input_fall={SLEW * fall:.6e} delay=2e-11 stop=1e-08"
    )


def echoed(function, *args):
    """Call function with stdout caught, print what it printed, and return both."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        result = function(*args)
    text = buffer.getvalue()
    for line in text.splitlines():
        print(f"    | {line}")
    return result, text


def cache_files(build) -> list:
    return sorted((build / "cache").rglob("*.json")) if (build / "cache").exists() else []


# Row parser


def test_clean_rows_are_read():
    print("parse three clean rows")
    rows = parse_rows(output(*ROWS), 3, "good")
    assert len(rows) == 3
    assert rows[1] == {"point": 1.0, "delay": 3.75e-11, "transition": 6.125e-11, "stop": 1.8e-08}
    assert rows[2]["delay"] == -2.5e-12
    assert all(isinstance(value, float) for row in rows for value in row.values())


def test_wrong_row_count_is_refused():
    print("refuse two rows where three are expected")
    with pytest.raises(SimulationError, match="2 rows where its loops imply 3"):
        parse_rows(output(*ROWS[:2]), 3, "short")

    print("refuse four rows where three are expected")
    extra = "ROW point=3 delay=4e-11 transition=7e-11 stop=2e-08"
    with pytest.raises(SimulationError, match="4 rows where its loops imply 3"):
        parse_rows(output(*ROWS, extra), 3, "long")


def test_bare_numbers_after_a_value_make_a_list():
    print("parse a row whose samples key carries three values")
    rows = parse_rows(output("ROW point=2 samples=1e-12 -2e-12 3.5E-12 stop=2e-08"), 1, "list")
    assert rows[0] == {"point": 2.0, "samples": [1e-12, -2e-12, 3.5e-12], "stop": 2e-08}


@pytest.mark.parametrize("key", ["slew", "input_rise", "input_fall"])
def test_slew_given_as_a_list_is_refused(key):
    print(f"refuse a row whose {key} is a list")
    fields = {"slew": "1e-10", "input_rise": "1e-10", "input_fall": "1e-10"}
    fields[key] += " 2e-10"
    row = "ROW " + " ".join(f"{name}={value}" for name, value in fields.items())
    with pytest.raises(SimulationError, match=f"{key} as a list"):
        parse_rows(output(row), 1, "listed slew")


@pytest.mark.parametrize(
    "row",
    [
        "ROW 1e-12 point=2 stop=2e-08",
        "ROW point=2 samples=1e-12 nan stop=2e-08",
        "ROW point=2 samples=1e-12 INF",
    ],
    ids=["bare number first", "nan in a list", "infinity in a list"],
)
def test_garbled_list_is_refused(row):
    print(f"refuse {row}")
    with pytest.raises(SimulationError, match="unparsed row"):
        parse_rows(output(row), 1, "garbled list")


@pytest.mark.parametrize(
    "row",
    [
        "ROW point=2 delay 1e-11 stop=2e-08",
        "ROW point=2 delay=abc stop=2e-08",
        "ROW point=2 delay= stop=2e-08",
        "ROW point=2 =1e-11 stop=2e-08",
        "ROW point=2 delay=-INF stop=2e-08",
        "ROW point=2 delay=nan stop=2e-08",
    ],
)
def test_garbled_row_is_refused(row):
    print(f"refuse a garbled row: {row}")
    with pytest.raises(SimulationError, match="unparsed row") as caught:
        parse_rows(output(*ROWS[:2], row), 3, "garbled")
    assert not isinstance(caught.value, MeasureFailed)


def test_error_line_is_refused():
    print("refuse an ngspice error line as an error, not a failed measurement")
    with pytest.raises(SimulationError, match="unknown subckt") as caught:
        parse_rows(output("Error: unknown subckt: x1", *ROWS), 3, "error")
    assert not isinstance(caught.value, MeasureFailed)


@pytest.mark.parametrize(
    "lines",
    [FAILED_MEASURE, FAILED_MEASURE[:1], FAILED_MEASURE[1:], ["UNSETTLED state=0 condition=0 point=1 tries=4"]],
    ids=["both", "error", "failed", "unsettled"],
)
def test_failed_measure_rejects_its_arc(lines):
    print(f"refuse a failed measurement: {lines[0].strip()}")
    with pytest.raises(MeasureFailed):
        parse_rows(output(ROWS[0], *lines, *ROWS[1:]), 3, "measure")


def test_measured_slew_inside_tolerance_is_accepted():
    print("pass a measured input slew 0.49 % above and below the request")
    rows = parse_rows(output(slew_row(0, 1.0049, 0.9951), slew_row(1, 0.9951, 1.0049)), 2, "slew")
    assert rows[0]["input_rise"] > SLEW > rows[0]["input_fall"]
    assert rows[1]["input_rise"] < SLEW < rows[1]["input_fall"]


@pytest.mark.parametrize(
    "rise, fall",
    [(1.0051, 1.002), (0.9949, 1.002), (1.002, 1.0051), (1.002, 0.9949)],
    ids=["rise-above", "rise-below", "fall-above", "fall-below"],
)
def test_measured_slew_outside_tolerance_is_refused(rise, fall):
    print(f"refuse a measured input slew at {rise:g} and {fall:g} of the request")
    with pytest.raises(SimulationError, match="measured input slew"):
        parse_rows(output(slew_row(0, 1.0, 1.0), slew_row(1, rise, fall)), 2, "slew")


def test_missing_measured_slew_is_refused():
    print("refuse a row with a requested slew and no measured fall")
    row = f"ROW point=0 slew={SLEW:.6e} input_rise={SLEW:.6e} delay=2e-11 stop=1e-08"
    with pytest.raises(SimulationError, match="no input_fall"):
        parse_rows(output(row), 1, "slew")


@pytest.mark.parametrize("slew", ["0", "-1e-10"])
def test_non_positive_slew_is_refused(slew):
    print(f"refuse a row that requests a slew of {slew} s")
    row = f"ROW point=0 slew={slew} input_rise=1e-10 input_fall=1e-10 delay=2e-11 stop=1e-08"
    with pytest.raises(SimulationError, match="requests a slew"):
        parse_rows(output(row), 1, "slew")


def test_late_abort_after_window_is_accepted():
    print("pass an abort at 25.0755 ns after a window that closed at 25.0737 ns")
    rows = parse_rows(output(*ROWS[:2], *ABORT, WINDOW, ROWS[2]), 3, "late")
    assert rows[2]["stop"] == 2.50737e-08


@pytest.mark.parametrize("stop", ["2.6e-08", "2.50755e-08"])
def test_late_abort_inside_window_is_refused(stop):
    print(f"refuse an abort at 25.0755 ns inside a window that closes at {stop} s")
    window = WINDOW.replace("stop=2.50737e-08", f"stop={stop}")
    with pytest.raises(SimulationError, match="inside the measured window"):
        parse_rows(output(*ROWS[:2], *ABORT, window, ROWS[2]), 3, "late")


@pytest.mark.parametrize("window", ["WINDOW edge=second", "WINDOW edge=second stop=abc", "WINDOW edge=second stop=nan"])
def test_late_abort_without_stop_is_refused(window):
    print(f"refuse an abort followed by the window line '{window}'")
    with pytest.raises(SimulationError, match="inside the measured window"):
        parse_rows(output(*ROWS[:2], *ABORT, window, ROWS[2]), 3, "late")


def test_garbled_window_line_is_refused():
    print("refuse a window line without a stop, with no abort before it")
    with pytest.raises(SimulationError, match="unparsed"):
        parse_rows(output(ROWS[0], "WINDOW edge=first stop=", ROWS[1], ROWS[2]), 3, "garbled")


def test_late_abort_with_a_row_before_its_window_is_refused():
    print("refuse an abort that a row follows before any window line")
    with pytest.raises(SimulationError, match="no window line after it"):
        parse_rows(output(*ROWS[:2], *ABORT, ROWS[2], WINDOW), 3, "late")


def test_late_abort_without_row_is_refused():
    print("refuse an abort that no window line or row follows")
    with pytest.raises(SimulationError, match="Timestep too small"):
        parse_rows(output(*ROWS, *ABORT), 3, "late")


# Cache


def test_cache_returns_stored_rows(tmp_path):
    print("store two rows and load them back")
    cache = Cache(tmp_path)
    key = "ab" + "0" * 62
    rows = [{"a": 1.5, "b": -2.25e-12}, {"a": 3.0, "b": 7.125e-15}]
    assert cache.load(key, 2) is None
    cache.store(key, rows)
    assert cache.path(key).is_file()
    assert cache.load(key, 2) == rows
    assert not list(tmp_path.rglob("*.part"))


def corrupt_truncated(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2])


def corrupt_value(path):
    entry = json.loads(path.read_text())
    entry["rows"][0]["a"] = 1.75
    path.write_text(json.dumps(entry))


def corrupt_count(path):
    entry = json.loads(path.read_text())
    entry["rows"] = entry["rows"][:1]
    entry["digest"] = Cache.digest(entry["rows"])
    path.write_text(json.dumps(entry))


@pytest.mark.parametrize("corrupt", [corrupt_truncated, corrupt_value, corrupt_count])
def test_corrupt_cache_entry_is_refused(tmp_path, corrupt):
    print(f"store two rows, then {corrupt.__name__.replace('_', ' ')}")
    cache = Cache(tmp_path)
    key = "cd" + "1" * 62
    cache.store(key, [{"a": 1.5, "b": 2.5}, {"a": 3.5, "b": 4.5}])
    corrupt(cache.path(key))

    print("load it and expect a refusal")
    rows, text = echoed(cache.load, key, 2)
    assert rows is None
    assert "refused" in text
    assert not cache.path(key).exists()


def test_cache_entry_of_other_count_is_refused(tmp_path):
    print("load a sound entry of two rows where three are expected")
    cache = Cache(tmp_path)
    key = "ef" + "2" * 62
    cache.store(key, [{"a": 1.5}, {"a": 2.5}])
    rows, text = echoed(cache.load, key, 3)
    assert rows is None
    assert "refused" in text
    assert not cache.path(key).exists()


def test_runner_reuses_cached_rows(tmp_path):
    build = tmp_path / "build"
    runner = Runner(build, jobs=1)

    print("run the rc deck in ngspice")
    results, text = echoed(runner.run, [Job("rc", DECK, 1)])
    assert results == [[{"a": 1.0, "b": 2.0}]]
    assert "rc: 1 rows from ngspice" in text
    files = cache_files(build)
    assert len(files) == 1

    print("run it again from the cache")
    results, text = echoed(runner.run, [Job("rc", DECK, 1)])
    assert results == [[{"a": 1.0, "b": 2.0}]]
    assert "rc: 1 rows from cache" in text

    print("truncate the cache entry and run it again")
    corrupt_truncated(files[0])
    results, text = echoed(runner.run, [Job("rc", DECK, 1)])
    assert results == [[{"a": 1.0, "b": 2.0}]]
    assert "refused" in text
    assert "rc: 1 rows from ngspice" in text
    assert cache_files(build) == files


def test_rejected_deck_is_not_cached(tmp_path):
    build = tmp_path / "build"
    runner = Runner(build, jobs=1)

    print("run a deck with an unknown subcircuit and a deck one row short")
    jobs = [Job("unknown", UNKNOWN_SUBCIRCUIT, 1), Job("short", DECK, 2)]
    results, text = echoed(runner.run, jobs)
    assert isinstance(results[0], SimulationError)
    assert "unknown subckt" in str(results[0])
    assert isinstance(results[1], SimulationError)
    assert "1 rows where its loops imply 2" in str(results[1])
    assert text.count("rejected from ngspice") == 2

    print("find no cache entry")
    assert cache_files(build) == []


def test_rejected_deck_is_kept_with_its_output(tmp_path):
    build = tmp_path / "build"
    runner = Runner(build, jobs=1)

    print("run a deck with an unknown subcircuit")
    results, text = echoed(runner.run, [Job("unknown subcircuit", UNKNOWN_SUBCIRCUIT, 1)])
    kept = build / "rejected" / f"unknown_subcircuit-{cache_key(UNKNOWN_SUBCIRCUIT)[:12]}"
    print(f"  message: {results[0]}")

    # Check the message and the kept files
    assert isinstance(results[0], SimulationError)
    assert str(kept) in str(results[0])
    assert (kept / "deck.sp").read_text() == UNKNOWN_SUBCIRCUIT
    assert "unknown subckt" in (kept / "deck.out").read_text()


def test_second_rejection_keeps_the_first(tmp_path):
    build = tmp_path / "build"
    runner = Runner(build, jobs=1)

    print("run two different failing decks on one worker")
    short = DECK.replace("1k", "2k")
    results, _ = echoed(runner.run, [Job("short", short, 2), Job("unknown", UNKNOWN_SUBCIRCUIT, 1)])
    assert all(isinstance(result, SimulationError) for result in results)

    # Check that each deck kept its own files
    assert (build / "rejected" / f"short-{cache_key(short)[:12]}" / "deck.sp").read_text() == short
    assert (build / "rejected" / f"unknown-{cache_key(UNKNOWN_SUBCIRCUIT)[:12]}" / "deck.sp").read_text() == UNKNOWN_SUBCIRCUIT


def test_deck_that_never_ran_keeps_no_earlier_output(tmp_path, monkeypatch):
    build = tmp_path / "build"
    runner = Runner(build, jobs=1)

    print("run one deck, then a second one with ngspice gone from PATH")
    echoed(runner.run, [Job("rc", DECK, 1)])
    other = DECK.replace("1k", "3k")
    monkeypatch.setenv("PATH", str(tmp_path))
    results, _ = echoed(runner.run, [Job("other", other, 1)])
    print(f"  message: {results[0]}")

    # Check that the kept folder holds the new deck and no output
    kept = build / "rejected" / f"other-{cache_key(other)[:12]}"
    assert "ngspice is not on PATH" in str(results[0])
    assert (kept / "deck.sp").read_text() == other
    assert not (kept / "deck.out").exists()


def test_killed_ngspice_is_named_before_its_rows(tmp_path):
    build = tmp_path / "build"
    runner = Runner(build, jobs=1)
    endless = DECK.replace("op\n", "tran 1p 1m\n")
    results = []

    print("start a long transient in a thread")
    worker = threading.Thread(target=lambda: results.extend(runner.run([Job("long", endless, 1)])))
    worker.start()

    # Find the ngspice in the run folder and kill it
    killed = None
    for _ in range(POLLS):
        for entry in Path("/proc").iterdir():
            if entry.name.isdigit():
                try:
                    if runner.folder in Path(os.readlink(entry / "cwd")).parents:
                        killed = int(entry.name)
                except OSError:
                    continue
        if killed:
            break
        time.sleep(0.05)
    assert killed, "no ngspice started"
    print(f"  kill ngspice {killed}")
    os.kill(killed, signal.SIGKILL)
    worker.join()

    # Check that the message names the signal and nothing was cached
    print(f"  message: {results[0]}")
    assert isinstance(results[0], SimulationError)
    assert "ngspice ended by signal SIGKILL" in str(results[0])
    assert "rows where" not in str(results[0])
    assert cache_files(build) == []


def test_run_folders_are_removed_on_close(tmp_path):
    print("run one deck and close the runner")
    build = tmp_path / "build"
    with Runner(build, jobs=1) as runner:
        echoed(runner.run, [Job("rc", DECK, 1)])
        assert runner.folder.parent == build / "run"
        assert runner.folder.name.startswith(f"{os.getpid()}-")
    assert list((build / "run").iterdir()) == []


def test_two_runners_have_their_own_folders(tmp_path):
    print("open two runners on one build folder")
    with Runner(tmp_path, jobs=1) as first, Runner(tmp_path, jobs=1) as second:
        assert first.folder != second.folder


@pytest.mark.parametrize("jobs", [0, -1])
def test_runner_without_workers_is_refused(jobs, tmp_path):
    print(f"open a runner with {jobs} workers")
    with pytest.raises(ValueError, match="at least one worker"):
        Runner(tmp_path, jobs=jobs)


# Cache key


def test_key_follows_deck_text():
    print("change one value in the deck")
    assert cache_key(DECK) == cache_key(DECK)
    assert cache_key(DECK) != cache_key(DECK.replace("1k", "2k"))


def test_key_follows_included_files(tmp_path):
    print("include a model file by absolute path")
    models = tmp_path / "models.spice"
    inner = tmp_path / "inner.spice"
    models.write_text('* models\n.include "inner.spice"\n')
    inner.write_text("* inner\n.param rvalue=1k\n")
    deck = DECK.replace("* rc deck\n", f'* rc deck\n.include "{models}"\n')
    first = cache_key(deck)
    assert cache_key(deck) == first

    print("change the included file, keeping its length")
    models.write_text('* MODELS\n.include "inner.spice"\n')
    second = cache_key(deck)
    assert second != first

    print("change the file that it includes in turn")
    inner.write_text("* inner\n.param rvalue=2k\n")
    assert cache_key(deck) not in (first, second)


def test_relative_or_missing_include_is_refused(tmp_path):
    print("include a file by relative path")
    (tmp_path / "models.spice").write_text("* models\n")
    with pytest.raises(SimulationError, match="relative path"):
        cache_key(DECK.replace("* rc deck\n", '* rc deck\n.include "models.spice"\n'))

    print("include a file that is not there")
    with pytest.raises(SimulationError, match="missing file"):
        cache_key(DECK.replace("* rc deck\n", f'* rc deck\n.include "{tmp_path / "absent.spice"}"\n'))
