"""Result pages"""

from __future__ import annotations

import argparse
import csv
import math
import shlex
import sys
from pathlib import Path

from wearpath import ageing, decks, sensitivity
from wearpath.kit import InputError
from wearpath.liberty import TABLE_KINDS

SENSITIVITY_COLUMNS = (
    "related_pin", "output", "when", "table", "slew_ns", "load_pf", "fresh_ns", "alpha_ps_per_mv", "beta_ps_per_mv",
)

# Name the shift pairs that the sensitivity check runs
PAIRS = tuple(f"n{nmos:g}p{pmos:g}" for nmos, pmos in sensitivity.PAIRS_MV) + ("run",)

# Take the steps of the shifted conditions that alpha and beta come from, in mV
NMOS_STEP_MV = decks.NMOS_50[1] * 1000.0
PMOS_STEP_MV = decks.PMOS_50[2] * 1000.0


class PageError(InputError):
    """An input of a result page that cannot be read."""


def read_csv(path: Path, columns: tuple[str, ...], numbers: tuple[str, ...]) -> list[dict]:
    """Read a CSV with the named columns, refusing a missing file, a bad number, a bad table name or no row."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            missing = [name for name in columns if name not in (reader.fieldnames or ())]
            if missing:
                raise PageError(f"{path}: the columns lack {', '.join(missing)}")
            rows = []
            for number, row in enumerate(reader, start=2):
                if None in row or any(value is None for value in row.values()):
                    raise PageError(f"{path} line {number}: the row has another number of fields")

                # Parse the numbers, refusing NaN and infinity too
                for key in numbers:
                    try:
                        row[key] = float(row[key])
                    except ValueError:
                        raise PageError(f"{path} line {number}: {key} is not a number: {row[key]!r}") from None
                    if not math.isfinite(row[key]):
                        raise PageError(f"{path} line {number}: {key} is not finite: {row[key]!r}")

                if row["table"] not in TABLE_KINDS:
                    known = ", ".join(TABLE_KINDS)
                    raise PageError(f"{path} line {number}: table is {row['table']!r}, not one of {known}")
                row["line"] = number
                rows.append(row)
    except OSError as problem:
        raise PageError(f"{path}: cannot read ({problem.strerror or problem})") from None
    except (UnicodeDecodeError, csv.Error) as problem:
        raise PageError(f"{path}: the CSV is garbled ({problem})") from None
    if not rows:
        raise PageError(f"{path}: no row")
    return rows


def refuse_repeats(path: Path, rows: list[dict], keys: tuple[str, ...]) -> None:
    """Refuse a table point that a CSV lists twice."""
    seen = set()
    for row in rows:
        key = tuple(row[name] for name in keys)
        if key in seen:
            point = ", ".join(str(value) for value in key)
            raise PageError(f"{path} line {row['line']}: the point {point} is listed twice")
        seen.add(key)


def plural(count: int, noun: str) -> str:
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def significant(value: float, digits: int = 4) -> str:
    """Write a number to a number of significant digits without an exponent."""
    # Round first, so that 0.099996 becomes 0.1000 and not 0.10000
    rounded = float(f"{value:.{digits}g}")
    if rounded == 0.0:
        return f"{0.0:.{digits - 1}f}"
    decimals = max(digits - 1 - math.floor(math.log10(abs(rounded))), 0)
    return f"{rounded:.{decimals}f}"


def when_text(when: str) -> str:
    return when if when else "none"


def derate_paths(build: Path, corner: str, flavour: str) -> dict[str, Path]:
    return {age: Path(build) / "lib" / age / corner / f"derates_{flavour}.csv" for age in ageing.AGES}


def read_derates(build: Path, corner: str, flavour: str) -> dict[str, list[dict]]:
    """Read the derate CSV of every age."""
    numbers = ("slew_ns", "load_pf", "fresh_ns", "aged_ns", "change_ps", "change_pct")
    found = {}
    for age, path in derate_paths(build, corner, flavour).items():
        rows = read_csv(path, ageing.DERATE_COLUMNS, numbers)
        refuse_repeats(path, rows, ("cell", "arc", "when", "table", "slew_ns", "load_pf"))
        found[age] = rows
    return found


def derate_ranges(derates: dict[str, list[dict]]) -> list[dict]:
    """Give each arc's least and greatest derate per age, in ps and in percent, over all its groups and tables."""
    found: dict[tuple[str, str, str], dict] = {}
    for age, rows in derates.items():
        for row in rows:
            entry = found.setdefault(
                (row["cell"], row["arc"], age),
                {"cell": row["cell"], "arc": row["arc"], "age": age, "points": 0,
                 "least_ps": math.inf, "greatest_ps": -math.inf, "least_pct": math.inf, "greatest_pct": -math.inf},
            )
            entry["points"] += 1
            entry["least_ps"] = min(entry["least_ps"], row["change_ps"])
            entry["greatest_ps"] = max(entry["greatest_ps"], row["change_ps"])
            entry["least_pct"] = min(entry["least_pct"], row["change_pct"])
            entry["greatest_pct"] = max(entry["greatest_pct"], row["change_pct"])

    # Order by arc as first listed, then by age
    arcs = list(dict.fromkeys((cell, arc) for cell, arc, _ in found))
    ages = list(ageing.AGES)
    return [found[key] for key in sorted(found, key=lambda key: (arcs.index(key[:2]), ages.index(key[2])))]


