"""Input capacitance against a known capacitor"""

from __future__ import annotations

import dataclasses

import pytest

from wearpath import decks
from wearpath.characterize import GRID_POINTS, ArcWork, Characterizer, geometric_axis
from wearpath.kit import Kit
from wearpath.ngspice import Job, Runner, SimulationError

CORNER = "tt_025C_1v80"
FLAVOUR = "hvt"
CELL = "inv_1"

# Hold the measured charge over swing within 0.5 % of the capacitor, and of a 0.1 ps reference
TOLERANCE = 0.005
REFERENCE_STEP = 1e-13

# Expect inv_1's input between 1 and 4 fF. This range only catches a gross fault and is not a tolerance.
SANITY_PF = (0.001, 0.004)

KNOWN_PF = (0.002, 0.003)

# Hold the charge of every built cell at its capacitance point against the reference
CHARGE_CELLS = ("nor4_1", "o2bb2ai_1", "buf_8", "inv_1", "nand2_1", "mux2i_2", "fa_1")


def stand_in(name: str, ports: list[str], farads: float) -> str:
    """Make a cell whose input is one capacitor and whose output follows the input."""
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], f"unexpected inv_1 ports {ports}"
    return "\n".join(
        [
            f".subckt {name} {' '.join(ports)}",
            f"C1 A VGND {farads:.6g}",
            "E1 Y VGND A VGND 1",
            ".ends",
        ]
    )


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Run inv_1's bench with each known capacitor in place of the cell, and with the cell."""
    build = tmp_path_factory.mktemp("capacitance")
    kit = Kit()
    characterizer = Characterizer(kit, FLAVOUR, CORNER, Runner(build), build)
    cell = kit.cell(CELL, CORNER)
    arc = characterizer.arcs(cell)[0]
    slews = geometric_axis(*cell.slew_range, GRID_POINTS)
    loads = geometric_axis(*cell.load_range, GRID_POINTS)
    point = (slews[GRID_POINTS // 2], loads[GRID_POINTS // 2])
    print(f"capacitance: {CELL} bench at {point[0]:g} ns, {point[1]:g} pF", flush=True)

    # Render the real cell's deck
    work = ArcWork(cell, arc, [point[0]], [point[1]], point)
    deck = characterizer.deck(work, [point], conditions=(decks.FRESH,))
    jobs = [Job(f"{CELL} cell", decks.render_arc(deck), deck.row_count)]
    runs = [(work, deck)]

    # Render the same bench with a capacitor in place of the cell
    # The stand-in has no gate sources to alter, and its output rises with its input.
    for farads in KNOWN_PF:
        state = dataclasses.replace(arc.states[0], sense="positive_unate")
        test_arc = dataclasses.replace(arc, states=[state], timing_sense="positive_unate")
        test_work = ArcWork(cell, test_arc, [point[0]], [point[1]], point)
        test_deck = characterizer.deck(test_work, [point], conditions=(decks.FRESH,))
        test_deck.nmos_sources = []
        test_deck.pmos_sources = []
        text = decks.render_arc(test_deck)
        original = test_deck.subcircuit.strip()
        assert text.count(original) == 1, "the rendered deck does not hold the cell's subcircuit once"
        text = text.replace(original, stand_in(test_deck.cell_name, cell.ports, farads * 1e-12))
        assert "sky130_fd_pr__" not in text, "a transistor of the cell is left in the bench"
        jobs.append(Job(f"{CELL} bench with {farads * 1000:g} fF", text, test_deck.row_count))
        runs.append((test_work, test_deck))

    # Run all three and file the rows as the characteriser does
    results = characterizer.runner.run(jobs)
    values = {}
    for job, (run_work, run_deck), result in zip(jobs, runs, results):
        if isinstance(result, SimulationError):
            raise AssertionError(f"{job.label}: {result}")
        characterizer.store(run_work, run_deck, result)
        values[job.label] = (run_work.points[point][(0, "fresh")], result[0])

    return values


def test_stand_in_keeps_the_cell_name_and_ports():
    print("check that the stand-in keeps the cell's name and ports", flush=True)
    text = stand_in("sky130_fd_sc_hd__inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], 2e-15)
    assert text.splitlines()[0] == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    assert "C1 A VGND 2e-15" in text


def test_stand_in_for_other_ports_is_refused():
    print("check that a stand-in for other ports is refused", flush=True)
    with pytest.raises(AssertionError):
        stand_in("sky130_fd_sc_hd__inv_1", ["A", "VGND", "VPWR", "Y"], 2e-15)


@pytest.mark.parametrize("farads", KNOWN_PF, ids=[f"{f * 1000:g}fF" for f in KNOWN_PF])
def test_known_capacitor_is_measured_within_tolerance(measured, farads):
    values, row = measured[f"{CELL} bench with {farads * 1000:g} fF"]
    print(f"known {farads * 1000:g} fF: charges {row['charge_first']:.6g} C, {row['charge_second']:.6g} C", flush=True)
    for key in ("capacitance_first", "capacitance_second"):
        error = abs(values[key] - farads) / farads
        print(f"  {key}: {values[key] * 1000:.5f} fF, {error * 100:.4f} % from the capacitor", flush=True)
        assert error <= TOLERANCE, f"{key} {values[key] * 1000:.5f} fF against {farads * 1000:g} fF"


def test_3_ff_reads_one_and_a_half_times_2_ff(measured):
    print("check that 3 fF reads one and a half times 2 fF", flush=True)
    two = measured[f"{CELL} bench with 2 fF"][0]
    three = measured[f"{CELL} bench with 3 fF"][0]
    for key in ("capacitance_first", "capacitance_second"):
        ratio = three[key] / two[key]
        print(f"  {key}: ratio {ratio:.5f}", flush=True)
        assert ratio == pytest.approx(1.5, rel=TOLERANCE)


def test_source_gives_charge_on_the_rising_edge_and_takes_it_back(measured):
    _, row = measured[f"{CELL} cell"]
    print(f"{CELL} input: charge {row['charge_first']:.6g} C rising, {row['charge_second']:.6g} C falling", flush=True)
    assert row["charge_first"] < 0.0 < row["charge_second"]


def test_cell_input_lies_in_the_sanity_range(measured):
    values, _ = measured[f"{CELL} cell"]
    print(f"check that {CELL}'s input lies between 1 and 4 fF", flush=True)
    for key in ("capacitance_first", "capacitance_second"):
        print(f"  {key}: {values[key] * 1000:.4f} fF", flush=True)
        assert SANITY_PF[0] < values[key] < SANITY_PF[1], f"{key} {values[key] * 1000:.4f} fF outside 1 to 4 fF"


@pytest.fixture(scope="module")
def charges(tmp_path_factory):
    """Run each cell's capacitance point at the rule, then again at a fixed step of 0.1 ps."""
    build = tmp_path_factory.mktemp("charges")
    kit = Kit()
    characterizer = Characterizer(kit, FLAVOUR, CORNER, Runner(build), build)

    # Run the first arc of each cell at its capacitance point
    works, jobs, shapes = [], [], []
    for name in CHARGE_CELLS:
        cell = kit.cell(name, CORNER)
        arc = characterizer.arcs(cell)[0]
        slews = geometric_axis(*cell.slew_range, GRID_POINTS)
        loads = geometric_axis(*cell.output_load_range(arc.output), GRID_POINTS)
        point = (slews[GRID_POINTS // 2], loads[GRID_POINTS // 2])
        work = ArcWork(cell, arc, [point[0]], [point[1]], point)
        deck = characterizer.deck(work, [point], conditions=(decks.FRESH,))
        assert deck.charge_point == point
        works.append(work)
        shapes.append(deck)
        jobs.append(Job(f"{name} capacitance point", decks.render_arc(deck), deck.row_count))
    print(f"capacitance: {len(jobs)} cells at their capacitance points", flush=True)
    rule = characterizer.runner.run(jobs)

    # Run each again at 0.1 ps, from the transitions just found
    found = {}
    references, jobs, filed = [], [], []
    for name, work, deck, rows in zip(CHARGE_CELLS, works, shapes, rule):
        if isinstance(rows, SimulationError):
            raise AssertionError(f"{name} at the rule: {rows}")
        characterizer.store(work, deck, rows)
        point = work.centre
        fine_work = ArcWork(work.cell, work.arc, [point[0]], [point[1]], point)
        fine = characterizer.deck(fine_work, [point], conditions=(decks.FRESH,), fixed_step=REFERENCE_STEP)
        fine.guesses = {
            (state, 0, point): (abs(row["transition_first"]) * 1e9, abs(row["transition_second"]) * 1e9,
                                row["delay_first"] * 1e9, row["delay_second"] * 1e9)
            for state, row in enumerate(rows)
        }
        references.append((fine_work, fine))
        jobs.append(Job(f"{name} capacitance point at {REFERENCE_STEP * 1e12:g} ps", decks.render_arc(fine), fine.row_count))
        found[name] = [work, rows]
    print(f"capacitance: {len(jobs)} references", flush=True)
    for name, (fine_work, fine), rows in zip(CHARGE_CELLS, references, characterizer.runner.run(jobs)):
        if isinstance(rows, SimulationError):
            raise AssertionError(f"{name} at the reference: {rows}")
        characterizer.store(fine_work, fine, rows)
        found[name] += [fine_work, rows]
    characterizer.runner.close()
    return found


@pytest.mark.parametrize("name", CHARGE_CELLS)
def test_charge_matches_the_reference(charges, name):
    work, rows, fine_work, fine_rows = charges[name]
    print(f"compare {name}'s capacitance at the rule's step with a {REFERENCE_STEP * 1e12:g} ps step, "
          f"limit {TOLERANCE * 100:g} %", flush=True)
    failed = []
    for state in range(len(work.arc.states)):
        rule = work.points[work.centre][(state, "fresh")]
        fine = fine_work.points[work.centre][(state, "fresh")]
        for key, edge in (("capacitance_first", "first"), ("capacitance_second", "second")):
            assert fine_rows[state][f"step_{edge}"] == pytest.approx(REFERENCE_STEP, rel=1e-4)
            error = abs(rule[key] - fine[key]) / fine[key]
            print(f"  state {state} {key}: {rule[key] * 1000:.5f} fF at {rows[state][f'step_{edge}'] * 1e12:.3f} ps, "
                  f"{fine[key] * 1000:.5f} fF at the reference, {error * 100:.4f} %", flush=True)
            if not error <= TOLERANCE:
                failed.append(f"state {state} {key} {rule[key] * 1000:.5f} fF against {fine[key] * 1000:.5f} fF")
    assert not failed, "\n".join(failed)
