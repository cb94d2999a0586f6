"""Sensitivity check tests"""

from __future__ import annotations

import json
import math
import re
from decimal import Decimal
from pathlib import Path

import pytest

from wearpath import ageing, decks
from wearpath.characterize import Characterizer, geometric_axis, midpoints
from wearpath.kit import InputError, Kit
from wearpath.sensitivity import (
    COLUMNS,
    STEP_DIVISOR,
    CheckError,
    Comparison,
    SensitivityCheck,
    allowed,
    axis_points,
    check_points,
    conditions,
    corner_points,
    last_interval_points,
    left_out_cells,
    listing,
    misses,
    read_comparisons,
    read_result,
    summarise,
    unlisted,
    write_comparisons,
)

# Space five points as cubes, so that each third of the way lands on a round number by hand
CUBES = [0.001, 0.008, 0.027, 0.064, 0.125]

RESULT_KEYS = ("stress_sha256", "lifetime_s", "tables_sha256", "shifts_mv", "arcs", "sensitivity_misses", "left_out")

# Give each age's shifts as the test stress file gives them at 10 years
AGES = {"nbti": ageing.Shifts(0.0, 40.0), "pbti": ageing.Shifts(13.3, 0.0), "bti": ageing.Shifts(13.3, 40.0)}

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
RECORD = ROOT / "build" / "tables" / CORNER / "hvt.json"
OFFSET = re.compile(r"let external = load - (\S+)")


def comparison(simulated_ps: float, model_ps: float, pair: str = "bti", arc: str = "A-Y", cell: str = "inv_1") -> Comparison:
    """Make one comparison at a fixed point."""
    return Comparison(cell, arc, "", "cell_rise", 0.012, 0.0034, 50.0, 50.0, pair, 0.05, simulated_ps, model_ps)


def every_group(*extra: Comparison, arc: str = "A-Y", cell: str = "inv_1") -> list[Comparison]:
    """Give one passing comparison of an arc in every pair and age, and the extra ones."""
    passing = [comparison(100.0, 101.0, pair, arc, cell) for pair in ("n50p50", "nbti", "pbti", "bti")]
    return passing + list(extra)


def by_hand(low: float, high: float) -> float:
    return low * (high / low) ** (1.0 / 3.0)


def test_axis_points():
    """Place the points a third of the way into the first, middle and last interval."""
    print("axis_points: 5-point axis with unequal intervals")

    # Check each point by hand
    middle = (len(CUBES) - 2) // 2
    expected = [by_hand(CUBES[0], CUBES[1]), by_hand(CUBES[middle], CUBES[middle + 1]), by_hand(CUBES[-2], CUBES[-1])]
    found = axis_points(CUBES)
    print(f"  found {found}, expected {expected}")
    assert found == pytest.approx(expected, rel=1e-3)
    assert found == pytest.approx([0.002, 0.012, 0.08], rel=1e-9)

    # Keep clear of the grid and of every geometric centre
    centres = [math.sqrt(low * high) for low, high in zip(CUBES, CUBES[1:])]
    for point in found:
        assert point not in CUBES
        assert all(not math.isclose(point, centre, rel_tol=1e-3) for centre in centres)

    # Take one point on a 2-point axis
    print("axis_points: 2-point axis")
    assert axis_points([0.01, 0.08]) == pytest.approx([0.02], rel=1e-9)

    # Refuse a 1-point axis
    print("axis_points: 1-point axis refused")
    with pytest.raises(CheckError):
        axis_points([0.01])


def test_axis_points_on_a_characterisation_axis():
    """Keep clear of the grid and the rounded centres on an axis that characterize builds."""
    axis = geometric_axis(0.0015, 1.5, 7)
    points = axis_points(axis)
    print(f"axis_points: grid {axis}, points {points}")
    assert len(points) == 3
    for point in points:
        assert point not in axis
        assert point not in midpoints(axis)


