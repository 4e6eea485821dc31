# Toric command line

import argparse
import sys
import time
from pathlib import Path

from toric import kit
from toric.spice import runner
from toric.spice.pool import Pool, default_jobs

FIRST_PAIR = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hdll__inv_2"]


def characterize(arguments):
    from toric.liberty.characterize import Characterizer
    from toric.liberty.functions import FunctionError, function_of
    from toric.liberty.writer import write_liberty

    known = kit.load_corners()
    for name in arguments.corner:
        if name not in known:
            raise kit.KitError(f"unknown corner {name!r}; the limits file has {', '.join(known)}")
    for cell in arguments.cells:
        function_of(cell)

    build = Path(arguments.build)
    pool = Pool(arguments.jobs, build=build, quiet=arguments.quiet)
    command = "toric characterize --corner {} --cells {}".format(
        " ".join(arguments.corner), " ".join(arguments.cells))
    rows = []
    started = time.monotonic()
    try:
        for name in arguments.corner:
            characterizer = Characterizer(known[name], pool=pool, build=build)
            for cell in arguments.cells:
                result = characterizer.characterize(cell)
                path = write_liberty(result, arguments.out, command) if result.met else None
                rows.append((result, path))
    finally:
        pool.close()

    # print the summary table
    print(f"{'cell':28} {'corner':14} {'arcs':>4} {'states':>6} {'grid':>7} {'between %':>9} "
          f"{'transients':>10} {'seconds':>8}  file")
    for result, path in rows:
        states = sum(len(arc.states) for arc in result.arcs)
        grid = f"{len(result.slews)}x{len(result.loads)}"
        print(f"{result.cell:28} {result.corner.name:14} {len(result.arcs):>4} {states:>6} {grid:>7} "
              f"{result.worst_between:>9.3f} {result.transients:>10} {result.seconds:>8.1f}  "
              f"{path or 'not written: the check between points misses'}")
    print("worst error between points, per table:")
    for result, _ in rows:
        for name, error in sorted(result.between.items()):
            print(f"  {result.cell:28} {name:30} {error:.3f} %")
    total = sum(result.transients for result, _ in rows)
    print(f"total: {total} transients in {time.monotonic() - started:.1f} s on {pool.jobs} workers")
    missed = [result.cell for result, path in rows if path is None]
    if missed:
        print(f"toric: error: {len(missed)} cells miss the check between points and were not written: "
              f"{', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


def build_parser():
    parser = argparse.ArgumentParser(prog="toric", description="Stage delay of sky130 drivers into RC nets")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterize", help="characterise drivers into one Liberty file per cell and corner")
    command.add_argument("--cells", nargs="+", default=FIRST_PAIR, help="full kit cell names")
    command.add_argument("--corner", nargs="+", default=["tt_025C_1v80"], help="corner names of the limits file")
    command.add_argument("--out", default="libs", help="folder that receives CORNER/CELL.lib")
    command.add_argument("--build", default=str(runner.BUILD), help="run folders, cache and netlists")
    command.add_argument("--jobs", type=int, default=default_jobs(), help="ngspice runs at once")
    command.add_argument("--quiet", action="store_true", help="no progress lines")
    command.set_defaults(handler=characterize)
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kit.KitError, runner.SpiceError, ValueError) as error:
        print(f"toric: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
