"""Aged tables against second simulations"""

import json
from pathlib import Path

import pytest

from wearpath import ageing, cli, decks
from wearpath import sensitivity as check
from wearpath.ngspice import Job
from wearpath.stress import parse_lifetime, read_stress

CORNER = "tt_025C_1v80"
STRESS = Path(__file__).parent / "cases" / "stress_test.toml"
LIFETIME = "10y"

# Allow this share of the change between a derate and its second simulation
# The linear model at the run's shifts stays within a few percent, and a factor of 2 or a wrong sign misses by far.
DERATE_AGREEMENT = 0.10

# Allow this share of the change between an aged capacitance and its aged netlist
# The change is near 1 % of the capacitance, and a factor of 2 or a wrong sign misses by far.
CAPACITANCE_AGREEMENT = 0.25

# Allow this share of the change, or this floor in ps, between the check's change and its second simulation
CHANGE_AGREEMENT = 0.03
CHANGE_FLOOR_PS = 0.3


@pytest.fixture(scope="module")
def inverter(small_inverter):
    """Store the tables of inv_1 on its 2 by 2 grid as the age stage reads them."""
    build, kit, characterizer, works = small_inverter
    path = build / "tables" / CORNER / "hvt.json"
    characterizer.write_tables(works, path, "test")
    record = ageing.read_tables(path)
    stress = read_stress(STRESS)
    shifts = ageing.age_shifts("bti", ageing.polarity_models(record), stress, parse_lifetime(LIFETIME))
    print(f"  bti shifts {shifts.nmos_mv:.4g} mV NMOS, {shifts.pmos_mv:.4g} mV PMOS", flush=True)
    return build, kit, characterizer, works[0], record, shifts


def run_one(characterizer, label, deck):
    """Run one deck and return its rows."""
    rows = characterizer.runner.run([Job(label, decks.render_arc(deck), deck.row_count)])[0]
    assert not isinstance(rows, Exception), rows
    return rows


def test_derate_matches_the_aged_netlist(inverter):
    build, kit, characterizer, work, record, shifts = inverter
    cell_record = record["cells"][0]
    arc = cell_record["arcs"][0]
    point = (work.slews[0], work.loads[-1])
    print(f"compare inv_1's bti derate at {point[0]} ns, {point[1]} pF with its aged netlist", flush=True)

    # Simulate the aged netlist in a condition that adds nothing, at the fresh run's steps
    volts = {"n": shifts.nmos_mv / 1000.0, "p": shifts.pmos_mv / 1000.0}
    written = {t.name: volts[t.polarity] for t in work.cell.transistors}
    fresh_row = work.points[point][(0, "fresh")]
    deck = characterizer.deck(
        work, [point], conditions=(("aged netlist", 0.0, 0.0),), shifts=written,
        fixed_step=(fresh_row["step_first"], fresh_row["step_second"]),
    )
    deck.subcircuit = ageing.aged_netlist(work.cell, "hvt", shifts, ("inv_1 aged bti",))
    text = decks.render_arc(deck)
    assert f"let level = shift_n + {volts['n']:.6g}" in text and f"let level = shift_p + {volts['p']:.6g}" in text
    aged = run_one(characterizer, "inv_1 aged netlist", deck)[0]

    # Compare each delay's change with the derate of the bti table
    tables = ageing.aged_tables(record, cell_record, arc, 0, shifts)
    for kind, key in (("cell_fall", "delay_first"), ("cell_rise", "delay_second")):
        fresh = ageing.table(arc, arc["states"][0], ageing.FRESH, kind).at(*point)
        derate = (tables[kind].at(*point) - fresh) * 1000.0
        simulated = aged[key] * 1e12 - fresh * 1000.0
        print(f"  {kind}: derate {derate:+.3f} ps, aged netlist {simulated:+.3f} ps", flush=True)
        assert abs(simulated) > 1.0
        assert derate == pytest.approx(simulated, rel=DERATE_AGREEMENT)


