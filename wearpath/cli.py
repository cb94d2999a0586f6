"""wearpath command line"""

from __future__ import annotations

import argparse
import fcntl
import json
import os
import shlex
import sys
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

from wearpath import interrupts
from wearpath.kit import InputError
from wearpath.ngspice import SimulationError, available_cores
from wearpath.outputs import OutputSet

# Name the options of both command and stage
SHARED_OPTIONS = ("kit", "build", "jobs")
DEFAULTS = {"kit": "sky130A", "build": "build"}


class Parser(argparse.ArgumentParser):
    """An argument parser that refuses in one line, which begins with the command's label."""

    def __init__(self, *args, label: str = "wearpath", **options):
        super().__init__(*args, **options)
        self.label = label

    def error(self, message: str) -> None:
        print(f"{self.label}: {message}", file=sys.stderr)
        raise SystemExit(2)


def job_count(text: str) -> int:
    """Read a worker count of at least one."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"takes a whole number, not '{text}'") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def add_shared(parser: argparse.ArgumentParser, prefix: str) -> None:
    """Add the options that both the command and each stage accept."""
    parser.add_argument(
        "--kit", dest=f"{prefix}kit", metavar="NAME", default=argparse.SUPPRESS,
        help="process kit folder under $PDK_ROOT (default sky130A)",
    )
    parser.add_argument(
        "--build", dest=f"{prefix}build", metavar="DIR", default=argparse.SUPPRESS, help="build folder (default build)"
    )
    parser.add_argument(
        "--jobs", dest=f"{prefix}jobs", metavar="N", type=job_count, default=argparse.SUPPRESS,
        help="ngspice workers, at least 1 (default the cores that this process may use)",
    )


def add_place(parser: argparse.ArgumentParser) -> None:
    """Add the flavour and corner that a stage works on."""
    parser.add_argument(
        "--flavour", metavar="NAME", default="hvt", help="threshold flavour, hvt, svt or lvt (default hvt)"
    )
    parser.add_argument(
        "--corner", metavar="NAME", default="tt_025C_1v80", help="kit corner (default tt_025C_1v80)"
    )


def known_place(kit_name: str, corner: str, flavour_name: str):
    """Give the kit, refusing an unset PDK_ROOT and an unknown kit, corner or flavour."""
    from wearpath.kit import Kit
    from wearpath.netlist import flavour

    flavour(flavour_name)
    kit = Kit(kit_name)
    kit.liberty_path(corner)
    return kit


def merge_shared(args: argparse.Namespace) -> None:
    """Take each shared option from wherever it was given, refusing two different values."""
    for name in SHARED_OPTIONS:
        before = getattr(args, name, None)
        after = getattr(args, f"stage_{name}", None)
        if before is not None and after is not None and before != after:
            raise InputError(f"--{name} is {before} before the stage and {after} after it")
        value = after if after is not None else before
        if value is None:
            value = available_cores() if name == "jobs" else DEFAULTS[name]
        setattr(args, name, value)


def prepare_build(build: Path) -> None:
    """Make the build folder and its cache, and refuse either one that cannot be written."""
    for folder in (build, build / "cache"):
        try:
            folder.mkdir(parents=True, exist_ok=True)
            with tempfile.NamedTemporaryFile(dir=folder, prefix=".write-test-"):
                pass
        except OSError as problem:
            raise InputError(f"cannot write to {folder}: {problem.strerror or problem}") from None


@contextmanager
def output_lock(build: Path):
    """Hold the build folder's output lock, so that two runs never mix their outputs."""
    with (build / ".outputs.lock").open("w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def characterize(args: argparse.Namespace) -> int:
    """Characterise cells fresh, and write their Liberty and their tables in the fresh and shifted conditions."""
    from wearpath import ageing
    from wearpath.characterize import Characterizer, worst_centre_text
    from wearpath.kit import Kit
    from wearpath.liberty import write_library
    from wearpath.netlist import flavour
    from wearpath.ngspice import Runner

    # Refuse a cell named twice
    repeated = sorted({name for name in args.cells if args.cells.count(name) > 1})
    if repeated:
        raise InputError(f"--cells names {', '.join(repeated)} more than once")

    started = time.monotonic()
    build = Path(args.build)
    kit = Kit(args.kit)
    prepare_build(build)
    with Runner(build, args.jobs) as runner:
        characterizer = Characterizer(kit, args.flavour, args.corner, runner, build)
        works = characterizer.characterize(args.cells)
    for cell_name, reason in characterizer.left_out.items():
        print(f"characterize: {cell_name} is not in the library: {reason}", flush=True)

    # Gather the record of the cells that could be modelled
    command = f"wearpath characterize --flavour {args.flavour} --corner {args.corner} --cells " + " ".join(
        shlex.quote(c) for c in args.cells
    )
    record = characterizer.record(works, command)
    if not record["cells"]:
        raise SimulationError("no cell could be modelled, so no library was written")

    # Write the outputs as one set
    folder = build / "lib" / "fresh" / args.corner
    name = f"wearpath_{args.flavour}"
    prefix = flavour(args.flavour)["prefix"]
    rejected = [w for w in works if w.rejected]
    listing = folder / f"rejected_{args.flavour}.txt"
    report = folder / f"grids_{args.flavour}.txt"
    sensitivity = build / "sensitivity" / args.corner / args.flavour
    tables = build / "tables" / args.corner / f"{args.flavour}.json"
    with output_lock(build), OutputSet(build) as outputs:
        # Build the fresh models from the tables as written, as the age stage builds its own
        characterizer.write_tables(record, outputs.path(tables))
        stored, _ = ageing.read_tables(outputs.path(tables))
        models = ageing.cell_models(stored, ageing.Shifts(0.0, 0.0))
        write_library(outputs.path(folder / f"{name}.lib"), name, characterizer.header, models, command)

        # Replace this flavour's samples, and drop the sensitivity results made from its earlier tables
        for stale in (folder / "cells").glob(f"{prefix}*.lib"):
            outputs.remove(stale)
        for stale in (*sensitivity.glob("*.csv"), *(sensitivity / "check").glob("*.*")):
            if not stale.name.startswith("."):
                outputs.remove(stale)
        for model in models:
            write_library(outputs.path(folder / "cells" / f"{model.name}.lib"), name, characterizer.header, [model], command)

        # List rejected arcs and arcs left out of the library in the pending list's form
        outputs.path(listing).write_text(
            "".join(f"arc:{w.cell.name}/{w.arc.label}  {w.rejected or w.left_out}\n" for w in works if w.rejected or w.left_out)
        )

        # Summarise the grids
        with outputs.path(report).open("w") as stream:
            for work in works:
                state = "rejected" if work.rejected else (
                    f"{len(work.slews)}x{len(work.loads)} after {work.rounds} rounds; {worst_centre_text(work)}"
                )
                stream.write(f"{work.label}: {state}{'; ' + work.note if work.note else ''}\n")
        outputs.commit()

    print(f"characterize: wrote {folder / (name + '.lib')} with {len(models)} cells", flush=True)
    left = [w for w in works if w.left_out and not w.rejected]
    print(f"characterize: {len(rejected)} arcs rejected and {len(left)} left out of the library, listed in {listing}", flush=True)
    print(f"characterize: {time.monotonic() - started:.0f} s", flush=True)
    return 0


def stored_tables(args: argparse.Namespace) -> tuple[dict, str]:
    """Read the tables that characterize wrote for the flavour and corner, with the hash of the very bytes read."""
    from wearpath.ageing import read_tables

    path = Path(args.build) / "tables" / args.corner / f"{args.flavour}.json"
    if not path.exists():
        raise InputError(
            f"{path}: no tables of {args.flavour} at {args.corner} in this build; run wearpath characterize "
            f"--flavour {args.flavour} --corner {args.corner} first"
        )
    record, digest = read_tables(path)
    if (record["flavour"], record["corner"]) != (args.flavour, args.corner):
        raise InputError(f"{path} holds {record['flavour']} at {record['corner']}, not {args.flavour} at {args.corner}")
    return record, digest


def aged_shifts(args: argparse.Namespace, record: dict, header) -> tuple:
    """Read the stress file and lifetime, and give each age's shifts, refusing a shift that reaches the supply."""
    from wearpath import ageing
    from wearpath.stress import parse_lifetime, read_stress

    stress = read_stress(args.stress)
    seconds = parse_lifetime(args.lifetime)
    models = ageing.polarity_models(record)
    supply_mv = header.voltage * 1000.0
    ages = {name: ageing.age_shifts(name, models, stress, seconds, supply_mv) for name in ageing.AGES}
    return stress, seconds, ages


@contextmanager
def check_lock(folder: Path):
    """Hold the check folder's lock, waiting for another check into the same folder to end."""
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / ".check.lock").open("a+") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "another run"
            print(f"sensitivity: waiting for the check that {holder} is making in {folder}", flush=True)
            fcntl.flock(handle, fcntl.LOCK_EX)
            print("sensitivity: the other check has ended, so this one starts", flush=True)
        handle.seek(0)
        handle.truncate()
        handle.write(f"process {os.getpid()}\n")
        handle.flush()
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def sensitivity(args: argparse.Namespace) -> int:
    """Check alpha and beta, and each age at its own shifts, against ngspice at points that no grid simulated."""
    from wearpath import sensitivity as check
    from wearpath.characterize import Characterizer
    from wearpath.kit import Kit
    from wearpath.ngspice import Runner

    # Refuse every input before anything runs or is written
    started = time.monotonic()
    build = Path(args.build)
    kit = Kit(args.kit)
    record, _ = stored_tables(args)
    stress, seconds, ages = aged_shifts(args, record, kit.header(args.corner))
    rows = pending_rows(args.pending) if args.pending else []
    prepare_build(build)

    # Read the tables again under the check's lock, and keep the hash of the very bytes that the check reads
    folder = build / "sensitivity" / args.corner / args.flavour
    with check_lock(folder / "check"):
        record, digest = stored_tables(args)
        stress, seconds, ages = aged_shifts(args, record, kit.header(args.corner))
        shown = ", ".join(f"{name} ({shifts.nmos_mv:.4g}, {shifts.pmos_mv:.4g}) mV" for name, shifts in ages.items())
        print(f"sensitivity: {args.flavour}, {args.corner}, tables {digest[:12]}, ages {shown}", flush=True)

        # Simulate the check points
        with Runner(build, args.jobs) as runner:
            characterizer = Characterizer(kit, args.flavour, args.corner, runner, build)
            comparisons = check.SensitivityCheck(characterizer, record, ages).run_all()
        summary = check.summarise(comparisons)
        missed = check.misses(summary)
        unlisted = check.unlisted(missed, rows)

        # Write the comparisons, the result, the listing and the checked sensitivity tables as one set
        result = {
            "stress": str(args.stress),
            "stress_sha256": stress.sha256,
            "lifetime": args.lifetime,
            "lifetime_s": seconds,
            "tables_sha256": digest,
            "shifts_mv": {name: [shifts.nmos_mv, shifts.pmos_mv] for name, shifts in ages.items()},
            "arcs": summary,
            "sensitivity_misses": missed[check.SENSITIVITY],
            "left_out": {name: missed[name] for name in ages},
        }
        tables = check.table_rows(record, set(missed[check.SENSITIVITY]))
        with output_lock(build), OutputSet(build) as outputs:
            for stale in folder.glob("*.csv"):
                outputs.remove(stale)
            for cell_name, cell_rows in tables.items():
                check.write_table_rows(cell_rows, outputs.path(folder / f"{cell_name}.csv"))
            check.write_comparisons(comparisons, outputs.path(folder / "check" / "comparisons.csv"))
            outputs.path(folder / "check" / "result.json").write_text(json.dumps(result, indent=1) + "\n")
            outputs.path(folder / "check" / "left_out.txt").write_text(
                "".join(f"{key}  {why}\n" for key, why in check.listing(missed))
            )
            outputs.commit()

    # Report each arc's worst comparison in each group, then every miss
    for key, entry in summary.items():
        shares = ", ".join(f"{name} {entry[name]['worst']['ratio']:.2f}" for name in check.GROUPS)
        print(f"sensitivity: {key} worst share of the bound: {shares}", flush=True)
    failed = [c for c in comparisons if not c.passed]
    for c in failed:
        print(
            f"sensitivity: miss {c.cell} {c.arc} {c.when or 'any state'} {c.table} at {c.slew:g} ns, {c.load:g} pF, "
            f"{c.pair} ({c.dvn_mv:.4g}, {c.dvp_mv:.4g}) mV: model {c.model_ps:.3f} ps, simulated {c.simulated_ps:.3f} ps, "
            f"error {c.error_ps:+.3f} ps against {c.allowed_ps:.3f} ps",
            flush=True,
        )
    for key, why in missed[check.SENSITIVITY].items():
        print(f"sensitivity: {key} is left out of the sensitivity tables: {why}", flush=True)
    for name in ages:
        for cell_name, why in check.left_out_cells(missed[name]).items():
            print(f"sensitivity: {cell_name} is left out of the {name} library: {why}", flush=True)
    met = sum(key not in missed[check.SENSITIVITY] for key in summary)
    print(
        f"sensitivity: {len(comparisons)} comparisons, {len(failed)} missed; {met} of {len(summary)} arcs meet the "
        f"joint-shift acceptance; cells left out: "
        + ", ".join(f"{name} {len(check.left_out_cells(missed[name]))}" for name in ages),
        flush=True,
    )
    print(f"sensitivity: wrote {folder / 'check' / 'comparisons.csv'}", flush=True)
    print(f"sensitivity: {time.monotonic() - started:.0f} s", flush=True)
    for row in unlisted:
        where = args.pending or "a pending list (no --pending given)"
        name, key = row[len("arc:"):].split("/", 1)
        judged = "the joint-shift acceptance" if name == check.SENSITIVITY else f"the check at the {name} shifts"
        print(f"sensitivity: FAIL {key} misses {judged} and {row} is not in {where}", flush=True)
    return 1 if unlisted else 0