def test_check_points():
    """Pair slew and load points on the diagonal and refuse a point simulated before."""
    arc = {
        "related_pin": "A",
        "output": "Y",
        "timing_type": "combinational",
        "slews": CUBES,
        "loads": [0.0005, 0.004, 0.0135, 0.032, 0.0625],
        "simulated": [[0.001, 0.0005], [0.008, 0.004]],
    }
    slews, loads = axis_points(arc["slews"]), axis_points(arc["loads"])

    # Pair first with first, middle with middle, last with last
    print("check_points: diagonal pairing")
    points = check_points(arc)
    print(f"  {points}")
    assert points == list(zip(slews, loads))
    flat = [value for point in points for value in point]
    assert flat == pytest.approx([0.002, 0.001, 0.012, 0.006, 0.08, 0.04], rel=1e-9)

    # Refuse a check point held in simulated
    print("check_points: simulated point refused")
    spoiled = dict(arc, simulated=arc["simulated"] + [list(points[1])])
    with pytest.raises(CheckError):
        check_points(spoiled)


def test_last_interval_points():
    print("last_interval_points: a third and two thirds into the last interval, geometrically", flush=True)
    points = last_interval_points(CUBES)
    print(f"  {points}")
    assert points == pytest.approx([0.08, 0.1], rel=1e-9)
    assert CUBES[-2] < points[0] < points[1] < CUBES[-1]
    assert last_interval_points([0.01, 0.08]) == pytest.approx([0.02, 0.04], rel=1e-9)
    with pytest.raises(CheckError, match="no interval"):
        last_interval_points([0.01])


def test_corner_points_pair_the_slow_slews_with_the_lightest_load():
    """Take the corners off the diagonal and refuse a corner simulated before."""
    arc = {"related_pin": "A", "output": "Y", "timing_type": "combinational", "slews": CUBES,
           "loads": [0.0005, 0.004, 0.0135, 0.032, 0.0625], "simulated": []}
    slews, loads = axis_points(arc["slews"]), axis_points(arc["loads"])
    print("corner_points: a third and two thirds into the last slew interval with lightest, fastest with heaviest")
    points = corner_points(arc)
    print(f"  {points}")
    assert points == [(slews[-1], loads[0]), (last_interval_points(CUBES)[1], loads[0]), (slews[0], loads[-1])]
    assert [value for point in points for value in point] == pytest.approx([0.08, 0.001, 0.1, 0.001, 0.002, 0.04], rel=1e-9)
    assert not set(points) & set(check_points(arc))

    # Refuse a corner held in simulated
    print("corner_points: simulated corner refused")
    for point in points:
        with pytest.raises(CheckError, match="was simulated before"):
            corner_points(dict(arc, simulated=[list(point)]))


def test_corner_points_of_a_one_interval_axis():
    print("corner_points: a 2-point slew axis, whose third the diagonal holds at every load")
    arc = {"related_pin": "A", "output": "Y", "slews": [0.01, 0.08], "loads": CUBES, "simulated": []}
    points = corner_points(arc)
    print(f"  {points}")
    assert len(points) == 1 and points[0] == pytest.approx((0.04, 0.002), rel=1e-9)
    arc = {"related_pin": "A", "output": "Y", "slews": CUBES, "loads": [0.001, 0.008], "simulated": []}
    points = corner_points(arc)
    print(f"  a 2-point load axis: {points}")
    assert len(points) == 1 and points[0] == pytest.approx((0.1, 0.002), rel=1e-9)


def test_check_deck_runs_the_corners_at_the_50_mv_pairs_alone(tmp_path):
    print(f"build the check's deck of inv_1 A-Y from {RECORD.relative_to(ROOT)}", flush=True)
    assert RECORD.is_file(), f"{RECORD} is missing; run characterize with inv_1 first"
    record, _ = ageing.read_tables(RECORD)
    cell = next(cell for cell in record["cells"] if cell["cell"] == "inv_1")
    arc = cell["arcs"][0]
    characterizer = Characterizer(Kit(), record["flavour"], record["corner"], None, tmp_path)
    check = SensitivityCheck(characterizer, record, AGES)
    _, deck = check.deck(cell, arc)
    names = [name for name, *_ in deck.conditions]
    blocks = {name: {point for index, point in deck.entries() if names[index] == name} for name in names}
    for name in names:
        print(f"  {name}: {sorted(blocks[name])}", flush=True)
    diagonal, corners = set(check_points(arc)), set(corner_points(arc))
    assert len(corners) == 3
    for name in ("fresh", "n50p50", "n10p50", "n50p10"):
        assert blocks[name] == diagonal | corners
    for name in ageing.AGES:
        assert blocks[name] == diagonal


