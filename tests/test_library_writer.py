"""Library writer tests"""

from __future__ import annotations

import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from wearpath import ageing
from wearpath.ageing import FRESH, NMOS, PMOS, Shifts, TablesError
from wearpath.kit import Kit
from wearpath.liberty import TABLE_KINDS, ScalarTable, write_library

CORNER = "tt_025C_1v80"
ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables" / CORNER / "hvt.json"
FRESH_LIBRARY = ROOT / "build" / "lib" / "fresh" / CORNER / "wearpath_hvt.lib"
SAMPLES = ROOT / "lib" / "samples"
SAMPLE_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")
BUILT_CELLS = ("nor4_1", "o2bb2ai_1", "buf_8", "inv_1", "nand2_1", "ebufn_2", "mux2i_2")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
CELL = "made_up_ebufn"
GENERATOR = "wearpath characterize (library writer tests)"

# Make up the axes, tables and capacitances of the three-state cell. None of these numbers is sky130 data.
LOAD_OFFSET = 0.0027
SLEWS = [0.01, 0.1, 1.5]
LOADS = [LOAD_OFFSET + 0.0005, 0.0127, 0.1227]
FRESH_NS = [[0.021, 0.062, 0.741], [0.033, 0.077, 0.759], [0.152, 0.208, 0.897]]
NMOS_STEP_NS = [[0.0010, 0.0020, 0.0030], [0.0015, 0.0025, 0.0035], [0.0040, 0.0050, 0.0060]]
PMOS_STEP_NS = [[0.0030, 0.0045, 0.0080], [0.0035, 0.0055, 0.0090], [0.0070, 0.0100, 0.0120]]
Z_CAPACITANCE = {FRESH: 0.0027, NMOS: 0.00272, PMOS: 0.00275}
A_CAPACITANCE = {FRESH: [0.0018, 0.0017], NMOS: [0.00182, 0.00171], PMOS: [0.00181, 0.00174]}
ENABLE_CAPACITANCE = {FRESH: [None, 0.0038], NMOS: [None, 0.00383], PMOS: [None, 0.00381]}
DISABLE_CAPACITANCE = {FRESH: [0.0044, None], NMOS: [0.00441, None], PMOS: [0.00446, None]}

# Age by these made-up shifts in mV
SHIFTS = Shifts(13.3, 40.0)


def made_up_tables(kinds: tuple[str, ...], offset: float) -> dict:
    """Build a state's tables in the three conditions, each kind 1 ps above the one before (test inputs)."""
    steps = {FRESH: np.zeros((3, 3)), NMOS: np.array(NMOS_STEP_NS), PMOS: np.array(PMOS_STEP_NS)}
    return {
        condition: {kind: (np.array(FRESH_NS) + offset + 0.001 * index + step).tolist() for index, kind in enumerate(kinds)}
        for condition, step in steps.items()
    }


def made_up_arc(related_pin: str, timing_type: str, sense: str, state: dict, edge_sides=None) -> dict:
    """Build one arc to Z over the 3 by 3 grid, with one state."""
    arc = {
        "related_pin": related_pin,
        "output": "Z",
        "timing_type": timing_type,
        "timing_sense": sense,
        "slews": SLEWS,
        "loads": LOADS,
        "centre": [SLEWS[1], LOADS[1]],
        "simulated": [[slew, load] for slew in SLEWS for load in LOADS],
        "note": "",
        "states": [state],
    }
    if edge_sides is not None:
        arc["edge_sides"] = edge_sides
    return arc


