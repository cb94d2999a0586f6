"""Result pages"""

from __future__ import annotations

import argparse
import csv
import json
import math
import shlex
import sys
from pathlib import Path

from wearpath import ageing, decks, sensitivity
from wearpath.kit import InputError
from wearpath.liberty import TABLE_KINDS

SENSITIVITY_COLUMNS = (
    "related_pin", "output", "timing_type", "when", "table", "slew_ns", "load_pf", "fresh_ns", "alpha_ps_per_mv", "beta_ps_per_mv",
)

# Name the check's pairs, the 50 mV pairs of the sensitivity table first, then each age at its own shifts
SENSITIVITY_PAIRS = tuple(f"n{nmos:g}p{pmos:g}" for nmos, pmos in sensitivity.PAIRS_MV)
PAIRS = SENSITIVITY_PAIRS + tuple(ageing.AGES)

# Let a stored result differ from its error and bound by the rounding of six significant digits
RESULT_TOLERANCE = 1e-5

# Take the steps of the shifted conditions that alpha and beta come from, in mV
NMOS_STEP_MV = decks.NMOS_50[1] * 1000.0
PMOS_STEP_MV = decks.PMOS_50[2] * 1000.0


class PageError(InputError):
    """An input of a result page that cannot be read."""


def read_csv(path: Path, columns: tuple[str, ...], numbers: tuple[str, ...], empty: bool = False) -> list[dict]:
    """Read a CSV with the named columns, refusing a missing file, a bad number or a bad table name.

    A CSV with no row is refused too, unless empty is set.
    """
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
    if not rows and not empty:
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


def joined(items: list[str]) -> str:
    """Join names as in prose, the last two with and."""
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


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
        "The tables of a three-state output index the whole net, and each age's index holds that age's own "
        "capacitance of the output. A derate of such a table pairs the fresh and aged values at the same external "
        "load, and its load is the fresh library's index point. "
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
        # Take a table with no row here, since its cell may have lost every arc to the check
        rows = read_csv(path, SENSITIVITY_COLUMNS, numbers, empty=True)
        refuse_repeats(path, rows, ("related_pin", "output", "timing_type", "when", "table", "slew_ns", "load_pf"))
        found[path.stem] = (path, rows)
    return found


def arc_name(row: dict) -> str:
    return ageing.arc_label(row)


def middle_values(tables: dict[str, tuple[Path, list[dict]]]) -> list[dict]:
    """Give alpha and beta of every arc, state and table at the middle of the arc's own axes."""
    found = []
    for cell, (path, rows) in tables.items():
        arcs: dict[str, list[dict]] = {}
        for row in rows:
            arcs.setdefault(arc_name(row), []).append(row)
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
    """Read the check's comparisons, refusing what would judge an arc wrongly.

    That is an unknown pair, a pair shifted differently on two rows, a 50 mV pair
    at other shifts than its name, a bound that is not positive, a result that
    its error and bound contradict, and an arc that lacks a pair.
    """
    try:
        rows = sensitivity.read_comparisons(path)
    except (UnicodeDecodeError, csv.Error) as problem:
        raise PageError(f"{path}: the CSV is garbled ({problem})") from None
    shifts: dict[str, tuple[float, float, int]] = {}
    pairs: dict[tuple[str, str], set[str]] = {}
    for number, row in enumerate(rows, start=2):
        pair = row["pair"]
        if pair not in PAIRS:
            raise PageError(f"{path} line {number}: pair is {pair!r}, not one of {', '.join(PAIRS)}")
        if row["allowed_ps"] <= 0.0:
            raise PageError(f"{path} line {number}: allowed_ps is {row['allowed_ps']:g}, not positive")

        # Refuse a result that its error and bound contradict beyond the rounding of the file
        share = abs(row["error_ps"]) / row["allowed_ps"]
        if abs(share - 1.0) > RESULT_TOLERANCE and (share > 1.0) != (row["result"] == "miss"):
            verdict = "miss" if share > 1.0 else "pass"
            raise PageError(
                f"{path} line {number}: result is {row['result']}, but an error of {row['error_ps']:g} ps against a "
                f"bound of {row['allowed_ps']:g} ps is a {verdict}"
            )

        # Refuse a pair whose shifts differ between rows
        first = shifts.setdefault(pair, (row["dvn_mv"], row["dvp_mv"], number))
        if (row["dvn_mv"], row["dvp_mv"]) != first[:2]:
            raise PageError(
                f"{path} line {number}: pair {pair} shifts by ({row['dvn_mv']:g}, {row['dvp_mv']:g}) mV, but line "
                f"{first[2]} shifts it by ({first[0]:g}, {first[1]:g}) mV"
            )
        pairs.setdefault((row["cell"], row["arc"]), set()).add(pair)

    # Refuse a 50 mV pair at other shifts than its name gives
    for (nmos, pmos), pair in zip(sensitivity.PAIRS_MV, SENSITIVITY_PAIRS):
        if pair in shifts and shifts[pair][:2] != (nmos, pmos):
            dvn, dvp, number = shifts[pair]
            raise PageError(
                f"{path} line {number}: pair {pair} shifts by ({dvn:g}, {dvp:g}) mV, not ({nmos:g}, {pmos:g}) mV"
            )

    # Refuse an arc that lacks a pair, since it would go unjudged there
    for (cell, arc), found in pairs.items():
        lacking = [pair for pair in PAIRS if pair not in found]
        if lacking:
            raise PageError(f"{path}: {cell} {arc} has no comparison at {joined(lacking)}")
    return rows


