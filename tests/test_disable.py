"""Disable check tests"""

from __future__ import annotations

import json
import math

import pytest

from wearpath import disable
from wearpath.disable import DisableError, Edge, Point, correction_ps, judge, pending_verdict, worst
from wearpath.kit import Kit
from wearpath.ngspice import Job, MeasureFailed, Runner, SimulationError, parse_rows

CORNER = "tt_025C_1v80"
KEY = "disable:ebufn_2"

# Give the probe's point as test inputs: 0.5 fF outside Z, whose own capacitance is taken as 2.7537 fF
SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0032537, 0.01, 0.128191]
LOAD_OFFSET = 0.0027537
POINT = Point(0.1, 0.0032537, LOAD_OFFSET)

# Set both stored delays as test inputs to the stack-current delay of about 15 ps that the probe found with A low
STORED_NS = 0.015

# Estimate the first edge by hand from the probe's figures. The stack stops conducting about
# 15 ps after TE_B's threshold, and the pull then needs R C ln(10/9), 100 ps with C near three
# times the index's 3.25 fF once the inner node follows Z. A factor of 1.3 either way passes a
# few per cent of model or step change but neither half nor twice the delay, nor the second
# edge's 83 ps in place of the first's.
HAND_ESTIMATE_PS = 115.0
HAND_FACTOR = 1.3

# Give the pull's delay at the lightest index, R C ln(10/9) with 100 kOhm and 3.2537 fF
CORRECTION_PS = 34.28

VDD = 1.8


def edge(stored_ps: float, disagreement_ps: float, table: str = "cell_rise") -> Edge:
    """Build an edge whose remainder lies the given amount off the stored delay."""
    return judge(table, stored_ps, stored_ps + disagreement_ps + CORRECTION_PS, CORRECTION_PS)


def row(**changes) -> dict:
    """Give a clean deck row at the probe's point, with Z leaving each rail, then apply changes."""
    found = {
        "slew": 1e-10, "external": 5e-16, "resistance": 1e5, "step": 1e-13, "stop": 1.16e-9,
        "input_first": 1e-10, "start_first": 0.025, "end_first": 1.77, "delay_first": 1.17e-10, "points_first": 11642.0,
        "input_second": 1e-10, "start_second": 1.72, "end_second": 0.03, "delay_second": 8.3e-11, "points_second": 11642.0,
    }
    found.update(changes)
    return found


def arc_record(**changes) -> dict:
    """Give the disable arc fields that the check reads, as test inputs."""
    table = [[STORED_NS] * len(LOADS) for _ in SLEWS]
    found = {
        "related_pin": "TE_B", "output": "Z", "timing_type": "three_state_disable", "timing_sense": "positive_unate",
        "slews": list(SLEWS), "loads": list(LOADS), "edge_sides": [{"A": 0}, {"A": 1}],
        "states": [{"when": "", "sdf_cond": "", "sense": "positive_unate",
                    "tables": {"fresh": {"cell_rise": table, "cell_fall": [list(line) for line in table]}}}],
    }
    found.update(changes)
    return found


def cell_record(arcs: list[dict] | None = None, three_state: bool = True) -> dict:
    """Give the ebufn_2 fields that the check reads, as test inputs."""
    output = {"name": "Z", "function": "(A)", "max_capacitance": 0.128191}
    if three_state:
        output.update(three_state="(TE_B)", load_offset=LOAD_OFFSET)
    return {"cell": "ebufn_2", "name": "sky130_fd_sc_hd__ebufn_2", "inputs": ["A", "TE_B"], "outputs": [output],
            "arcs": [arc_record()] if arcs is None else arcs}


# Arithmetic


def test_correction_by_hand():
    print("take R C ln(10/9) at 100 kOhm and 3.2537 fF as 34.28 ps")
    assert correction_ps(100e3, 0.0032537) == pytest.approx(CORRECTION_PS, abs=0.005)
    assert correction_ps(100e3, 0.0032537) == pytest.approx(100e3 * 3.2537e-15 * math.log(10 / 9) * 1e12, rel=1e-12)