def test_built_check_judges_the_ages_on_the_diagonal_alone():
    comparisons = ROOT / "build" / "sensitivity" / CORNER / "hvt" / "check" / "comparisons.csv"
    print(f"read the pairs that {comparisons.relative_to(ROOT)} judges at each point of inv_1 A-Y", flush=True)
    assert RECORD.is_file() and comparisons.is_file(), "run characterize and the sensitivity check first"
    record, _ = ageing.read_tables(RECORD)
    arc = next(cell for cell in record["cells"] if cell["cell"] == "inv_1")["arcs"][0]
    found = {}
    for row in read_comparisons(comparisons):
        if row["cell"] == "sky130_fd_sc_hd__inv_1" and row["arc"] == "A-Y":
            found.setdefault((round(row["slew_ns"], 9), round(row["load_pf"], 12)), set()).add(row["pair"])
    for point, pairs in sorted(found.items()):
        print(f"  {point}: {sorted(pairs)}", flush=True)
    pairs = {"n50p50", "n10p50", "n50p10"}
    for slew, load in check_points(arc):
        assert found[(round(slew, 9), round(load, 12))] == pairs | set(ageing.AGES)
    for slew, load in corner_points(arc):
        assert found[(round(slew, 9), round(load, 12))] == pairs
    assert len(found) == 6


# Give a simulated change, a model error and whether it passes
BOUND_CASES = [
    (100.0, 4.99, True),
    (100.0, 5.01, False),
    (100.0, -4.99, True),
    (100.0, -5.01, False),
    (10.0, 1.99, True),
    (10.0, 2.01, False),
    (10.0, -1.99, True),
    (10.0, -2.01, False),
    (-100.0, 4.99, True),
    (-100.0, 5.01, False),
    (-100.0, -4.99, True),
    (-100.0, -5.01, False),
]


@pytest.mark.parametrize("change, error, passes", BOUND_CASES)
def test_bound(change, error, passes):
    """Pass within 5 % of the change or 2 ps and miss just past it."""
    found = comparison(change, change + error)
    print(f"bound: change {change:g} ps, error {error:+g} ps, allowed {found.allowed_ps:g} ps, passed {found.passed}")
    assert found.error_ps == pytest.approx(error)
    assert found.passed is passes


def test_allowed():
    """Give 5 % of the change above 40 ps and 2 ps below."""
    print("allowed: both regimes and the crossover")
    assert allowed(100.0) == pytest.approx(5.0)
    assert allowed(-100.0) == pytest.approx(5.0)
    assert allowed(10.0) == pytest.approx(2.0)
    assert allowed(0.0) == pytest.approx(2.0)
    assert allowed(40.0) == pytest.approx(2.0)
    assert allowed(41.0) == pytest.approx(2.05)


def test_summarise_picks_the_worst_in_both_orders():
    """Pick the worse comparison whether it comes first or last."""
    worse, better = comparison(100.0, 107.0, "n50p50"), comparison(100.0, 102.0, "n50p50")
    for order in ([worse, better], [better, worse]):
        print(f"summarise: ratios {[round(abs(one.error_ps) / one.allowed_ps, 3) for one in order]}")
        worst = summarise(order)["inv_1/A-Y"]["sensitivity"]["worst"]
        assert worst["ratio"] == pytest.approx(1.4)
        assert worst["error_ps"] == pytest.approx(7.0)


