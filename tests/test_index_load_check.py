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
        index_load.direct_runs(characterizer, record, index_load.resolve(record, [found], AGES), AGES)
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


# Command

TABLES = ROOT / "build" / "tables" / BASE / "hvt.json"
CHECK_RESULT = ROOT / "build" / "sensitivity" / BASE / "hvt" / "check" / "result.json"

# Give a passing ebufn_2 item and a missed inv_1 item, neither of which the check simulates, as test inputs
PASSED = {**DELAY, "status": "pass"}
PLAIN = {**DELAY, "name": "sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/rise"}


@pytest.fixture
def build(tmp_path) -> Path:
    """Copy the built tables and the sensitivity check's result into a build folder with no cache."""
    folder = tmp_path / "build"
    for source in (TABLES, CHECK_RESULT):
        assert source.is_file(), f"{source} is missing; run make test first"
        target = folder / source.relative_to(ROOT / "build")
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(source.read_bytes())
    return folder


def report_file(folder: Path, items, name: str = "report.json") -> Path:
    """Write a signoff report that holds the given arcs items."""
    path = folder / name
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


def run_check(build: Path, arguments: list, capsys) -> tuple[int, str, str]:
    """Run the command on the build folder and give its exit code, stdout and stderr."""
    status = index_load.main([str(word) for word in arguments] + ["--build", str(build)])
    captured = capsys.readouterr()
    print(f"  exit {status}\n  stdout: {captured.out.strip()}\n  stderr: {captured.err.strip()}", flush=True)
    return status, captured.out, captured.err


def refusal(build: Path, arguments: list, capsys) -> str:
    """Run the command, expect a refusal in one line before any deck runs, and give that line."""
    status, out, err = run_check(build, arguments, capsys)
    assert status == 2
    assert "Traceback" not in err
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("index load: ")
    assert "index load:" not in out
    assert not (build / "run").exists() and not (build / "index_load").exists()
    return lines[0]


def test_load_below_z_is_refused(build, tmp_path, capsys):
    print("refuse an item at 0.5 fF, below Z's own capacitance, naming the report and the item", flush=True)
    item = {**DELAY, "text": DELAY["text"].replace("load 18.93 fF", "load 0.5 fF")}
    report = report_file(tmp_path, [item])
    line = refusal(build, [report], capsys)
    assert line.startswith(f"index load: {report}: {DELAY['name']}: the load 0.5 fF is at or below Z's own capacitance")


def test_load_at_z_is_refused_and_just_past_it_is_taken():
    print("refuse an item at exactly Z's capacitance, and take one just past it", flush=True)
    record, _ = ageing.read_tables(TABLES)
    cell = index_load.three_state_cells(record)["sky130_fd_sc_hd__ebufn_2"]
    offset = cell["outputs"][0]["load_offset"]
    ages = {ageing.FRESH: ageing.Shifts(0.0, 0.0)}
    at = index_load.parse_item(DELAY, BASE, "report.json")
    at.load_pf = offset
    with pytest.raises(IndexLoadError, match="at or below Z's own capacitance"):
        index_load.resolve(record, [at], ages)
    past = index_load.parse_item(DELAY, BASE, "report.json")
    past.load_pf = offset * (1 + 1e-9)
    resolved = index_load.resolve(record, [past], ages)
    print(f"  Z's capacitance {offset * 1000:g} fF; just past it the table gives {past.table_ps:.2f} ps", flush=True)
    assert [found[0] for found in resolved] == [past]


def test_missing_report_is_refused(build, tmp_path, capsys):
    print("refuse a report that does not exist", flush=True)
    missing = tmp_path / "none.json"
    line = refusal(build, [missing], capsys)
    assert line.startswith(f"index load: {missing}: cannot read")


@pytest.mark.parametrize("text", ["", json.dumps({"checks": {"arcs": {"items": []}}})], ids=["empty file", "no items"])
def test_empty_report_is_refused(text, build, tmp_path, capsys):
    print(f"refuse a report of {text!r}", flush=True)
    report = tmp_path / "report.json"
    report.write_text(text)
    line = refusal(build, [report], capsys)
    assert line.startswith(f"index load: {report}: ")


def test_report_named_twice_is_refused(build, tmp_path, capsys):
    print("refuse one report named twice", flush=True)
    report = report_file(tmp_path, [DELAY])
    line = refusal(build, [report, report], capsys)
    assert line == f"index load: the report {report} is named twice"


def test_copied_report_is_refused(build, tmp_path, capsys):
    print("refuse two reports that hold the same missed item", flush=True)
    first = report_file(tmp_path, [DELAY], "first.json")
    second = report_file(tmp_path, [DELAY], "second.json")
    line = refusal(build, [first, second], capsys)
    assert line == f"index load: {second}: {DELAY['name']} is also in {first}, so it would count twice"


@pytest.mark.parametrize(
    "entry, expected",
    [
        ({"status": "fail", "text": DELAY["text"]}, "arcs item 1 has the name None, not a non-empty string"),
        ({**DELAY, "name": 5}, "arcs item 1 has the name 5, not a non-empty string"),
        ({**DELAY, "name": ""}, "arcs item 1 has the name '', not a non-empty string"),
        ("not an item", "arcs item 1 is a str, not an object"),
        ({"name": DELAY["name"], "text": DELAY["text"]}, f"{DELAY['name']} has the status None, not a string"),
    ],
    ids=["no name", "number as name", "empty name", "not an object", "no status"],
)
def test_unreadable_item_is_refused(entry, expected, build, tmp_path, capsys):
    print(f"refuse the report whose second item is {entry!r}", flush=True)
    report = report_file(tmp_path, [PASSED, entry])
    line = refusal(build, [report], capsys)
    assert line == f"index load: {report}: {expected}"