def made_up_record() -> dict:
    """Build the tables of made_up_ebufn as json.loads gives them, with its three arcs on Z (test inputs)."""
    four = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    data = {
        "when": "!TE_B",
        "sdf_cond": "TE_B == 1'b0",
        "sense": "positive_unate",
        "tables": made_up_tables(four, 0.0),
        "capacitance": A_CAPACITANCE,
    }
    enable = {
        "when": "",
        "sdf_cond": "",
        "sense": "negative_unate",
        "tables": made_up_tables(four, 0.010),
        "capacitance": ENABLE_CAPACITANCE,
    }
    disable = {
        "when": "",
        "sdf_cond": "",
        "sense": "positive_unate",
        "tables": made_up_tables(("cell_rise", "cell_fall"), 0.020),
        "capacitance": DISABLE_CAPACITANCE,
    }
    record = {
        "flavour": "hvt",
        "corner": CORNER,
        "command": GENERATOR,
        "conditions": {FRESH: [0.0, 0.0], NMOS: [0.05, 0.0], PMOS: [0.0, 0.05]},
        "cells": [
            {
                "cell": CELL,
                "name": CELL,
                "area": 11.2608,
                "inputs": ["A", "TE_B"],
                "outputs": [
                    {
                        "name": "Z",
                        "function": "(A)",
                        "max_capacitance": 0.12,
                        "three_state": "(TE_B)",
                        "capacitance": Z_CAPACITANCE,
                        "load_offset": LOAD_OFFSET,
                    }
                ],
                "models": {"n": [NFET], "p": [PFET]},
                "arcs": [
                    made_up_arc("A", "combinational", "positive_unate", data),
                    made_up_arc("TE_B", "three_state_enable", "negative_unate", enable, [{"A": 1}, {"A": 0}]),
                    made_up_arc("TE_B", "three_state_disable", "positive_unate", disable, [{"A": 0}, {"A": 1}]),
                ],
            }
        ],
        "left_out": {},
    }
    return json.loads(json.dumps(record))


def stored(tmp_path: Path, record: dict) -> Path:
    """Write a record where read_tables reads it."""
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(record))
    return path


def entries(text: str) -> list[tuple[str, str]]:
    """List every statement and comment of a Liberty text under the groups it stands in, refusing a garbled text."""
    found, groups, pending = [], [], ""
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue

        # Join a value continued over lines
        line = f"{pending} {line}" if pending else line
        pending = ""
        if line.endswith("\\"):
            pending = line[:-1].strip()
            continue

        # Open, close or file the line
        if line.endswith("{"):
            groups.append(line[:-1].strip())
        elif line == "}":
            if not groups:
                raise ValueError(f"line {number} closes a group that was never opened")
            groups.pop()
        elif line.endswith(";") or (line.startswith("/*") and line.endswith("*/")):
            found.append((" / ".join(groups), line))
        else:
            raise ValueError(f"line {number} is neither a statement, a comment nor a brace: {line!r}")
    if groups or pending:
        raise ValueError(f"the text ends inside {' / '.join(groups) or 'a continued value'}")
    return found


def without_command(text: str) -> str:
    """Drop the comment that names the command of a run, which changes with the cells that the run was given."""
    lines = text.splitlines(keepends=True)
    commands = [line for line in lines if line.startswith("/* Command: ")]
    assert len(commands) == 1, f"the text holds {len(commands)} command lines, not one"
    print(f"    {commands[0].strip()}", flush=True)
    return "".join(line for line in lines if line not in commands)


def compare(written: str, committed: str, what: str) -> None:
    """Compare two Liberty texts entry for entry, then as whole texts, apart from the command line."""
    written, committed = without_command(written), without_command(committed)
    found, expected = entries(written), entries(committed)
    print(f"  {what}: {len(found)} entries written, {len(expected)} committed", flush=True)
    differ = [(index, a, b) for index, (a, b) in enumerate(zip(found, expected)) if a != b]
    for index, a, b in differ[:5]:
        print(f"    entry {index}: written {a}, committed {b}", flush=True)
    assert not differ, f"{what}: {len(differ)} entries differ"
    assert len(found) == len(expected), f"{what}: {len(found)} entries written, {len(expected)} committed"
    assert written == committed, f"{what}: the entries agree but the texts differ"


@pytest.fixture(scope="module")
def fresh_models():
    """Build the fresh models of the stored hvt tables with the one library writer."""
    assert TABLES.is_file(), f"{TABLES} is missing; run make characterize first"
    print(f"build the fresh models of {TABLES.relative_to(ROOT)}", flush=True)
    record, _ = ageing.read_tables(TABLES)
    return record, ageing.cell_models(record, Shifts(0.0, 0.0))


