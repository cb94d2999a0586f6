"""Three-state output capacitance tests"""

from __future__ import annotations

import json
from pathlib import Path

import pytest

from wearpath import decks
from wearpath.characterize import Characterizer
from wearpath.kit import Kit
from wearpath.netlist import subcircuit
from wearpath.ngspice import Job, Runner, SimulationError

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
RECORD = ROOT / "build" / "tables" / CORNER / "hvt.json"

# Charge Z with this constant current, so that the swing takes a few ns at a few fF
CURRENT = 1e-6

# Agree within this share, tight enough to catch a swapped edge or a factor of 2
AGREEMENT = 0.02

# Hold Z at its starting rail through the operating point, then drive it by a constant current.
# The output's own capacitance is the charge over the swing, current times the time to cross it.
SECOND_DECK = """* second simulation of a three-state output's capacitance
.lib "{library}" {process}
.temp {temperature}
{subcircuit}
VPWR vpwr 0 {vdd}
VA side_A 0 {a}
VTE side_TE_B 0 {vdd}
XDUT side_A side_TE_B 0 0 vpwr vpwr out sky130_fd_sc_hd__ebufn_2
IZ {source} {sink} dc {current}
.ic v(out)={start}
.control
set num_threads=1
tran 1p {stop}
meas tran crossing when v(out)={end} cross=1
echo ROW a={a} rising={rising} time=$&crossing
.endc
.end
"""


def stored_capacitance() -> float:
    """Read ebufn_2's fresh Z capacitance from the tables that characterize wrote."""
    record = json.loads(RECORD.read_text())
    cells = [cell for cell in record["cells"] if cell["cell"] == "ebufn_2"]
    assert cells, f"{RECORD} holds no ebufn_2; run make characterize first"
    return cells[0]["outputs"][0]["capacitance"]["fresh"]


def test_z_capacitance_matches_a_constant_current_charge(tmp_path):
    print("charge Z by 1 uA with TE_B high, both edges and both levels of A", flush=True)
    kit = Kit()
    header = kit.header(CORNER)
    cell = kit.cell("ebufn_2", CORNER)
    vdd = header.voltage
    jobs = []
    for a in (0, 1):
        for rising in (1, 0):
            text = SECOND_DECK.format(
                library=kit.model_library, process="tt", temperature=f"{header.temperature:g}",
                subcircuit=subcircuit(cell, "hvt").strip(), vdd=vdd, a=a * vdd, current=CURRENT,
                source="0" if rising else "out", sink="out" if rising else "0",
                start=0 if rising else vdd, end=vdd if rising else 0, stop=f"{2 * 4e-15 * vdd / CURRENT:.6g}", rising=rising,
            )
            jobs.append(Job(f"ebufn_2 Z charge a={a} rising={rising}", text, 1))
    with Runner(tmp_path, 2) as runner:
        results = runner.run(jobs)
    found = []
    for job, rows in zip(jobs, results):
        assert not isinstance(rows, SimulationError), str(rows)
        capacitance = CURRENT * rows[0]["time"] / vdd * 1e12
        print(f"  {job.label}: {capacitance * 1e3:.4f} fF", flush=True)
        found.append(capacitance)
    stored = stored_capacitance()
    print(f"  largest {max(found) * 1e3:.4f} fF against the stored {stored * 1e3:.4f} fF", flush=True)
    assert max(found) == pytest.approx(stored, rel=AGREEMENT)


class GarbledRunner:
    """Give every deck the same rows or error, as test inputs."""

    def __init__(self, rows):
        self.rows = rows

    def run(self, jobs):
        return [self.rows for _ in jobs]


@pytest.mark.parametrize(
    "rows",
    [
        [{"state": 1, "condition": 0, "charge_first": 1e-15, "charge_second": -1e-15}] * 6,
        [{"state": s, "condition": c, "charge_first": 0.0, "charge_second": 0.0} for s in (0, 1) for c in (0, 1, 2)],
        [{"state": 0, "condition": 0, "charge_first": 1e-15, "charge_second": -1e-15}],
    ],
    ids=["out of order", "zero charge", "too few rows"],
)
def test_garbled_rows_fail(tmp_path, rows):
    print(f"refuse output capacitance rows: {rows[0]}", flush=True)
    characterizer = Characterizer(Kit(), "hvt", CORNER, GarbledRunner(rows), tmp_path)
    with pytest.raises(SimulationError):
        characterizer.output_capacitances([Kit().cell("ebufn_2", CORNER)])


def test_failed_run_fails(tmp_path):
    print("refuse an output capacitance deck that did not run", flush=True)
    characterizer = Characterizer(Kit(), "hvt", CORNER, GarbledRunner(SimulationError("ngspice ended")), tmp_path)
    with pytest.raises(SimulationError):
        characterizer.output_capacitances([Kit().cell("ebufn_2", CORNER)])