def test_remainder_and_disagreement():
    print("take the correction off the voltage delay and compare with the stored delay")
    found = judge("cell_rise", 15.0, 114.0, CORRECTION_PS)
    assert found.remainder_ps == pytest.approx(79.72)
    assert found.disagreement_ps == pytest.approx(64.72)
    assert found.bound_ps == 2.0
    assert not found.passed


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["late", "early"])
def test_percent_bound_just_inside_and_just_past(sign):
    print(f"judge a 100 ps delay 4.99 and 5.01 ps {'late' if sign > 0 else 'early'} against its 5 % bound")
    assert edge(100.0, sign * 4.99).passed
    assert not edge(100.0, sign * 5.01).passed
    assert edge(100.0, 0.0).bound_ps == pytest.approx(5.0)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["late", "early"])
def test_floor_bound_just_inside_and_just_past(sign):
    print(f"judge a 15 ps delay 1.99 and 2.01 ps {'late' if sign > 0 else 'early'} against the 2 ps floor")
    assert edge(15.0, sign * 1.99).passed
    assert not edge(15.0, sign * 2.01).passed
    assert edge(15.0, 0.0).bound_ps == 2.0


def test_bounds_meet_at_40_ps():
    print("take 2 ps below a 40 ps delay and 5 % above it")
    assert disable.bound(39.0) == 2.0
    assert disable.bound(40.0) == pytest.approx(2.0)
    assert disable.bound(41.0) == pytest.approx(2.05)


def test_worst_edge_in_both_orders():
    print("pick the edge furthest out as a share of its bound, whichever comes first")

    # Give the larger disagreement in ps the smaller share of its bound
    wide = edge(400.0, 10.0, "cell_rise")
    narrow = edge(15.0, -3.0, "cell_fall")
    assert wide.ratio == pytest.approx(0.5) and narrow.ratio == pytest.approx(1.5)
    assert worst([wide, narrow]) is narrow
    assert worst([narrow, wide]) is narrow

    # Give the two edges unequal misses of one bound
    small = edge(15.0, 3.0, "cell_rise")
    large = edge(15.0, 7.0, "cell_fall")
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_no_edge_is_refused():
    print("refuse to pick the worst of no edge")
    with pytest.raises(DisableError):
        worst([])


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "114", [114.0], True], ids=repr)
def test_value_that_is_no_number_is_refused(value):
    print(f"refuse a voltage delay of {value!r}")
    with pytest.raises(DisableError, match="not a finite number"):
        judge("cell_rise", 15.0, value, CORRECTION_PS)


def test_reason_names_the_measured_disagreement():
    print("say the worst edge's disagreement, its stored delay, its share of the bound and its point")
    text = disable.reason(judge("cell_rise", 15.0, 114.0, CORRECTION_PS), POINT)
    print(f"  {KEY}  {text}")
    assert text == (
        "the stack-current delay and the pull's 10 % point less R C ln(10/9) disagree by +64.720 ps on 15.000 ps "
        "(32.36 times the bound), cell_rise at 0.1 ns, 0.0032537 pF"
    )


# Pending list


MISSED = [edge(15.0, 64.7, "cell_rise"), edge(15.0, 1.0, "cell_fall")]
AGREED = [edge(15.0, 1.0, "cell_rise"), edge(15.0, -1.0, "cell_fall")]
LISTED = [("fresh:liberty:x/*", "not characterised yet"), (KEY, "not built yet")]
UNLISTED = [("fresh:liberty:x/*", "not characterised yet")]


def test_miss_without_a_row_fails():
    print("fail a miss that the pending list does not hold")
    stands, line = pending_verdict(KEY, MISSED, POINT, UNLISTED)
    print(f"  {line}")
    assert not stands and line.startswith("FAIL") and "+64.700 ps" in line


def test_miss_with_a_row_stands_and_prints_the_disagreement():
    print("let a listed miss stand and print its measured disagreement")
    stands, line = pending_verdict(KEY, MISSED, POINT, LISTED)
    print(f"  {line}")
    assert stands and line.startswith(f"{KEY}  the stack-current delay") and "+64.700 ps on 15.000 ps" in line


def test_agreement_with_a_row_fails():
    print("fail a row that stays after both edges agree")
    stands, line = pending_verdict(KEY, AGREED, POINT, LISTED)
    print(f"  {line}")
    assert not stands and line.startswith("FAIL") and "must go" in line


def test_agreement_without_a_row_passes():
    print("pass both edges that agree with no row listed")
    stands, line = pending_verdict(KEY, AGREED, POINT, UNLISTED)
    assert stands and not line.startswith("FAIL")


