"""wearpath command line"""

from __future__ import annotations

import argparse
import fcntl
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
