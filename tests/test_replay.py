"""Path replay and path check tests"""

from __future__ import annotations

from pathlib import Path

import pytest

from wearpath import path_check, paths, replay
from wearpath.ageing import Shifts
from wearpath.path_check import Arrival, Change, PathCheckError
from wearpath.replay import ReplayError

ROOT = Path(__file__).resolve().parent.parent
SPEF = ROOT / "paths" / "p2.spef"
VDD = 1.8

# Give a one-net parasitics file as a test input
GOOD_SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "t"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*D_NET n1 0.0016
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u2:A 0.0008
2 n1:1 0.0008
*RES
1 u1:Y n1:1 20
2 n1:1 u2:A 20
*END
"""


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "t.spef"
    path.write_text(text)
    return path


# Parasitics


def test_parasitics_read(tmp_path):
    print("read a net of two segments in pF and ohm")
    found = replay.read_spef(write(tmp_path, GOOD_SPEF))
    net = found.nets["n1"]
    assert net["resistors"] == [("u1:Y", "n1:1", 20.0), ("n1:1", "u2:A", 20.0)]
    assert found.total_capacitance("n1") == pytest.approx(1.6e-15)


def test_femtofarad_unit_scales(tmp_path):
    print("read the same net with its capacitance in fF")
    text = GOOD_SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("0.0016", "1.6").replace("0.0008", "0.8")
    assert replay.read_spef(write(tmp_path, text)).total_capacitance("n1") == pytest.approx(1.6e-15)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("*C_UNIT 1 PF\n", "", "lacks"),
        ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM", "unknown unit"),
        ("*END\n", "", "no \\*END"),
        ("0.0016", "0.0017", "totals"),
        ("1 u1:Y n1:1 20", "1 u1:Y n1:1 twenty", "not a number"),
        ("1 u1:Y n1:1 20", "1 u1:Y n1:1 inf", "not a finite number"),
        ("*RES\n", "*INDUC\n", "cannot read"),
        ("2 n1:1 0.0008", "2 n1:1 u1:Y 0.0008", "cannot read"),
    ],
    ids=["no capacitance unit", "unknown unit", "no end", "wrong total", "word as value", "infinite value",
         "unknown section", "coupling capacitor"],
)
def test_garbled_parasitics_fail(tmp_path, old, new, message):
    print(f"refuse a parasitics file with {old.strip()!r} made {new.strip()!r}")
    assert old in GOOD_SPEF
    with pytest.raises(ReplayError, match=message):
        replay.read_spef(write(tmp_path, GOOD_SPEF.replace(old, new)))


def test_missing_parasitics_fail(tmp_path):
    print("refuse a parasitics file that does not exist")
    with pytest.raises(ReplayError, match="cannot read"):
        replay.read_spef(tmp_path / "none.spef")


def test_node_names():
    print("name ports, pins and net nodes as SPICE nodes, and refuse anything else")
    assert replay.node("u3:TE_B") == "u3_te_b" and replay.node("out:1") == "out_1" and replay.node("in") == "in"
    for bad in ("u1/Y", "a b", "u1:Y:Z", ""):
        with pytest.raises(ReplayError):
            replay.node(bad)


# Rows


def row(**changes) -> dict:
    """Give a clean fresh row of P2, whose stages end at their rails, then apply changes."""
    found = {"age": 0, "points": 9000, "source_slew": 1e-10, "sink": 2.744e-10, "sink_end": 1.8,
             "in_0": 0.0, "out_0": 7.68e-11, "end_0": 1.8, "slew_0": 1e-10,
             "in_1": 7.7e-11, "out_1": 1.08e-10, "end_1": 0.0, "slew_1": 4.57e-11,
             "in_2": 1.08e-10, "out_2": 2.74e-10, "end_2": 1.8, "slew_2": 2.5e-11}
    found.update(changes)
    return found


def test_clean_row_reads():
    print("read the path and stage delays of a clean row")
    found = replay.replays([row()], ["fresh"], paths.P2, VDD)["fresh"]
    assert found.path_ps == pytest.approx(274.4)
    assert found.stage_ps == pytest.approx([76.8, 31.0, 166.0])


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"end_1": 1.8}, "ends at"),
        ({"sink_end": 0.2}, "ends at"),
        ({"out_2": float("nan")}, "gives out_2"),
        ({"source_slew": 1.006e-10}, "ramps its source"),
        ({"age": 1}, "for age"),
    ],
    ids=["stage at the other rail", "sink short of its rail", "not a number", "other ramp", "other age"],
)
def test_garbled_row_fails(changes, message):
    print(f"refuse a row with {changes}")
    with pytest.raises(ReplayError, match=message):
        replay.replays([row(**changes)], ["fresh"], paths.P2, VDD)


def test_row_count_fails():
    print("refuse two rows for one age")
    with pytest.raises(ReplayError, match="2 rows for 1 ages"):
        replay.replays([row(), row(age=1)], ["fresh"], paths.P2, VDD)


# Checks


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["slow", "fast"])
def test_arrival_bound_just_inside_and_just_past(sign):
    print(f"judge OpenSTA 9.99 and 10.01 % {'above' if sign > 0 else 'below'} a 250 ps replay")
    assert Arrival("fresh", "max", 250.0 * (1 + sign * 0.0999), 250.0).passed
    assert not Arrival("fresh", "max", 250.0 * (1 + sign * 0.1001), 250.0).passed


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["more", "less"])
def test_change_bound_just_inside_and_just_past(sign):
    print(f"judge a change {'above' if sign > 0 else 'below'} the replay's by just under and just over its bound")
    assert Change("nbti", "max", 15.0 + sign * 4.99, 15.0).passed
    assert not Change("nbti", "max", 15.0 + sign * 5.01, 15.0).passed
    assert Change("pbti", "max", 0.5 + sign * 1.99, 0.5).passed
    assert not Change("pbti", "max", 0.5 + sign * 2.01, 0.5).passed


def test_change_catches_a_doubled_missing_or_wrong_signed_ageing():
    print("fail a change that is doubled, missing or of the wrong sign against a 14 ps replay change")
    for sta in (28.0, 0.0, -14.0):
        assert not Change("nbti", "max", sta, 14.0).passed


def test_changes_from_fresh():
    print("take each age's change from fresh in both OpenSTA and the replay")
    found = path_check.arrivals({("fresh", "max"): 270.0, ("nbti", "max"): 285.0}, {"fresh": 274.0, "nbti": 288.0})
    change, = path_check.changes(found)
    assert (change.age, change.sta_ps, change.replay_ps) == ("nbti", 15.0, 14.0)
    with pytest.raises(PathCheckError, match="no fresh"):
        path_check.changes([item for item in found if item.age != "fresh"])


def test_arrivals_refuse_an_age_either_side_lacks():
    print("refuse an OpenSTA age that the replay lacks, and the other way round")
    with pytest.raises(PathCheckError):
        path_check.arrivals({("fresh", "max"): 270.0}, {"fresh": 274.0, "nbti": 288.0})
    with pytest.raises(PathCheckError):
        path_check.arrivals({("fresh", "max"): 270.0, ("nbti", "max"): 285.0}, {"fresh": 274.0})
    with pytest.raises(PathCheckError, match="not a finite number"):
        path_check.arrivals({("fresh", "max"): float("nan")}, {"fresh": 274.0})


def test_worst_in_either_order():
    print("pick the arrival furthest out as a share of its bound, whichever comes first")
    near, far = Arrival("fresh", "max", 251.0, 250.0), Arrival("nbti", "max", 270.0, 250.0)
    assert path_check.worst([near, far]) is far and path_check.worst([far, near]) is far
    with pytest.raises(PathCheckError):
        path_check.worst([])


# Simulation


@pytest.fixture(scope="module")
def replayed(tmp_path_factory):
    """Replay P2 at every age of the build's sensitivity check, in one deck."""
    from wearpath import index_load
    from wearpath.kit import Kit
    from wearpath.ngspice import Runner
    import json

    result = ROOT / "build" / "sensitivity" / "tt_025C_1v80" / "hvt" / "check" / "result.json"
    assert result.is_file(), "the build holds no sensitivity check; run make aged first"
    ages = index_load.age_shifts(json.loads(result.read_text()), result)
    kit = Kit()
    with Runner(tmp_path_factory.mktemp("replay"), 2) as runner:
        print("replaying P2 at every age", flush=True)
        found = replay.replay(kit, "tt_025C_1v80", "hvt", paths.P2, SPEF, ages, runner)
    for age, item in found.items():
        print(f"  {age}: path {item.path_ps:.3f} ps, stages {', '.join(f'{value:.3f}' for value in item.stage_ps)} ps")
    return kit, ages, found


