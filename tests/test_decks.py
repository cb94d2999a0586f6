"""Arc deck entry and rendering tests"""

from __future__ import annotations

import re
import subprocess

import pytest

from wearpath import decks

CORNER = "tt_025C_1v80"

# Give the made-up deck a bench that rendering copies as text and never opens
SUBCIRCUIT = "\n".join(
    [
        ".subckt made_up_gate A B VGND VNB VPB VPWR Y",
        "R1 A Y 1k",
        "R2 B Y 1k",
        ".ends",
    ]
)
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
MODEL_LIBRARY = "/made/up/models/sky130.lib.spice"

# Lay out three slews and three loads, the first entry lighter and faster than the rest
SLOW, MIDDLE, FAST = 0.5, 0.2, 0.05
LIGHT, MEDIUM, HEAVY = 0.002, 0.01, 0.05

COMPOSE = re.compile(r"^compose (\w+) values (.*)$", re.MULTILINE)


def made_up_deck(points, **options) -> decks.ArcDeck:
    """Build an arc deck by hand over a made-up two-input gate."""
    fields = dict(
        cell_name="made_up_gate",
        flavour="hvt",
        corner=CORNER,
        related_pin="A",
        output="Y",
        subcircuit=SUBCIRCUIT,
        ports=PORTS,
        side_pins=["B"],
        states=[{"B": 1}, {"B": 0}],
        points=list(points),
        model_library=MODEL_LIBRARY,
        process="tt",
        temperature=25.0,
        vdd=1.8,
        slew_low=0.2,
        slew_high=0.8,
        input_mid=0.5,
        output_mid=0.5,
        nmos_sources=["v.xdut.vsh_m1"],
        pmos_sources=["v.xdut.vsh_m2"],
    )
    fields.update(options)
    return decks.ArcDeck(**fields)


def compose_lists(text: str) -> dict[str, list[str]]:
    """Read every compose line of a rendered deck as its name and value tokens."""
    return {name: values.split() for name, values in COMPOSE.findall(text)}


# Check the entries of a deck


def test_entries_place_each_list_in_its_conditions():
    print("list the entries of a deck with points, fresh points and shifted points", flush=True)
    every = [(MIDDLE, MEDIUM), (FAST, LIGHT)]
    fresh = [(SLOW, HEAVY), (FAST, MEDIUM)]
    shifted = [(MIDDLE, LIGHT), (FAST, HEAVY)]
    deck = made_up_deck(every, fresh_points=fresh, shifted_points=shifted)
    entries = deck.entries()
    for condition, point in entries:
        print(f"  condition {condition}: {point}", flush=True)

    # Check each condition's block, sorted
    blocks = {index: [point for condition, point in entries if condition == index] for index in range(3)}
    assert blocks[0] == sorted(every + fresh)
    assert blocks[1] == sorted(every + shifted)
    assert blocks[2] == sorted(every + shifted)

    # Check the run order, condition by condition
    assert [condition for condition, _ in entries] == sorted(condition for condition, _ in entries)
    assert deck.row_count == len(deck.states) * len(entries) == 2 * 12


def test_entries_count_a_point_in_two_lists_once():
    print("list the entries of a deck whose lists share points", flush=True)
    shared_fresh = (FAST, LIGHT)
    shared_shifted = (MIDDLE, MEDIUM)
    both = (SLOW, HEAVY)
    deck = made_up_deck(
        [shared_fresh, shared_shifted],
        fresh_points=[shared_fresh, both],
        shifted_points=[shared_shifted, both],
    )
    entries = deck.entries()
    for condition, point in entries:
        print(f"  condition {condition}: {point}", flush=True)

    # Check that each point runs once per condition
    assert len(entries) == len(set(entries))
    assert [point for condition, point in entries if condition == 0] == sorted([shared_fresh, shared_shifted, both])
    for condition in (1, 2):
        assert [point for index, point in entries if index == condition] == sorted(
            [shared_fresh, shared_shifted, both]
        )
    assert deck.row_count == 2 * 9


def test_entries_of_fresh_points_alone():
    print("list the entries of a deck with fresh points alone", flush=True)
    deck = made_up_deck([], fresh_points=[(SLOW, LIGHT), (FAST, HEAVY)])
    entries = deck.entries()
    print(f"  {entries}", flush=True)
    assert entries == [(0, (FAST, HEAVY)), (0, (SLOW, LIGHT))]
    assert deck.row_count == 2 * 2


def test_entries_of_shifted_points_alone():
    print("list the entries of a deck with shifted points alone", flush=True)
    deck = made_up_deck([], shifted_points=[(SLOW, LIGHT), (FAST, HEAVY)])
    entries = deck.entries()
    print(f"  {entries}", flush=True)
    assert entries == [(1, (FAST, HEAVY)), (1, (SLOW, LIGHT)), (2, (FAST, HEAVY)), (2, (SLOW, LIGHT))]
    assert deck.row_count == 2 * 4


