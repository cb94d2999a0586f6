"""Aged table tests"""

from __future__ import annotations

import copy
import hashlib
import json
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from wearpath import ageing
from wearpath.ageing import FRESH, NMOS, PMOS, Shifts, TablesError
from wearpath.kit import InputError, Kit
from wearpath.liberty import TABLE_KINDS, write_library
from wearpath.stress import read_stress

CORNER = "tt_025C_1v80"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
CELL = "made_up_gate"
GENERATOR = "wearpath age (ageing tests)"

# Make up the axes and the fresh cell_rise of the made-up cell. None of these numbers is sky130 data.
SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.01, 0.18]
FRESH_NS = [[0.011, 0.052, 0.731], [0.023, 0.067, 0.749], [0.142, 0.198, 0.887]]

# Give the change of the nmos50 and pmos50 conditions over fresh, in ns
NMOS_STEP_NS = [[0.0010, 0.0020, 0.0030], [0.0015, 0.0025, 0.0035], [0.0040, 0.0050, 0.0060]]
PMOS_STEP_NS = [[0.0030, 0.0045, 0.0080], [0.0035, 0.0055, 0.0090], [0.0070, 0.0100, 0.0120]]

# Give a state's [rise, fall] capacitance in pF in each condition
CAPACITANCE = {FRESH: [0.0020, 0.0021], NMOS: [0.0021, 0.0022], PMOS: [0.0022, 0.0023]}

# Make up a stress law whose shifts come out round at 1e8 s: 0.4 (1e8)^0.125 = 4 mV, 0.3 (1e8)^0.25 = 30 mV
LIFETIME_S = 1e8

# Take the supply of tt_025C_1v80 in mV
SUPPLY_MV = 1800.0
NFET_TABLE = f'[{NFET}]\nmechanism = "PBTI"\na_mV = 0.4\nn = 0.125\nA_sqrt_mV = 1.0\nreference_area_um2 = 0.15\n'
PFET_TABLE = f'[{PFET}]\nmechanism = "NBTI"\na_mV = 0.3\nn = 0.25\nA_sqrt_mV = 1.0\nreference_area_um2 = 0.15\n'


def made_up_state(when: str = "", sdf_cond: str = "", sense: str = "negative_unate", offset: float = 0.0,
                  capacitance: dict | None = None) -> dict:
    """Build one side state's four tables in the three conditions, each kind 1 ps above the one before."""
    steps = {FRESH: np.zeros((3, 3)), NMOS: np.array(NMOS_STEP_NS), PMOS: np.array(PMOS_STEP_NS)}
    tables = {
        condition: {
            kind: (np.array(FRESH_NS) + offset + 0.001 * index + step).tolist()
            for index, kind in enumerate(TABLE_KINDS)
        }
        for condition, step in steps.items()
    }
    return {
        "when": when,
        "sdf_cond": sdf_cond,
        "sense": sense,
        "tables": tables,
        "capacitance": copy.deepcopy(capacitance or CAPACITANCE),
    }


def side_states() -> list[dict]:
    """Build the two side states of A-Y, the state B 10 ps slower than the state !B everywhere."""
    return [
        made_up_state("B", "B==1'b1", "negative_unate", offset=0.010),
        made_up_state("!B", "B==1'b0", "positive_unate"),
    ]


def made_up_arc(related_pin: str, sense: str, states: list[dict]) -> dict:
    """Build one arc to Y over the 3 by 3 grid."""
    return {
        "related_pin": related_pin,
        "output": "Y",
        "timing_type": "combinational",
        "timing_sense": sense,
        "slews": SLEWS,
        "loads": LOADS,
        "centre": [SLEWS[1], LOADS[1]],
        "simulated": [[slew, load] for slew in SLEWS for load in LOADS],
        "note": "",
        "states": states,
    }


