"""Path timing tests"""

from __future__ import annotations

import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from wearpath import timing
from wearpath.paths import P2, Stage
from wearpath.timing import NetLoad, TimingError

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
AGES = ("fresh", "nbti", "pbti", "bti")
LIBRARIES = {age: ROOT / "build" / "lib" / age / CORNER / "wearpath_hvt.lib" for age in AGES}

# Give the output of both OpenSTA sessions, as OpenSTA 3.1.0 printed them for P2 on the fresh library of a CI build
WRITE_OUTPUT = """linked p2 4 instances
begin parasitics
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
end parasitics
begin path max
Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 v input external delay
   0.000000    0.000000 v in (in)
   0.000040    0.000040 v u1/A (sky130_fd_sc_hd__nand2_1)
   0.077876    0.077916 ^ u1/Y (sky130_fd_sc_hd__nand2_1)
   0.000057    0.077973 ^ u2/A (sky130_fd_sc_hd__inv_1)
   0.035249    0.113222 v u2/Y (sky130_fd_sc_hd__inv_1)
   0.000082    0.113304 v u3/TE_B (sky130_fd_sc_hd__ebufn_2)
   0.160713    0.274017 ^ u3/Z (sky130_fd_sc_hd__ebufn_2)
   0.000511    0.274529 ^ out (out)
               0.274529   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)


end path max
begin path min
Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: min

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 v input external delay
   0.000000    0.000000 v in (in)
   0.000040    0.000040 v u1/A (sky130_fd_sc_hd__nand2_1)
   0.077876    0.077916 ^ u1/Y (sky130_fd_sc_hd__nand2_1)
   0.000057    0.077973 ^ u2/A (sky130_fd_sc_hd__inv_1)
   0.034851    0.112824 v u2/Y (sky130_fd_sc_hd__inv_1)
   0.000082    0.112907 v u3/TE_B (sky130_fd_sc_hd__ebufn_2)
   0.160609    0.273515 ^ u3/Z (sky130_fd_sc_hd__ebufn_2)
   0.000511    0.274027 ^ out (out)
               0.274027   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)


end path min
begin edges u1/A u1/Y
A -> Y combinational
  ^ -> v 0.054991:0.054991
  v -> ^ 0.077876:0.077876
end edges u1/A u1/Y
begin edges u2/A u2/Y
A -> Y combinational
  ^ -> v 0.034851:0.035249
  v -> ^ 0.051631:0.056982
end edges u2/A u2/Y
begin edges u3/TE_B u3/Z
TE_B -> Z tristate enable
  v -> Z1 0.160609:0.160713
  v -> Z0 0.106901:0.106990
end edges u3/TE_B u3/Z
begin net n1
Net n1
 Pin capacitance: 0.002056-0.002056
 Wire capacitance: 0.000800
 Total capacitance: 0.002856-0.002856
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 u1/Y output (sky130_fd_sc_hd__nand2_1)

Load pins
 u2/A input (sky130_fd_sc_hd__inv_1) 0.002056-0.002056

end net n1
begin net n2
Net n2
 Pin capacitance: 0.003182-0.003323
 Wire capacitance: 0.000800
 Total capacitance: 0.003982-0.004123
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 u2/Y output (sky130_fd_sc_hd__inv_1)

Load pins
 u3/TE_B input (sky130_fd_sc_hd__ebufn_2) 0.003182-0.003323

end net n2
begin net out
Net out
 Pin capacitance: 0.016350
 Wire capacitance: 0.002400
 Total capacitance: 0.018750
 Number of drivers: 2
 Number of loads: 1
 Number of pins: 3

Driver pins
 u3/Z tristate (sky130_fd_sc_hd__ebufn_2) 0.003175
 u4/Z tristate (sky130_fd_sc_hd__ebufn_2) 0.003175

Load pins
 out output port pin 0.010000

end net out
wrote sdf
done write
"""

