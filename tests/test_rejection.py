"""Arc rejection tests"""

import dataclasses

import pytest

from wearpath import ageing, characterize
from wearpath.characterize import Characterizer
from wearpath.kit import Kit
from wearpath.ngspice import Runner

CORNER = "tt_025C_1v80"

# Plant a measurement past the first transient
MEASURE = "meas tran start_level find v(out) at=$&rise_at\n"
PLANTED = MEASURE + "* planted by the test\nmeas tran planted find v(out) at=1\n"


class FailingRunner(Runner):
    """Run decks as usual, with a failing measurement planted in every deck of one arc."""

    def __init__(self, build, failing: str):
        super().__init__(build)
        self.failing = failing

    def run(self, jobs):
        planted = [
            dataclasses.replace(job, text=job.text.replace(MEASURE, PLANTED, 1))
            if job.label.startswith(self.failing)
            else job
            for job in jobs
        ]
        return super().run(planted)


@pytest.fixture()
def small_grid(monkeypatch):
    monkeypatch.setattr(characterize, "GRID_POINTS", 2)
    monkeypatch.setattr(characterize, "MAX_AXIS_POINTS", 2)
    monkeypatch.setattr(characterize, "BOUND_SHARE_AT_CENTRE", float("inf"))


def test_failed_measurement_rejects_only_its_arc(tmp_path, small_grid):
    print("fail nand2_1 A-Y; expect B-Y kept and nand2_1 left out, since pin A has no measured capacitance")
    runner = FailingRunner(tmp_path, "nand2_1 A-Y")
    characterizer = Characterizer(Kit(), "hvt", CORNER, runner, tmp_path)
    works = characterizer.characterize(["inv_1", "nand2_1"])
    models = ageing.cell_models(characterizer.record(works, "test"), ageing.Shifts(0.0, 0.0))

    states = {work.label: work.rejected for work in works}
    print(f"  arcs: { {label: bool(reason) for label, reason in states.items()} }")
    assert "planted" in states["nand2_1 A-Y"]
    assert states["nand2_1 B-Y"] == ""
    assert states["inv_1 A-Y"] == ""

    # Find the rejected decks kept with their output
    kept = sorted((tmp_path / "rejected").glob("nand2_1_A-Y_round_1-*"))
    print(f"  kept: {[folder.name for folder in kept]}")
    assert kept, "a rejected deck must be kept"
    for folder in kept:
        assert "planted by the test" in (folder / "deck.sp").read_text()
        assert "planted find v(out) at=1 failed!" in (folder / "deck.out").read_text()
    assert any(str(folder) in states["nand2_1 A-Y"] for folder in kept)

    # Check that inv_1 alone is written
    assert [model.name for model in models] == ["sky130_fd_sc_hd__inv_1"]
    assert "pin A" in characterizer.left_out["sky130_fd_sc_hd__nand2_1"]


def test_every_arc_is_kept_without_a_failure(tmp_path, small_grid):
    print("run the same two cells with nothing planted; both are written")
    runner = FailingRunner(tmp_path, "no such arc")
    characterizer = Characterizer(Kit(), "hvt", CORNER, runner, tmp_path)
    works = characterizer.characterize(["inv_1", "nand2_1"])
    models = ageing.cell_models(characterizer.record(works, "test"), ageing.Shifts(0.0, 0.0))
    assert [model.name for model in models] == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert not any(work.rejected for work in works)
    assert characterizer.left_out == {}
