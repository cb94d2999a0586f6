"""Index load check tests"""

from __future__ import annotations

import json
import re
from decimal import Decimal
from pathlib import Path

import pytest

from wearpath import ageing, index_load
from wearpath.characterize import Characterizer
from wearpath.index_load import IndexLoadError, Item
from wearpath.kit import Kit
from wearpath.netlist import subcircuit
from wearpath.ngspice import Job, Runner, SimulationError

ROOT = Path(__file__).resolve().parent.parent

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


# Drive A by a straight ramp with TE_B low, and load Z by the index less Z's capacitance. The deck
# is written here by hand, apart from the characteriser's template, so that a wrong load in the
# template's offset shows.
HAND_DECK = """* hand deck of ebufn_2 A to Z at one grid point
.lib "{library}" tt
.temp {temperature}
{subcircuit}
VPWR vpwr 0 {vdd}
VA in 0 pwl(0 0 20p 0 {ramp_end} {vdd})
VTE side_TE_B 0 0
XDUT in side_TE_B 0 0 vpwr vpwr out sky130_fd_sc_hd__ebufn_2
CLOAD out 0 {external}
.control
set num_threads=1
tran 0.05p {stop}
meas tran delay trig v(in) val={middle} rise=1 targ v(out) val={middle} rise=1
echo ROW delay=$&delay
.endc
.end
"""


def test_table_matches_a_hand_deck_at_the_index_less_z(tmp_path):
    print("simulate ebufn_2 A to Z at the middle slew and the lightest index in a hand-written deck", flush=True)
    record = json.loads((ROOT / "build" / "tables" / BASE / "hvt.json").read_text())
    cells = [cell for cell in record["cells"] if cell["cell"] == "ebufn_2"]
    assert cells, "the tables hold no ebufn_2; run make characterize first"
    cell = cells[0]
    arc = next(a for a in cell["arcs"] if ageing.arc_label(a) == "A-Z")
    offset = cell["outputs"][0]["load_offset"]
    row, slew, index = len(arc["slews"]) // 2, arc["slews"][len(arc["slews"]) // 2], arc["loads"][0]
    table_ps = arc["states"][0]["tables"]["fresh"]["cell_rise"][row][0] * 1000.0

    # Write the deck at the header's thresholds, a 20 to 80 % slew being 0.6 of the ramp
    kit = Kit()
    header = kit.header(BASE)
    vdd = header.voltage
    text = HAND_DECK.format(
        library=kit.model_library, temperature=f"{header.temperature:g}",
        subcircuit=subcircuit(kit.cell("ebufn_2", BASE), "hvt").strip(), vdd=vdd,
        ramp_end=f"{20e-12 + slew * 1e-9 / 0.6:.6g}", external=f"{(index - offset) * 1e-12:.6g}",
        stop=f"{20e-12 + 10 * slew * 1e-9:.6g}", middle=f"{vdd / 2:.6g}",
    )
    with Runner(tmp_path, 1) as runner:
        rows = runner.run([Job("ebufn_2 A-Z hand deck", text, 1)])[0]
    assert not isinstance(rows, SimulationError), str(rows)
    hand_ps = rows[0]["delay"] * 1e12
    print(f"  slew {slew:g} ns, index {index:g} pF, external {(index - offset) * 1e3:.4f} fF: "
          f"table {table_ps:.3f} ps, hand deck {hand_ps:.3f} ps", flush=True)
    assert abs(table_ps - hand_ps) <= max(0.01 * hand_ps, 0.5)


# Give the pending rows as test inputs
TOOL_ROWS = [
    ("fresh:arcs:sky130_fd_sc_hd__ebufn_2/*", "tool: signoff loads the index as the external load"),
    ("aged:arcs:sky130_fd_sc_hd__ebufn_2/*", "tool: signoff loads the index as the external load"),
]


def held(table_ps: float, direct_ps: float, age: str = "fresh") -> Item:
    corner = BASE if age == "fresh" else f"{BASE}_{age}"
    name = f"sky130_fd_sc_hd__ebufn_2/{corner}/delay/A-Z@!TE_B/rise"
    return Item(name, "sky130_fd_sc_hd__ebufn_2", age, "A-Z", "!TE_B", "cell_rise", 0.1, 0.01, table_ps, table_ps, direct_ps)


def test_items_under_tool_rows_stand():
    print("let a fresh and an aged item that agree stand under their 'tool:' rows")
    assert index_load.item_problems([held(100.0, 101.0), held(100.0, 101.0, "bti")], TOOL_ROWS) == []


def test_item_that_misses_fails_under_a_tool_row():
    print("refuse an item that misses in the project's own run, though a 'tool:' row covers it")
    problems = index_load.item_problems([held(100.0, 106.0)], TOOL_ROWS)
    assert len(problems) == 1 and "misses in the project's own direct run" in problems[0]


@pytest.mark.parametrize(
    "rows",
    [[], [("fresh:arcs:sky130_fd_sc_hd__ebufn_2/*", "the tables are off")], TOOL_ROWS[1:]],
    ids=["no row", "row without tool", "aged row only"],
)
def test_item_without_tool_row_fails(rows):
    print(f"refuse a fresh item under the rows {rows}")
    problems = index_load.item_problems([held(100.0, 101.0)], rows)
    assert len(problems) == 1 and "has no 'tool:' row" in problems[0]


