"""Disable check tests"""

from __future__ import annotations

import json

import numpy as np
import pytest

from wearpath import decks, disable
from wearpath.characterize import DISABLE_FLAT_NS, ArcWork, Characterizer, disable_load_dependence
from wearpath.disable import KIT_MEDIAN_PERCENT, DisableError, Edge, Point, Verdict, judge, worst
from wearpath.kit import Kit, KitError
from wearpath.ngspice import Job, MeasureFailed, Runner
from wearpath.table import Table

CORNER = "tt_025C_1v80"
KEY = "arc:sky130_fd_sc_hd__ebufn_2/TE_B-Z-disable"
VDD = 1.8

# Give a point as test inputs: 0.5 fF outside Z, whose own capacitance is taken as 3.1751 fF
LOAD_OFFSET = 0.0031751
POINT = Point(0.1225, 0.0036751, LOAD_OFFSET)
SLEWS = [0.01, 0.1225, 1.5]
LOADS = [0.0036751, 0.01, 0.1281]

# Set the two stored delays as test inputs far enough apart that a swapped edge misses
STORED_PS = {"cell_rise": 65.0, "cell_fall": 34.0}

# Give a kit table of 2 by 2 points whose four values all differ, in ns
KIT_AXES = ([0.05, 1.0], [0.005, 0.05])


def row(**changes) -> dict:
    """Give a clean check deck row at the point, the first edge drawing current into the cell, then apply changes."""
    found = {
        "slew": 1.225e-10, "external": 5e-16, "step": 1e-13, "stop": 7.3e-10,
        "input_first": 1.225e-10, "held_first": 0.36, "before_first": -2.0e-5, "after_first": 1e-4, "delay_first": 6.5e-11,
        "points_first": 7300.0,
        "input_second": 1.225e-10, "held_second": 1.44, "before_second": 1.5e-5, "after_second": -1e-4,
        "delay_second": 3.4e-11, "points_second": 7300.0,
    }
    found.update(changes)
    return found


def flat(values_ns: list[float]) -> Table:
    """Give a table over SLEWS and LOADS whose rows hold one value each, as a disable table is written."""
    return Table(SLEWS, LOADS, [[value] * len(LOADS) for value in values_ns])


def kit_table(values_ns: list[list[float]]) -> tuple:
    return (list(KIT_AXES[0]), list(KIT_AXES[1]), values_ns)


# Arithmetic


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["late", "early"])
def test_percent_bound_just_inside_and_just_past(sign):
    print(f"judge a table 4.99 and 5.01 ps {'late' if sign > 0 else 'early'} of a 100 ps second simulation")
    assert judge("cell_rise", 100.0 + sign * 4.99, 100.0).passed
    assert not judge("cell_rise", 100.0 + sign * 5.01, 100.0).passed
    assert judge("cell_rise", 100.0, 100.0).bound_ps == pytest.approx(5.0)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["late", "early"])
def test_floor_bound_just_inside_and_just_past(sign):
    print(f"judge a table 1.99 and 2.01 ps {'late' if sign > 0 else 'early'} of a 15 ps second simulation")
    assert judge("cell_fall", 15.0 + sign * 1.99, 15.0).passed
    assert not judge("cell_fall", 15.0 + sign * 2.01, 15.0).passed
    assert judge("cell_fall", 15.0, 15.0).bound_ps == 2.0


def test_swapped_edges_miss():
    print("judge each stored delay against the other edge's second simulation")
    assert not judge("cell_rise", STORED_PS["cell_rise"], STORED_PS["cell_fall"]).passed
    assert not judge("cell_fall", STORED_PS["cell_fall"], STORED_PS["cell_rise"]).passed


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "65", True, None])
def test_value_that_is_not_a_number_fails(value):
    print(f"refuse the stored delay {value!r}")
    with pytest.raises(DisableError, match="not a finite number"):
        judge("cell_rise", value, 65.0)


def test_worst_takes_the_larger_share_in_either_order():
    print("pick the edge furthest out as a share of its bound, whichever comes first")
    small, large = judge("cell_rise", 101.0, 100.0), judge("cell_fall", 17.0, 15.0)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(DisableError):
        worst([])


