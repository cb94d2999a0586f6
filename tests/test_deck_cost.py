"""Deck cost script tests"""

from __future__ import annotations

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "deck_cost.py"

# Run the script on a 2 by 2 grid with no refinement, to keep the run to one deck
SMALL_GRID = (
    "import sys; sys.path.insert(0, 'tools'); import deck_cost; from wearpath import characterize; "
    "characterize.GRID_POINTS = 2; characterize.MAX_AXIS_POINTS = 2; characterize.BOUND_SHARE_AT_CENTRE = float('inf'); "
    "sys.exit(deck_cost.main(sys.argv[1:]))"
)


def load_script():
    """Import the script as a module, which dataclasses need registered by name."""
    spec = importlib.util.spec_from_file_location("deck_cost", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules["deck_cost"] = module
    spec.loader.exec_module(module)
    return module


deck_cost = load_script()


def row(first: float, second: float, tries: float) -> dict[str, float]:
    """Make up a row with its time points and tries."""
    return {"points_first": first, "points_second": second, "tries_first": 1.0, "tries_second": tries}


def test_summary_sums_each_round_and_the_total():
    print("sum made-up decks of two rounds, with unequal rows, CPU and time points")
    records = [
        deck_cost.Record("inv_1 A-Y round 1", [row(100, 120, 1), row(300, 310, 2)], 3.0),
        deck_cost.Record("nand2_1 A-Y round 2", [row(50, 70, 1)], 1.5),
        deck_cost.Record("nand2_1 B-Y round 1", [row(10, 30, 3), row(20, 20, 1), row(1000, 900, 1)], 5.0),
    ]
    summaries = {s.name: s for s in deck_cost.summarise(records, 0.5)}
    for line in deck_cost.table(list(summaries.values())):
        print(f"  {line}")
    assert list(summaries) == ["1", "2", "total"]

    # Check round 1, whose mean is over rows and not over decks
    first = summaries["1"]
    assert (first.decks, first.rows, first.retried, first.most_points) == (2, 5, 2, 1900)
    assert first.seconds == pytest.approx(8.0)
    assert first.loading == pytest.approx(1.0)
    assert first.transients == pytest.approx(7.0)
    assert first.mean_points == pytest.approx((220 + 610 + 40 + 40 + 1900) / 5)

    # Check round 2 and the total
    second = summaries["2"]
    assert (second.decks, second.rows, second.retried, second.most_points) == (1, 1, 0, 120)
    assert second.transients == pytest.approx(1.0)
    total = summaries["total"]
    assert (total.decks, total.rows, total.retried, total.most_points) == (3, 6, 2, 1900)
    assert total.seconds == pytest.approx(9.5)
    assert total.loading == pytest.approx(1.5)
    assert total.mean_points == pytest.approx((220 + 610 + 40 + 40 + 1900 + 120) / 6)


def test_row_without_second_points_fails():
    print("read the time points of a row that lacks points_second")
    with pytest.raises(deck_cost.CostError, match="points_second"):
        deck_cost.row_points({"points_first": 400.0, "tries_first": 1.0, "tries_second": 1.0})
    records = [deck_cost.Record("inv_1 A-Y round 1", [row(100, 120, 1), {"points_first": 400.0, "tries_first": 1.0, "tries_second": 1.0}], 2.0)]
    with pytest.raises(deck_cost.CostError, match="points_second"):
        deck_cost.summarise(records, 0.5)


def test_label_without_round_fails():
    print("sum a deck whose label names no round")
    with pytest.raises(deck_cost.CostError, match="names no round"):
        deck_cost.round_of("inv_1 A-Y centres")
    with pytest.raises(deck_cost.CostError, match="names no round"):
        deck_cost.summarise([deck_cost.Record("inv_1 A-Y", [row(100, 120, 1)], 2.0)], 0.5)


def test_load_deck_stops_before_control():
    print("cut an arc deck at its control block")
    arc = "* deck\n.lib \"models.lib\" tt\nR1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n"
    load = deck_cost.load_deck(arc)
    print("  " + load.replace("\n", " | "))
    assert load == "* deck\n.lib \"models.lib\" tt\nR1 a 0 1k\n.control\nquit\n.endc\n.end\n"


def test_unknown_cell_is_refused():
    print("run the script on the made-up cell nocell_1")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--cell", "nocell_1", "--jobs", "1"],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("deck_cost: ")
    assert "nocell_1" in result.stderr


def test_build_with_cache_is_refused(tmp_path):
    print("run the script into a build folder that holds a cache")
    (tmp_path / "cache").mkdir()
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--cell", "inv_1", "--jobs", "1", "--build", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("deck_cost: ")


def test_small_run_on_inv_1():
    print("run the script on inv_1 on a 2 by 2 grid")
    result = subprocess.run(
        [sys.executable, "-c", SMALL_GRID, "--cell", "inv_1", "--jobs", "1"],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    print(result.stdout + result.stderr)
    assert result.returncode == 0

    # Check the deck line, the grid summary and the load figure
    output = result.stdout
    deck = re.search(r"\[1/1\] inv_1 A-Y round 1: (\d+) rows, [0-9.]+ s CPU, \d+ time points per row", output)
    assert deck
    assert "grid: inv_1 A-Y: 2x2 after 1 rounds" in output
    load = float(re.search(r"model loading at ([0-9.]+) s per deck", output).group(1))
    assert load > 0

    # Check that the total line holds one deck whose loading and transients add up to its CPU
    total = next(line for line in output.splitlines() if line.split()[:1] == ["total"]).split()
    decks, rows, seconds, loading, transients = int(total[1]), int(total[2]), *map(float, total[3:6])
    assert (decks, rows) == (1, int(deck.group(1)))
    assert seconds > 0 and loading > 0
    assert loading + transients == pytest.approx(seconds, abs=0.011)

    # Check that the temporary build folder is gone
    build = re.search(r"build (\S+) \(removed at the end\)", output).group(1)
    assert not Path(build).exists()
