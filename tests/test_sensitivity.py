"""Sensitivity tables against a second simulation"""

import csv

import pytest

from wearpath import ageing, decks, netlist
from wearpath import sensitivity as check
from wearpath.ngspice import Job

CORNER = "tt_025C_1v80"

# Allow this share between the table's alpha or beta and the second simulation
# A factor of 2 or a swapped alpha and beta misses it by far.
AGREEMENT = 0.03


@pytest.fixture(scope="module")
def inverter(small_inverter):
    """Write and read the sensitivity CSV of inv_1 on its 2 by 2 grid, as the check stage writes it."""
    build, kit, characterizer, works = small_inverter
    tables = build / "tables" / CORNER / "hvt.json"
    characterizer.write_tables(characterizer.record(works, "test"), tables)
    record, _ = ageing.read_tables(tables)
    path = build / "sensitivity" / "sky130_fd_sc_hd__inv_1.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    check.write_table_rows(check.table_rows(record, set())["sky130_fd_sc_hd__inv_1"], path)
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    return kit, characterizer, works[0], rows


def second_simulation(kit, characterizer, work, point, polarity):
    """Simulate one point with every device of one polarity shifted in the netlist itself.

    The gate sources carry the shift as written values, and the deck alters
    no source, so this path shares no condition handling with the tables.
    Each run holds the steps of the table's own run of the same condition,
    so that the comparison sees the shift and not a change of step.
    """
    cell = work.cell
    shifted = {t.name: 0.05 for t in cell.transistors if t.polarity == polarity}
    delays = {}
    for name, shifts, condition in (("fresh", {}, "fresh"), ("shifted", shifted, f"{polarity}mos50")):
        table = work.points[point][(0, condition)]
        steps = (table["step_first"], table["step_second"])
        deck = characterizer.deck(work, [point], conditions=(("written", 0.0, 0.0),), fixed_step=steps)
        deck.subcircuit = netlist.subcircuit(cell, "hvt", shifts)
        deck.nmos_sources = []
        deck.pmos_sources = []
        text = decks.render_arc(deck)
        assert "alter v.xdut" not in text
        rows = characterizer.runner.run([Job(f"inv_1 {name} {polarity}", text, deck.row_count)])[0]
        assert not isinstance(rows, Exception), rows
        delays[name] = rows[0]
    return delays


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_alpha_and_beta_match_second_simulation(inverter, polarity):
    kit, characterizer, work, rows = inverter
    slew, load = work.slews[0], work.loads[-1]
    print(f"compare {'alpha' if polarity == 'n' else 'beta'} of inv_1 at {slew} ns, {load} pF")
    delays = second_simulation(kit, characterizer, work, (slew, load), polarity)

    # inv_1 falls on a rising input, so cell_fall is the first edge.
    column = "alpha_ps_per_mv" if polarity == "n" else "beta_ps_per_mv"
    for kind, key in (("cell_fall", "delay_first"), ("cell_rise", "delay_second")):
        row = next(r for r in rows if r["table"] == kind and float(r["slew_ns"]) == slew and float(r["load_pf"]) == load)
        table = float(row[column])
        simulated = (delays["shifted"][key] - delays["fresh"][key]) * 1e12 / 50.0
        print(f"  {kind}: table {table:.5f} ps/mV, second simulation {simulated:.5f} ps/mV")
        assert table == pytest.approx(simulated, rel=AGREEMENT, abs=1e-4)


def test_alpha_and_beta_differ_by_edge(inverter):
    kit, characterizer, work, rows = inverter
    print("check that the NMOS moves the falling edge most and the PMOS the rising edge")
    slew, load = work.slews[0], work.loads[-1]
    pick = {(r["table"]): r for r in rows if float(r["slew_ns"]) == slew and float(r["load_pf"]) == load}
    assert float(pick["cell_fall"]["alpha_ps_per_mv"]) > 5 * abs(float(pick["cell_fall"]["beta_ps_per_mv"]))
    assert float(pick["cell_rise"]["beta_ps_per_mv"]) > 5 * abs(float(pick["cell_rise"]["alpha_ps_per_mv"]))


def test_table_rows_leave_out_an_arc_that_misses(inverter, small_inverter):
    kit, characterizer, work, rows = inverter
    build = small_inverter[0]
    record, _ = ageing.read_tables(build / "tables" / CORNER / "hvt.json")
    print("leave inv_1 A-Y out of the sensitivity tables, then another arc")
    assert len(rows) == 4 * len(work.slews) * len(work.loads)
    assert check.table_rows(record, {"sky130_fd_sc_hd__inv_1/A-Y"}) == {"sky130_fd_sc_hd__inv_1": []}
    kept = check.table_rows(record, {"sky130_fd_sc_hd__inv_1/B-Y"})["sky130_fd_sc_hd__inv_1"]
    assert len(kept) == len(rows)