def test_miss_without_a_pending_list_fails():
    print("fail a miss when no pending list is given")
    assert not pending_verdict(KEY, MISSED, POINT, None)[0]
    assert pending_verdict(KEY, AGREED, POINT, None)[0]


# Record fields


def test_check_point_is_the_middle_slew_and_the_lightest_load():
    print("take slews[len // 2] and loads[0], with the external load the index less Z's own")
    point = disable.check_point(arc_record(slews=[0.01, 0.05, 0.1, 0.5]), cell_record()["outputs"][0])
    assert (point.slew_ns, point.load_pf) == (0.1, 0.0032537)
    assert point.external_pf == pytest.approx(0.0005)


def test_index_at_or_below_the_offset_is_refused():
    print("refuse a lightest index that leaves no external load")
    output = {**cell_record()["outputs"][0], "load_offset": 0.0032537}
    with pytest.raises(DisableError, match="external load"):
        disable.check_point(arc_record(), output)


def test_output_without_load_offset_is_refused():
    print("refuse a three-state output with no load_offset")
    output = cell_record()["outputs"][0]
    del output["load_offset"]
    with pytest.raises(DisableError, match="load_offset"):
        disable.check_point(arc_record(), output)


def test_stored_delays_at_the_check_point():
    print("read the fresh cell_rise and cell_fall at the middle slew and the lightest load, in ps")
    rise = [[1.0, 2.0, 3.0], [0.015, 0.5, 0.6], [7.0, 8.0, 9.0]]
    fall = [[1.0, 2.0, 3.0], [0.021, 0.5, 0.6], [7.0, 8.0, 9.0]]
    arc = arc_record()
    arc["states"][0]["tables"]["fresh"] = {"cell_rise": rise, "cell_fall": fall}
    assert disable.stored_delays(arc) == pytest.approx({"cell_rise": 15.0, "cell_fall": 21.0})


def test_missing_table_is_refused():
    print("refuse a disable state without cell_fall")
    arc = arc_record()
    del arc["states"][0]["tables"]["fresh"]["cell_fall"]
    with pytest.raises(DisableError, match="cell_fall"):
        disable.stored_delays(arc)


@pytest.mark.parametrize(
    "sides",
    [None, [{"A": 0}], [{"A": 0}, {"B": 1}], [{"A": 0}, {"A": 2}], [{"A": 0}, {"A": True}], [{"A": 0}, "A"]],
    ids=["none", "one edge", "other pin", "level 2", "boolean", "not a dict"],
)
def test_garbled_edge_sides_are_refused(sides):
    print(f"refuse edge_sides {sides!r}")
    with pytest.raises(DisableError, match="edge_sides"):
        disable.edge_sides(arc_record(edge_sides=sides), cell_record())


def test_record_without_a_three_state_cell_is_refused():
    print("refuse tables that hold no three-state cell")
    with pytest.raises(DisableError, match="no three-state cell"):
        disable.three_state_arcs({"cells": [cell_record(arcs=[], three_state=False)]})


def test_three_state_output_without_a_disable_arc_fails():
    print("fail a three-state output that has no disable arc")
    enable = arc_record(timing_type="three_state_enable")
    with pytest.raises(DisableError, match="0 disable arcs"):
        disable.three_state_arcs({"cells": [cell_record(arcs=[enable])]})


# Rows


def test_clean_row_gives_both_voltage_delays():
    print("read both voltage delays in ps from a clean row")
    found = disable.voltage_delays([row()], POINT, VDD)
    assert found == pytest.approx({"cell_rise": 117.0, "cell_fall": 83.0})


@pytest.mark.parametrize("key", ["delay_first", "delay_second", "input_second", "start_first"])
def test_missing_measurement_fails(key):
    print(f"fail a row without {key}")
    broken = row()
    del broken[key]
    with pytest.raises(DisableError, match=f"no {key}"):
        disable.voltage_delays([broken], POINT, VDD)


@pytest.mark.parametrize("value", [[1.17e-10, 1.2e-10], math.nan, "1.17e-10"], ids=["list", "nan", "text"])
def test_garbled_row_fails(value):
    print(f"fail a row whose delay_first is {value!r}")
    with pytest.raises(DisableError, match="not one finite number"):
        disable.voltage_delays([row(delay_first=value)], POINT, VDD)