READ_OUTPUT = """linked p2 4 instances
begin parasitics
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
end parasitics
begin path max
Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 v input external delay
   0.000000    0.000000 v in (in)
   0.000040    0.000040 v u1/A (sky130_fd_sc_hd__nand2_1)
   0.077876    0.077916 ^ u1/Y (sky130_fd_sc_hd__nand2_1)
   0.000057    0.077973 ^ u2/A (sky130_fd_sc_hd__inv_1)
   0.035249    0.113222 v u2/Y (sky130_fd_sc_hd__inv_1)
   0.000082    0.113304 v u3/TE_B (sky130_fd_sc_hd__ebufn_2)
   0.160713    0.274017 ^ u3/Z (sky130_fd_sc_hd__ebufn_2)
   0.000511    0.274528 ^ out (out)
               0.274528   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)


end path max
begin path min
Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: min

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 v input external delay
   0.000000    0.000000 v in (in)
   0.000040    0.000040 v u1/A (sky130_fd_sc_hd__nand2_1)
   0.077876    0.077916 ^ u1/Y (sky130_fd_sc_hd__nand2_1)
   0.000057    0.077973 ^ u2/A (sky130_fd_sc_hd__inv_1)
   0.034851    0.112824 v u2/Y (sky130_fd_sc_hd__inv_1)
   0.000082    0.112906 v u3/TE_B (sky130_fd_sc_hd__ebufn_2)
   0.160609    0.273515 ^ u3/Z (sky130_fd_sc_hd__ebufn_2)
   0.000511    0.274026 ^ out (out)
               0.274026   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)


end path min
begin annotation
                                                          Not
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                             7           5           2
internal net arcs                     2           2           0
net arcs from primary inputs          5           5           0
net arcs to primary outputs           2           2           0
----------------------------------------------------------------
                                     16          14           2

Annotated Arcs
 primary input net  a_data -> u3/A
 primary input net  a_other -> u4/A
 primary input net  b_side -> u1/B
 primary input net  in -> u1/A
 primary input net  te_other -> u4/TE_B
 delay              u1/A -> u1/Y
 delay              u1/B -> u1/Y
 internal net       u1/Y -> u2/A
 delay              u2/A -> u2/Y
 internal net       u2/Y -> u3/TE_B
 delay              u3/A -> u3/Z TE_B == 1'b0
 primary output net u3/Z -> out
 delay              u4/A -> u4/Z TE_B == 1'b0
 primary output net u4/Z -> out
end annotation
done read
"""


def sections_of(output: str) -> dict:
    """Split a session's output as the check does."""
    return timing.sections(output, "p2", 4)


def path_of(output: str, delay: str) -> timing.PathReport:
    """Read one path of a session's output."""
    return timing.parse_path(timing.section(sections_of(output), "path", delay), delay, "in", "out")


def edges_of(output: str) -> dict:
    """Read every stage's timing edges of a session's output."""
    found = sections_of(output)
    edges = {}
    for stage in P2.stages:
        source, target = f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}"
        edges[(source, target)] = timing.parse_edges(timing.section(found, "edges", source, target), stage.input, stage.output)
    return edges


def arcs_of(output: str, delay: str) -> list[timing.Arc]:
    """Give the stage arcs of one path of a session's output."""
    return timing.stage_arcs(path_of(output, delay), edges_of(output))


def load(reported: tuple[float, float], expected: tuple[float, float]) -> NetLoad:
    """Give one net load with the SPEF's wire equal to OpenSTA's."""
    return NetLoad("n2", "u2/Y", reported, expected, (0.0008, 0.0008), 0.0008)


# Read the arrivals and arcs


def test_arrivals_are_read_at_six_digits():
    print("read the max and min arrivals of both sessions", flush=True)
    assert path_of(WRITE_OUTPUT, "max").arrival_ns == 0.274529
    assert path_of(WRITE_OUTPUT, "min").arrival_ns == 0.274027
    assert path_of(READ_OUTPUT, "max").arrival_ns == 0.274528
    assert path_of(READ_OUTPUT, "min").arrival_ns == 0.274026


def test_arcs_equal_the_stages():
    for delay in timing.DELAYS:
        arcs = arcs_of(WRITE_OUTPUT, delay)
        print(f"{delay}: {[(arc.instance, arc.timing_type, arc.delay_ps) for arc in arcs]}", flush=True)
        assert timing.arc_problems(P2, arcs, delay) == []
        assert [arc.timing_type for arc in arcs] == ["combinational", "combinational", "three_state_enable"]
    assert [arc.delay_ps for arc in arcs_of(WRITE_OUTPUT, "max")] == pytest.approx([77.876, 35.249, 160.713])
    assert [arc.delay_ps for arc in arcs_of(WRITE_OUTPUT, "min")] == pytest.approx([77.876, 34.851, 160.609])