def test_comparison_catches_a_changed_value_a_lost_line_and_a_stray_brace():
    print("compare the inv_1 sample with itself, then with spoiled copies", flush=True)
    sample = (SAMPLES / "sky130_fd_sc_hd__inv_1.lib").read_text()
    compare(sample, sample, "the sample with itself")

    # Change the last digit of the first capacitance
    found = re.search(r"capacitance : ([0-9.]+) ;", sample)
    assert found, "the sample holds no capacitance"
    value = found.group(1)
    spoiled = value[:-1] + str((int(value[-1]) + 1) % 10)
    changed = sample.replace(f"capacitance : {value} ;", f"capacitance : {spoiled} ;", 1)
    assert changed != sample
    with pytest.raises(AssertionError, match="1 entries differ"):
        compare(changed, sample, "a changed value")

    # Lose one line
    lost = sample.replace("            related_power_pin : VPWR ;\n", "", 1)
    assert lost != sample
    with pytest.raises(AssertionError):
        compare(lost, sample, "a lost line")

    # Close a group that was never opened
    with pytest.raises(ValueError, match="never opened"):
        entries(sample + "}\n")
    with pytest.raises(ValueError, match="ends inside"):
        entries(sample.rsplit("}", 1)[0])


@pytest.mark.parametrize("name", SAMPLE_CELLS)
def test_sample_comes_out_as_committed(fresh_models, tmp_path, name):
    record, models = fresh_models
    print(f"write {name} alone and compare it with lib/samples", flush=True)
    model = next(model for model in models if model.name == name)
    path = tmp_path / f"{name}.lib"
    write_library(path, f"wearpath_{record['flavour']}", Kit().header(CORNER), [model], record["command"])
    compare(path.read_text(), (SAMPLES / f"{name}.lib").read_text(), name)


def test_fresh_library_comes_out_as_written_before(fresh_models, tmp_path):
    record, models = fresh_models
    print(f"write the fresh library of {len(models)} cells and compare it with the build's", flush=True)
    assert FRESH_LIBRARY.is_file(), f"{FRESH_LIBRARY} is missing; run make characterize first"
    found = [cell["cell"] for cell in record["cells"]]
    assert set(BUILT_CELLS) <= set(found), f"the tables hold {found}, not every one of {BUILT_CELLS}"
    path = tmp_path / "wearpath_hvt.lib"
    write_library(path, f"wearpath_{record['flavour']}", Kit().header(CORNER), models, record["command"])
    compare(path.read_text(), FRESH_LIBRARY.read_text(), "the fresh library")


def test_three_state_output_gets_one_group_per_state(tmp_path):
    print("read the made-up three-state tables and model them fresh", flush=True)
    record, _ = ageing.read_tables(stored(tmp_path, made_up_record()))
    model, = ageing.cell_models(record, Shifts(0.0, 0.0))
    pin, = model.outputs
    assert (pin.three_state, pin.capacitance, pin.max_capacitance) == ("(TE_B)", Z_CAPACITANCE[FRESH], 0.12)

    # Check each arc's one group and its tables
    expected = [
        ("A", "combinational", "positive_unate", "!TE_B", "TE_B == 1'b0", ["table"] * 4),
        ("TE_B", "three_state_enable", "negative_unate", "", "", ["table"] * 4),
        ("TE_B", "three_state_disable", "positive_unate", "", "", ["table", "table", "scalar", "scalar"]),
    ]
    found = []
    for group in pin.timing:
        tables = [group.cell_rise, group.cell_fall, group.rise_transition, group.fall_transition]
        shapes = ["scalar" if isinstance(table, ScalarTable) else "table" for table in tables]
        found.append((group.related_pin, group.timing_type, group.timing_sense, group.when, group.sdf_cond, shapes))
        print(f"  {found[-1]}", flush=True)
    assert found == expected
    assert pin.timing[2].cell_fall.values[0, 0] == pytest.approx(0.021 + 0.020 + 0.001, abs=1e-12)

    # Check that a second state gives a second group and no slowest group without when
    print("give A-Z a made-up second state", flush=True)
    record = made_up_record()
    second = copy.deepcopy(record["cells"][0]["arcs"][0]["states"][0])
    second["when"], second["sdf_cond"] = "!TE_B&A", "TE_B == 1'b0 && A == 1'b1"
    record["cells"][0]["arcs"][0]["states"].append(second)
    model, = ageing.cell_models(record, SHIFTS)
    whens = [(group.related_pin, group.when) for group in model.outputs[0].timing]
    print(f"  {whens}", flush=True)
    assert whens == [("A", "!TE_B"), ("A", "!TE_B&A"), ("TE_B", ""), ("TE_B", "")]


