"""Cubic crossing tests"""

from __future__ import annotations

import contextlib
import io
import json
import math

import pytest

from wearpath import crossing
from wearpath.crossing import CrossingError, cubic_correction, finish, timing
from wearpath.ngspice import Job, MeasureFailed, Runner, cache_key

# Sample a cubic with roots at -3, 0.4 and 5 ps at six unequal times
# Put the root between the third and fourth samples, the pair that the deck centres
ROOTS = (-3e-12, 0.4e-12, 5e-12)
TIMES = (-2.4e-12, -1.3e-12, -0.2e-12, 0.9e-12, 2.2e-12, 3.1e-12)
PAIR = 2
SCALE = 1e34


def rising_cubic(time: float) -> float:
    """A cubic in V that rises through zero at 0.4 ps, between the third and fourth samples."""
    return -SCALE * (time - ROOTS[0]) * (time - ROOTS[1]) * (time - ROOTS[2])


def chord_root(times, voltages, pair: int = PAIR) -> float:
    """Give where the chord of a pair of samples crosses zero."""
    return times[pair] - voltages[pair] * (times[pair + 1] - times[pair]) / (voltages[pair + 1] - voltages[pair])


def samples(function, shift: float = 0.0, times=TIMES, pair: int = PAIR) -> tuple[list[float], list[float]]:
    """Sample a function, as offsets from the chord crossing of a pair plus a shift."""
    voltages = [function(time) for time in times]
    chord = chord_root(times, voltages, pair)
    return [time - chord + shift for time in times], voltages


def test_cubic_finds_the_root_of_a_cubic():
    print("find the root of a rising cubic from six unequal samples, by hand against the chord", flush=True)
    times, voltages = samples(rising_cubic)
    chord = chord_root(TIMES, [rising_cubic(time) for time in TIMES])
    expected = ROOTS[1] - chord
    found = cubic_correction(times, voltages)
    print(f"  chord at {chord * 1e12:.6f} ps, root at 0.4 ps, correction {found * 1e15:.4f} fs", flush=True)
    assert expected != 0.0
    assert found == pytest.approx(expected, rel=1e-9, abs=1e-21)


def test_cubic_of_a_falling_edge_gives_the_same_correction():
    print("mirror the cubic into a falling edge and find the same correction", flush=True)
    rising = cubic_correction(*samples(rising_cubic))
    falling = cubic_correction(*samples(lambda time: -rising_cubic(time)))
    print(f"  falling {falling * 1e15:.4f} fs, rising {rising * 1e15:.4f} fs", flush=True)
    assert falling == pytest.approx(rising, rel=1e-9)


def test_straight_samples_need_no_correction():
    print("give a straight edge no correction", flush=True)
    times, voltages = samples(lambda time: -1e9 * (time - 0.1e-12))
    assert cubic_correction(times, voltages) == pytest.approx(0.0, abs=1e-24)


def test_measured_crossing_off_the_chord_does_not_move_the_correction():
    print("shift the measured crossing by a seventh-digit rounding and keep the correction", flush=True)
    exact = cubic_correction(*samples(rising_cubic))
    shifted = cubic_correction(*samples(rising_cubic, shift=0.4e-15))
    assert shifted == pytest.approx(exact, rel=1e-6)


@pytest.mark.parametrize("slip", [-1, 1], ids=["pair_one_earlier", "pair_one_later"])
def test_pair_one_over_from_the_middle_is_taken(slip):
    print(f"slide the six samples so that the bracketing pair lies {'before' if slip < 0 else 'after'} the middle",
          flush=True)
    step = 1.1e-12
    times = [time - slip * step for time in (-2.4e-12, -1.3e-12, -0.2e-12, 0.9e-12, 2.0e-12, 3.1e-12)]
    pair = PAIR + slip
    assert times[pair] < ROOTS[1] < times[pair + 1]
    voltages = [rising_cubic(time) for time in times]
    chord = chord_root(times, voltages, pair)

    # Put the measured crossing just past the pair, as a seven-digit rounding does
    edge = times[pair] if slip < 0 else times[pair + 1]
    offset = chord + (edge - chord) * 1.01
    found = cubic_correction([time - offset for time in times], voltages)
    assert found == pytest.approx(ROOTS[1] - chord, rel=1e-9)


