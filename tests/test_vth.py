"""Threshold shift check tests"""

from __future__ import annotations

import argparse
import csv
import math

import pytest

from wearpath import vth
from wearpath.kit import Kit, KitError
from wearpath.ngspice import Job, Runner, SimulationError

CORNER = "tt_025C_1v80"

# Build a sweep whose currents rise tenfold per 1 mV, so no two intervals are alike
LEVELS = [0.0, 0.001, 0.002, 0.003, 0.004]
CURRENTS = [1e-9, 1e-8, 1e-7, 1e-6, 1e-5]

# Give every shift a threshold that moved by exactly its step
EXACT = {0.0: 0.5, 0.01: 0.51, 0.05: 0.55, 0.1: 0.6}


def arguments(build, flavour="hvt", kit="sky130A") -> argparse.Namespace:
    return argparse.Namespace(flavour=flavour, corner=CORNER, jobs=2, build=str(build), kit=kit)


def with_shift(shift: float, moved_mv: float) -> dict[float, float]:
    """Give the exact thresholds with one shift moved by moved_mv instead."""
    values = dict(EXACT)
    values[shift] = EXACT[0.0] + moved_mv / 1000.0
    return values


def reverse_gate_source(text: str) -> str:
    """Swap the two nodes of the VSH_X1 line, which turns the shift the wrong way."""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.startswith("VSH_X1 ")]
    assert len(found) == 1
    name, first, second, value = lines[found[0]].split()
    lines[found[0]] = f"{name} {second} {first} {value}\n"
    return "".join(lines)


# Interpolation


def test_crossing_between_points_is_interpolated():
    print("interpolate a crossing between sweep points")

    # Expect 2 mV + 3/9 mV for 4e-7 A between 1e-7 A at 2 mV and 1e-6 A at 3 mV
    assert vth.threshold_voltage(LEVELS, CURRENTS, 4e-7) == pytest.approx(0.0023333333333, abs=1e-12)


def test_crossing_in_the_first_or_last_interval_is_interpolated():
    print("interpolate in the first and in the last interval")

    # Take 5.5e-9 A halfway between 1e-9 and 1e-8 A
    assert vth.threshold_voltage(LEVELS, CURRENTS, 5.5e-9) == pytest.approx(0.0005, abs=1e-12)

    # Take 5.5e-6 A halfway between 1e-6 and 1e-5 A
    assert vth.threshold_voltage(LEVELS, CURRENTS, 5.5e-6) == pytest.approx(0.0035, abs=1e-12)


def test_current_equal_to_the_target_lands_on_its_point():
    print("a current equal to the target lands on its point")
    assert vth.threshold_voltage(LEVELS, CURRENTS, 1e-7) == pytest.approx(0.002, abs=1e-12)
    assert vth.threshold_voltage(LEVELS, CURRENTS, 1e-5) == pytest.approx(0.004, abs=1e-12)


def test_first_of_two_crossings_is_taken():
    print("a current that falls back and rises again crosses first")
    currents = [1e-9, 1e-6, 1e-9, 1e-6, 1e-5]
    assert vth.threshold_voltage(LEVELS, currents, 1e-7) == pytest.approx(0.001 * (1e-7 - 1e-9) / (1e-6 - 1e-9))


def test_sweep_that_never_reaches_the_target_is_refused():
    print("a sweep that never reaches the target raises")
    with pytest.raises(vth.ThresholdError, match="never reaches"):
        vth.threshold_voltage(LEVELS, CURRENTS, 1.1e-5)


def test_sweep_that_starts_at_the_target_is_refused():
    print("a sweep that starts at the target raises")
    with pytest.raises(vth.ThresholdError, match="already at or above"):
        vth.threshold_voltage(LEVELS, CURRENTS, 1e-9)


def test_garbled_current_is_refused():
    print("a NaN, an infinity, a text or a missing current raises")
    for bad in (math.nan, math.inf, "1e-7", None):
        currents = list(CURRENTS)
        currents[3] = bad
        with pytest.raises(vth.ThresholdError, match="not a finite number"):
            vth.threshold_voltage(LEVELS, currents, 4e-7)

    # Refuse a NaN past the crossing too
    currents = list(CURRENTS)
    currents[4] = math.nan
    with pytest.raises(vth.ThresholdError, match="not a finite number"):
        vth.threshold_voltage(LEVELS, currents, 4e-7)


def test_malformed_sweep_is_refused():
    print("a sweep with too few currents, levels that do not rise or one point raises")
    with pytest.raises(vth.ThresholdError, match="4 currents"):
        vth.threshold_voltage(LEVELS, CURRENTS[:4], 4e-7)
    with pytest.raises(vth.ThresholdError, match="do not rise"):
        vth.threshold_voltage([0.0, 0.001, 0.001, 0.003, 0.004], CURRENTS, 4e-7)
    with pytest.raises(vth.ThresholdError, match="no interval"):
        vth.threshold_voltage([0.0], [1e-9], 4e-7)