# Kit median


def test_median_error_by_hand_off_the_grid():
    print("read an own table with different corners at kit points off its grid in both axes and in its last interval")
    own = Table([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], [[0.010, 0.012, 0.020], [0.030, 0.034, 0.050], [0.100, 0.110, 0.150]])

    # Place each kit point halfway into a cell of the own grid, the last ones in the last interval of each axis
    kit = ([0.055, 0.55], [0.0055, 0.055], [[0.021, 0.030], [0.050, 0.100]])

    # Blend by hand: 0.0215, 0.029, 0.0685 and 0.086 ns, so 2.381, 3.333, 37.0 and 14.0 % off the kit
    assert own.at(0.055, 0.0055) == pytest.approx(0.0215)
    assert own.at(0.055, 0.055) == pytest.approx(0.029)
    assert own.at(0.55, 0.0055) == pytest.approx(0.0685)
    assert own.at(0.55, 0.055) == pytest.approx(0.086)
    assert disable.median_error(own, kit, "cell_rise") == pytest.approx((10.0 / 3.0 + 14.0) / 2)


def test_kit_zero_counts_as_the_largest_error():
    print("count a kit zero against an own value as an infinite error, which the median passes over")
    own = Table(*KIT_AXES, [[0.010, 0.020], [0.030, 0.040]])
    kit = kit_table([[0.0, 0.021], [0.033, 0.048]])
    assert disable.median_error(own, kit, "cell_fall") == pytest.approx((100.0 / 11.0 + 100.0 / 6.0) / 2)


def test_zero_against_zero_is_no_error():
    print("count an own zero against a kit zero as no error")
    own = Table(*KIT_AXES, [[0.0, 0.0], [0.0, 0.0]])
    assert disable.median_error(own, kit_table([[0.0, 0.0], [0.0, 0.0]]), "cell_rise") == 0.0


def medians_at(rise_percent: float, fall_percent: float) -> dict[str, float]:
    """Give the medians of own tables that lie the given share above kit tables whose values all differ."""
    kit = [[0.040, 0.041], [0.080, 0.083]]
    own = {
        "cell_rise": Table(*KIT_AXES, np.array(kit) * (1 + rise_percent / 100)),
        "cell_fall": Table(*KIT_AXES, np.array(kit) * (1 - fall_percent / 100)),
    }
    return disable.kit_medians(own, {"cell_rise": kit_table(kit), "cell_fall": kit_table(kit)})


@pytest.mark.parametrize("worse", ["cell_rise", "cell_fall"])
def test_kit_gate_just_inside_and_just_past(worse):
    print(f"judge {worse} at 24.99 and 25.01 % off the kit while the other table lies 3 % off")
    for percent, passes in ((24.99, True), (25.01, False)):
        medians = medians_at(percent, 3.0) if worse == "cell_rise" else medians_at(3.0, percent)
        print(f"  medians {medians}")
        assert medians[worse] == pytest.approx(percent, rel=1e-9)
        verdict = Verdict(KEY, medians, [judge("cell_rise", 65.0, 65.0), judge("cell_fall", 34.0, 34.0)])
        assert verdict.kit_passed is passes and verdict.passed is passes
        if not passes:
            assert f"{percent:.1f} % on {worse}" in verdict.reason()


@pytest.mark.parametrize(
    "kit, message",
    [
        ({"cell_rise": kit_table([[0.04, 0.041], [0.08, 0.083]])}, "no cell_fall"),
        ({"cell_rise": kit_table([[0.04, 0.041]]), "cell_fall": kit_table([[0.04, 0.041], [0.08, 0.083]])}, "cannot be read"),
        ({"cell_rise": kit_table([[0.04, float("nan")], [0.08, 0.083]]), "cell_fall": kit_table([[0.04, 0.041], [0.08, 0.083]])},
         "cannot be read"),
        ({"cell_rise": ([0.05], [0.005], [[0.04]]), "cell_fall": kit_table([[0.04, 0.041], [0.08, 0.083]])}, "cannot be read"),
    ],
    ids=["missing table", "short values", "value not finite", "one point"],
)
def test_missing_or_garbled_kit_table_fails(kit, message):
    print(f"refuse a kit table with {message}")
    own = {kind: Table(*KIT_AXES, [[0.04, 0.041], [0.08, 0.083]]) for kind in disable.TABLES}
    with pytest.raises(DisableError, match=message):
        disable.kit_medians(own, kit)