def test_garbled_row_line_fails_in_the_parser():
    print("fail an output whose ROW line holds a word where a number belongs")
    with pytest.raises(SimulationError, match="unparsed row"):
        parse_rows("ROW slew=1e-10 input_first=1e-10 input_second=1e-10 delay_first=abc\n", 1, "garbled")


def test_failed_meas_fails_in_the_parser():
    print("fail an output in which the delay meas found no crossing")
    output = "\n".join([
        "Error: measure  delay  trig(TARG) : out of interval",
        " meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.205 td=2e-11 rise=1 failed!",
        "ROW slew=1e-10 input_first=1e-10 input_second=1e-10",
    ])
    with pytest.raises(MeasureFailed):
        parse_rows(output, 1, "failed")


@pytest.mark.parametrize("count", [0, 2])
def test_other_row_count_fails(count):
    print(f"fail a deck of {count} rows")
    with pytest.raises(DisableError, match="not one"):
        disable.voltage_delays([row()] * count, POINT, VDD)


def test_swapped_edges_fail():
    print("fail a first edge that starts Z high and a second that starts it low")
    swapped = row(start_first=1.72, end_first=0.03, start_second=0.025, end_second=1.77)
    with pytest.raises(DisableError, match="not driven low"):
        disable.voltage_delays([swapped], POINT, VDD)


def test_z_that_stays_fails():
    print("fail an edge on which Z does not leave its level by a tenth of the swing")
    with pytest.raises(DisableError, match="only"):
        disable.voltage_delays([row(end_second=1.6)], POINT, VDD)


@pytest.mark.parametrize("factor", [1.0051, 0.9949])
def test_input_slew_just_past_the_tolerance_fails(factor):
    print(f"fail a TE_B ramp {100 * (factor - 1):+.2f} % off the request")
    with pytest.raises(DisableError, match="input slew"):
        disable.voltage_delays([row(input_second=1e-10 * factor)], POINT, VDD)
    disable.voltage_delays([row(input_second=1e-10 * (1 + (factor - 1) * 0.96))], POINT, VDD)


def test_echo_of_another_point_fails():
    print("fail a row that echoes another external load")
    with pytest.raises(DisableError, match="external"):
        disable.voltage_delays([row(external=6e-16)], POINT, VDD)


# Command


def test_missing_tables_fail_the_command(tmp_path, capsys):
    print("fail the command when the tables are missing")
    status = disable.main(["--build", str(tmp_path), "--corner", CORNER, "--flavour", "hvt"])
    out = capsys.readouterr().out
    print(out)
    assert status == 2 and "disable: FAIL" in out and "cannot read the tables" in out


def test_garbled_pending_list_fails_the_command(tmp_path, capsys):
    print("fail the command when the pending list has a row without a reason")
    listing = tmp_path / "pending"
    listing.write_text(f"{KEY}\n")
    status = disable.main(["--build", str(tmp_path), "--corner", CORNER, "--flavour", "hvt", "--pending", str(listing)])
    out = capsys.readouterr().out
    print(out)
    assert status == 2 and "no reason" in out


def test_garbled_tables_fail_the_command(tmp_path, capsys):
    print("fail the command when the tables are not JSON")
    path = tmp_path / "tables" / CORNER / "hvt.json"
    path.parent.mkdir(parents=True)
    path.write_text("{ not json")
    status = disable.main(["--build", str(tmp_path), "--corner", CORNER, "--flavour", "hvt"])
    out = capsys.readouterr().out
    print(out)
    assert status == 2 and "garbled" in out


@pytest.mark.parametrize(
    "option, value, message",
    [
        ("--jobs", "0", "disable: argument --jobs: must be at least 1, not 0"),
        ("--jobs", "-1", "disable: argument --jobs: must be at least 1, not -1"),
        ("--corner", "tt_nocorner", "disable: unknown corner 'tt_nocorner' (known: "),
        ("--flavour", "novt", "disable: unknown flavour 'novt' (known: hvt, svt, lvt)"),
        ("--kit", "nokit", "disable: kit nokit not found: "),
    ],
    ids=["jobs 0", "jobs -1", "unknown corner", "unknown flavour", "unknown kit"],
)
def test_bad_option_is_refused_in_one_line(option, value, message, tmp_path, capsys):
    print(f"refuse {option} {value} before the tables are read")
    arguments = {"--build": str(tmp_path), "--corner": CORNER, "--flavour": "hvt", option: value}
    status = disable.main([word for pair in arguments.items() for word in pair])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 2 and "disable:" not in captured.out
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith(message)
    assert not (tmp_path / "run").exists()


