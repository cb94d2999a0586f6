"""Command line error tests"""

from __future__ import annotations

import pytest

from wearpath import cli

CORNER = "tt_025C_1v80"

# Give each wrong input, its command line and the word that its message must name.
CASES = {
    "kit": (["--kit", "nokit", "characterize", "--cells", "inv_1"], "nokit"),
    "cell": (["characterize", "--cells", "nand9_1"], "nand9_1"),
    "corner": (["characterize", "--cells", "inv_1", "--corner", "xx_000C_0v00"], "xx_000C_0v00"),
    "flavour": (["characterize", "--cells", "inv_1", "--flavour", "xvt"], "xvt"),
}


def say(capsys, text: str) -> None:
    """Print a progress line past the captured streams."""
    with capsys.disabled():
        print(text, flush=True)


def run(arguments: list[str], tmp_path, capsys) -> tuple[int, str]:
    """Run the command line in a scratch folder and return its status and stderr."""
    build = tmp_path / "build"
    capsys.readouterr()
    status = cli.main(["--build", str(build)] + arguments)
    captured = capsys.readouterr()
    say(capsys, f"  exit {status}, stderr: {captured.err.strip()}")
    return status, captured.err


def check_message(status: int, error: str, word: str) -> None:
    """Check a non-zero exit with one clear line that names the wrong input."""
    assert status != 0, "a wrong input must give a non-zero exit"
    assert "Traceback" not in error, f"a wrong input must not give a traceback: {error}"
    lines = [line for line in error.splitlines() if line.strip()]
    assert len(lines) == 1, f"expected one message line, got: {error!r}"
    assert lines[0].startswith("wearpath: "), f"the message must name the program: {lines[0]!r}"
    assert word in lines[0], f"the message must name {word}: {lines[0]!r}"


def test_missing_pdk_root(tmp_path, capsys, monkeypatch):
    say(capsys, "run characterize without PDK_ROOT")
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, error = run(["characterize", "--cells", "inv_1"], tmp_path, capsys)
    check_message(status, error, "PDK_ROOT")


@pytest.mark.parametrize("case", list(CASES))
def test_wrong_input(case, tmp_path, capsys, monkeypatch):
    arguments, word = CASES[case]
    say(capsys, f"run characterize with an unknown {case}: {' '.join(arguments)}")
    monkeypatch.chdir(tmp_path)
    status, error = run(arguments, tmp_path, capsys)
    check_message(status, error, word)


def test_wrong_input_writes_nothing(tmp_path, capsys, monkeypatch):
    say(capsys, "check that a refused cell leaves no library behind")
    monkeypatch.chdir(tmp_path)
    status, error = run(["characterize", "--cells", "nand9_1"], tmp_path, capsys)
    check_message(status, error, "nand9_1")
    assert not list((tmp_path / "build").glob("lib/**/*.lib")), "a refused run must write no Liberty"