def test_summarise_keeps_each_age_apart():
    """Keep the worst and the misses of the 50 mV pairs and of each age apart."""
    comparisons = [
        comparison(100.0, 106.0, "n50p50"),
        comparison(100.0, 107.0, "n10p50"),
        comparison(100.0, 101.0, "bti"),
        comparison(10.0, 12.5, "bti"),
        comparison(100.0, 104.0, "bti"),
        comparison(100.0, 103.0, "nbti"),
        comparison(-30.0, -32.5, "pbti"),
        comparison(100.0, 130.0, "n50p10", arc="B-Y"),
    ]
    for order in (comparisons, comparisons[::-1]):
        found = summarise(order)
        print(f"summarise: {sorted(found)}, groups of A-Y {sorted(found['inv_1/A-Y'])}")
        assert sorted(found) == ["inv_1/A-Y", "inv_1/B-Y"]
        entry = found["inv_1/A-Y"]

        # Take each group's worst from its own conditions
        assert entry["sensitivity"]["worst"]["ratio"] == pytest.approx(1.4)
        assert entry["sensitivity"]["worst"]["pair"] == "n10p50"
        assert entry["bti"]["worst"]["ratio"] == pytest.approx(1.25)
        assert entry["nbti"]["worst"]["ratio"] == pytest.approx(0.6)
        assert entry["pbti"]["worst"]["ratio"] == pytest.approx(1.25)

        # Count comparisons and misses per group
        assert (entry["sensitivity"]["comparisons"], entry["sensitivity"]["misses"]) == (2, 2)
        assert (entry["bti"]["comparisons"], entry["bti"]["misses"]) == (3, 1)
        assert (entry["nbti"]["misses"], entry["pbti"]["misses"]) == (0, 1)
        assert sorted(found["inv_1/B-Y"]) == ["sensitivity"]


def test_comparisons_round_trip(tmp_path):
    """Read back what write_comparisons wrote."""
    written = [comparison(100.0, 103.0, "n50p50"), comparison(-12.5, -9.0, "bti", arc="B-Y")]
    path = tmp_path / "check" / "comparisons.csv"
    write_comparisons(written, path)
    rows = read_comparisons(path)
    print(f"comparisons: wrote {len(written)}, read {len(rows)}")
    assert len(rows) == len(written)

    # Compare every column
    for expected, row in zip(written, rows):
        names = ("cell", "arc", "when", "table", "pair")
        assert [row[name] for name in names] == [getattr(expected, name) for name in names]
        numbers = ("slew", "load", "dvn_mv", "dvp_mv", "fresh_ns")
        numbers += ("simulated_ps", "model_ps", "error_ps", "allowed_ps")
        keys = [key for key in COLUMNS if key not in names and key != "result"]
        values = [getattr(expected, name) for name in numbers]
        assert [row[key] for key in keys] == pytest.approx(values, rel=1e-6)
        assert row["result"] == ("pass" if expected.passed else "miss")
    assert [row["result"] for row in rows] == ["pass", "miss"]


def good_comparisons(tmp_path) -> str:
    """Write two good comparisons and give the text."""
    path = tmp_path / "good.csv"
    write_comparisons([comparison(100.0, 103.0, "n50p50"), comparison(100.0, 110.0, "bti")], path)
    return path.read_text()


def spoil_header(text: str) -> str:
    return text.replace("model_ps", "modelled_ps", 1)


def spoil_field(text: str) -> str:
    lines = text.splitlines()
    lines[1] = lines[1].rsplit(",", 1)[0]
    return "\n".join(lines) + "\n"


def spoil_number(text: str) -> str:
    lines = text.splitlines()
    fields = lines[2].split(",")
    fields[COLUMNS.index("simulated_ps")] = "fast"
    lines[2] = ",".join(fields)
    return "\n".join(lines) + "\n"


def spoil_result(text: str) -> str:
    return text.replace(",miss", ",maybe")


def keep_header(text: str) -> str:
    return text.splitlines()[0] + "\n"


