"""Timing arc tests"""

import itertools
import os
import re
from pathlib import Path

import pytest

from wearpath.arcs import (
    Arc,
    SideState,
    arcs_for,
    evaluate,
    parse,
    three_state_arcs,
    variables,
)

# Take functions as the kit's tt_025C_1v80 Liberty writes them
NOR4 = "(!A&!B&!C&!D)"
O2BB2AI = "(!B1&!B2) | (A1_N&A2_N)"
NAND2 = "(!A) | (!B)"
INV = "(!A)"
BUF = "(A)"
SUM = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"
COUT = "(A&B) | (A&CIN) | (B&CIN)"
MUX2I = "(!A0&!S) | (!A1&S)"

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


def summary(arc: Arc) -> list[tuple[dict, str]]:
    return [(state.values, state.sense) for state in arc.states]


def by_pin(arcs: list[Arc]) -> dict[str, Arc]:
    return {arc.related_pin: arc for arc in arcs}


def test_parse_operators():
    print("evaluate each operator of Liberty function syntax")
    assert evaluate("A&B", {"A": 1, "B": 1}) == 1
    assert evaluate("A&B", {"A": 1, "B": 0}) == 0
    assert evaluate("A*B", {"A": 0, "B": 1}) == 0
    assert evaluate("A B", {"A": 1, "B": 1}) == 1
    assert evaluate("A B", {"A": 1, "B": 0}) == 0
    assert evaluate("A|B", {"A": 0, "B": 1}) == 1
    assert evaluate("A+B", {"A": 0, "B": 0}) == 0
    assert evaluate("A^B", {"A": 1, "B": 1}) == 0
    assert evaluate("A^B", {"A": 1, "B": 0}) == 1
    assert evaluate("!A", {"A": 1}) == 0
    assert evaluate("A'", {"A": 0}) == 1
    assert evaluate("(TE')", {"TE": 1}) == 0
    assert evaluate("!A'", {"A": 1}) == 1
    assert evaluate("1", {}) == 1
    assert evaluate("0 | A", {"A": 0}) == 0


def test_parse_precedence():
    print("check complement, then XOR, then AND, then OR")

    # Read A | B & C as A | (B & C)
    assert evaluate("A | B & C", {"A": 1, "B": 0, "C": 0}) == 1
    assert evaluate("A & B | C", {"A": 0, "B": 1, "C": 1}) == 1

    # Read A ^ B & C as (A ^ B) & C
    assert evaluate("A ^ B & C", {"A": 1, "B": 0, "C": 0}) == 0

    # Read !A & B with ! on A alone
    assert evaluate("!A & B", {"A": 0, "B": 1}) == 1
    assert evaluate("!(A & B)", {"A": 0, "B": 1}) == 1
    assert evaluate("!A & B", {"A": 0, "B": 0}) == 0

    # Read whitespace AND below XOR and above OR
    assert evaluate("A B + C", {"A": 1, "B": 0, "C": 0}) == 0
    assert evaluate("(A B)(C)", {"A": 1, "B": 1, "C": 1}) == 1


def test_parse_complement_form():
    print("check the complement form of o2bb2ai_1 against the kit's form")
    complement = "(!A1_N&B1) | (!A1_N&B2) | (!A2_N&B1) | (!A2_N&B2)"
    for bits in itertools.product((0, 1), repeat=4):
        values = dict(zip(["A1_N", "A2_N", "B1", "B2"], bits))
        assert evaluate(complement, values) == 1 - evaluate(O2BB2AI, values)


def test_parse_garbled():
    print("refuse garbled functions")
    for text in ["", "   ", "(A&B", "A&B)", "A&", "&A", "A&&B", "A|", "A$B", "2&A",
                 "1'b0", "A!B", "()", "A^", "!"]:
        with pytest.raises(ValueError, match="cannot parse function"):
            parse(text)
        print(f"  refused {text!r}")


def test_garbled_message_names_function():
    print("name the garbled function in the error")
    with pytest.raises(ValueError, match=r"\(!A&!B"):
        arcs_for("(!A&!B", ["A", "B"], "Y")


def test_evaluate_refuses_bad_assignment():
    print("refuse a missing pin and a value other than 0 or 1")
    with pytest.raises(ValueError, match="no value given for pin B"):
        evaluate("A&B", {"A": 1})
    with pytest.raises(ValueError, match="not 0 or 1"):
        evaluate("A&B", {"A": 1, "B": 2})


def test_variables():
    print("list the pins a function reads")
    assert variables(O2BB2AI) == {"A1_N", "A2_N", "B1", "B2"}
    assert variables("1") == set()


def test_nor4():
    print("derive nor4_1 arcs")
    arcs = arcs_for(NOR4, ["A", "B", "C", "D"], "Y")
    assert [arc.related_pin for arc in arcs] == ["A", "B", "C", "D"]
    assert all(arc.output == "Y" and arc.timing_type == "combinational" for arc in arcs)

    arc = arcs[0]
    assert arc.timing_sense == NEGATIVE
    assert arc.states == [
        SideState({"B": 0, "C": 0, "D": 0}, "!B&!C&!D", "B == 1'b0 && C == 1'b0 && D == 1'b0", NEGATIVE)
    ]
    assert summary(arcs[3]) == [({"A": 0, "B": 0, "C": 0}, NEGATIVE)]