def made_up_record(a_states: list[dict] | None = None, b_states: list[dict] | None = None) -> dict:
    """Build the tables of made_up_gate as json.loads gives them: A-Y with two side states, B-Y with one."""
    record = {
        "flavour": "hvt",
        "corner": CORNER,
        "command": GENERATOR,
        "conditions": {FRESH: [0.0, 0.0], NMOS: [0.05, 0.0], PMOS: [0.0, 0.05]},
        "cells": [
            {
                "cell": CELL,
                "name": CELL,
                "area": 8.7584,
                "inputs": ["A", "B"],
                "outputs": [{"name": "Y", "function": "(A&!B) | (!A&B)", "max_capacitance": 0.18}],
                "models": {"n": [NFET], "p": [PFET]},
                "arcs": [
                    made_up_arc("A", "non_unate", side_states() if a_states is None else a_states),
                    made_up_arc("B", "negative_unate", [made_up_state()] if b_states is None else b_states),
                ],
            }
        ],
        "left_out": {},
    }
    return json.loads(json.dumps(record))


def plant(state: dict, kind: str, point: tuple[int, int], fresh_ps: float, alpha: float, beta: float) -> None:
    """Set one point of a state's table from its fresh value in ps and its alpha and beta in ps per mV."""
    row, column = point
    state["tables"][FRESH][kind][row][column] = fresh_ps / 1000.0
    state["tables"][NMOS][kind][row][column] = (fresh_ps + 50.0 * alpha) / 1000.0
    state["tables"][PMOS][kind][row][column] = (fresh_ps + 50.0 * beta) / 1000.0


def write_stress(tmp_path: Path, text: str) -> Path:
    """Write a stress file into the test's folder."""
    path = tmp_path / "stress.toml"
    path.write_text(text, encoding="utf-8")
    return path


def plain(value: object) -> object:
    """Give a parsed Liberty value without its quotes."""
    if isinstance(value, EscapedString):
        return str(value.value)
    return getattr(value, "value", value)


def test_aged_entry_is_fresh_plus_alpha_mu_n_plus_beta_mu_p():
    print("age cell_rise of B-Y at 0.1 ns, 0.18 pF by 13.3 mV NMOS and 40 mV PMOS")
    record = made_up_record()
    cell = record["cells"][0]
    arc = cell["arcs"][1]
    shifts = Shifts(13.3, 40.0)

    # Work the point out by hand: fresh 0.749 ns, nmos50 0.7525 ns, pmos50 0.758 ns
    alpha = 0.0035 / 50.0
    beta = 0.0090 / 50.0
    expected = 0.749 + alpha * 13.3 + beta * 40.0
    assert expected == pytest.approx(0.757131, abs=1e-12)

    # Check that the test tells the usual slips apart
    slips = {
        "alpha and beta swapped": 0.749 + beta * 13.3 + alpha * 40.0,
        "twice the change": 0.749 + 2.0 * (alpha * 13.3 + beta * 40.0),
        "half the change": 0.749 + 0.5 * (alpha * 13.3 + beta * 40.0),
        "the wrong sign": 0.749 - alpha * 13.3 - beta * 40.0,
    }
    for slip, value in slips.items():
        assert abs(value - expected) > 1e-4, slip

    # Read the aged state and the group written for it
    aged = ageing.aged_tables(record, cell, arc, 0, shifts)["cell_rise"].values[1, 2]
    (_, group), = ageing.groups(record, cell, arc, shifts)
    written = group.cell_rise.values[1, 2]
    print(f"  aged {aged:.9f} ns, group {written:.9f} ns, by hand {expected:.9f} ns")
    assert aged == pytest.approx(expected, abs=1e-12)
    assert written == pytest.approx(expected, abs=1e-12)