def pair_shifts(rows: list[dict]) -> dict[str, tuple[float, float]]:
    """Give each pair's NMOS and PMOS shift in mV, which read_checks holds to one per pair."""
    return {row["pair"]: (row["dvn_mv"], row["dvp_mv"]) for row in rows}


def worst_checks(rows: list[dict]) -> list[dict]:
    """Give each arc's comparisons, misses and worst comparison in each group, the sensitivity table and each age.

    The worst comparison is the one whose error takes the largest share of its bound.
    """
    found: dict[tuple[str, str], dict] = {}
    for row in rows:
        share = abs(row["error_ps"]) / row["allowed_ps"]
        entry = found.setdefault((row["cell"], row["arc"]), {"cell": row["cell"], "arc": row["arc"], "groups": {}})
        judged = entry["groups"].setdefault(
            sensitivity.group(row["pair"]), {"comparisons": 0, "misses": 0, "worst": None}
        )
        judged["comparisons"] += 1
        judged["misses"] += row["result"] == "miss"
        if judged["worst"] is None or share > judged["worst"]["share"]:
            judged["worst"] = {**row, "share": share}
    return list(found.values())


def missed_arcs(worst: list[dict]) -> list[dict]:
    """Give each arc that misses the joint-shift acceptance at any 50 mV pair."""
    return [entry for entry in worst if entry["groups"][sensitivity.SENSITIVITY]["misses"]]


def refuse_empty_tables(tables: dict[str, tuple[Path, list[dict]]], worst: list[dict]) -> None:
    """Refuse a sensitivity table with no row, unless the check left out every arc of its cell."""
    for cell, (path, rows) in tables.items():
        if rows:
            continue
        judged = [entry for entry in worst if entry["cell"] == cell]
        if not judged:
            raise PageError(f"{path}: no row, and the check holds no arc of {cell}")
        if any(not entry["groups"][sensitivity.SENSITIVITY]["misses"] for entry in judged):
            raise PageError(f"{path}: no row, though {cell} has an arc that meets the joint-shift acceptance")


def checked_tables(tables: dict[str, tuple[Path, list[dict]]],
                   worst: list[dict]) -> tuple[dict[str, tuple[Path, list[dict]]], list[tuple[str, str]]]:
    """Drop every arc that misses the joint-shift acceptance from the tables, and give the arcs dropped."""
    missed = {(entry["cell"], entry["arc"]) for entry in missed_arcs(worst)}
    kept, dropped = {}, []
    for cell, (path, rows) in tables.items():
        arcs = dict.fromkeys(arc_name(row) for row in rows)
        dropped += [(cell, arc) for arc in arcs if (cell, arc) in missed]
        kept[cell] = (path, [row for row in rows if (cell, arc_name(row)) not in missed])
    return kept, dropped


