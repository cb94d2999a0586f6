"""Written header against the kit"""

from __future__ import annotations

import re

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from wearpath.kit import Kit
from wearpath.liberty import CellModel, InputPin, OutputPin, TimingGroup, write_library
from wearpath.table import Table

CORNER = "tt_025C_1v80"

# Make up one small cell. Its numbers are test input, not characterised values.
SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.01, 0.18]
DELAYS = [[0.02, 0.05, 0.6], [0.04, 0.07, 0.62], [0.2, 0.25, 0.8]]
TRANSITIONS = [[0.01, 0.06, 1.0], [0.03, 0.08, 1.01], [0.3, 0.32, 1.2]]


def made_up_cell() -> CellModel:
    """Build the made-up one-input cell."""
    delay = Table(SLEWS, LOADS, DELAYS)
    transition = Table(SLEWS, LOADS, TRANSITIONS)
    group = TimingGroup(
        "A", "negative_unate", cell_rise=delay, cell_fall=delay, rise_transition=transition, fall_transition=transition
    )
    return CellModel(
        "wearpath_test__inv",
        3.7536,
        [InputPin("A", 0.0023, 0.0023, 0.0022)],
        [OutputPin("Y", "(!A)", max_capacitance=0.18, timing=[group])],
    )


def plain(value: object) -> object:
    """Give a parsed value without its quotes, lists item by item."""
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, list):
        return [plain(item) for item in value]
    return value


def kit_header_group(kit: Kit):
    """Parse the kit's Liberty up to its first cell."""
    text = kit.liberty_path(CORNER).read_text()
    first_cell = re.search(r"^[ \t]*cell[ \t]*\(", text, re.MULTILINE)
    assert first_cell is not None, "the kit's Liberty has no cell group"
    return parse_liberty(text[: first_cell.start()] + "}\n")


def operating_conditions(group, name: str) -> dict[str, object]:
    """Give the attributes of the one operating_conditions group of a name."""
    found = [g for g in group.get_groups("operating_conditions") if g.args and plain(g.args[0]) == name]
    assert len(found) == 1, f"expected one operating_conditions ({name}), found {len(found)}"
    return {attribute.name: plain(attribute.value) for attribute in found[0].attributes}


def differences(written, kit, attributes: list[str]) -> list[str]:
    """List every header value of the written library that differs from the kit's."""
    found = []

    # Compare the simple attributes.
    for key in attributes:
        ours = [plain(v) for v in written.get_attributes(key)]
        theirs = [plain(v) for v in kit.get_attributes(key)]
        if ours != theirs:
            found.append(f"{key}: written {ours}, kit {theirs}")

    # Compare the load unit.
    ours = [plain(v) for v in written.get_attributes("capacitive_load_unit")]
    theirs = [plain(v) for v in kit.get_attributes("capacitive_load_unit")]
    if ours != theirs:
        found.append(f"capacitive_load_unit: written {ours}, kit {theirs}")

    # Compare the voltage maps in order.
    ours = [plain(v) for v in written.get_attributes("voltage_map")]
    theirs = [plain(v) for v in kit.get_attributes("voltage_map")]
    if ours != theirs:
        found.append(f"voltage_map: written {ours}, kit {theirs}")

    # Compare the default operating conditions.
    name = plain(kit.get_attribute("default_operating_conditions"))
    ours = operating_conditions(written, name)
    theirs = operating_conditions(kit, name)
    if ours != theirs:
        found.append(f"operating_conditions ({name}): written {ours}, kit {theirs}")
    return found


def write_and_compare(tmp_path, header) -> list[str]:
    """Write a library with a header, parse it and compare it with the kit's header."""
    kit = Kit()
    path = tmp_path / "header_check.lib"
    write_library(path, "header_check", header, [made_up_cell()], "test_header")
    print(f"  wrote {path.name}, {path.stat().st_size} bytes", flush=True)
    written = parse_liberty(path.read_text())
    # Take the attribute names from the kit, so that a dropped one shows.
    found = differences(written, kit_header_group(kit), list(kit.header(CORNER).attributes))
    for line in found:
        print(f"  differs: {line}", flush=True)
    return found


def test_header_matches_kit(tmp_path):
    print(f"write one made-up cell with the kit's {CORNER} header", flush=True)
    header = Kit().header(CORNER)
    assert header.attributes, "the kit header has no attributes"
    found = write_and_compare(tmp_path, header)
    print(f"  compared {len(header.attributes)} attributes, the load unit, "
          f"{len(header.voltage_map)} voltage maps and the operating conditions", flush=True)
    assert not found, "written header differs from the kit's:\n" + "\n".join(found)


def test_changed_attribute_is_caught(tmp_path):
    print("write a header with nom_voltage changed and expect one difference", flush=True)
    header = Kit().header(CORNER)
    header.attributes["nom_voltage"] = "1.9000000000"
    found = write_and_compare(tmp_path, header)
    assert len(found) == 1 and found[0].startswith("nom_voltage"), found


def test_changed_voltage_map_is_caught(tmp_path):
    print("write a header with VPB at 1.7 V and expect one difference", flush=True)
    header = Kit().header(CORNER)
    header.voltage_map["VPB"] = 1.7
    found = write_and_compare(tmp_path, header)
    assert len(found) == 1 and found[0].startswith("voltage_map"), found


def test_changed_operating_conditions_are_caught(tmp_path):
    print("write a header at 26 C and expect one difference", flush=True)
    header = Kit().header(CORNER)
    header.operating_conditions["temperature"] = 26.0
    found = write_and_compare(tmp_path, header)
    assert len(found) == 1 and found[0].startswith("operating_conditions"), found


def test_dropped_attribute_is_caught(tmp_path):
    print("write a header without slew_derate_from_library and expect one difference", flush=True)
    header = Kit().header(CORNER)
    del header.attributes["slew_derate_from_library"]
    found = write_and_compare(tmp_path, header)
    assert len(found) == 1 and found[0].startswith("slew_derate_from_library"), found
