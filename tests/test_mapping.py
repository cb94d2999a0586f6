"""Mapping check tests"""

from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wearpath import mapping

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "tests" / "cases" / "mapping_test.lib"

NAND = "sky130_fd_sc_hd__nand2_1"
INVERTER = "sky130_fd_sc_hd__inv_1"
BUFFER = "sky130_fd_sc_hd__buf_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"

# Give the made-up tables of a three-state buffer, each as its two rows of the mapping_t1
# template, with the delays of the three arcs set apart so that a report tells them apart
THREE_STATE_GROUPS = (
    ("A", "positive_unate", "combinational", "!TE_B", {
        "cell_rise": ((0.0812, 0.4537), (0.1468, 0.5391)),
        "cell_fall": ((0.0921, 0.3142), (0.1633, 0.3875)),
        "rise_transition": ((0.0213, 0.5236), (0.0334, 0.5412)),
        "fall_transition": ((0.0171, 0.2918), (0.0262, 0.3107)),
    }),
    ("TE_B", "negative_unate", "three_state_enable", "", {
        "cell_rise": ((0.1114, 0.4846), (0.1721, 0.5522)),
        "cell_fall": ((0.1216, 0.3513), (0.1905, 0.4127)),
        "rise_transition": ((0.0232, 0.5318), (0.0351, 0.5506)),
        "fall_transition": ((0.0194, 0.3021), (0.0283, 0.3219)),
    }),
    ("TE_B", "positive_unate", "three_state_disable", "", {
        "cell_rise": ((0.0511, 0.0614), (0.1103, 0.1207)),
        "cell_fall": ((0.0472, 0.0573), (0.1016, 0.1112)),
        "rise_transition": None,
        "fall_transition": None,
    }),
)


def group_end(text: str, start: int) -> int:
    """Give the index just past the line that closes the group opened at start."""
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text.index("\n", index) + 1
    raise ValueError("the group is not closed")


def without_timing(text: str, cell: str, pin: str) -> str:
    """Remove the timing group of one input pin of one cell."""
    where = text.index(f'cell ("{cell}")')
    start = text.index(f'            timing () {{\n                related_pin : "{pin}" ;', where)
    return text[:start] + text[group_end(text, start):]


def without_tables(text: str, cell: str, kinds: tuple[str, ...]) -> str:
    """Remove the named tables from the first timing group of one cell."""
    where = text.index(f'cell ("{cell}")')
    for kind in kinds:
        start = text.index(f"                {kind} (mapping_t1) {{", where)
        text = text[:start] + text[group_end(text, start):]
    return text


def without_cell(text: str, cell: str) -> str:
    """Remove one cell group and the blank line above it."""
    start = text.index(f'    cell ("{cell}")')
    return text[: start - 1] + text[group_end(text, start):]


def without_group(text: str, cell: str, timing_type: str) -> str:
    """Remove the timing group of one timing type from one cell."""
    where = text.index(f'cell ("{cell}")')
    start = text.rindex("            timing () {", where, text.index(f"timing_type : {timing_type} ;", where))
    return text[:start] + text[group_end(text, start):]


def table_text(kind: str, rows) -> list[str]:
    """Write one table of the three-state buffer, or a zero scalar when rows is None."""
    pad = " " * 16
    if rows is None:
        return [f"{pad}{kind} (scalar) {{", f'{pad}    values ("0");', f"{pad}}}"]
    first, second = (", ".join(str(value) for value in row) for row in rows)
    return [
        f"{pad}{kind} (mapping_t1) {{",
        f'{pad}    index_1 ("0.01, 1.5");',
        f'{pad}    index_2 ("0.0005, 0.18");',
        f'{pad}    values ("{first}", \\',
        f'{pad}        "{second}");',
        f"{pad}}}",
    ]