@pytest.mark.parametrize("index, change", [
    (1, {"input_edge": "fall", "output_edge": "rise"}),
    (2, {"output_edge": "fall"}),
    (2, {"timing_type": "combinational"}),
    (2, {"timing_type": "three_state_disable"}),
])
def test_a_swapped_edge_or_type_fails(index, change):
    print(f"describe stage {index + 1} with {change} and hold OpenSTA's arcs to it", flush=True)
    stages = list(P2.stages)
    stages[index] = dataclasses.replace(stages[index], **change)
    described = dataclasses.replace(P2, stages=stages)
    problems = timing.arc_problems(described, arcs_of(WRITE_OUTPUT, "max"), "max")
    print(f"  {problems}", flush=True)
    assert len(problems) == 1 and f"arc {index + 1} is" in problems[0]


def test_a_missing_stage_fails():
    print("hold two reported arcs to three stages", flush=True)
    problems = timing.arc_problems(P2, arcs_of(WRITE_OUTPUT, "max")[:2], "max")
    assert problems == ["the max path crosses 2 cells, but p2 has 3 stages"]


def test_the_role_of_the_enabled_arc_is_taken():
    print("take the arc's role from report_edges, not the stage", flush=True)
    output = WRITE_OUTPUT.replace("TE_B -> Z tristate enable", "TE_B -> Z combinational")
    arcs = arcs_of(output, "max")
    assert arcs[2].timing_type == "combinational"
    assert timing.arc_problems(P2, arcs, "max") == [
        "the max path's arc 3 is u3 TE_B Z fall rise combinational, "
        "but the stage is u3 TE_B Z fall rise three_state_enable"
    ]


def test_a_disabled_edge_is_passed_over():
    print("add a disabled disable edge of the same edges and delay", flush=True)
    disabled = "TE_B -> Z tristate disable\n  Disabled by constant\n  v -> Z1 0.160609:0.160713\n"
    output = WRITE_OUTPUT.replace("end edges u3/TE_B u3/Z", disabled + "end edges u3/TE_B u3/Z")
    assert arcs_of(output, "max")[2].timing_type == "three_state_enable"


def test_two_enabled_roles_fail():
    print("add an enabled disable edge of the same edges and delay", flush=True)
    enabled = "TE_B -> Z tristate disable\n  v -> Z1 0.160609:0.160713\n"
    output = WRITE_OUTPUT.replace("end edges u3/TE_B u3/Z", enabled + "end edges u3/TE_B u3/Z")
    with pytest.raises(TimingError, match="roles tristate disable, tristate enable, not one"):
        arcs_of(output, "max")


@pytest.mark.parametrize("text, old, new", [
    ("delay", "  v -> Z1 0.160609:0.160713", "  v -> Z1 0.160609:0.160715"),
    ("role", "TE_B -> Z tristate enable", "TE_B -> Z nokit role"),
    ("transition", "  v -> Z1 0.160609:0.160713", "  v -> Q1 0.160609:0.160713"),
])
def test_an_arc_that_matches_nothing_known_fails(text, old, new):
    print(f"change the enable edge's {text} in report_edges", flush=True)
    with pytest.raises(TimingError):
        arcs_of(WRITE_OUTPUT.replace(old, new), "max")


# Refuse a missing or garbled report


@pytest.mark.parametrize("old, new", [
    ("   0.035249    0.113222 v u2/Y", "   0.035249    0.113222 v u2/Y garbled"),
    ("   0.035249    0.113222 v u2/Y", "   0.035249    0.113999 v u2/Y"),
    ("               0.274529   data arrival time\n", ""),
    ("Path Type: max", "Path Type: min"),
    ("   0.000511    0.274529 ^ out (out)\n", ""),
])
def test_a_garbled_path_report_fails(old, new):
    print(f"replace {old.strip()!r} with {new.strip()!r} in the max path", flush=True)
    output = WRITE_OUTPUT.replace(old, new, 1)
    with pytest.raises(TimingError):
        path_of(output, "max")


def test_no_path_fails():
    print("read a path report that finds no path", flush=True)
    with pytest.raises(TimingError, match="finds no max path"):
        timing.parse_path(["No paths found."], "max", "in", "out")


@pytest.mark.parametrize("old, new", [
    ("end path max\n", ""),
    ("begin net n2\n", ""),
    ("done write\n", "done write\npaths found: 1\n"),
    ("linked p2 4 instances", "linked p2 3 instances"),
    ("begin path min\n", "begin path max\n"),
])
def test_a_garbled_session_fails(old, new):
    print(f"replace {old.strip()!r} with {new.strip()!r} in the write session", flush=True)
    with pytest.raises(TimingError):
        sections_of(WRITE_OUTPUT.replace(old, new, 1))


