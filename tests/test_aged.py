"""Aged tables against second simulations"""

import copy as copy_module
import hashlib
import json
import os
import signal
import threading
import time
from pathlib import Path

import pytest

from wearpath import ageing, cli, decks
from wearpath import outputs as outputs_module
from wearpath import sensitivity as check
from wearpath.ngspice import Job, Runner
from wearpath.stress import parse_lifetime, read_stress

CORNER = "tt_025C_1v80"
STRESS = Path(__file__).parent / "cases" / "stress_test.toml"
LIFETIME = "10y"

# Take the supply of tt_025C_1v80 in mV
SUPPLY_MV = 1800.0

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
    characterizer.write_tables(characterizer.record(works, "test"), path)
    record, _ = ageing.read_tables(path)
    stress = read_stress(STRESS)
    models = ageing.polarity_models(record)
    ages = {
        name: ageing.age_shifts(name, models, stress, parse_lifetime(LIFETIME), SUPPLY_MV) for name in ageing.AGES
    }
    shifts = ages["bti"]
    print(f"  bti shifts {shifts.nmos_mv:.4g} mV NMOS, {shifts.pmos_mv:.4g} mV PMOS", flush=True)
    return build, kit, characterizer, works[0], record, ages


def run_one(characterizer, label, deck):
    """Run one deck and return its rows."""
    rows = characterizer.runner.run([Job(label, decks.render_arc(deck), deck.row_count)])[0]
    assert not isinstance(rows, Exception), rows
    return rows


def test_derate_matches_the_aged_netlist(inverter):
    build, kit, characterizer, work, record, ages = inverter
    shifts = ages["bti"]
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
    build, kit, characterizer, work, record, ages = inverter
    shifts = ages["bti"]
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
    build, kit, characterizer, work, record, ages = inverter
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
    build, kit, characterizer, work, record, ages = inverter
    print("run the sensitivity check on inv_1's 2 by 2 grid", flush=True)
    checker = check.SensitivityCheck(characterizer, record, ages)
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


def copy_tables(build: Path, tmp_path: Path) -> tuple[Path, Path]:
    """Copy the stored tables into a build folder of their own that shares the deck cache."""
    copy = tmp_path / "build"
    path = copy / "tables" / CORNER / "hvt.json"
    path.parent.mkdir(parents=True)
    path.write_bytes((build / "tables" / CORNER / "hvt.json").read_bytes())
    (copy / "cache").symlink_to(build / "cache", target_is_directory=True)
    return copy, path


def write_result(build: Path, lifetime: str, left_out: dict | None = None) -> None:
    """Write a check result as the sensitivity stage does, for the age stage to read."""
    stress = read_stress(STRESS)
    result = {
        "stress": str(STRESS),
        "stress_sha256": stress.sha256,
        "lifetime": lifetime,
        "lifetime_s": parse_lifetime(lifetime),
        "tables_sha256": hashlib.sha256((build / "tables" / CORNER / "hvt.json").read_bytes()).hexdigest(),
        "shifts_mv": {},
        "arcs": {},
        "sensitivity_misses": {},
        "left_out": {name: {} for name in ageing.AGES} | (left_out or {}),
    }
    folder = build / "sensitivity" / CORNER / "hvt" / "check"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result))


def age(build: Path, lifetime: str = LIFETIME, stress: Path = STRESS, *extra: str) -> int:
    return cli.main(["age", "--build", str(build), "--stress", str(stress), "--lifetime", lifetime, *extra])


def sensitivity(build: Path, *extra: str, lifetime: str = LIFETIME, stress: Path = STRESS) -> int:
    return cli.main(["sensitivity", "--build", str(build), "--stress", str(stress), "--lifetime", lifetime, *extra])


def listed_miss(folder: Path) -> Path:
    """Write a pending list that holds inv_1 A-Y's miss of the joint-shift acceptance on the 2 by 2 grid.

    The check's slow, light corner lies two thirds into the one slew interval
    of that grid, where its tables miss by more than the bound.
    """
    path = folder / "pending"
    path.write_text("arc:sensitivity/sky130_fd_sc_hd__inv_1/A-Y  the 2 by 2 grid of these tests misses the joint-shift acceptance\n")
    return path


def outputs(build: Path) -> dict[str, bytes]:
    """Give every file that the age stage writes, by its path in the build."""
    found = {}
    for folder in ("lib", "aged"):
        for path in sorted((build / folder).rglob("*")):
            if path.is_file():
                found[str(path.relative_to(build))] = path.read_bytes()
    return found


