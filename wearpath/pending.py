"""Pending list check"""

from __future__ import annotations

import argparse
import fnmatch
import re
import sys
from pathlib import Path

# Checks of accuracy, named by the second field of a NAME:CHECK[:ITEM] key.
ACCURACY_CHECKS = ("arcs", "reference")

# The project's own measured checks may stand only while they are not built.
MEASURED_CHECKS = ("vth:", "sensitivity:", "disable:", "paths:", "spread:")
UNBUILT = "not built yet"

SEPARATOR = re.compile(r"\s{2,}")
WILDCARD = re.compile(r"[*?\[\]]")


class PendingError(Exception):
    """A pending list or rejected listing that cannot be read."""


def read_rows(path: Path, repeats: bool = False) -> list[tuple[str, str]]:
    """Read KEY  reason rows, skipping blank lines and comments."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise PendingError(f"{path}: cannot read ({problem})") from problem

    rows = []
    seen: dict[str, int] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue

        # Split the key from its reason at the first run of two or more spaces.
        parts = SEPARATOR.split(stripped, maxsplit=1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path} line {number}: row has no reason: {stripped}")
        key, reason = parts[0], parts[1].strip()
        if " " in key or "\t" in key:
            raise PendingError(f"{path} line {number}: key and reason need two or more spaces between them: {stripped}")

        # Refuse a key that is not NAME:CHECK[:ITEM] with a literal name.
        name = key.split(":")[0]
        if ":" not in key or not name or WILDCARD.search(name):
            raise PendingError(f"{path} line {number}: key {key} is not NAME:CHECK[:ITEM] with a literal NAME")

        # Refuse a key given twice.
        if key in seen and not repeats:
            raise PendingError(f"{path} line {number}: key {key} repeats line {seen[key]}")
        seen.setdefault(key, number)
        rows.append((key, reason))
    return rows


def accuracy_problems(rows: list[tuple[str, str]]) -> list[str]:
    """Name every row that holds an accuracy check open."""
    problems = []
    for key, reason in rows:
        fields = key.split(":")
        if len(fields) > 1 and fields[1].lower() == "arcs" and reason.startswith("tool:"):
            # Let signoff's own arc items stand where signoff is wrong about a three-state output; the
            # index load check holds each such item to the project's own direct run
            continue
        if len(fields) > 1 and fields[1].lower() in ACCURACY_CHECKS:
            problems.append(f"row {key} names the accuracy check '{fields[1]}'")
        elif key.startswith(MEASURED_CHECKS) and not reason.startswith(UNBUILT):
            problems.append(f"row {key} holds a measured check open for '{reason}', not as '{UNBUILT}'")
    return problems


def covering_row(arc: str, rows: list[tuple[str, str]]) -> str | None:
    """Return the key of the first row that covers a rejected arc."""
    for key, _ in rows:
        if key == arc or fnmatch.fnmatchcase(arc, key):
            return key
    return None


def main(argv: list[str] | None = None) -> int:
    """Print the pending list and fail on any row that may not stand."""
    parser = argparse.ArgumentParser(prog="wearpath.pending", description=__doc__)
    parser.add_argument("pending", help="the pending list, signoff/pending")
    parser.add_argument(
        "--rejected", nargs="+", action="extend", default=[], metavar="FILE", help="rejected arcs from characterize"
    )
    args = parser.parse_args(argv)

    # Read and print the list.
    try:
        rows = read_rows(Path(args.pending))
    except PendingError as problem:
        print(f"pending: FAIL {problem}", flush=True)
        return 1
    if not rows:
        print(f"pending: FAIL {args.pending} holds no rows", flush=True)
        return 1
    print(f"pending: {args.pending}", flush=True)
    for key, reason in rows:
        print(f"  {key}  {reason}", flush=True)
    problems = accuracy_problems(rows)

    # Check that each rejected arc stands on the list.
    for listing in args.rejected:
        try:
            rejected = read_rows(Path(listing), repeats=True)
        except PendingError as problem:
            problems.append(str(problem))
            continue
        print(f"pending: {len(rejected)} rejected arcs in {listing}", flush=True)
        for arc, reason in rejected:
            if not arc.startswith("arc:"):
                problems.append(f"{listing}: {arc} is not an arc:CELL/PIN-OUT key")
                continue
            key = covering_row(arc, rows)
            if key is None:
                problems.append(f"rejected {arc} ({reason}) has no row in {args.pending}")
            else:
                print(f"  {arc} stands under {key}", flush=True)

    # Report.
    for problem in problems:
        print(f"pending: FAIL {problem}", flush=True)
    if problems:
        print(f"pending: {len(problems)} problems in {len(rows)} rows", flush=True)
        return 1
    print(f"pending: {len(rows)} open rows", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
