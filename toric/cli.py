# Toric command line

import argparse
import os
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from toric import kit
from toric.films.table import DATA, TableError
from toric.liberty.netlist import NetlistError
from toric.spice import runner
from toric.spice.pool import Pool, default_jobs

FIRST_PAIR = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hdll__inv_2"]


def characterize(arguments):
    from toric.liberty.characterize import AXIS_CORNER, Characterizer, axes_of, characterize_cell
    from toric.stage.fitfile import model_files
    from toric.liberty.drive import describe, write_drive
    from toric.liberty.inner import write_inner
    from toric.liberty.functions import function_of
    from toric.liberty.writer import write_liberty

    known = kit.load_corners()
    if arguments.corner == ["all"]:
        arguments.corner = list(known)
    if arguments.cells == ["all"]:
        arguments.cells = kit.load_cells()
    for name in arguments.corner:
        if name not in known:
            raise kit.KitError(f"unknown corner {name!r}; the configuration has {', '.join(known)}")
    for cell in arguments.cells:
        function_of(cell)

    # A cell's corners share one grid, so a run that grows it must not leave older files of other corners
    if AXIS_CORNER in arguments.corner:
        for cell in arguments.cells:
            stale = [Path(arguments.out) / name / f"{cell}.lib" for name in known if name not in arguments.corner]
            stale = [path for path in stale if path.is_file()]
            if stale:
                raise kit.KitError(f"{cell}: {stale[0]} shares the grid that this run grows at {AXIS_CORNER}; "
                                   f"characterise every corner of the cell together (--corner all) or write to "
                                   f"another --out")

    build = Path(arguments.build)
    pool = Pool(arguments.jobs, build=build, quiet=arguments.quiet)
    started = time.monotonic()
    # Run the cells side by side on the one pool. Every corner of a cell shares the grid that the axis
    # corner grows, and a miss between points at any corner grows it for all of them, so the tables
    # interpolate in temperature point by point; a run without the axis corner reads its grid from
    # the axis corner's file
    order = sorted(dict.fromkeys(arguments.corner), key=lambda name: name != AXIS_CORNER)
    characterizers = {name: Characterizer(known[name], pool=pool, build=build) for name in order}
    corners_text = "all" if set(order) == set(known) else " ".join(order)

    def one_cell(cell):
        axes = None
        if AXIS_CORNER not in order:
            source = Path(arguments.out) / AXIS_CORNER / f"{cell}.lib"
            if not source.is_file():
                raise kit.KitError(f"{cell} takes its grid from {source}, which does not exist; "
                                   f"characterise {AXIS_CORNER} first")
            axes = axes_of(source, cell)
        results = characterize_cell(cell, characterizers, axes)

        done = []
        for result in results:
            path = None
            if result.met:
                # name the command that rebuilds this one cell
                command = f"toric characterize --corner {corners_text} --cells {cell}"
                path = write_liberty(result, arguments.out, command)
                write_drive(result, arguments.out, command)
                if result.stage is not None:
                    write_inner(result, arguments.out, command)
            done.append((result, path))
        return done

    # Close the ngspice pool on the first failure, so that the other cells stop at their next sessions
    rows = []
    cells = ThreadPoolExecutor(max_workers=len(arguments.cells))
    try:
        futures = [cells.submit(one_cell, cell) for cell in arguments.cells]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception()]
        if failed:
            pool.close()
            raise failed[0].exception()
        for future in futures:
            rows += future.result()
    finally:
        pool.close()
        cells.shutdown(cancel_futures=True)
    rows.sort(key=lambda row: order.index(row[0].corner.name))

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

    # print the drive at mid-swing
    print("output current at mid-swing, with the input at 0 V and at vdd (positive charges the output):")
    print(f"  {'cell':28} {'corner':14} {'state':36} {'at 0 V mA':>10} {'at vdd mA':>10}")
    for result, _ in rows:
        for key, surface in result.drive.items():
            at_low, at_high = surface.mid_swing()
            print(f"  {result.cell:28} {result.corner.name:14} {describe(*key):36} {at_low * 1e3:>10.4f} "
                  f"{at_high * 1e3:>10.4f}")

    transients = sum(result.transients for result, _ in rows)
    dc_sessions = sum(result.dc_sessions for result, _ in rows)
    print(f"total: {transients} transients and {dc_sessions} DC sessions in {time.monotonic() - started:.1f} s "
          f"on {pool.jobs} workers")
    missed = [result.cell for result, path in rows if path is None]
    if missed:
        print(f"toric: error: {len(missed)} cells miss the check between points and were not written: "
              f"{', '.join(missed)}", file=sys.stderr)
        return 1

    # Fit each written cell's source to its tables; a cell whose model misses them at a corner is left out there
    out = Path(arguments.out)
    command = f"toric fit --corner {corners_text} --cells CELL"
    left_out = fit_cells(arguments.cells, order, out, pool.jobs, command, arguments.quiet)
    for cell, corner, _ in left_out:
        for path in model_files(out / corner / f"{cell}.lib"):
            path.unlink()
        print(f"toric: {cell} at {corner} is left out: its files there are removed", file=sys.stderr)
    return 1 if left_out else 0