@pytest.mark.parametrize("leading", [1, 2, 3])
def test_entries_of_leading_points_run_in_the_first_conditions_alone(leading):
    print(f"list the entries of a deck whose leading points run in the first {leading} of 3 conditions", flush=True)
    every = [(MIDDLE, MEDIUM)]
    corners = [(SLOW, LIGHT), (FAST, HEAVY)]
    deck = made_up_deck(every, leading_points=corners + every, leading_conditions=leading)
    entries = deck.entries()
    print(f"  {entries}", flush=True)
    for index in range(3):
        block = [point for condition, point in entries if condition == index]
        assert block == sorted(every + corners) if index < leading else block == every
    assert deck.row_count == 2 * (3 + 2 * leading)


@pytest.mark.parametrize("leading", [0, 4])
def test_leading_points_past_the_conditions_fail(leading):
    print(f"list the entries of a deck whose leading points run in {leading} of 3 conditions", flush=True)
    deck = made_up_deck([(MIDDLE, MEDIUM)], leading_points=[(SLOW, LIGHT)], leading_conditions=leading)
    with pytest.raises(ValueError, match=f"run in {leading} of 3 conditions"):
        deck.entries()


# Check the neighbours of each entry


def test_neighbour_of_a_repeated_point_is_its_first_occurrence():
    print("find the neighbour of a point that runs in three conditions", flush=True)
    points = [(FAST, LIGHT), (FAST, MEDIUM), (FAST, LIGHT), (FAST, MEDIUM), (FAST, LIGHT), (FAST, MEDIUM)]
    found = decks.neighbours(points)
    print(f"  {found}", flush=True)
    assert found == [-1, 0, 0, 1, 0, 1]


def test_neighbour_is_the_previous_point_of_the_same_slew():
    print("find the neighbours along one slew", flush=True)
    points = [(FAST, LIGHT), (FAST, MEDIUM), (FAST, HEAVY)]
    found = decks.neighbours(points)
    print(f"  {found}", flush=True)
    assert found == [-1, 0, 1]


def test_neighbour_of_the_same_slew_beats_a_nearer_other_slew():
    print("find the neighbour of a point whose slew ran earlier at a far load", flush=True)
    # The other slew lies nearer in log distance than the same slew's lighter load
    points = [(MIDDLE, LIGHT), (0.21, HEAVY), (MIDDLE, HEAVY)]
    found = decks.neighbours(points)
    print(f"  {found}", flush=True)
    assert found == [-1, 0, 0]


def test_neighbour_of_a_shifted_point_is_the_previous_in_its_own_condition():
    print("find the neighbour of a point that runs in the shifted conditions alone", flush=True)
    # The same slew and load ran in the first condition too, at an equal distance
    points = [(FAST, LIGHT), (FAST, MEDIUM), (FAST, LIGHT), (FAST, MEDIUM), (FAST, HEAVY)]
    found = decks.neighbours(points)
    print(f"  {found}", flush=True)
    assert found == [-1, 0, 0, 1, 3]


@pytest.mark.parametrize("lighter_first", [True, False], ids=["lighter_first", "heavier_first"])
def test_new_slew_prefers_a_load_no_heavier(lighter_first):
    print(f"find the neighbour of a new slew, the lighter candidate {'first' if lighter_first else 'second'}", flush=True)
    # The heavier candidate is nearer in log distance than the lighter one
    lighter = (FAST, 0.002)
    heavier = (FAST, 0.012)
    point = (MIDDLE, 0.01)
    candidates = [lighter, heavier] if lighter_first else [heavier, lighter]
    found = decks.neighbours(candidates + [point])
    print(f"  {candidates + [point]}: {found}", flush=True)
    assert found[2] == candidates.index(lighter)


@pytest.mark.parametrize("equal_first", [True, False], ids=["equal_first", "heavier_first"])
def test_new_slew_takes_an_equal_load(equal_first):
    print(f"find the neighbour of a new slew, the equal load {'first' if equal_first else 'second'}", flush=True)
    equal = (FAST, MEDIUM)
    heavier = (FAST, 0.0101)
    candidates = [equal, heavier] if equal_first else [heavier, equal]
    found = decks.neighbours(candidates + [(MIDDLE, MEDIUM)])
    print(f"  {found}", flush=True)
    assert found[2] == candidates.index(equal)


# Check the rendered deck


