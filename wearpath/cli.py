"""wearpath command line"""

from __future__ import annotations

import argparse
import fcntl
import json
import shlex
import signal
import sys
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

from wearpath.kit import InputError
from wearpath.ngspice import CHILDREN, Interrupted, SimulationError, available_cores

# Name the options of both command and stage
SHARED_OPTIONS = ("kit", "build", "jobs")
DEFAULTS = {"kit": "sky130A", "build": "build"}


class Parser(argparse.ArgumentParser):
    """An argument parser that refuses in one line."""

    def error(self, message: str) -> None:
        print(f"wearpath: {message}", file=sys.stderr)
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
    parser.add_argument("--kit", dest=f"{prefix}kit", default=argparse.SUPPRESS, help="process kit under $PDK_ROOT (sky130A)")
    parser.add_argument("--build", dest=f"{prefix}build", default=argparse.SUPPRESS, help="build folder (build)")
    parser.add_argument(
        "--jobs", dest=f"{prefix}jobs", type=job_count, default=argparse.SUPPRESS,
        help="ngspice workers (the cores that this process may use)",
    )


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
    """Characterise cells fresh and write their Liberty and sensitivity tables."""
    from wearpath.characterize import Characterizer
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
        models, works = characterizer.characterize(args.cells)
    for cell_name, reason in characterizer.left_out.items():
        print(f"characterize: {cell_name} is not in the library: {reason}", flush=True)
    if not models:
        raise SimulationError("no cell could be modelled, so no library was written")

    # Write the outputs as one set
    folder = build / "lib" / "fresh" / args.corner
    name = f"wearpath_{args.flavour}"
    prefix = flavour(args.flavour)["prefix"]
    command = f"wearpath characterize --flavour {args.flavour} --corner {args.corner} --cells " + " ".join(
        shlex.quote(c) for c in args.cells
    )
    rejected = [w for w in works if w.rejected]
    listing = folder / f"rejected_{args.flavour}.txt"
    report = folder / f"grids_{args.flavour}.txt"
    sensitivity = build / "sensitivity" / args.corner / args.flavour
    tables = build / "tables" / args.corner / f"{args.flavour}.json"
    with output_lock(build):
        write_library(folder / f"{name}.lib", name, characterizer.header, models, command)

        # Replace this flavour's samples and sensitivity tables
        for stale in (folder / "cells").glob(f"{prefix}*.lib"):
            stale.unlink()
        for stale in sensitivity.glob("*.csv"):
            stale.unlink()
        for model in models:
            write_library(folder / "cells" / f"{model.name}.lib", name, characterizer.header, [model], command)
        characterizer.write_sensitivity(works, sensitivity)
        characterizer.write_tables(works, tables, command)

        # List rejected arcs in the pending list's form
        listing.write_text(
            "".join(f"arc:{w.cell.name}/{w.arc.related_pin}-{w.arc.output}  {w.rejected}\n" for w in rejected)
        )

        # Summarise the grids
        with report.open("w") as stream:
            for work in works:
                state = "rejected" if work.rejected else f"{len(work.slews)}x{len(work.loads)} after {work.rounds} rounds"
                stream.write(f"{work.label}: {state}{'; ' + work.note if work.note else ''}\n")

    print(f"characterize: wrote {folder / (name + '.lib')} with {len(models)} cells", flush=True)
    print(f"characterize: {len(rejected)} arcs rejected, listed in {listing}", flush=True)
    print(f"characterize: {time.monotonic() - started:.0f} s", flush=True)
    return 0


def stored_tables(args: argparse.Namespace) -> tuple[Path, dict]:
    """Read the tables that characterize wrote for the flavour and corner."""
    from wearpath.ageing import read_tables

    path = Path(args.build) / "tables" / args.corner / f"{args.flavour}.json"
    record = read_tables(path)
    if (record["flavour"], record["corner"]) != (args.flavour, args.corner):
        raise InputError(f"{path} holds {record['flavour']} at {record['corner']}, not {args.flavour} at {args.corner}")
    return path, record