def test_disable_transitions_are_written_as_the_scalar_zero(tmp_path):
    print("write the made-up three-state cell aged and find the disable group", flush=True)
    record = made_up_record()
    path = tmp_path / "made_up.lib"
    write_library(path, "wearpath_hvt", Kit().header(CORNER), ageing.cell_models(record, SHIFTS), GENERATOR)
    text = path.read_text()

    # Check the written lines of both transitions
    disable = text[text.index("timing_type : three_state_disable ;"):]
    disable = disable[: disable.index("timing () {")] if "timing () {" in disable else disable
    for kind in ("rise_transition", "fall_transition"):
        lines = [line.strip() for line in disable.splitlines()]
        start = lines.index(f"{kind} (scalar) {{")
        print(f"  {' '.join(lines[start:start + 3])}", flush=True)
        assert lines[start:start + 3] == [f"{kind} (scalar) {{", 'values ("0");', "}"]
    assert text.count("(scalar)") == 2
    assert text.count("lu_table_template") == 1

    # Parse it back and read the groups' tables
    library = parse_liberty(text)
    pin = library.get_group("cell", CELL).get_group("pin", "Z")
    groups = pin.get_groups("timing")
    assert [str(group["timing_type"]) for group in groups] == ["combinational", "three_state_enable", "three_state_disable"]
    assert [table.group_name for table in groups[2].groups] == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    assert groups[2].get_group("rise_transition").args == ["scalar"]

    # List the derates without the scalars: four tables, four tables and two, of nine points each
    rows = ageing.derate_rows(record, SHIFTS, {CELL})
    counts = {label: sum(row["arc"] == label for row in rows) for label in ("A-Z", "TE_B-Z-enable", "TE_B-Z-disable")}
    print(f"  derate rows {counts}", flush=True)
    assert counts == {"A-Z": 36, "TE_B-Z-enable": 36, "TE_B-Z-disable": 18}
    assert {row["table"] for row in rows if row["arc"] == "TE_B-Z-disable"} == {"cell_rise", "cell_fall"}


def test_output_capacitance_is_aged_as_an_input_pin_is(tmp_path):
    print(f"age Z's capacitance by {SHIFTS.nmos_mv} mV NMOS and {SHIFTS.pmos_mv} mV PMOS", flush=True)
    record = made_up_record()

    # Work it out by hand: alpha 0.02 fF per 50 mV, beta 0.05 fF per 50 mV
    expected = 0.0027 + 0.00002 / 50.0 * 13.3 + 0.00005 / 50.0 * 40.0
    assert expected == pytest.approx(0.00274532, abs=1e-12)
    swapped = 0.0027 + 0.00005 / 50.0 * 13.3 + 0.00002 / 50.0 * 40.0
    assert abs(swapped - expected) > 1e-6

    # Read the model and the written pin
    model, = ageing.cell_models(record, SHIFTS)
    found = model.outputs[0].capacitance
    print(f"  model {found:.9g} pF, by hand {expected:.9g} pF", flush=True)
    assert found == pytest.approx(expected, abs=1e-15)
    path = tmp_path / "made_up.lib"
    write_library(path, "wearpath_hvt", Kit().header(CORNER), [model], GENERATOR)
    pin = parse_liberty(path.read_text()).get_group("cell", CELL).get_group("pin", "Z")
    assert float(pin["capacitance"]) == 0.00274532


