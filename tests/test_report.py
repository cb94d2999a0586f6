"""Accuracy report from a signoff run"""

import json

import pytest

from wearpath import report


def item(name, table, simulated):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": simulated}


def signoff_report(items):
    """Make a small report in signoff's layout; the figures are test inputs."""
    return {
        "verdict": "SIGNOFF OPEN",
        "checks": {
            "arcs": {"items": items},
            "reference": {"items": [{"name": "tt/plain", "status": "pass", "text": "10 % (at most 25)"}]},
        },
    }


def test_error_against_slowest_state():
    print("compare a table of 110 ps with states of 90 and 100 ps")
    errors = report.arc_errors(signoff_report([item("cellA/tt/delay/A-Y/rise", 110.0, [90.0, 100.0])]))
    # (110 - 100) / 100 = +10 %, against the slowest state.
    assert errors[("cellA", "delay")] == [pytest.approx(10.0)]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_is_largest_magnitude_in_either_order(tmp_path, order):
    print(f"pick the worst error with the items in order {order}")
    small = item("cellA/tt/slew/A-Y/rise", 101.0, [100.0])
    large = item("cellA/tt/slew/A-Y/fall", 97.0, [100.0])
    items = [small, large] if order == (1, 2) else [large, small]
    text = report.render(signoff_report(items), "a test run")
    assert "-3.00" in text
    assert "2.00" in text


def test_between_items_kept_apart():
    print("keep items between grid points apart from grid items")
    errors = report.arc_errors(
        signoff_report([item("c/tt/delay/A-Y/rise", 100.0, [100.0]), item("c/tt/delay/A-Y/rise/between", 102.0, [100.0])])
    )
    assert errors[("c", "delay")] == [pytest.approx(0.0)]
    assert errors[("c", "delay/between")] == [pytest.approx(2.0)]


def test_missing_report_fails(tmp_path):
    print("refuse a missing report")
    with pytest.raises(report.ReportError):
        report.load(tmp_path / "report.json")


def test_report_without_sections_fails(tmp_path):
    print("refuse a report with no arcs section")
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"reference": {"items": []}}}))
    with pytest.raises(report.ReportError):
        report.load(path)


def test_garbled_report_fails(tmp_path):
    print("refuse a report that is not JSON")
    path = tmp_path / "report.json"
    path.write_text("{not json")
    with pytest.raises(report.ReportError):
        report.load(path)


def test_item_without_figures_fails():
    print("refuse a delay item with no ngspice figure")
    with pytest.raises(report.ReportError):
        report.arc_errors(signoff_report([item("c/tt/delay/A-Y/rise", 100.0, [])]))


def test_report_with_no_delay_item_fails():
    print("refuse a report whose arcs section holds no delay or slew")
    with pytest.raises(report.ReportError):
        report.arc_errors(signoff_report([{"name": "c/tt/capacitance/A", "status": "pass"}]))