@pytest.mark.parametrize("key", [("path", "max"), ("edges", "u3/TE_B", "u3/Z"), ("net", "out"), ("parasitics",)])
def test_a_missing_section_fails(key):
    print(f"leave out the section {' '.join(key)}", flush=True)
    found = sections_of(WRITE_OUTPUT)
    del found[key]
    with pytest.raises(TimingError, match="lacks its section"):
        timing.section(found, *key)


def test_warnings_are_left_to_the_complaints():
    print("put a warning inside a section and between sections", flush=True)
    warning = "Warning 1234: p2.spef line 3, something.\n"
    output = WRITE_OUTPUT.replace("begin path max\n", warning + "begin path max\n" + warning)
    assert path_of(output, "max").arrival_ns == 0.274529


# Hold the net loads


def test_net_reports_are_read():
    found = sections_of(WRITE_OUTPUT)
    reports = {net: timing.parse_net(timing.section(found, "net", net), net) for net in ("n1", "n2", "out")}
    for report in reports.values():
        print(f"{report.net}: total {report.total_pf} pF, wire {report.wire_pf} pF, drivers {report.drivers}", flush=True)
    assert reports["n2"].total_pf == (0.003982, 0.004123)
    assert reports["out"].total_pf == (0.01875, 0.01875)
    assert reports["out"].wire_pf == (0.0024, 0.0024)
    assert reports["out"].drivers == ["u3/Z", "u4/Z"]
    assert reports["out"].loads == ["out"]


@pytest.mark.parametrize("old, new", [
    (" Total capacitance: 0.003982-0.004123\n", ""),
    (" Wire capacitance: 0.000800\n Total capacitance: 0.003982", " Wire capacitance: 0.000800\n Total capacitance: 0.00x982"),
    ("Net n2\n", "Net n1\n"),
    (" Number of pins: 2\n\nDriver pins\n u2/Y", " Number of pins: 2\nstray line\nDriver pins\n u2/Y"),
])
def test_a_garbled_net_report_fails(old, new):
    print(f"replace {old.strip()!r} with {new.strip()!r} in report_net of n2", flush=True)
    found = sections_of(WRITE_OUTPUT.replace(old, new, 1))
    with pytest.raises(TimingError):
        timing.parse_net(timing.section(found, "net", "n2"), "n2")


@pytest.mark.parametrize("gap_ff, fails", [(0.099, False), (0.101, True), (-0.099, False), (-0.101, True)])
def test_the_load_limit(gap_ff, fails):
    print(f"hold a load {gap_ff:+.3f} fF from the SPEF and pins, on the lowest and the highest", flush=True)
    expected = (0.003982, 0.004123)
    for side in (0, 1):
        reported = list(expected)
        reported[side] += gap_ff * 1e-3
        problems = timing.load_problems([load(tuple(reported), expected)])
        print(f"  {problems}", flush=True)
        assert bool(problems) == fails


def test_the_wire_limit():
    print("hold OpenSTA's wire capacitance 0.101 fF from the SPEF", flush=True)
    reported = NetLoad("n2", "u2/Y", (0.003982, 0.004123), (0.003982, 0.004123), (0.000901, 0.000901), 0.0008)
    assert len(timing.load_problems([reported])) == 2
    inside = NetLoad("n2", "u2/Y", (0.003982, 0.004123), (0.003982, 0.004123), (0.000899, 0.000899), 0.0008)
    assert timing.load_problems([inside]) == []


@pytest.mark.parametrize("rise, fall", [(0.003, 0.004), (0.004, 0.003)])
def test_the_expected_load_takes_the_lower_and_higher_edge(rise, fall):
    print(f"load n2 with a TE_B of rise {rise} pF and fall {fall} pF", flush=True)
    pins = {("sky130_fd_sc_hd__ebufn_2", "TE_B"): (rise, fall), ("sky130_fd_sc_hd__inv_1", "Y"): None}
    low, high = timing.expected_load(P2, "n2", {"n2": 0.0008}, pins)
    assert (low, high) == pytest.approx((0.0038, 0.0048))


def test_the_expected_load_of_the_shared_net():
    print("load out with both Z pins, the wire and the port's load", flush=True)
    pins = {("sky130_fd_sc_hd__ebufn_2", "Z"): (0.003, 0.003)}
    assert timing.expected_load(P2, "out", {"out": 0.0024}, pins) == pytest.approx((0.0184, 0.0184))