def pending_rows(path: str) -> list[tuple[str, str]]:
    """Read the pending list, refusing one that cannot be read."""
    from wearpath.pending import PendingError, read_rows

    try:
        return read_rows(Path(path))
    except PendingError as problem:
        raise InputError(str(problem)) from None


def age(args: argparse.Namespace) -> int:
    """Write the nbti, pbti and bti libraries, their derates and the aged netlists from the checked tables."""
    from wearpath import ageing
    from wearpath import sensitivity as check
    from wearpath.kit import Kit
    from wearpath.liberty import write_library

    build = Path(args.build)
    kit = Kit(args.kit)
    header = kit.header(args.corner)
    prepare_build(build)
    name = f"wearpath_{args.flavour}"
    command = (
        f"wearpath age --stress {shlex.quote(str(args.stress))} --lifetime {shlex.quote(args.lifetime)} "
        f"--flavour {args.flavour} --corner {args.corner}"
    )

    # Read the tables and the check under the output lock, so that no run writes them meanwhile
    with output_lock(build), OutputSet(build) as outputs:
        record, digest = stored_tables(args)
        stress, seconds, ages = aged_shifts(args, record, header)
        result = check.read_result(build / "sensitivity" / args.corner / args.flavour / "check" / "result.json")
        if (result["stress_sha256"], result["lifetime_s"]) != (stress.sha256, seconds):
            raise InputError("the sensitivity check was run on another stress file or lifetime; run wearpath sensitivity first")
        if result["tables_sha256"] != digest:
            raise InputError("the sensitivity check read other tables than those in the build; run wearpath sensitivity first")

        # Stage each age's library, derates and netlists
        for age_name, shifts in ages.items():
            left = check.left_out_cells(result["left_out"][age_name])
            comments = (
                f"Stress file SHA-256 {stress.sha256}, lifetime {args.lifetime} ({seconds:.6g} s)",
                f"Age {age_name}: NMOS shifted by {shifts.nmos_mv:.6g} mV, PMOS by {shifts.pmos_mv:.6g} mV",
            )
            kept = [cell for cell in record["cells"] if cell["name"] not in left]
            if not kept:
                raise SimulationError(f"every cell is left out of {age_name}, so no library was written")
            cells = ageing.cell_models(record, shifts, {cell["name"] for cell in kept})
            folder = build / "lib" / age_name / args.corner
            write_library(outputs.path(folder / f"{name}.lib"), name, header, cells, command, comments)
            derates = ageing.derate_rows(record, shifts, {cell["name"] for cell in kept})
            ageing.write_derates(derates, outputs.path(folder / f"derates_{args.flavour}.csv"))
            negative = sum(row["change_ps"] < 0.0 for row in derates)
            print(
                f"age: {age_name} NMOS {shifts.nmos_mv:.4g} mV, PMOS {shifts.pmos_mv:.4g} mV: {len(cells)} cells, "
                f"{len(derates)} table points, {negative} negative derates",
                flush=True,
            )
            for cell_name, why in left.items():
                print(f"age: {cell_name} is left out of {age_name}: {why}", flush=True)

            # Write every cell's netlist with its gate sources at the age's shifts
            netlists = build / "aged" / f"{args.corner}_{age_name}"
            for stale in netlists.glob("*.sp"):
                outputs.remove(stale)
            for cell_record in record["cells"]:
                cell = kit.cell(cell_record["cell"], args.corner)
                title = (
                    f"{cell_record['name']} aged {age_name} at {args.corner}, generated by wearpath age",
                    f"stress file SHA-256 {stress.sha256}, lifetime {args.lifetime}",
                )
                text = ageing.aged_netlist(cell, args.flavour, shifts, title)
                outputs.path(netlists / f"{cell_record['name']}.sp").write_text(text)

        # Put every age in place as one set
        outputs.commit()
    for age_name in ages:
        print(f"age: wrote {build / 'lib' / age_name / args.corner / (name + '.lib')}", flush=True)
    return 0