def sensitivity(args: argparse.Namespace) -> int:
    """Check alpha and beta against ngspice at points that no grid or centre simulated."""
    from wearpath import sensitivity as check
    from wearpath.ageing import age_shifts, polarity_models
    from wearpath.characterize import Characterizer
    from wearpath.kit import Kit
    from wearpath.ngspice import Runner
    from wearpath.stress import parse_lifetime, read_stress

    # Read the inputs before anything runs
    started = time.monotonic()
    stress = read_stress(args.stress)
    seconds = parse_lifetime(args.lifetime)
    build = Path(args.build)
    tables_path, record = stored_tables(args)
    run = age_shifts("bti", polarity_models(record), stress, seconds)
    rows = pending_rows(args.pending) if args.pending else []
    print(f"sensitivity: {args.flavour}, {args.corner}, run's shifts {run.nmos_mv:.4g} mV NMOS and {run.pmos_mv:.4g} mV PMOS", flush=True)

    # Simulate the check points
    kit = Kit(args.kit)
    prepare_build(build)
    with Runner(build, args.jobs) as runner:
        characterizer = Characterizer(kit, args.flavour, args.corner, runner, build)
        comparisons = check.SensitivityCheck(characterizer, record, run).run_all()
    summary = check.summarise(comparisons)

    # Leave out each arc that misses, and fail on each that the pending list does not name
    left_out = check.left_out(summary)
    unlisted = check.unlisted(left_out, rows)

    # Write the table, the result and the left-out listing as one set
    folder = build / "sensitivity" / args.corner / args.flavour / "check"
    result = {
        "stress": str(args.stress),
        "stress_sha256": stress.sha256,
        "lifetime": args.lifetime,
        "lifetime_s": seconds,
        "tables_sha256": check.sha256(tables_path),
        "run_mv": [run.nmos_mv, run.pmos_mv],
        "arcs": summary,
        "left_out": left_out,
    }
    with output_lock(build):
        check.write_comparisons(comparisons, folder / "comparisons.csv")
        (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        (folder / "left_out.txt").write_text("".join(f"arc:aged/{key}  {reason}\n" for key, reason in left_out.items()))

    # Report each arc, then every miss
    for key, entry in summary.items():
        worst = entry["worst"]
        print(
            f"sensitivity: {key} worst {worst['error_ps']:+.3f} ps on {worst['simulated_ps']:.3f} ps "
            f"({worst['ratio']:.2f} of its bound) at {worst['pair']}",
            flush=True,
        )
    missed = [c for c in comparisons if not c.passed]
    for c in missed:
        print(
            f"sensitivity: miss {c.cell} {c.arc} {c.when or 'any state'} {c.table} at {c.slew:g} ns, {c.load:g} pF, "
            f"({c.dvn_mv:.4g}, {c.dvp_mv:.4g}) mV: model {c.model_ps:.3f} ps, simulated {c.simulated_ps:.3f} ps, "
            f"error {c.error_ps:+.3f} ps against {c.allowed_ps:.3f} ps",
            flush=True,
        )
    for key, reason in left_out.items():
        print(f"sensitivity: {key} is left out of the aged libraries: {reason}", flush=True)
    print(
        f"sensitivity: {len(comparisons)} comparisons, {len(missed)} missed, "
        f"{len(left_out)} arcs left out of the aged libraries",
        flush=True,
    )
    print(f"sensitivity: wrote {folder / 'comparisons.csv'}", flush=True)
    print(f"sensitivity: {time.monotonic() - started:.0f} s", flush=True)
    for key in unlisted:
        where = args.pending or "a pending list (no --pending given)"
        print(f"sensitivity: FAIL {key} misses the check and arc:aged/{key} is not in {where}", flush=True)
    if unlisted:
        return 1
    return 0


def pending_rows(path: str) -> list[tuple[str, str]]:
    """Read the pending list, refusing one that cannot be read."""
    from wearpath.pending import PendingError, read_rows

    try:
        return read_rows(Path(path))
    except PendingError as problem:
        raise InputError(str(problem)) from None


def age(args: argparse.Namespace) -> int:
    """Write the nbti, pbti and bti libraries, their derates and the aged netlists from the stored tables."""
    from wearpath import ageing
    from wearpath import sensitivity as check
    from wearpath.kit import Kit
    from wearpath.liberty import write_library
    from wearpath.stress import parse_lifetime, read_stress

    # Read the inputs, and the sensitivity check of the same stress, lifetime and tables
    stress = read_stress(args.stress)
    seconds = parse_lifetime(args.lifetime)
    build = Path(args.build)
    tables_path, record = stored_tables(args)
    models = ageing.polarity_models(record)
    result = check.read_result(build / "sensitivity" / args.corner / args.flavour / "check" / "result.json")
    made = (result["stress_sha256"], result["lifetime_s"], result["tables_sha256"])
    if made != (stress.sha256, seconds, check.sha256(tables_path)):
        raise InputError("the sensitivity check was run on another stress file, lifetime or tables; run wearpath sensitivity first")
    left_out = set(result["left_out"])
    kit = Kit(args.kit)
    header = kit.header(args.corner)
    prepare_build(build)

    # Write each age's library, derates and netlists
    name = f"wearpath_{args.flavour}"
    command = (
        f"wearpath age --stress {shlex.quote(str(args.stress))} --lifetime {shlex.quote(args.lifetime)} "
        f"--flavour {args.flavour} --corner {args.corner}"
    )
    with output_lock(build):
        for age_name in ageing.AGES:
            shifts = ageing.age_shifts(age_name, models, stress, seconds)
            comments = (
                f"Stress file SHA-256 {stress.sha256}, lifetime {args.lifetime} ({seconds:.6g} s)",
                f"Age {age_name}: NMOS shifted by {shifts.nmos_mv:.6g} mV, PMOS by {shifts.pmos_mv:.6g} mV",
            )
            cells = []
            for cell_record in record["cells"]:
                model = ageing.cell_model(record, cell_record, shifts, left_out)
                if model is None:
                    print(f"age: {cell_record['name']} has no arc left in {age_name}, so it is left out", flush=True)
                else:
                    cells.append(model)
            if not cells:
                raise SimulationError(f"every cell lost its arcs in {age_name}, so no library was written")
            folder = build / "lib" / age_name / args.corner
            write_library(folder / f"{name}.lib", name, header, cells, command, comments)
            rows = ageing.derate_rows(record, shifts, left_out)
            ageing.write_derates(rows, folder / f"derates_{args.flavour}.csv")
            negative = sum(row["change_ps"] < 0.0 for row in rows)
            print(
                f"age: {age_name} NMOS {shifts.nmos_mv:.4g} mV, PMOS {shifts.pmos_mv:.4g} mV: wrote {folder / (name + '.lib')} "
                f"with {len(cells)} cells, {len(rows)} table points, {negative} negative derates",
                flush=True,
            )

            # Write every cell's netlist with its gate sources at the age's shifts
            netlists = build / "aged" / f"{args.corner}_{age_name}"
            netlists.mkdir(parents=True, exist_ok=True)
            for cell_record in record["cells"]:
                cell = kit.cell(cell_record["cell"], args.corner)
                title = (
                    f"{cell_record['name']} aged {age_name} at {args.corner}, generated by wearpath age",
                    f"stress file SHA-256 {stress.sha256}, lifetime {args.lifetime}",
                )
                text = ageing.aged_netlist(cell, args.flavour, shifts, title)
                (netlists / f"{cell_record['name']}.sp").write_text(text)
    for key in sorted(left_out):
        print(f"age: {key} is left out of every aged library: {result['left_out'][key]}", flush=True)
    return 0


def vth(args: argparse.Namespace) -> int:
    """Check that the gate sources move each device's threshold by the step."""
    from wearpath import vth as vth_module

    prepare_build(Path(args.build))
    return vth_module.main(args)


def parser() -> Parser:
    """Describe the command line."""
    command = Parser(prog="wearpath", description=__doc__)
    add_shared(command, "")
    stages = command.add_subparsers(dest="stage", required=True)

    step = stages.add_parser("characterize", help=characterize.__doc__)
    add_shared(step, "stage_")
    step.add_argument("--cells", nargs="+", required=True)
    step.add_argument("--flavour", default="hvt")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.set_defaults(run=characterize)

    for name, run in (("sensitivity", sensitivity), ("age", age)):
        step = stages.add_parser(name, help=run.__doc__)
        add_shared(step, "stage_")
        step.add_argument("--stress", required=True, help="the stress file (TOML)")
        step.add_argument("--lifetime", required=True, help="the lifetime with its unit, as in 10y, 1000h or 3600s")
        step.add_argument("--flavour", default="hvt")
        step.add_argument("--corner", default="tt_025C_1v80")
        step.set_defaults(run=run)
        if name == "sensitivity":
            step.add_argument(
                "--pending", help="the pending list, which must name each arc that the check leaves out (signoff/pending)"
            )

    step = stages.add_parser("vth", help=vth.__doc__)
    add_shared(step, "stage_")
    step.add_argument("--flavour", default="hvt")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.set_defaults(run=vth)
    return command


def parse(argv: list[str] | None = None) -> argparse.Namespace:
    """Parse a command line into one stage and its options."""
    args = parser().parse_args(argv)
    merge_shared(args)
    return args


def stop(number: int, frame) -> None:
    """End every ngspice child at once and unwind the command."""
    if CHILDREN.stopping is not None:
        return
    raise Interrupted(number, CHILDREN.end_all(number))


def main(argv: list[str] | None = None) -> int:
    """Run one stage, and return 0 on success, 1 for a failed simulation and 2 for a refused input."""
    CHILDREN.reset()
    handlers = {number: signal.signal(number, stop) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        args = parse(argv)
        return args.run(args)
    except SystemExit as ended:
        return ended.code if isinstance(ended.code, int) else 0
    except InputError as problem:
        print(f"wearpath: {problem}", file=sys.stderr)
        return 2
    except SimulationError as problem:
        print(f"wearpath: simulation failed: {problem}", file=sys.stderr)
        return 1
    except Interrupted as problem:
        runs = "run" if problem.ended == 1 else "runs"
        print(f"wearpath: {problem}; ended {problem.ended} ngspice {runs} and cached none of them", file=sys.stderr)
        return 128 + problem.number
    except OSError as problem:
        print(f"wearpath: {problem.strerror or problem}: {problem.filename}", file=sys.stderr)
        return 1
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


if __name__ == "__main__":
    sys.exit(main())