def with_three_state(text: str) -> str:
    """Add a three-state buffer with made-up values, laid out as wearpath writes ebufn_2, to the test library."""
    buffer = text.index(f'    cell ("{BUFFER}")')
    supplies = text[text.index("        pg_pin (VGND)", buffer):text.index("        pin (A)", buffer)]
    lines = ["", f'    cell ("{EBUFN}") {{', "        area : 10.01 ;", supplies.rstrip("\n")]

    # Write the inputs
    for pin, capacitance in (("A", "0.00176"), ("TE_B", "0.00342")):
        lines += [
            f"        pin ({pin}) {{",
            "            direction : input ;",
            f"            capacitance : {capacitance} ;",
            "            related_power_pin : VPWR ;",
            "            related_ground_pin : VGND ;",
            "        }",
        ]

    # Write the output and its three groups
    lines += [
        "        pin (Z) {",
        "            direction : output ;",
        '            function : "(A)" ;',
        '            three_state : "(TE_B)" ;',
        "            capacitance : 0.00318 ;",
        "            max_capacitance : 0.18 ;",
        "            related_power_pin : VPWR ;",
        "            related_ground_pin : VGND ;",
    ]
    for pin, sense, timing_type, when, tables in THREE_STATE_GROUPS:
        lines += [
            "            timing () {",
            f'                related_pin : "{pin}" ;',
            f"                timing_sense : {sense} ;",
            f"                timing_type : {timing_type} ;",
        ]
        if when:
            lines += [f'                when : "{when}" ;', "                sdf_cond : \"TE_B == 1'b0\" ;"]
        for kind, rows in tables.items():
            lines += table_text(kind, rows)
        lines.append("            }")
    lines += ["        }", "    }"]

    # Put the cell before the library's closing brace
    end = text.rindex("}")
    return text[:end] + "\n".join(lines) + "\n" + text[end:]


def variant(tmp_path: Path, name: str, text: str) -> Path:
    """Write a changed copy of the test library."""
    path = tmp_path / name
    path.write_text(text)
    return path


def check(arguments: list[str], capsys) -> tuple[int, list[str]]:
    """Run the check in this process and give its exit code and printed lines."""
    # Show the test's own progress before the check's lines are captured
    earlier = capsys.readouterr()
    with capsys.disabled():
        print(earlier.out + earlier.err, end="", flush=True)

    # Run the check
    code = mapping.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    lines = (captured.out + captured.err).splitlines()
    with capsys.disabled():
        for line in lines:
            print(f"  | {line}", flush=True)
    return code, lines


def failures(lines: list[str]) -> list[str]:
    """Give the FAIL lines."""
    return [line for line in lines if line.startswith("mapping: FAIL")]


def pin_check(cell: str, pin: str, output: str, instance: str) -> mapping.PinCheck:
    """Make one pin check as the netlist names it."""
    return mapping.PinCheck(cell, pin, output, instance)


# Give a clean pin path report of one inverter
INVERTER_CHECKS = [pin_check(INVERTER, "A", "Y", "u1")]
INVERTER_REPORT = """linked mapping_cells 1 instances
path u1_A u1_Y any none rise ^ 1.959403820e-11 u1_A u1/A u1/Y u1_Y
path u1_A u1_Y any none fall v 1.451958345e-11 u1_A u1/A u1/Y u1_Y
checked 2
"""

# Give the pin path report of the three-state buffer of the test library, as OpenSTA 3.1.0
# printed it for instance u5
THREE_STATE_CELL = mapping.Cell(EBUFN, ["A", "TE_B"], {"Z": ["A"]}, {"Z": ("TE_B", 0)}, {"Z"})
THREE_STATE_CHECKS = mapping.output_checks(THREE_STATE_CELL, "Z", ["A"], "u5")
THREE_STATE_REPORT = """linked mapping_cells 1 instances
path u5_A u5_Z any u5_TE_B=0 rise ^ 8.631930587e-11 u5_A u5/A u5/Z u5_Z
path u5_A u5_Z any u5_TE_B=0 fall v 9.493797415e-11 u5_A u5/A u5/Z u5_Z
nopath u5_A u5_Z any u5_TE_B=1 rise
nopath u5_A u5_Z any u5_TE_B=1 fall
path u5_TE_B u5_Z fall none rise ^ 1.165639391e-10 u5_TE_B u5/TE_B u5/Z u5_Z
path u5_TE_B u5_Z fall none fall v 1.245678283e-10 u5_TE_B u5/TE_B u5/Z u5_Z
path u5_TE_B u5_Z rise none rise ^ 5.085645793e-11 u5_TE_B u5/TE_B u5/Z u5_Z
path u5_TE_B u5_Z rise none fall v 4.698574863e-11 u5_TE_B u5/TE_B u5/Z u5_Z
checked 8
"""
DISABLE_NOTE = f"{EBUFN} pin TE_B rising (three_state_disable) to Z: 0 to Z 50.9 ps, 1 to Z 47.0 ps"