def vth(args: argparse.Namespace) -> int:
    """Check that the gate sources move each device's threshold by the step."""
    from wearpath import vth as vth_module

    prepare_build(Path(args.build))
    return vth_module.main(args)


def parser() -> Parser:
    """Describe the command line."""
    command = Parser(
        prog="wearpath",
        description="Characterise sky130_fd_sc_hd cells fresh and aged by BTI with ngspice, and write Liberty.",
    )
    add_shared(command, "")
    stages = command.add_subparsers(dest="stage", metavar="STAGE", required=True)

    step = stages.add_parser("characterize", help=characterize.__doc__, description=characterize.__doc__)
    add_shared(step, "stage_")
    step.add_argument(
        "--cells", nargs="+", metavar="CELL", required=True, help="cells to characterise by short name, such as inv_1"
    )
    add_place(step)
    step.set_defaults(run=characterize)

    for name, run in (("sensitivity", sensitivity), ("age", age)):
        step = stages.add_parser(name, help=run.__doc__, description=run.__doc__)
        add_shared(step, "stage_")
        step.add_argument("--stress", metavar="FILE", required=True, help="the stress file (TOML)")
        step.add_argument(
            "--lifetime", metavar="TIME", required=True, help="the lifetime with its unit, as in 10y, 1000h or 3600s"
        )
        add_place(step)
        step.set_defaults(run=run)
        if name == "sensitivity":
            step.add_argument(
                "--pending", metavar="FILE",
                help="the pending list, which must name each arc that the check leaves out (signoff/pending)",
            )

    step = stages.add_parser("vth", help=vth.__doc__, description=vth.__doc__)
    add_shared(step, "stage_")
    add_place(step)
    step.set_defaults(run=vth)
    return command


def parse(argv: list[str] | None = None) -> argparse.Namespace:
    """Parse a command line into one stage and its options."""
    args = parser().parse_args(argv)
    merge_shared(args)
    return args


def run_stage(args: argparse.Namespace) -> int:
    """Run one parsed stage, and give 0 on success, 1 for a failed simulation and 2 for a refused input."""
    try:
        return args.run(args)
    except InputError as problem:
        print(f"wearpath: {problem}", file=sys.stderr)
        return 2
    except SimulationError as problem:
        print(f"wearpath: simulation failed: {problem}", file=sys.stderr)
        return 1
    except OSError as problem:
        print(f"wearpath: {problem.strerror or problem}: {problem.filename}", file=sys.stderr)
        return 1


@interrupts.command("wearpath", "cached none of them")
def main(argv: list[str] | None = None) -> int:
    """Run one stage under the shared signal handler, and give its exit code."""
    try:
        args = parse(argv)
    except InputError as problem:
        print(f"wearpath: {problem}", file=sys.stderr)
        return 2
    return run_stage(args)


if __name__ == "__main__":
    sys.exit(main())
