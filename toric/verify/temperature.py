# Driver tables in temperature against direct runs

import argparse
import math
import shlex
import subprocess
import sys
import time
import tomllib
import traceback
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from toric import kit
from toric.liberty import arcs, functions, netlist
from toric.liberty.characterize import AXIS_CORNER, Characterizer, axes_of, conditional
from toric.liberty.reader import TABLE_NAMES, LibertyError, Table, read_library
from toric.net.network import NetError
from toric.spice import deck, runner
from toric.spice.pool import Pool
from toric.corners import ladder, liberty_path
from toric.stage.models import models_at, same_grid, weighted_table

PROGRAM = "python -m toric.verify.temperature"
TARGET = "make temperature-check"
PS_PER_NS = 1e3
TIME_UNIT = "1ns"
LOAD_UNIT = (1.0, "pf")
WEIGHT_TOLERANCE = 1e-12


class CheckError(Exception):
    pass


ERRORS = (CheckError, NetError, LibertyError, kit.KitError, runner.SpiceError, deck.DeckError,
          netlist.NetlistError, OSError, ValueError)


def midpoints(corners=None):
    """The middle of every interval of the tt ladder at the grid corner's supply, where linear weighting in
    temperature is furthest from its corners."""
    corners = kit.load_corners() if corners is None else corners
    if AXIS_CORNER not in corners:
        raise CheckError(f"the configuration has no corner {AXIS_CORNER}, whose supply the ladder is taken at")
    found = ladder(corners[AXIS_CORNER], corners)
    return [(low.temp + high.temp) / 2 for low, high in zip(found, found[1:])]


# Judging

@dataclass(frozen=True)
class Bound:
    """A point misses when its error is above both figures: percent of the direct value, and ps."""
    percent: float
    ps: float