# Give a clean timing report of the mapped adder
TIMING_REPORT = """linked adder4 45 instances
arrival sum[3] ^ 3.937493664e-10 b[0]
arrival sum[2] ^ 3.225828493e-10 b[0]
arrival sum[1] ^ 2.512552666e-10 b[0]
arrival sum[0] ^ 1.856644283e-10 b[0]
arrival cout ^ 3.741016663e-10 b[0]
timed 5
"""


def test_test_library_passes(tmp_path):
    print("run the command line on the test library, with an output folder named from the working folder", flush=True)
    output = tmp_path / "mapping"
    result = subprocess.run(
        [sys.executable, "-m", "wearpath.mapping", str(LIBRARY), "--output", "mapping"],
        cwd=tmp_path, capture_output=True, text=True,
    )
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  | {line}", flush=True)
    assert result.returncode == 0
    assert result.stderr == ""
    assert not failures(result.stdout.splitlines())

    print("check the summary line", flush=True)
    summary = [line for line in result.stdout.splitlines() if line.startswith(f"mapping: {LIBRARY}: cells")]
    assert len(summary) == 1
    assert summary[0].startswith(f"mapping: {LIBRARY}: cells 4, pins checked 6, mapped cells ")
    assert summary[0].endswith(" ps, passed")
    assert result.stdout.splitlines()[-1] == "mapping: 1 library passed; report in mapping/report.txt"

    print("check the report, the pin paths and the mapped netlist", flush=True)
    report = (output / "report.txt").read_text()
    assert summary[0].removeprefix("mapping: ") in report
    assert report.splitlines()[-1] == "1 library passed"
    paths = (output / "mapping_test" / "pin_paths.log").read_text().splitlines()
    assert len([line for line in paths if line.startswith("path ")]) == 12
    netlist = json.loads((output / "mapping_test" / "adder4_mapped.json").read_text())
    types = {cell["type"] for cell in netlist["modules"]["adder4"]["cells"].values()}
    assert types <= {INVERTER, BUFFER, NAND, "sky130_fd_sc_hd__nor2_1"}
    assert (output / "mapping_test" / "adder4_mapped.v").is_file()
    assert "Startpoint" in (output / "mapping_test" / "worst_path.txt").read_text()


def test_missing_timing_group_fails_pin_paths(tmp_path, capsys):
    print("remove the timing group of nand2_1 pin B", flush=True)
    text = without_timing(LIBRARY.read_text(), NAND, "B")
    assert text.count('related_pin : "B"') == 1
    library = variant(tmp_path, "no_nand_b.lib", text)

    print("run the check", flush=True)
    code, lines = check([library, "--output", tmp_path / "out"], capsys)
    assert code == 1

    # The adder still maps and times through the other pins, so only the pin paths see the loss.
    print("check that only the pin paths fail, naming the cell and pin", flush=True)
    assert failures(lines) == [f"mapping: FAIL {library}: pin paths: {NAND} pin B has no path to Y"]
    summary = [line for line in lines if line.startswith(f"mapping: {library}: cells")]
    assert summary[0].startswith(f"mapping: {library}: cells 4, pins checked 6, mapped cells ")
    assert "worst arrival none" not in summary[0]


def test_missing_rise_tables_fail_one_edge(tmp_path, capsys):
    print("remove the rising tables of inv_1", flush=True)
    text = without_tables(LIBRARY.read_text(), INVERTER, ("cell_rise", "rise_transition"))
    library = variant(tmp_path, "no_inv_rise.lib", text)

    print("run the check", flush=True)
    code, lines = check([library, "--output", tmp_path / "out"], capsys)
    assert code == 1
    assert failures(lines) == [f"mapping: FAIL {library}: pin paths: {INVERTER} pin A has no rising path to Y"]