def test_a_pin_or_net_that_the_inputs_lack_fails():
    print("ask for a net that the SPEF lacks and a pin that the library lacks", flush=True)
    with pytest.raises(TimingError, match="no net n2"):
        timing.expected_load(P2, "n2", {}, {})
    with pytest.raises(TimingError, match="no pin"):
        timing.expected_load(P2, "n2", {"n2": 0.0008}, {})


# Hold the SDF round trip


@pytest.mark.parametrize("gap_ps, fails", [(0.099, False), (0.101, True), (-0.099, False), (-0.101, True)])
def test_the_sdf_limit(gap_ps, fails):
    print(f"move each arrival {gap_ps:+.3f} ps in the SDF round trip", flush=True)
    arrival = {"max": 274.529, "min": 274.027}
    for delay in timing.DELAYS:
        moved = dict(arrival)
        moved[delay] += gap_ps
        problems = timing.sdf_problems(arrival, moved)
        print(f"  {problems}", flush=True)
        assert bool(problems) == fails


def test_annotation_names_each_arc_that_the_sdf_left_out():
    annotated = timing.parse_annotated(timing.section(sections_of(READ_OUTPUT), "annotation"))
    report = path_of(READ_OUTPUT, "max")
    missing = timing.unannotated_arcs(report, annotated)
    print(f"left out: {missing}", flush=True)
    assert missing == ["u3/TE_B -> u3/Z"]

    # Leave out a net arc too
    fewer = {arc for arc in annotated if arc[1] != "u2/Y"}
    assert timing.unannotated_arcs(report, fewer) == ["u2/Y -> u3/TE_B", "u3/TE_B -> u3/Z"]


@pytest.mark.parametrize("old, new", [
    ("Annotated Arcs\n", ""),
    (" delay              u1/A -> u1/Y\n", " delay u1/A to u1/Y\n"),
    ("cell arcs                             7           5           2", "cell arcs 7 5"),
])
def test_a_garbled_annotation_fails(old, new):
    print(f"replace {old.strip()!r} with {new.strip()!r} in the annotation", flush=True)
    found = sections_of(READ_OUTPUT.replace(old, new, 1))
    with pytest.raises(TimingError):
        timing.parse_annotated(timing.section(found, "annotation"))


def test_parasitic_annotation():
    print("read the parasitic annotation, then one unannotated driver", flush=True)
    assert timing.parse_parasitics(timing.section(sections_of(WRITE_OUTPUT), "parasitics")) == []
    lines = ["Found 1 unannotated drivers.", " u2/Y", "Found 0 partially unannotated drivers."]
    assert timing.parse_parasitics(lines) == ["OpenSTA finds 1 unannotated drivers in the SPEF", "OpenSTA lists u2/Y as unannotated"]
    with pytest.raises(TimingError):
        timing.parse_parasitics(["Found 0 unannotated drivers."])
    with pytest.raises(TimingError):
        timing.parse_parasitics(["Found no unannotated drivers.", "Found 0 partially unannotated drivers."])


# Read the SPEF and the library


def test_the_spef_is_read():
    totals = timing.read_spef(ROOT / "paths" / "p2.spef")
    print(f"totals: {totals}", flush=True)
    assert totals["out"] == pytest.approx(0.0024)
    assert totals["n1"] == pytest.approx(0.0008)
    assert sorted(totals) == sorted(P2.nets())


@pytest.mark.parametrize("old, new", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 FF"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"),
    ("3 out 0.0008\n", "3 out 0.0009\n"),
    ("3 out 0.0008\n", "3 out 0.0008 junk\n"),
    ("2 out:1 u4:Z 20\n", "2 out:1 20\n"),
    ("*D_NET out 0.0024", "*D_NET out garbled"),
    ("*END\n\n*D_NET a_other", "\n*D_NET a_other"),
])
def test_a_garbled_spef_fails(tmp_path, old, new):
    print(f"replace {old.strip()!r} with {new.strip()!r} in p2.spef", flush=True)
    text = (ROOT / "paths" / "p2.spef").read_text()
    assert old in text
    garbled = tmp_path / "p2.spef"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(TimingError):
        timing.read_spef(garbled)


def test_a_missing_spef_fails(tmp_path):
    print("read a SPEF that is not there", flush=True)
    with pytest.raises(TimingError, match="cannot read the SPEF"):
        timing.read_spef(tmp_path / "p2.spef")


