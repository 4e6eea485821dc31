# Stage speed: Toric against its ngspice reference

import argparse
import statistics
import sys
import tempfile
import time
from pathlib import Path

from toric import kit
from toric.kit import ROOT
from toric.net.network import NetError
from toric.net.stagefile import read_stage
from toric.spice.header import write_header
from toric.spice.pool import Pool
from toric.stage import check
from toric.stage.delay import compute
from toric.stage.models import models_at

CASES = ROOT / "tests" / "cases"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m toric.verify.stage_speed",
                                     description="time per stage of Toric and of the gate's ngspice reference")
    parser.add_argument("--corner", default="tt_025C_1v80")
    chosen = parser.add_mutually_exclusive_group()
    chosen.add_argument("--set", default="heldout", choices=("heldout", "tune"))
    chosen.add_argument("--stages", nargs="+", type=Path, metavar="FILE", help="stage files to time instead of a set")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (Toric itself uses one core)")
    parser.add_argument("--toric-only", action="store_true", help="time Toric alone and run no reference")
    arguments = parser.parse_args(argv)

    corner = kit.corner(arguments.corner)
    if arguments.stages:
        paths = arguments.stages
        label = f"the stage file {paths[0]}" if len(paths) == 1 else f"the stage files {paths[0]} to {paths[-1]}"
    else:
        paths = sorted((CASES / arguments.set).glob("*.toml"))
        label = f"tests/cases/{arguments.set}"
        if not paths:
            print(f"stage speed: no stage files in {CASES / arguments.set}", file=sys.stderr)
            return 1
    try:
        stages = [read_stage(path) for path in paths]
    except NetError as error:
        print(f"stage speed: {error}", file=sys.stderr)
        return 1

    # Time Toric on every stage, all on one choice of models as the bench and toric stage take them. Each
    # stage is computed once, because a second compute of a stage finds work of the first in the drive
    # objects that the models keep, and runs several times faster.
    count = len(stages)
    started = time.perf_counter()
    models = models_at(corner, ROOT / "libs")
    results, seconds = [], {}
    for number, stage in enumerate(stages, 1):
        begun = time.perf_counter()
        results.append(compute(stage, corner, ROOT / "libs", models=models))
        seconds[stage.name] = time.perf_counter() - begun
        progress(number, count, started)
    toric_seconds = time.perf_counter() - started
    median = statistics.median(seconds.values())
    slowest = max(seconds, key=seconds.get)

    print(f"{count} stages of {label} at {corner.name}")
    print(f"toric: {toric_seconds / count * 1e3:.2f} ms per stage ({toric_seconds:.2f} s in all, one core)")
    print(f"toric median: {median * 1e3:.2f} ms per stage, each stage timed alone in this one process on one core "
          f"(fastest {min(seconds.values()) * 1e3:.2f} ms, slowest {seconds[slowest] * 1e3:.2f} ms at {slowest})")
    if arguments.toric_only:
        print("reference: not run (--toric-only)")
        return 0

    # Time the reference from an empty cache
    with tempfile.TemporaryDirectory(prefix="toric_speed_") as folder:
        build = Path(folder)
        header = write_header(corner.process, build / "headers")
        pool = Pool(arguments.jobs, build=build, quiet=True)
        try:
            started = time.perf_counter()
            _, runs = check.run(results, corner, header, pool, build, modes=("caps",))
            reference_seconds = time.perf_counter() - started
        finally:
            pool.close()

    run = runs["caps"]
    print(f"reference: {reference_seconds / count * 1e3:.1f} ms per stage ({reference_seconds:.1f} s in all, "
          f"{len(run.groups)} sessions, {run.transients} transients, {arguments.jobs} ngspice at once)")
    print(f"ratio: the reference takes {reference_seconds / toric_seconds:.2f} times as long as Toric")
    return 0


def progress(done, count, started):
    if done % 20 == 0 or done == count:
        print(f"  toric: {done}/{count} stages, {time.perf_counter() - started:.1f} s", file=sys.stderr, flush=True)


if __name__ == "__main__":
    sys.exit(main())