def fit(arguments):
    known = kit.load_corners()
    corners = list(known) if arguments.corner == ["all"] else arguments.corner
    cells = kit.load_cells() if arguments.cells == ["all"] else arguments.cells
    for name in corners:
        if name not in known:
            raise kit.KitError(f"unknown corner {name!r}; the configuration has {', '.join(known)}")
    command = f"toric fit --corner {'all' if corners == list(known) else ' '.join(corners)} --cells CELL"
    return 1 if fit_cells(cells, corners, Path(arguments.libs), arguments.jobs, command, arguments.quiet) else 0


def fit_cells(cells, corners, libs, jobs, command, quiet=False):
    """Fit every cell at every corner beside its Liberty in libs.

    Prints a row per cell and corner, and returns (cell, corner, Error) of each whose model misses its
    tables, whose fit file is not written and any older one removed."""
    from toric.stage.fitfile import fit_path, write_fit
    from toric.stage.fitting import LIMIT

    started = time.monotonic()
    tasks = [(cell, corner) for cell in cells for corner in corners]
    for cell, corner in tasks:
        path = libs / corner / f"{cell}.lib"
        if not path.is_file():
            raise kit.KitError(f"{cell} has no Liberty at {corner} ({path} is missing)")
    results = run_fits(tasks, libs, jobs, quiet)

    print(f"{'cell':28} {'corner':14} {'split':>5} {'worst %':>8} {'seconds':>8}  file")
    missed = []
    for cell, corner in tasks:
        result = results[(cell, corner)]
        library_path = libs / corner / f"{cell}.lib"
        if result.holds:
            path = write_fit(result, library_path, command.replace("CELL", cell))
        else:
            fit_path(library_path).unlink(missing_ok=True)
            missed.append((cell, corner, result.worst))
            path = "not written: the model misses its table"
        print(f"{cell:28} {corner:14} {result.split:>5} {100 * result.worst.value:>8.3f} {result.seconds:>8.1f}  "
              f"{path}")
    for cell, corner, error in missed:
        print(f"toric: {cell} at {corner} misses {LIMIT:.1%}, worst {error.value:.3%}: {error.text}", file=sys.stderr)
    print(f"total: {len(tasks)} fits in {time.monotonic() - started:.1f} s on {min(jobs, len(tasks))} workers")
    return missed