@pytest.mark.parametrize(
    "spoil",
    [spoil_header, spoil_field, spoil_number, spoil_result, keep_header],
    ids=["wrong columns", "missing field", "number", "result", "no rows"],
)
def test_read_comparisons_refuses(tmp_path, spoil):
    """Refuse a spoiled comparison file."""
    path = tmp_path / "spoiled.csv"
    path.write_text(spoil(good_comparisons(tmp_path)))
    with pytest.raises(CheckError) as refused:
        read_comparisons(path)
    print(f"read_comparisons: {spoil.__name__} refused: {refused.value}")
    assert isinstance(refused.value, InputError)


def test_read_comparisons_refuses_a_missing_file(tmp_path):
    """Refuse a file that is not there."""
    with pytest.raises(CheckError) as refused:
        read_comparisons(tmp_path / "absent.csv")
    print(f"read_comparisons: missing file refused: {refused.value}")


def test_read_comparisons_refuses_bytes_that_are_not_text(tmp_path):
    """Refuse a garbled file that is not UTF-8, as a missing or garbled file must be."""
    path = tmp_path / "garbled.csv"
    path.write_bytes(",".join(COLUMNS).encode() + b"\n\xff\xfe\x00garbled\n")
    print("read_comparisons: non-UTF-8 file")
    with pytest.raises(CheckError):
        read_comparisons(path)


def complete_result() -> dict:
    """Give a result whose listings have the right shape."""
    result = {key: 0 for key in RESULT_KEYS}
    result["sensitivity_misses"] = {"sky130_fd_sc_hd__buf_8/A-X": "misses"}
    result["left_out"] = {"nbti": {}, "pbti": {"sky130_fd_sc_hd__nor4_1/D-Y": "misses"}, "bti": {}}
    return result


def test_read_result(tmp_path):
    """Read a complete result and refuse a missing, non-JSON or incomplete one."""
    path = tmp_path / "result.json"
    path.write_text(json.dumps(complete_result()))
    print("read_result: complete result")
    assert read_result(path) == complete_result()

    # Refuse a missing file
    print("read_result: missing file")
    with pytest.raises(CheckError):
        read_result(tmp_path / "absent.json")

    # Refuse text that is not JSON, and JSON that is not an object
    for text in ("arcs: none\n", "[1, 2]\n"):
        print(f"read_result: {text.strip()}")
        path.write_text(text)
        with pytest.raises(CheckError):
            read_result(path)

    # Refuse an object without each key in turn
    for key in RESULT_KEYS:
        print(f"read_result: object without {key}")
        result = complete_result()
        del result[key]
        path.write_text(json.dumps(result))
        with pytest.raises(CheckError):
            read_result(path)


# Spoil the listings that decide which cells are written
SPOILED_LISTINGS = {
    "left_out a list": lambda result: result.update(left_out=["sky130_fd_sc_hd__buf_8/A-X"]),
    "left_out a string": lambda result: result.update(left_out="sky130_fd_sc_hd__buf_8/A-X"),
    "left_out lacks an age": lambda result: result["left_out"].pop("bti"),
    "left_out has an unknown age": lambda result: result["left_out"].update(nokit={}),
    "an age's arcs a list": lambda result: result["left_out"].update(nbti=["sky130_fd_sc_hd__buf_8/A-X"]),
    "an arc named without its pin": lambda result: result["left_out"].update(nbti={"sky130_fd_sc_hd__buf_8": "misses"}),
    "a reason that is not text": lambda result: result["left_out"].update(nbti={"sky130_fd_sc_hd__buf_8/A-X": 5.1}),
    "sensitivity_misses a string": lambda result: result.update(sensitivity_misses="sky130_fd_sc_hd__buf_8/A-X"),
}


@pytest.mark.parametrize("spoil", list(SPOILED_LISTINGS))
def test_read_result_refuses_a_listing_of_the_wrong_shape(tmp_path, spoil):
    print(f"read_result: {spoil}")
    result = complete_result()
    SPOILED_LISTINGS[spoil](result)
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result))
    with pytest.raises(CheckError) as refused:
        read_result(path)
    print(f"  refused: {refused.value}")
    assert "\n" not in str(refused.value)


