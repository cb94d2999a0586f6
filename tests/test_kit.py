"""Kit reader tests"""

from __future__ import annotations

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from wearpath.kit import Kit, KitError, spice_number

CORNER = "tt_025C_1v80"

ATTRIBUTES = [
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "default_max_transition",
    "default_operating_conditions",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
]

# Test inputs for a small kit in a temporary folder. They are written for these tests and are not sky130 data.
TEST_HEADER = """library ("test_input") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_max_transition : 1.5;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
"""

# Give the wider slew and the lower load to table A, the lower slew and the wider load to table B.
TABLE_A = """                cell_rise ("del_2_2") {
                    index_1("0.02, 2.0");
                    index_2("0.0005, 0.03");
                    values("1.0, 2.0", "3.0, 4.0");
                }
"""
TABLE_B = """                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.04");
                    values("1.0, 2.0", "3.0, 4.0");
                }
"""


def cell_group(tables: str) -> str:
    """Write the test inverter's Liberty group with the given timing tables."""
    timing = f"""            timing () {{
                related_pin : "A";
{tables}            }}
""" if tables else ""
    return f"""    cell ("sky130_fd_sc_hd__inv_1") {{
        pin ("A") {{
            direction : "input";
        }}
        pin ("Y") {{
            direction : "output";
            function : "(!A)";
{timing}        }}
    }}
}}
"""