def test_rendered_compose_lists_are_non_negative():
    print("render a deck whose first entry has no neighbour", flush=True)
    points = [(FAST, LIGHT), (FAST, MEDIUM), (FAST, HEAVY), (SLOW, LIGHT)]
    guesses = {(1, 2, (FAST, HEAVY)): (0.08, 0.09, 0.05, -0.01)}
    deck = made_up_deck(points, guesses=guesses, charge_point=(FAST, MEDIUM))
    text = decks.render_arc(deck)
    lists = compose_lists(text)
    for name, values in lists.items():
        print(f"  {name}: {' '.join(values)}", flush=True)

    # Check every value of every list
    assert "point_neighbour" in lists and "state_B" in lists
    for name, values in lists.items():
        for value in values:
            assert not value.startswith("-"), f"{name} holds {value}"
            assert float(value) >= 0.0, f"{name} holds {value}"

    # Check that the neighbours are written one up, with 0 for none
    entries = deck.entries()
    near = decks.neighbours([point for _, point in entries])
    assert near[0] == -1
    assert lists["point_neighbour"] == [str(n + 1) for n in near] + ["0"]
    assert lists["point_neighbour"][0] == "0"

    # Check the second neighbour, along the first slew of the first condition alone
    second = lists["point_second_neighbour"]
    assert len(second) == len(entries) + 1
    heavy_first = entries.index((0, (FAST, HEAVY)))
    assert second[heavy_first] == str(entries.index((0, (FAST, LIGHT))) + 1)
    assert [value for position, value in enumerate(second) if position != heavy_first] == ["0"] * len(entries)

    # Check the charge flag in every condition and the one guess, state by state
    charge = lists["point_charge"]
    flagged = [entries.index((condition, (FAST, MEDIUM))) for condition in range(3)]
    assert [charge[k] for k in flagged] == ["1"] * 3 and charge.count("1") == 3
    guess = lists["point_guess_first"]
    assert len(guess) == 2 * len(entries) + 1
    assert guess[len(entries) + entries.index((2, (FAST, HEAVY)))] == "8e-11"
    assert sum(value != "0" for value in guess) == 1

    # Check that a negative delay guess is written as 0
    delays = lists["point_delay_second"]
    assert delays[len(entries) + entries.index((2, (FAST, HEAVY)))] == "0"
    assert lists["point_delay_first"][len(entries) + entries.index((2, (FAST, HEAVY)))] == "5e-11"


def test_second_neighbour_stays_in_its_condition():
    print("render a deck whose shifted point follows fresh points of its slew", flush=True)
    deck = made_up_deck(
        [(MIDDLE, LIGHT)],
        fresh_points=[(MIDDLE, MEDIUM), (MIDDLE, 0.03)],
        shifted_points=[(MIDDLE, HEAVY)],
    )
    entries = deck.entries()
    lists = compose_lists(decks.render_arc(deck))
    near = decks.neighbours([point for _, point in entries])
    for position, (condition, point) in enumerate(entries):
        print(f"  {position}: condition {condition} {point}, neighbour {near[position]}, "
              f"second {int(lists['point_second_neighbour'][position]) - 1}", flush=True)

    # Extrapolate along the first condition's slew alone, from the neighbour's own neighbour
    fresh_end = entries.index((0, (MIDDLE, 0.03)))
    assert entries[near[fresh_end]] == (0, (MIDDLE, MEDIUM))
    assert lists["point_second_neighbour"][fresh_end] == str(entries.index((0, (MIDDLE, LIGHT))) + 1)

    # Check that the shifted point leans on a fresh point but takes no second neighbour
    shifted = entries.index((1, (MIDDLE, HEAVY)))
    assert entries[near[shifted]] == (0, (MIDDLE, 0.03))
    assert lists["point_second_neighbour"][shifted] == "0"
    assert lists["point_second_neighbour"].count("0") == len(entries)


def test_only_a_repeated_point_shares_its_step():
    print("render a deck of grid points and a shifted point, and flag the entries that share their first condition's step",
          flush=True)
    deck = made_up_deck([(MIDDLE, LIGHT), (MIDDLE, MEDIUM)], shifted_points=[(MIDDLE, HEAVY)])
    entries = deck.entries()
    shared = compose_lists(decks.render_arc(deck))["point_shared"]
    for position, (condition, point) in enumerate(entries):
        print(f"  {position}: condition {condition} {point}, shared {shared[position]}", flush=True)

    # Share in every later condition of a point after its first, and nowhere else
    first = {point: min(condition for condition, other in entries if other == point) for _, point in entries}
    expected = [str(int(condition > first[point])) for condition, point in entries]
    assert shared[:-1] == expected

    # Share the shifted point's second condition with its first, where the fresh one is not in the deck
    second = entries.index((2, (MIDDLE, HEAVY)))
    assert shared[second] == "1" and shared[entries.index((1, (MIDDLE, HEAVY)))] == "0"