def test_the_library_pins_are_read():
    pins = timing.read_pins(LIBRARIES["fresh"], {"sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_1"})
    print(f"ebufn_2 TE_B {pins[('sky130_fd_sc_hd__ebufn_2', 'TE_B')]}, Z {pins[('sky130_fd_sc_hd__ebufn_2', 'Z')]}", flush=True)
    assert pins[("sky130_fd_sc_hd__ebufn_2", "TE_B")] == (0.00318155, 0.00332257)
    assert pins[("sky130_fd_sc_hd__ebufn_2", "Z")] == (0.00317514, 0.00317514)
    assert pins[("sky130_fd_sc_hd__inv_1", "Y")] is None


def test_a_garbled_or_short_library_fails(tmp_path):
    text = LIBRARIES["fresh"].read_text()

    # Refuse a library without a path cell
    print("read a library that lacks a cell", flush=True)
    with pytest.raises(TimingError, match="holds no cell nokit"):
        timing.read_pins(LIBRARIES["fresh"], {"nokit"})

    # Refuse an input pin without a capacitance
    print("read an ebufn_2 TE_B without its capacitance", flush=True)
    start = text.index('cell ("sky130_fd_sc_hd__ebufn_2")')
    pin = text.index("pin (TE_B)", start)
    short = tmp_path / "short.lib"
    short.write_text(text[:pin] + text[pin:].replace("capacitance : 0.00332257 ;", "", 1))
    with pytest.raises(TimingError, match="gives no capacitance"):
        timing.read_pins(short, {"sky130_fd_sc_hd__ebufn_2"})

    # Refuse a library that does not parse
    print("read a library cut in half", flush=True)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(TimingError, match="liberty-parser cannot read"):
        timing.read_pins(garbled, {"sky130_fd_sc_hd__ebufn_2"})


def test_a_description_that_does_not_join_fails():
    print("describe stages whose nets and edges do not join", flush=True)
    stages = list(P2.stages)
    with pytest.raises(TimingError, match="gives a rise edge, but u2 takes a fall edge"):
        timing.described(dataclasses.replace(P2, stages=[stages[0], dataclasses.replace(stages[1], input_edge="fall"), stages[2]]))
    with pytest.raises(TimingError, match="u1 drives n1, but u3 takes n2"):
        timing.described(dataclasses.replace(P2, stages=[stages[0], stages[2]]))
    with pytest.raises(TimingError, match="not rise or fall"):
        timing.described(dataclasses.replace(P2, stages=[dataclasses.replace(stages[0], input_edge="up"), *stages[1:]]))
    with pytest.raises(TimingError, match="which the netlist does not hold"):
        timing.described(dataclasses.replace(P2, stages=[Stage("u9", "A", "Y", "fall", "rise"), *stages[1:]]))


# Run the real flow


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """Time P2 on each library of the build, once for the module."""
    found = {}
    for age, library in LIBRARIES.items():
        assert library.is_file(), f"no {age} library at {library}; build it with make library"
        found[age] = timing.time_path(P2, library, tmp_path_factory.mktemp(age))
    return found


def test_p2_on_every_library(timed):
    for age, result in timed.items():
        print(
            f"{age}: max {result.arrival_ps['max']:.3f} ps, min {result.arrival_ps['min']:.3f} ps, "
            f"after the SDF max {result.sdf_arrival_ps['max']:.3f} ps, min {result.sdf_arrival_ps['min']:.3f} ps",
            flush=True,
        )
        for net in result.loads:
            print(
                f"  {net.net}: OpenSTA {net.reported_pf[0] * 1000:.3f} to {net.reported_pf[1] * 1000:.3f} fF, "
                f"SPEF and pins {net.expected_pf[0] * 1000:.3f} to {net.expected_pf[1] * 1000:.3f} fF",
                flush=True,
            )
        assert result.problems == []
        for delay in timing.DELAYS:
            assert [arc.timing_type for arc in result.arcs[delay]] == [stage.timing_type for stage in P2.stages]


def test_the_sdf_annotates_every_arc_of_p2(timed):
    for age, result in timed.items():
        print(f"{age}: arcs that the SDF left out: {result.unannotated}", flush=True)
    assert all(not result.unannotated for result in timed.values())