def test_age_refuses_a_missing_or_stale_check(inverter, tmp_path, capsys):
    build, kit, characterizer, work, record, ages = inverter
    copy, path = copy_tables(build, tmp_path)

    # Refuse a build with no check
    print("age a build whose sensitivity check has not run", flush=True)
    assert age(copy) == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "run it first" in error

    # Refuse a check of another lifetime
    print("age a build whose check ran at another lifetime", flush=True)
    write_result(copy, "5y")
    assert age(copy) == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "another stress file or lifetime" in error
    assert not (copy / "lib").exists()


def test_age_writes_every_age_and_leaves_a_cell_out_of_one_age_alone(inverter, tmp_path, capsys):
    build, kit, characterizer, work, record, ages = inverter
    copy, path = copy_tables(build, tmp_path)

    # Store a second cell, a copy of inv_1 under another name, so that one cell can be left out
    twin = copy_module.deepcopy(record["cells"][0])
    twin["name"] = "wearpath_twin__inv_1"
    stored = json.loads(path.read_text())
    stored["cells"].append(twin)
    path.write_text(json.dumps(stored))

    # Plant a miss of inv_1 A-Y at the pbti shifts alone
    print("age inv_1 and its twin, with inv_1 A-Y missing at the pbti shifts", flush=True)
    write_result(copy, LIFETIME, {"pbti": {"sky130_fd_sc_hd__inv_1/A-Y": "made-up miss at the pbti shifts"}})
    assert age(copy) == 0
    output = capsys.readouterr().out
    stress = read_stress(STRESS)
    for age_name in ageing.AGES:
        text = (copy / "lib" / age_name / CORNER / "wearpath_hvt.lib").read_text()
        assert f"Stress file SHA-256 {stress.sha256}, lifetime {LIFETIME}" in text
        has_inv = 'cell ("sky130_fd_sc_hd__inv_1")' in text
        derates = (copy / "lib" / age_name / CORNER / "derates_hvt.csv").read_text()
        print(f"  {age_name}: inv_1 {'in' if has_inv else 'left out'}, twin in", flush=True)
        assert has_inv == (age_name != "pbti")
        assert ("sky130_fd_sc_hd__inv_1," in derates) == (age_name != "pbti")
        assert 'cell ("wearpath_twin__inv_1")' in text
        netlist = (copy / "aged" / f"{CORNER}_{age_name}" / "sky130_fd_sc_hd__inv_1.sp").read_text()
        assert ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y" in netlist
    assert "sky130_fd_sc_hd__inv_1 is left out of pbti: A-Y: made-up miss" in output

    # Refuse to write an age with no cell left in it
    print("age with both cells missing at the bti shifts", flush=True)
    before = outputs(copy)
    write_result(copy, LIFETIME, {"bti": {"sky130_fd_sc_hd__inv_1/A-Y": "miss", "wearpath_twin__inv_1/A-Y": "miss"}})
    assert age(copy) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "every cell is left out of bti" in error
    assert outputs(copy) == before


def test_age_refuses_tables_replaced_while_the_check_ran(inverter, tmp_path, capsys, monkeypatch):
    build, kit, characterizer, work, record, ages = inverter
    copy, path = copy_tables(build, tmp_path)
    read = path.read_bytes()

    # Replace the tables once the check has read them, as a characterize run that ends meanwhile does
    original = Runner.run

    def replace_then_run(runner, jobs):
        print("  the tables are replaced while the check runs", flush=True)
        path.write_bytes(read + b"\n")
        return original(runner, jobs)

    monkeypatch.setattr(Runner, "run", replace_then_run)
    print("check inv_1 while its tables are replaced", flush=True)
    assert sensitivity(copy, "--pending", str(listed_miss(tmp_path))) == 0
    result = json.loads((copy / "sensitivity" / CORNER / "hvt" / "check" / "result.json").read_text())
    assert result["tables_sha256"] == hashlib.sha256(read).hexdigest()
    assert result["tables_sha256"] != hashlib.sha256(path.read_bytes()).hexdigest()

    # Refuse to age the replaced tables
    print("age the replaced tables", flush=True)
    capsys.readouterr()
    assert age(copy) == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "read other tables" in error and len(error.strip().splitlines()) == 1
    assert not (copy / "lib").exists()

    # Age the tables that the check read
    print("age after the check's own tables are put back", flush=True)
    path.write_bytes(read)
    assert age(copy) == 0