def read_bound(path=kit.LIMITS):
    """arc_error_pct and arc_error_ps of the limits file."""
    try:
        limits = tomllib.loads(Path(path).read_text())["limits"]
        values = [limits["arc_error_pct"], limits["arc_error_ps"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: no readable arc_error_pct and arc_error_ps in [limits]: {error}") from error
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
            raise CheckError(f"{path}: [limits] arc_error_pct and arc_error_ps must be positive numbers, "
                             f"not {values[0]!r} and {values[1]!r}")
    return Bound(float(values[0]), float(values[1]))


@dataclass(frozen=True)
class Point:
    """One grid point: input slew in ns, load in pF, and the interpolated and direct values in ns."""
    slew: float
    load: float
    interpolated: float
    direct: float

    @property
    def error_ps(self):
        return (self.interpolated - self.direct) * PS_PER_NS

    @property
    def percent(self):
        """The error in % of the direct value's magnitude, signed as error_ps."""
        difference = self.interpolated - self.direct
        if self.direct == 0:
            return 0.0 if difference == 0 else math.copysign(math.inf, difference)
        return 100.0 * difference / abs(self.direct)


def misses(point, bound):
    return abs(point.error_ps) > bound.ps and abs(point.percent) > bound.percent


def worst(points):
    """The point of largest error in ps, by magnitude; the first of equals."""
    if not points:
        raise CheckError("no points to judge")
    return max(points, key=lambda point: abs(point.error_ps))


def worst_relative(points, bound):
    """The point of largest error in %, by magnitude, among those above the bound in ps, or None."""
    judged = [point for point in points if abs(point.error_ps) > bound.ps]
    return max(judged, key=lambda point: abs(point.percent)) if judged else None


def check_grid(first, second, where):
    try:
        same_grid(first, second, f"{where}:")
    except NetError as error:
        raise CheckError(str(error)) from None
    shape = (len(first.index_1), len(first.index_2))
    for table in (first, second):
        if np.shape(table.values) != shape:
            raise CheckError(f"{where}: values of shape {np.shape(table.values)} on a {shape[0]}x{shape[1]} grid")


def compare_tables(interpolated, direct, where):
    """Every grid point of two tables on one grid."""
    check_grid(interpolated, direct, where)
    return [Point(float(slew), float(load), float(interpolated.values[i, j]), float(direct.values[i, j]))
            for i, slew in enumerate(interpolated.index_1) for j, load in enumerate(interpolated.index_2)]


@dataclass(frozen=True)
class Row:
    """One table of one cell at one temperature."""
    cell: str
    pin: str
    when: str | None
    kind: str
    temperature: float
    parts: tuple
    count: int
    worst: Point
    relative: Point | None
    missing: int
    worst_miss: Point | None

    @property
    def table(self):
        return table_label(self.pin, self.when, self.kind)


def judge(cell, temperature, parts, key, interpolated, direct, bound):
    where = f"{cell} {table_label(*key)} at {temperature:g} C"
    points = compare_tables(interpolated, direct, where)
    missing = [point for point in points if misses(point, bound)]
    return Row(cell, *key, temperature, tuple(parts), len(points), worst(points), worst_relative(points, bound),
               len(missing), worst(missing) if missing else None)


def judge_cell(cell, temperature, interpolated, direct, bound):
    """A Row per table of the Liberty files, each of which the direct run must hold, and no other."""
    only_liberty = [table_label(*key) for key in interpolated.tables if key not in direct]
    only_direct = [table_label(*key) for key in direct if key not in interpolated.tables]
    if only_liberty or only_direct:
        raise CheckError(f"{cell} at {temperature:g} C: tables in the Liberty files only: "
                         f"{', '.join(only_liberty) or 'none'}; in the direct run only: {', '.join(only_direct) or 'none'}")
    return [judge(cell, temperature, interpolated.parts, key, table, direct[key], bound)
            for key, table in interpolated.tables.items()]


def table_label(pin, when, kind):
    return f"{pin}/{when or 'unconditional'}/{kind}"


# Tables from the Liberty files

@dataclass(frozen=True)
class Interpolated:
    parts: tuple    # (corner name, weight)
    tables: dict    # (pin, when, kind) -> Table


def liberty_tables(path, cell, corner):
    """Every delay and slew table of a cell's Liberty file, by (related pin, when, kind)."""
    library = read_library(path)
    if library.time_unit != TIME_UNIT or (library.capacitive_load_unit[0],
                                          library.capacitive_load_unit[1].lower()) != LOAD_UNIT:
        raise CheckError(f"{path}: time unit {library.time_unit} and load unit {library.capacitive_load_unit}, "
                         f"not {TIME_UNIT} and {LOAD_UNIT}")
    if library.nom_temperature != corner.temp or abs(library.nom_voltage - corner.vdd) > 1e-9:
        raise CheckError(f"{path}: nominal {library.nom_voltage:g} V and {library.nom_temperature:g} C, but "
                         f"{corner.name} is {corner.vdd:g} V and {corner.temp:g} C")
    tables = {}
    for pin in library.cell(cell).pins.values():
        for timing in pin.timings:
            for kind in TABLE_NAMES:
                key = (timing.related_pin, timing.when, kind)
                if key in tables:
                    raise CheckError(f"{path}: {cell} has two {table_label(*key)} tables")
                tables[key] = timing.table(kind)
    if not tables:
        raise CheckError(f"{path}: {cell} has no timing tables")
    return tables


def interpolated_tables(cell, temperature, libs, corners=None):
    """The tables of a cell weighted in temperature between ladder corners, as a stage at that temperature takes them."""
    corners = kit.load_corners() if corners is None else corners
    if AXIS_CORNER not in corners:
        raise CheckError(f"the configuration has no corner {AXIS_CORNER}")
    base = corners[AXIS_CORNER]
    models = models_at(kit.Corner(base.name, base.process, base.vdd, temperature), libs, corners)
    parts = tuple(models.parts_of(cell))
    if not parts or abs(math.fsum(weight for _, weight in parts) - 1) > WEIGHT_TOLERANCE:
        raise CheckError(f"{cell} at {temperature:g} C: weights {parts} do not sum to one")

    # Read every corner's file
    read = []
    for name, _ in parts:
        path = liberty_path(name, cell, libs)
        read.append((path, liberty_tables(path, cell, corners[name])))

    # Check that the files line up, then weight them
    first_path, first = read[0]
    for path, tables in read[1:]:
        if list(tables) != list(first):
            raise CheckError(f"{first_path} and {path}: the timing tables differ "
                             f"({', '.join(table_label(*key) for key in first)} against "
                             f"{', '.join(table_label(*key) for key in tables)})")
        for key, table in tables.items():
            check_grid(first[key], table, f"{first_path} and {path}: {table_label(*key)}")
    weights = [weight for _, weight in parts]
    return Interpolated(parts, {key: weighted_table([tables[key] for _, tables in read], weights) for key in first})


# Tables from a direct run

def arcs_of(cell):
    output, function = functions.function_of(cell)
    return arcs.enumerate_arcs(output, function)


def direct_tables(cell_arcs, tables, unconditional, slews, loads):
    """Grid tables of a direct run by (pin, when, kind), in the timing groups that the Liberty writer makes."""
    groups = {}
    for arc in cell_arcs:
        states = [(None, unconditional[arc.pin])]
        if conditional(arc):
            states += [(state.when or None, tables[(arc.pin, index)]) for index, state in enumerate(arc.states)]
        for when, kinds in states:
            if (arc.pin, when) in groups:
                raise CheckError(f"two timing groups of {arc.pin} with when {when!r}")
            groups[(arc.pin, when)] = kinds
    axes = (np.array(slews, dtype=float), np.array(loads, dtype=float))
    return {(pin, when, kind): Table(*axes, np.asarray(values, dtype=float))
            for (pin, when), kinds in groups.items() for kind, values in kinds.items()}


# Run

@dataclass
class Run:
    rows: list
    transients: int     # ngspice runs, so points found in the build folder's cache are not counted
    points: int
    seconds: float
    workers: int


def check_names(values, what):
    repeated = sorted({str(value) for value in values if list(values).count(value) > 1})
    if repeated:
        raise CheckError(f"{what} given more than once: {', '.join(repeated)}")


def measure(cells, temperatures, libs, build, jobs, bound, log):
    """Rows of every cell, table and temperature; every Liberty file is read before the first run."""
    started = time.monotonic()
    check_names(cells, "cells")
    check_names(temperatures, "temperatures")
    corners = kit.load_corners()

    # Read the grids and weight the tables first, so a missing or mismatched file stops the check at once
    axes = {cell: axes_of(liberty_path(AXIS_CORNER, cell, libs), cell) for cell in cells}
    interpolated = {}
    for cell in cells:
        for temperature in temperatures:
            found = interpolated_tables(cell, temperature, libs, corners)
            interpolated[(cell, temperature)] = found
            log(f"{cell} at {temperature:g} C: {parts_text(found.parts)}, {len(found.tables)} tables on the "
                f"{len(axes[cell][0])}x{len(axes[cell][1])} grid")

    # Run each grid directly at each temperature
    base = corners[AXIS_CORNER]
    rows = {}
    transients = points = 0
    pool = Pool(jobs, build=build)
    try:
        for temperature in temperatures:
            corner = kit.Corner(f"{base.process} at {temperature:g} C", base.process, base.vdd, temperature)
            characterizer = Characterizer(corner, pool=pool, build=build, log=log)
            for cell in cells:
                slews, loads = axes[cell]
                tables, unconditional = characterizer.grid_tables(cell, (slews, loads))
                direct = direct_tables(arcs_of(cell), tables, unconditional, slews, loads)
                found = judge_cell(cell, temperature, interpolated[(cell, temperature)], direct, bound)
                rows[(cell, temperature)] = found
                missing = sum(row.missing for row in found)
                log(f"{cell} at {temperature:g} C: worst {max(abs(row.worst.error_ps) for row in found):.3f} ps, "
                    f"{missing} points miss ({time.monotonic() - started:.0f} s)")
            transients += sum(characterizer.transients.values())
            points += len(characterizer.points)
    finally:
        pool.close()

    # Order rows by cell, table and temperature
    ordered = []
    for cell in cells:
        keys = [(row.pin, row.when, row.kind) for row in rows[(cell, temperatures[0])]]
        for temperature in temperatures[1:]:
            found = [(row.pin, row.when, row.kind) for row in rows[(cell, temperature)]]
            if sorted(found, key=str) != sorted(keys, key=str):
                raise CheckError(f"{cell}: the Liberty files at {temperatures[0]:g} C and {temperature:g} C hold "
                                 f"different tables")
        by_key = {(row.pin, row.when, row.kind, row.temperature): row
                  for temperature in temperatures for row in rows[(cell, temperature)]}
        ordered += [by_key[(*key, temperature)] for key in keys for temperature in temperatures]
    return Run(ordered, transients, points, time.monotonic() - started, pool.jobs)


# Output

def parts_text(parts):
    return ", ".join(f"{name} {weight:.6g}" for name, weight in parts)


def percent_text(point):
    return "none" if point is None else f"{point.percent:+.2f} %"


def row_text(row, bound):
    point = row.worst
    return (f"{row.cell} {row.table} at {row.temperature:g} C: {parts_text(row.parts)}; worst {point.error_ps:+.3f} ps "
            f"at {point.slew:g} ns, {point.load:g} pF ({point.interpolated * PS_PER_NS:.3f} against "
            f"{point.direct * PS_PER_NS:.3f} ps); worst above {bound.ps:g} ps {percent_text(row.relative)}; "
            f"{row.missing} of {row.count} points miss")


def miss_text(row):
    point = row.worst_miss
    return (f"{row.cell} {row.table} at {row.temperature:g} C misses at {row.missing} of {row.count} points; the "
            f"worst of them is {point.error_ps:+.3f} ps ({point.percent:+.2f} %) at {point.slew:g} ns and "
            f"{point.load:g} pF, {point.interpolated * PS_PER_NS:.3f} against {point.direct * PS_PER_NS:.3f} ps")


def summary_text(run, bound):
    missed = [row for row in run.rows if row.missing]
    return (f"temperature check: {len(run.rows)} tables judged, {len(missed)} miss {bound.percent:g} % or "
            f"{bound.ps:g} ps at {sum(row.missing for row in missed)} points; {run.transients} transients for "
            f"{run.points} direct points, {run.seconds:.1f} s, {run.workers} workers")


def commit_text(root=kit.ROOT):
    """The commit of the working tree, with "+ changes" where it differs from it."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "--no-optional-locks", "-C", str(root), "status", "--porcelain"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise CheckError(f"cannot name the git commit of {root}: {error}") from error
    return head + (" + changes" if status.strip() else "")


def cell_text(value):
    return str(value).replace("|", "\\|")


def table_row(cells):
    return "| " + " | ".join(cell_text(value) for value in cells) + " |"


def report_text(run, bound, stamp, commit, command):
    lines = [
        f"Generated by `{TARGET}`. Do not edit this file; rerun the target to change it.",
        "",
        "# Driver tables interpolated in temperature",
        "",
        f"Run at {stamp} on commit {commit} with `{command}`: {run.transients} transients for {run.points} direct "
        f"points (a point already in the build folder's cache is not run again) in {run.seconds:.0f} s on "
        f"{run.workers} workers.",
        "",
        "Every grid point of each delay and slew table of a driver, weighted linearly in temperature between the "
        "Liberty files of the tt corners that bracket the temperature, is compared with a direct ngspice run of "
        f"the driver at that temperature and at the same input slew and load. A point misses when its error is "
        f"above both {bound.percent:g} % of the direct value and {bound.ps:g} ps.",
    ]
    heading = ["Table", "Temperature (C)", "Corners and weights", "Worst error (ps)", "Input slew (ns)", "Load (pF)",
               "Interpolated (ps)", "Direct (ps)", f"Worst above {bound.ps:g} ps (%)", "Points missing"]
    cells = list(dict.fromkeys(row.cell for row in run.rows))
    for cell in cells:
        lines += ["", f"## {cell}", "", table_row(heading), table_row(["---"] * len(heading))]
        for row in run.rows:
            if row.cell != cell:
                continue
            point = row.worst
            relative = "none" if row.relative is None else f"{row.relative.percent:+.2f}"
            lines.append(table_row([row.table, f"{row.temperature:g}", parts_text(row.parts), f"{point.error_ps:+.3f}",
                                    f"{point.slew:g}", f"{point.load:g}", f"{point.interpolated * PS_PER_NS:.3f}",
                                    f"{point.direct * PS_PER_NS:.3f}", relative, f"{row.missing} of {row.count}"]))
    lines += ["", "## Misses", ""]
    missed = [row for row in run.rows if row.missing]
    lines += [f"- {miss_text(row)}." for row in missed]
    if not missed:
        lines.append("No table misses at any temperature.")
    return "\n".join(lines) + "\n"


def write_report(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text(text)
    temporary.replace(path)


# Command

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Measure driver tables interpolated in temperature "
                                                              "against direct ngspice runs at every grid point.")
    parser.add_argument("--cells", nargs="+", help="full kit cell names; default the limits file's fourteen")
    parser.add_argument("--temps", nargs="+", type=float,
                        help="temperatures in C; default the middle of every interval of the tt ladder")
    parser.add_argument("--libs", type=Path, default=Path("libs"))
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--report", type=Path)
    options = parser.parse_args(arguments)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    try:
        stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        commit = commit_text() if options.report else None
        bound = read_bound()
        cells = options.cells or kit.load_cells()
        temperatures = options.temps or midpoints()
        # Resolve the folders, since every ngspice run starts in a run folder of its own
        run = measure(cells, temperatures, options.libs.resolve(), options.build.resolve(), options.jobs, bound, log)
    except ERRORS as error:
        print(f"temperature check: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("temperature check: error: stopped on an unexpected exception", file=sys.stderr)
        return 2

    # Print every row, then the totals
    for row in run.rows:
        print(row_text(row, bound))
    for row in run.rows:
        if row.missing:
            print(f"miss: {miss_text(row)}")
    print(summary_text(run, bound))
    if options.report:
        command = " ".join([PROGRAM, shlex.join(arguments)]).strip()
        try:
            write_report(options.report, report_text(run, bound, stamp, commit, command))
        except OSError as error:
            print(f"temperature check: error: {error}", file=sys.stderr)
            return 2
        print(f"report written to {options.report}")
    return 1 if any(row.missing for row in run.rows) else 0


if __name__ == "__main__":
    sys.exit(main())
