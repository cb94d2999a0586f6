"""Library tables between grid points against direct runs"""

from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from wearpath import ageing
from wearpath.kit import Kit
from wearpath.ngspice import Job, Runner, SimulationError
from wearpath.stress import parse_lifetime, read_stress
from wearpath.table import Table

from direct_deck import inverter_deck

CORNER = "tt_025C_1v80"
BUILD = Path(__file__).resolve().parent.parent / "build"
STRESS = Path(__file__).parent / "cases" / "stress_test.toml"
LIFETIME = "10y"

# Hold each table value to the direct run within the specification's 5 % or 2 ps
BOUND_SHARE = 0.05
BOUND_FLOOR_PS = 2.0

# Take inv_1's cell_fall at a slow input in the middle of its slew interval and a third into its
# load interval, where the tables of commit 4f15643 read it 5.44 % fast fresh and 5.62 % fast at nbti
POINTS = (
    ("inv_1", "cell_fall", 1.244, 0.01482),
)
AGES = ("fresh", "nbti", "pbti", "bti")

def library_table(path: Path, cell: str, pin: str, kind: str) -> Table:
    """Read the table of one kind from the group without when of a pin, refusing a missing one."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no library; run make characterize and make aged first")
    parsed = parse_liberty(path.read_text())
    for group in parsed.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin_group in group.get_groups("pin"):
            if str(pin_group.args[0]).strip('"') != pin:
                continue
            for timing in pin_group.get_groups("timing"):
                if any(item.name == "when" for item in timing.attributes):
                    continue
                for table in timing.get_groups(kind):
                    slews = np.array(table.get_array("index_1"), dtype=float).ravel()
                    loads = np.array(table.get_array("index_2"), dtype=float).ravel()
                    values = np.array(table.get_array("values"), dtype=float)
                    return Table(slews, loads, values)
    raise LookupError(f"{path}: no {kind} table on {cell}/{pin} without when")


def shifts_of(age: str, cell) -> dict[str, float]:
    """Give every transistor's gate source in V at an age of the test stress file."""
    if age == "fresh":
        return {}
    stress = read_stress(STRESS)
    seconds = parse_lifetime(LIFETIME)
    volts = {}
    for transistor in cell.transistors:
        if transistor.polarity in ageing.AGES[age]:
            volts[transistor.name] = stress.mean_shift_mv(transistor.model, seconds) / 1000.0
    return volts


def test_library_reader_refuses_a_missing_library(tmp_path):
    print("read a table from a library that is not there", flush=True)
    with pytest.raises(FileNotFoundError, match="no library"):
        library_table(tmp_path / "nokit.lib", "sky130_fd_sc_hd__inv_1", "Y", "cell_fall")


@pytest.mark.parametrize("base, kind, slew, load", POINTS)
def test_table_between_points_matches_a_direct_run(tmp_path, base, kind, slew, load):
    print(f"simulate {base} {kind} at {slew:g} ns, {load:g} pF directly at every age, and read the libraries there", flush=True)
    kit = Kit()
    header = kit.header(CORNER)
    cell = kit.cell(base, CORNER)
    full_name = f"sky130_fd_sc_hd__{base}"

    # Write one deck an age
    jobs = []
    for age in AGES:
        volts = shifts_of(age, cell)
        shown = ", ".join(f"{name} {value * 1000:.3f} mV" for name, value in sorted(volts.items())) or "no shift"
        print(f"  {age}: {shown}", flush=True)
        jobs.append(Job(f"{base} direct run {age}", inverter_deck(kit, header, cell, age, volts, slew, load, kind), 1))
    with Runner(tmp_path / "direct", 2) as runner:
        results = runner.run(jobs)

    # Hold each library's bilinear value to its direct run
    misses = []
    for age, rows in zip(AGES, results):
        assert not isinstance(rows, SimulationError), str(rows)
        direct_ps = rows[0]["delay"] * 1e12
        table_ps = library_table(BUILD / "lib" / age / CORNER / "wearpath_hvt.lib", full_name, "Y", kind).at(slew, load) * 1000.0
        error_ps = table_ps - direct_ps
        bound_ps = max(BOUND_SHARE * abs(direct_ps), BOUND_FLOOR_PS)
        print(f"  {age}: table {table_ps:.3f} ps, direct run {direct_ps:.3f} ps, error {error_ps:+.3f} ps "
              f"({error_ps / direct_ps * 100:+.2f} %), {abs(error_ps) / bound_ps:.2f} of the bound", flush=True)
        if abs(error_ps) > bound_ps:
            misses.append(f"{age} {kind} at {slew:g} ns, {load:g} pF: table {table_ps:.3f} ps, direct run {direct_ps:.3f} ps")
    assert not misses, "; ".join(misses)
