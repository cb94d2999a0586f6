"""Shared signal handling"""

from __future__ import annotations

import functools
import os
import signal
import subprocess
import sys
import threading
from collections import Counter
from contextlib import contextmanager
from pathlib import Path

from wearpath.outputs import hold_signals, release_signals

# Name the signals that end a command
SIGNALS = (signal.SIGINT, signal.SIGTERM)


class Interrupted(BaseException):
    """A signal that ended the command and the tools it had started.

    It derives from BaseException, as KeyboardInterrupt does, so that no
    `except Exception` on the way out takes it for a failure of the step it hit.
    """

    def __init__(self, number: int, ended: dict[str, int] | None = None):
        self.number = number
        self.ended = dict(ended or {})
        super().__init__(f"interrupted by {signal.Signals(number).name}")

    @property
    def code(self) -> int:
        return 128 + self.number


class Children:
    """The tool processes of this command, ended together on a signal.

    The handler runs in the main thread, which may itself hold the lock while it
    starts or forgets a tool, so the lock is re-entrant and the main thread holds
    the signals back meanwhile. A signal that arrives while a tool starts is then
    handled once the tool is registered, so that the handler ends it too.
    """

    def __init__(self) -> None:
        self.lock = threading.RLock()
        self.live: dict[subprocess.Popen, str] = {}
        self.stopping: int | None = None

    def reset(self) -> None:
        """Forget an earlier stop, for the next command in this process."""
        with self.lock:
            self.stopping = None

    def start(self, command: list[str], tool: str | None = None, **options) -> subprocess.Popen:
        """Start one child in its own session, unless the command is stopping.

        A terminal's Ctrl-C then reaches only this command, which ends the child's
        whole session itself, with any process that the child started (Yosys runs ABC).
        """
        held = hold_signals()
        try:
            with self.lock:
                if self.stopping is not None:
                    raise Interrupted(self.stopping)
                process = subprocess.Popen(command, start_new_session=True, **options)
                self.live[process] = tool or Path(command[0]).name
        finally:
            release_signals(*held)
        return process

    def finished(self, process: subprocess.Popen) -> None:
        """Forget a child that has ended."""
        held = hold_signals()
        try:
            with self.lock:
                self.live.pop(process, None)
        finally:
            release_signals(*held)

    def end_all(self, number: int) -> dict[str, int]:
        """Refuse new children, kill the running ones' sessions and count them by tool."""
        with self.lock:
            self.stopping = number
            for process in self.live:
                # Skip a child already reaped, whose number may since belong to another process
                process.poll()
                if process.returncode is None:
                    try:
                        os.killpg(process.pid, signal.SIGKILL)
                    except ProcessLookupError:
                        pass
            return dict(Counter(self.live.values()))


CHILDREN = Children()


def stop(number: int, frame) -> None:
    """End every child at once and unwind the command."""
    if CHILDREN.stopping is not None:
        return
    raise Interrupted(number, CHILDREN.end_all(number))


@contextmanager
def handled():
    """Install the shared handler for SIGINT and SIGTERM, and restore the earlier handlers after.

    The stop is forgotten on the way out as well, so that a later command or test
    in the same process can start tools again.
    """
    CHILDREN.reset()
    previous = {number: signal.signal(number, stop) for number in SIGNALS}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
        CHILDREN.reset()


def report(program: str, problem: Interrupted, after: str, tools: tuple[str, ...] = ("ngspice",)) -> int:
    """Print the one line of an interrupted command and give its exit code."""
    counts = {tool: 0 for tool in tools}
    counts.update(problem.ended)
    runs = " and ".join(f"{count} {tool} {'run' if count == 1 else 'runs'}" for tool, count in counts.items())
    print(f"{program}: {problem}; ended {runs or 'no tool run'} and {after}", file=sys.stderr, flush=True)
    return problem.code


def command(program: str, after: str, tools: tuple[str, ...] = ("ngspice",)):
    """Run a command's main under the shared handler, and give its exit code.

    An interruption becomes one line and 130 or 143, and an argument parser's
    SystemExit becomes its code, so that a caller in the same process gets a number.
    """

    def wrap(main):
        @functools.wraps(main)
        def run(*args, **kwargs) -> int:
            with handled():
                try:
                    return main(*args, **kwargs)
                except Interrupted as problem:
                    return report(program, problem, after, tools)
                except SystemExit as ended:
                    return ended.code if isinstance(ended.code, int) else 0

        return run

    return wrap
