"""Signal tests"""

from __future__ import annotations

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from wearpath import interrupts, mapping
from wearpath.ngspice import Cache, cache_key

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
TABLES = ROOT / "build" / "tables" / CORNER / "hvt.json"
CHECK_RESULT = ROOT / "build" / "sensitivity" / CORNER / "hvt" / "check" / "result.json"
MAPPING_LIBRARY = ROOT / "tests" / "cases" / "mapping_test.lib"

# Poll at most this many times, 0.05 s apart
POLLS = 1200

# Send each signal and expect its exit code
SIGNALS = pytest.mark.parametrize(
    "number, code", [(signal.SIGINT, 130), (signal.SIGTERM, 143)], ids=["SIGINT", "SIGTERM"]
)

# Give one missed ebufn_2 item in the form that signoff writes it, as a test input
MISSED_ITEM = {
    "name": "sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z@!TE_B/rise/between",
    "status": "fail",
    "text": "the table gives 280.1 ps at slew 539.6 ps (a straight ramp), load 18.93 fF; ngspice 306.5 ps",
}

# Run the mapping check with one project file replaced by a named pipe, which the tool
# that reads it waits on until the check ends it
HOLDING_MAPPING = (
    "import sys; from pathlib import Path; from wearpath import mapping; "
    "setattr(mapping, sys.argv[1], Path(sys.argv[2])); sys.exit(mapping.main(sys.argv[3:]))"
)


def processes_in(folder: Path) -> list[int]:
    """List the processes whose working folder lies inside folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            where = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if where == folder or folder in where.parents:
            found.append(int(entry.name))
    return found


def process_name(number: int) -> str:
    """Give a process's command name, or an empty string once it has gone."""
    try:
        return Path(f"/proc/{number}/comm").read_text().strip()
    except OSError:
        return ""


def first_ngspice(build: Path, command: subprocess.Popen) -> tuple[int, str]:
    """Wait for the run's first ngspice and return its process and deck text."""
    for _ in range(POLLS):
        assert command.poll() is None, f"the run ended before ngspice started: {command.stderr.read()}"
        for number in processes_in(build / "run"):
            try:
                deck = Path(os.readlink(f"/proc/{number}/cwd")) / "deck.sp"
                return number, deck.read_text()
            except OSError:
                continue
        time.sleep(0.05)
    raise AssertionError(f"no ngspice started under {build} after {POLLS} polls")


def first_tool(folder: Path, tool: str, command: subprocess.Popen) -> int:
    """Wait for a tool of the given name to run inside folder and return its process.

    The name is taken as a prefix, since a tool on PATH may be a script that runs
    the program under another name, as yosys runs yosys.bin here.
    """
    for _ in range(POLLS):
        assert command.poll() is None, f"the run ended before {tool} started: {command.stderr.read()}"
        for number in processes_in(folder):
            if process_name(number).startswith(tool):
                return number
        time.sleep(0.05)
    raise AssertionError(f"no {tool} started under {folder} after {POLLS} polls")


def wait_for(command: subprocess.Popen) -> int:
    """Wait for a command to end, polling a bounded number of times."""
    for _ in range(POLLS):
        if command.poll() is not None:
            return command.returncode
        time.sleep(0.05)
    command.kill()
    raise AssertionError(f"the run did not end within {POLLS} polls of its signal")


def end_left(command: subprocess.Popen, folder: Path) -> list[int]:
    """End the command and any process left inside folder, so that a failed test leaves none behind, and list those."""
    if command.poll() is None:
        command.kill()
        command.wait()
    left = processes_in(folder)
    for number in left:
        try:
            os.kill(number, signal.SIGKILL)
        except ProcessLookupError:
            pass
    return left


def interrupt(command: subprocess.Popen, number: int, code: int, program: str) -> str:
    """Signal a command, and check its exit code and its one line."""
    command.send_signal(number)
    status = wait_for(command)
    error = command.stderr.read()
    print(f"  exit {status}, stderr: {error.strip()}", flush=True)
    assert status == code
    lines = [line for line in error.splitlines() if line.strip()]
    assert len(lines) == 1, f"expected one line, got {error!r}"
    assert lines[0].startswith(f"{program}: interrupted by {signal.Signals(number).name}; ended ")
    assert "Traceback" not in error
    return lines[0]