def acceptance(total: int, met: int) -> str:
    """Count the arcs that meet the joint-shift acceptance."""
    return f"Of {plural(total, 'arc')}, {met} {'meets' if met == 1 else 'meet'} the joint-shift acceptance."


def shifts_sentence(shifts: dict[str, tuple[float, float]]) -> str:
    """Name each age's NMOS and PMOS shift."""
    parts = []
    for age in ageing.AGES:
        nmos, pmos = shifts[age]
        if not parts:
            parts.append(f"For {age} it shifts every NMOS by {nmos:.4g} mV and every PMOS by {pmos:.4g} mV")
        else:
            parts.append(f"for {age} by {nmos:.4g} mV and {pmos:.4g} mV")
    return (", ".join(parts[:-1]) + ", and " + parts[-1] if len(parts) > 1 else parts[0]) + "."


def left_out_sentences(worst: list[dict]) -> str:
    """Name the cells that each age leaves out of its library, or say that every cell stands in every one."""
    left = {
        age: list(dict.fromkeys(entry["cell"] for entry in worst if entry["groups"][age]["misses"]))
        for age in ageing.AGES
    }
    if not any(left.values()):
        return "No arc misses at the shifts of its age, so every cell stands in every aged library."
    found = []
    for age, cells in left.items():
        if cells:
            why = "an arc of it misses" if len(cells) == 1 else "each has an arc that misses"
            found.append(f"The {age} library leaves out {joined(cells)}, since {why} at the shifts of {age}.")
    keeping = [age for age, cells in left.items() if not cells]
    if keeping:
        found.append(f"The {joined(keeping)} {'library keeps' if len(keeping) == 1 else 'libraries keep'} every cell.")
    return " ".join(found)