def test_plain_output_index_stays_at_every_age():
    print("model the made-up gate, a plain output, fresh and aged")
    record = made_up_record()
    cell = record["cells"][0]
    for shifts in (Shifts(0.0, 0.0), Shifts(13.3, 40.0), Shifts(0.0, 40.0)):
        moves = [ageing.index_move(record, cell, arc, shifts) for arc in cell["arcs"]]
        model, = ageing.cell_models(record, shifts)
        pin, = model.outputs
        tables = [getattr(group, kind) for group in pin.timing for kind in TABLE_KINDS]
        print(f"  ({shifts.nmos_mv}, {shifts.pmos_mv}) mV: moves {moves}, {len(tables)} tables")
        assert moves == [0.0, 0.0]
        assert all(np.array_equal(table.loads, LOADS) for table in tables)
        assert (pin.capacitance, pin.max_capacitance) == (0.0, 0.18)


def test_age_shifts_follow_the_stress_law(tmp_path):
    print("read the polarity models and a stress file of a t^n laws")
    record = made_up_record()
    models = ageing.polarity_models(record)
    assert models == {"n": NFET, "p": PFET}
    stress = read_stress(write_stress(tmp_path, NFET_TABLE + "\n" + PFET_TABLE))

    # Work mu out by hand at 1e8 s: 0.4 * 10 mV for the NMOS, 0.3 * 100 mV for the PMOS
    mu_n = 0.4 * 10.0
    mu_p = 0.3 * 100.0

    # Check each age's shifts
    expected = {"nbti": (0.0, mu_p), "pbti": (mu_n, 0.0), "bti": (mu_n, mu_p)}
    for age, (nmos, pmos) in expected.items():
        shifts = ageing.age_shifts(age, models, stress, LIFETIME_S, SUPPLY_MV)
        print(f"  {age}: NMOS {shifts.nmos_mv:.6g} mV, PMOS {shifts.pmos_mv:.6g} mV")
        assert shifts.nmos_mv == pytest.approx(nmos, rel=1e-12, abs=0.0)
        assert shifts.pmos_mv == pytest.approx(pmos, rel=1e-12, abs=0.0)

    print("refuse an unknown age")
    with pytest.raises(InputError) as caught:
        ageing.age_shifts("nokit", models, stress, LIFETIME_S, SUPPLY_MV)
    print(f"  refused: {caught.value}")
    assert "nokit" in str(caught.value)

    print("refuse a stress file without the tables' PMOS model")
    lacking = read_stress(write_stress(tmp_path, NFET_TABLE))
    for age in ageing.AGES:
        with pytest.raises(InputError) as caught:
            ageing.age_shifts(age, models, lacking, LIFETIME_S, SUPPLY_MV)
        print(f"  {age} refused: {caught.value}")
        assert PFET in str(caught.value)


def test_age_shifts_refuse_a_shift_that_reaches_the_supply(tmp_path):
    print("age a PMOS whose mean shift lies just below and just at the supply")
    record = made_up_record()
    models = ageing.polarity_models(record)
    stress = read_stress(write_stress(tmp_path, NFET_TABLE + "\n" + PFET_TABLE))

    # Work the lifetime out by hand at which 0.3 t^0.25 mV reaches 1800 mV, (1800 / 0.3)^4 s
    reaching = (SUPPLY_MV / 0.3) ** 4
    below = ageing.age_shifts("nbti", models, stress, reaching * 0.999, SUPPLY_MV)
    print(f"  just below: PMOS {below.pmos_mv:.6g} mV")
    assert below.pmos_mv == pytest.approx(SUPPLY_MV * 0.999**0.25, rel=1e-9)
    for age in ("nbti", "bti"):
        with pytest.raises(InputError, match="is not below the supply") as caught:
            ageing.age_shifts(age, models, stress, reaching * 1.001, SUPPLY_MV)
        print(f"  {age} just past: {caught.value}")
        assert PFET in str(caught.value)

    # Keep pbti, which does not shift the PMOS
    shifts = ageing.age_shifts("pbti", models, stress, reaching * 1.001, SUPPLY_MV)
    print(f"  pbti at the same lifetime: NMOS {shifts.nmos_mv:.4g} mV")
    assert shifts.pmos_mv == 0.0