def test_each_age_indexes_z_with_its_own_capacitance():
    print(f"model the made-up Z tables fresh and at {SHIFTS.nmos_mv} mV NMOS, {SHIFTS.pmos_mv} mV PMOS", flush=True)
    record = made_up_record()
    fresh_model, = ageing.cell_models(record, Shifts(0.0, 0.0))
    aged_model, = ageing.cell_models(record, SHIFTS)
    fresh_pin, aged_pin = fresh_model.outputs[0], aged_model.outputs[0]

    # Work out the change of Z and of every value by hand, alpha 0.02 fF and beta 0.05 fF per 50 mV
    change = 0.00002 / 50.0 * 13.3 + 0.00005 / 50.0 * 40.0
    assert change == pytest.approx(0.00004532, abs=1e-15)
    steps = np.array(NMOS_STEP_NS) / 50.0 * 13.3 + np.array(PMOS_STEP_NS) / 50.0 * 40.0
    print(f"  Z {fresh_pin.capacitance:.9g} pF fresh, {aged_pin.capacitance:.9g} pF aged", flush=True)
    assert aged_pin.capacitance - fresh_pin.capacitance == pytest.approx(change, abs=1e-15)

    # Hold the fresh index to the stored one and the aged index to it plus the change
    tables = 0
    for fresh_group, aged_group in zip(fresh_pin.timing, aged_pin.timing, strict=True):
        for kind in TABLE_KINDS:
            fresh, aged = getattr(fresh_group, kind), getattr(aged_group, kind)
            if isinstance(fresh, ScalarTable):
                continue
            tables += 1
            assert np.array_equal(fresh.loads, LOADS) and np.array_equal(fresh.slews, SLEWS)
            assert np.array_equal(aged.slews, SLEWS)
            assert np.allclose(aged.loads - np.array(LOADS), change, rtol=0.0, atol=1e-15)
            assert np.allclose(aged.values - fresh.values, steps, rtol=0.0, atol=1e-15)
    print(f"  {tables} tables, the aged index {change * 1000.0:.5f} fF above the fresh one", flush=True)
    assert tables == 10

    # Move the limit with the index
    print(f"  max_capacitance {fresh_pin.max_capacitance:.9g} pF fresh, {aged_pin.max_capacitance:.9g} pF aged", flush=True)
    assert fresh_pin.max_capacitance == 0.12
    assert aged_pin.max_capacitance == pytest.approx(0.12 + change, abs=1e-15)


def test_aged_z_lookup_lands_on_the_simulated_external_load():
    print("look the aged A-Z cell_rise up at external loads plus the aged Z, as OpenSTA does", flush=True)
    record = made_up_record()
    cell = record["cells"][0]
    arc = cell["arcs"][0]
    own = ageing.own_capacitance(record, cell["outputs"][0], SHIFTS)
    written = ageing.aged_tables(record, cell, arc, 0, SHIFTS)["cell_rise"]

    # Build the model on the stored index, where each point's external load is its index less the offset
    alpha, beta = ageing.sensitivities(record, cell, arc, 0, "cell_rise")
    stored = ageing.aged_table(ageing.table(arc, arc["states"][0], FRESH, "cell_rise"), alpha, beta, SHIFTS)
    assert len({float(value) for value in stored.values.flat}) == 9

    # Check off the grid in both axes, in the first and the last interval
    for slew in (0.05, 0.7):
        for external in (0.004, 0.09):
            found = written.at(slew, external + own)
            expected = stored.at(slew, external + LOAD_OFFSET)
            unmoved = stored.at(slew, external + own)
            print(f"  {slew} ns, external {external} pF: written {found:.9f} ns, model {expected:.9f} ns, "
                  f"unmoved index {unmoved:.9f} ns", flush=True)
            assert found == pytest.approx(expected, abs=1e-12)
            assert abs(unmoved - expected) > 1e-4


def test_z_derate_pairs_fresh_and_aged_at_the_same_external_load():
    print("pair every Z derate row with the fresh and aged tables written", flush=True)
    record = made_up_record()
    fresh_model, = ageing.cell_models(record, Shifts(0.0, 0.0))
    aged_model, = ageing.cell_models(record, SHIFTS)
    fresh_pin, aged_pin = fresh_model.outputs[0], aged_model.outputs[0]
    groups = {"A-Z": 0, "TE_B-Z-enable": 1, "TE_B-Z-disable": 2}

    # Find each row's point in both libraries
    rows = ageing.derate_rows(record, SHIFTS, {CELL})
    for row in rows:
        fresh = getattr(fresh_pin.timing[groups[row["arc"]]], row["table"])
        aged = getattr(aged_pin.timing[groups[row["arc"]]], row["table"])
        i, k = SLEWS.index(row["slew_ns"]), LOADS.index(row["load_pf"])
        assert row["fresh_ns"] == fresh.values[i, k] and row["aged_ns"] == aged.values[i, k]

        # Hold both points to one external load, the load column being the fresh index
        assert row["load_pf"] == fresh.loads[k]
        fresh_external = fresh.loads[k] - fresh_pin.capacitance
        aged_external = aged.loads[k] - aged_pin.capacitance
        assert abs(aged_external - fresh_external) <= 1e-15
        assert aged.loads[k] - row["load_pf"] > 4e-5
    print(f"  {len(rows)} rows, each at one external load in both libraries", flush=True)
    assert len(rows) == 90


