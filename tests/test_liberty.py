"""Liberty writer tests"""

from __future__ import annotations

import copy
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from wearpath.kit import Header
from wearpath.liberty import CellModel, InputPin, OutputPin, ScalarTable, TimingGroup, number, write_library
from wearpath.table import Table

# Give the attribute texts raw, as a kit header holds them.
ATTRIBUTES = {
    "delay_model": '"table_lookup"',
    "time_unit": '"1ns"',
    "voltage_unit": '"1V"',
    "current_unit": '"1mA"',
    "leakage_power_unit": '"1nW"',
    "pulling_resistance_unit": '"1kohm"',
    "default_max_transition": "1.5000000000",
    "default_operating_conditions": '"tt_025C_1v80"',
    "input_threshold_pct_fall": "50.000000000",
    "input_threshold_pct_rise": "50.000000000",
    "output_threshold_pct_fall": "50.000000000",
    "output_threshold_pct_rise": "50.000000000",
    "slew_derate_from_library": "1.0000000000",
    "slew_lower_threshold_pct_fall": "20.000000000",
    "slew_lower_threshold_pct_rise": "20.000000000",
    "slew_upper_threshold_pct_fall": "80.00000000",
    "slew_upper_threshold_pct_rise": "80.00000000",
    "nom_process": "1.0000000000",
    "nom_temperature": "25.000000000",
    "nom_voltage": "1.8000000000",
}

GENERATOR = "wearpath characterize --corner tt_025C_1v80 --flavour hvt"

SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.01, 0.18]