def add_picosecond(text: str, instance: str, pins: str, place: int) -> str:
    """Add 1 ps to both values of one place of an instance's IOPATH, refusing an SDF without that place."""
    found = re.search(rf"(\(INSTANCE {instance}\)(?:(?!\(CELL).)*?\(IOPATH {pins} )([^\n]*)", text, re.S)
    assert found, f"the SDF has no IOPATH {pins} of {instance}"
    head, tail = found.group(1), found.group(2)
    values = re.findall(r"\(([^()]*)\)", tail)
    assert len(values) > place and values[place], f"IOPATH {pins} of {instance} has no values in place {place}: {tail}"
    moved = "::".join(f"{float(value) + 0.001:.6f}" for value in values[place].split("::"))
    print(f"  {instance} IOPATH {pins} place {place}: {values[place]} becomes {moved}", flush=True)
    values[place] = moved
    rebuilt = " ".join(f"({value})" for value in values) + ")" * (tail.count(")") - tail.count("("))
    return text[:found.start()] + head + rebuilt + text[found.end():]


def test_add_picosecond_moves_one_place_alone():
    print("add 1 ps to place 1 of an IOPATH of u2 and to place 3 of u3's six-value IOPATH", flush=True)
    text = (
        ' (CELL\n  (INSTANCE u2)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A Y (0.051647::0.056992) (0.034922::0.035328))\n   )\n  )\n )\n'
        ' (CELL\n  (INSTANCE u3)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH TE_B Z () () () (0.160579::0.160683) () (0.106876::0.106964))\n   )\n  )\n )\n'
    )
    moved = add_picosecond(text, "u2", "A Y", 1)
    assert "(IOPATH A Y (0.051647::0.056992) (0.035922::0.036328))" in moved
    moved = add_picosecond(moved, "u3", "TE_B Z", 3)
    assert "(IOPATH TE_B Z () () () (0.161579::0.161683) () (0.106876::0.106964))" in moved
    with pytest.raises(AssertionError, match="no values in place 4"):
        add_picosecond(text, "u3", "TE_B Z", 4)
    with pytest.raises(AssertionError, match="no IOPATH"):
        add_picosecond(text, "u4", "A Z", 0)


def test_a_planted_sdf_delay_moves_the_arrival(tmp_path, monkeypatch):
    print("add 1 ps to u2's falling IOPATH in the SDF between the sessions", flush=True)
    original = timing.session

    def planting(path, library, folder, sources, mode, sta):
        if mode == "read":
            sdf = folder / "p2.sdf"
            sdf.write_text(add_picosecond(sdf.read_text(), "u2", "A Y", 1))
        return original(path, library, folder, sources, mode, sta)

    monkeypatch.setattr(timing, "session", planting)
    result = timing.time_path(P2, LIBRARIES["fresh"], tmp_path / "run")
    print(f"  {result.problems}", flush=True)
    assert len(result.problems) == 2
    assert all("after the SDF round trip" in problem and "+0.9990 ps" in problem for problem in result.problems)


def test_a_swapped_edge_finds_no_path(tmp_path):
    print("time P2 on the fresh library with u2 described as falling at its input", flush=True)
    stages = list(P2.stages)
    stages[0] = dataclasses.replace(stages[0], output_edge="fall")
    stages[1] = dataclasses.replace(stages[1], input_edge="fall")
    with pytest.raises(TimingError, match="finds no max path"):
        timing.time_path(dataclasses.replace(P2, stages=stages), LIBRARIES["fresh"], tmp_path / "run")


def test_a_warning_on_the_spef_fails(tmp_path):
    print("time P2 with a SPEF net that the netlist lacks", flush=True)
    sources = tmp_path / "sources"
    shutil.copytree(ROOT / "paths", sources)
    spef = sources / "p2.spef"
    spef.write_text(spef.read_text() + "\n*D_NET nokit 0.0008\n*CONN\n*P in I\n*CAP\n1 in 0.0008\n*RES\n*END\n")
    result = timing.time_path(P2, LIBRARIES["fresh"], tmp_path / "run", sources)
    print(f"  {result.problems}", flush=True)
    assert result.problems and all("warned" in problem for problem in result.problems)


def test_a_garbled_spef_stops_opensta(tmp_path, monkeypatch):
    print("time P2 with a SPEF that OpenSTA cannot parse, past the check's own reader", flush=True)
    sources = tmp_path / "sources"
    shutil.copytree(ROOT / "paths", sources)
    spef = sources / "p2.spef"
    spef.write_text(spef.read_text().replace("*RES\n1 in u1:A 20", "*RES\n1 in u1:A 20 ohm", 1))
    monkeypatch.setattr(timing, "read_spef", lambda path: {net: 0.0008 for net in P2.nets()})
    with pytest.raises(TimingError, match="the write session failed: sta ended with exit code 1, after: Error"):
        timing.time_path(P2, LIBRARIES["fresh"], tmp_path / "run", sources)


