"""Cubic output crossings"""

from __future__ import annotations

import math

# Name the output levels that an arc row samples, and its edges
LEVELS = ("low", "middle", "high")
EDGES = ("first", "second")

# Read six samples around each crossing, and fit the cubic to the four around the pair that brackets it
SAMPLES = 6
CUBIC = 4

# Bisect the cubic this many times, which leaves an interval far under a femtosecond
BISECTIONS = 60


class CrossingError(ValueError):
    """Samples that cannot give a crossing."""


def cubic(times: list[float], voltages: list[float], at: float) -> float:
    """Evaluate the Lagrange cubic through four samples."""
    total = 0.0
    for j, (time_j, voltage_j) in enumerate(zip(times, voltages)):
        weight = 1.0
        for m, time_m in enumerate(times):
            if m != j:
                weight *= (at - time_m) / (time_j - time_m)
        total += voltage_j * weight
    return total


def bracketing_pair(times: list[float], voltages: list[float]) -> int:
    """Give the index of the earlier sample of the pair that brackets the level at the measured crossing.

    Only a pair with a sample on each side of it among the six can be fitted.
    The pair must bracket the level, and the measured crossing must lie
    within half its interval of it. Of several such pairs the one nearest the
    measured crossing wins.
    """
    found = []
    for first in range(1, SAMPLES - 2):
        before, after = voltages[first], voltages[first + 1]
        if before == after or before * after > 0.0:
            continue
        interval = times[first + 1] - times[first]
        if times[first] - interval / 2 <= 0.0 <= times[first + 1] + interval / 2:
            distance = max(times[first], 0.0) - min(times[first + 1], 0.0)
            found.append((max(distance, 0.0), first))
    if not found:
        raise CrossingError("no pair of samples near the measured crossing brackets the level")
    return min(found)[1]


def cubic_correction(times: list[float], voltages: list[float]) -> float:
    """Give how far the cubic crossing lies after the chord's, between the pair that brackets the level.

    Times are offsets in s from the crossing that ngspice measured, and
    voltages are offsets in V from the level. ngspice keeps a measured time
    to seven digits, so the pair that brackets the level may lie one over
    from the middle of the six samples. The cubic runs through that pair and
    one sample on each side of it. The chord is the straight line through the
    pair, the linear crossing that ngspice measured the delay and transition
    by in full precision.
    """
    # Refuse a garbled sample set
    if len(times) != SAMPLES or len(voltages) != SAMPLES:
        raise CrossingError(f"takes {SAMPLES} samples, not {len(times)} times and {len(voltages)} voltages")
    if not all(math.isfinite(value) for value in [*times, *voltages]):
        raise CrossingError("a sample is not a finite number")
    if not all(earlier < later for earlier, later in zip(times, times[1:])):
        raise CrossingError("the sample times do not rise")

    # Take the four samples around the pair
    first = bracketing_pair(times, voltages)
    times, voltages = times[first - 1 : first - 1 + CUBIC], voltages[first - 1 : first - 1 + CUBIC]
    before, after = voltages[1], voltages[2]
    chord = times[1] - before * (times[2] - times[1]) / (after - before)

    # Take a level met at a sample as it is
    if before == 0.0:
        return times[1] - chord
    if after == 0.0:
        return times[2] - chord

    # Bisect the cubic between the middle samples
    lower, upper = times[1], times[2]
    for _ in range(BISECTIONS):
        middle = 0.5 * (lower + upper)
        value = cubic(times, voltages, middle)
        if value == 0.0:
            return middle - chord
        if (value < 0.0) == (before < 0.0):
            lower = middle
        else:
            upper = middle
    return 0.5 * (lower + upper) - chord


def edge_samples(row: dict, level: str, edge: str) -> tuple[list[float], list[float]]:
    """Read one level's samples of one edge from a row, where each is a list."""
    found = []
    for quantity in ("time", "voltage"):
        key = f"{level}_{quantity}_{edge}"
        values = row[key]
        if not isinstance(values, list):
            raise CrossingError(f"{key} holds one value, not a list of {SAMPLES}")
        found.append(values)
    return found[0], found[1]


def timing(row: dict[str, float]) -> dict[str, float]:
    """Give both edges' delays and transitions in s from the cubic crossings of an arc row.

    The delay moves by the cubic's correction at the middle level, and the
    transition by the difference of the corrections at the high and low levels.
    The transition keeps the deck's sign, negative for a falling output.
    """
    found = {}
    for edge in EDGES:
        corrections = {}
        for level in LEVELS:
            try:
                corrections[level] = cubic_correction(*edge_samples(row, level, edge))
            except KeyError as missing:
                raise CrossingError(f"the row has no {missing.args[0]}") from None
            except CrossingError as problem:
                raise CrossingError(f"{edge} edge, {level} level: {problem}") from None
        try:
            found[f"delay_{edge}"] = row[f"linear_delay_{edge}"] + corrections["middle"]
            found[f"transition_{edge}"] = row[f"linear_transition_{edge}"] + corrections["high"] - corrections["low"]
        except KeyError as missing:
            raise CrossingError(f"the row has no {missing.args[0]}") from None
    return found


def sample_keys() -> set[str]:
    """Name the keys of an arc row that hold lists of samples."""
    return {f"{level}_{quantity}_{edge}" for level in LEVELS for quantity in ("time", "voltage") for edge in EDGES}


def is_arc_row(row: dict[str, float]) -> bool:
    """Tell an arc row, which carries the deck's linear measures."""
    return any(key.startswith("linear_") for key in row)


def finish(rows: list[dict[str, float]]) -> list[dict[str, float]]:
    """Add the cubic delays and transitions to every arc row, leaving other rows as they are."""
    finished = []
    for index, row in enumerate(rows):
        if not is_arc_row(row):
            finished.append(row)
            continue
        try:
            # Refuse a list where the row should hold one number
            listed = sorted(key for key, value in row.items() if isinstance(value, list) and key not in sample_keys())
            if listed:
                raise CrossingError(f"{', '.join(listed)} holds a list, not one number")
            finished.append({**row, **timing(row)})
        except CrossingError as problem:
            raise CrossingError(f"row {index}: {problem}") from None
    return finished