def test_library_without_buffer(tmp_path, capsys):
    print("remove the buffer", flush=True)
    text = without_cell(LIBRARY.read_text(), BUFFER)
    assert BUFFER not in text
    library = variant(tmp_path, "no_buffer.lib", text)

    # ABC dies by SIGSEGV in &nf, and Yosys 0.69 reports its return code 139 and exits with 1.
    print("run the check, which ABC cannot map", flush=True)
    code, lines = check([library, "--output", tmp_path / "out"], capsys)
    assert code == 1
    found = failures(lines)
    print(f"  {found[0]}", flush=True)
    assert found[0].startswith(
        f"mapping: FAIL {library}: adder4 mapping: yosys ended with exit code 1, after: ERROR: ABC: execution of script"
    )
    assert "failed: return code 139" in found[0]
    assert found[1:] == [f"mapping: FAIL {library}: adder4 timing: not run, since the mapping failed"]
    summary = [line for line in lines if line.startswith(f"mapping: {library}: cells")]
    assert summary == [
        f"mapping: {library}: cells 3, pins checked 5, mapped cells none, worst arrival none, failed (2 failures)"
    ]


def test_three_state_cell_passes(tmp_path, capsys):
    print("add a three-state buffer to the test library", flush=True)
    library = variant(tmp_path, "three_state.lib", with_three_state(LIBRARY.read_text()))

    print("run the check", flush=True)
    code, lines = check([library, "--output", tmp_path / "out"], capsys)
    assert code == 0
    assert not failures(lines)

    print("check the summary, the disable arc and the held data pin", flush=True)
    summary = [line for line in lines if line.startswith(f"mapping: {library}: cells")]
    assert summary[0].startswith(f"mapping: {library}: cells 5, pins checked 8, mapped cells 45, worst arrival ")
    assert f"mapping: {library}: disable arc {DISABLE_NOTE}" in lines
    assert f"  disable arc {DISABLE_NOTE}" in (tmp_path / "out" / "report.txt").read_text().splitlines()
    report = (tmp_path / "out" / "three_state" / "pin_paths.log").read_text().splitlines()
    assert [line for line in report if " u5_" in line] == THREE_STATE_REPORT.splitlines()[1:-1]
    assert report[-1] == "checked 20"

    print("check that ABC left the three-state buffer out of the adder", flush=True)
    netlist = json.loads((tmp_path / "out" / "three_state" / "adder4_mapped.json").read_text())
    assert EBUFN not in {cell["type"] for cell in netlist["modules"]["adder4"]["cells"].values()}


def test_missing_enable_group_fails(tmp_path, capsys):
    print("remove the three_state_enable group of the three-state buffer", flush=True)
    text = without_group(with_three_state(LIBRARY.read_text()), EBUFN, "three_state_enable")
    assert "timing_type : three_state_enable ;" not in text
    library = variant(tmp_path, "no_group.lib", text)

    # The disable arc alone would still give TE_B a path to Z on both edges, so a check
    # that asked from any edge of TE_B would pass without the enable group.
    print("run the check", flush=True)
    code, lines = check([library, "--output", tmp_path / "out"], capsys)
    assert code == 1
    expected = f"{EBUFN} pin TE_B falling (three_state_enable) has no path to Z"
    assert failures(lines) == [f"mapping: FAIL {library}: pin paths: {expected}"]


def test_library_without_a_disable_group_is_not_asked_for_one(tmp_path, capsys):
    print("remove the three_state_disable group, as a library does that leaves the disable arc out", flush=True)
    text = without_group(with_three_state(LIBRARY.read_text()), EBUFN, "three_state_disable")
    assert "timing_type : three_state_disable ;" not in text
    library = variant(tmp_path, "no_disable.lib", text)

    print("run the check and find no disable note", flush=True)
    code, lines = check([library, "--output", tmp_path / "out"], capsys)
    assert code == 0 and failures(lines) == []
    assert not [line for line in lines if "disable arc" in line]


def test_disable_group_is_asked_for_where_written():
    print("ask for TE_B rising to Z only where the library writes the disable group", flush=True)
    written = mapping.output_checks(THREE_STATE_CELL, "Z", ["A"], "u5")
    unwritten = mapping.output_checks(mapping.Cell(EBUFN, ["A", "TE_B"], {"Z": ["A"]}, {"Z": ("TE_B", 0)}), "Z", ["A"], "u5")
    assert [check.kind for check in written][-1] == "disable"
    assert "disable" not in [check.kind for check in unwritten]