@pytest.mark.parametrize("order", ["B first", "!B first"])
def test_group_without_when_takes_the_slowest_aged_state(order):
    print(f"plant cell_rise at 0.01 ns, 0.0005 pF in both states of A-Y, {order}")
    states = side_states()
    plant(states[0], "cell_rise", (0, 0), 100.0, alpha=0.05, beta=0.20)
    plant(states[1], "cell_rise", (0, 0), 98.0, alpha=0.20, beta=0.05)
    if order == "!B first":
        states.reverse()
    record = made_up_record(a_states=states)
    cell = record["cells"][0]
    arc = cell["arcs"][0]
    whens = [state["when"] for state in states]

    # Work each state out by hand: B ages 100 + 0.05 dVn + 0.20 dVp, !B ages 98 + 0.20 dVn + 0.05 dVp
    cases = {
        "(50, 50) mV keeps B slower": (Shifts(50.0, 50.0), {"B": 112.5, "!B": 110.5}, 112.5),
        "(50, 0) mV makes !B slower": (Shifts(50.0, 0.0), {"B": 102.5, "!B": 108.0}, 108.0),
    }
    for case, (shifts, per_state, slowest) in cases.items():
        found = ageing.groups(record, cell, arc, shifts)
        values = {when: group.cell_rise.values[0, 0] * 1000.0 for when, group in found}
        print(f"  {case}: " + ", ".join(f"{when or 'no when'} {value:.4f} ps" for when, value in values.items()))

        # Check the when groups first, in state order and each in its own sense, then the slowest as non_unate
        assert [when for when, _ in found] == whens + [""]
        senses = {when: group.timing_sense for when, group in found}
        assert (senses["B"], senses["!B"], senses[""]) == ("negative_unate", "positive_unate", "non_unate")
        for when, value in per_state.items():
            assert values[when] == pytest.approx(value, abs=1e-9)
        assert values[""] == pytest.approx(slowest, abs=1e-9)

    # Check that the slowest is taken point by point: B is slower at 0.1 ns, 0.01 pF, by 77 + 2.5 ps
    found = dict(ageing.groups(record, cell, arc, Shifts(50.0, 0.0)))
    assert found[""].cell_rise.values[1, 1] * 1000.0 == pytest.approx(79.5, abs=1e-9)
    assert found[""].cell_rise.values[0, 0] * 1000.0 == pytest.approx(108.0, abs=1e-9)


def test_negative_beta_stays_negative_in_the_library_and_derates(tmp_path):
    print("plant a negative beta in fall_transition of B-Y at 1.5 ns, 0.0005 pF")
    state = made_up_state()
    plant(state, "fall_transition", (2, 0), 145.0, alpha=0.10, beta=-0.08)
    record = made_up_record(b_states=[state])
    assert record["cells"][0]["arcs"][1]["states"][0]["tables"][PMOS]["fall_transition"][2][0] < 0.145

    # Age by nbti, which shifts the PMOS by 30 mV and leaves the NMOS
    stress = read_stress(write_stress(tmp_path, NFET_TABLE + "\n" + PFET_TABLE))
    shifts = ageing.age_shifts("nbti", ageing.polarity_models(record), stress, LIFETIME_S, SUPPLY_MV)

    # Work the change out by hand: -0.08 ps/mV * 30 mV
    change_ps = -0.08 * 30.0
    aged_ns = (145.0 + change_ps) / 1000.0
    assert aged_ns == pytest.approx(0.1426, abs=1e-12)

    print("write the nbti library and read it back")
    cells = ageing.cell_models(record, shifts)
    path = tmp_path / "nbti.lib"
    write_library(path, "wearpath_hvt", Kit().header(CORNER), cells, GENERATOR)
    library = parse_liberty(path.read_text())
    pin = library.get_group("cell", CELL).get_group("pin", "Y")
    groups = [group for group in pin.get_groups("timing") if plain(group["related_pin"]) == "B"]
    assert len(groups) == 1
    written = groups[0].get_group("fall_transition").get_array("values")[2][0]
    print(f"  written {written:g} ns against fresh 0.145 ns")
    assert written == pytest.approx(aged_ns, abs=1e-9)
    assert written - 0.145 == pytest.approx(change_ps / 1000.0, abs=1e-9)

    print("find the point in the derate rows")
    point = ("B-Y", "", "fall_transition", 1.5, 0.0005)
    rows = [
        row for row in ageing.derate_rows(record, shifts, {CELL})
        if (row["arc"], row["when"], row["table"], row["slew_ns"], row["load_pf"]) == point
    ]
    assert len(rows) == 1
    row = rows[0]
    print(f"  change {row['change_ps']:.6g} ps, {row['change_pct']:.6g} %")
    assert row["fresh_ns"] == pytest.approx(0.145, abs=1e-12)
    assert row["aged_ns"] == pytest.approx(aged_ns, abs=1e-12)
    assert row["change_ps"] == pytest.approx(-2.4, abs=1e-9)
    assert row["change_pct"] == pytest.approx(-2.4 / 145.0 * 100.0, abs=1e-9)


