"""wearpath command line"""

from __future__ import annotations

import argparse
import os
import shlex
import sys
import time
from pathlib import Path

from wearpath.kit import KitError
from wearpath.ngspice import SimulationError


def characterize(args: argparse.Namespace) -> int:
    """Characterise cells fresh and write their Liberty and sensitivity tables."""
    from wearpath.characterize import Characterizer
    from wearpath.kit import Kit
    from wearpath.liberty import write_library
    from wearpath.ngspice import Runner

    started = time.monotonic()
    build = Path(args.build)
    kit = Kit(args.kit)
    runner = Runner(build, args.jobs)
    characterizer = Characterizer(kit, args.flavour, args.corner, runner, build)
    models, works = characterizer.characterize(args.cells)

    # Write the library, one sample per cell, and the sensitivity tables.
    folder = build / "lib" / "fresh" / args.corner
    name = f"wearpath_{args.flavour}"
    command = f"wearpath characterize --flavour {args.flavour} --corner {args.corner} --cells " + " ".join(
        shlex.quote(c) for c in args.cells
    )
    write_library(folder / f"{name}.lib", name, characterizer.header, models, command)
    for stale in (folder / "cells").glob("*.lib"):
        stale.unlink()
    for model in models:
        write_library(folder / "cells" / f"{model.name}.lib", name, characterizer.header, [model], command)
    characterizer.write_sensitivity(works, build / "sensitivity" / args.corner / args.flavour)

    # List rejected arcs in the pending list's form; a cell left out shows in signoff as missing.
    rejected = [w for w in works if w.rejected]
    for cell_name, reason in characterizer.left_out.items():
        print(f"characterize: {cell_name} is not in the library: {reason}", flush=True)
    listing = folder / f"rejected_{args.flavour}.txt"
    listing.write_text(
        "".join(f"arc:{w.cell.name}/{w.arc.related_pin}-{w.arc.output}  {w.rejected}\n" for w in rejected)
    )

    # Summarise the grids.
    report = folder / f"grids_{args.flavour}.txt"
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

    return vth_module.main(args)


def main(argv: list[str] | None = None) -> int:
    """Parse the command line and run one stage."""
    parser = argparse.ArgumentParser(prog="wearpath", description=__doc__)
    parser.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice workers")
    stages = parser.add_subparsers(dest="stage", required=True)

    step = stages.add_parser("characterize", help=characterize.__doc__)
    step.add_argument("--cells", nargs="+", required=True)
    step.add_argument("--flavour", default="hvt")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--jobs", type=int, default=os.cpu_count())
    step.set_defaults(run=characterize)

    step = stages.add_parser("vth", help=vth.__doc__)
    step.add_argument("--flavour", default="hvt")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--jobs", type=int, default=os.cpu_count())
    step.set_defaults(run=vth)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except KitError as problem:
        print(f"wearpath: {problem}", file=sys.stderr)
        return 2
    except SimulationError as problem:
        print(f"wearpath: simulation failed: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
