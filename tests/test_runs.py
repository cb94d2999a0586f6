"""Run folder and output set tests"""

from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CORNER = "tt_025C_1v80"
LIBRARY = Path("lib") / "fresh" / CORNER
SENSITIVITY = Path("sensitivity") / CORNER / "hvt"
TABLES = Path("tables") / CORNER

# Run the command on a 2 by 2 grid with no refinement, to keep each run to a few decks
SMALL_GRID = (
    "import sys; from wearpath import characterize, cli; "
    "characterize.GRID_POINTS = 2; characterize.MAX_AXIS_POINTS = 2; characterize.BOUND_SHARE_AT_CENTRE = float('inf'); "
    "sys.exit(cli.main(sys.argv[1:]))"
)


def start(build: Path, *cells: str) -> subprocess.Popen:
    """Start characterize on the small grid with one worker."""
    return subprocess.Popen(
        [sys.executable, "-c", SMALL_GRID, "--build", str(build), "--jobs", "1", "characterize", "--cells", *cells],
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )


def finish(command: subprocess.Popen) -> str:
    """Wait for a run and return its output, failing on a non-zero exit."""
    output, _ = command.communicate()
    assert command.returncode == 0, output
    return output


def cache_rows(build: Path) -> dict[str, list]:
    """Read every cache entry's rows by key."""
    return {path.stem: json.loads(path.read_text())["rows"] for path in (build / "cache").rglob("*.json")}


def outputs(build: Path) -> dict[str, str]:
    """Read the library, the samples, the stored tables and the listings of a build."""
    found = {}
    for pattern in (LIBRARY / "*.lib", LIBRARY / "cells" / "*.lib", LIBRARY / "*.txt", TABLES / "*.json"):
        for path in sorted(build.glob(str(pattern))):
            found[str(path.relative_to(build))] = path.read_text()
    return found


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Run inv_1 and nand2_1 alone into their own builds, and at once into a shared one."""
    root = tmp_path_factory.mktemp("runs")
    print("\nrun inv_1 and nand2_1 at once into one build folder, and each alone into its own")
    shared = [start(root / "shared", "inv_1"), start(root / "shared", "nand2_1")]
    lone = {"inv_1": start(root / "inv_1", "inv_1"), "nand2_1": start(root / "nand2_1", "nand2_1")}
    for command in shared + list(lone.values()):
        finish(command)
    return root


def test_shared_cache_equals_lone_runs(builds):
    print("compare every cache entry of the shared build with the lone runs' entries")
    shared = cache_rows(builds / "shared")
    lone = {**cache_rows(builds / "inv_1"), **cache_rows(builds / "nand2_1")}
    print(f"  {len(shared)} shared entries, {len(lone)} lone entries")
    assert sorted(shared) == sorted(lone)
    for key, rows in shared.items():
        assert rows == lone[key], f"cache entry {key[:12]} differs from its lone run"


def test_shared_outputs_come_from_one_run(builds):
    print("check that the shared build's outputs all come from the run that wrote last")
    shared = outputs(builds / "shared")
    library = (builds / "shared" / LIBRARY / "wearpath_hvt.lib").read_text()
    last = "nand2_1" if "--cells nand2_1 */" in library else "inv_1"
    print(f"  the library is {last}'s")
    assert shared == outputs(builds / last)


def test_shared_run_folders_are_removed(builds):
    print("check that no run folder is left after the runs end")
    assert list((builds / "shared" / "run").iterdir()) == []


@pytest.mark.parametrize("cell", ["inv_1", "nand2_1"])
def test_rerun_from_shared_cache_equals_lone_run(cell, builds, tmp_path):
    print(f"run {cell} again from the shared cache and compare its outputs with its lone run")
    build = tmp_path / "build"
    shutil.copytree(builds / "shared" / "cache", build / "cache")
    output = finish(start(build, cell))
    assert "from ngspice" not in output, "every deck must come from the shared cache"
    assert outputs(build) == outputs(builds / cell)


def test_narrowed_run_leaves_no_stale_output(builds, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(builds / "inv_1" / "cache", build / "cache", dirs_exist_ok=True)
    shutil.copytree(builds / "nand2_1" / "cache", build / "cache", dirs_exist_ok=True)

    print("run inv_1 and nand2_1 together, then inv_1 alone, into one build")
    finish(start(build, "inv_1", "nand2_1"))
    other = build / LIBRARY / "cells" / "wearpath_svt__inv_1.lib"
    other.write_text("/* a sample of another flavour */\n")
    stale = [build / SENSITIVITY / "sky130_fd_sc_hd__nand2_1.csv", build / SENSITIVITY / "check" / "result.json"]
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("made by a check of the earlier tables\n")
    finish(start(build, "inv_1"))

    # Check that only inv_1 is left of this flavour
    names = sorted(outputs(build))
    print(f"  outputs: {names}")
    assert not [name for name in names if "nand2_1" in name]
    assert "sky130_fd_sc_hd__inv_1" in (build / TABLES / "hvt.json").read_text()
    assert "nand2_1" not in (build / TABLES / "hvt.json").read_text()
    assert not [path for path in stale if path.exists()], "the check's results of the earlier tables must go"
    assert "nand2_1" not in (build / LIBRARY / "wearpath_hvt.lib").read_text()
    assert "nand2_1" not in (build / LIBRARY / "grids_hvt.txt").read_text()

    # Check that another flavour's sample stays
    assert other.exists()
