"""Index load check tests"""

from __future__ import annotations

import pytest

from wearpath import index_load
from wearpath.index_load import IndexLoadError, Item

BASE = "tt_025C_1v80"

# Items in the form that signoff writes them, as test inputs
DELAY = {
    "name": "sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z@!TE_B/rise/between",
    "status": "fail",
    "text": "the table gives 280.1 ps at slew 539.6 ps (a straight ramp), load 18.93 fF; ngspice 306.5 ps (-8.6%, allowed 15.3 ps)",
}
SLEW = {
    "name": "sky130_fd_sc_hd__ebufn_2/tt_025C_1v80_nbti/slew/TE_B-Z~neg/fall",
    "status": "fail",
    "text": "the table gives 22.12 ps at slew 650.7 ps (a straight ramp), load 3.675 fF, Z starting at 1.8 V; ngspice 35.34 ps",
}


def item(table_ps: float, direct_ps: float, name: str = "x") -> Item:
    found = Item(name, "c", "fresh", "A-Z", "", "cell_rise", 0.1, 0.01, table_ps, table_ps, direct_ps)
    return found


def test_items_read():
    print("read a delay item and an enable slew item")
    delay = index_load.parse_item(DELAY, BASE)
    assert (delay.cell, delay.age, delay.arc, delay.when, delay.table) == (
        "sky130_fd_sc_hd__ebufn_2", "fresh", "A-Z", "!TE_B", "cell_rise"
    )
    assert delay.slew_ns == pytest.approx(0.5396) and delay.load_pf == pytest.approx(0.01893)
    assert delay.signoff_table_ps == pytest.approx(280.1)
    slew = index_load.parse_item(SLEW, BASE)
    assert (slew.age, slew.arc, slew.when, slew.table) == ("nbti", "TE_B-Z~neg", "", "fall_transition")


@pytest.mark.parametrize(
    "entry",
    [
        {**DELAY, "text": "the table gives many ps"},
        {**DELAY, "name": "sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/energy/A-Z/rise"},
        {"name": DELAY["name"]},
        "not an item",
    ],
    ids=["garbled text", "unknown kind", "no text", "not a mapping"],
)
def test_garbled_item_fails(entry):
    print(f"refuse the item {str(entry)[:60]}")
    with pytest.raises(IndexLoadError):
        index_load.parse_item(entry, BASE)


def test_unknown_corner_fails():
    print("refuse a corner that is no age of the base corner")
    with pytest.raises(IndexLoadError):
        index_load.age_of("tt_025C_1v80_hot", BASE)
    assert index_load.age_of("tt_025C_1v80_bti", BASE) == "bti"


def test_report_without_arcs_fails():
    print("refuse a report with no arcs check")
    with pytest.raises(IndexLoadError):
        index_load.missed_items({"checks": {"liberty": {}}}, {"sky130_fd_sc_hd__ebufn_2"}, BASE)


def test_only_missed_three_state_items():
    print("take the failed items of the three-state cell alone")
    report = {"checks": {"arcs": {"items": [DELAY, {**SLEW, "status": "pass"}, {**DELAY, "name": "sky130_fd_sc_hd__inv_1/x"}]}}}
    found = index_load.missed_items(report, {"sky130_fd_sc_hd__ebufn_2"}, BASE)
    assert [found_item.name for found_item in found] == [DELAY["name"]]


@pytest.mark.parametrize(
    "table_ps, direct_ps, passed",
    [(102.0, 100.0, True), (105.01, 100.0, False), (12.0, 10.0, True), (12.01, 10.0, False)],
    ids=["inside 5 %", "just past 5 %", "inside 2 ps", "just past 2 ps"],
)
def test_bound(table_ps, direct_ps, passed):
    print(f"judge {table_ps} ps against a direct run of {direct_ps} ps")
    assert item(table_ps, direct_ps).passed is passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["worst last", "worst first"])
def test_worst_either_order(order):
    print(f"pick the worst of two items in the order {order}")
    items = [item(101.0, 100.0, "small"), item(104.0, 100.0, "large")]
    chosen = index_load.worst([items[k] for k in order])
    assert chosen.name == "large"