def test_o2bb2ai():
    print("derive o2bb2ai_1 arcs")
    arcs = by_pin(arcs_for(O2BB2AI, ["A1_N", "A2_N", "B1", "B2"], "Y"))
    assert list(arcs) == ["A1_N", "A2_N", "B1", "B2"]

    # Follow A1_N where A2_N is 1 and B1 or B2 is 1
    assert arcs["A1_N"].timing_sense == POSITIVE
    assert summary(arcs["A1_N"]) == [
        ({"A2_N": 1, "B1": 0, "B2": 1}, POSITIVE),
        ({"A2_N": 1, "B1": 1, "B2": 0}, POSITIVE),
        ({"A2_N": 1, "B1": 1, "B2": 1}, POSITIVE),
    ]

    # Follow B1 where A1_N and A2_N are not both 1 and B2 is 0
    assert arcs["B1"].timing_sense == NEGATIVE
    assert summary(arcs["B1"]) == [
        ({"A1_N": 0, "A2_N": 0, "B2": 0}, NEGATIVE),
        ({"A1_N": 0, "A2_N": 1, "B2": 0}, NEGATIVE),
        ({"A1_N": 1, "A2_N": 0, "B2": 0}, NEGATIVE),
    ]

    # Check the condition strings of one state
    state = arcs["A1_N"].states[1]
    assert state.when == "A2_N&B1&!B2"
    assert state.sdf_cond == "A2_N == 1'b1 && B1 == 1'b1 && B2 == 1'b0"
    state = arcs["B1"].states[2]
    assert state.when == "A1_N&!A2_N&!B2"
    assert state.sdf_cond == "A1_N == 1'b1 && A2_N == 1'b0 && B2 == 1'b0"


def test_nand2():
    print("derive nand2_1 arcs")
    arcs = arcs_for(NAND2, ["A", "B"], "Y")
    assert [arc.related_pin for arc in arcs] == ["A", "B"]
    assert arcs[0].timing_sense == NEGATIVE
    assert arcs[0].states == [SideState({"B": 1}, "B", "B == 1'b1", NEGATIVE)]
    assert arcs[1].states == [SideState({"A": 1}, "A", "A == 1'b1", NEGATIVE)]


def test_inv_and_buf():
    print("derive inv_1 and buf_8 arcs")
    arcs = arcs_for(INV, ["A"], "Y")
    assert len(arcs) == 1
    assert arcs[0].timing_sense == NEGATIVE
    assert arcs[0].states == [SideState({}, "", "", NEGATIVE)]

    arcs = arcs_for(BUF, ["A"], "X")
    assert arcs[0].output == "X"
    assert arcs[0].timing_sense == POSITIVE
    assert arcs[0].states == [SideState({}, "", "", POSITIVE)]


def test_fa_sum_and_cout():
    print("derive fa_1 SUM and COUT arcs")
    arcs = by_pin(arcs_for(SUM, ["A", "B", "CIN"], "SUM"))
    assert arcs["A"].timing_sense == "non_unate"
    assert summary(arcs["A"]) == [
        ({"B": 0, "CIN": 0}, POSITIVE),
        ({"B": 0, "CIN": 1}, NEGATIVE),
        ({"B": 1, "CIN": 0}, NEGATIVE),
        ({"B": 1, "CIN": 1}, POSITIVE),
    ]
    assert [state.when for state in arcs["A"].states] == ["!B&!CIN", "!B&CIN", "B&!CIN", "B&CIN"]
    assert arcs["CIN"].timing_sense == "non_unate"
    assert len(arcs["CIN"].states) == 4

    arcs = by_pin(arcs_for(COUT, ["A", "B", "CIN"], "COUT"))
    assert arcs["A"].timing_sense == POSITIVE
    assert summary(arcs["A"]) == [
        ({"B": 0, "CIN": 1}, POSITIVE),
        ({"B": 1, "CIN": 0}, POSITIVE),
    ]


def test_mux2i_select():
    print("derive mux2i_2 arcs")
    arcs = by_pin(arcs_for(MUX2I, ["A0", "A1", "S"], "Y"))
    assert arcs["S"].timing_sense == "non_unate"
    assert summary(arcs["S"]) == [
        ({"A0": 0, "A1": 1}, NEGATIVE),
        ({"A0": 1, "A1": 0}, POSITIVE),
    ]
    assert arcs["A0"].timing_sense == NEGATIVE
    assert summary(arcs["A0"]) == [
        ({"A1": 0, "S": 0}, NEGATIVE),
        ({"A1": 1, "S": 0}, NEGATIVE),
    ]


def test_unread_input_gives_no_arc():
    print("give no arc for an input the function does not read")
    arcs = arcs_for("(A)", ["A", "B"], "X")
    assert [arc.related_pin for arc in arcs] == ["A"]
    assert arcs[0].states == [SideState({}, "", "", POSITIVE)]


