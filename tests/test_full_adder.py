"""Full adder SUM against hand decks"""

from __future__ import annotations

import json
from pathlib import Path

import pytest

from wearpath.kit import Kit
from wearpath.netlist import subcircuit
from wearpath.ngspice import Job, Runner, SimulationError

ROOT = Path(__file__).resolve().parent.parent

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
# template and its cubic crossings, so that a swapped edge, state or sense shows.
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


def test_sum_tables_match_hand_decks_in_both_senses(tmp_path):
    print("simulate fa_1 A to SUM in a state of each sense, both edges, in hand-written decks", flush=True)
    record = json.loads((ROOT / "build" / "tables" / CORNER / "hvt.json").read_text())
    cells = [cell for cell in record["cells"] if cell["cell"] == "fa_1"]
    assert cells, "the tables hold no fa_1; run make characterize first"
    arcs = [arc for arc in cells[0]["arcs"] if arc["related_pin"] == "A" and arc["output"] == "SUM"]
    assert len(arcs) == 1, "the tables hold no single fa_1 A-SUM arc"
    arc = arcs[0]
    states = {state["when"]: state for state in arc["states"]}
    row, column = len(arc["slews"]) // 2, len(arc["loads"]) // 2
    slew, load = arc["slews"][row], arc["loads"][column]

    # Write one deck a state and edge, at the header's thresholds, a 20 to 80 % slew being 0.6 of the ramp
    kit = Kit()
    header = kit.header(CORNER)
    vdd = header.voltage
    cell = kit.cell("fa_1", CORNER)
    ports = " ".join(NODES[port] for port in cell.ports)
    jobs, expected = [], []
    for when, levels in STATES.items():
        assert when in states, f"the A-SUM arc has no state {when}"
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
            table_ps = states[when]["tables"]["fresh"][f"cell_{output}"][row][column] * 1000.0
            expected.append((when, edge, output, table_ps))

    # Run the decks and hold each table entry to its deck
    with Runner(tmp_path, 2) as runner:
        results = runner.run(jobs)
    misses = []
    for (when, edge, output, table_ps), rows in zip(expected, results):
        assert not isinstance(rows, SimulationError), str(rows)
        hand_ps = rows[0]["delay"] * 1e12
        allowed = max(AGREEMENT * hand_ps, FLOOR_PS)
        print(f"  {when}, A {edge}, SUM {output} at {slew:g} ns, {load:g} pF: "
              f"table {table_ps:.3f} ps, hand deck {hand_ps:.3f} ps, allowed {allowed:.3f} ps", flush=True)
        if abs(table_ps - hand_ps) > allowed:
            misses.append(f"{when} A {edge}: table {table_ps:.3f} ps, hand deck {hand_ps:.3f} ps")
    assert not misses, "; ".join(misses)

    # Show that each state's rise and fall lie apart by more than twice the agreement, so a swapped edge or sense would show
    for when in STATES:
        first, second = (table_ps for found, _, _, table_ps in expected if found == when)
        gap = abs(first - second)
        print(f"  {when}: its two entries lie {gap:.3f} ps apart", flush=True)
        assert gap > 2 * max(AGREEMENT * max(first, second), FLOOR_PS), f"{when}: rise and fall lie too close for a swap to show"