def test_two_nmos_models_and_bad_tables_files_are_refused(tmp_path):
    print("refuse two NMOS models in one record")
    record = made_up_record()
    record["cells"][0]["models"]["n"] = [NFET, "sky130_fd_pr__nfet_01v8_lvt"]
    with pytest.raises(TablesError) as caught:
        ageing.polarity_models(record)
    print(f"  refused: {caught.value}")
    assert "NMOS" in str(caught.value)

    print("read a good tables file")
    good = tmp_path / "good.json"
    good.write_text(json.dumps(made_up_record()))
    record, digest = ageing.read_tables(good)
    assert record == made_up_record()
    assert digest == hashlib.sha256(good.read_bytes()).hexdigest()

    # Spoil one file each way
    print("refuse a missing, a garbled and a lacking file")
    missing = tmp_path / "missing.json"
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"flavour": "hvt", "cells": [')
    lacking_record = made_up_record()
    del lacking_record["cells"][0]["arcs"][1]["states"][0]["capacitance"]
    lacking = tmp_path / "lacking.json"
    lacking.write_text(json.dumps(lacking_record))

    # Check that each is refused with its name
    for path in (missing, garbled, lacking):
        with pytest.raises(TablesError) as caught:
            ageing.read_tables(path)
        print(f"  refused: {caught.value}")
        assert isinstance(caught.value, InputError)
        assert str(path) in str(caught.value)
    assert "capacitance" in str(caught.value)


@pytest.mark.parametrize("order", ["B first", "!B first"])
def test_capacitance_is_aged_and_each_pin_takes_the_larger_state(order):
    print(f"age the capacitance of A's two states by 20 mV NMOS and 40 mV PMOS, {order}")

    # Make each state smaller fresh on one edge and larger aged on it
    first = made_up_state(
        "B", "B==1'b1", capacitance={FRESH: [0.0020, 0.0030], NMOS: [0.0025, 0.0030], PMOS: [0.0030, 0.0028]}
    )
    second = made_up_state(
        "!B", "B==1'b0", "positive_unate",
        capacitance={FRESH: [0.0022, 0.0029], NMOS: [0.0022, 0.0031], PMOS: [0.0023, 0.0030]},
    )
    states = [first, second] if order == "B first" else [second, first]
    record = made_up_record(a_states=states)
    shifts = Shifts(20.0, 40.0)

    # Work each state out by hand as fresh + alpha 20 + beta 40, alpha and beta per 50 mV
    by_hand = {
        "B": (0.0020 + 0.0005 / 50 * 20 + 0.0010 / 50 * 40, 0.0030 + 0.0 + -0.0002 / 50 * 40),
        "!B": (0.0022 + 0.0 + 0.0001 / 50 * 40, 0.0029 + 0.0002 / 50 * 20 + 0.0001 / 50 * 40),
    }
    assert by_hand["B"] == pytest.approx((0.0030, 0.00284), abs=1e-12)
    assert by_hand["!B"] == pytest.approx((0.00228, 0.00306), abs=1e-12)
    for state in states:
        rise, fall = ageing.aged_capacitance(record, state, shifts)
        print(f"  state {state['when']}: rise {rise:.6g} pF, fall {fall:.6g} pF")
        assert (rise, fall) == pytest.approx(by_hand[state["when"]], abs=1e-12)

    # Check the pins: A takes B's rise and !B's fall, B its one state
    model, = ageing.cell_models(record, shifts)
    pins = {pin.name: pin for pin in model.inputs}
    print(f"  pin A: rise {pins['A'].rise_capacitance:.6g} pF, fall {pins['A'].fall_capacitance:.6g} pF")
    assert pins["A"].rise_capacitance == pytest.approx(0.0030, abs=1e-12)
    assert pins["A"].fall_capacitance == pytest.approx(0.00306, abs=1e-12)
    assert pins["A"].capacitance == pytest.approx(0.00306, abs=1e-12)
    assert pins["B"].rise_capacitance == pytest.approx(0.0020 + 0.0001 / 50 * 20 + 0.0002 / 50 * 40, abs=1e-12)
    assert pins["B"].fall_capacitance == pytest.approx(0.0021 + 0.0001 / 50 * 20 + 0.0002 / 50 * 40, abs=1e-12)


def test_aged_netlist_of_inv_1_holds_each_polarity_shift():
    print("read inv_1 from the kit")
    cell = Kit().cell("inv_1", CORNER)
    polarities = {transistor.polarity for transistor in cell.transistors}
    assert polarities == {"n", "p"}

    # Write the bti and nbti netlists and check every gate source
    cases = {
        "bti": (Shifts(13.3, 40.0), {"n": "0.0133", "p": "0.04"}),
        "nbti": (Shifts(0.0, 40.0), {"n": "0", "p": "0.04"}),
    }
    for age, (shifts, volts) in cases.items():
        text = ageing.aged_netlist(cell, "hvt", shifts, (f"inv_1 aged {age} in the ageing tests",))
        lines = text.splitlines()
        print(f"  {age}: {lines[1]}")
        assert lines[0] == f"* inv_1 aged {age} in the ageing tests"
        assert lines[1].split()[:2] == [".subckt", "sky130_fd_sc_hd__inv_1"]
        assert lines[1].split()[2:] == cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
        for transistor in cell.transistors:
            sources = [line.split() for line in lines if line.startswith(f"VSH_{transistor.name} ")]
            assert len(sources) == 1, transistor.name
            print(f"    {' '.join(sources[0])}")
            assert sources[0][-1] == volts[transistor.polarity], transistor.name


def test_derates_cover_only_the_cells_named():
    print("list the derates of made_up_gate, named and not named")
    record = made_up_record()
    shifts = Shifts(13.3, 40.0)

    # Count every point: A-Y has two when groups and one without, B-Y one group, each four 3 by 3 tables
    every = ageing.derate_rows(record, shifts, {CELL})
    print(f"  {len(every)} rows named, {len(ageing.derate_rows(record, shifts, set()))} not named")
    assert len(every) == (3 + 1) * 4 * 9
    assert {row["arc"] for row in every} == {"A-Y", "B-Y"}
    assert ageing.derate_rows(record, shifts, set()) == []


# Give keys that later steps read
LATER_KEYS = {
    "state when": lambda record: record["cells"][0]["arcs"][0]["states"][0].pop("when"),
    "state sense": lambda record: record["cells"][0]["arcs"][0]["states"][0].pop("sense"),
    "output function": lambda record: record["cells"][0]["outputs"][0].pop("function"),
    "record flavour": lambda record: record.pop("flavour"),
    "nmos50 cell_rise": lambda record: record["cells"][0]["arcs"][1]["states"][0]["tables"][NMOS].pop("cell_rise"),
}


@pytest.mark.parametrize("key", list(LATER_KEYS))
def test_tables_lacking_a_key_a_later_step_reads_are_refused(tmp_path, key):
    print(f"write tables without the {key}")
    record = made_up_record()
    LATER_KEYS[key](record)
    path = tmp_path / "lacking.json"
    path.write_text(json.dumps(record))
    with pytest.raises(TablesError) as problem:
        ageing.read_tables(path)
    print(f"  refused: {problem.value}")
    assert str(path) in str(problem.value)


def test_cell_models_refuse_an_output_with_no_arc():
    print("model made_up_gate with both arcs driving another output than Y")
    record = made_up_record()
    for arc in record["cells"][0]["arcs"]:
        arc["output"] = "Z"
    with pytest.raises(TablesError, match="has no arc") as caught:
        ageing.cell_models(record, Shifts(13.3, 40.0))
    print(f"  refused: {caught.value}")


def test_cell_models_take_the_cells_named_and_refuse_an_unknown_name():
    print("model made_up_gate and a twin of it, each alone and both, and refuse nokit_gate")
    record = made_up_record()
    twin = copy.deepcopy(record["cells"][0])
    twin["name"] = "made_up_twin"
    record["cells"].append(twin)
    shifts = Shifts(13.3, 40.0)

    # Check the cells named, always in the record's order
    cases = {"the twin": ["made_up_twin"], "every cell": None, "both named twin first": ["made_up_twin", CELL]}
    for case, names in cases.items():
        found = [model.name for model in ageing.cell_models(record, shifts, names)]
        print(f"  {case}: {found}")
        assert found == ([CELL, "made_up_twin"] if names is None or len(names) == 2 else names)

    # Refuse a name the record lacks, and no name at all
    with pytest.raises(TablesError, match="nokit_gate") as caught:
        ageing.cell_models(record, shifts, {CELL, "nokit_gate"})
    print(f"  refused: {caught.value}")
    with pytest.raises(TablesError, match="no cell") as caught:
        ageing.cell_models(record, shifts, set())
    print(f"  refused: {caught.value}")


def test_arc_labels_name_the_three_state_kinds():
    print("label a combinational, an enable and a disable arc")
    kinds = {
        "combinational": "A-Z",
        "three_state_enable": "TE_B-Z-enable",
        "three_state_disable": "TE_B-Z-disable",
    }
    for kind, label in kinds.items():
        related = "A" if kind == "combinational" else "TE_B"
        found = ageing.arc_label({"related_pin": related, "output": "Z", "timing_type": kind})
        print(f"  {kind}: {found}")
        assert found == label


# Spoil the conditions that alpha and beta are divided by
SPOILED_CONDITIONS = {
    "nmos50 shifts the PMOS too": {FRESH: [0.0, 0.0], NMOS: [0.05, 0.05], PMOS: [0.0, 0.05]},
    "pmos50 shifts by nothing": {FRESH: [0.0, 0.0], NMOS: [0.05, 0.0], PMOS: [0.0, 0.0]},
    "fresh is shifted": {FRESH: [0.01, 0.0], NMOS: [0.05, 0.0], PMOS: [0.0, 0.05]},
}


@pytest.mark.parametrize("spoil", list(SPOILED_CONDITIONS))
def test_tables_with_spoiled_conditions_are_refused(tmp_path, spoil):
    print(f"write tables whose {spoil}")
    record = made_up_record()
    record["conditions"] = SPOILED_CONDITIONS[spoil]
    path = tmp_path / "spoiled.json"
    path.write_text(json.dumps(record))
    with pytest.raises(TablesError) as problem:
        ageing.read_tables(path)
    print(f"  refused: {problem.value}")


def test_derate_of_a_zero_fresh_value_is_refused():
    print("list the derates of a table whose fresh value is 0 at one point")
    record = made_up_record()
    state = record["cells"][0]["arcs"][1]["states"][0]
    state["tables"][FRESH]["cell_rise"][0][0] = 0.0
    with pytest.raises(TablesError, match="is 0 at") as problem:
        ageing.derate_rows(record, Shifts(13.3, 40.0), {CELL})
    print(f"  refused: {problem.value}")