def negative_derates(derates: dict[str, list[dict]]) -> list[dict]:
    """Gather the negative derates per cell, arc, when, table and age, with the most negative point."""
    found: dict[tuple[str, str, str, str, str], dict] = {}
    for age, rows in derates.items():
        for row in rows:
            if row["change_ps"] >= 0.0:
                continue
            key = (row["cell"], row["arc"], row["when"], row["table"], age)
            entry = found.setdefault(key, {"count": 0, "worst": row})
            entry["count"] += 1
            if row["change_ps"] < entry["worst"]["change_ps"]:
                entry["worst"] = row

    # Order by arc and when as first listed, then by table and age
    groups = list(dict.fromkeys(key[:3] for key in found))
    ages = list(ageing.AGES)
    order = sorted(found, key=lambda key: (groups.index(key[:3]), TABLE_KINDS.index(key[3]), ages.index(key[4])))
    return [
        {"cell": key[0], "arc": key[1], "when": key[2], "table": key[3], "age": key[4], **found[key]} for key in order
    ]


def list_table(header: list[str], rows: list[list[str]]) -> list[str]:
    """Write a reStructuredText list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines


def generated(command: str, inputs: str, run: str) -> list[str]:
    """Say that the page is generated, by what and from which run."""
    return [
        f"This page is generated by ``{command}`` from {inputs} of the run named below. Do not edit it.",
        "",
        f"The run: {' '.join(run.split())}",
        "",
    ]


def title(text: str) -> list[str]:
    return [text, "=" * len(text), ""]


def heading(text: str) -> list[str]:
    return [text, "-" * len(text), ""]


def render_derates(derates: dict[str, list[dict]], paths: dict[str, Path], command: str, corner: str, flavour: str,
                   run: str) -> str:
    """Write the derate page as reStructuredText."""
    points = sum(len(rows) for rows in derates.values())
    lines = title(f"Aged derates at {corner}, {flavour}")
    lines += generated(command, "the derate CSVs", run)
    lines += [
        "A derate here is the aged minus the fresh value of one Liberty table at one table point, in ps and in % of "
        "the fresh value. The age stage writes it for every table point of every timing group of the aged libraries. "
        "Age nbti shifts every PMOS by its mean shift, pbti every NMOS, and bti both. "
        f"You find every point, {points} in all, in the CSVs below. This page gives their ranges and their negative "
        "values.",
        "",
    ]
    lines += list_table(["age", "CSV"], [[age, f"``{path}``"] for age, path in paths.items()])
    lines.append("")

    # List each arc's range per age
    lines += heading("Range per arc")
    lines += [
        "Each row gives, for one arc and one age, the least and the greatest derate over all its groups and tables. "
        "The extremes in ps and in % may lie at different points.",
        "",
    ]
    rows = [
        [r["cell"], r["arc"], r["age"], str(r["points"]), f"{r['least_ps']:+.3f}", f"{r['greatest_ps']:+.3f}",
         f"{r['least_pct']:+.2f}", f"{r['greatest_pct']:+.2f}"]
        for r in derate_ranges(derates)
    ]
    lines += list_table(
        ["cell", "arc", "age", "points", "least (ps)", "greatest (ps)", "least (%)", "greatest (%)"], rows
    )
    lines.append("")

    # List the negative derates, grouped by table
    lines += heading("Negative derates")
    negative = negative_derates(derates)
    if not negative:
        lines += ["No derate is negative, at any age. Every aged table value is at least its fresh value."]
        return "\n".join(lines) + "\n"
    count = sum(entry["count"] for entry in negative)
    lines += [
        f"Over all ages, {plural(count, 'table point')} {'has' if count == 1 else 'have'} a negative derate. "
        "Each row stands for all the negative points of one table of one timing group at one age. It gives how "
        "many points are negative and the most negative of them, in ps, with its change in % and its slew and load. "
        "The CSV of that age lists each point. The when ``none`` is the group without when, which holds the slowest "
        "state.",
        "",
    ]
    rows = [
        [e["cell"], e["arc"], when_text(e["when"]), e["table"], e["age"], str(e["count"]),
         f"{e['worst']['change_ps']:+.3f}", f"{e['worst']['change_pct']:+.2f}", f"{e['worst']['slew_ns']:g}",
         f"{e['worst']['load_pf']:g}"]
        for e in negative
    ]
    lines += list_table(
        ["cell", "arc", "when", "table", "age", "negative points", "most negative (ps)", "its change (%)",
         "slew (ns)", "load (pF)"],
        rows,
    )
    return "\n".join(lines) + "\n"


def sensitivity_folder(build: Path, corner: str, flavour: str) -> Path:
    return Path(build) / "sensitivity" / corner / flavour


def read_sensitivity(folder: Path) -> dict[str, tuple[Path, list[dict]]]:
    """Read every cell's sensitivity table, named by its file."""
    paths = sorted(path for path in Path(folder).glob("*.csv") if path.is_file())
    if not paths:
        raise PageError(f"{folder}: no sensitivity table (*.csv)")
    numbers = ("slew_ns", "load_pf", "fresh_ns", "alpha_ps_per_mv", "beta_ps_per_mv")
    found = {}
    for path in paths:
        rows = read_csv(path, SENSITIVITY_COLUMNS, numbers)
        refuse_repeats(path, rows, ("related_pin", "output", "when", "table", "slew_ns", "load_pf"))
        found[path.stem] = (path, rows)
    return found


