"""Accuracy report from a signoff run"""

from __future__ import annotations

import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path

from wearpath.ageing import AGES

# Name the flavour of the default title
FLAVOUR = "hvt"

# Mark signoff's note on a corner it did not compare with the kit
NOT_COMPARED = " was not compared: "


class ReportError(Exception):
    """A signoff report that cannot be summarised."""


def load(path: Path) -> dict:
    """Read signoff's report.json, or stop."""
    if not path.is_file():
        raise ReportError(f"no signoff report at {path}")
    try:
        report = json.loads(path.read_text())
        report["checks"]["arcs"]["items"]
        report["checks"]["reference"]["items"]
    except (ValueError, KeyError, TypeError) as problem:
        raise ReportError(f"{path} has no arcs or reference section ({problem})") from None
    return report


def arc_errors(report: dict) -> dict[tuple[str, str, str], list[float]]:
    """Collect the signed error in percent of every delay and slew item, by cell, corner and kind.

    The groups keep the order in which their corners first appear in the report.
    """
    errors = defaultdict(list)
    for item in report["checks"]["arcs"]["items"]:
        name = item.get("name", "")
        parts = name.split("/")
        if len(parts) < 3 or parts[2] not in ("delay", "slew"):
            continue
        table = item.get("table_ps")
        simulated = item.get("ngspice_ps")
        if table is None or not simulated:
            raise ReportError(f"item {name} has no table_ps or ngspice_ps")

        # Compare with the slowest state that the group allows, as the group holds.
        reference = max(simulated) if isinstance(simulated, list) else simulated
        if reference == 0:
            raise ReportError(f"item {name} has an ngspice value of zero")

        kind = parts[2] + ("/between" if name.endswith("/between") else "")
        errors[(parts[0], parts[1], kind)].append(100.0 * (table - reference) / abs(reference))
    if not errors:
        raise ReportError("the report holds no delay or slew item")
    return errors


def corners(errors: dict[tuple[str, str, str], list[float]]) -> list[str]:
    """List the corners of the grouped errors in the order they first appear."""
    return list(dict.fromkeys(corner for _, corner, _ in errors))


def split_corner(corner: str) -> tuple[str, str | None]:
    """Split a corner name into its fresh corner and the age it ends in, if any."""
    fresh, _, age = corner.rpartition("_")
    if fresh and age in AGES:
        return fresh, age
    return corner, None


def state(names: list[str]) -> str:
    """Say whether the corners are fresh, aged or both."""
    ages = [split_corner(name)[1] for name in names]
    if all(ages):
        return "aged"
    if not any(ages):
        return "fresh"
    return "fresh and aged"


def default_title(names: list[str]) -> str:
    """Name the page after the fresh corner that its corners start from."""
    fresh = list(dict.fromkeys(split_corner(name)[0] for name in names))
    return f"{state(names).capitalize()} accuracy at {' and '.join(fresh)}, {FLAVOUR}"


def reference_figures(report: dict) -> list[tuple[str, str, str]]:
    """List the kit median items with their status; a report of corners unlike the kit holds none."""
    rows = []
    for item in report["checks"]["reference"]["items"]:
        rows.append((item["name"], item["status"], item["text"]))
    return rows


def reasons_not_compared(report: dict) -> list[tuple[str, str]]:
    """List the corners that signoff did not compare with the kit, with the reason it printed."""
    found = []
    for note in report["checks"]["reference"].get("notes", []):
        if isinstance(note, str) and note.startswith("corner ") and NOT_COMPARED in note:
            corner, reason = note.removeprefix("corner ").split(NOT_COMPARED, 1)
            found.append((corner, reason))
    return found


def heading(text: str, underline: str) -> list[str]:
    """Write a reStructuredText heading."""
    return [text, underline * len(text)]


def kit_median(report: dict, names: list[str]) -> list[str]:
    """Write the kit median table, or say why signoff compared no table with the kit's."""
    rows = reference_figures(report)
    reasons = reasons_not_compared(report)

    # Say why there is no median
    if not rows:
        these = "these corners" if len(names) > 1 else "this corner"
        sentence = f"Signoff did not compare {these} with the kit's tables, so this page gives no kit median."
        if not reasons:
            return [f"{sentence} Its report does not say why."]
        return [f"{sentence} It printed:", ""] + [f"- ``{corner}``: {reason}" for corner, reason in reasons]

    # Write the median table
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - item",
        "     - status",
        "     - what signoff printed",
    ]
    for name, status, text in rows:
        lines += [f"   * - {name}", f"     - {status}", f"     - {text}"]

    # List the corners left out of the median
    if reasons:
        lines += ["", "Signoff did not compare these corners with the kit's tables:", ""]
        lines += [f"- ``{corner}``: {reason}" for corner, reason in reasons]
    return lines