@pytest.mark.parametrize("nearer", ["earlier", "later"])
def test_nearest_of_two_bracketing_pairs_is_taken(nearer):
    print(f"bracket the level twice, the {nearer} pair nearer the measured crossing", flush=True)
    times = [-3e-12, -2e-12, -1e-12, 1e-12, 2e-12, 3e-12]
    voltages = [-0.3, -0.1, 0.1, -0.1, 0.1, 0.3] if nearer == "earlier" else [-0.3, -0.1, -0.05, 0.1, -0.1, 0.2]
    shift = -1.5e-12 if nearer == "earlier" else 0.0
    found = cubic_correction([time - shift for time in times], voltages)
    pair = 1 if nearer == "earlier" else 2
    chord = times[pair] - voltages[pair] * (times[pair + 1] - times[pair]) / (voltages[pair + 1] - voltages[pair])
    root_lies = chord - shift + found
    print(f"  crossing at {root_lies * 1e12:.4f} ps from the shifted origin", flush=True)
    assert times[pair] - shift <= root_lies <= times[pair + 1] - shift


@pytest.mark.parametrize("at", [2, 3])
def test_level_at_a_sample_is_accepted(at):
    print(f"accept a level met exactly at sample {at}", flush=True)
    times = [-3.2e-12, -2.1e-12, -1.0e-12, 1.0e-12, 2.0e-12, 3.3e-12]
    voltages = [0.5, 0.3, 0.1, -0.1, -0.35, -0.5]
    voltages[at] = 0.0
    shift = times[at]
    times = [time - shift for time in times]
    assert cubic_correction(times, voltages) == pytest.approx(0.0, abs=1e-24)


@pytest.mark.parametrize("after, passes", [(-1e-12, True), (1e-12, False)])
def test_pair_must_bracket(after, passes):
    print(f"take middle samples of 0.2 V and {after:g} V, with no other pair near", flush=True)
    times = [-3e-12, -2e-12, -1e-12, 1e-12, 2e-12, 3e-12]
    voltages = [0.5, 0.4, 0.2, after, -0.3, -0.5]
    if passes:
        cubic_correction(times, voltages)
        return
    with pytest.raises(CrossingError, match="brackets the level"):
        cubic_correction(times, voltages)


@pytest.mark.parametrize("side", ["before", "after"])
@pytest.mark.parametrize("off, passes", [(0.999, True), (1.001, False)])
def test_measured_crossing_within_half_an_interval(side, off, passes):
    print(f"put the measured crossing {off:g} half intervals {side} the only bracketing pair", flush=True)
    interval = 2e-12
    start = off * interval / 2 if side == "before" else -interval - off * interval / 2
    times = [start + (k - PAIR) * interval for k in range(6)]
    voltages = [0.6, 0.4, 0.2, -0.2, -0.4, -0.6]
    if passes:
        cubic_correction(times, voltages)
        return
    with pytest.raises(CrossingError, match="brackets the level"):
        cubic_correction(times, voltages)


@pytest.mark.parametrize(
    "times, voltages, message",
    [
        ([-2e-12, -1e-12, 0.0, 1e-12, 2e-12], [0.3, 0.2, 0.1, -0.1, -0.2], "takes 6 samples"),
        ([-2e-12, -1e-12, 0.0, 1e-12, 2e-12, 3e-12], [0.3, 0.2, math.nan, -0.1, -0.2, -0.3], "not a finite number"),
        ([-2e-12, -1e-12, 0.0, 0.0, 2e-12, 3e-12], [0.3, 0.2, 0.1, -0.1, -0.2, -0.3], "do not rise"),
        ([-2e-12, -1e-12, 1e-12, 0.0, 2e-12, 3e-12], [0.3, 0.2, 0.1, -0.1, -0.2, -0.3], "do not rise"),
    ],
    ids=["five samples", "nan", "equal times", "times out of order"],
)
def test_garbled_samples_are_refused(times, voltages, message):
    print(f"refuse samples that are garbled: {message}", flush=True)
    with pytest.raises(CrossingError, match=message):
        cubic_correction(times, voltages)


def arc_row(first_shift: float, second_shift: float) -> dict[str, float]:
    """Make an arc row whose two edges sample straight edges at unequal shifts of the middle level.

    The low and high levels of the first edge are straight, and its middle
    level is the cubic. The second edge is straight throughout.
    """
    row = {
        "linear_delay_first": 1.0e-10,
        "linear_delay_second": 2.0e-10,
        "linear_transition_first": -3.0e-11,
        "linear_transition_second": 4.0e-11,
    }
    straight = samples(lambda time: -1e9 * (time - 0.1e-12))
    curved = samples(rising_cubic, first_shift)
    for edge, shift in (("first", first_shift), ("second", second_shift)):
        for level in crossing.LEVELS:
            times, voltages = curved if (edge, level) == ("first", "middle") else straight
            if edge == "second":
                times = [time + shift for time in times]
            row[f"{level}_time_{edge}"] = list(times)
            row[f"{level}_voltage_{edge}"] = list(voltages)
    return row