def test_redundant_input_gives_no_arc():
    print("give no arc for an input that never moves the output")
    arcs = arcs_for("A | (A&B)", ["A", "B"], "X")
    assert [arc.related_pin for arc in arcs] == ["A"]


def test_bad_functions_raise():
    print("refuse a function without input, a constant output and unknown pins")
    with pytest.raises(ValueError, match="reads no input"):
        arcs_for("1", ["A"], "Y")
    with pytest.raises(ValueError, match="constant"):
        arcs_for("A & !A", ["A"], "Y")
    with pytest.raises(ValueError, match="reads"):
        arcs_for("(A&C)", ["A", "B"], "Y")
    with pytest.raises(ValueError, match="repeated"):
        arcs_for("(A&B)", ["A", "B", "A"], "Y")


def test_ebufn_three_state():
    print("derive ebufn_2 arcs")
    arcs = three_state_arcs("(A)", "(TE_B)", ["A", "TE_B"], "Z")
    assert [(arc.related_pin, arc.timing_type) for arc in arcs] == [
        ("A", "combinational"),
        ("TE_B", "three_state_enable"),
        ("TE_B", "three_state_disable"),
    ]
    data, enable, disable = arcs
    assert all(arc.output == "Z" for arc in arcs)

    # Drive A to Z only while enabled
    assert data.timing_sense == POSITIVE
    assert data.states == [SideState({"TE_B": 0}, "!TE_B", "TE_B == 1'b0", POSITIVE)]

    # Enable on TE_B falling and disable on TE_B rising
    assert enable.timing_sense == NEGATIVE
    assert enable.states == [
        SideState({"A": 0}, "!A", "A == 1'b0", NEGATIVE),
        SideState({"A": 1}, "A", "A == 1'b1", NEGATIVE),
    ]
    assert disable.timing_sense == POSITIVE
    assert disable.states == [
        SideState({"A": 0}, "!A", "A == 1'b0", POSITIVE),
        SideState({"A": 1}, "A", "A == 1'b1", POSITIVE),
    ]


def test_einvp_three_state():
    print("derive arcs of an active-high enable as einvp_1 writes it")
    arcs = three_state_arcs("(!A)", "(TE')", ["A", "TE"], "Z")
    data, enable, disable = arcs
    assert data.states == [SideState({"TE": 1}, "TE", "TE == 1'b1", NEGATIVE)]
    assert (enable.timing_type, enable.timing_sense) == ("three_state_enable", POSITIVE)
    assert (disable.timing_type, disable.timing_sense) == ("three_state_disable", NEGATIVE)
    assert [state.values for state in enable.states] == [{"A": 0}, {"A": 1}]


def test_three_state_bad_input_raises():
    print("refuse garbled and unknown three-state functions")
    with pytest.raises(ValueError, match="cannot parse function"):
        three_state_arcs("(A)", "(TE_B", ["A", "TE_B"], "Z")
    with pytest.raises(ValueError, match="reads"):
        three_state_arcs("(A)", "(EN)", ["A", "TE_B"], "Z")
    with pytest.raises(ValueError, match="gives no arc"):
        three_state_arcs("(A)", "1", ["A"], "Z")


def kit_functions() -> dict[str, dict[str, tuple[str, str | None]]]:
    """Read each cell's output functions from the kit's tt Liberty."""

    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    cells: dict[str, dict[str, tuple[str, str | None]]] = {}
    cell = pin = None
    for line in path.read_text().splitlines():
        if match := re.match(r'\s*cell \("sky130_fd_sc_hd__(\w+)"\)', line):
            cell = match.group(1)
            cells[cell] = {}
        elif match := re.match(r'\s*pin \("(\w+)"\)', line):
            pin = match.group(1)
        elif match := re.match(r'\s*function : "(.*)";', line):
            cells[cell][pin] = (match.group(1), None)
        elif match := re.match(r'\s*three_state : "(.*)";', line):
            cells[cell][pin] = (cells[cell][pin][0], match.group(1))
    return cells


def test_kit_functions():
    print("parse every function of the kit's tt Liberty")
    cells = kit_functions()
    assert len(cells) > 400

    # Match the functions written above against the kit
    assert cells["nor4_1"]["Y"] == (NOR4, None)
    assert cells["o2bb2ai_1"]["Y"] == (O2BB2AI, None)
    assert cells["nand2_1"]["Y"] == (NAND2, None)
    assert cells["inv_1"]["Y"] == (INV, None)
    assert cells["buf_8"]["X"] == (BUF, None)
    assert cells["fa_1"]["SUM"] == (SUM, None)
    assert cells["fa_1"]["COUT"] == (COUT, None)
    assert cells["mux2i_2"]["Y"] == (MUX2I, None)
    assert cells["ebufn_2"]["Z"] == ("(A)", "(TE_B)")
    assert cells["einvp_1"]["Z"] == ("(!A)", "(TE')")

    # Parse every output function and three_state
    count = 0
    for pins in cells.values():
        for function, three_state in pins.values():
            parse(function)
            if three_state is not None:
                parse(three_state)
            count += 1
    print(f"  parsed {count} output functions")
    assert count > 400