def test_conditions():
    """List fresh, the three pairs and each age at its own shifts, in V."""
    found = conditions(AGES)
    print(f"conditions: {found}")
    assert len(found) == 7
    assert found[0] == decks.FRESH

    # Compare the pairs' shifts in V
    shifts = [value for _, *pair in found[1:4] for value in pair]
    assert shifts == pytest.approx([0.05, 0.05, 0.01, 0.05, 0.05, 0.01])
    assert len({name for name, *_ in found}) == 7

    # Compare each age's pair within rounding, since 13.3 / 1000 is not 0.0133 in binary
    ages = {name: (nmos, pmos) for name, nmos, pmos in found[4:]}
    assert list(ages) == ["nbti", "pbti", "bti"]
    assert ages["nbti"] == pytest.approx((0.0, 0.04))
    assert ages["pbti"] == pytest.approx((0.0133, 0.0))
    assert ages["bti"] == pytest.approx((0.0133, 0.04))

    # Refuse a check without every age
    print("conditions: refuse the bti age alone")
    with pytest.raises(CheckError):
        conditions({"bti": AGES["bti"]})


def test_check_points_on_axes_of_unequal_length():
    print("check_points: a 2-point slew axis against a 5-point load axis")
    arc = {"related_pin": "A", "output": "Y", "slews": [0.01, 0.08], "loads": CUBES, "simulated": []}
    points = check_points(arc)
    print(f"  {points}")
    assert [point[0] for point in points] == pytest.approx([0.02] * 3)
    assert [point[1] for point in points] == pytest.approx([0.002, 0.012, 0.08])


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_misses_name_every_missed_arc_with_its_worst_miss(order):
    print(f"misses: two misses of the 50 mV pairs on one arc, {order}, and a passing arc")
    missed = [comparison(100.0, 106.0, pair="n50p50"), comparison(100.0, 109.0, pair="n10p50")]
    if order == "worse last":
        missed.reverse()
    found = misses(summarise(every_group(*missed) + every_group(arc="B-Y")))
    print(f"  {found}")
    assert found["sensitivity"] == {"inv_1/A-Y": found["sensitivity"]["inv_1/A-Y"]}
    assert "+9.000 ps on a change of 100.000 ps" in found["sensitivity"]["inv_1/A-Y"]
    assert "(50, 50) mV" in found["sensitivity"]["inv_1/A-Y"] and "1.80 times its bound" in found["sensitivity"]["inv_1/A-Y"]
    assert "joint-shift acceptance" in found["sensitivity"]["inv_1/A-Y"]
    assert found["nbti"] == found["pbti"] == found["bti"] == {}


def test_a_miss_at_one_age_leaves_the_cell_out_of_that_age_alone():
    print("misses: a miss at the pbti shifts alone, and a miss of the 50 mV pairs on another cell")
    found = misses(summarise(
        every_group(comparison(20.0, 22.5, pair="pbti"))
        + every_group(comparison(100.0, 110.0, pair="n50p10", cell="buf_8", arc="A-X"), cell="buf_8", arc="A-X")
    ))
    print(f"  {found}")
    assert list(found["pbti"]) == ["inv_1/A-Y"]
    assert "the pbti model misses the check at its own shifts" in found["pbti"]["inv_1/A-Y"]
    assert found["nbti"] == found["bti"] == {}
    assert list(found["sensitivity"]) == ["buf_8/A-X"]

    # Leave out the whole cell of that age, and only that age
    cells = {name: left_out_cells(found[name]) for name in ("nbti", "pbti", "bti")}
    print(f"  cells left out: {cells}")
    assert list(cells["pbti"]) == ["inv_1"] and cells["pbti"]["inv_1"].startswith("A-Y: ")
    assert cells["nbti"] == cells["bti"] == {}

    # List each miss under its own row
    rows = [key for key, _ in listing(found)]
    print(f"  rows: {rows}")
    assert rows == ["arc:sensitivity/buf_8/A-X", "arc:pbti/inv_1/A-Y"]


