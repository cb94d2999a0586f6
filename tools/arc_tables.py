"""One arc's stored tables"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from wearpath.ageing import TablesError, arc_label, read_tables

# Keep the record's own keys that the sensitivity check reads beside the cell
RECORD_KEYS = ("flavour", "corner", "command", "conditions")


def arc_tables(record: dict, cell_name: str, arc_name: str) -> dict:
    """Give a record that holds one cell with one of its arcs, refusing an unknown cell or arc."""
    cells = [cell for cell in record["cells"] if cell["cell"] == cell_name]
    if not cells:
        raise TablesError(f"the tables hold no cell {cell_name}")
    cell = cells[0]
    arcs = [arc for arc in cell["arcs"] if arc_label(arc) == arc_name]
    if not arcs:
        raise TablesError(f"{cell['name']} has no arc {arc_name} in the tables")
    found = {key: record[key] for key in RECORD_KEYS}
    found["cells"] = [dict(cell, arcs=arcs)]
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Write one arc of one cell from the tables that characterize wrote, as a test's fixture. "
        "The fixture names the command that wrote it."
    )
    parser.add_argument("tables", help="the tables, such as build/tables/tt_025C_1v80/hvt.json")
    parser.add_argument("cell", help="the kit's cell name, such as fa_1")
    parser.add_argument("arc", help="the arc as PIN-OUT, such as CIN-COUT")
    parser.add_argument("--output", required=True, help="the fixture to write")
    parser.add_argument("--source", required=True, help="the run that wrote the tables, as the fixture records it")
    args = parser.parse_args(argv)

    # Read the tables and keep the one arc
    try:
        record, digest = read_tables(Path(args.tables))
        found = arc_tables(record, args.cell, args.arc)
    except TablesError as problem:
        print(f"arc_tables: {problem}", file=sys.stderr, flush=True)
        return 1

    # Write the fixture with the command and run that made it
    command = " ".join(["python tools/arc_tables.py", args.tables, args.cell, args.arc, "--output", args.output, "--source", repr(args.source)])
    fixture = {"generated": f"{command}; tables SHA-256 {digest[:12]}", **found}
    Path(args.output).write_text(json.dumps(fixture, separators=(",", ":")) + "\n")
    print(f"arc_tables: wrote {args.cell} {args.arc} to {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