def test_replay_ages_in_the_sense_of_each_shift(replayed):
    print("find every stage delay positive and nbti and bti slower than fresh")
    _, _, found = replayed
    assert all(value > 0.0 for item in found.values() for value in item.stage_ps)
    assert found["nbti"].path_ps > found["fresh"].path_ps and found["bti"].path_ps > found["fresh"].path_ps


def test_stage_against_the_library_by_hand(replayed):
    print("compare the replay's nand2_1 stage with the fresh library's cell_rise at its own slew and load")
    from liberty.parser import parse_liberty

    from wearpath.table import Table

    _, _, found = replayed
    fresh = found["fresh"]
    library = parse_liberty((ROOT / "build" / "lib" / "fresh" / "tt_025C_1v80" / "wearpath_hvt.lib").read_text())

    # Read nand2_1's two A-Y delay tables and inv_1 A's rise capacitance
    def table(group):
        rows = [[float(v) for v in line] for line in group.get_array("values")]
        return Table([float(v) for v in group.get_array("index_1").ravel()], [float(v) for v in group.get_array("index_2").ravel()], rows)

    timings = library.get_group("cell", "sky130_fd_sc_hd__nand2_1").get_group("pin", "Y").get_groups("timing")
    timing, = [group for group in timings if str(group["related_pin"]).strip('"') == "A"]
    rise, fall = table(timing.get_group("cell_rise")), table(timing.get_group("cell_fall"))
    pin = library.get_group("cell", "sky130_fd_sc_hd__inv_1").get_group("pin", "A")
    parasitics = replay.read_spef(SPEF)
    load = parasitics.total_capacitance("n1") * 1e12 + float(pin["rise_capacitance"])
    slew = fresh.stage_slew_ps[0] / 1000.0

    # Hold the replay's stage to the rising table within 5 %, and find the falling one further off
    expected, other = rise.at(slew, load) * 1000.0, fall.at(slew, load) * 1000.0
    print(f"  slew {slew * 1000:.2f} ps, load {load * 1000:.4f} fF: replay {fresh.stage_ps[0]:.3f} ps, "
          f"cell_rise {expected:.3f} ps, cell_fall {other:.3f} ps")
    assert fresh.stage_ps[0] == pytest.approx(expected, rel=0.05)
    assert abs(other - fresh.stage_ps[0]) > 0.10 * fresh.stage_ps[0]


