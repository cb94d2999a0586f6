"""Joint-shift acceptance at a slow input and a light load"""

from __future__ import annotations

import csv
import json
from pathlib import Path

import numpy as np
import pytest

from wearpath import ageing
from wearpath import sensitivity as check
from wearpath.characterize import Characterizer
from wearpath.kit import Kit
from wearpath.ngspice import Job, Runner, SimulationError
from wearpath.pending import read_rows
from wearpath.stress import parse_lifetime, read_stress
from wearpath.table import Table

from direct_deck import direct_deck, inverter_deck

CORNER = "tt_025C_1v80"
ROOT = Path(__file__).resolve().parent.parent
SENSITIVITY = ROOT / "build" / "sensitivity" / CORNER / "hvt"
PENDING = ROOT / "signoff" / "pending"

# Hold the model's change to the simulated one within the specification's 5 % of the change or 2 ps
BOUND_SHARE = 0.05
BOUND_FLOOR_PS = 2.0

# Shift every NMOS and every PMOS by 50 mV, the joint pair of the acceptance
JOINT_MV = 50.0

# Take inv_1 A-Y a third into its last slew interval and at a light load, where the tables of
# commit 05a9970 give a model change of +19.01 ps against a simulated +22.63 ps on cell_rise
CELL = "sky130_fd_sc_hd__inv_1"
ARC = ("A", "Y")
POINT = (1.244, 0.0006585)

# Take fa_1 CIN-COUT in state A&!B most of the way into its last slew interval, 0.988 to 1.5 ns, at a
# light load, where the tables of commit b5230e1 give a model change of +58.392 ps against a simulated
# +61.724 ps on cell_fall. fa_1 lies outside the CI sample, so its tables come from a fixture.
FULL_ADDER = "sky130_fd_sc_hd__fa_1"
FULL_ADDER_ARC = ("CIN", "COUT")
FULL_ADDER_STATE = "A&!B"
FULL_ADDER_POINT = (1.398, 0.0005614)
FULL_ADDER_TABLES = ROOT / "tests" / "cases" / "fa_1_cin_cout_hvt.json"
STRESS = ROOT / "tests" / "cases" / "stress_test.toml"
LIFETIME = "10y"