TEST_SPICE = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends
"""

TEST_LEF = """MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
"""


def make_kit(root: Path, header: str = TEST_HEADER, tables: str = TABLE_A + TABLE_B, spice: str = TEST_SPICE) -> Kit:
    """Write the test inputs as a kit under root and open it."""
    library = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    for folder in ("lib", "spice", "lef"):
        (library / folder).mkdir(parents=True, exist_ok=True)
    (library / "lib" / f"sky130_fd_sc_hd__{CORNER}.lib").write_text(header + "\n" + cell_group(tables))
    (library / "spice" / "sky130_fd_sc_hd.spice").write_text(spice)
    (library / "lef" / "sky130_fd_sc_hd.lef").write_text(TEST_LEF)
    return Kit(pdk_root=str(root))


@pytest.fixture(scope="module")
def kit() -> Kit:
    return Kit()


def test_header(kit):
    print(f"reading the header of {CORNER}")
    header = kit.header(CORNER)
    assert list(header.attributes) == ATTRIBUTES

    print("checking thresholds and units")
    for edge in ("rise", "fall"):
        assert header.fraction(f"input_threshold_pct_{edge}") == 0.5
        assert header.fraction(f"output_threshold_pct_{edge}") == 0.5
        assert header.fraction(f"slew_lower_threshold_pct_{edge}") == 0.2
        assert header.fraction(f"slew_upper_threshold_pct_{edge}") == 0.8
    assert header.attributes["time_unit"] == '"1ns"'
    assert header.attributes["voltage_unit"] == '"1V"'
    assert header.attributes["delay_model"] == '"table_lookup"'
    assert header.capacitive_load_unit == (1.0, "pf")

    print("checking operating conditions")
    assert header.voltage == 1.8
    assert header.temperature == 25.0
    assert header.operating_conditions["name"] == CORNER
    assert header.voltage_map["VPWR"] == 1.8

    # Cut the header by lines, apart from the reader's own cut.
    print("comparing with liberty-parser on the kit's header")
    lines = []
    with open(kit.liberty_path(CORNER)) as liberty:
        for line in liberty:
            if line.lstrip().startswith("cell ("):
                break
            lines.append(line)
    library = parse_liberty("".join(lines) + "}\n")
    for key in ATTRIBUTES:
        written = parse_liberty(f"library (check) {{\n {key} : {header.attributes[key]};\n}}\n")
        assert written.get_attribute(key) == library.get_attribute(key), key
    conditions = library.get_group("operating_conditions")
    assert header.operating_conditions["voltage"] == conditions.get_attribute("voltage")
    assert header.operating_conditions["temperature"] == conditions.get_attribute("temperature")
    assert header.voltage_map == {str(v[0].value): v[1] for v in library.get_attributes("voltage_map")}


def test_nor4_1(kit):
    print("reading nor4_1 by base name")
    cell = kit.cell("nor4_1", CORNER)
    assert cell.name == "sky130_fd_sc_hd__nor4_1"
    assert cell.base == "nor4_1"
    assert len(cell.transistors) == 8
    assert cell.ports == ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"]

    print("checking pins")
    for name in "ABCD":
        assert cell.pins[name].direction == "input"
    assert cell.pins["Y"].direction == "output"
    assert cell.pins["Y"].function == "(!A&!B&!C&!D)"
    assert set(cell.pins) == set("ABCDY")

    print("checking X1, the area and the ranges")
    x1 = next(t for t in cell.transistors if t.name == "X1")
    assert x1.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert x1.width_um == pytest.approx(1.0, abs=1e-12)
    assert x1.length_um == pytest.approx(0.15, abs=1e-12)
    assert x1.parameters == "w=1e+06u l=150000u"
    assert cell.area == pytest.approx(6.256, abs=1e-9)
    assert cell.slew_range == pytest.approx((0.01, 1.5), abs=1e-6)
    assert cell.load_range == pytest.approx((0.0005, 0.0366311), abs=1e-6)

    print("reading nor4_1 by full name")
    assert kit.cell("sky130_fd_sc_hd__nor4_1", CORNER) == cell


def test_ebufn_2(kit):
    print("reading ebufn_2")
    cell = kit.cell("ebufn_2", CORNER)
    assert cell.pins["Z"].three_state == "(TE_B)"
    assert cell.pins["Z"].function == "(A)"
    assert cell.pins["A"].three_state is None



def test_fa_1_outputs_keep_their_own_load_ranges(kit):
    print("reading fa_1, whose COUT and SUM tables end at different loads")
    cell = kit.cell("fa_1", CORNER)
    assert cell.outputs == ["COUT", "SUM"]
    assert cell.output_load_range("COUT") == pytest.approx((0.0005, 0.156565), abs=1e-6)
    assert cell.output_load_range("SUM") == pytest.approx((0.0005, 0.15565), abs=1e-6)
    assert cell.load_range == pytest.approx((0.0005, 0.156565), abs=1e-6)

    print("an input pin gives no range, and the cell's range stands in for it")
    assert cell.output_load_range("A") == cell.load_range

def test_pdk_root_unset(monkeypatch):
    expected = "PDK_ROOT is not set. Set it to the folder that holds sky130A, for example /opt/pdk"
    for name, setting in (("unset", None), ("empty", "")):
        print(f"opening the kit with PDK_ROOT {name}")
        if setting is None:
            monkeypatch.delenv("PDK_ROOT", raising=False)
        else:
            monkeypatch.setenv("PDK_ROOT", setting)
        with pytest.raises(KitError) as caught:
            Kit()
        print(f"  refused: {caught.value}")
        assert str(caught.value) == expected


def test_unknown_kit():
    print("opening kit nokit")
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_library(tmp_path):
    print("opening a kit folder with no library")
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(KitError, match="sky130_fd_sc_hd"):
        Kit(pdk_root=str(tmp_path))


def test_unknown_cell(kit):
    print("reading cell nand9_1")
    with pytest.raises(KitError, match="nand9_1"):
        kit.cell("nand9_1", CORNER)


def test_unknown_corner(kit):
    print("reading corner xx_000C_0v00")
    with pytest.raises(KitError, match="xx_000C_0v00") as caught:
        kit.header("xx_000C_0v00")
    assert CORNER in str(caught.value)
    with pytest.raises(KitError, match="xx_000C_0v00"):
        kit.cell("nor4_1", "xx_000C_0v00")


def test_corners(kit):
    print("listing corners")
    corners = kit.corners()
    assert CORNER in corners
    assert not any(c.endswith("_ccsnoise") for c in corners)


def test_ranges_in_both_orders(tmp_path):
    for name, tables in (("A then B", TABLE_A + TABLE_B), ("B then A", TABLE_B + TABLE_A)):
        print(f"reading the test inverter with tables {name}")
        cell = make_kit(tmp_path / name.replace(" ", "_"), tables=tables).cell("inv_1", CORNER)
        assert cell.slew_range == (0.01, 2.0)
        assert cell.load_range == (0.0005, 0.04)
        assert [t.width_um for t in cell.transistors] == [0.65, 1.0]
        assert cell.area == pytest.approx(3.7536, abs=1e-9)


def test_no_timing_table(tmp_path):
    print("reading a cell with no timing table")
    with pytest.raises(KitError, match="no indexed timing table"):
        make_kit(tmp_path, tables="").cell("inv_1", CORNER)


def test_missing_header_attribute(tmp_path):
    print("reading a header with no nom_voltage")
    header = TEST_HEADER.replace("    nom_voltage : 1.8;\n", "")
    with pytest.raises(KitError, match="nom_voltage"):
        make_kit(tmp_path, header=header).header(CORNER)


def test_garbled_width(tmp_path):
    print("reading a subcircuit with a garbled width")
    spice = TEST_SPICE.replace("w=650000u", "w=65x0u")
    with pytest.raises(KitError, match="65x0u"):
        make_kit(tmp_path, spice=spice).cell("inv_1", CORNER)


def test_unparsed_line(tmp_path):
    print("reading a subcircuit with a resistor")
    spice = TEST_SPICE.replace(".ends", "R1 A Y 1k\n.ends")
    with pytest.raises(KitError, match="R1 A Y 1k"):
        make_kit(tmp_path, spice=spice).cell("inv_1", CORNER)


@pytest.mark.parametrize(
    "text, value",
    [
        ("1.5f", 1.5e-15),
        ("2p", 2e-12),
        ("1.5n", 1.5e-9),
        ("1.5N", 1.5e-9),
        ("650000u", 0.65),
        ("1e+06u", 1.0),
        ("3m", 3e-3),
        ("3M", 3e-3),
        ("2k", 2e3),
        ("5meg", 5e6),
        ("5MEG", 5e6),
        ("1g", 1e9),
        ("1t", 1e12),
        ("42", 42.0),
        ("-0.5", -0.5),
    ],
)
def test_spice_number(text, value):
    print(f"reading {text}")
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["65x0u", "", "u", "1.5q", "1e", "1.5nF"])
def test_garbled_spice_number(text):
    print(f"reading garbled '{text}'")
    with pytest.raises(KitError, match="not a number") as caught:
        spice_number(text)
    assert f"'{text}'" in str(caught.value)