def error_table(errors: dict[tuple[str, str, str], list[float]], names: list[str]) -> list[str]:
    """Write the worst and mean error of each group, with a corner column when there are several corners."""
    several = len(names) > 1
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - cell"]
    lines += ["     - corner"] if several else []
    lines += ["     - kind", "     - items", "     - worst error (%)", "     - mean absolute error (%)"]
    for cell, corner, kind in sorted(errors, key=lambda key: (key[0], names.index(key[1]), key[2])):
        values = errors[(cell, corner, kind)]
        worst = max(values, key=abs)
        mean = sum(abs(value) for value in values) / len(values)
        lines += [f"   * - {cell}"]
        lines += [f"     - {corner}"] if several else []
        lines += [f"     - {kind}", f"     - {len(values)}", f"     - {worst:+.2f}", f"     - {mean:.2f}"]
    return lines


def load_index_load(path: Path) -> list[dict]:
    """Read the index load check's result, or stop on a missing or garbled one."""
    if not path.is_file():
        raise ReportError(f"no index load result at {path}")
    try:
        items = json.loads(path.read_text())["items"]
        for item in items:
            item["name"], float(item["table_ps"]), float(item["direct_ps"]), float(item["error_ps"]), bool(item["passed"])
    except (ValueError, KeyError, TypeError) as problem:
        raise ReportError(f"{path} is garbled ({problem})") from None
    return items


def direct_errors(items: list[dict], names: list[str]) -> dict[tuple[str, str, str], list[float]]:
    """Collect the table's signed error in percent against the project's direct run, for the corners named."""
    errors = defaultdict(list)
    for item in items:
        parts = item["name"].split("/")
        if len(parts) < 3 or parts[1] not in names or parts[2] not in ("delay", "slew"):
            continue
        if item["direct_ps"] == 0:
            raise ReportError(f"item {item['name']} has a direct run of zero")
        kind = parts[2] + ("/between" if item["name"].endswith("/between") else "")
        errors[(parts[0], parts[1], kind)].append(100.0 * item["error_ps"] / abs(item["direct_ps"]))
    return errors


def render(report: dict, run: str, title: str | None = None, index_load: list[dict] | None = None) -> str:
    """Write the report as reStructuredText, with the index load check's direct runs where given."""
    errors = arc_errors(report)
    names = corners(errors)
    several = len(names) > 1
    direct = direct_errors(index_load, names) if index_load is not None else {}
    sources = "signoff's report and the index load check's result" if direct else "signoff's report"

    # Write the title and the run
    lines = heading(title or default_title(names), "=")
    lines += [
        "",
        f"This page is generated by ``python -m wearpath.report`` from {sources} of the run named below. "
        "Do not edit it.",
        "",
        f"The run: {run}",
        "",
        f"Verdict of that run: ``{report.get('verdict', 'unknown')}``.",
        "",
    ]

    # Write the kit median
    lines += heading("Kit median", "-") + [""]
    lines += kit_median(report, names)

    # Write the delay and slew errors
    lines += [""] + heading(f"Delay and slew against {state(names)} ngspice runs", "-")
    lines += [
        "",
        f"Each row gives, for one cell{', one corner' if several else ''} and one kind of item, "
        "how many items signoff simulated and the worst error of the table against ngspice in percent. "
        "A group without ``when`` is compared with the slowest side state that ngspice shows. "
        "Items named ``between`` lie between grid points.",
        "",
    ]
    lines += error_table(errors, names)

    # Write the three-state items against the project's own direct runs
    if direct:
        lines += [""] + heading("Three-state items against the project's own runs", "-")
        lines += [
            "",
            "signoff loads each table of a three-state output at its index as the external load, but the index holds "
            "the output's own capacitance too, so its rows above for such a cell count that capacitance twice. "
            "Each row here gives the same items against the index load check's direct runs at the index less the "
            "output's own capacitance.",
            "",
        ]
        lines += error_table(direct, names)
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    """Summarise a signoff report into a committed page."""
    parser = argparse.ArgumentParser(prog="python -m wearpath.report", description=__doc__)
    parser.add_argument("report", type=Path, help="signoff's report.json")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument(
        "--title", help=f"the page's title (default: Fresh or Aged accuracy at the report's corners, {FLAVOUR})"
    )
    parser.add_argument("--index-load", type=Path, help="the index load check's result.json, for three-state items")
    args = parser.parse_args(argv)
    try:
        items = load_index_load(args.index_load) if args.index_load else None
        text = render(load(args.report), args.run, args.title, items)
    except ReportError as problem:
        print(f"report: {problem}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"report: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