def test_a_garbled_sdf_stops_the_read_session(tmp_path):
    print("read back an SDF with a garbled IOPATH", flush=True)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "p2.sdf").write_text("(DELAYFILE\n (SDFVERSION \"3.0\")\n (CELL (CELLTYPE \"p2\") (IOPATH A A A))\n)\n")
    with pytest.raises(TimingError, match="the read session failed: sta ended with exit code 1, after: Error"):
        timing.session(P2, LIBRARIES["fresh"], folder, ROOT / "paths", "read", shutil.which("sta"))


def test_a_missing_tool_or_file_fails(tmp_path, monkeypatch):
    print("time P2 with no sta on PATH, then with no library and no netlist", flush=True)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimingError, match="sta is not on PATH"):
        timing.time_path(P2, LIBRARIES["fresh"], tmp_path / "run")
    monkeypatch.undo()
    with pytest.raises(TimingError, match="cannot read the library"):
        timing.time_path(P2, tmp_path / "nokit.lib", tmp_path / "run")
    sources = tmp_path / "sources"
    shutil.copytree(ROOT / "paths", sources)
    (sources / "p2.v").unlink()
    with pytest.raises(TimingError, match="no p2.v in"):
        timing.time_path(P2, LIBRARIES["fresh"], tmp_path / "run", sources)


def test_an_unsafe_folder_fails(tmp_path):
    print("time P2 into a folder whose name holds a brace", flush=True)
    with pytest.raises(TimingError, match="holds a brace"):
        timing.time_path(P2, LIBRARIES["fresh"], tmp_path / "run{1}")


SDF_CELLS = """  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE u2)
    (IOPATH A Y (0.051631::0.056982) (0.034851::0.035249))
  (CELLTYPE "sky130_fd_sc_hd__ebufn_2")
  (INSTANCE u3)
    (COND TE_B == 1'b0
     (IOPATH A Z (0.182690::0.182690) (0.134063::0.134063)))
    (IOPATH TE_B Z (0.160609::0.160713) (0.106901::0.106990))
"""
ENABLE = {("sky130_fd_sc_hd__ebufn_2", "TE_B", "Z")}


def test_enable_iopath_takes_the_six_value_form():
    print("move the enable arc's two delays to the Z1 and Z0 places and leave every other IOPATH", flush=True)
    text, count = timing.six_value_enables(SDF_CELLS, ENABLE, "t.sdf")
    assert count == 1
    assert "    (IOPATH TE_B Z () () () (0.160609::0.160713) () (0.106901::0.106990))\n" in text
    assert text.replace("() () () (0.160609::0.160713) () (0.106901::0.106990)", "(0.160609::0.160713) (0.106901::0.106990)") == SDF_CELLS


def test_enable_iopath_of_another_cell_or_pin_is_left():
    print("leave the IOPATHs of a pin pair or cell that the library does not enable", flush=True)
    for pairs in ({("sky130_fd_sc_hd__ebufn_2", "A", "Z")}, {("sky130_fd_sc_hd__ebufn_4", "TE_B", "Z")}, set()):
        text, count = timing.six_value_enables(SDF_CELLS, pairs, "t.sdf")
        assert count == (1 if ("sky130_fd_sc_hd__ebufn_2", "A", "Z") in pairs else 0)
        if not count:
            assert text == SDF_CELLS


def test_enable_iopath_with_more_values_fails():
    print("refuse an enable IOPATH that already holds more than two values", flush=True)
    text = SDF_CELLS.replace("(IOPATH TE_B Z (0.160609::0.160713) (0.106901::0.106990))",
                             "(IOPATH TE_B Z (0.1) (0.1) (0.1) (0.16) (0.1) (0.10))")
    with pytest.raises(timing.TimingError, match="more than two values"):
        timing.six_value_enables(text, ENABLE, "t.sdf")


def test_a_planted_enable_delay_moves_the_arrival(tmp_path, monkeypatch):
    print("add 1 ps to u3's enable IOPATH in the SDF between the sessions", flush=True)
    original = timing.session

    def planting(path, library, folder, sources, mode, sta):
        if mode == "read":
            sdf = folder / "p2.sdf"
            sdf.write_text(add_picosecond(sdf.read_text(), "u3", "TE_B Z", 3))
        return original(path, library, folder, sources, mode, sta)

    monkeypatch.setattr(timing, "session", planting)
    result = timing.time_path(P2, LIBRARIES["fresh"], tmp_path / "run")
    print(f"  {result.problems}", flush=True)
    assert result.problems and all("after the SDF round trip" in problem for problem in result.problems)
