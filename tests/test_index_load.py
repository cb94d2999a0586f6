"""Three-state driver load in OpenSTA"""

from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
from decimal import Decimal
from functools import cache
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from wearpath import ageing
from wearpath.kit import Kit
from wearpath.liberty import SIGNIFICANT_DIGITS, write_library
from wearpath.stress import parse_lifetime, read_stress

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "build" / "lib" / "fresh" / CORNER / "wearpath_hvt.lib"
RECORD = ROOT / "build" / "tables" / CORNER / "hvt.json"

# Age by the stress file and lifetime that the CI build ages by
STRESS = ROOT / "tests" / "cases" / "stress_test.toml"
LIFETIME = "10y"
AGES = (ageing.FRESH, *ageing.AGES)
GENERATOR = "wearpath age (three-state driver load tests)"

# Print capacitances with this many decimals in pF
DIGITS = 9

# Allow this share of a capacitance for OpenSTA, which keeps capacitances as 32-bit
# floats, adds two of them and prints the sum. Four float steps cover all three roundings.
FLOAT_SHARE = 4 * 2.0**-24

# Name the table kinds and the report lines that the test reads
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_EDGE = re.compile(r"(\S+) ([\^v]) -> (\S+) (\^|v|0Z|1Z|Z0|Z1)\Z")
TOTAL = re.compile(r"\|\s+total_output_net_capacitance = (\S+)\Z")
DRIVER = re.compile(r"(\S+) tristate \((\S+)\) (\S+)\Z")
NUMBER = re.compile(r"[0-9][0-9.eE+-]*")
LIMIT = re.compile(r"max capacitance\s+(\S+)\Z")
NET = re.compile(r"capacitance\s+(\S+)\Z")
SLACK = re.compile(r"Slack\s+(\S+) \((MET|VIOLATED)\)\Z")

# Set the load this far either side of a limit in pF, far above OpenSTA's float steps there
ASIDE_PF = 1e-6


def half_step(text: str) -> float:
    """Give half a unit of the last digit of a written number."""
    return float(Decimal(1).scaleb(Decimal(text).as_tuple().exponent)) / 2


def written_rounding(value: float) -> float:
    """Give half a unit of the last digit that the library writer keeps of a number."""
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(value))) - SIGNIFICANT_DIGITS + 1)


def three_state_output(record: dict, where: Path) -> tuple[dict, dict, list[dict]]:
    """Give the first three-state cell of the record, its output and the arcs on that output."""
    for cell in record["cells"]:
        for output in cell["outputs"]:
            if "three_state" in output:
                arcs = [arc for arc in cell["arcs"] if arc["output"] == output["name"]]
                return cell, output, arcs
    raise AssertionError(f"{where} holds no three-state cell")


def library_output(library: Path, cell_name: str, output: str) -> tuple[str, list[list[str]], str]:
    """Give the written capacitance of a cell's output, the load index of each of its tables and its max_capacitance."""
    parsed = parse_liberty(library.read_text())
    cells = [group for group in parsed.get_groups("cell") if str(group.args[0]).strip('"') == cell_name]
    assert len(cells) == 1, f"{library} holds {len(cells)} cells {cell_name}"
    pins = [pin for pin in cells[0].get_groups("pin") if str(pin.args[0]).strip('"') == output]
    assert len(pins) == 1, f"{library} holds {len(pins)} pins {output} of {cell_name}"
    pin = pins[0]
    assert pin.get("three_state") is not None, f"{cell_name}/{output} is not three-state in {library}"
    capacitance = pin.get("capacitance")
    assert capacitance is not None, f"{cell_name}/{output} has no capacitance in {library}"

    # Read the limit
    limit = pin.get("max_capacitance")
    assert limit is not None, f"{cell_name}/{output} has no max_capacitance in {library}"

    # Take the load index of every table with an index
    indexes = []
    for timing in pin.get_groups("timing"):
        for kind in TABLE_KINDS:
            for table in timing.get_groups(kind):
                index = table.get("index_2")
                if index is not None:
                    indexes.append(NUMBER.findall(str(index)))
    assert indexes, f"{cell_name}/{output} has no table with a load index in {library}"
    return str(capacitance), indexes, str(limit)