def test_garbled_or_missing_row_is_refused():
    print("a row with a missing, extra or wrong entry raises")
    levels = vth.sweep_levels(1.8)
    assert len(levels) == 1801
    row = {"shift": 0.0, "count": 1801.0, "first": 0.0, "last": 1.8}
    row.update({f"i{index}": 1e-9 * 1.01**index for index in range(1801)})
    rows = [dict(row, shift=shift) for shift in vth.SHIFTS_V]

    # Read the clean rows
    found = vth.thresholds(rows, 1.8, 1e-6)
    assert list(found) == list(vth.SHIFTS_V)

    broken = [dict(r) for r in rows]
    del broken[2]["i700"]
    with pytest.raises(vth.ThresholdError, match="no i700"):
        vth.thresholds(broken, 1.8, 1e-6)

    broken = [dict(r) for r in rows]
    broken[1]["i1801"] = 1e-3
    with pytest.raises(vth.ThresholdError, match="unexpected"):
        vth.thresholds(broken, 1.8, 1e-6)

    broken = [dict(r) for r in rows]
    broken[1]["shift"] = -0.01
    with pytest.raises(vth.ThresholdError, match="echoes shift"):
        vth.thresholds(broken, 1.8, 1e-6)

    broken = [dict(r) for r in rows]
    broken[3]["last"] = 1.7
    with pytest.raises(vth.ThresholdError, match="not 0 to 1.8"):
        vth.thresholds(broken, 1.8, 1e-6)

    with pytest.raises(vth.ThresholdError, match="3 rows"):
        vth.thresholds(rows[:3], 1.8, 1e-6)

    broken = [dict(r) for r in rows]
    broken[0]["i5"] = math.nan
    with pytest.raises(vth.ThresholdError, match="shift 0 mV.*not a finite number"):
        vth.thresholds(broken, 1.8, 1e-6)


# Judge


def test_exact_shifts_pass():
    print("thresholds moved by exactly each step pass")
    assert vth.check_shifts(EXACT) == []


def test_10_mv_shift_passes_only_within_2_mv():
    print("judge a 10 mV shift on both sides of the 2 mV limit")
    assert vth.check_shifts(with_shift(0.01, 11.9)) == []
    assert vth.check_shifts(with_shift(0.01, 8.1)) == []
    assert len(vth.check_shifts(with_shift(0.01, 12.1))) == 1
    assert len(vth.check_shifts(with_shift(0.01, 7.9))) == 1


def test_10_mv_shift_the_wrong_way_fails():
    print("judge a 10 mV shift that moves the wrong way")
    problems = vth.check_shifts(with_shift(0.01, -10.0))
    assert len(problems) == 1 and "wrong way" in problems[0]


def test_100_mv_shift_passes_only_within_2_mv():
    print("judge a 100 mV shift on both sides of the 2 mV limit")
    assert vth.check_shifts(with_shift(0.1, 101.9)) == []
    assert vth.check_shifts(with_shift(0.1, 98.1)) == []
    assert len(vth.check_shifts(with_shift(0.1, 102.1))) == 1
    assert len(vth.check_shifts(with_shift(0.1, 97.9))) == 1


def test_100_mv_shift_the_wrong_way_fails():
    print("judge a 100 mV shift that moves the wrong way")
    problems = vth.check_shifts(with_shift(0.1, -100.0))
    assert len(problems) == 1 and "wrong way" in problems[0]


def test_missing_or_garbled_threshold_fails():
    print("a missing or NaN threshold fails")
    missing = dict(EXACT)
    del missing[0.05]
    assert vth.check_shifts(missing) == ["no threshold at shift 50 mV"]

    missing = dict(EXACT)
    del missing[0.0]
    assert vth.check_shifts(missing) == ["no unshifted threshold"]

    garbled = dict(EXACT)
    garbled[0.05] = math.nan
    assert len(vth.check_shifts(garbled)) == 1

    garbled = dict(EXACT)
    garbled[0.0] = math.nan
    assert len(vth.check_shifts(garbled)) == 1

    assert vth.check_shifts({}) == ["no unshifted threshold"]


def test_unexpected_shift_fails():
    print("a threshold at a shift that was not asked for fails")
    extra = dict(EXACT)
    extra[0.02] = 0.52
    assert vth.check_shifts(extra) == ["unexpected shift 20 mV"]


# Decks


def test_decks_orient_the_gate_source():
    print("render both hvt decks and check the gate source and bias")
    kit = Kit()
    devices = {device.polarity: device for device in vth.devices(kit, "hvt", CORNER)}
    assert sorted(d.model for d in devices.values()) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]

    nmos = vth.render_deck(devices["n"], kit, CORNER)
    pmos = vth.render_deck(devices["p"], kit, CORNER)
    assert "\nVSH_X1 gate shift_X1 0\n" in nmos
    assert "\nVSH_X1 shift_X1 gate 0\n" in pmos
    assert "\nVDRAIN drain 0 0.05\n" in nmos
    assert "\nVDRAIN drain 0 1.75\n" in pmos
    for text in (nmos, pmos):
        assert f'.lib "{kit.model_library}" tt\n' in text
        assert "\n.temp 25\n" in text
        assert "alter v.xdut.vsh_x1 dc = $&shift" in text
        assert "compose shift_values values  0 0.01 0.05 0.1 0\n" in text


