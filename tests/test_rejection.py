"""A failed measurement rejects its arc"""

import os

import pytest

from wearpath import characterize
from wearpath.characterize import Characterizer
from wearpath.kit import Kit
from wearpath.ngspice import MeasureFailed, Runner

CORNER = "tt_025C_1v80"


class FailingRunner(Runner):
    """Run decks as usual, but fail the measurement of every deck whose label starts with a given arc."""

    def __init__(self, build, failing: str):
        super().__init__(build, os.cpu_count())
        self.failing = failing

    def run(self, jobs):
        results = super().run([job for job in jobs if not job.label.startswith(self.failing)])
        answers = iter(results)
        return [
            MeasureFailed(f"{job.label}: measurement failed, planted by the test")
            if job.label.startswith(self.failing)
            else next(answers)
            for job in jobs
        ]


@pytest.fixture()
def small_grid(monkeypatch):
    monkeypatch.setattr(characterize, "GRID_POINTS", 2)
    monkeypatch.setattr(characterize, "MAX_AXIS_POINTS", 2)


def test_only_the_failed_arc_is_rejected(tmp_path, small_grid):
    print("fail nand2_1 A-Y; expect B-Y kept and nand2_1 left out, since pin A has no measured capacitance")
    runner = FailingRunner(tmp_path, "nand2_1 A-Y")
    characterizer = Characterizer(Kit(), "hvt", CORNER, runner, tmp_path)
    models, works = characterizer.characterize(["inv_1", "nand2_1"])

    states = {work.label: work.rejected for work in works}
    print(f"  arcs: { {label: bool(reason) for label, reason in states.items()} }")
    assert "planted by the test" in states["nand2_1 A-Y"]
    assert states["nand2_1 B-Y"] == ""
    assert states["inv_1 A-Y"] == ""

    # Write inv_1 alone and name nand2_1 as left out.
    assert [model.name for model in models] == ["sky130_fd_sc_hd__inv_1"]
    assert "pin A" in characterizer.left_out["sky130_fd_sc_hd__nand2_1"]


def test_all_arcs_kept_without_a_failure(tmp_path, small_grid):
    print("run the same two cells with nothing planted; both are written")
    runner = FailingRunner(tmp_path, "no such arc")
    characterizer = Characterizer(Kit(), "hvt", CORNER, runner, tmp_path)
    models, works = characterizer.characterize(["inv_1", "nand2_1"])
    assert [model.name for model in models] == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert not any(work.rejected for work in works)
    assert characterizer.left_out == {}
