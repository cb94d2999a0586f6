"""Converged check point tool tests"""

from __future__ import annotations

import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from wearpath import table as table_module
from wearpath.kit import InputError
from wearpath.liberty import TABLE_KINDS

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "converged_point.py"

# Make up uneven axes, each with a short interval beside a long one. None of these numbers is sky130 data.
SLEWS = [0.01, 0.03, 0.2, 0.25, 1.5]
LOADS = [0.0005, 0.004, 0.0045, 0.06, 0.2]


def load_script():
    """Import the tool as a module, which dataclasses need registered by name."""
    spec = importlib.util.spec_from_file_location("converged_point", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules["converged_point"] = module
    spec.loader.exec_module(module)
    return module


converged_point = load_script()


def made_up_arc() -> dict:
    """Build one arc over the uneven axes, with one state whose every table rises with slew and load."""
    fresh = (np.add.outer(SLEWS, LOADS) + 0.01).tolist()
    tables = {
        condition: {kind: (np.array(fresh) + step).tolist() for kind in TABLE_KINDS}
        for condition, step in (("fresh", 0.0), ("nmos50", 0.002), ("pmos50", 0.003))
    }
    state = {
        "when": "", "sdf_cond": "", "sense": "negative_unate", "tables": tables,
        "capacitance": {condition: [0.002, 0.0021] for condition in tables},
    }
    return {
        "related_pin": "A", "output": "Y", "timing_type": "combinational", "timing_sense": "negative_unate",
        "slews": SLEWS, "loads": LOADS, "centre": [SLEWS[2], LOADS[2]],
        "simulated": [[slew, load] for slew in SLEWS for load in LOADS], "note": "", "states": [state],
    }


def write_tables(folder: Path) -> Path:
    """Write tables of a made-up inverter as characterize writes them."""
    record = {
        "flavour": "hvt",
        "corner": "tt_025C_1v80",
        "command": "converged point tests",
        "conditions": {"fresh": [0.0, 0.0], "nmos50": [0.05, 0.0], "pmos50": [0.0, 0.05]},
        "cells": [
            {
                "cell": "made_up_inverter", "name": "made_up_inverter", "area": 3.75, "inputs": ["A"],
                "outputs": [{"name": "Y", "function": "(!A)", "max_capacitance": 0.2}],
                "models": {"n": ["sky130_fd_pr__nfet_01v8"], "p": ["sky130_fd_pr__pfet_01v8_hvt"]},
                "arcs": [made_up_arc()],
            }
        ],
        "left_out": {},
    }
    path = folder / "hvt.json"
    path.write_text(json.dumps(record))
    return path


# Give points with the intervals that hold them: inside, on an inner node, in the last interval and on the last node
POINTS = {
    "inside": ((0.1, 0.005), (1, 2)),
    "on an inner node": ((0.2, 0.004), (2, 1)),
    "in the last interval": ((1.0, 0.15), (3, 3)),
    "on the last node": ((1.5, 0.2), (3, 3)),
    "on the first node": ((0.01, 0.0005), (0, 0)),
}


@pytest.mark.parametrize("where", list(POINTS))
def test_nodes_on_uneven_axes(where):
    (slew, load), expected = POINTS[where]
    print(f"choose the nodes around {slew} ns, {load} pF, {where}")
    arc = made_up_arc()
    row, column = converged_point.surrounding(arc, slew, load)
    found = converged_point.nodes(arc, row, column)
    print(f"  intervals {row}, {column}: nodes {found}")
    assert (row, column) == expected

    # Check that Table.at, which interpolates the stored model, picks the same intervals
    assert row == table_module._interval(np.array(SLEWS), slew)
    assert column == table_module._interval(np.array(LOADS), load)
    assert found == [(SLEWS[row], LOADS[column]), (SLEWS[row], LOADS[column + 1]),
                     (SLEWS[row + 1], LOADS[column]), (SLEWS[row + 1], LOADS[column + 1])]


def test_converged_model_blends_the_four_nodes():
    print("interpolate made-up alpha at the nodes of the uneven cell 0.2 to 0.25 ns, 0.0045 to 0.06 pF")
    arc = made_up_arc()
    slew, load = 0.24, 0.02
    row, column = converged_point.surrounding(arc, slew, load)
    values = dict(zip(converged_point.nodes(arc, row, column), (1.0, 3.0, 2.0, 7.0)))
    found = converged_point.node_table(arc, row, column, values).at(slew, load)

    # Blend by hand, 0.8 of the way along the slew and 0.2793 along the load
    x = (0.24 - 0.2) / (0.25 - 0.2)
    y = (0.02 - 0.0045) / (0.06 - 0.0045)
    expected = (1 - x) * (1 - y) * 1.0 + (1 - x) * y * 3.0 + x * (1 - y) * 2.0 + x * y * 7.0
    print(f"  model {found:.6f} ps per mV, by hand {expected:.6f}")
    assert found == pytest.approx(expected, rel=1e-12)


def test_point_off_the_grid_at_both_axes_is_refused():
    print("choose the nodes around 2 ns, 0.0001 pF, beyond the slews and below the loads")
    with pytest.raises(InputError) as problem:
        converged_point.surrounding(made_up_arc(), 2.0, 0.0001)
    print(f"  refused: {problem.value}")
    assert "slew 2 ns lies outside 0.01 to 1.5 ns" in str(problem.value)
    assert "load 0.0001 pF lies outside 0.0005 to 0.2 pF" in str(problem.value)


def test_interaction_is_what_the_sum_leaves():
    print("take the interaction of made-up changes in ps")
    assert converged_point.interaction(166.32, 36.80, 119.89) == pytest.approx(9.63)
    assert converged_point.interaction(263.72, -0.07, 263.81) == pytest.approx(-0.02)

    # Check that a change that adds up exactly leaves nothing
    assert converged_point.interaction(30.0, 10.0, 20.0) == pytest.approx(0.0)


def test_resolution_of_an_echoed_value():
    print("give the last digit of values that ngspice echoes to 6 significant digits")
    for value, expected in ((2890.07, 0.01), (99.9999, 0.0001), (8.03, 0.00001), (-166.34, 0.001)):
        found = converged_point.resolution(value)
        print(f"  {value} ps resolves to {found:g} ps")
        assert found == pytest.approx(expected, rel=1e-9)


# Give (simulated change, error, share) in ps on both sides of the 2 ps floor, which 5 % reaches at 40 ps
SHARES = {
    "20 ps change, error under the 2 ps floor": (20.0, 1.9, 0.95),
    "20 ps change, error over the 2 ps floor": (20.0, -2.1, 1.05),
    "39 ps change, still under the floor": (39.0, 2.0, 1.0),
    "41 ps change, 5 % over the floor": (41.0, 2.05, 1.0),
    "100 ps change, error under 5 %": (100.0, 4.9, 0.98),
    "100 ps change, error over 5 %": (100.0, 5.1, 1.02),
    "falling 100 ps change, error over 5 %": (-100.0, -5.1, 1.02),
}


@pytest.mark.parametrize("case", list(SHARES))
def test_share_of_the_bound(case):
    simulated, error, expected = SHARES[case]
    found = converged_point.share(error, simulated)
    print(f"  {case}: {error:+g} ps on {simulated:+g} ps is {found:.4f} of the bound")
    assert found == pytest.approx(expected, rel=1e-12)


def test_point_by_index_is_a_check_point():
    print("take check point 2 of the made-up arc")
    arc = made_up_arc()
    point = converged_point.choose_point(arc, None, None, 2)
    print(f"  check point 2 is {point}")
    assert point == converged_point.check.check_points(arc)[2]
    assert converged_point.surrounding(arc, *point) == (3, 3)
    with pytest.raises(InputError, match="check points 0 to 2, not 3"):
        converged_point.choose_point(arc, None, None, 3)


def refusal(capsys, what: str, arguments: list[str]) -> str:
    """Run the tool, which must refuse with exit 2 and one line, and give that line."""
    code = converged_point.main(arguments)
    out, err = capsys.readouterr()
    lines = err.strip().splitlines()

    # Print after reading, since the capture would swallow progress printed before the run
    print(f"run the tool {what}")
    print(f"  exit {code}: {err.strip()}")
    assert code == 2
    assert len(lines) == 1 and lines[0].startswith("converged_point: ")
    return lines[0]


def test_missing_tables_are_refused(tmp_path, capsys):
    line = refusal(capsys, "on a tables file that does not exist", ["--tables", str(tmp_path / "none.json"), "--cell", "made_up_inverter", "--arc", "A-Y",
                            "--point", "0", "--build", str(tmp_path / "build")])
    assert "cannot read the tables" in line
    assert not (tmp_path / "build").exists()


def test_garbled_tables_are_refused(tmp_path, capsys):
    path = write_tables(tmp_path)
    path.write_text(path.read_text()[:200])
    line = refusal(capsys, "on a tables file cut short", ["--tables", str(path), "--cell", "made_up_inverter", "--arc", "A-Y", "--point", "0",
                            "--build", str(tmp_path / "build")])
    assert "garbled" in line


def test_unknown_cell_and_arc_are_refused(tmp_path, capsys):
    path = write_tables(tmp_path)
    common = ["--tables", str(path), "--point", "0", "--build", str(tmp_path / "build")]
    line = refusal(capsys, "on a cell that the tables do not hold", common + ["--cell", "buf_8", "--arc", "A-X"])
    assert "cell 'buf_8' is not in the tables" in line
    line = refusal(capsys, "on an arc that the cell lacks", common + ["--cell", "made_up_inverter", "--arc", "B-Y"])
    assert "has no arc 'B-Y'" in line
    assert not (tmp_path / "build").exists()


def test_point_outside_the_grid_is_refused(tmp_path, capsys):
    path = write_tables(tmp_path)
    common = ["--tables", str(path), "--cell", "made_up_inverter", "--arc", "A-Y", "--build", str(tmp_path / "build")]
    line = refusal(capsys, "at a point beyond both axes", common + ["--slew", "3", "--load", "0.5"])
    assert "off the grid" in line and "slew 3 ns" in line and "load 0.5 pF" in line
    line = refusal(capsys, "at a check point that the arc lacks", common + ["--point", "7"])
    assert "check points 0 to 2, not 7" in line
    line = refusal(capsys, "with a slew and no load", common + ["--slew", "0.1"])
    assert "give both --slew and --load" in line
    assert not (tmp_path / "build").exists()