def netlist(cell: dict, output: str) -> str:
    """Write one instance of the cell with each pin on its own port."""
    pins = list(cell["inputs"]) + [output]
    lines = [f"module one ({', '.join(pin.lower() for pin in pins)});"]
    lines += [f"    input {pin.lower()};" for pin in cell["inputs"]]
    lines += [f"    output {output.lower()};"]
    connections = ", ".join(f".{pin}({pin.lower()})" for pin in pins)
    lines += [f"    {cell['name']} driver ({connections});", "endmodule"]
    return "\n".join(lines) + "\n"


def run_sta(
    folder: Path, library: Path, cell: dict, output: str, external: float, name: str, reports: list[str]
) -> list[str]:
    """Load the driven port of one instance by an external load, run OpenSTA's reports and give its lines."""
    (folder / "one.v").write_text(netlist(cell, output))
    script = [
        f"read_liberty {{{library}}}",
        "read_verilog one.v",
        "link_design one",
        f"set_load {external!r} [get_ports {output.lower()}]",
        *reports,
    ]
    (folder / f"{name}.tcl").write_text("\n".join(script) + "\n")

    # Run OpenSTA
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    run = subprocess.run(
        [sta, "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=folder, capture_output=True, text=True, timeout=120
    )
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, f"sta ended with {run.returncode}, see {folder / f'{name}.log'}"
    problems = [line for line in (run.stdout + run.stderr).splitlines() if line.startswith(("Warning", "Error"))]
    assert not problems, problems
    return [line.strip() for line in run.stdout.splitlines()]


def loads_in_sta(
    folder: Path, library: Path, cell: dict, output: str, external: float
) -> tuple[float, float, dict[str, set[float]]]:
    """Set an external load on the driven port and give OpenSTA's net total, driver pin capacitance and delay loads.

    The delay loads are the total_output_net_capacitance of each edge of each arc in
    report_dcalc, which is the load that the delay calculation looks up.
    """
    reports = [f"report_net -digits {DIGITS} {output.lower()}"]
    reports += [f"report_dcalc -from driver/{pin} -to driver/{output} -digits {DIGITS}" for pin in cell["inputs"]]
    lines = run_sta(folder, library, cell, output, external, "load", reports)

    # Read the net total and the driver pin
    totals = [float(line.split(":")[1]) for line in lines if line.startswith("Total capacitance:")]
    assert len(totals) == 1, f"report_net gave {len(totals)} total capacitance lines"
    drivers = [DRIVER.match(line) for line in lines if DRIVER.match(line)]
    assert len(drivers) == 1, f"report_net gave {len(drivers)} tristate driver lines"
    assert drivers[0].group(1) == f"driver/{output}" and drivers[0].group(2) == cell["name"]

    # Read the load of each delay calculation edge
    delay_loads: dict[str, set[float]] = {}
    edge = None
    for line in lines:
        if DELAY_EDGE.match(line):
            edge = line
        found = TOTAL.match(line)
        if found:
            assert edge is not None, f"report_dcalc gave a load before any edge: {line}"
            delay_loads.setdefault(edge, set()).add(float(found.group(1)))
    return totals[0], float(drivers[0].group(3)), delay_loads


def limit_in_sta(folder: Path, library: Path, cell: dict, output: str, external: float) -> tuple[float, float, str]:
    """Set an external load on the driven port and give OpenSTA's max_capacitance check of the driver.

    That is the limit, the capacitance that OpenSTA holds against it and the verdict.
    """
    reports = [f"report_check_types -max_capacitance -verbose -digits {DIGITS}"]
    lines = run_sta(folder, library, cell, output, external, "limit", reports)

    # Read the one pin's limit, capacitance and verdict
    pins = [line for line in lines if line.startswith("Pin ")]
    assert len(pins) == 1 and pins[0].startswith(f"Pin driver/{output} "), f"the check names the pins {pins}"
    limits = [float(found.group(1)) for found in map(LIMIT.match, lines) if found]
    nets = [float(found.group(1)) for found in map(NET.match, lines) if found]
    slacks = [found.group(2) for found in map(SLACK.match, lines) if found]
    assert len(limits) == len(nets) == len(slacks) == 1, f"the check gave {limits}, {nets} and {slacks}"
    return limits[0], nets[0], slacks[0]


@cache
def read_driver(record_path: Path = RECORD, library: Path = LIBRARY) -> tuple[dict, dict, list[dict], str, list[str]]:
    """Read the three-state cell from the record and the library, failing when either is missing."""
    print(f"read {record_path}", flush=True)
    assert record_path.is_file(), f"{record_path} is missing; run characterize with ebufn_2 first"
    assert library.is_file(), f"{library} is missing; run characterize with ebufn_2 first"
    record, _ = ageing.read_tables(record_path)
    cell, output, arcs = three_state_output(record, record_path)
    assert arcs, f"{cell['name']}/{output['name']} has no arc in {record_path}"
    assert "load_offset" in output, f"{cell['name']}/{output['name']} has no load_offset in {record_path}"
    print(f"  {cell['name']}/{output['name']}, load_offset {output['load_offset']} pF, {len(arcs)} arcs", flush=True)

    print(f"read {library}", flush=True)
    capacitance, indexes, _ = library_output(library, cell["name"], output["name"])
    firsts = [index[0] for index in indexes]
    print(f"  written capacitance {capacitance} pF, {len(firsts)} tables with a load index", flush=True)
    return cell, output, arcs, capacitance, firsts


def allowance(value: float) -> float:
    """Give OpenSTA's float and printing error of a capacitance in pF."""
    return FLOAT_SHARE * abs(value) + 0.5 * 10.0**-DIGITS


def edge_marks(library: Path, cell_name: str, output: str) -> set[str]:
    """Give the delay calculation edges that the library's groups on the output give, 0Z and 1Z only with a disable group."""
    marks = {"^", "v", "Z0", "Z1"}
    if "three_state_disable" in library_cell_text(library, cell_name):
        marks |= {"0Z", "1Z"}
    return marks


def library_cell_text(library: Path, cell_name: str) -> str:
    """Give the text of one cell group of a library, up to the next cell."""
    text = library.read_text()
    start = text.index(f'cell ("{cell_name}")')
    end = text.find("cell (", start + 1)
    return text[start:] if end < 0 else text[start:end]


def load_problems(
    total: float, pin: float, delay_loads: dict[str, set[float]], external: float, capacitance: str, index: float,
    marks: set[str] = frozenset({"^", "v", "Z0", "Z1", "0Z", "1Z"}),
) -> list[str]:
    """Name each way in which OpenSTA's loads miss the external load plus the written output capacitance."""
    problems = []
    written = float(capacitance)
    expected = external + written

    # Hold the driver pin and the net total to the library
    if abs(pin - written) > allowance(written):
        problems.append(f"the driver pin is {pin:.9f} pF, but the library writes {capacitance} pF")
    if abs(total - expected) > allowance(expected):
        problems.append(f"the net total is {total:.9f} pF, expected {expected:.9f} pF")

    # Hold every edge of every arc to the same load
    missing = set(marks) - {edge.split()[-1] for edge in delay_loads}
    if missing:
        problems.append(f"report_dcalc lacks the edges {', '.join(sorted(missing))}")
    for edge, values in sorted(delay_loads.items()):
        for value in sorted(values):
            if abs(value - expected) > allowance(expected):
                problems.append(f"{edge} looks up {value:.9f} pF, expected {expected:.9f} pF")

    # Hold the load to the index, within the written capacitance's and index's rounding
    if abs(total - index) > half_step(capacitance) + written_rounding(index) + allowance(expected):
        problems.append(f"the net total is {total:.9f} pF, but the index is {index} pF")
    return problems


def check_load(tmp_path: Path, index: float, what: str) -> None:
    """Set the external load that the deck simulated at one index and hold OpenSTA's load to it."""
    cell, output, arcs, capacitance, firsts = read_driver()
    external = index - output["load_offset"]
    print(f"{what}: index {index} pF, external load {external:.9f} pF", flush=True)
    assert external > 0.0, f"the index {index} pF is not above the load_offset {output['load_offset']} pF"

    # Ask OpenSTA
    total, pin, delay_loads = loads_in_sta(tmp_path, LIBRARY, cell, output["name"], external)
    print(f"  sta net total {total:.9f} pF, driver pin {pin:.9f} pF", flush=True)
    print(f"  expected {external + float(capacitance):.9f} pF, index {index} pF", flush=True)
    print(f"  {len(delay_loads)} delay calculation edges: {', '.join(sorted(delay_loads))}", flush=True)
    assert load_problems(total, pin, delay_loads, external, capacitance, index, edge_marks(LIBRARY, cell["name"], output["name"])) == []


def test_first_index_point(tmp_path):
    cell, output, arcs, capacitance, firsts = read_driver()
    index = arcs[0]["loads"][0]

    print("check that every table starts at the same index, half a femtofarad above the output", flush=True)
    assert {arc["loads"][0] for arc in arcs} == {index}
    for first in firsts:
        assert abs(float(first) - index) <= half_step(first), f"a table of {LIBRARY} starts at {first}, not {index}"
    assert abs(index - (output["load_offset"] + 0.0005)) <= half_step(firsts[0])

    check_load(tmp_path, index, "first index point")


def test_heavier_index_point(tmp_path):
    cell, output, arcs, capacitance, firsts = read_driver()
    index = max(arc["loads"][-1] for arc in arcs)
    assert index > arcs[0]["loads"][0]
    check_load(tmp_path, index, "heaviest index point")


def test_missing_or_plain_inputs_fail(tmp_path):
    print("name a record and a library that do not exist", flush=True)
    with pytest.raises(AssertionError, match="is missing"):
        read_driver(tmp_path / "nokit.json", LIBRARY)
    with pytest.raises(AssertionError, match="is missing"):
        read_driver(RECORD, tmp_path / "nokit.lib")

    print("read a record without its three-state cell", flush=True)
    record = json.loads(RECORD.read_text())
    record["cells"] = [cell for cell in record["cells"] if all("three_state" not in pin for pin in cell["outputs"])]
    assert record["cells"], f"{RECORD} holds no plain cell"
    plain = tmp_path / "plain.json"
    plain.write_text(json.dumps(record))
    with pytest.raises(AssertionError, match="holds no three-state cell"):
        read_driver(plain, LIBRARY)

    print("read a library without the three-state cell", flush=True)
    text = LIBRARY.read_text()
    cell = read_driver()[0]["name"]
    cut = tmp_path / "cut.lib"
    cut.write_text(text.replace(f'cell ("{cell}")', 'cell ("nokit_cell")'))
    with pytest.raises(AssertionError, match=f"holds 0 cells {cell}"):
        read_driver(RECORD, cut)


def test_load_limits():
    edges = ("A ^ -> Z ^", "A v -> Z v", "TE_B ^ -> Z 0Z", "TE_B ^ -> Z 1Z", "TE_B v -> Z Z0", "TE_B v -> Z Z1")
    capacitance, index = "0.00317514", 0.003675
    external = index - 0.0031751444
    expected = external + float(capacitance)
    step = allowance(expected)

    def loads(value: float) -> dict[str, set[float]]:
        return {edge: {value} for edge in edges}

    print("pass exact loads and loads just inside the allowance on both sides", flush=True)
    assert load_problems(expected, float(capacitance), loads(expected), external, capacitance, index) == []
    for sign in (1, -1):
        near = expected + sign * 0.9 * step
        assert load_problems(near, float(capacitance), loads(near), external, capacitance, index) == []

    print("fail a net total and a delay load just past the allowance on both sides", flush=True)
    for sign in (1, -1):
        far = expected + sign * 1.1 * step
        found = load_problems(far, float(capacitance), loads(expected), external, capacitance, index)
        assert found == [f"the net total is {far:.9f} pF, expected {expected:.9f} pF"]
        found = load_problems(expected, float(capacitance), loads(far), external, capacitance, index)
        assert len(found) == len(edges)
        assert found[0] == f"{edges[0]} looks up {far:.9f} pF, expected {expected:.9f} pF"

    print("fail a total without the driver pin, a lost edge and an index past the written rounding", flush=True)
    found = load_problems(external, 0.0, loads(expected), external, capacitance, index)
    assert found[0] == f"the driver pin is 0.000000000 pF, but the library writes {capacitance} pF"
    assert found[1] == f"the net total is {external:.9f} pF, expected {expected:.9f} pF"
    fewer = {edge: {expected} for edge in edges if not edge.endswith("0Z")}
    found = load_problems(expected, float(capacitance), fewer, external, capacitance, index)
    assert found == ["report_dcalc lacks the edges 0Z"]
    shifted = index + half_step(capacitance) + written_rounding(index) + 1.1 * step
    found = load_problems(expected, float(capacitance), loads(expected), external, capacitance, shifted)
    assert found == [f"the net total is {expected:.9f} pF, but the index is {shifted} pF"]

    print("fail an aged index that was not moved by the change of Z's capacitance", flush=True)
    aged = "0.00310543"
    external = index - 0.0031751444
    expected = external + float(aged)
    found = load_problems(expected, float(aged), loads(expected), external, aged, index)
    assert found == [f"the net total is {expected:.9f} pF, but the index is {index} pF"]
    moved = index - 0.0031751444 + 0.0031054311
    assert load_problems(expected, float(aged), loads(expected), external, aged, moved) == []


def test_written_rounding():
    print("give half a unit of the sixth significant digit", flush=True)
    assert written_rounding(0.00360543) == pytest.approx(5e-9, rel=1e-12)
    assert written_rounding(0.128130) == pytest.approx(5e-7, rel=1e-12)
    assert written_rounding(0.0999999) == pytest.approx(5e-8, rel=1e-12)


@pytest.fixture(scope="module")
def written_libraries(tmp_path_factory) -> dict[str, Path]:
    """Write the three-state cell alone at every age with the library writer, from the build's tables."""
    cell = read_driver()[0]
    record, _ = ageing.read_tables(RECORD)
    header = Kit().header(CORNER)
    stress, seconds = read_stress(STRESS), parse_lifetime(LIFETIME)
    models = ageing.polarity_models(record)
    folder = tmp_path_factory.mktemp("ages")
    found = {}
    for age in AGES:
        shifts = ageing.Shifts(0.0, 0.0)
        if age != ageing.FRESH:
            shifts = ageing.age_shifts(age, models, stress, seconds, header.voltage * 1000.0)
        path = folder / f"{age}.lib"
        write_library(path, "wearpath_hvt", header, ageing.cell_models(record, shifts, {cell["name"]}), GENERATOR)
        print(f"wrote {cell['name']} {age} at {shifts.nmos_mv:.4g} and {shifts.pmos_mv:.4g} mV to {path}", flush=True)
        found[age] = path
    return found


def age_library(source: str, age: str, written: dict[str, Path]) -> Path:
    """Name the library of one age, as the writer writes it in the test or as the build holds it."""
    library = written[age] if source == "written" else ROOT / "build" / "lib" / age / CORNER / "wearpath_hvt.lib"
    assert library.is_file(), f"{library} is missing; run the age stage first"
    return library


@pytest.mark.parametrize("age", AGES)
@pytest.mark.parametrize("source", ("written", "built"))
def test_every_age_looks_z_up_at_its_simulated_load(tmp_path, written_libraries, source, age):
    cell, output, arcs, _, _ = read_driver()
    library = age_library(source, age, written_libraries)
    capacitance, indexes, _ = library_output(library, cell["name"], output["name"])
    print(f"{source} {age} library: Z capacitance {capacitance} pF, {len(indexes)} tables", flush=True)

    # Pair the first and the heaviest stored index with the written one
    firsts = {index[0] for index in indexes}
    assert len(firsts) == 1, f"the Z tables of {library} start at {sorted(firsts)}"
    pairs = (
        (arcs[0]["loads"][0], firsts.pop()),
        (max(arc["loads"][-1] for arc in arcs), max((index[-1] for index in indexes), key=float)),
    )

    # Load Z by the external load that the decks simulated at each
    for stored, written in pairs:
        external = stored - output["load_offset"]
        print(f"  stored index {stored} pF, external load {external:.9f} pF, written index {written} pF", flush=True)

        # Ask OpenSTA and hold its load to the written index point
        total, pin, delay_loads = loads_in_sta(tmp_path, library, cell, output["name"], external)
        print(f"  sta net total {total:.9f} pF, driver pin {pin:.9f} pF", flush=True)
        marks = edge_marks(library, cell["name"], output["name"])
        assert load_problems(total, pin, delay_loads, external, capacitance, float(written), marks) == []


@pytest.mark.parametrize("age", AGES)
@pytest.mark.parametrize("source", ("written", "built"))
def test_every_age_limits_z_at_the_same_external_load(tmp_path, written_libraries, source, age):
    cell, output, _, _, _ = read_driver()
    library = age_library(source, age, written_libraries)
    capacitance, _, limit = library_output(library, cell["name"], output["name"])
    external = output["max_capacitance"] - output["load_offset"]
    print(f"{source} {age} library: max_capacitance {limit} pF, Z capacitance {capacitance} pF", flush=True)
    print(f"  fresh limit on the external load {external:.9f} pF", flush=True)

    # Set the load just under and just over the fresh limit
    for side, verdict in ((-1.0, "MET"), (1.0, "VIOLATED")):
        load = external + side * ASIDE_PF
        found, net, said = limit_in_sta(tmp_path, library, cell, output["name"], load)
        print(f"  load {load:.9f} pF: sta holds {net:.9f} pF against {found:.9f} pF, {said}", flush=True)
        assert abs(found - float(limit)) <= allowance(found)
        assert abs(net - (load + float(capacitance))) <= allowance(net)
        assert said == verdict