def test_null_capacitance_entries_leave_each_direction_to_its_own_arc(tmp_path):
    print("take TE_B's rise from the disable arc and its fall from the enable arc", flush=True)
    record, _ = ageing.read_tables(stored(tmp_path, made_up_record()))
    model, = ageing.cell_models(record, SHIFTS)
    pin = next(pin for pin in model.inputs if pin.name == "TE_B")

    # Work both out by hand
    rise = 0.0044 + 0.00001 / 50.0 * 13.3 + 0.00006 / 50.0 * 40.0
    fall = 0.0038 + 0.00003 / 50.0 * 13.3 + 0.00001 / 50.0 * 40.0
    print(f"  rise {pin.rise_capacitance:.9g} pF, by hand {rise:.9g} pF", flush=True)
    print(f"  fall {pin.fall_capacitance:.9g} pF, by hand {fall:.9g} pF", flush=True)
    assert pin.rise_capacitance == pytest.approx(rise, abs=1e-15)
    assert pin.fall_capacitance == pytest.approx(fall, abs=1e-15)
    assert pin.capacitance == pytest.approx(max(rise, fall), abs=1e-15)

    # Refuse TE_B once its rise is null in the disable arc too
    print("make the disable arc's rise null as well", flush=True)
    record = made_up_record()
    record["cells"][0]["arcs"][2]["states"][0]["capacitance"] = {name: [None, None] for name in (FRESH, NMOS, PMOS)}
    path = stored(tmp_path, record)
    with pytest.raises(TablesError, match="pin TE_B has no rise capacitance") as caught:
        ageing.read_tables(path)
    print(f"  read_tables refused: {caught.value}", flush=True)
    assert str(path) in str(caught.value)
    with pytest.raises(TablesError, match="pin TE_B has no rise capacitance") as caught:
        ageing.cell_models(record, SHIFTS)
    print(f"  cell_models refused: {caught.value}", flush=True)


def test_left_out_disable_arc_keeps_its_capacitance(tmp_path):
    print("leave the disable arc out and find no disable group, no disable derate and TE_B's rise from its deck", flush=True)
    record = made_up_record()
    reason = "left out of every library, since its median error against the kit's disable tables is 27.5 % on cell_rise"
    record["cells"][0]["arcs"][2]["left_out"] = reason
    record, _ = ageing.read_tables(stored(tmp_path, record))
    model, = ageing.cell_models(record, SHIFTS)

    # Check the groups, the note and TE_B's rise, worked out by hand as before
    kinds = [group.timing_type for group in model.outputs[0].timing]
    print(f"  groups {kinds}", flush=True)
    assert kinds == ["combinational", "three_state_enable"]
    assert reason in model.note
    pin = next(pin for pin in model.inputs if pin.name == "TE_B")
    assert pin.rise_capacitance == pytest.approx(0.0044 + 0.00001 / 50.0 * 13.3 + 0.00006 / 50.0 * 40.0, abs=1e-15)

    # Check the written library and the derates
    path = tmp_path / "made_up.lib"
    write_library(path, "wearpath_hvt", Kit().header(CORNER), [model], GENERATOR)
    assert "three_state_disable" not in path.read_text().split("cell (")[1].replace(reason, "")
    rows = ageing.derate_rows(record, SHIFTS, {CELL})
    assert {row["arc"] for row in rows} == {"A-Z", "TE_B-Z-enable"}