def test_kit_reference_tables_of_ebufn_2():
    print("read the kit's disable tables of ebufn_2 at tt, 7 by 7 points, for comparison alone")
    found = Kit().reference_tables("ebufn_2", CORNER, "TE_B", "Z", "three_state_disable")
    slews, loads, values = found["cell_rise"]
    assert len(slews) == 7 and len(loads) == 7 and len(values) == 7
    assert slews[0] == pytest.approx(0.01) and loads[0] == pytest.approx(0.0032537)
    assert values[0][0] == pytest.approx(0.046668) and found["cell_fall"][2][6][0] == pytest.approx(-0.1037431)


def test_kit_reference_tables_of_a_missing_group_fail():
    print("refuse to read a disable group that inv_1 does not have")
    with pytest.raises(KitError, match="0 timing groups"):
        Kit().reference_tables("inv_1", CORNER, "A", "Y", "three_state_disable")


def test_choose_takes_the_smaller_worse_median_in_either_order():
    print("choose the candidate whose worse table lies closer to the kit, whichever comes first")
    closer = {"cell_rise": 27.5, "cell_fall": 5.8}
    further = {"cell_rise": 3.7, "cell_fall": 212.4}
    assert disable.choose({(0.2, 0.05): closer, (0.1, 0.01): further}) == (0.2, 0.05)
    assert disable.choose({(0.1, 0.01): further, (0.2, 0.05): closer}) == (0.2, 0.05)
    assert disable.choose({(0.1, 0.1): {"cell_rise": 10.0, "cell_fall": 20.0}, (0.2, 0.1): {"cell_rise": 20.0, "cell_fall": 10.0}}) == (0.1, 0.1)
    with pytest.raises(DisableError):
        disable.choose({})


# Check deck rows


def test_clean_row_gives_both_delays():
    print("read 65 and 34 ps from a clean row")
    found = disable.second_delays([row()], POINT, VDD, 0.2, 0.05)
    assert found == pytest.approx({"cell_rise": 65.0, "cell_fall": 34.0})


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"delay_first": float("nan")}, "not one finite number"),
        ({"external": 6e-16}, "external"),
        ({"input_second": 1.3e-10}, "input slew"),
        ({"held_first": 0.18}, "holds the output"),
        ({"before_first": 2.0e-5}, "against the sense"),
        ({"before_second": -1.5e-5}, "against the sense"),
        ({"after_second": 0.06}, "still carries"),
    ],
    ids=["not finite", "other load", "other slew", "other held level", "first sense", "second sense", "not fallen"],
)
def test_garbled_row_fails(changes, message):
    print(f"refuse a row with {changes}")
    with pytest.raises(DisableError, match=message):
        disable.second_delays([row(**changes)], POINT, VDD, 0.2, 0.05)


def test_missing_value_and_row_count_fail():
    print("refuse a row without its first delay, and zero or two rows")
    broken = row()
    del broken["delay_first"]
    with pytest.raises(DisableError, match="no delay_first"):
        disable.second_delays([broken], POINT, VDD, 0.2, 0.05)
    for count in (0, 2):
        with pytest.raises(DisableError, match="rows, not one"):
            disable.second_delays([row()] * count, POINT, VDD, 0.2, 0.05)


# Verdicts


def verdict(medians=(27.5, 5.8), stored=(65.0, 34.0)) -> Verdict:
    return Verdict(KEY, dict(zip(disable.TABLES, medians)), [judge("cell_rise", stored[0], 65.0), judge("cell_fall", stored[1], 34.0)])