def test_three_state_data_pin_with_inverted_when_fails(tmp_path, capsys):
    print("give the three-state buffer's data pin the when condition of the disabled output", flush=True)
    text = with_three_state(LIBRARY.read_text()).replace('when : "!TE_B" ;', 'when : "TE_B" ;')
    assert 'when : "TE_B" ;' in text
    library = variant(tmp_path, "inverted_when.lib", text)

    # OpenSTA finds no path from A with TE_B at 1 whatever the when, as the three_state
    # attribute alone holds Z off, so only the driving level shows the inverted condition.
    print("run the check", flush=True)
    code, lines = check([library, "--output", tmp_path / "out"], capsys)
    assert code == 1
    assert failures(lines) == [f"mapping: FAIL {library}: pin paths: {EBUFN} pin A with TE_B at 0 has no path to Z"]


def test_missing_library_is_refused(tmp_path, capsys):
    print("name a library that does not exist", flush=True)
    missing = tmp_path / "nokit.lib"
    code, lines = check([missing, "--output", tmp_path / "out"], capsys)
    assert code == 2
    assert lines == [f"mapping: REFUSED no library file at {missing}"]
    assert not (tmp_path / "out").exists()


def test_missing_tools_are_refused(tmp_path, capsys, monkeypatch):
    sta, yosys = shutil.which("sta"), shutil.which("yosys")
    print("empty PATH", flush=True)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    code, lines = check([LIBRARY, "--output", tmp_path / "out"], capsys)
    assert code == 2
    assert lines == ["mapping: REFUSED sta is not on PATH"]

    print("PATH with sta alone", flush=True)
    monkeypatch.undo()
    alone = tmp_path / "alone"
    alone.mkdir()
    (alone / "sta").symlink_to(sta)
    monkeypatch.setenv("PATH", str(alone))
    code, lines = check([LIBRARY, "--output", tmp_path / "out"], capsys)
    assert code == 2
    assert lines == ["mapping: REFUSED yosys is not on PATH"]

    print("PATH with sta and yosys but no yosys-abc", flush=True)
    (alone / "yosys").symlink_to(yosys)
    code, lines = check([LIBRARY, "--output", tmp_path / "out"], capsys)
    assert code == 2
    assert lines == ["mapping: REFUSED yosys-abc is not on PATH"]


def test_garbled_library_fails(tmp_path, capsys):
    print("write a library that stops inside a cell", flush=True)
    text = LIBRARY.read_text()
    library = variant(tmp_path, "cut.lib", text[: text.index('cell ("sky130_fd_sc_hd__nand2_1")') + 40])
    code, lines = check([library, "--output", tmp_path / "out"], capsys)
    assert code == 1
    found = failures(lines)
    assert len(found) == 1
    assert found[0].startswith(f"mapping: FAIL {library}: library: liberty-parser cannot read it (")
    assert found[0].endswith("), so no part was run")


def test_garbled_sta_output_fails(tmp_path, capsys, monkeypatch):
    print("put a false sta on PATH that prints a line the check does not know", flush=True)
    tools = tmp_path / "tools"
    tools.mkdir()
    false_sta = tools / "sta"
    false_sta.write_text("#!/bin/sh\necho 'linked mapping_cells 4 instances'\necho 'all paths fine'\n")
    false_sta.chmod(0o755)
    (tools / "yosys").symlink_to(shutil.which("yosys"))
    (tools / "yosys-abc").symlink_to(shutil.which("yosys-abc"))
    monkeypatch.setenv("PATH", str(tools))

    print("run the check", flush=True)
    code, lines = check([LIBRARY, "--output", tmp_path / "out"], capsys)
    assert code == 1
    found = failures(lines)
    prefix = f"mapping: FAIL {LIBRARY}: "
    assert f"{prefix}pin paths: sta printed a line that the check does not know: all paths fine" in found
    assert f"{prefix}pin paths: the report lacks its closing 'checked' line" in found
    assert f"{prefix}pin paths: sta gave no answer for {NAND} pin B to Y (rise, fall)" in found
    unknown = "sta printed a line that the check does not know"
    assert f"{prefix}adder4 timing: {unknown}: linked mapping_cells 4 instances" in found
    assert f"{prefix}adder4 timing: the report lacks its 'linked' line, so adder4 was not linked" in found
    assert "passed" not in lines[-1]