def run_fits(tasks, libs, jobs, quiet):
    """CellFit of each (cell, corner), on worker processes of one thread each."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor, as_completed

    from toric.net.network import NetError
    from toric.stage.fitfile import model_files
    from toric.stage.fitting import fit_cell

    results = {}
    started = time.monotonic()
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks))), mp_context=context,
                             initializer=single_thread) as workers:
        # Start the cells with an inner stage first, the largest first, since their fits take longest, so that
        # no long fit is left to run alone at the end
        def cost(task):
            files = model_files(libs / task[1] / f"{task[0]}.lib")
            return (not any(path.name.endswith(".inner.csv") for path in files),
                    -sum(path.stat().st_size for path in files))

        order = sorted(tasks, key=cost)
        futures = {workers.submit(fit_cell, libs / corner / f"{cell}.lib", cell, corner): (cell, corner)
                   for cell, corner in order}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                try:
                    results[futures[future]] = future.result()
                except NetError as error:
                    cell, corner = futures[future]
                    raise NetError(f"fit of {cell} at {corner}: {error}") from None
                if not quiet:
                    cell, corner = futures[future]
                    print(f"  fits: {done}/{len(tasks)} done ({cell} at {corner}), {time.monotonic() - started:.1f} s",
                          file=sys.stderr, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def single_thread():
    os.environ["OMP_NUM_THREADS"] = "1"


def films(arguments):
    from toric.films import catalog
    from toric.films.measure import jobs_for, measure, values_at, write_job
    from toric.films.table import COLUMNS

    for process in arguments.process:
        if process not in catalog.PROCESSES:
            raise kit.KitError(f"unknown process {process!r}; film tables are made for {', '.join(catalog.PROCESSES)}")
    jobs = jobs_for(arguments.process, arguments.only)
    build = Path(arguments.build)
    if arguments.report:
        from toric.report.films import write_report
        report, plot = write_report(arguments.out, arguments.report_out, build / "reports" / "film_drift.png",
                                    run_dir=build / "runs" / "report", build=build)
        print(f"wrote {report} and {plot}")
        return 0

    pool = Pool(arguments.jobs, build=build, quiet=arguments.quiet)
    started = time.monotonic()
    try:
        if arguments.temp is not None:
            # values at given temperatures: interpolated inside the grid, a direct run outside it
            results = pool.map(lambda job, run_dir: values_at(job, arguments.temp, run_dir, build, arguments.out),
                               jobs, label="tables")
            for index, temperature in enumerate(arguments.temp):
                for job, rows in zip(jobs, results):
                    row, extrapolated = rows[index]
                    source = "direct run, EXTRAPOLATION of the models" if extrapolated else "interpolated table"
                    cells = "  ".join(f"{column} {row[column]:.6e}" for column in COLUMNS[job.kind])
                    print(f"{job.label:32} {temperature:>7g} C  {cells}  ({source})")
            return 0
        simulated = []
        tables = pool.map(lambda job, run_dir: measure(job, catalog.GRID, run_dir, build,
                                                       on_run=lambda: simulated.append(1)),
                          jobs, label="sessions")
    finally:
        pool.close()
    seconds = time.monotonic() - started
    reference = catalog.GRID.index(catalog.REFERENCE)
    print(f"{'table':32} {'R at 27 C, ohm':>14} {'Rend, ohm':>10} {'-40 C %':>8} {'125 C %':>8} {'C per um, fF':>12}  file")
    for job, table in zip(jobs, tables):
        path = write_job(job, table, arguments.out)
        column = COLUMNS[job.kind][0]
        values = table.values[column]
        if job.kind == "mim":
            print(f"{job.label:32} {'':>14} {'':>10} {'':>8} {'':>8} {values[reference] * 1e15:>12.4f}  {path}")
            continue
        cap = table.values[COLUMNS[job.kind][2]][reference] * 1e15
        cold = (values[0] / values[reference] - 1) * 100
        hot = (values[-1] / values[reference] - 1) * 100
        print(f"{job.label:32} {values[reference]:>14.4f} {table.values['rend_ohm'][reference]:>10.3f} "
              f"{cold:>8.3f} {hot:>8.3f} {cap:>12.5f}  {path}")
    print(f"total: {len(jobs)} sessions of {len(catalog.GRID)} temperatures each ({len(simulated)} simulated, "
          f"{len(jobs) - len(simulated)} from the cache) in {seconds:.1f} s on {pool.jobs} workers")
    return 0


def stage(arguments):
    from toric.net.stagefile import read_stage
    from toric.spice.header import write_header
    from toric.stage import check
    from toric.stage.compare import floor_seconds
    from toric.stage.delay import compute
    from toric.stage.models import models_at

    known = kit.load_corners()
    if arguments.corner not in known:
        raise kit.KitError(f"unknown corner {arguments.corner!r}; the configuration has {', '.join(known)}")
    corner = known[arguments.corner]
    if arguments.temp is not None:
        corner = kit.Corner(corner.name, corner.process, corner.vdd, arguments.temp)

    # Read and compute every stage before any simulation, all on one choice of models
    stages = [read_stage(path) for path in arguments.stages]
    models = models_at(corner, Path(arguments.libs))
    results = [compute(each, corner, arguments.libs, arguments.tables, models=models, build_folder=arguments.build)
               for each in stages]

    values = None
    if arguments.check:
        build = Path(arguments.build)
        pool = Pool(arguments.jobs, build=build, quiet=arguments.quiet)
        try:
            header = write_header(corner.process, build / "headers")
            values, runs = check.run(results, corner, header, pool, build)
        finally:
            pool.close()

    for result in results:
        print_stage(result, values)
    if values is not None:
        floor = floor_seconds()
        (delay, delay_at), (slew, slew_at) = check.figures(results, values, floor)
        print(f"worst delay error {delay:.3f} %{' at ' + delay_at.label if delay_at else ''}; "
              f"worst slew error {slew:.3f} %{' at ' + slew_at.label if slew_at else ''} "
              f"(errors of {floor * 1e12:g} ps or less are not judged)")
        for mode, run in runs.items():
            print(f"reference {mode}: {len(run.groups)} sessions, {run.transients} transients, {run.seconds:.1f} s")
    return 0


def print_stage(result, values=None):
    """One line for the stage, then one row per sink."""
    from toric.net import build
    from toric.stage.compare import signed_percent
    stage, pi = result.stage, result.pi
    ps = 1e12
    print(f"stage {stage.name}: {stage.driver} {stage.input_pin} {stage.input_edge}, input slew {stage.slew_ns:g} ns, "
          f"{result.corner.name} at {result.temperature:g} C")
    source = result.source
    print(f"  pi model: near {pi.near * 1e15:.3f} fF, R {pi.resistance:.1f} ohm, far {pi.far * 1e15:.3f} fF; "
          f"total C {result.total_capacitance * 1e15:.3f} fF")
    if source.own_capacitance:
        element = (f"inner node waveform stretched to {source.ramp * ps:.2f} ps from {source.t0 * ps:.2f} ps into the "
                   f"output stage's own current surface, with {source.own_capacitance * 1e15:.3f} fF of its own")
    else:
        element = (f"source ramp {source.ramp * ps:.2f} ps from {source.t0 * ps:.2f} ps into the cell's own output "
                   f"current surface")
    print(f"  method: Ceff of the whole net {result.ceff * 1e15:.3f} fF after {result.ceff_steps} evaluations; Liberty at Ceff "
          f"{result.driver.delay * ps:.2f} ps, slew {result.driver.slew * ps:.2f} ps; {element}; net integrated in time")
    if result.models is not None:
        print(f"  driver tables: {result.models_label} (weights {result.models_weights})")
    if result.extrapolated:
        print(f"  flag: EXTRAPOLATION of the models at {result.temperature:g} C")
    if build.outside_grid(result.temperature):
        print(f"  film, wire and MIM values from direct ngspice runs at {result.temperature:g} C, outside their "
              f"tables, an EXTRAPOLATION of the models")
    for flag in result.flags:
        print(f"  flag: {flag}")
    heading = (f"  {'sink':8} {'cell/pin':28} {'edge':4} {'toric d':>9} {'toric s':>9} {'2pole d':>9} {'2pole s':>9} "
               f"{'d2m d':>9} {'d2m s':>9} {'elmore d':>9} {'elmore s':>9}")
    if values is not None:
        heading += f" {'spice d':>9} {'spice s':>9} {'err d %':>8} {'err s %':>8} {'cells d':>9} {'cells s':>9} {'err d %':>8}"
    print(heading + "  (ps)")
    for row in result.rows:
        figures = [row.toric, row.two_pole, row.d2m, row.elmore]
        line = f"  {row.node:8} {row.cell + '/' + row.pin:28} {row.edge:4} " + " ".join(
            f"{figure.delay * ps:>9.2f} {figure.slew * ps:>9.2f}" for figure in figures)
        if values is not None:
            delay, slew = values["caps"][stage.name][row.node]
            real_delay, real_slew = values["cells"][stage.name][row.node]
            line += (f" {delay * ps:>9.2f} {slew * ps:>9.2f} {signed_percent(row.toric.delay, delay):>8.2f} "
                     f"{signed_percent(row.toric.slew, slew):>8.2f} {real_delay * ps:>9.2f} {real_slew * ps:>9.2f} "
                     f"{signed_percent(row.toric.delay, real_delay):>8.2f}")
        if row.two_pole.method != "two-pole":
            line += f"  ({row.two_pole.method})"
        for flag in row.flags:
            line += f"  flag: {flag}"
        print(line)


def build_parser():
    parser = argparse.ArgumentParser(prog="toric", description="Stage delay of sky130 drivers into RC nets")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterize", help="characterise drivers into one Liberty file per cell and corner")
    command.add_argument("--cells", nargs="+", default=FIRST_PAIR,
                         help="full kit cell names, or all for the limits file's fourteen")
    command.add_argument("--corner", nargs="+", default=["tt_025C_1v80"],
                         help="corner names of the limits file, or all")
    command.add_argument("--out", default="libs", help="folder that receives CORNER/CELL.lib")
    command.add_argument("--build", default=str(runner.BUILD), help="run folders, cache and netlists")
    command.add_argument("--jobs", type=int, default=default_jobs(), help="ngspice runs at once")
    command.add_argument("--quiet", action="store_true", help="no progress lines")
    command.set_defaults(handler=characterize)

    command = commands.add_parser("fit", help="fit every driver model's source to its Liberty, beside the Liberty")
    command.add_argument("--cells", nargs="+", default=FIRST_PAIR,
                         help="full kit cell names, or all for the limits file's fourteen")
    command.add_argument("--corner", nargs="+", default=["all"], help="corner names of the configuration, or all")
    command.add_argument("--libs", default=str(kit.ROOT / "libs"), help="folder of CORNER/CELL.lib")
    command.add_argument("--jobs", type=int, default=default_jobs(), help="fits at once, one process each")
    command.add_argument("--quiet", action="store_true", help="no progress lines")
    command.set_defaults(handler=fit)

    command = commands.add_parser("films", help="film, wire and MIM tables over temperature (use case 2)")
    command.add_argument("--process", nargs="+", default=["tt", "ss", "ff"], help="processes to tabulate")
    command.add_argument("--only", nargs="+", help="some films, wire layers (li, m1) or sky130_fd_pr__cap_mim_m3_1")
    command.add_argument("--out", default=str(DATA), help="folder of PROCESS/NAME_wW.csv tables")
    command.add_argument("--temp", nargs="+", type=float,
                         help="print the values at these temperatures instead; outside -40 to 125 C by a direct run")
    command.add_argument("--report", action="store_true", help="write the report from the tables in --out")
    command.add_argument("--report-out", default=str(kit.ROOT / "reports" / "films.md"), help="where --report writes")
    command.add_argument("--build", default=str(runner.BUILD), help="run folders and cache")
    command.add_argument("--jobs", type=int, default=default_jobs(), help="ngspice runs at once")
    command.add_argument("--quiet", action="store_true", help="no progress lines")
    command.set_defaults(handler=films)

    command = commands.add_parser("stage", help="delay and slew at every sink of a stage (use case 1)")
    command.add_argument("stages", nargs="+", help="stage files (TOML)")
    command.add_argument("--corner", default="tt_025C_1v80", help="corner of the limits file")
    command.add_argument("--temp", type=float,
                         help="temperature in C, default the corner's own; tt tables are interpolated between corners")
    command.add_argument("--check", action="store_true", help="also run both ngspice references and print the errors")
    command.add_argument("--libs", default=str(kit.ROOT / "libs"), help="folder of CORNER/CELL.lib")
    command.add_argument("--tables", default=str(DATA), help="folder of the film tables")
    command.add_argument("--build", default=str(runner.BUILD), help="run folders and cache")
    command.add_argument("--jobs", type=int, default=default_jobs(), help="ngspice runs at once")
    command.add_argument("--quiet", action="store_true", help="no progress lines")
    command.set_defaults(handler=stage)
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kit.KitError, runner.SpiceError, NetlistError, ValueError, KeyError, TableError) as error:
        # NetError is a ValueError, so a bad net or stage lands here with its file and line
        print(f"toric: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
