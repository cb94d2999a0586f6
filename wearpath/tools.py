"""Tool runner"""

from __future__ import annotations

import os
import re
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

from wearpath import interrupts

# Refuse these in a path that a Tcl or Yosys script quotes
UNSAFE = re.compile(r'[{}\\"\n\r]')


@dataclass
class ToolRun:
    """A finished tool run, with its merged output and exit code."""

    tool: str
    output: str
    returncode: int


def run_tool(command: list[str], log: Path, cwd: Path, env: dict[str, str] | None = None) -> ToolRun:
    """Run a tool in its own session with its output in a log.

    No time limit is set, since the project's limits are counts. The shared
    signal handler ends the tool's whole session on SIGINT or SIGTERM.
    """
    tool = Path(command[0]).name
    with log.open("w") as handle:
        process = interrupts.CHILDREN.start(
            command, tool=tool, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT
        )
        try:
            process.wait()
        finally:
            # End the whole session, as Yosys runs ABC as a child process
            if process.poll() is None:
                try:
                    os.killpg(process.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass
                process.wait()
            interrupts.CHILDREN.finished(process)
    output = log.read_text(errors="replace")
    return ToolRun(tool, output, process.returncode)


def run_sta(script: Path, log: Path, cwd: Path, sta: str = "sta") -> ToolRun:
    """Run an OpenSTA script with no start-up file and exit at its end."""
    return run_tool([sta, "-no_init", "-no_splash", "-exit", str(script)], log, cwd)


def first_error(output: str) -> str:
    """Give the first error line of a tool's output."""
    for line in output.splitlines():
        if line.startswith(("ERROR", "Error")):
            return line.strip()
    return ""


def ending(run: ToolRun) -> str | None:
    """Describe a run that did not end cleanly, or give None."""
    if run.returncode < 0:
        try:
            name = signal.Signals(-run.returncode).name
        except ValueError:
            name = str(-run.returncode)
        return f"{run.tool} ended by signal {name}"
    if run.returncode > 0:
        error = first_error(run.output)
        after = f", after: {error}" if error else ", with no error line"
        return f"{run.tool} ended with exit code {run.returncode}{after}"
    return None


def tool_line(tool: str, line: str) -> str | None:
    """Name a warning or error line of a tool, or give None."""
    if line.startswith(("Warning", "WARNING")):
        return f"{tool} warned: {line.strip()}"
    if line.startswith(("Error", "ERROR")):
        return f"{tool} error: {line.strip()}"
    return None


def complaints(run: ToolRun) -> list[str]:
    """Name every warning and error line of a run."""
    found = [tool_line(run.tool, line) for line in run.output.splitlines()]
    return [line for line in found if line]


def tcl_word(path: Path | str) -> str:
    """Quote a path as one Tcl word."""
    text = str(path)
    if UNSAFE.search(text):
        raise ValueError(f"{text!r} holds a brace, backslash, quote or line break")
    return "{" + text + "}"


def quoted(path: Path | str) -> str:
    """Quote a path as one Yosys script word."""
    text = str(path)
    if UNSAFE.search(text):
        raise ValueError(f"{text!r} holds a brace, backslash, quote or line break")
    return f'"{text}"'
