# Held-out stage bench

import fnmatch
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from toric.kit import ROOT, Corner
from toric.net.network import NetError
from toric.net.stagefile import read_stage
from toric.spice import runner
from toric.spice.pool import Pool, WorkerError
from toric.stage import check
from toric.stage.compare import floor_seconds
from toric.stage.delay import compute
from toric.corners import WideBracket
from toric.stage.models import models_at
from toric.verify.films import BenchError, check_package, environment
from toric.verify.pending import PendingError, read_rows

HELDOUT = ROOT / "tests" / "cases" / "heldout"
PENDING = ROOT / "signoff" / "pending"


def corner_from_environment():
    """The corner that signoff gives the bench: its name, process, supply and temperature."""
    name = environment("SIGNOFF_CORNER")
    process = environment("SIGNOFF_PROCESS")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {os.environ.get('SIGNOFF_VDD')!r} or SIGNOFF_TEMP "
                         f"{os.environ.get('SIGNOFF_TEMP')!r} is not a number") from None
    return Corner(name, process, vdd, temperature)


def held_out_stages(folder=HELDOUT):
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise BenchError(f"no stage files in {folder}")
    return [read_stage(path) for path in paths]


def listed(key, rows):
    """Whether a pending row's key, * allowed in its fields, covers key."""
    return any(fnmatch.fnmatchcase(key, pattern) for _, pattern, _ in rows)


@dataclass(frozen=True)
class Miss:
    """A WideBracket as a worker hands it back: its pending keys and its message."""
    keys: tuple
    text: str

    def __str__(self):
        return self.text


def compute_stage(stage, corner, models, folder):
    """compute() of one stage, or the Miss of a stage whose tables would span more than the ladder allows."""
    # Give each process its own folder, because direct film runs off the tables' temperatures share one run folder
    try:
        return compute(stage, corner, models.libs, models=models, build_folder=Path(folder) / f"p{os.getpid()}")
    except WideBracket as error:
        return Miss(error.keys, str(error))


def computed(stages, corner, models, folder, pending, pool=None):
    """Results of the stages that can be computed, and (stage, Miss) of those that stand as listed misses.

    With a pool the stages are computed on its worker processes, else in this one. A stage whose tables
    would span more than the ladder allows is a miss only where every corner that its cell lacks stands
    in the pending list; otherwise the bench fails."""
    if pool is None:
        outcomes = [compute_stage(stage, corner, models, folder) for stage in stages]
    else:
        def in_worker(stage, _):
            try:
                return pool.in_process(compute_stage, stage, corner, models, folder)
            except WorkerError as error:
                raise BenchError(f"stage {stage.name} ({stage.path}) failed in its worker: {error}") from error

        outcomes = pool.map(in_worker, stages, label="toric stages")

    # Sort out the listed misses
    rows = None
    results, misses = [], []
    for stage, outcome in zip(stages, outcomes):
        if not isinstance(outcome, Miss):
            results.append(outcome)
            continue
        if rows is None:
            try:
                rows = read_rows(pending)
            except PendingError as problem:
                raise BenchError(f"{stage.name}: {outcome}, and {problem}") from None
        unlisted = [key for key in outcome.keys if not listed(key, rows)]
        if unlisted:
            raise BenchError(f"{stage.name}: {outcome}; {', '.join(unlisted)} is not in {pending}") from None
        misses.append((stage, outcome))
    return results, misses


def main():
    started = time.monotonic()
    check_package()
    corner = corner_from_environment()
    header = Path(environment("SIGNOFF_HEADER"))
    folder = Path(environment("SIGNOFF_DIR"))
    if not header.is_file():
        raise BenchError(f"SIGNOFF_HEADER {header} is missing")

    # Take the driver and sink tables of this corner, or of two tt corners at another temperature
    models = models_at(corner, ROOT / "libs")
    print(f"stage bench at {corner.name}, {corner.temp:g} C: driver and sink tables from {models.label} "
          f"(weights {models.weights_text}), film tables at {corner.temp:g} C", file=sys.stderr)

    # Compute every held-out stage at this corner on the pool's workers, leaving out those whose cells miss a
    # ladder corner, then run the gate's reference with signoff's header on the same workers
    stages = held_out_stages()
    pool = Pool(build=folder, quiet=False, processes=True)
    try:
        results, misses = computed(stages, corner, models, folder, PENDING, pool)
        for stage, error in misses:
            print(f"stage bench: {stage.name} is a listed miss under {', '.join(error.keys)}: {error}",
                  file=sys.stderr)
        if not results:
            raise BenchError(f"every stage at {corner.name}, {corner.temp:g} C is a listed miss, so nothing was "
                             f"judged")
        toric_seconds = time.monotonic() - started
        compute_seconds = sum(result.seconds for result in results)
        print(f"stage bench at {corner.name}: {len(results)} stages computed in {toric_seconds:.2f} s, {len(misses)} "
              f"listed misses, {compute_seconds:.1f} s of compute on {pool.jobs} workers", file=sys.stderr)

        values, runs = check.run(results, corner, header, pool, folder, modes=("caps",),
                                 temperature_from_header=True)
    finally:
        pool.close()

    # Judge every sink
    floor = floor_seconds()
    (delay, delay_at), (slew, slew_at) = check.figures(results, values, floor)
    delays, slews = check.errors(results, values)
    for item in delays:
        print(f"  delay {item.label}: toric {item.value * 1e12:.3f} ps, ngspice {item.reference * 1e12:.3f} ps, "
              f"{item.percent:.3f} %", file=sys.stderr)
    for item in slews:
        print(f"  slew {item.label}: toric {item.value * 1e12:.3f} ps, ngspice {item.reference * 1e12:.3f} ps, "
              f"{item.percent:.3f} %", file=sys.stderr)
    run = runs["caps"]
    print(f"stage bench at {corner.name}: {len(delays)} sinks of {len(results)} stages, {len(run.groups)} sessions, "
          f"{run.transients} transients, {run.seconds:.1f} s of references on {pool.jobs} workers, "
          f"{time.monotonic() - started:.1f} s in all", file=sys.stderr)
    for name, figure, where in (("delay", delay, delay_at), ("slew", slew, slew_at)):
        text = where.label if where else f"every sink within {floor * 1e12:g} ps"
        print(f"worst {name}: {figure:.4f} % at {text}", file=sys.stderr)
    print(f"stage_delay_error_pct = {delay:.6g}")
    print(f"stage_slew_error_pct = {slew:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, NetError, runner.SpiceError) as error:
        # Show where a stage failed in a worker, since its traceback stayed in that process
        if isinstance(error.__cause__, WorkerError) and error.__cause__.trace:
            print(error.__cause__.trace, end="", file=sys.stderr)
        print(f"stage bench: error: {error}", file=sys.stderr)
        sys.exit(1)
