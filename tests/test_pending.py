"""Pending list check tests"""

from __future__ import annotations

import contextlib
import io
import subprocess
import sys
from pathlib import Path

import pytest

from wearpath import pending

ROOT = Path(__file__).resolve().parent.parent

GOOD = """# Open items
fresh:liberty:sky130_fd_sc_hd__fa_1/*  not characterised yet
arc:sky130_fd_sc_hd__nor4_1/*  delay_first measurement failed at the slowest input
arc:sky130_fd_sc_hd__buf_8/A-X  delay 3 % from the fresh run

vth:sky130_fd_pr__pfet_01v8  not built yet
paths:P1-mixed  not built yet
release2:g5v0d10v5  the 5 V devices are not built yet
"""


def run(*args) -> tuple[int, str]:
    """Run the check with stdout caught, print its verdict, and return both."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        code = pending.main([str(argument) for argument in args])
    text = buffer.getvalue()
    for line in text.splitlines():
        if "FAIL" in line or line.endswith(" open rows"):
            print(f"    | {line}")
    print(f"    exit {code}")
    return code, text


def write(tmp_path, text: str, name: str = "pending") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def test_good_list(tmp_path):
    print("check a list of six open rows")
    code, text = run(write(tmp_path, GOOD))
    assert code == 0
    assert "pending: 6 open rows" in text
    assert "  paths:P1-mixed  not built yet" in text


@pytest.mark.parametrize(
    "row",
    [
        "fresh:arcs:sky130_fd_sc_hd__nor4_1/A-Y  2.4 % from the reference",
        "fresh:reference:tt/plain  median 1.1 % off",
        "aged:reference:bti  not built yet",
        "fresh:arcs  not built yet",
        "paths:P1-mixed  12 % from the replay",
        "vth:sky130_fd_pr__nfet_01v8_lvt  3 mV short of the step",
        "spread:monte-carlo  predicted sigma outside three standard errors",
        "disable:ebufn_2  the disable delay is 5 ps off",
    ],
)
def test_accuracy_row_fails(tmp_path, row):
    print(f"check a list that holds {row.split()[0]}")
    text = GOOD.replace("paths:P1-mixed  not built yet\n", "") + row + "\n"
    code, output = run(write(tmp_path, text))
    assert code == 1
    assert f"row {row.split()[0]} " in output


def test_tool_arcs_row_stands(tmp_path):
    print("check a list that holds a 'tool:' row on signoff's arc items")
    row = "fresh:arcs:sky130_fd_sc_hd__ebufn_2/*  tool: signoff loads each Z table at its index as the external load"
    code, output = run(write(tmp_path, GOOD + row + "\n"))
    assert code == 0
    assert "pending: 7 open rows" in output


def test_disable_disagreement_fails(tmp_path):
    print("check a list that holds the old disable check's measured disagreement as a figure")
    row = (
        "disable:ebufn_2  the stack-current delay and the pull's 10 % point less R C ln(10/9) disagree by "
        "+64.720 ps on 15.000 ps (32.36 times the bound), cell_rise at 0.1225 ns, 0.003675 pF"
    )
    code, output = run(write(tmp_path, GOOD + row + "\n"))
    assert code == 1
    assert "row disable:ebufn_2 holds a measured check open" in output


def test_left_out_disable_arc_stands(tmp_path):
    print("check a list that holds a disable arc left out of the library under its own key")
    row = (
        "arc:sky130_fd_sc_hd__ebufn_2/TE_B-Z-disable  left out of every library, since its median error against the "
        "kit's disable tables is 27.5 % on cell_rise and 5.8 % on cell_fall, above 25 %"
    )
    code, output = run(write(tmp_path, GOOD + row + "\n"))
    assert code == 0
    assert "pending: 7 open rows" in output


@pytest.mark.parametrize(
    "row",
    ["spread:histograms", "spread:histograms  ", "spread:histograms not built yet"],
    ids=["bare", "trailing-spaces", "one-space"],
)
def test_row_without_reason_fails(tmp_path, row):
    print(f"check a list with the row '{row}'")
    code, output = run(write(tmp_path, GOOD + row + "\n"))
    assert code == 1
    assert "spread:histograms" in output and "no reason" in output


def test_duplicate_key_fails(tmp_path):
    print("check a list that gives vth:sky130_fd_pr__pfet_01v8 twice")
    code, output = run(write(tmp_path, GOOD + "vth:sky130_fd_pr__pfet_01v8  not built yet either\n"))
    assert code == 1
    assert "vth:sky130_fd_pr__pfet_01v8 repeats line 6" in output


@pytest.mark.parametrize("row", ["*  everything", "*:liberty:x  all names", "nocolon  no check"])
def test_key_without_literal_name_fails(tmp_path, row):
    print(f"check a list with the key {row.split()[0]}")
    code, output = run(write(tmp_path, GOOD + row + "\n"))
    assert code == 1
    assert "NAME:CHECK" in output


def test_missing_and_empty_list_fail(tmp_path):
    print("check a list that is not there")
    code, output = run(tmp_path / "absent")
    assert code == 1
    assert "cannot read" in output

    print("check a list with comments and no rows")
    code, output = run(write(tmp_path, "# Open items\n\n"))
    assert code == 1
    assert "holds no rows" in output

    print("check a folder in place of the list")
    code, output = run(tmp_path)
    assert code == 1


def test_rejected_arcs_listed(tmp_path):
    print("check rejected arcs that rows cover exactly and by pattern")
    rejected = write(
        tmp_path,
        "arc:sky130_fd_sc_hd__buf_8/A-X  measurement failed\n"
        "arc:sky130_fd_sc_hd__nor4_1/C-Y  measurement failed\n"
        "arc:sky130_fd_sc_hd__nor4_1/D-Y  measurement failed\n",
        "rejected.txt",
    )
    code, output = run(write(tmp_path, GOOD), "--rejected", rejected)
    assert code == 0
    assert "arc:sky130_fd_sc_hd__nor4_1/D-Y stands under arc:sky130_fd_sc_hd__nor4_1/*" in output

    print("check an empty rejected listing")
    code, output = run(write(tmp_path, GOOD), "--rejected", write(tmp_path, "", "none.txt"))
    assert code == 0


def test_rejected_arc_not_listed(tmp_path):
    print("check a rejected arc that no row covers")
    rejected = write(
        tmp_path,
        "arc:sky130_fd_sc_hd__nor4_1/A-Y  measurement failed\narc:sky130_fd_sc_hd__inv_1/A-Y  measurement failed\n",
        "rejected.txt",
    )
    code, output = run(write(tmp_path, GOOD), "--rejected", rejected)
    assert code == 1
    assert "arc:sky130_fd_sc_hd__inv_1/A-Y" in output and "has no row" in output
    assert "arc:sky130_fd_sc_hd__nor4_1/A-Y stands under" in output

    print("check a pattern that does not reach the arc")
    rejected = write(tmp_path, "arc:sky130_fd_sc_hd__buf_8/A-Y  measurement failed\n", "other.txt")
    code, output = run(write(tmp_path, GOOD), "--rejected", rejected)
    assert code == 1


def test_rejected_listing_garbled_or_missing(tmp_path):
    print("check a rejected listing that is not there")
    code, output = run(write(tmp_path, GOOD), "--rejected", tmp_path / "absent.txt")
    assert code == 1
    assert "absent.txt" in output

    print("check a rejected line with no reason")
    rejected = write(tmp_path, "arc:sky130_fd_sc_hd__buf_8/A-X\n", "bare.txt")
    code, output = run(write(tmp_path, GOOD), "--rejected", rejected)
    assert code == 1

    print("check a rejected line that is no arc")
    rejected = write(tmp_path, "cell:sky130_fd_sc_hd__buf_8  measurement failed\n", "cell.txt")
    code, output = run(write(tmp_path, GOOD), "--rejected", rejected)
    assert code == 1


def test_project_list(tmp_path):
    print("check the project's signoff/pending")
    code, output = run(ROOT / "signoff" / "pending")
    assert code == 0

    print("run it as the Makefile does, with an empty rejected listing")
    empty = write(tmp_path, "", "rejected_hvt.txt")
    result = subprocess.run(
        [sys.executable, "-m", "wearpath.pending", "signoff/pending", "--rejected", str(empty)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        check=False,
    )
    lines = result.stdout.strip().splitlines()
    print(f"    | {lines[-1] if lines else result.stderr.strip()}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1].startswith("pending: ") and lines[-1].endswith(" open rows")