def test_timing_moves_the_delay_of_its_own_edge():
    print("move the first edge's delay by the cubic's correction and leave the second edge's", flush=True)
    correction = cubic_correction(*samples(rising_cubic))
    found = timing(arc_row(0.0, 0.3e-15))
    assert found["delay_first"] == pytest.approx(1.0e-10 + correction, rel=1e-12)
    assert found["delay_second"] == pytest.approx(2.0e-10, rel=1e-12)
    assert found["transition_first"] == pytest.approx(-3.0e-11, rel=1e-9)
    assert found["transition_second"] == pytest.approx(4.0e-11, rel=1e-9)


def test_timing_moves_each_transition_by_its_two_levels():
    print("curve the low and the high level of one edge and move its transition by their difference", flush=True)
    row = arc_row(0.0, 0.0)
    low = samples(rising_cubic)
    high = samples(lambda time: -SCALE * (time + 2e-12) * (time - 0.1e-12) * (time - 3e-12))
    for level, (times, voltages) in (("low", low), ("high", high)):
        row[f"{level}_time_second"] = list(times)
        row[f"{level}_voltage_second"] = list(voltages)
    found = timing(row)
    expected = 4.0e-11 + cubic_correction(*high) - cubic_correction(*low)
    print(f"  rising transition {found['transition_second'] * 1e12:.6f} ps, by hand {expected * 1e12:.6f} ps", flush=True)
    assert cubic_correction(*high) != pytest.approx(cubic_correction(*low), rel=0.1, abs=0.0)
    assert found["transition_second"] == pytest.approx(expected, rel=1e-12)
    assert found["transition_first"] == pytest.approx(-3.0e-11, rel=1e-9)


@pytest.mark.parametrize("missing", ["middle_voltage_second", "linear_transition_first"])
def test_row_without_a_field_is_refused(missing):
    print(f"refuse an arc row without {missing}", flush=True)
    row = arc_row(0.0, 0.0)
    del row[missing]
    with pytest.raises(CrossingError, match=missing):
        timing(row)


def test_one_value_in_place_of_a_list_is_refused():
    print("refuse an arc row whose samples of one level are a single number", flush=True)
    row = arc_row(0.0, 0.0)
    row["high_time_first"] = row["high_time_first"][0]
    with pytest.raises(CrossingError, match="high_time_first holds one value"):
        timing(row)


def test_list_in_place_of_one_number_is_refused():
    print("refuse an arc row whose linear delay is a list", flush=True)
    row = arc_row(0.0, 0.0)
    row["linear_delay_first"] = [1.0e-10, 1.1e-10]
    with pytest.raises(CrossingError, match="linear_delay_first holds a list"):
        finish([row])


def test_finish_leaves_other_rows_and_names_the_failed_row():
    print("leave a row that is no arc row, and name the arc row that fails", flush=True)
    other = {"vth": 0.4}
    good = arc_row(0.0, 0.0)
    bad = arc_row(0.0, 0.0)
    bad["low_voltage_first"][3] = bad["low_voltage_first"][2]
    finished = finish([other, good])
    assert finished[0] == other
    assert "delay_first" in finished[1] and "delay_first" not in good
    with pytest.raises(CrossingError, match="row 2: first edge, low level"):
        finish([other, good, bad])


def test_runner_rejects_a_cached_row_without_a_crossing(tmp_path):
    print("store a raw arc row whose samples do not bracket, and read it back through the runner", flush=True)
    runner = Runner(tmp_path / "build", jobs=1)
    text = "* a deck that is never run, since the cache holds its rows\n"
    bad = arc_row(0.0, 0.0)
    bad["high_voltage_second"][3] = bad["high_voltage_second"][2]
    runner.cache.store(cache_key(text), [bad])
    with contextlib.redirect_stdout(io.StringIO()):
        results = runner.run([Job("cached", text, 1)])
    runner.close()
    print(f"  {results[0]}", flush=True)
    assert isinstance(results[0], MeasureFailed)
    assert "second edge, high level" in str(results[0])

    # Keep the deck and its raw rows where the message says
    kept = tmp_path / "build" / "rejected" / f"cached-{cache_key(text)[:12]}"
    assert f"kept in {kept}" in str(results[0])
    assert (kept / "deck.sp").read_text() == text
    assert json.loads((kept / "rows.json").read_text()) == [bad]
    assert "delay_first" not in runner.cache.load(cache_key(text), 1)[0]