def test_doubled_ageing_fails_the_change_rule(replayed, tmp_path):
    print("replay a copy with every shift doubled and hold its changes to the replay at the true shifts")
    from wearpath.ngspice import Runner

    kit, ages, found = replayed
    doubled = {age: Shifts(2 * shifts.nmos_mv, 2 * shifts.pmos_mv) for age, shifts in ages.items()}
    with Runner(tmp_path, 2) as runner:
        planted = replay.replay(kit, "tt_025C_1v80", "hvt", paths.P2, SPEF, doubled, runner)

    # Stand the true replay in for OpenSTA, so only the planted ageing differs
    stood_in = {(age, "max"): item.path_ps for age, item in found.items()}
    judged = path_check.changes(path_check.arrivals(stood_in, {age: item.path_ps for age, item in planted.items()}))
    for change in judged:
        print(f"  {change.age}: true change {change.sta_ps:+.3f} ps, doubled {change.replay_ps:+.3f} ps, "
              f"{'pass' if change.passed else 'miss'}")
    missed = {change.age for change in judged if not change.passed}
    assert {"nbti", "bti"} <= missed


# Verdicts, command and page


class Timed:
    """Stand in for OpenSTA's timing of one library."""

    def __init__(self, max_ps: float, min_ps: float, problems=(), unannotated=()):
        self.arrival_ps = {"max": max_ps, "min": min_ps}
        self.sdf_arrival_ps = {"max": max_ps, "min": min_ps}
        self.problems = list(problems)
        self.unannotated = list(unannotated)


class Replayed:
    def __init__(self, path_ps: float):
        self.path_ps = path_ps
        self.stage_ps = [path_ps]
        self.stage_slew_ps = [100.0]