# Hold A high and B low, so that COUT follows CIN, and leave SUM open
FULL_ADDER_NODES = {"A": "vpwr", "B": "0", "CIN": "in", "COUT": "out", "SUM": "sum", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


def sensitivity_tables(path: Path, pin: str, output: str, kind: str, when: str = "") -> tuple[Table, Table] | None:
    """Read alpha and beta of one table of an arc's state from a sensitivity CSV, or None where the arc is not there."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no sensitivity CSV; run make characterize and make aged first")
    with path.open(newline="") as stream:
        rows = [row for row in csv.DictReader(stream)
                if row["related_pin"] == pin and row["output"] == output and row["table"] == kind and row["when"] == when]
    if not rows:
        return None

    # Place every row on its grid node, refusing a grid with a node missing
    slews = sorted({float(row["slew_ns"]) for row in rows})
    loads = sorted({float(row["load_pf"]) for row in rows})
    if len(rows) != len(slews) * len(loads):
        raise ValueError(f"{path}: {pin}-{output} {kind} has {len(rows)} rows for a {len(slews)} by {len(loads)} grid")
    alpha, beta = np.zeros((len(slews), len(loads))), np.zeros((len(slews), len(loads)))
    for row in rows:
        node = slews.index(float(row["slew_ns"])), loads.index(float(row["load_pf"]))
        alpha[node], beta[node] = float(row["alpha_ps_per_mv"]), float(row["beta_ps_per_mv"])
    return Table(slews, loads, alpha), Table(slews, loads, beta)


def test_reader_refuses_a_missing_csv_and_a_torn_grid(tmp_path):
    print("read alpha and beta from a CSV that is not there and from one with a node missing", flush=True)
    with pytest.raises(FileNotFoundError, match="no sensitivity CSV"):
        sensitivity_tables(tmp_path / "nokit.csv", "A", "Y", "cell_rise")
    torn = tmp_path / "torn.csv"
    header = "related_pin,output,timing_type,when,table,slew_ns,load_pf,fresh_ns,alpha_ps_per_mv,beta_ps_per_mv\n"
    body = "".join(f"A,Y,combinational,,cell_rise,{s},{l},0.1,0.5,0.4\n" for s, l in ((0.01, 0.001), (0.01, 0.002), (0.02, 0.001)))
    torn.write_text(header + body)
    with pytest.raises(ValueError, match="3 rows for a 2 by 2 grid"):
        sensitivity_tables(torn, "A", "Y", "cell_rise")


def test_reader_blends_alpha_and_beta_of_unequal_corners(tmp_path):
    print("read a 2 by 2 CSV whose corners all differ and take alpha and beta a third into each axis", flush=True)
    path = tmp_path / "square.csv"
    corners = {(0.1, 0.001): (1.0, 5.0), (0.1, 0.004): (2.0, 7.0), (0.4, 0.001): (3.0, 11.0), (0.4, 0.004): (5.0, 13.0)}
    header = "related_pin,output,timing_type,when,table,slew_ns,load_pf,fresh_ns,alpha_ps_per_mv,beta_ps_per_mv\n"
    path.write_text(header + "".join(f"A,Y,combinational,,cell_fall,{s},{l},0.1,{a},{b}\n" for (s, l), (a, b) in corners.items()))
    alpha, beta = sensitivity_tables(path, "A", "Y", "cell_fall")
    assert alpha.at(0.2, 0.002) == pytest.approx((2 / 3) * (2 / 3) * 1.0 + (1 / 3) * (2 / 3) * 3.0 + (2 / 3) * (1 / 3) * 2.0 + (1 / 9) * 5.0)
    assert beta.at(0.2, 0.002) == pytest.approx((2 / 3) * (2 / 3) * 5.0 + (1 / 3) * (2 / 3) * 11.0 + (2 / 3) * (1 / 3) * 7.0 + (1 / 9) * 13.0)
    assert sensitivity_tables(path, "A", "Y", "cell_rise") is None


def test_reader_takes_one_state_of_two(tmp_path):
    print("read a CSV that holds two states of unequal alpha and beta, and take each state apart", flush=True)
    path = tmp_path / "states.csv"
    header = "related_pin,output,timing_type,when,table,slew_ns,load_pf,fresh_ns,alpha_ps_per_mv,beta_ps_per_mv\n"
    nodes = ((0.1, 0.001), (0.1, 0.004), (0.4, 0.001), (0.4, 0.004))
    body = "".join(f"CIN,COUT,combinational,{when},cell_fall,{s},{l},0.1,{a},{b}\n"
                   for when, a, b in (("A&!B", 1.0, 2.0), ("!A&B", 3.0, 5.0)) for s, l in nodes)
    path.write_text(header + body)
    for when, expected in (("A&!B", (1.0, 2.0)), ("!A&B", (3.0, 5.0))):
        alpha, beta = sensitivity_tables(path, "CIN", "COUT", "cell_fall", when)
        assert (alpha.at(0.2, 0.002), beta.at(0.2, 0.002)) == pytest.approx(expected)
    assert sensitivity_tables(path, "CIN", "COUT", "cell_fall") is None


def test_joint_shift_at_a_slow_input_and_a_light_load(tmp_path):
    slew, load = POINT
    print(f"simulate inv_1 A-Y at {slew:g} ns, {load:g} pF fresh and at ({JOINT_MV:g}, {JOINT_MV:g}) mV, "
          "and hold the change to the sensitivity CSV's model while the arc stands there", flush=True)
    path = SENSITIVITY / f"{CELL}.csv"
    found = {kind: sensitivity_tables(path, *ARC, kind) for kind in ("cell_rise", "cell_fall")}

    # Hold an arc that the tables leave out to its row on the pending list
    if all(tables is None for tables in found.values()):
        key = f"arc:sensitivity/{CELL}/{ARC[0]}-{ARC[1]}"
        rows = dict(read_rows(PENDING))
        print(f"  {CELL} {ARC[0]}-{ARC[1]} is not in {path.name}; {key}: {rows.get(key, 'no row')}", flush=True)
        assert key in rows
        return
    assert all(tables is not None for tables in found.values()), "the CSV holds one delay table of the arc but not the other"

    # Write one deck a condition and delay table
    kit = Kit()
    header = kit.header(CORNER)
    cell = kit.cell("inv_1", CORNER)
    jobs, keys = [], []
    for condition, volts in (("fresh", {}), ("joint", {t.name: JOINT_MV / 1000.0 for t in cell.transistors})):
        for kind in found:
            jobs.append(Job(f"inv_1 joint shift {condition} {kind}", inverter_deck(kit, header, cell, condition, volts, slew, load, kind), 1))
            keys.append((condition, kind))
    with Runner(tmp_path / "direct", 2) as runner:
        results = runner.run(jobs)
    delays = {}
    for key, rows in zip(keys, results):
        assert not isinstance(rows, SimulationError), str(rows)
        delays[key] = rows[0]["delay"] * 1e12

    # Hold each delay table's model to the simulated change
    misses = []
    for kind, (alpha, beta) in found.items():
        change = delays[("joint", kind)] - delays[("fresh", kind)]
        model = (alpha.at(slew, load) + beta.at(slew, load)) * JOINT_MV
        bound = max(BOUND_SHARE * abs(change), BOUND_FLOOR_PS)
        print(f"  {kind}: simulated change {change:+.3f} ps, model {model:+.3f} ps, error {model - change:+.3f} ps, "
              f"{abs(model - change) / bound:.2f} of the bound", flush=True)
        if abs(model - change) > bound:
            misses.append(f"{kind}: model {model:+.3f} ps against {change:+.3f} ps")
    assert not misses, f"{CELL} {ARC[0]}-{ARC[1]} stands in the sensitivity tables but misses: " + "; ".join(misses)


def checked_tables(kit, record: dict, folder: Path) -> Path:
    """Run the sensitivity check on the record's arcs and write the cell's CSV as the stage writes it."""
    header = kit.header(record["corner"])
    models = ageing.polarity_models(record)
    stress, seconds = read_stress(STRESS), parse_lifetime(LIFETIME)
    ages = {name: ageing.age_shifts(name, models, stress, seconds, header.voltage * 1000.0) for name in ageing.AGES}
    with Runner(folder, 2) as runner:
        characterizer = Characterizer(kit, record["flavour"], record["corner"], runner, folder)
        comparisons = check.SensitivityCheck(characterizer, record, ages).run_all()
    missed = check.misses(check.summarise(comparisons))
    for key, why in missed[check.SENSITIVITY].items():
        print(f"  the check leaves {key} out of the sensitivity tables: {why}", flush=True)
    rows = check.table_rows(record, set(missed[check.SENSITIVITY]))
    path = folder / f"{FULL_ADDER}.csv"
    check.write_table_rows(rows[FULL_ADDER], path)
    return path


def test_full_adder_joint_shift_near_the_slowest_slew(tmp_path):
    slew, load = FULL_ADDER_POINT
    print(f"check fa_1 CIN-COUT from {FULL_ADDER_TABLES.relative_to(ROOT)}, then simulate {FULL_ADDER_STATE} at {slew:g} ns, "
          f"{load:g} pF fresh and at ({JOINT_MV:g}, {JOINT_MV:g}) mV, and hold the change to the CSV's model while the arc "
          "stands there", flush=True)
    fixture = json.loads(FULL_ADDER_TABLES.read_text())
    print(f"  fixture: {fixture['generated']}", flush=True)
    record = {key: fixture[key] for key in ("flavour", "corner", "command", "conditions", "cells")}
    kit = Kit()
    path = checked_tables(kit, record, tmp_path / "check")
    found = sensitivity_tables(path, *FULL_ADDER_ARC, "cell_fall", FULL_ADDER_STATE)

    # Hold an arc that the check leaves out to its row on the pending list
    if found is None:
        key = f"arc:sensitivity/{FULL_ADDER}/{FULL_ADDER_ARC[0]}-{FULL_ADDER_ARC[1]}"
        rows = dict(read_rows(PENDING))
        print(f"  fa_1 CIN-COUT is not in the CSV; {key}: {rows.get(key, 'no row')}", flush=True)
        assert key in rows
        return
    alpha, beta = found

    # Simulate the point fresh and at the joint shift
    header = kit.header(CORNER)
    cell = kit.cell("fa_1", CORNER)
    jobs = [
        Job(f"fa_1 joint shift {condition}", direct_deck(kit, header, cell, FULL_ADDER_NODES, condition, volts, slew, load, "fall", "fall"), 1)
        for condition, volts in (("fresh", {}), ("joint", {t.name: JOINT_MV / 1000.0 for t in cell.transistors}))
    ]
    with Runner(tmp_path / "direct", 2) as runner:
        results = runner.run(jobs)
    for rows in results:
        assert not isinstance(rows, SimulationError), str(rows)
    fresh, joint = (rows[0]["delay"] * 1e12 for rows in results)

    # Hold the model to the simulated change
    change = joint - fresh
    model = (alpha.at(slew, load) + beta.at(slew, load)) * JOINT_MV
    bound = max(BOUND_SHARE * abs(change), BOUND_FLOOR_PS)
    print(f"  cell_fall: fresh {fresh:.3f} ps, simulated change {change:+.3f} ps, model {model:+.3f} ps, "
          f"error {model - change:+.3f} ps, {abs(model - change) / bound:.2f} of the bound", flush=True)
    assert abs(model - change) <= bound, f"fa_1 CIN-COUT stands in the sensitivity tables but misses: model {model:+.3f} ps against {change:+.3f} ps"