def test_second_check_waits_for_the_first(inverter, tmp_path, capsys, monkeypatch):
    build, kit, characterizer, work, record, ages = inverter
    copy, path = copy_tables(build, tmp_path)
    started, release = threading.Event(), threading.Event()
    original = Runner.run

    result = copy / "sensitivity" / CORNER / "hvt" / "check" / "result.json"
    found_at_start = {}

    # Hold the first check inside its simulation until the second has said that it waits
    def held_run(runner, jobs):
        name = threading.current_thread().name
        found_at_start[name] = result.exists()
        if name == "first":
            started.set()
            assert release.wait(120), "the second check never said that it waits"
        return original(runner, jobs)

    monkeypatch.setattr(Runner, "run", held_run)
    arguments = ["sensitivity", "--build", str(copy), "--stress", str(STRESS), "--lifetime", LIFETIME, "--pending", str(listed_miss(tmp_path))]
    statuses = {}

    def run_check(name):
        statuses[name] = cli.run_stage(cli.parse(arguments))

    # Start both, the second once the first holds the lock
    print("start two checks into one build folder", flush=True)
    first = threading.Thread(target=run_check, args=("first",), name="first")
    first.start()
    assert started.wait(120)
    second = threading.Thread(target=run_check, args=("second",), name="second")
    second.start()
    seen = ""
    for _ in range(1200):
        seen += capsys.readouterr().out
        if "waiting for the check that process" in seen:
            break
        time.sleep(0.05)
    release.set()
    first.join(300)
    second.join(300)
    seen += capsys.readouterr().out
    for line in seen.splitlines():
        if "waiting" in line or "other check has ended" in line:
            print(f"  {line}", flush=True)

    # Check that the second waited for the first and that the result is whole
    assert statuses == {"first": 0, "second": 0}
    assert "waiting for the check that process" in seen
    assert seen.index("waiting for the check") < seen.index("the other check has ended")
    assert seen.count("sensitivity: wrote") == 2
    print(f"  result written when each check began to simulate: {found_at_start}", flush=True)
    assert found_at_start == {"first": False, "second": True}
    check.read_result(result)


def test_interrupted_age_leaves_the_previous_set_whole(inverter, tmp_path, capsys, monkeypatch):
    build, kit, characterizer, work, record, ages = inverter
    copy, path = copy_tables(build, tmp_path)
    write_result(copy, LIFETIME)
    assert age(copy) == 0
    before = outputs(copy)
    print(f"age inv_1 at {LIFETIME}: {len(before)} files", flush=True)

    # Send SIGTERM once the first age's derates are written, at another lifetime
    original = ageing.write_derates
    written = []

    def write_then_interrupt(rows, where):
        original(rows, where)
        written.append(where)
        if len(written) == 1:
            print("  SIGTERM after the first age is written", flush=True)
            os.kill(os.getpid(), signal.SIGTERM)

    monkeypatch.setattr(ageing, "write_derates", write_then_interrupt)
    write_result(copy, "5y")
    assert age(copy, "5y") == 128 + signal.SIGTERM
    print(f"  {capsys.readouterr().err.strip()}", flush=True)
    assert len(written) == 1
    assert outputs(copy) == before
    assert not list(copy.glob(".staging-*"))


def test_signal_while_the_set_is_put_in_place_waits_for_it(inverter, tmp_path, capsys, monkeypatch):
    build, kit, characterizer, work, record, ages = inverter
    copy, path = copy_tables(build, tmp_path)
    write_result(copy, LIFETIME)
    assert age(copy) == 0

    # Send SIGTERM at the first rename of the next set into place, past the writes inside the staging folder
    original = os.replace
    renamed = []

    def replace_with_signal(source, target):
        if ".staging-" not in str(target):
            if not renamed:
                print("  SIGTERM at the first rename into place", flush=True)
                os.kill(os.getpid(), signal.SIGTERM)
            renamed.append(target)
        original(source, target)

    monkeypatch.setattr(outputs_module.os, "replace", replace_with_signal)
    write_result(copy, "5y")
    print("age at 5y with a signal during the renames", flush=True)
    assert age(copy, "5y") == 128 + signal.SIGTERM
    print(f"  {capsys.readouterr().err.strip()} after {len(renamed)} renames", flush=True)

    # Check that every library of the set is the new one
    for age_name in ageing.AGES:
        text = (copy / "lib" / age_name / CORNER / "wearpath_hvt.lib").read_text()
        assert "lifetime 5y" in text
        netlist = (copy / "aged" / f"{CORNER}_{age_name}" / "sky130_fd_sc_hd__inv_1.sp").read_text()
        assert "lifetime 5y" in netlist
    assert len(renamed) == 3 * 3