def test_aged_capacitance_matches_the_aged_netlist(inverter):
    build, kit, characterizer, work, record, shifts = inverter
    state = record["cells"][0]["arcs"][0]["states"][0]
    print(f"compare inv_1's bti input capacitance at {work.centre} with its aged netlist", flush=True)

    # Measure the charge of the aged netlist at the capacitance point
    volts = {"n": shifts.nmos_mv / 1000.0, "p": shifts.pmos_mv / 1000.0}
    written = {t.name: volts[t.polarity] for t in work.cell.transistors}
    deck = characterizer.deck(work, [work.centre], conditions=(("aged netlist", 0.0, 0.0),), shifts=written)
    assert deck.charge_point == work.centre
    row = run_one(characterizer, "inv_1 aged capacitance", deck)[0]
    vdd = characterizer.header.voltage

    # Compare each edge's change from fresh in aF
    model = ageing.aged_capacitance(record, state, shifts)
    for edge, key in ((0, "charge_first"), (1, "charge_second")):
        fresh = state["capacitance"][ageing.FRESH][edge]
        modelled = (model[edge] - fresh) * 1e6
        simulated = (abs(row[key]) / vdd * 1e12 - fresh) * 1e6
        print(f"  {key}: model {modelled:+.2f} aF, aged netlist {simulated:+.2f} aF", flush=True)
        assert abs(simulated) > 10.0
        assert modelled == pytest.approx(simulated, rel=CAPACITANCE_AGREEMENT)


def test_deck_adds_each_condition_to_the_written_shifts(inverter):
    build, kit, characterizer, work, record, shifts = inverter
    print("render a deck over written shifts and check that no source goes back to 0", flush=True)
    written = {t.name: 0.02 for t in work.cell.transistors}
    deck = characterizer.deck(work, [(work.slews[0], work.loads[0])], shifts=written)
    text = decks.render_arc(deck)
    for name in deck.nmos_sources:
        assert f"alter {name} dc = $&shift_n" not in text
    for name in deck.pmos_sources:
        assert f"alter {name} dc = $&shift_p" not in text
    assert text.count("let level = shift_n + 0.02") == len(deck.nmos_sources)
    assert text.count("let level = shift_p + 0.02") == len(deck.pmos_sources)

    # Check that a source the netlist lacks is refused
    deck.source_shifts = {"v.xdut.vsh_nokit": 0.02}
    with pytest.raises(ValueError, match="does not alter"):
        decks.render_arc(deck)


def test_check_change_matches_a_second_simulation(inverter):
    build, kit, characterizer, work, record, shifts = inverter
    print("run the sensitivity check on inv_1's 2 by 2 grid", flush=True)
    checker = check.SensitivityCheck(characterizer, record, shifts)
    comparisons = checker.run_all()
    cell_record = record["cells"][0]
    label = ageing.arc_label(cell_record["arcs"][0])
    checked = checker.works[(cell_record["name"], label)]
    point = check.check_points(cell_record["arcs"][0])[0]
    print(f"  {len(comparisons)} comparisons at {point}", flush=True)

    # Simulate fresh and both unequal pairs written into the netlist, all at the check's fresh steps
    steps = checked.points[point][(0, "fresh")]
    fixed = (steps["step_first"], steps["step_second"])
    values = {}
    for name, volts in (("fresh", None), ("n10p50", {"n": 0.010, "p": 0.050}), ("n50p10", {"n": 0.050, "p": 0.010})):
        written = {t.name: volts[t.polarity] for t in work.cell.transistors} if volts else {}
        deck = characterizer.deck(work, [point], conditions=(("written", 0.0, 0.0),), shifts=written, fixed_step=fixed)
        values[name] = run_one(characterizer, f"inv_1 second simulation {name}", deck)[0]

    # Compare each delay's change in the pair that moves it most
    for kind, key, pair in (("cell_fall", "delay_first", "n50p10"), ("cell_rise", "delay_second", "n10p50")):
        second = (values[pair][key] - values["fresh"][key]) * 1e12
        found = next(c for c in comparisons if c.table == kind and c.pair == pair)
        print(f"  {kind} at {pair}: check {found.simulated_ps:+.3f} ps, second simulation {second:+.3f} ps", flush=True)
        assert abs(second) > 2.0
        assert found.simulated_ps == pytest.approx(second, rel=CHANGE_AGREEMENT, abs=CHANGE_FLOOR_PS)


