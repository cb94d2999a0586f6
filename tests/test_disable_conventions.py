"""Disable conventions tool tests"""

from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

from wearpath.characterize import Characterizer
from wearpath.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
CORNER = "tt_025C_1v80"


def load_script():
    """Import the tool as a module."""
    spec = importlib.util.spec_from_file_location("disable_conventions", TOOLS / "disable_conventions.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["disable_conventions"] = module
    spec.loader.exec_module(module)
    return module


conventions = load_script()


def test_candidates_are_the_nine_fixed_before_the_comparison():
    print("hold the candidates to held levels of 5, 10 and 20 % and shares of 1, 5 and 10 %")
    assert conventions.HELD_SHARES == (0.05, 0.1, 0.2)
    assert conventions.CURRENT_SHARES == (0.01, 0.05, 0.1)


def test_candidate_work_runs_the_first_and_last_load_index(tmp_path):
    print("give a candidate the kit's slews at the first and last load index of the Z tables")
    kit = Kit()
    characterizer = Characterizer(kit, "hvt", CORNER, None, tmp_path)
    cell = kit.cell("ebufn_2", CORNER)
    arc = [arc for arc in characterizer.arcs(cell) if arc.kind == "disable"][0]
    slews = [0.01, 0.0230506, 1.5]
    work = conventions.candidate_work(characterizer, cell, arc, slews, 0.0031751)
    print(f"  loads {work.loads}, index {work.index_loads}")
    assert work.slews == slews and len(work.index_loads) == 7
    assert work.loads == [work.index_loads[0], work.index_loads[-1]]
    assert work.index_loads[0] == 0.003675 and work.offset == 0.0031751


def test_zero_jobs_are_refused(capsys):
    print("refuse --jobs 0 before anything runs")
    assert conventions.main(["--jobs", "0"]) == 2
    assert "--jobs must be at least 1" in capsys.readouterr().err