def test_sensitivity_refuses_missing_tables_and_a_garbled_pending_list(inverter, tmp_path, capsys):
    build, kit, characterizer, work, record, ages = inverter

    # Refuse a build with no tables
    print("check a build that holds no tables", flush=True)
    assert sensitivity(tmp_path / "empty") == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "run wearpath characterize --flavour hvt --corner tt_025C_1v80 first" in error

    # Refuse a pending list that cannot be read, before any deck runs
    print("check with a garbled pending list", flush=True)
    copy, path = copy_tables(build, tmp_path)
    garbled = tmp_path / "pending"
    garbled.write_text("arc:sensitivity/sky130_fd_sc_hd__inv_1/A-Y\n")
    assert sensitivity(copy, "--pending", str(garbled)) == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "has no reason" in error
    assert not (copy / "sensitivity").exists()


# Give each input that both stages refuse, as a stress file text or None, a lifetime and a word of the message
STRESS_TEXT = STRESS.read_text()
REFUSED_INPUTS = {
    "n of 100": (STRESS_TEXT.replace("\nn = 0.25\n", "\nn = 100\n", 1), LIFETIME, "too large to compute"),
    "a lifetime of 1e30y": (None, "1e30y", "not below the supply"),
    "a folder as the stress file": ("folder", LIFETIME, "is a folder"),
    "a space before the unit": (None, "10 y", "space between number and unit"),
    "Arabic-Indic digits": (None, "\u0661\u0660y", "not an ASCII digit"),
}


@pytest.mark.parametrize("stage", ["sensitivity", "age"])
@pytest.mark.parametrize("case", list(REFUSED_INPUTS))
def test_stage_refuses_a_bad_input_before_anything_runs(inverter, tmp_path, capsys, monkeypatch, stage, case):
    build, kit, characterizer, work, record, ages = inverter
    copy, path = copy_tables(build, tmp_path)
    text, lifetime, word = REFUSED_INPUTS[case]
    stress = STRESS
    if text == "folder":
        stress = tmp_path / "stress_folder"
        stress.mkdir()
    elif text is not None:
        stress = tmp_path / "stress.toml"
        stress.write_text(text)
    if stage == "age":
        write_result(copy, LIFETIME)

    # Fail at once if any deck is asked for
    def no_run(runner, jobs):
        raise AssertionError("a deck ran before the input was refused")

    monkeypatch.setattr(Runner, "run", no_run)
    print(f"{stage} with {case}", flush=True)
    status = sensitivity(copy, lifetime=lifetime, stress=stress) if stage == "sensitivity" else age(copy, lifetime, stress)
    error = capsys.readouterr().err
    print(f"  exit {status}: {error.strip()}", flush=True)
    assert status == 2
    assert len(error.strip().splitlines()) == 1 and word in error and "Traceback" not in error
    assert not (copy / "lib").exists()
    assert not (copy / "sensitivity" / CORNER / "hvt" / "check" / "comparisons.csv").exists()


@pytest.mark.parametrize("stage", ["sensitivity", "age"])
def test_stage_names_the_command_for_a_flavour_not_characterised(inverter, tmp_path, capsys, stage):
    build, kit, characterizer, work, record, ages = inverter
    copy, path = copy_tables(build, tmp_path)
    print(f"{stage} --flavour svt on a build of hvt alone", flush=True)
    status = sensitivity(copy, "--flavour", "svt") if stage == "sensitivity" else age(copy, LIFETIME, STRESS, "--flavour", "svt")
    error = capsys.readouterr().err
    print(f"  exit {status}: {error.strip()}", flush=True)
    assert status == 2
    assert "no tables of svt at tt_025C_1v80 in this build" in error
    assert "wearpath characterize --flavour svt --corner tt_025C_1v80" in error


@pytest.mark.parametrize("listing", ["a list", "a string"])
def test_age_refuses_a_left_out_listing_of_the_wrong_shape(inverter, tmp_path, capsys, listing):
    build, kit, characterizer, work, record, ages = inverter
    copy, path = copy_tables(build, tmp_path)
    write_result(copy, LIFETIME)
    result_path = copy / "sensitivity" / CORNER / "hvt" / "check" / "result.json"
    result = json.loads(result_path.read_text())
    result["left_out"] = ["sky130_fd_sc_hd__inv_1/A-Y"] if listing == "a list" else "sky130_fd_sc_hd__inv_1/A-Y"
    result_path.write_text(json.dumps(result))
    print(f"age from a result whose left_out is {listing}", flush=True)
    assert age(copy) == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "left_out must name" in error and len(error.strip().splitlines()) == 1
    assert not (copy / "lib").exists() and not (copy / "aged").exists()