def test_ngspice_reads_the_compose_lists_as_written(tmp_path):
    print("read the rendered compose lists back in ngspice", flush=True)
    points = [(FAST, LIGHT), (FAST, MEDIUM), (SLOW, LIGHT)]
    deck = made_up_deck(points, charge_point=(FAST, LIGHT))
    lists = compose_lists(decks.render_arc(deck))

    # Echo each list's length and values, in a bench with no models
    lines = ["* compose read-back", "R1 a 0 1k", "V1 a 0 1", ".control"]
    for name, values in lists.items():
        lines.append(f"compose {name} values {' '.join(values)}")
        lines.append(f"let count = length({name})")
        lines.append(f"echo LENGTH {name} $&count")
    for name in ("point_neighbour", "point_second_neighbour"):
        lines.append("let k = 0")
        lines.append(f"while k < length({name})")
        lines.append(f"  let value = {name}[k]")
        lines.append(f"  echo VALUE {name} $&value")
        lines.append("  let k = k + 1")
        lines.append("end")
    lines += [".endc", ".end", ""]
    (tmp_path / "read.sp").write_text("\n".join(lines))
    result = subprocess.run(
        ["ngspice", "-b", "read.sp"], cwd=tmp_path, capture_output=True, text=True, check=False
    )
    output = result.stdout + result.stderr

    # Check every length, and the neighbour values one by one
    lengths = dict(re.findall(r"^LENGTH (\w+) (\d+)", output, re.MULTILINE))
    for name, values in lists.items():
        print(f"  {name}: {len(values)} written, {lengths.get(name)} read", flush=True)
        assert int(lengths[name]) == len(values), f"ngspice read {name} as {lengths[name]} values"
    for name in ("point_neighbour", "point_second_neighbour"):
        read = re.findall(rf"^VALUE {name} (\S+)", output, re.MULTILINE)
        assert [float(value) for value in read] == [float(value) for value in lists[name]]


@pytest.mark.parametrize("where", ["shifted_points", "fresh_points"])
def test_charge_point_missing_a_condition_fails(where):
    print(f"render a deck whose charge point is one of its {where} alone", flush=True)
    deck = made_up_deck([(FAST, LIGHT)], charge_point=(SLOW, HEAVY), **{where: [(SLOW, HEAVY)]})
    with pytest.raises(ValueError, match="charge point") as problem:
        decks.render_arc(deck)
    print(f"  {problem.value}", flush=True)


def test_charge_point_not_in_the_deck_fails():
    print("render a deck whose charge point is none of its points", flush=True)
    deck = made_up_deck([(FAST, LIGHT)], charge_point=(SLOW, HEAVY))
    with pytest.raises(ValueError, match="charge point") as problem:
        decks.render_arc(deck)
    print(f"  {problem.value}", flush=True)


def test_empty_deck_fails():
    print("render a deck with no points", flush=True)
    deck = made_up_deck([])
    assert deck.entries() == [] and deck.row_count == 0
    with pytest.raises(ValueError, match="no points") as problem:
        decks.render_arc(deck)
    print(f"  {problem.value}", flush=True)


# Check the model loading of a real deck


def test_deck_loads_the_combined_library(tmp_path):
    print("render inv_1's deck and check that it loads the kit through the combined library alone", flush=True)
    from wearpath.characterize import ArcWork, Characterizer
    from wearpath.kit import Kit
    from wearpath.ngspice import Runner, included_files

    kit = Kit()
    with Runner(tmp_path) as runner:
        characterizer = Characterizer(kit, "hvt", CORNER, runner, tmp_path)
        cell = kit.cell("inv_1", CORNER)
        arc = characterizer.arcs(cell)[0]
        point = (cell.slew_range[0], cell.load_range[0])
        deck = characterizer.deck(ArcWork(cell, arc, [point[0]], [point[1]], point), [point])
        text = decks.render_arc(deck)

    # Find every line that reads a file
    reading = [line.strip() for line in text.splitlines() if re.match(r"^\s*\.(lib|include|inc)\b", line, re.IGNORECASE)]
    print(f"  {reading}", flush=True)
    combined = kit.model_library
    assert combined.parts[-3:] == ("libs.tech", "combined", "sky130.lib.spice")
    assert reading == [f'.lib "{combined}" tt'], reading

    # Check that the combined file's section brings in the kit's device models
    files = included_files(text)
    print(f"  the deck reads {len(files)} files through it", flush=True)
    assert files[0] == combined.resolve()
    assert any("sky130_fd_pr__nfet_01v8" in path.read_text(errors="replace") for path in files[1:])