def test_pin_path_parser_refuses_garbled_reports():
    print("read the clean inverter report", flush=True)
    assert mapping.parse_pin_paths(INVERTER_REPORT, INVERTER_CHECKS) == (1, [], [])

    print("add a line the parser does not know", flush=True)
    answered, found, notes = mapping.parse_pin_paths(INVERTER_REPORT + "paths found: 2\n", INVERTER_CHECKS)
    assert found == ["sta printed a line that the check does not know: paths found: 2"]

    print("drop the closing line", flush=True)
    answered, found, notes = mapping.parse_pin_paths(INVERTER_REPORT.replace("checked 2\n", ""), INVERTER_CHECKS)
    assert found == ["the report lacks its closing 'checked' line"]

    print("drop the link line and the falling answer", flush=True)
    dropped = ("linked", "path u1_A u1_Y any none fall")
    text = "\n".join(line for line in INVERTER_REPORT.splitlines() if not line.startswith(dropped))
    answered, found, notes = mapping.parse_pin_paths(text, INVERTER_CHECKS)
    assert answered == 0
    assert found == [
        "the report lacks its 'linked' line, so the netlist was not linked",
        f"sta gave no answer for {INVERTER} pin A to Y (fall)",
    ]

    print("give an arrival that is not a number and a warning", flush=True)
    text = INVERTER_REPORT.replace("1.451958345e-11", "nan") + "Warning 198: cells.v line 3, module x not found.\n"
    answered, found, notes = mapping.parse_pin_paths(text, INVERTER_CHECKS)
    unknown = "sta printed a line that the check does not know"
    assert f"{unknown}: path u1_A u1_Y any none fall v nan u1_A u1/A u1/Y u1_Y" in found
    assert "sta warned: Warning 198: cells.v line 3, module x not found." in found

    print("give a path that does not run through the cell", flush=True)
    text = INVERTER_REPORT.replace("u1_A u1/A u1/Y u1_Y\npath u1_A u1_Y any", "u1_A u1_Y\npath u1_A u1_Y any")
    answered, found, notes = mapping.parse_pin_paths(text, INVERTER_CHECKS)
    assert found == [f"{INVERTER} pin A path to Y runs through u1_A u1_Y, not u1_A u1/A u1/Y u1_Y"]


def test_timing_parser_refuses_garbled_reports():
    print("read the clean timing report", flush=True)
    worst, found = mapping.parse_timing(TIMING_REPORT, 45)
    assert found == []
    assert worst == pytest.approx(393.7493664)

    print("add a report section the parser does not know", flush=True)
    worst, found = mapping.parse_timing(TIMING_REPORT + "Startpoint: b[0] (input port)\n", 45)
    assert found == ["sta printed a line that the check does not know: Startpoint: b[0] (input port)"]

    print("drop the closing line", flush=True)
    worst, found = mapping.parse_timing(TIMING_REPORT.replace("timed 5\n", ""), 45)
    assert found == ["the report lacks its closing 'timed' line"]

    print("give cout no path and sum[0] an infinite arrival", flush=True)
    text = TIMING_REPORT.replace("arrival cout ^ 3.741016663e-10 b[0]", "noarrival cout")
    text = text.replace("1.856644283e-10", "inf")
    worst, found = mapping.parse_timing(text, 45)
    assert found == [
        "the arrival at sum[0] is not a finite number: inf",
        "the output cout has no path from any input",
    ]

    print("link another count of instances than Yosys mapped", flush=True)
    worst, found = mapping.parse_timing(TIMING_REPORT, 44)
    assert found == ["sta linked 45 instances, but yosys mapped 44"]

    print("read an empty report", flush=True)
    worst, found = mapping.parse_timing("", 45)
    assert worst is None
    assert "the report lacks its 'linked' line, so adder4 was not linked" in found
    assert "sta gave no answer for the output cout" in found