def render_sensitivity(tables: dict[str, tuple[Path, list[dict]]], checks: list[dict], folder: Path, checks_path: Path,
                       command: str, corner: str, flavour: str, run: str) -> str:
    """Write the sensitivity page as reStructuredText."""
    worst = worst_checks(checks)
    missed = missed_arcs(worst)
    kept, dropped = checked_tables(tables, worst)
    lines = title(f"Sensitivity at {corner}, {flavour}")
    lines += generated(command, "the sensitivity tables and the sensitivity check", run)
    lines += [
        f"Alpha is the change of a table value when every NMOS is shifted by {NMOS_STEP_MV:g} mV, divided by "
        f"{NMOS_STEP_MV:g} mV, in ps per mV. Beta is the same for every PMOS, shifted by {PMOS_STEP_MV:g} mV. "
        "The aged libraries add alpha times the NMOS shift and beta times the PMOS shift to each fresh value. "
        f"You find every table point in the CSVs in ``{folder}``, one per cell.",
        "",
    ]

    # Count the arcs that meet the joint-shift acceptance
    lines += heading("Joint-shift acceptance")
    lines += [
        f"The sensitivity check, in ``{checks_path}``, simulates each arc at points between the grid points. "
        "Three lie on the grid's diagonal, a third of the way into the first, a middle and the last interval of each "
        "axis. Three lie at the corners off it, two slow inputs a third and two thirds of the way into the last slew "
        "interval with the light load of the diagonal's first point, and a fast input with a heavy load. It "
        f"shifts the devices by the pairs {joined(SENSITIVITY_PAIRS)}, which name the NMOS and the PMOS shift in mV, at "
        "each of these points, and by the mean shifts of each age on the diagonal alone. It compares each simulated change "
        "with the change that alpha and beta "
        f"give. The bound on the error of each comparison is {sensitivity.BOUND_PERCENT:g} % of the simulated change "
        f"or {sensitivity.BOUND_FLOOR_PS:g} ps, whichever is larger. An arc meets the joint-shift acceptance when "
        "every comparison at the 50 mV pairs stays within its bound.",
        "",
        acceptance(len(worst), len(worst) - len(missed)),
        "",
    ]

    # Name each arc that misses, by its worst comparison at the 50 mV pairs
    if not missed:
        lines += ["No arc misses it, so the sensitivity tables leave out no arc.", ""]
    else:
        if len(missed) == 1:
            named, left, stands = "the arc", "This arc is", "It stands"
        else:
            named, left, stands = "each arc", "These arcs are", "Each stands"
        lines += [
            f"The table names {named} that misses it with its worst comparison at the 50 mV pairs, the one whose error "
            "takes the largest share of its bound. The error is the model's change minus the simulated change. "
            f"{left} left out of the sensitivity tables and of the section Alpha and beta at the middle point. "
            f"{stands} on the pending list as ``arc:sensitivity/CELLNAME/PIN-OUT`` with its measured error.",
            "",
        ]
        rows = []
        for entry in missed:
            row = entry["groups"][sensitivity.SENSITIVITY]["worst"]
            rows.append(
                [entry["cell"], entry["arc"], row["when"] or "any", row["table"], f"{row['slew_ns']:g}",
                 f"{row['load_pf']:g}", row["pair"], f"{row['simulated_ps']:+.3f}", f"{row['error_ps']:+.3f}",
                 f"{100.0 * row['share']:.1f}"]
            )
        lines += list_table(
            ["cell", "arc", "state", "table", "slew (ns)", "load (pF)", "pair", "simulated change (ps)", "error (ps)",
             "share of bound (%)"],
            rows,
        )
        lines.append("")

    # List alpha and beta at each kept arc's middle point
    lines += heading("Alpha and beta at the middle point")
    lines += [
        "Each row gives alpha and beta of one table of one state at the middle point of the arc's own grid, the "
        "middle slew and the middle load, which the row names. For an axis with an even number of points, the page "
        "takes the upper of the two middle points. The state ``any`` belongs to an arc with a single state. Only the "
        "arcs that meet the joint-shift acceptance have rows.",
        "",
    ]
    if dropped:
        named = joined([f"{arc} of {cell}" for cell, arc in dropped])
        lines += [
            f"The CSVs still hold {named}, which {'misses' if len(dropped) == 1 else 'miss'} the joint-shift "
            f"acceptance, so the table leaves {'it' if len(dropped) == 1 else 'them'} out. Run ``wearpath "
            "sensitivity`` again to write the CSVs anew.",
            "",
        ]
    middle = middle_values(kept)
    if not middle:
        lines += ["No arc meets the joint-shift acceptance, so this section has no table.", ""]
    else:
        rows = [
            [m["cell"], m["arc"], f"{m['slew_ns']:g}", f"{m['load_pf']:g}", m["state"], m["table"],
             significant(m["alpha"]), significant(m["beta"])]
            for m in middle
        ]
        lines += list_table(
            ["cell", "arc", "slew (ns)", "load (pF)", "state", "table", "alpha (ps/mV)", "beta (ps/mV)"], rows
        )
        lines.append("")

    # Give each arc's worst share of the bound at every age
    lines += heading("The ages at their own shifts")
    lines += [
        "The check also judges each aged model at the mean shifts of its own age. "
        + shifts_sentence(pair_shifts(checks))
        + " Each row gives, for one arc, the share of its bound that the worst comparison at each age takes. An arc "
        "that misses at an age, with a share above 100 %, leaves its whole cell out of that age's library alone and "
        "stands on the pending list as ``arc:AGE/CELLNAME/PIN-OUT``.",
        "",
    ]
    rows = [
        [entry["cell"], entry["arc"], *(f"{100.0 * entry['groups'][age]['worst']['share']:.1f}" for age in ageing.AGES)]
        for entry in worst
    ]
    lines += list_table(["cell", "arc", *(f"{age} share of bound (%)" for age in ageing.AGES)], rows)
    lines += ["", left_out_sentences(worst)]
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

    # Hold an empty table to the check, which leaves it empty only when its cell lost every arc
    refuse_empty_tables(tables, worst_checks(checks))
    command = command_text("sensitivity", args.build, args.corner, args.flavour)
    return render_sensitivity(tables, checks, folder, checks_path, command, args.corner, args.flavour, args.run)