@pytest.mark.parametrize("value", ["", None, 1])
def test_left_out_without_a_reason_is_refused(tmp_path, value):
    print(f"refuse a left_out of {value!r}", flush=True)
    record = made_up_record()
    record["cells"][0]["arcs"][2]["left_out"] = value
    with pytest.raises(TablesError, match="left_out"):
        ageing.read_tables(stored(tmp_path, record))


def spoil(record: dict, case: str) -> None:
    """Spoil the made-up record in one way."""
    cell = record["cells"][0]
    output = cell["outputs"][0]
    data, enable, disable = cell["arcs"]
    if case == "no load_offset":
        del output["load_offset"]
    elif case == "a plain output with load_offset":
        del output["three_state"], output["capacitance"]
    elif case == "no pmos50 output capacitance":
        del output["capacitance"][PMOS]
    elif case == "a load index at the load_offset":
        data["loads"] = [LOAD_OFFSET, *LOADS[1:]]
    elif case == "edge_sides of one dict":
        enable["edge_sides"] = [{"A": 1}]
    elif case == "no edge_sides":
        del disable["edge_sides"]
    elif case == "edge_sides at level 2":
        disable["edge_sides"] = [{"A": 0}, {"A": 2}]
    elif case == "a disable transition":
        for name in (FRESH, NMOS, PMOS):
            disable["states"][0]["tables"][name]["rise_transition"] = copy.deepcopy(FRESH_NS)
    elif case == "a null nmos50 rise alone":
        disable["states"][0]["capacitance"][NMOS] = [None, None]
    elif case == "an enable arc on a plain output":
        for key in ("three_state", "capacitance", "load_offset"):
            del output[key]
    else:
        raise KeyError(case)


# Give each spoiled record the arc or output its refusal must name
GARBLED = {
    "no load_offset": "output Z",
    "a plain output with load_offset": "output Z",
    "no pmos50 output capacitance": "output Z",
    "a load index at the load_offset": "A-Z",
    "edge_sides of one dict": "TE_B-Z-enable",
    "no edge_sides": "TE_B-Z-disable",
    "edge_sides at level 2": "TE_B-Z-disable",
    "a disable transition": "TE_B-Z-disable",
    "a null nmos50 rise alone": "TE_B-Z-disable",
    "an enable arc on a plain output": "TE_B-Z-enable",
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_three_state_record_is_refused(tmp_path, case):
    print(f"read made-up three-state tables with {case}", flush=True)
    record = made_up_record()
    spoil(record, case)
    path = stored(tmp_path, record)
    with pytest.raises(TablesError) as caught:
        ageing.read_tables(path)
    message = str(caught.value)
    print(f"  refused: {message}", flush=True)
    assert str(path) in message and CELL in message and GARBLED[case] in message


def test_opensta_and_yosys_read_the_three_state_library(tmp_path):
    print("write the made-up three-state cell fresh and aged", flush=True)
    record = made_up_record()
    header = Kit().header(CORNER)
    libraries = []
    for age, shifts in (("fresh", Shifts(0.0, 0.0)), ("aged", SHIFTS)):
        path = tmp_path / f"{age}.lib"
        write_library(path, "wearpath_hvt", header, ageing.cell_models(record, shifts), GENERATOR)
        libraries.append(path)

    # Read each with OpenSTA, which must say nothing but the closing line
    sta, yosys = shutil.which("sta"), shutil.which("yosys")
    assert sta, "sta is not on PATH"
    assert yosys, "yosys is not on PATH"
    for path in libraries:
        script = tmp_path / "read.tcl"
        script.write_text(f'read_liberty {path}\nputs "read done"\n')
        command = [sta, "-no_init", "-no_splash", "-exit", str(script)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        output = result.stdout + result.stderr
        print(f"  OpenSTA on {path.name}: exit {result.returncode}, {output.strip()!r}", flush=True)
        assert result.returncode == 0
        assert output.strip().splitlines() == ["read done"]

        # Read it with Yosys
        result = subprocess.run(
            [yosys, "-p", f"read_liberty -lib {path}; select -list =*"], capture_output=True, text=True, timeout=120
        )
        output = result.stdout + result.stderr
        print(f"  Yosys on {path.name}: exit {result.returncode}", flush=True)
        assert result.returncode == 0, output
        assert "ERROR" not in output and "Warning" not in output, output
        assert CELL in output