def test_netlist_reader_refuses_garbled_netlists(tmp_path):
    cells = {INVERTER, NAND}
    path = tmp_path / "adder4_mapped.json"

    print("read no netlist", flush=True)
    assert mapping.read_mapped(path, cells) == (None, ["yosys wrote no netlist adder4_mapped.json"])

    print("read a cut netlist", flush=True)
    path.write_text('{"modules": {"adder4": {')
    count, found = mapping.read_mapped(path, cells)
    assert count is None
    assert found[0].startswith("the netlist adder4_mapped.json cannot be read: JSONDecodeError")

    print("read a netlist with an internal cell left", flush=True)
    ports = {
        name: {"direction": direction, "bits": list(range(width))}
        for name, (direction, width) in mapping.ADDER_PORTS.items()
    }
    module = {"ports": ports, "cells": {"g1": {"type": INVERTER}, "g2": {"type": "$_XOR_"}, "g3": {"type": "$_XOR_"}}}
    path.write_text(json.dumps({"modules": {"adder4": module}}))
    assert mapping.read_mapped(path, cells) == (3, ["2 of 3 cells are not cells of the library: $_XOR_ (2)"])


def test_folder_names_tell_libraries_apart():
    print("name the folders of the four built libraries", flush=True)
    paths = [Path(f"/work/build/lib/{age}/tt_025C_1v80/wearpath_hvt.lib") for age in ("fresh", "nbti", "pbti", "bti")]
    assert mapping.folder_names(paths) == [
        "fresh_tt_025C_1v80_wearpath_hvt",
        "nbti_tt_025C_1v80_wearpath_hvt",
        "pbti_tt_025C_1v80_wearpath_hvt",
        "bti_tt_025C_1v80_wearpath_hvt",
    ]
    assert mapping.folder_names([LIBRARY]) == ["mapping_test"]
    assert os.sep not in "".join(mapping.folder_names(paths))


def test_pin_path_parser_reads_three_state_reports():
    print("read the clean three-state report", flush=True)
    assert [check.kind for check in THREE_STATE_CHECKS] == ["data", "blocked", "enable", "disable"]
    assert mapping.parse_pin_paths(THREE_STATE_REPORT, THREE_STATE_CHECKS) == (2, [], [DISABLE_NOTE])

    print("drop the held-off answer for the falling edge", flush=True)
    text = THREE_STATE_REPORT.replace("nopath u5_A u5_Z any u5_TE_B=1 fall\n", "")
    answered, found, notes = mapping.parse_pin_paths(text, THREE_STATE_CHECKS)
    assert answered == 1
    assert found == [f"sta gave no answer for {EBUFN} pin A with TE_B at 1 to Z (fall)"]

    print("garble the arrival of the disable arc's falling edge", flush=True)
    text = THREE_STATE_REPORT.replace("4.698574863e-11", "4.69857x")
    answered, found, notes = mapping.parse_pin_paths(text, THREE_STATE_CHECKS)
    garbled = "path u5_TE_B u5_Z rise none fall v 4.69857x u5_TE_B u5/TE_B u5/Z u5_Z"
    assert found == [
        f"sta printed a line that the check does not know: {garbled}",
        f"sta gave no answer for {EBUFN} pin TE_B rising (three_state_disable) to Z (fall)",
    ]
    assert notes == []

    print("answer the enable from the wrong input edge", flush=True)
    text = THREE_STATE_REPORT.replace("u5_TE_B u5_Z fall none rise", "u5_TE_B u5_Z any none rise")
    answered, found, notes = mapping.parse_pin_paths(text, THREE_STATE_CHECKS)
    assert found[0].startswith("sta answered for a pair that was not asked: path u5_TE_B u5_Z any none rise ^")
    assert found[1:] == [f"sta gave no answer for {EBUFN} pin TE_B falling (three_state_enable) to Z (rise)"]

    print("find a path from the data pin held off, on one edge and on both", flush=True)
    path = "path u5_A u5_Z any u5_TE_B=1 {edge} {mark} 8.6e-11 u5_A u5/A u5/Z u5_Z"
    text = THREE_STATE_REPORT.replace("nopath u5_A u5_Z any u5_TE_B=1 rise", path.format(edge="rise", mark="^"))
    answered, found, notes = mapping.parse_pin_paths(text, THREE_STATE_CHECKS)
    assert found == [f"{EBUFN} pin A with TE_B at 1 still has a rising path to Z, though Z is off at that level"]
    text = text.replace("nopath u5_A u5_Z any u5_TE_B=1 fall", path.format(edge="fall", mark="v"))
    answered, found, notes = mapping.parse_pin_paths(text, THREE_STATE_CHECKS)
    assert found == [f"{EBUFN} pin A with TE_B at 1 still has a path to Z, though Z is off at that level"]

    print("lose the disable arc's rising edge, which the note and a failure both name", flush=True)
    rising = "path u5_TE_B u5_Z rise none rise ^ 5.085645793e-11 u5_TE_B u5/TE_B u5/Z u5_Z"
    text = THREE_STATE_REPORT.replace(rising, "nopath u5_TE_B u5_Z rise none rise")
    answered, found, notes = mapping.parse_pin_paths(text, THREE_STATE_CHECKS)
    assert found == [f"{EBUFN} pin TE_B rising (three_state_disable) has no rising path to Z"]
    assert notes == [f"{EBUFN} pin TE_B rising (three_state_disable) to Z: 0 to Z no path, 1 to Z 47.0 ps"]


