"""Command line tests"""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import pytest

from wearpath import cli

CORNER = "tt_025C_1v80"

# Give each refused input and the word its message names
REFUSALS = {
    "kit": (["--kit", "nokit", "characterize", "--cells", "inv_1"], "nokit"),
    "cell": (["characterize", "--cells", "nand9_1"], "nand9_1"),
    "corner": (["characterize", "--cells", "inv_1", "--corner", "xx_000C_0v00"], "xx_000C_0v00"),
    "flavour": (["characterize", "--cells", "inv_1", "--flavour", "xvt"], "xvt"),
    "zero jobs": (["characterize", "--cells", "inv_1", "--jobs", "0"], "at least 1"),
    "negative jobs": (["--jobs", "-1", "characterize", "--cells", "inv_1"], "at least 1"),
    "jobs not a number": (["characterize", "--cells", "inv_1", "--jobs", "two"], "two"),
    "jobs given twice, smaller first": (["--jobs", "1", "characterize", "--cells", "inv_1", "--jobs", "2"], "--jobs"),
    "jobs given twice, larger first": (["--jobs", "2", "characterize", "--cells", "inv_1", "--jobs", "1"], "--jobs"),
    "cell named twice": (["characterize", "--cells", "inv_1", "inv_1"], "inv_1"),
    "stage missing": (["--jobs", "1"], "STAGE"),
    "cells missing": (["characterize"], "--cells"),
}


def say(capsys, text: str) -> None:
    """Print a progress line past the captured streams."""
    with capsys.disabled():
        print(text, flush=True)


def run(arguments: list[str], build: Path, capsys) -> tuple[int, str]:
    """Run the command line on a build folder and return its status and stderr."""
    capsys.readouterr()
    status = cli.main(["--build", str(build)] + arguments)
    captured = capsys.readouterr()
    say(capsys, f"  exit {status}, stderr: {captured.err.strip()}")
    return status, captured.err


def check_refusal(status: int, error: str, word: str) -> None:
    """Check exit 2 with one line that names the refused input."""
    assert status == 2, "a refused input must exit with 2"
    assert "Traceback" not in error, f"a refused input must not give a traceback: {error}"
    lines = [line for line in error.splitlines() if line.strip()]
    assert len(lines) == 1, f"expected one message line, got: {error!r}"
    assert lines[0].startswith("wearpath: "), f"the message must name the program: {lines[0]!r}"
    assert word in lines[0], f"the message must name {word}: {lines[0]!r}"


@contextmanager
def unwritable(folder: Path):
    """Make a folder that even root cannot write into, for the length of a block."""
    folder.mkdir(parents=True, exist_ok=True)
    if os.geteuid() == 0:
        subprocess.run(["chattr", "+i", str(folder)], check=True)
    else:
        folder.chmod(0o555)
    try:
        yield folder
    finally:
        if os.geteuid() == 0:
            subprocess.run(["chattr", "-i", str(folder)], check=True)
        else:
            folder.chmod(0o755)


def test_missing_pdk_root_is_refused(tmp_path, capsys, monkeypatch):
    say(capsys, "run characterize without PDK_ROOT")
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, error = run(["characterize", "--cells", "inv_1"], tmp_path / "build", capsys)
    check_refusal(status, error, "PDK_ROOT")


@pytest.mark.parametrize("case", list(REFUSALS))
def test_wrong_input_is_refused(case, tmp_path, capsys, monkeypatch):
    arguments, word = REFUSALS[case]
    say(capsys, f"run with a refused input, {case}: {' '.join(arguments)}")
    monkeypatch.chdir(tmp_path)
    status, error = run(arguments, tmp_path / "build", capsys)
    check_refusal(status, error, word)


def test_refused_cell_writes_no_library(tmp_path, capsys, monkeypatch):
    say(capsys, "check that a refused cell leaves no library behind")
    monkeypatch.chdir(tmp_path)
    status, error = run(["characterize", "--cells", "nand9_1"], tmp_path / "build", capsys)
    check_refusal(status, error, "nand9_1")
    assert not list((tmp_path / "build").glob("lib/**/*.lib")), "a refused run must write no Liberty"


def test_unwritable_build_folder_is_refused(tmp_path, capsys):
    say(capsys, "run characterize into a build folder inside a folder that cannot be written")
    with unwritable(tmp_path / "locked") as locked:
        status, error = run(["characterize", "--cells", "inv_1"], locked / "build", capsys)
    check_refusal(status, error, str(locked / "build"))


def test_read_only_cache_is_refused(tmp_path, capsys):
    say(capsys, "run characterize with a cache folder that cannot be written")
    build = tmp_path / "build"
    with unwritable(build / "cache"):
        status, error = run(["characterize", "--cells", "inv_1"], build, capsys)
    check_refusal(status, error, str(build / "cache"))


@pytest.mark.parametrize(
    "arguments",
    [
        ["--jobs", "1", "characterize", "--cells", "inv_1"],
        ["characterize", "--cells", "inv_1", "--jobs", "1"],
        ["--jobs", "1", "characterize", "--cells", "inv_1", "--jobs", "1"],
    ],
    ids=["before", "after", "both"],
)
def test_jobs_is_taken_where_given(arguments):
    print(f"parse {' '.join(arguments)}")
    assert cli.parse(arguments).jobs == 1


def test_build_is_taken_after_the_stage():
    print("parse a build folder given after the stage")
    assert cli.parse(["characterize", "--cells", "inv_1", "--build", "elsewhere"]).build == "elsewhere"


def test_default_jobs_follows_pinning():
    print("read the default worker count in a process pinned to one core")
    result = subprocess.run(
        ["taskset", "-c", "0", sys.executable, "-c",
         "from wearpath import cli; print(cli.parse(['characterize', '--cells', 'inv_1']).jobs)"],
        capture_output=True, text=True, check=True,
    )
    print(f"  default jobs: {result.stdout.strip()}")
    assert result.stdout.strip() == "1"


def test_missing_ngspice_is_a_failed_simulation(tmp_path, capsys, monkeypatch):
    say(capsys, "run characterize with no ngspice on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr("wearpath.ngspice._version_line", None)
    status, error = run(["--jobs", "1", "characterize", "--cells", "inv_1"], tmp_path / "build", capsys)
    assert status == 1
    lines = [line for line in error.splitlines() if line.strip()]
    assert lines == ["wearpath: simulation failed: ngspice is not on PATH"]


def test_every_stage_and_option_says_what_it_does():
    print("read the help of the command and of every stage")
    command = cli.parser()
    stages = next(action for action in command._actions if isinstance(action, argparse._SubParsersAction))
    assert command.description
    assert sorted(stages.choices) == ["age", "characterize", "sensitivity", "vth"]
    for parser in [command, *stages.choices.values()]:
        text = parser.format_help()
        print(f"  {parser.prog}: {len(parser._actions)} options")
        assert parser.description, f"{parser.prog} has no description"
        assert "STAGE_" not in text and "pdk_root" not in text
        for action in parser._actions:
            if isinstance(action, argparse._SubParsersAction):
                continue
            assert action.help, f"{parser.prog} {action.option_strings} has no help"
            if action.option_strings and action.nargs != 0:
                assert action.metavar and action.metavar.isupper() and "_" not in action.metavar, action.option_strings
    for name, parser in stages.choices.items():
        assert any(choice.dest == name and choice.help for choice in stages._choices_actions), name