def test_lvt_pmos_is_drawn_at_its_longer_length():
    print("render lvt and check the PMOS length")
    kit = Kit()
    devices = {device.polarity: device for device in vth.devices(kit, "lvt", CORNER)}
    assert devices["p"].model == "sky130_fd_pr__pfet_01v8_lvt"
    assert devices["p"].length_um == pytest.approx(0.35)
    assert devices["n"].length_um == pytest.approx(0.15)
    assert "l=350000u" in vth.render_deck(devices["p"], kit, CORNER)


def test_unknown_kit_is_refused():
    print("an unknown kit stops before any run")
    with pytest.raises(KitError):
        vth.main(arguments("unused", kit="nokit"))


class FailingRunner:
    """Stand in for the runner and return one fixed result for every deck."""

    result: object = None

    def __init__(self, build, jobs):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass

    def run(self, jobs: list[Job]):
        return [self.result for _ in jobs]


def test_main_fails_on_a_simulation_error(tmp_path, monkeypatch, capsys):
    with capsys.disabled():
        print("a rejected deck makes the stage fail with its reason")
    FailingRunner.result = SimulationError("deck: ngspice error, line 9: Error: no such device")
    monkeypatch.setattr(vth, "Runner", FailingRunner)
    assert vth.main(arguments(tmp_path)) == 1
    output = capsys.readouterr().out
    assert "no such device" in output
    with (tmp_path / "vth" / CORNER / "hvt.csv").open() as stream:
        assert all(row["pass"] == "False" and row["vth_V"] == "" for row in csv.DictReader(stream))


def test_main_fails_without_a_crossing(tmp_path, monkeypatch, capsys):
    with capsys.disabled():
        print("a sweep with no threshold makes the stage fail with its reason")
    row = {"count": 1801.0, "first": 0.0, "last": 1.8}
    row.update({f"i{index}": 1e-12 for index in range(1801)})
    FailingRunner.result = [dict(row, shift=shift) for shift in vth.SHIFTS_V]
    monkeypatch.setattr(vth, "Runner", FailingRunner)
    assert vth.main(arguments(tmp_path)) == 1
    assert "never reaches" in capsys.readouterr().out


# ngspice runs


@pytest.fixture(scope="module")
def hvt_build(tmp_path_factory):
    """Run the hvt stage once; its decks stay in the build's cache."""
    build = tmp_path_factory.mktemp("vth_build")
    print(f"\nrun the hvt stage in {build}")
    return build, vth.main(arguments(build))


def test_hvt_stage_passes_every_shift(hvt_build):
    build, status = hvt_build
    print("check the hvt stage result and its CSV")
    assert status == 0
    with (build / "vth" / CORNER / "hvt.csv").open() as stream:
        rows = list(csv.DictReader(stream))
    assert [row["model"] for row in rows] == ["sky130_fd_pr__nfet_01v8"] * 4 + ["sky130_fd_pr__pfet_01v8_hvt"] * 4
    assert [float(row["shift_mV"]) for row in rows] == [0, 10, 50, 100] * 2
    for row in rows:
        assert row["pass"] == "True"
        assert abs(float(row["error_mV"])) <= 2.0


@pytest.fixture(scope="module")
def reversed_source(hvt_build):
    """Run the PMOS deck with its gate source reversed, and give |Vth| of the right and the reversed deck."""
    build, _ = hvt_build
    kit = Kit()
    supply = kit.header(CORNER).voltage
    pmos = [device for device in vth.devices(kit, "hvt", CORNER) if device.polarity == "p"][0]
    right = vth.render_deck(pmos, kit, CORNER)
    wrong = reverse_gate_source(right)
    assert "\nVSH_X1 gate shift_X1 0\n" in wrong

    print("run the PMOS deck with its gate source reversed, beside the cached right one")
    results = Runner(build, 2).run([Job("pmos right", right, 4), Job("pmos reversed", wrong, 4)])
    for result in results:
        assert not isinstance(result, SimulationError), result
    right_vth = vth.thresholds(results[0], supply, pmos.target_current)
    wrong_vth = vth.thresholds(results[1], supply, pmos.target_current)
    return right_vth, wrong_vth


def test_wrong_sign_moves_the_threshold_the_other_way(reversed_source):
    right_vth, wrong_vth = reversed_source
    print("check that the reversed source moves |Vth| by minus the step")
    assert wrong_vth[0.0] == pytest.approx(right_vth[0.0], abs=1e-9)
    for shift in vth.SHIFTS_V[1:]:
        moved = wrong_vth[shift] - wrong_vth[0.0]
        assert abs(1000 * (moved + shift)) <= 2.0
        assert abs(1000 * (wrong_vth[shift] - right_vth[shift] + 2 * shift)) <= 2.0


def test_wrong_sign_fails_every_shift(reversed_source):
    right_vth, wrong_vth = reversed_source
    print("check that the judge fails every reversed shift")
    problems = vth.check_shifts(wrong_vth)
    assert len(problems) == 3
    assert all("wrong way" in problem for problem in problems)
    assert vth.check_shifts(right_vth) == []