def test_misses_refuse_an_arc_without_every_group():
    print("misses: an arc compared at the 50 mV pairs alone")
    with pytest.raises(CheckError, match="no comparison for nbti"):
        misses(summarise([comparison(100.0, 101.0, pair="n50p50")]))


def test_left_out_cells_gather_every_arc_of_a_cell():
    print("left_out_cells: two arcs of one cell and one of another")
    found = left_out_cells({"nor4_1/D-Y": "first", "nor4_1/C-Y": "second", "inv_1/A-Y": "third"})
    print(f"  {found}")
    assert found == {"nor4_1": "D-Y: first; C-Y: second", "inv_1": "A-Y: third"}


def test_unlisted_takes_only_an_exact_row():
    print("unlisted: misses against exact, wrong-group and pattern rows")
    missed = {"sensitivity": {"inv_1/A-Y": "misses"}, "nbti": {"inv_1/B-Y": "misses"}, "pbti": {}, "bti": {}}
    rows = [
        ("arc:sensitivity/inv_1/A-Y", "misses by 9 ps"),
        ("arc:bti/inv_1/B-Y", "another age"),
        ("arc:*", "an arc left out"),
        ("arc:nbti/inv_1/*", "pattern"),
    ]
    found = unlisted(missed, rows)
    print(f"  unlisted: {found}")
    assert found == ["arc:nbti/inv_1/B-Y"]
    assert unlisted(missed, []) == ["arc:sensitivity/inv_1/A-Y", "arc:nbti/inv_1/B-Y"]
    assert unlisted({name: {} for name in missed}, []) == []


def test_z_check_decks_load_each_age_as_its_own_index_stands_for(tmp_path):
    print(f"build the check's decks of every Z arc from {RECORD.relative_to(ROOT)}", flush=True)
    assert RECORD.is_file(), f"{RECORD} is missing; run characterize with ebufn_2 first"
    record, _ = ageing.read_tables(RECORD)
    cells = [cell for cell in record["cells"] if any("three_state" in output for output in cell["outputs"])]
    assert cells, f"{RECORD} holds no three-state cell"
    cell = cells[0]
    output, = (output for output in cell["outputs"] if "three_state" in output)

    # Build the decks without running them
    characterizer = Characterizer(Kit(), record["flavour"], record["corner"], None, tmp_path)
    check = SensitivityCheck(characterizer, record, AGES)
    arcs = [arc for arc in cell["arcs"] if arc["output"] == output["name"]]
    assert len(arcs) == 3, f"{cell['name']} has {len(arcs)} arcs on {output['name']}"
    for arc in arcs:
        points = check_points(arc)
        deck = characterizer.deck(check.work(cell, arc), points, check.conditions, step_divisor=STEP_DIVISOR)
        offsets = OFFSET.findall(decks.render(deck))
        assert len(offsets) == 1, f"the deck of {ageing.arc_label(arc)} takes {offsets} off its loads"
        offset = float(offsets[0]) * 1e12
        rounding = float(Decimal(1).scaleb(Decimal(offsets[0]).as_tuple().exponent)) / 2 * 1e12
        assert [name for name, *_ in deck.conditions][-3:] == list(ageing.AGES)

        # Hold each age's external load to what its written index point stands for
        for age, shifts in AGES.items():
            own = ageing.own_capacitance(record, output, shifts)
            written = next(iter(ageing.aged_tables(record, cell, arc, 0, shifts).values()))
            move = float(written.loads[0]) - arc["loads"][0]
            for slew, load in points:
                simulated = load - offset
                stands_for = load + move - own
                assert abs(simulated - stands_for) <= rounding + 1e-15, (
                    f"{ageing.arc_label(arc)} {age} at {slew} ns, {load} pF simulates {simulated} pF, "
                    f"but the aged index point {load + move} pF stands for {stands_for} pF"
                )
            print(f"  {ageing.arc_label(arc)} {age}: Z {own * 1000.0:.5f} fF, index moved by {move * 1000.0:+.5f} fF, "
                  f"deck takes off {offset * 1000.0:.5f} fF at {len(points)} points", flush=True)