def test_verdict_and_stale_rows():
    print("judge a passing path, then one whose SDF left an arc unannotated, against the rows that stand")
    rows = [("paths:P2-enable", "not built yet"), ("paths:sdf", "not built yet")]
    good = path_check.judge(paths.P2, "paths:P2-enable", {"fresh": Timed(274.5, 274.0), "nbti": Timed(287.9, 287.7)},
                            {"fresh": Replayed(274.4), "nbti": Replayed(288.4)})
    assert good.passed
    assert path_check.stale_rows([good], rows) == ["paths:P2-enable passes, so its row must go", "paths:sdf passes, so its row must go"]
    assert path_check.stale_rows([good], None) == []
    bad = path_check.judge(paths.P2, "paths:P2-enable", {"fresh": Timed(274.5, 274.0, unannotated=["u3/TE_B -> u3/Z"]),
                                                         "nbti": Timed(287.9, 287.7)},
                           {"fresh": Replayed(274.4), "nbti": Replayed(288.4)})
    assert not bad.passed and bad.problems == ["fresh: the SDF leaves u3/TE_B -> u3/Z unannotated"]
    assert path_check.stale_rows([bad], rows) == []


def test_verdict_fails_on_a_doubled_change():
    print("fail a path whose OpenSTA change is twice the replay's")
    found = path_check.judge(paths.P2, "paths:P2-enable", {"fresh": Timed(274.0, 274.0), "nbti": Timed(302.0, 302.0)},
                             {"fresh": Replayed(274.0), "nbti": Replayed(288.0)})
    assert all(item.passed for item in found.arrivals) and not found.passed


@pytest.mark.parametrize("arguments, expected", [(["--jobs", "0"], "--jobs"), (["--corner", "nokit_corner"], "nokit_corner")])
def test_bad_option_is_refused(arguments, expected, tmp_path, capsys):
    print(f"refuse {' '.join(arguments)} in one line with exit 2")
    assert path_check.main(["--build", str(tmp_path), *arguments]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and expected in error[0]


def test_build_without_tables_is_refused(tmp_path, capsys):
    print("refuse a build folder with no tables, naming the file")
    assert path_check.main(["--build", str(tmp_path)]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "tables" in error[0] and "Traceback" not in error[0]


def made_up_result() -> dict:
    arrival = {"age": "fresh", "analysis": "max", "sta_ps": 274.5, "replay_ps": 274.4, "error_ps": 0.1, "bound_ps": 27.44, "result": "pass"}
    aged = {"age": "nbti", "analysis": "max", "sta_ps": 287.9, "replay_ps": 288.4, "error_ps": -0.5, "bound_ps": 28.84, "result": "pass"}
    change = {"age": "nbti", "analysis": "max", "sta_ps": 13.4, "replay_ps": 14.0, "error_ps": -0.6, "bound_ps": 4.67, "result": "pass"}
    return {"shifts_mv": {"fresh": [0.0, 0.0], "nbti": [0.0, 40.0]}, "arrival_percent": 10.0, "change_floor_ps": 2.0,
            "paths": {"p2": {"key": "paths:P2-enable", "title": "P2 enable", "arrivals": [arrival, aged], "changes": [change],
                             "sdf": [{"age": "fresh", "analysis": "max", "sta_ps": 274.5, "sdf_ps": 274.5}], "problems": [], "result": "pass"}}}


def test_paths_page_gives_each_arrival_and_change(tmp_path):
    print("write the path page from a made-up result and find the nbti row with its change")
    import json

    from wearpath import pages

    build = tmp_path / "build"
    result = build / "paths" / "tt_025C_1v80" / "hvt" / "result.json"
    result.parent.mkdir(parents=True)
    result.write_text(json.dumps(made_up_result()))
    output = tmp_path / "paths.rst"
    assert pages.main(["paths", "--build", str(build), "--run", "a made-up run", "--output", str(output)]) == 0
    text = output.read_text()
    assert "P2 enable, passes" in text and "     - 287.900\n     - 288.400\n     - -0.17\n     - +13.400\n     - +14.000" in text


@pytest.mark.parametrize("spoil", ["missing", "not json", "no arrivals", "no paths"])
def test_paths_page_refuses_a_garbled_result(tmp_path, spoil, capsys):
    print(f"refuse a path result that is {spoil}")
    import json

    from wearpath import pages

    build = tmp_path / "build"
    result = build / "paths" / "tt_025C_1v80" / "hvt" / "result.json"
    result.parent.mkdir(parents=True)
    found = made_up_result()
    if spoil == "not json":
        result.write_text("{ not json")
    elif spoil == "no arrivals":
        del found["paths"]["p2"]["arrivals"]
        result.write_text(json.dumps(found))
    elif spoil == "no paths":
        found["paths"] = {}
        result.write_text(json.dumps(found))
    output = tmp_path / "paths.rst"
    assert pages.main(["paths", "--build", str(build), "--run", "a made-up run", "--output", str(output)]) == 1
    assert not output.exists()