def read_paths(path: Path) -> dict:
    """Read the path check's result, refusing a missing or garbled file or a path without its figures."""
    try:
        found = json.loads(Path(path).read_text())
        for name, entry in found["paths"].items():
            for item in entry["arrivals"] + entry["changes"]:
                for key in ("age", "analysis", "sta_ps", "replay_ps", "error_ps", "bound_ps", "result"):
                    item[key]
            for item in entry["sdf"]:
                item["sta_ps"], item["sdf_ps"]
            entry["result"], entry["key"], entry["title"]
    except OSError as problem:
        raise InputError(f"{path}: cannot read the path check's result ({problem.strerror or problem}); run make paths first") from None
    except (UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, AttributeError) as problem:
        raise InputError(f"{path}: the path check's result is garbled ({problem})") from None
    if not found["paths"]:
        raise InputError(f"{path}: the path check's result holds no path")
    return found


def render_paths(found: dict, path: Path, command: str, corner: str, flavour: str, run: str) -> str:
    """Write the path page as reStructuredText."""
    lines = title(f"Timed paths at {corner}, {flavour}")
    lines += generated(command, f"the path check's result ``{path}``", run)
    shifts = ", ".join(f"{age} ({nmos:.2f}, {pmos:.2f}) mV" for age, (nmos, pmos) in found["shifts_mv"].items())
    lines += [
        "Each path is timed in OpenSTA on the library of each age, by its named edges, and replayed in ngspice from the "
        "kit's transistors with every device shifted as that age shifts it. The ages shift the NMOS and the PMOS by "
        f"{shifts}. OpenSTA must lie within {found['arrival_percent']:g} % of the replay, and its change from fresh "
        f"within a third of the replay's change or {found['change_floor_ps']:g} ps, whichever is larger.",
        "",
    ]
    for name, entry in found["paths"].items():
        lines += heading(f"{entry['title']}, {'passes' if entry['result'] == 'pass' else 'misses'}")
        changes = {(item["age"], item["analysis"]): item for item in entry["changes"]}
        sdf = {(item["age"], item["analysis"]): item for item in entry["sdf"]}
        rows = []
        for item in entry["arrivals"]:
            change = changes.get((item["age"], item["analysis"]))
            after = sdf.get((item["age"], item["analysis"]))
            rows.append([
                item["age"], item["analysis"], f"{item['sta_ps']:.3f}", f"{item['replay_ps']:.3f}",
                f"{100.0 * item['error_ps'] / item['replay_ps']:+.2f}",
                "" if change is None else f"{change['sta_ps']:+.3f}", "" if change is None else f"{change['replay_ps']:+.3f}",
                "" if after is None else f"{after['sdf_ps']:.3f}",
            ])
        lines += list_table(
            ["age", "analysis", "OpenSTA (ps)", "replay (ps)", "error (%)", "OpenSTA change (ps)", "replay change (ps)",
             "OpenSTA after the SDF (ps)"],
            rows,
        )
        lines.append("")
        for problem in entry.get("problems", []):
            lines += [f"Problem: {problem}", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def paths_page(args: argparse.Namespace) -> str:
    path = args.build / "paths" / args.corner / args.flavour / "result.json"
    command = command_text("paths", args.build, args.corner, args.flavour)
    return render_paths(read_paths(path), path, command, args.corner, args.flavour, args.run)


def main(argv: list[str] | None = None) -> int:
    """Write a result page from the build's CSVs."""
    parser = argparse.ArgumentParser(prog="python -m wearpath.pages", description=__doc__)
    pages = parser.add_subparsers(dest="page", required=True)
    for name, make, text in (
        ("derates", derates_page, "the derates of the nbti, pbti and bti libraries"),
        ("sensitivity", sensitivity_page, "alpha and beta, and the sensitivity check"),
        ("paths", paths_page, "each timed path against its replay at every age"),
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
