"""Full adder SUM against hand decks"""

from __future__ import annotations

import dataclasses

from wearpath import decks
from wearpath.characterize import GRID_POINTS, ArcWork, Characterizer, geometric_axis, table_kinds
from wearpath.kit import Kit
from wearpath.netlist import subcircuit
from wearpath.ngspice import Job, Runner, SimulationError

CORNER = "tt_025C_1v80"

# Hold each table entry to its hand deck within 1 % or 0.5 ps, well inside the gap between
# an entry and its other edge or its other state at the point taken
AGREEMENT = 0.01
FLOOR_PS = 0.5

# Give the two side states taken, by B and CIN: SUM = A ^ B ^ CIN follows A where B equals CIN
# and turns against it where they differ
STATES = {
    "!B&!CIN": {"B": 0, "CIN": 0, "follows": True},
    "B&!CIN": {"B": 1, "CIN": 0, "follows": False},
}

# Drive A by one straight ramp, hold B and CIN at their levels and leave COUT open, as the
# characteriser does. The deck is written here by hand, apart from the characteriser's
# template and its cubic crossings, so that a swapped edge, state or sense shows. fa_1 is
# left out of the CI sample, so the test runs the characteriser's deck at the point itself.
HAND_DECK = """* hand deck of fa_1 A to SUM, {state}, A {edge}
.lib "{library}" tt
.temp {temperature}
{subcircuit}
VPWR vpwr 0 {vdd}
VA in 0 pwl(0 {start} 20p {start} {ramp_end} {end})
VB side_B 0 {b}
VCIN side_CIN 0 {cin}
XDUT {ports} sky130_fd_sc_hd__fa_1
CLOAD sum 0 {load}
.control
set num_threads=1
tran 0.05p {stop}
meas tran delay trig v(in) val={middle} {edge}=1 targ v(sum) val={middle} {output_edge}=1
echo ROW delay=$&delay
.endc
.end
"""

NODES = {"A": "in", "B": "side_B", "CIN": "side_CIN", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "SUM": "sum", "COUT": "cout"}


def output_edge(follows: bool, edge: str) -> str:
    """Give SUM's edge for A's edge in a state where SUM follows A or turns against it."""
    if follows:
        return edge
    return "fall" if edge == "rise" else "rise"


def test_output_edge_in_both_senses():
    print("name SUM's edge for A's edge where SUM follows A and where it turns against it")
    assert output_edge(True, "rise") == "rise" and output_edge(True, "fall") == "fall"
    assert output_edge(False, "rise") == "fall" and output_edge(False, "fall") == "rise"


def test_sum_entries_match_hand_decks_in_both_senses(tmp_path):
    print("characterise fa_1 A to SUM at one point in a state of each sense, and simulate both edges in hand-written decks", flush=True)
    kit = Kit()
    header = kit.header(CORNER)
    vdd = header.voltage
    cell = kit.cell("fa_1", CORNER)

    # Take the middle point of the kit's grid for SUM, as the characteriser spaces its first axes
    slews = geometric_axis(*cell.slew_range, GRID_POINTS)
    loads = geometric_axis(*cell.output_load_range("SUM"), GRID_POINTS)
    slew, load = slews[GRID_POINTS // 2], loads[GRID_POINTS // 2]

    # Run the characteriser's own deck for the two states, fresh, and file its rows
    characterizer = Characterizer(kit, "hvt", CORNER, Runner(tmp_path / "characterizer", 2), tmp_path / "characterizer")
    arc = next(found for found in characterizer.arcs(cell) if found.label == "A-SUM")
    states = [state for state in arc.states if state.when in STATES]
    assert [state.when for state in states] == list(STATES), f"A-SUM has the states {[state.when for state in arc.states]}"
    arc = dataclasses.replace(arc, states=states)
    work = ArcWork(cell, arc, [slew], [load], (0.0, 0.0))
    deck = characterizer.deck(work, [(slew, load)], conditions=(decks.FRESH,))
    rows = characterizer.runner.run([Job("fa_1 A-SUM at one point", decks.render_arc(deck), deck.row_count)])[0]
    characterizer.runner.close()
    assert not isinstance(rows, SimulationError), str(rows)
    characterizer.store(work, deck, rows)

    # Write one hand deck a state and edge, at the header's thresholds, a 20 to 80 % slew being 0.6 of the ramp
    ports = " ".join(NODES[port] for port in cell.ports)
    jobs, expected = [], []
    for index, (when, levels) in enumerate(STATES.items()):
        kinds = table_kinds(states[index].sense)
        for edge, (start, end) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
            output = output_edge(levels["follows"], edge)
            text = HAND_DECK.format(
                state=when, edge=edge, library=kit.model_library, temperature=f"{header.temperature:g}",
                subcircuit=subcircuit(cell, "hvt").strip(), vdd=vdd, start=f"{start:g}", end=f"{end:g}",
                ramp_end=f"{20e-12 + slew * 1e-9 / 0.6:.6g}", b=f"{levels['B'] * vdd:g}", cin=f"{levels['CIN'] * vdd:g}",
                ports=ports, load=f"{load * 1e-12:.6g}", stop=f"{20e-12 + 10 * slew * 1e-9 + 1e-9:.6g}",
                middle=f"{vdd / 2:.6g}", output_edge=output,
            )
            jobs.append(Job(f"fa_1 A-SUM hand deck {when} A {edge}", text, 1))

            # Find the entry that the state's cell_rise or cell_fall table takes at this point
            quantity = next(name for name, kind in kinds.items() if kind == f"cell_{output}")
            table_ps = work.value(slew, load, index, decks.FRESH[0], quantity) * 1000.0
            expected.append((when, edge, output, table_ps))

    # Run the hand decks and hold each entry to its deck
    with Runner(tmp_path / "hand", 2) as runner:
        results = runner.run(jobs)
    misses = []
    for (when, edge, output, table_ps), hand_rows in zip(expected, results):
        assert not isinstance(hand_rows, SimulationError), str(hand_rows)
        hand_ps = hand_rows[0]["delay"] * 1e12
        allowed = max(AGREEMENT * hand_ps, FLOOR_PS)
        print(f"  {when}, A {edge}, SUM {output} at {slew:g} ns, {load:g} pF: "
              f"characteriser {table_ps:.3f} ps, hand deck {hand_ps:.3f} ps, allowed {allowed:.3f} ps", flush=True)
        if abs(table_ps - hand_ps) > allowed:
            misses.append(f"{when} A {edge}: characteriser {table_ps:.3f} ps, hand deck {hand_ps:.3f} ps")
    assert not misses, "; ".join(misses)

    # Show that each state's rise and fall lie apart by more than twice the agreement, so a swapped edge or sense would show
    for when in STATES:
        first, second = (table_ps for found, _, _, table_ps in expected if found == when)
        gap = abs(first - second)
        print(f"  {when}: its two entries lie {gap:.3f} ps apart", flush=True)
        assert gap > 2 * max(AGREEMENT * max(first, second), FLOOR_PS), f"{when}: rise and fall lie too close for a swap to show"