def test_unset_pdk_root_is_refused_in_one_line(tmp_path, capsys, monkeypatch):
    print("refuse a run with PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT")
    status = disable.main(["--build", str(tmp_path), "--corner", CORNER, "--flavour", "hvt"])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 2 and "disable:" not in captured.out
    assert captured.err.splitlines() == ["disable: PDK_ROOT is not set. Set it to the folder that holds sky130A, for example /opt/pdk"]


# Simulation


@pytest.fixture(scope="module")
def probe_plan():
    """Plan the check of ebufn_2 hvt at the probe's point from the test inputs above."""
    kit = Kit()
    cell = cell_record()
    return kit, disable.plan_check(kit, CORNER, "hvt", cell, cell["outputs"][0], cell["arcs"][0])


def test_deck_pulls_each_edge_to_the_other_rail(probe_plan):
    print("render A low with the pull at VPWR, then A high with the pull at ground")
    _, plan = probe_plan
    text = plan.job.text
    first, second = text.index("Run the first edge"), text.index("Run the second edge")
    assert "alter vside_a dc = 0\nalter vpull dc = 1.8\n" in text[first:second]
    assert "alter vside_a dc = 1.8\nalter vpull dc = 0\n" in text[second:]
    assert "CLOAD out 0 5e-16" in text and "RPULL out pull 100000" in text
    assert "VIN in 0 pwl(0 0 2e-11 0 1.86667e-10 1.8)" in text
    assert plan.job.rows == 1 and plan.key == KEY


def test_real_run_at_the_probe_point(probe_plan, tmp_path):
    print("simulate ebufn_2 hvt at 0.1 ns and 0.5 fF outside Z, and compare the first edge with the hand estimate")
    kit, plan = probe_plan
    with Runner(tmp_path, 2) as runner:
        found = disable.run([plan], runner, kit.header(CORNER).voltage)[0]
    rise, fall = found
    for item in found:
        print(
            f"  {item.table}: 10 % point {item.voltage_ps:.3f} ps, less {item.correction_ps:.3f} ps, "
            f"{item.disagreement_ps:+.3f} ps from the stored {item.stored_ps:.3f} ps"
        )
    assert (rise.table, fall.table) == ("cell_rise", "cell_fall")
    assert rise.correction_ps == pytest.approx(CORRECTION_PS, abs=0.005)
    assert HAND_ESTIMATE_PS / HAND_FACTOR < rise.voltage_ps < HAND_ESTIMATE_PS * HAND_FACTOR

    # Expect the second edge past the pull's own delay, as no stack leaves Z faster than R C ln(10/9)
    assert fall.voltage_ps > fall.correction_ps


def test_real_run_where_z_never_leaves_fails(probe_plan, tmp_path):
    print("simulate a first edge pulled to the rail it is driven to, whose meas finds no crossing")
    kit, plan = probe_plan
    text = plan.job.text.replace("alter vside_a dc = 0\nalter vpull dc = 1.8\n", "alter vside_a dc = 0\nalter vpull dc = 0\n")
    assert text != plan.job.text
    with Runner(tmp_path, 2) as runner:
        result = runner.run([Job(plan.job.label + " held", text, 1)])[0]
    print(f"  {result}")
    assert isinstance(result, MeasureFailed)


def test_result_record_keeps_the_edges():
    print("keep the point, each edge's figures and the tables' hash in the result")
    plan = disable.Plan(KEY, "sky130_fd_sc_hd__ebufn_2", "TE_B-Z-disable", POINT, [{"A": 0}, {"A": 1}],
                        {"cell_rise": 15.0, "cell_fall": 15.0}, Job("x", "", 1))
    result = disable.result_record("ab" * 32, CORNER, "hvt", [plan], [MISSED])
    json.dumps(result)
    cell = result["cells"][KEY]
    assert result["tables_sha256"] == "ab" * 32 and cell["result"] == "miss"
    assert [e["result"] for e in cell["edges"]] == ["miss", "pass"]
    assert cell["edges"][0]["sides"] == {"A": 0} and cell["external_pf"] == pytest.approx(0.0005)
    assert set(cell["edges"][0]) >= {"stored_ps", "voltage_ps", "correction_ps", "remainder_ps", "disagreement_ps", "bound_ps"}