def test_three_state_attribute_reader():
    inputs = ["A", "TE_B", "TE"]
    print("read an enable that is active low and one that is active high", flush=True)
    assert mapping.read_enable("(TE_B)", inputs, ["A"]) == (("TE_B", 0), "")
    assert mapping.read_enable("TE_B", inputs, ["A"]) == (("TE_B", 0), "")
    assert mapping.read_enable("(!TE)", inputs, ["A"]) == (("TE", 1), "")
    assert mapping.read_enable("TE'", inputs, ["A"]) == (("TE", 1), "")

    print("refuse what the check does not cover", flush=True)
    not_one = "is not one input pin or its inverse, which the check does not cover"
    assert mapping.read_enable("(TE_B&TE)", inputs, ["A"]) == (("", 0), not_one)
    assert mapping.read_enable("!TE'", inputs, ["A"]) == (("", 0), not_one)
    assert mapping.read_enable("", inputs, ["A"]) == (("", 0), not_one)
    assert mapping.read_enable("((TE_B)", inputs, ["A"]) == (("", 0), "has unbalanced brackets")
    assert mapping.read_enable("(nokit)", inputs, ["A"]) == (("", 0), "names nokit, which is not an input of the cell")
    assert mapping.read_enable("(A)", inputs, ["A"]) == (
        ("", 0), "names A, which the function also names, and the check does not cover that"
    )


def test_garbled_three_state_attribute_fails(tmp_path, capsys):
    print("give the three-state buffer an enable that is not one of its pins", flush=True)
    text = with_three_state(LIBRARY.read_text()).replace('three_state : "(TE_B)"', 'three_state : "(TE_B | A)"')
    library = variant(tmp_path, "garbled_enable.lib", text)

    print("run the check", flush=True)
    code, lines = check([library, "--output", tmp_path / "out"], capsys)
    assert code == 1
    prefix = f"mapping: FAIL {library}: library: {EBUFN}"
    assert failures(lines) == [
        f"{prefix}/Z three_state '(TE_B | A)' is not one input pin or its inverse, which the check does not cover",
        f"{prefix} pin TE_B feeds no output function, so no path can be asked for",
    ]


def test_netlist_reader_refuses_a_three_state_cell(tmp_path):
    print("read a netlist that uses the three-state buffer", flush=True)
    path = tmp_path / "adder4_mapped.json"
    ports = {
        name: {"direction": direction, "bits": list(range(width))}
        for name, (direction, width) in mapping.ADDER_PORTS.items()
    }
    module = {"ports": ports, "cells": {"g1": {"type": INVERTER}, "g2": {"type": EBUFN}}}
    path.write_text(json.dumps({"modules": {"adder4": module}}))
    count, found = mapping.read_mapped(path, {INVERTER, EBUFN}, {EBUFN})
    assert (count, found) == (2, [f"1 of 2 cells are three-state, which adder4 has no enable for: {EBUFN} (1)"])
    assert mapping.read_mapped(path, {INVERTER, EBUFN}) == (2, [])