def write_result(build: Path, record_path: Path, lifetime: str, left_out: dict) -> None:
    """Write a check result as the sensitivity stage does, for the age stage to read."""
    stress = read_stress(STRESS)
    result = {
        "stress": str(STRESS),
        "stress_sha256": stress.sha256,
        "lifetime": lifetime,
        "lifetime_s": parse_lifetime(lifetime),
        "tables_sha256": check.sha256(record_path),
        "run_mv": [0.0, 0.0],
        "arcs": {},
        "left_out": left_out,
    }
    folder = build / "sensitivity" / CORNER / "hvt" / "check"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result))


def age(build: Path, lifetime: str = LIFETIME) -> int:
    return cli.main(["age", "--build", str(build), "--stress", str(STRESS), "--lifetime", lifetime])


def copy_tables(build: Path, tmp_path: Path) -> tuple[Path, Path]:
    """Copy the stored tables into a build folder of their own."""
    copy = tmp_path / "build"
    path = copy / "tables" / CORNER / "hvt.json"
    path.parent.mkdir(parents=True)
    path.write_text((build / "tables" / CORNER / "hvt.json").read_text())
    return copy, path


def test_age_refuses_a_missing_or_stale_check(inverter, tmp_path, capsys):
    build, kit, characterizer, work, record, shifts = inverter
    copy, path = copy_tables(build, tmp_path)

    # Refuse a build with no check
    print("age a build whose sensitivity check has not run", flush=True)
    assert age(copy) == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "run it first" in error

    # Refuse a check of another lifetime
    print("age a build whose check ran at another lifetime", flush=True)
    write_result(copy, path, "5y", {})
    assert age(copy) == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "another stress file, lifetime or tables" in error
    assert not (copy / "lib").exists()


def test_age_writes_every_age_and_leaves_out_a_cell_with_no_arc(inverter, tmp_path, capsys):
    build, kit, characterizer, work, record, shifts = inverter
    copy, path = copy_tables(build, tmp_path)

    # Write every age from a passing check
    print("age inv_1 from a check that passed", flush=True)
    write_result(copy, path, LIFETIME, {})
    assert age(copy) == 0
    stress = read_stress(STRESS)
    for age_name in ageing.AGES:
        text = (copy / "lib" / age_name / CORNER / "wearpath_hvt.lib").read_text()
        assert f"Stress file SHA-256 {stress.sha256}, lifetime {LIFETIME}" in text
        assert 'cell ("sky130_fd_sc_hd__inv_1")' in text
        netlist = (copy / "aged" / f"{CORNER}_{age_name}" / "sky130_fd_sc_hd__inv_1.sp").read_text()
        print(f"  {age_name}: library and netlist written", flush=True)
        assert ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y" in netlist

    # Refuse to write libraries with no cell in them
    print("age inv_1 with its one arc left out", flush=True)
    capsys.readouterr()
    write_result(copy, path, LIFETIME, {"sky130_fd_sc_hd__inv_1/A-Y": "made-up miss"})
    assert age(copy) == 1
    output = capsys.readouterr()
    print(f"  {output.err.strip()}", flush=True)
    assert "has no arc left" in output.out and "no library was written" in output.err


def sensitivity(build: Path, *extra: str) -> int:
    return cli.main(["sensitivity", "--build", str(build), "--stress", str(STRESS), "--lifetime", LIFETIME, *extra])


def test_sensitivity_refuses_missing_tables_and_a_garbled_pending_list(inverter, tmp_path, capsys):
    build, kit, characterizer, work, record, shifts = inverter

    # Refuse a build with no tables
    print("check a build that holds no tables", flush=True)
    assert sensitivity(tmp_path / "empty") == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "run characterize first" in error

    # Refuse a pending list that cannot be read, before any deck runs
    print("check with a garbled pending list", flush=True)
    copy, path = copy_tables(build, tmp_path)
    garbled = tmp_path / "pending"
    garbled.write_text("arc:aged/sky130_fd_sc_hd__inv_1/A-Y\n")
    assert sensitivity(copy, "--pending", str(garbled)) == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "has no reason" in error
    assert not (copy / "sensitivity").exists()