def middle_values(tables: dict[str, tuple[Path, list[dict]]]) -> list[dict]:
    """Give alpha and beta of every arc, state and table at the middle of the arc's own axes."""
    found = []
    for cell, (path, rows) in tables.items():
        arcs: dict[str, list[dict]] = {}
        for row in rows:
            arcs.setdefault(f"{row['related_pin']}-{row['output']}", []).append(row)
        for arc, arc_rows in arcs.items():
            # Take index len // 2 of each sorted axis
            slews = sorted({row["slew_ns"] for row in arc_rows})
            loads = sorted({row["load_pf"] for row in arc_rows})
            slew, load = slews[len(slews) // 2], loads[len(loads) // 2]

            # Pick each state's and table's value there, the tables in Liberty's order
            states = list(dict.fromkeys(row["when"] for row in arc_rows))
            tables_seen = sorted(
                dict.fromkeys((row["when"], row["table"]) for row in arc_rows),
                key=lambda pair: (states.index(pair[0]), TABLE_KINDS.index(pair[1])),
            )
            at_middle = {
                (row["when"], row["table"]): row
                for row in arc_rows
                if (row["slew_ns"], row["load_pf"]) == (slew, load)
            }
            for when, table in tables_seen:
                row = at_middle.get((when, table))
                if row is None:
                    where = f"{slew:g} ns, {load:g} pF"
                    raise PageError(f"{path}: {arc} {when_text(when)} {table} has no value at {where}")
                found.append(
                    {"cell": cell, "arc": arc, "state": "any" if len(states) == 1 else when, "table": table,
                     "slew_ns": slew, "load_pf": load, "alpha": row["alpha_ps_per_mv"], "beta": row["beta_ps_per_mv"]}
                )
    return found


def check_path(build: Path, corner: str, flavour: str) -> Path:
    return sensitivity_folder(build, corner, flavour) / "check" / "comparisons.csv"


def read_checks(path: Path) -> list[dict]:
    """Read the check's comparisons, refusing an unknown pair, a non-finite number or a bound that is not positive."""
    try:
        rows = sensitivity.read_comparisons(path)
    except (UnicodeDecodeError, csv.Error) as problem:
        raise PageError(f"{path}: the CSV is garbled ({problem})") from None
    for number, row in enumerate(rows, start=2):
        if row["pair"] not in PAIRS:
            raise PageError(f"{path} line {number}: pair is {row['pair']!r}, not one of {', '.join(PAIRS)}")
        for key in ("error_ps", "simulated_ps", "allowed_ps"):
            if not math.isfinite(row[key]):
                raise PageError(f"{path} line {number}: {key} is not finite")
        if row["allowed_ps"] <= 0.0:
            raise PageError(f"{path} line {number}: allowed_ps is {row['allowed_ps']:g}, not positive")
    return rows


def worst_checks(rows: list[dict]) -> list[dict]:
    """Give each arc's comparisons, misses and the comparison whose error takes the largest share of its bound."""
    found: dict[tuple[str, str], dict] = {}
    for row in rows:
        share = abs(row["error_ps"]) / row["allowed_ps"]
        entry = found.setdefault(
            (row["cell"], row["arc"]),
            {"cell": row["cell"], "arc": row["arc"], "comparisons": 0, "misses": 0, "worst": None},
        )
        entry["comparisons"] += 1
        entry["misses"] += row["result"] == "miss"
        if entry["worst"] is None or share > entry["worst"]["share"]:
            entry["worst"] = {**row, "share": share}
    return list(found.values())


def render_sensitivity(tables: dict[str, tuple[Path, list[dict]]], checks: list[dict], folder: Path, checks_path: Path,
                       command: str, corner: str, flavour: str, run: str) -> str:
    """Write the sensitivity page as reStructuredText."""
    lines = title(f"Sensitivity at {corner}, {flavour}")
    lines += generated(command, "the sensitivity tables and the sensitivity check", run)
    lines += [
        f"Alpha is the change of a table value when every NMOS is shifted by {NMOS_STEP_MV:g} mV, divided by "
        f"{NMOS_STEP_MV:g} mV, in ps per mV. Beta is the same for every PMOS, shifted by {PMOS_STEP_MV:g} mV. "
        "The aged libraries add alpha times the NMOS shift and beta times the PMOS shift to each fresh value. "
        f"You find every table point in the CSVs in ``{folder}``, one per cell.",
        "",
    ]

    # List alpha and beta at each arc's middle point
    lines += heading("Alpha and beta at the middle point")
    lines += [
        "Each row gives alpha and beta of one table of one state at the middle point of the arc's own grid, the "
        "middle slew and the middle load, which the row names. For an axis with an even number of points, the page "
        "takes the upper of the two middle points. The state ``any`` belongs to an arc with a single state.",
        "",
    ]
    rows = [
        [m["cell"], m["arc"], f"{m['slew_ns']:g}", f"{m['load_pf']:g}", m["state"], m["table"],
         significant(m["alpha"]), significant(m["beta"])]
        for m in middle_values(tables)
    ]
    lines += list_table(
        ["cell", "arc", "slew (ns)", "load (pF)", "state", "table", "alpha (ps/mV)", "beta (ps/mV)"], rows
    )
    lines.append("")

    # List the check's worst comparison per arc
    worst = worst_checks(checks)
    misses = sum(entry["misses"] for entry in worst)
    missed = f"{misses or 'none'} {'misses' if misses < 2 else 'miss'} it"
    lines += heading("Sensitivity check")
    lines += [
        f"The sensitivity check, in ``{checks_path}``, simulates each arc at points between the grid points with the "
        f"shift pairs {', '.join(PAIRS[:-2])} and {PAIRS[-2]}, which name the NMOS and the PMOS shift in mV, and with "
        "the run's own pair, named run. It compares each simulated change with the change that alpha and beta give. "
        f"The bound on the error of each comparison is {sensitivity.BOUND_PERCENT:g} % of the simulated change or "
        f"{sensitivity.BOUND_FLOOR_PS:g} ps, whichever is larger. Of {plural(len(checks), 'comparison')}, {missed}.",
        "",
        "Each row gives the worst comparison of one arc, the one whose error takes the largest share of its bound, "
        "with the simulated change and the pair it belongs to. The error is the model's change minus the simulated "
        "change.",
        "",
    ]
    rows = [
        [e["cell"], e["arc"], str(e["comparisons"]), str(e["misses"]), f"{e['worst']['error_ps']:+.3f}",
         f"{e['worst']['simulated_ps']:+.3f}", e["worst"]["pair"], f"{100.0 * e['worst']['share']:.1f}"]
        for e in worst
    ]
    lines += list_table(
        ["cell", "arc", "comparisons", "misses", "worst error (ps)", "simulated change (ps)", "pair",
         "share of bound (%)"],
        rows,
    )
    return "\n".join(lines) + "\n"


def write_page(path: Path, text: str) -> None:
    """Write the page through a neighbouring file, so that a failure leaves no half-written page."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text, encoding="utf-8", newline="\n")
        partial.replace(path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise


def command_text(page: str, build: Path, corner: str, flavour: str) -> str:
    return (
        f"python -m wearpath.pages {page} --build {shlex.quote(str(build))} --corner {shlex.quote(corner)} "
        f"--flavour {shlex.quote(flavour)}"
    )


def derates_page(args: argparse.Namespace) -> str:
    derates = read_derates(args.build, args.corner, args.flavour)
    paths = derate_paths(args.build, args.corner, args.flavour)
    command = command_text("derates", args.build, args.corner, args.flavour)
    return render_derates(derates, paths, command, args.corner, args.flavour, args.run)


def sensitivity_page(args: argparse.Namespace) -> str:
    folder = sensitivity_folder(args.build, args.corner, args.flavour)
    checks_path = check_path(args.build, args.corner, args.flavour)
    tables = read_sensitivity(folder)
    checks = read_checks(checks_path)
    command = command_text("sensitivity", args.build, args.corner, args.flavour)
    return render_sensitivity(tables, checks, folder, checks_path, command, args.corner, args.flavour, args.run)


def main(argv: list[str] | None = None) -> int:
    """Write a result page from the build's CSVs."""
    parser = argparse.ArgumentParser(prog="python -m wearpath.pages", description=__doc__)
    pages = parser.add_subparsers(dest="page", required=True)
    for name, make, text in (
        ("derates", derates_page, "the derates of the nbti, pbti and bti libraries"),
        ("sensitivity", sensitivity_page, "alpha and beta, and the sensitivity check"),
    ):
        page = pages.add_parser(name, help=text)
        page.add_argument("--build", type=Path, default=Path("build"))
        page.add_argument("--corner", default="tt_025C_1v80")
        page.add_argument("--flavour", default="hvt")
        page.add_argument("--run", required=True, help="words that name the run that made the inputs")
        page.add_argument("--output", type=Path, required=True)
        page.set_defaults(make=make)
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run names no run")

    # Read every input before the page is touched
    try:
        text = args.make(args)
    except InputError as problem:
        print(f"pages: {problem}", file=sys.stderr)
        return 1
    write_page(args.output, text)
    print(f"pages: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
