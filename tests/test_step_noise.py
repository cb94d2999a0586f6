"""Step noise tool tests"""

from __future__ import annotations

import argparse
import importlib.util
import sys
from pathlib import Path

import pytest

from wearpath.kit import InputError

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"


def load_script():
    """Import the tool as a module, with the tools folder on the path for its own imports."""
    sys.path.insert(0, str(TOOLS))
    spec = importlib.util.spec_from_file_location("step_noise", TOOLS / "step_noise.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["step_noise"] = module
    spec.loader.exec_module(module)
    return module


step_noise = load_script()
FINE = step_noise.Variant(2000.0, 0.01)
COARSE = step_noise.Variant(14.0, 0.01)
KEY = ("inv_1", "A-Y")
KINDS = {"delay_first": "cell_fall", "transition_second": "rise_transition"}


def row(delay_ps: float, transition_ps: float, linear_shift_ps: float = 0.0) -> dict[str, float]:
    """Make a row with cubic values and linear ones that lie a shift away, the transition falling."""
    return {
        "delay_first": delay_ps * 1e-12,
        "linear_delay_first": (delay_ps + linear_shift_ps) * 1e-12,
        "transition_second": -transition_ps * 1e-12,
        "linear_transition_second": -(transition_ps + linear_shift_ps) * 1e-12,
    }


def rows(fresh, nmos, pmos, linear_shift_ps: float = 0.0) -> dict[str, dict]:
    return {
        "fresh": row(*fresh, linear_shift_ps=0.0),
        "nmos50": row(*nmos, linear_shift_ps=linear_shift_ps),
        "pmos50": row(*pmos, linear_shift_ps=0.0),
    }


@pytest.mark.parametrize("text", ["14", "14:", ":0.1", "x:0.1", "0:0.1", "14:-0.1", "14:0.1:3"])
def test_garbled_variant_is_refused(text):
    print(f"refuse the variant '{text}'", flush=True)
    with pytest.raises(argparse.ArgumentTypeError):
        step_noise.variant(text)


def test_variants_are_read_in_order():
    print("read two variants", flush=True)
    found = step_noise.variants("14:0.1,28:0.01")
    assert found == [step_noise.Variant(14.0, 0.1), step_noise.Variant(28.0, 0.01)]


def test_changes_read_each_crossing_and_drop_the_sign_of_a_transition():
    print("read a 50 mV change at cubic and at linear crossings, with the transition falling", flush=True)
    found = rows((100.0, 40.0), (103.0, 41.0), (99.0, 45.0), linear_shift_ps=0.5)
    cubic = step_noise.changes(found, "transition_second", "cubic")
    linear = step_noise.changes(found, "transition_second", "linear")
    assert cubic == {"nmos50": pytest.approx(1.0), "pmos50": pytest.approx(5.0)}
    assert linear == {"nmos50": pytest.approx(1.5), "pmos50": pytest.approx(5.0)}
    with pytest.raises(KeyError):
        step_noise.changes({"fresh": found["fresh"]}, "delay_first", "cubic")


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_compare_takes_the_worst_node_in_either_order(order):
    print(f"compare two nodes whose errors differ, the {order}", flush=True)
    reference = rows((100.0, 40.0), (110.0, 44.0), (105.0, 42.0))
    small = rows((100.0, 40.0), (110.3, 44.0), (105.0, 42.0))
    large = rows((100.0, 40.0), (110.0, 44.0), (105.0, 42.9))
    nodes = [((0.1, 0.01), small), ((0.2, 0.02), large)]
    if order == "worse first":
        nodes.reverse()
    filed = {}
    for node, found in nodes:
        filed[(KEY, node, COARSE)] = (found, KINDS)
        filed[(KEY, node, FINE)] = (reference, KINDS)
    worst, where = step_noise.compare(filed, KEY, COARSE, FINE, "cubic")
    print(f"  {worst:.2f} at {where}", flush=True)
    assert worst == pytest.approx(0.9 / 0.25)
    assert where.startswith("rise_transition pmos50 at 0.2 ns, 0.02 pF")


def test_compare_without_runs_is_refused():
    print("refuse a comparison of a run that has no rows", flush=True)
    with pytest.raises(InputError):
        step_noise.compare({}, KEY, COARSE, FINE, "cubic")


def test_missing_tables_end_with_exit_2(tmp_path, capsys):
    print("give the tool a tables file that does not exist", flush=True)
    code = step_noise.main(["--tables", str(tmp_path / "none.json"), "--build", str(tmp_path / "build")])
    assert code == 2
    assert "none.json" in capsys.readouterr().err