def test_tool_row_on_a_plain_cell_fails():
    print("refuse a 'tool:' arcs row on a cell with no three-state output")
    rows = TOOL_ROWS + [("fresh:arcs:sky130_fd_sc_hd__inv_1/*", "tool: anything")]
    problems = index_load.tool_row_problems(rows, {"sky130_fd_sc_hd__ebufn_2"})
    assert problems == ["fresh:arcs:sky130_fd_sc_hd__inv_1/* is a 'tool:' row on a cell with no three-state output"]


class KeepingRunner:
    """Keep the decks that it is given and run none of them."""

    def __init__(self):
        self.jobs: list[Job] = []

    def run(self, jobs: list[Job]) -> list[SimulationError]:
        self.jobs += jobs
        return [SimulationError(f"{job.label}: not run in this test") for job in jobs]


# Give each age's shifts as the test stress file gives them at 10 years
AGES = {
    "fresh": ageing.Shifts(0.0, 0.0),
    "nbti": ageing.Shifts(0.0, 40.0),
    "pbti": ageing.Shifts(13.3, 0.0),
    "bti": ageing.Shifts(13.3, 40.0),
}


@pytest.mark.parametrize("age", list(AGES))
def test_direct_run_takes_off_the_age_s_own_z(tmp_path, age):
    print(f"plan the direct run of an ebufn_2 A-Z item at the {age} library's first index point", flush=True)
    record, _ = ageing.read_tables(ROOT / "build" / "tables" / BASE / "hvt.json")
    cell = next((cell for cell in record["cells"] if cell["cell"] == "ebufn_2"), None)
    assert cell is not None, "the tables hold no ebufn_2; run make characterize first"
    arc = next(a for a in cell["arcs"] if ageing.arc_label(a) == "A-Z")
    output = cell["outputs"][0]
    shifts = AGES[age]

    # Name the item at the written index point of the age, as signoff names it
    index = float(ageing.aged_tables(record, cell, arc, 0, shifts)["cell_rise"].loads[0])
    own = ageing.own_capacitance(record, output, shifts)
    corner = BASE if age == "fresh" else f"{BASE}_{age}"
    name = f"{cell['name']}/{corner}/delay/A-Z@!TE_B/rise"
    found = Item(name, cell["name"], age, "A-Z", "!TE_B", "cell_rise", arc["slews"][0], index, 0.0)

    # Plan the deck and keep it
    runner = KeepingRunner()
    characterizer = Characterizer(Kit(), record["flavour"], record["corner"], runner, tmp_path)
    with pytest.raises(SimulationError, match="not run in this test"):
        index_load.direct_runs(characterizer, record, [found], AGES)
    job, = runner.jobs
    offsets = re.findall(r"let external = load - (\S+)", job.text)
    assert len(offsets) == 1, f"the deck takes {offsets} off its loads"

    # Hold the deck's external load to the one the stored index simulated
    external = index - float(offsets[0]) * 1e12
    stored = arc["loads"][0] - output["load_offset"]
    print(f"  index {index:.9f} pF, Z {own:.9f} pF, deck takes off {offsets[0]} F: "
          f"external {external:.9f} pF, stored {stored:.9f} pF", flush=True)
    rounding = float(Decimal(1).scaleb(Decimal(offsets[0]).as_tuple().exponent)) / 2 * 1e12
    assert abs(float(offsets[0]) * 1e12 - own) <= rounding + 1e-15
    assert abs(external - stored) <= rounding + 1e-9


@pytest.mark.parametrize("left_out", [False, True], ids=["disable written", "disable left out"])
def test_enable_item_named_as_signoff_names_it(left_out):
    print(f"find the enable arc of an item named as signoff names it with the disable arc {'left out' if left_out else 'written'}")
    enable = {"related_pin": "TE_B", "output": "Z", "timing_type": "three_state_enable", "timing_sense": "negative_unate",
              "states": [{"when": ""}]}
    disable = {"related_pin": "TE_B", "output": "Z", "timing_type": "three_state_disable", "timing_sense": "positive_unate",
               "states": [{"when": ""}]}
    if left_out:
        disable["left_out"] = "left out of every library"
    cell = {"name": "sky130_fd_sc_hd__ebufn_2", "arcs": [enable, disable]}

    # Name the item by its pins alone where the pin pair has one group, and by its kind where it has two
    named, other = ("TE_B-Z", "TE_B-Z~neg") if left_out else ("TE_B-Z~neg", "TE_B-Z")
    found = Item("x", cell["name"], "fresh", named, "", "cell_rise", 0.1, 0.01, 1.0)
    assert index_load.find_arc(cell, found) == (enable, 0)
    with pytest.raises(IndexLoadError, match="no such arc"):
        index_load.find_arc(cell, Item("x", cell["name"], "fresh", other, "", "cell_rise", 0.1, 0.01, 1.0))
