"""Signal tests"""

from __future__ import annotations

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from wearpath.ngspice import Cache, cache_key

# Poll at most this many times, 0.05 s apart
POLLS = 1200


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


def wait_for(command: subprocess.Popen) -> int:
    """Wait for a command to end, polling a bounded number of times."""
    for _ in range(POLLS):
        if command.poll() is not None:
            return command.returncode
        time.sleep(0.05)
    command.kill()
    raise AssertionError(f"the run did not end within {POLLS} polls of its signal")


@pytest.mark.parametrize("number, code", [(signal.SIGINT, 130), (signal.SIGTERM, 143)], ids=["SIGINT", "SIGTERM"])
def test_signal_ends_every_ngspice_child(number, code, tmp_path):
    build = tmp_path / "build"
    print(f"start characterize of inv_1 and nand2_1 with two workers, then send {signal.Signals(number).name}")
    command = subprocess.Popen(
        [sys.executable, "-m", "wearpath.cli", "--build", str(build), "--jobs", "2",
         "characterize", "--cells", "inv_1", "nand2_1"],
        stdout=subprocess.DEVNULL,
        stderr=subprocess.PIPE,
        text=True,
    )
    child, deck = first_ngspice(build, command)
    print(f"  ngspice {child} is running; signalling the run")
    command.send_signal(number)
    status = wait_for(command)
    error = command.stderr.read()
    print(f"  exit {status}, stderr: {error.strip()}")

    # Check the exit and the one line
    assert status == code
    lines = [line for line in error.splitlines() if line.strip()]
    assert len(lines) == 1, f"expected one line, got {error!r}"
    assert lines[0].startswith(f"wearpath: interrupted by {signal.Signals(number).name}")
    assert "Traceback" not in error

    # Check that no child is left
    left = processes_in(build)
    print(f"  processes left in the build folder: {left}")
    assert left == []

    # Check that the interrupted deck was not cached
    key = cache_key(deck)
    print(f"  interrupted deck {key[:12]} cached: {Cache(build / 'cache').path(key).exists()}")
    assert not Cache(build / "cache").path(key).exists()

    # Check that nothing was kept as rejected
    rejected = build / "rejected"
    assert not rejected.exists() or not any(rejected.iterdir())
