"""One arc's tables as a fixture"""

from __future__ import annotations

import importlib.util
import json
from pathlib import Path

import pytest

from wearpath.ageing import TablesError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "arc_tables.py"
FIXTURE = ROOT / "tests" / "cases" / "fa_1_cin_cout_hvt.json"


def load_tool():
    """Load tools/arc_tables.py as a module."""
    spec = importlib.util.spec_from_file_location("arc_tables", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record_of_two_arcs() -> dict:
    """Give a record whose cell holds two arcs, each marked by its own slews."""
    arcs = [{"related_pin": pin, "output": "COUT", "timing_type": "combinational", "slews": [slew]} for pin, slew in (("A", 0.1), ("CIN", 0.2))]
    cell = {"cell": "fa_1", "name": "sky130_fd_sc_hd__fa_1", "arcs": arcs}
    return {"flavour": "hvt", "corner": "tt_025C_1v80", "command": "wearpath characterize", "conditions": {}, "cells": [cell], "left_out": {}}


def test_keeps_the_one_arc_named():
    print("keep CIN-COUT of a cell with two arcs, and keep the record's own keys", flush=True)
    tool = load_tool()
    found = tool.arc_tables(record_of_two_arcs(), "fa_1", "CIN-COUT")
    assert [arc["slews"] for arc in found["cells"][0]["arcs"]] == [[0.2]]
    assert set(found) == {"flavour", "corner", "command", "conditions", "cells"}


@pytest.mark.parametrize("cell, arc, message", [("nokit", "CIN-COUT", "no cell nokit"), ("fa_1", "CIN-SUM", "no arc CIN-SUM")])
def test_refuses_an_unknown_cell_or_arc(cell, arc, message):
    print(f"refuse cell {cell} arc {arc}", flush=True)
    with pytest.raises(TablesError, match=message):
        load_tool().arc_tables(record_of_two_arcs(), cell, arc)


def test_committed_fixture_names_its_command():
    print(f"read {FIXTURE.relative_to(ROOT)} and its generator line", flush=True)
    fixture = json.loads(FIXTURE.read_text())
    assert fixture["generated"].startswith("python tools/arc_tables.py ")
    assert [arc["related_pin"] + "-" + arc["output"] for arc in fixture["cells"][0]["arcs"]] == ["CIN-COUT"]