def check_nothing_left(build: Path, left: list[int], deck: str) -> None:
    """Check that no child, run folder, cached row or rejected deck is left of an interrupted run."""
    print(f"  processes left in the build folder: {left}", flush=True)
    assert left == []
    runs = sorted(path.name for path in (build / "run").glob("*"))
    print(f"  run folders left: {runs}", flush=True)
    assert runs == []
    key = cache_key(deck)
    cached = Cache(build / "cache").path(key).exists()
    print(f"  interrupted deck {key[:12]} cached: {cached}", flush=True)
    assert not cached
    rejected = build / "rejected"
    assert not rejected.exists() or not any(rejected.iterdir())


def signal_at_first_ngspice(arguments: list[str], build: Path, number: int, code: int, program: str) -> tuple[str, list[int], str]:
    """Start a module, signal it once its first ngspice runs, and give its one line, the processes left and the deck."""
    command = subprocess.Popen(
        [sys.executable, "-m", *arguments], stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True
    )
    try:
        child, deck = first_ngspice(build, command)
        print(f"  ngspice {child} is running; signalling {program}", flush=True)
        line = interrupt(command, number, code, program)
    finally:
        left = end_left(command, build)
    return line, left, deck


def built(tmp_path: Path, *sources: Path) -> Path:
    """Copy files of the project's build into an empty build folder of the test, with no cache."""
    build = tmp_path / "build"
    for source in sources:
        assert source.is_file(), f"{source} is missing; run make test first"
        target = build / source.relative_to(ROOT / "build")
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    return build


@SIGNALS
def test_signal_ends_every_ngspice_child(number, code, tmp_path):
    build = tmp_path / "build"
    print(f"start characterize of inv_1 and nand2_1 with two workers, then send {signal.Signals(number).name}", flush=True)
    arguments = ["wearpath.cli", "--build", str(build), "--jobs", "2", "characterize", "--cells", "inv_1", "nand2_1"]
    line, left, deck = signal_at_first_ngspice(arguments, build, number, code, "wearpath")
    assert re.fullmatch(r"wearpath: interrupted by SIG(INT|TERM); ended \d+ ngspice runs? and cached none of them", line)
    check_nothing_left(build, left, deck)


@SIGNALS
def test_signal_ends_the_disable_check(number, code, tmp_path):
    build = built(tmp_path, TABLES)
    print(f"start the disable check of the built tables, then send {signal.Signals(number).name}", flush=True)
    arguments = ["wearpath.disable", "--build", str(build), "--corner", CORNER, "--flavour", "hvt", "--jobs", "2"]
    line, left, deck = signal_at_first_ngspice(arguments, build, number, code, "disable")
    assert line == f"disable: interrupted by {signal.Signals(number).name}; ended 1 ngspice run and cached none of them"
    check_nothing_left(build, left, deck)
    assert not (build / "disable").exists()


@SIGNALS
def test_signal_ends_the_index_load_check(number, code, tmp_path):
    build = built(tmp_path, TABLES, CHECK_RESULT)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"arcs": {"items": [MISSED_ITEM]}}}))
    print(f"start the index load check of one missed item, then send {signal.Signals(number).name}", flush=True)
    arguments = ["wearpath.index_load", str(report), "--build", str(build), "--corner", CORNER, "--flavour", "hvt", "--jobs", "2"]
    line, left, deck = signal_at_first_ngspice(arguments, build, number, code, "index load")
    assert line == f"index load: interrupted by {signal.Signals(number).name}; ended 1 ngspice run and cached none of them"
    check_nothing_left(build, left, deck)
    assert not (build / "index_load").exists()