def test_verdict_lines():
    print("judge a passing and a missing arc, written and left out, with and without a row")
    passing, missing = verdict(medians=(10.0, 5.8)), verdict()
    row_list = [(KEY, "left out of every library")]
    assert disable.verdict_line(passing, True, None)[0]
    assert not disable.verdict_line(passing, False, None)[0]
    assert not disable.verdict_line(missing, True, row_list)[0]
    assert disable.verdict_line(missing, False, row_list)[0]
    assert not disable.verdict_line(missing, False, [])[0]
    second_miss = verdict(medians=(10.0, 5.8), stored=(65.0, 40.0))
    assert not second_miss.passed and "second simulation gives 34.000 ps where the table stores 40.000 ps" in second_miss.reason()


def test_load_dependence_just_inside_and_just_past(tmp_path):
    print(f"hold a disable delay's first and last load within {DISABLE_FLAT_NS * 1e3:g} ps")
    kit = Kit()
    cell = kit.cell("ebufn_2", CORNER)
    arc = [arc for arc in Characterizer(kit, "hvt", CORNER, None, tmp_path).arcs(cell) if arc.kind == "disable"][0]
    for difference, passes in ((0.99 * DISABLE_FLAT_NS, True), (1.01 * DISABLE_FLAT_NS, False)):
        work = ArcWork(cell, arc, [0.01, 1.5], [0.0036751, 0.1281], (0.01, 0.0036751), offset=LOAD_OFFSET)
        for slew in work.slews:
            for load in work.loads:
                extra = difference if (slew, load) == (1.5, 0.1281) else 0.0
                work.points[(slew, load)] = {
                    (0, name): {"delay_first": 0.065 + extra, "delay_second": 0.034} for name, _, _ in decks.CONDITIONS
                }
        problem = disable_load_dependence(work)
        print(f"  {difference * 1e3:.5f} ps: {problem or 'flat'}")
        assert (problem == "") is passes


def test_result_record_keeps_the_figures():
    print("keep the point, the medians and each edge's figures in the result")
    planned = disable.Plan(KEY, "TE_B-Z-disable", POINT, [{"A": 0}, {"A": 1}], STORED_PS, {"cell_rise": 27.5, "cell_fall": 5.8},
                           Job("x", "", 1))
    result = disable.result_record("ab" * 32, CORNER, "hvt", [planned], [verdict()], [False])
    json.dumps(result)
    arc = result["arcs"][KEY]
    assert arc["result"] == "miss" and arc["written"] is False and arc["kit_median_pct"]["cell_rise"] == 27.5
    assert [edge["table"] for edge in arc["edges"]] == ["cell_rise", "cell_fall"]
    assert arc["edges"][1]["sides"] == {"A": 1} and arc["external_pf"] == pytest.approx(0.0005)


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
def simulated(tmp_path_factory):
    """Run the template at one slew and the first and last load index, fresh, and the second simulation at the first."""
    build = tmp_path_factory.mktemp("disable")
    kit = Kit()
    with Runner(build, 2) as runner:
        characterizer = Characterizer(kit, "hvt", CORNER, runner, build)
        cell = kit.cell("ebufn_2", CORNER)
        arc = [arc for arc in characterizer.arcs(cell) if arc.kind == "disable"][0]
        work = ArcWork(cell, arc, [POINT.slew_ns], [POINT.load_pf, 0.1281], (POINT.slew_ns, POINT.load_pf), offset=LOAD_OFFSET)
        deck = characterizer.deck(work, list(zip(work.slews * 2, work.loads)), (decks.FRESH,))
        print("simulating the template at 0.1225 ns and the first and last load index", flush=True)
        characterizer.store(work, deck, runner.run([Job("template", decks.render(deck), deck.row_count)])[0])
        stored = {
            "cell_rise": work.value(POINT.slew_ns, POINT.load_pf, 0, "fresh", "delay_first") * 1000.0,
            "cell_fall": work.value(POINT.slew_ns, POINT.load_pf, 0, "fresh", "delay_second") * 1000.0,
        }
        sides = [{"A": 0}, {"A": 1}]
        planned = disable.plan(kit, CORNER, "hvt", cell, "TE_B", "Z", POINT, sides, stored, {"cell_rise": 0.0, "cell_fall": 0.0})
        print("simulating the second deck with its 0 V probe", flush=True)
        found = disable.run([planned], runner, VDD)[0]
    return work, planned, found