def header() -> Header:
    """Build a complete header from the raw attribute texts."""
    return Header(
        corner="tt_025C_1v80",
        attributes=dict(ATTRIBUTES),
        capacitive_load_unit=(1.0, "pf"),
        operating_conditions={
            "name": "tt_025C_1v80",
            "process": 1.0,
            "temperature": 25.0,
            "voltage": 1.8,
            "tree_type": "balanced_tree",
        },
        voltage_map={"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8},
    )


def table(offset: float) -> Table:
    """Make a 3x3 test table whose nine values all differ (test input, not sky130 data)."""
    values = offset + np.array(
        [
            [0.011, 0.052, 0.731],
            [0.023, 0.067, 0.749],
            [0.142, 0.198, 0.887],
        ]
    )
    return Table(np.array(SLEWS), np.array(LOADS), values)


def arc(related_pin: str, sense: str, offset: float, **extra) -> TimingGroup:
    """Make a timing group with four made-up tables."""
    return TimingGroup(
        related_pin=related_pin,
        timing_sense=sense,
        cell_rise=table(offset),
        cell_fall=table(offset + 0.001),
        rise_transition=table(offset + 0.002),
        fall_transition=table(offset + 0.003),
        **extra,
    )


def inverter() -> CellModel:
    """Make an inverter-like cell with made-up numbers."""
    return CellModel(
        name="sky130_fd_sc_hd__inv_1",
        area=3.7536,
        inputs=[InputPin("A", 0.00231, 0.00239, 0.00222)],
        outputs=[OutputPin("Y", "(!A)", max_capacitance=0.18, timing=[arc("A", "negative_unate", 0.0)])],
        note="Test cell with made-up tables.",
    )


def multiplexer() -> CellModel:
    """Make a mux2i-like cell whose S arc has two states and a worst group."""
    return CellModel(
        name="sky130_fd_sc_hd__mux2i_2",
        area=11.2608,
        inputs=[
            InputPin("A0", 0.00341, 0.00352, 0.00330),
            InputPin("A1", 0.00344, 0.00356, 0.00332),
            InputPin("S", 0.00612, 0.00634, 0.00590),
        ],
        outputs=[
            OutputPin(
                "Y",
                "(!A0&!S) | (!A1&S)",
                max_capacitance=0.18,
                timing=[
                    arc("A0", "negative_unate", 0.1),
                    arc("A1", "negative_unate", 0.2),
                    arc("S", "positive_unate", 0.3, when="A0&!A1", sdf_cond="A0==1'b1 && A1==1'b0"),
                    arc("S", "negative_unate", 0.4, when="!A0&A1", sdf_cond="A0==1'b0 && A1==1'b1"),
                    arc("S", "non_unate", 0.5),
                ],
            )
        ],
    )


def tristate() -> CellModel:
    """Make an ebufn-like cell with enable and disable groups."""
    return CellModel(
        name="sky130_fd_sc_hd__ebufn_2",
        area=11.2608,
        inputs=[
            InputPin("A", 0.00182, 0.00189, 0.00174),
            InputPin("TE_B", 0.00408, 0.00441, 0.00376),
        ],
        outputs=[
            OutputPin(
                "Z",
                "(A)",
                three_state="(TE_B)",
                max_capacitance=0.125,
                capacitance=0.00275,
                timing=[
                    arc("A", "positive_unate", 0.6, when="!TE_B"),
                    arc("TE_B", "negative_unate", 0.7, timing_type="three_state_enable"),
                    TimingGroup(
                        "TE_B",
                        "positive_unate",
                        timing_type="three_state_disable",
                        cell_rise=table(0.8),
                        cell_fall=table(0.9),
                        rise_transition=table(0.85),
                        fall_transition=table(0.95),
                    ),
                ],
            )
        ],
    )


def group_value(group, name: str):
    """Give an attribute of a parsed group as plain text or number."""
    value = group[name]
    return getattr(value, "value", value)


def timing_groups(library, cell: str, pin: str) -> list:
    """Give the parsed timing groups of a pin."""
    return library.get_group("cell", cell).get_group("pin", pin).get_groups("timing")


def write(path, cells=None) -> str:
    """Write a test library and give its text."""
    write_library(path, "wearpath_test", header(), cells or [inverter()], GENERATOR)
    return path.read_text()


def test_header_and_table_round_trip(tmp_path):
    print("write the inverter library")
    path = tmp_path / "inv.lib"
    text = write(path)
    assert "generated by wearpath" in text.lower()
    assert GENERATOR in text.splitlines()[1]

    print("parse it back with liberty-parser")
    library = parse_liberty(text)
    assert library.args == ["wearpath_test"]

    print("check the 20 header attributes")
    for key, raw in ATTRIBUTES.items():
        assert f"{key} : {raw} ;" in text
        value = group_value(library, key)
        if raw.startswith('"'):
            assert value == raw.strip('"'), key
        else:
            assert float(value) == float(raw), key

    print("check the load unit and the voltage map")
    assert library.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    assert library.get_attributes("voltage_map") == [["VGND", 0], ["VNB", 0], ["VPB", 1.8], ["VPWR", 1.8]]

    print("check the operating conditions")
    conditions = library.get_group("operating_conditions", "tt_025C_1v80")
    assert float(conditions["process"]) == 1.0
    assert float(conditions["temperature"]) == 25.0
    assert float(conditions["voltage"]) == 1.8
    assert group_value(conditions, "tree_type") == "balanced_tree"

    print("check the template and a table")
    templates = library.get_groups("lu_table_template")
    assert [t.args for t in templates] == [["wearpath_t1"]]
    assert templates[0].get_array("index_1").ravel().tolist() == SLEWS
    groups = timing_groups(library, "sky130_fd_sc_hd__inv_1", "Y")
    assert len(groups) == 1
    fall = groups[0].get_group("cell_fall")
    assert fall.args == ["wearpath_t1"]
    assert fall.get_array("index_1").ravel().tolist() == SLEWS
    assert fall.get_array("index_2").ravel().tolist() == LOADS
    assert np.array_equal(fall.get_array("values"), table(0.001).values.round(12))

    print("check the pins")
    cell = library.get_group("cell", "sky130_fd_sc_hd__inv_1")
    assert float(cell["area"]) == 3.7536
    assert [g.args[0] for g in cell.get_groups("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    pin_a = cell.get_group("pin", "A")
    assert float(pin_a["rise_capacitance"]) == 0.00239
    assert float(pin_a["fall_capacitance"]) == 0.00222
    assert group_value(cell.get_group("pin", "Y"), "function") == "(!A)"


def test_opensta_reads_without_warning(tmp_path):
    print("write a library of three cells")
    path = tmp_path / "three.lib"
    write(path, [inverter(), multiplexer(), tristate()])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"read done\"\n")

    print("read it with OpenSTA")
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print(output.strip())
    assert result.returncode == 0
    assert "read done" in output
    bad = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert not bad, bad


def test_yosys_reads_without_error(tmp_path):
    print("write a library of three cells")
    path = tmp_path / "three.lib"
    write(path, [inverter(), multiplexer(), tristate()])

    print("read it with Yosys")
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    result = subprocess.run(
        [yosys, "-p", f"read_liberty -lib {path}; select -list =*"], capture_output=True, text=True, timeout=120
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "ERROR" not in output
    assert "Warning" not in output, output
    for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__ebufn_2"):
        assert name in output, name


def test_when_groups_parse_back(tmp_path):
    print("write the mux-like cell")
    path = tmp_path / "mux.lib"
    library = parse_liberty(write(path, [multiplexer()]))

    print("find the three S groups")
    groups = [g for g in timing_groups(library, "sky130_fd_sc_hd__mux2i_2", "Y") if group_value(g, "related_pin") == "S"]
    assert len(groups) == 3
    whens = [group_value(g, "when") if "when" in [a.name for a in g.attributes] else "" for g in groups]
    assert whens == ["A0&!A1", "!A0&A1", ""]
    conditions = [group_value(g, "sdf_cond") for g in groups[:2]]
    assert conditions == ["A0==1'b1 && A1==1'b0", "A0==1'b0 && A1==1'b1"]
    assert "sdf_cond" not in [a.name for a in groups[2].attributes]
    senses = [str(g["timing_sense"]) for g in groups]
    assert senses == ["positive_unate", "negative_unate", "non_unate"]

    print("check each group's own table")
    for group, offset in zip(groups, (0.3, 0.4, 0.5)):
        rise = group.get_group("cell_rise").get_array("values")
        assert np.allclose(rise, table(offset).values, rtol=0, atol=1e-12)


def test_three_state_pin(tmp_path):
    print("write the ebufn-like cell")
    library = parse_liberty(write(tmp_path / "ebufn.lib", [tristate()]))
    pin = library.get_group("cell", "sky130_fd_sc_hd__ebufn_2").get_group("pin", "Z")
    assert group_value(pin, "three_state") == "(TE_B)"
    assert float(pin["capacitance"]) == 0.00275

    print("check the group types and the tables of the disable group")
    groups = pin.get_groups("timing")
    assert [str(g["timing_type"]) for g in groups] == ["combinational", "three_state_enable", "three_state_disable"]
    assert [t.group_name for t in groups[2].groups] == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    assert np.allclose(groups[2].get_group("fall_transition").get_array("values"), table(0.95).values, rtol=0, atol=1e-12)


def test_disable_transitions_may_be_the_scalar_zero(tmp_path):
    print("write the ebufn-like cell with scalar zero transitions in its disable group")
    cell = tristate()
    disable = cell.outputs[0].timing[2]
    disable.rise_transition, disable.fall_transition = ScalarTable(0.0), ScalarTable(0.0)
    text = write(tmp_path / "ebufn.lib", [cell])

    # Check the written lines and that no template names them
    lines = [line.strip() for line in text.splitlines()]
    for kind in ("rise_transition", "fall_transition"):
        start = lines.index(f"{kind} (scalar) {{")
        print(f"  {' '.join(lines[start:start + 3])}")
        assert lines[start:start + 3] == [f"{kind} (scalar) {{", 'values ("0");', "}"]
    assert [line for line in lines if line.startswith("lu_table_template")] == ["lu_table_template (wearpath_t1) {"]

    print("parse it back")
    groups = parse_liberty(text).get_group("cell", "sky130_fd_sc_hd__ebufn_2").get_group("pin", "Z").get_groups("timing")
    scalar = groups[2].get_group("rise_transition")
    assert scalar.args == ["scalar"]
    assert scalar.get_array("values").ravel().tolist() == [0.0]


# Place a scalar table where it is refused
MISPLACED_SCALARS = {
    "cell_rise of a disable group": (2, "cell_rise", 0.0, "scalar table"),
    "rise_transition of an enable group": (1, "rise_transition", 0.0, "scalar table"),
    "fall_transition of a combinational group": (0, "fall_transition", 0.0, "scalar table"),
    "a disable transition of 0.001 ns": (2, "fall_transition", 0.001, "only the zero"),
}


@pytest.mark.parametrize("case", list(MISPLACED_SCALARS))
def test_scalar_table_is_refused_elsewhere(tmp_path, case):
    index, kind, value, words = MISPLACED_SCALARS[case]
    print(f"write a scalar table as the {case}")
    cell = tristate()
    setattr(cell.outputs[0].timing[index], kind, ScalarTable(value))
    path = tmp_path / "bad.lib"
    with pytest.raises(ValueError, match=words) as caught:
        write_library(path, "wearpath_test", header(), [cell], GENERATOR)
    print(f"  refused: {caught.value}")
    assert not path.exists()


def test_three_state_groups_and_pins_are_checked(tmp_path):
    path = tmp_path / "bad.lib"

    print("refuse a three-state output without capacitance")
    cell = tristate()
    cell.outputs[0].capacitance = 0.0
    with pytest.raises(ValueError, match="three-state but has no capacitance") as caught:
        write_library(path, "wearpath_test", header(), [cell], GENERATOR)
    print(f"  refused: {caught.value}")

    print("refuse an enable group on an output that is not three-state")
    cell = tristate()
    cell.outputs[0].three_state = ""
    with pytest.raises(ValueError, match="not three-state") as caught:
        write_library(path, "wearpath_test", header(), [cell], GENERATOR)
    print(f"  refused: {caught.value}")
    assert not path.exists()


def test_nan_table_is_refused(tmp_path):
    print("refuse NaN in a new table")
    values = table(0.0).values.copy()
    values[1, 2] = np.nan
    with pytest.raises(ValueError):
        Table(np.array(SLEWS), np.array(LOADS), values)

    print("refuse NaN written into a table after it was made")
    cell = inverter()
    cell.outputs[0].timing[0].rise_transition.values[2, 1] = np.nan
    path = tmp_path / "nan.lib"
    with pytest.raises(ValueError, match="NaN"):
        write_library(path, "wearpath_test", header(), [cell], GENERATOR)
    assert not path.exists()
    assert list(tmp_path.iterdir()) == []


def test_garbled_inputs_are_refused(tmp_path):
    path = tmp_path / "bad.lib"

    print("refuse a related pin that is not an input")
    cell = inverter()
    cell.outputs[0].timing[0].related_pin = "B"
    with pytest.raises(ValueError, match="related_pin"):
        write_library(path, "wearpath_test", header(), [cell], GENERATOR)

    print("refuse an unknown timing sense")
    cell = inverter()
    cell.outputs[0].timing[0].timing_sense = "positive"
    with pytest.raises(ValueError, match="timing_sense"):
        write_library(path, "wearpath_test", header(), [cell], GENERATOR)

    print("refuse a group with no table")
    cell = inverter()
    cell.outputs[0].timing[0] = TimingGroup("A", "negative_unate")
    with pytest.raises(ValueError, match="no table"):
        write_library(path, "wearpath_test", header(), [cell], GENERATOR)

    print("refuse a delay table without its transition")
    cell = inverter()
    cell.outputs[0].timing[0].fall_transition = None
    with pytest.raises(ValueError, match="fall_transition"):
        write_library(path, "wearpath_test", header(), [cell], GENERATOR)

    print("refuse a NaN capacitance")
    cell = inverter()
    cell.inputs[0].fall_capacitance = float("nan")
    with pytest.raises(ValueError, match="fall_capacitance"):
        write_library(path, "wearpath_test", header(), [cell], GENERATOR)

    print("refuse a voltage map without VPB")
    broken = header()
    del broken.voltage_map["VPB"]
    with pytest.raises(ValueError, match="VPB"):
        write_library(path, "wearpath_test", broken, [inverter()], GENERATOR)

    print("refuse operating conditions without temperature")
    broken = header()
    del broken.operating_conditions["temperature"]
    with pytest.raises(ValueError, match="temperature"):
        write_library(path, "wearpath_test", broken, [inverter()], GENERATOR)

    print("refuse a default condition that names another group")
    broken = header()
    broken.attributes["default_operating_conditions"] = '"nokit_corner"'
    with pytest.raises(ValueError, match="default_operating_conditions"):
        write_library(path, "wearpath_test", broken, [inverter()], GENERATOR)

    print("refuse two loads that print the same")
    cell = inverter()
    cell.outputs[0].timing[0].cell_rise.loads[1] = 0.0005000001
    with pytest.raises(ValueError, match="loads"):
        write_library(path, "wearpath_test", header(), [cell], GENERATOR)
    assert not path.exists()


def test_templates_follow_first_use(tmp_path):
    print("give the second cell a second axis pair")
    cell = copy.deepcopy(inverter())
    cell.name = "sky130_fd_sc_hd__inv_2"
    cell.outputs[0].timing[0].fall_transition = Table(np.array([0.01, 0.2, 1.5]), np.array(LOADS), table(0.0).values)
    library = parse_liberty(write(tmp_path / "two.lib", [inverter(), cell]))

    print("check two templates in order of first use")
    templates = library.get_groups("lu_table_template")
    assert [t.args for t in templates] == [["wearpath_t1"], ["wearpath_t2"]]
    assert templates[1].get_array("index_1").ravel().tolist() == [0.01, 0.2, 1.5]
    fall = timing_groups(library, "sky130_fd_sc_hd__inv_2", "Y")[0].get_group("fall_transition")
    assert fall.args == ["wearpath_t2"]


def test_output_is_deterministic(tmp_path):
    print("write the same cells twice")
    first = tmp_path / "first.lib"
    second = tmp_path / "second.lib"
    write_library(first, "wearpath_test", header(), [inverter(), multiplexer(), tristate()], GENERATOR)
    write_library(second, "wearpath_test", header(), [inverter(), multiplexer(), tristate()], GENERATOR)

    print("compare the bytes")
    assert first.read_bytes() == second.read_bytes()


def test_number_format():
    print("format six significant digits without an exponent")
    assert number(1.23456789e-5) == "0.0000123457"
    assert number(0.0123050580) == "0.0123051"
    assert number(1.5) == "1.5"
    assert number(-0.0) == "0"
    assert number(-0.25) == "-0.25"

    print("refuse numbers that are not finite")
    for value in (float("nan"), float("inf"), float("-inf")):
        with pytest.raises(ValueError):
            number(value)