def test_check_of_nothing_fails(build, tmp_path, capsys):
    print("fail a report whose only missed item is on a cell without a three-state output", flush=True)
    report = report_file(tmp_path, [PASSED, PLAIN])
    stale = build / "index_load" / BASE / "hvt" / "result.json"
    stale.parent.mkdir(parents=True)
    stale.write_text('{"items": []}\n')
    status, out, err = run_check(build, [report], capsys)
    assert status == 1 and err == ""
    assert out.splitlines()[-1] == (
        "index load: FAIL the reports hold no missed item of sky130_fd_sc_hd__ebufn_2, so the check checked nothing "
        "and wrote no result"
    )
    assert not stale.exists() and not (build / "run").exists()


def test_result_is_written_by_rename(tmp_path, monkeypatch):
    print("write a result, then break the next write halfway and keep the first whole", flush=True)
    path = tmp_path / "result.json"
    index_load.write_result(path, "ab" * 32, [item(101.0, 100.0, "first")])
    written = path.read_text()
    assert [found["name"] for found in json.loads(written)["items"]] == ["first"]
    assert list(tmp_path.iterdir()) == [path]

    original = Path.write_text

    def write_half(self, text, *args, **kwargs):
        original(self, text[: len(text) // 2], *args, **kwargs)
        raise OSError("no space left on the device")

    monkeypatch.setattr(Path, "write_text", write_half)
    with pytest.raises(OSError):
        index_load.write_result(path, "cd" * 32, [item(101.0, 100.0, "second")])
    assert path.read_text() == written


@pytest.mark.parametrize(
    "arguments, expected",
    [
        (["--jobs", "0"], "index load: argument --jobs: must be at least 1, not 0"),
        (["--jobs", "-1"], "index load: argument --jobs: must be at least 1, not -1"),
        (["--kit", "nokit"], "index load: kit nokit not found: "),
        (["--corner", "tt_nocorner"], "index load: unknown corner 'tt_nocorner' (known: "),
        (["--flavour", "novt"], "index load: unknown flavour 'novt' (known: hvt, svt, lvt)"),
    ],
    ids=["jobs 0", "jobs -1", "unknown kit", "unknown corner", "unknown flavour"],
)
def test_bad_option_is_refused(arguments, expected, build, tmp_path, capsys):
    print(f"refuse {' '.join(arguments)}", flush=True)
    report = report_file(tmp_path, [DELAY])
    line = refusal(build, [report, *arguments], capsys)
    assert line.startswith(expected)


def test_unset_pdk_root_is_refused(build, tmp_path, capsys, monkeypatch):
    print("refuse a run with PDK_ROOT unset", flush=True)
    monkeypatch.delenv("PDK_ROOT")
    line = refusal(build, [report_file(tmp_path, [DELAY])], capsys)
    assert line == "index load: PDK_ROOT is not set. Set it to the folder that holds sky130A, for example /opt/pdk"


@pytest.mark.parametrize(
    "old, new, what",
    [
        ("load 18.93 fF", "load . fF", "load '.'"),
        ("slew 539.6 ps", "slew 1e999 ps", "slew 1e999"),
        ("slew 539.6 ps", "slew 0 ps", "slew 0 ps"),
    ],
    ids=["dot", "overflow", "zero slew"],
)
def test_number_that_does_not_read_is_refused(old, new, what, build, tmp_path, capsys):
    print(f"refuse an item whose text gives {new}", flush=True)
    report = report_file(tmp_path, [{**DELAY, "text": DELAY["text"].replace(old, new)}])
    line = refusal(build, [report], capsys)
    assert line.startswith(f"index load: {report}: {DELAY['name']}: the {what} is not")


def test_shifts_that_are_strings_are_refused(build, tmp_path, capsys):
    print("refuse a sensitivity result whose nbti shifts are strings", flush=True)
    path = build / CHECK_RESULT.relative_to(ROOT / "build")
    result = json.loads(path.read_text())
    result["shifts_mv"]["nbti"] = ["0", "40"]
    path.write_text(json.dumps(result))
    line = refusal(build, [report_file(tmp_path, [DELAY])], capsys)
    assert line == f"index load: {path}: shifts_mv of nbti is ['0', '40'], not two finite numbers in mV"


@pytest.mark.parametrize("share", [0.0, 0.5], ids=["empty", "truncated"])
def test_unreadable_check_result_is_refused(share, build, tmp_path, capsys):
    print(f"refuse a sensitivity result cut to {share:.0%} of its length", flush=True)
    path = build / CHECK_RESULT.relative_to(ROOT / "build")
    text = path.read_text()
    path.write_text(text[: int(len(text) * share)])
    line = refusal(build, [report_file(tmp_path, [DELAY])], capsys)
    assert line.startswith(f"index load: {path}: the sensitivity check result is garbled (")


def test_report_without_arcs_check_names_the_file(build, tmp_path, capsys):
    print("refuse a report with no arcs check, naming it", flush=True)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"liberty": {}}}))
    line = refusal(build, [report], capsys)
    assert line == f"index load: {report}: the report has no arcs check with items"