def test_first_and_last_load_index_agree(simulated):
    print("hold the template's delays at 3.675 fF and 128.1 fF equal, as the held output does not feel the load")
    work, _, _ = simulated
    for quantity in ("delay_first", "delay_second"):
        light = work.value(POINT.slew_ns, work.loads[0], 0, "fresh", quantity)
        heavy = work.value(POINT.slew_ns, work.loads[1], 0, "fresh", quantity)
        print(f"  {quantity}: {light * 1e3:.4f} ps and {heavy * 1e3:.4f} ps")
        assert abs(heavy - light) <= DISABLE_FLAT_NS


def test_second_simulation_agrees_on_both_edges(simulated):
    print("compare the template with the deck written apart, on both edges, within 5 % or 2 ps")
    _, planned, found = simulated
    for edge in found.edges:
        print(f"  {edge.table}: template {edge.stored_ps:.3f} ps, second simulation {edge.second_ps:.3f} ps, {edge.ratio:.2f} of the bound")
        assert edge.passed

    # Check that the two edges lie far enough apart that a swap would miss
    rise, fall = found.edges
    assert not judge("cell_rise", rise.stored_ps, fall.second_ps).passed
    assert not judge("cell_fall", fall.stored_ps, rise.second_ps).passed


def test_second_deck_probes_in_series_with_the_output(simulated):
    print("find the 0 V probe between the output and the held source, and each edge's held level")
    _, planned, _ = simulated
    text = planned.job.text
    assert "VPROBE out held 0\nVHOLD held 0 0\n" in text
    first, second = text.index("Run the first edge"), text.index("Run the second edge")
    assert "alter vside_a dc = 0\nalter vhold dc = 0.36\n" in text[first:second]
    assert "alter vside_a dc = 1.8\nalter vhold dc = 1.44\n" in text[second:]
    assert f"meas tran off_at when ratio={decks.DISABLE_CURRENT_SHARE:g} fall=LAST" in text


@pytest.mark.parametrize(
    "changes, message",
    [
        ({}, ""),
        ({"before_first": -2.0e-5}, "against the sense"),
        ({"before_second": 1.5e-5}, "against the sense"),
        ({"after_second": 0.051}, "still"),
    ],
    ids=["clean", "first sense", "second sense", "not fallen"],
)
def test_template_rows_are_checked(tmp_path, changes, message):
    print(f"store a template row with {changes or 'nothing changed'}")
    kit = Kit()
    characterizer = Characterizer(kit, "hvt", CORNER, None, tmp_path)
    cell = kit.cell("ebufn_2", CORNER)
    arc = [arc for arc in characterizer.arcs(cell) if arc.kind == "disable"][0]
    work = ArcWork(cell, arc, [POINT.slew_ns], [POINT.load_pf], (POINT.slew_ns, POINT.load_pf), offset=LOAD_OFFSET)
    deck = characterizer.deck(work, [(POINT.slew_ns, POINT.load_pf)], (decks.FRESH,))

    # Give the template's row: the current into Z is positive where Z was driven low and held above
    found = {
        "state": 0, "condition": 0, "point": 0, "slew": POINT.slew_ns * 1e-9, "load": POINT.load_pf * 1e-12,
        "step_first": 1e-12, "step_second": 1e-12, "points_first": 900, "points_second": 900,
        "before_first": 2.0e-5, "before_second": -1.5e-5, "after_first": 0.001, "after_second": -0.001,
        "delay_first": 6.5e-11, "delay_second": 3.4e-11, "charge_first": 1e-15, "charge_second": 1e-15,
    }
    found.update(changes)
    if not message:
        characterizer.store(work, deck, [found])
        assert work.value(POINT.slew_ns, POINT.load_pf, 0, "fresh", "delay_first") == pytest.approx(0.065)
        return
    with pytest.raises(MeasureFailed, match=message):
        characterizer.store(work, deck, [found])