@SIGNALS
def test_signal_ends_the_path_check(number, code, tmp_path):
    libraries = [ROOT / "build" / "lib" / age / CORNER / "wearpath_hvt.lib" for age in ("fresh", "nbti", "pbti", "bti")]
    build = built(tmp_path, TABLES, CHECK_RESULT, *libraries)
    print(f"start the path check of the built libraries, then send {signal.Signals(number).name} during its replay", flush=True)
    arguments = ["wearpath.path_check", "--build", str(build), "--corner", CORNER, "--flavour", "hvt", "--jobs", "2"]
    line, left, deck = signal_at_first_ngspice(arguments, build, number, code, "paths")
    assert line == f"paths: interrupted by {signal.Signals(number).name}; ended 1 ngspice run and 0 sta runs and cached none of them"
    check_nothing_left(build, left, deck)
    assert not (build / "paths" / CORNER / "hvt" / "result.json").exists()


@SIGNALS
@pytest.mark.parametrize(
    "tool, held", [("sta", "PIN_PATHS_SCRIPT"), ("yosys", "ADDER")], ids=["sta", "yosys"]
)
def test_signal_ends_the_mapping_tools(tool, held, number, code, tmp_path):
    output = tmp_path / "mapping"
    pipe = tmp_path / "held"
    os.mkfifo(pipe)
    print(f"start the mapping check with {tool} held on a named pipe, then send {signal.Signals(number).name}", flush=True)
    command = subprocess.Popen(
        [sys.executable, "-c", HOLDING_MAPPING, held, str(pipe), str(MAPPING_LIBRARY), "--output", str(output)],
        stdout=subprocess.PIPE,
        stderr=subprocess.PIPE,
        text=True,
    )
    try:
        child = first_tool(output, tool, command)
        print(f"  {tool} {child} is running; signalling the check", flush=True)
        line = interrupt(command, number, code, "mapping")
    finally:
        left = end_left(command, output)
    assert line == f"mapping: interrupted by {signal.Signals(number).name}; ended 1 {tool} run and wrote no report"
    print(f"  processes left in the output folder: {left}", flush=True)
    assert left == []
    out = command.stdout.read()
    assert "FAIL" not in out and "passed" not in out
    assert not (output / mapping.REPORT).exists()


def test_sigterm_while_mapping_parses_a_library_is_no_failure(tmp_path, capsys, monkeypatch):
    print("send SIGTERM from inside liberty-parser's call, which the check catches for an unreadable library", flush=True)
    original = mapping.parse_liberty

    def parse_with_signal(text):
        os.kill(os.getpid(), signal.SIGTERM)
        return original(text)

    monkeypatch.setattr(mapping, "parse_liberty", parse_with_signal)
    output = tmp_path / "mapping"
    status = mapping.main([str(MAPPING_LIBRARY), "--output", str(output)])
    captured = capsys.readouterr()
    print(f"  exit {status}, stderr: {captured.err.strip()}", flush=True)
    assert status == 143
    assert captured.err.splitlines() == ["mapping: interrupted by SIGTERM; ended no tool run and wrote no report"]
    assert "FAIL" not in captured.out and "cannot read" not in captured.out
    assert not (output / mapping.REPORT).exists()


def test_signal_while_a_tool_starts_ends_that_tool(monkeypatch):
    print("send SIGTERM from inside Popen in the main thread, before the new child is registered", flush=True)
    original = subprocess.Popen
    started = []

    def popen_with_signal(*args, **kwargs):
        process = original(*args, **kwargs)
        started.append(process)
        os.kill(os.getpid(), signal.SIGTERM)
        return process

    # Start a child that waits on its input until it is ended
    monkeypatch.setattr(interrupts.subprocess, "Popen", popen_with_signal)
    with interrupts.handled():
        with pytest.raises(interrupts.Interrupted) as raised:
            interrupts.CHILDREN.start([sys.executable, "-c", "import sys; sys.stdin.read()"], tool="python", stdin=subprocess.PIPE)
    monkeypatch.undo()
    child = started[0]
    status = wait_for(child)
    print(f"  {raised.value}, ended {raised.value.ended}; the child ended with {status}", flush=True)
    assert raised.value.number == signal.SIGTERM and raised.value.ended == {"python": 1}
    assert status == -signal.SIGKILL
    assert interrupts.CHILDREN.stopping is None
