# hd/hdll pair report

import argparse
import hashlib
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from toric import kit
from toric.liberty.functions import BASE_FUNCTIONS, LIBRARIES
from toric.liberty.reader import THRESHOLD_NAMES, LibertyError, read_library

PROGRAM = "python -m toric.report.pairs"
HD, HDLL = LIBRARIES
QUANTITIES = (("delay", ("cell_rise", "cell_fall")), ("slew", ("rise_transition", "fall_transition")))
RANKINGS = ("%", "ps")
# A difference is given in percent of the hd value, or of this where the hd value is smaller
FLOOR_PS = 40.0
TIME_UNITS_PS = {"ps": 1.0, "ns": 1e3, "us": 1e6}
LOAD_UNITS_FF = {"ff": 1.0, "pf": 1e3}


class PairError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """One grid point of one table pair; difference is hdll minus hd."""
    hd_ps: float
    hdll_ps: float
    output: str
    related_pin: str
    when: str | None
    table: str
    slew_ps: float
    load_ff: float

    @property
    def difference_ps(self):
        return self.hdll_ps - self.hd_ps

    @property
    def percent(self):
        # Take the magnitude of hd, but never less than FLOOR_PS, as a table error is judged (5 % or 2 ps);
        # the sign always says which cell is larger
        return 100.0 * self.difference_ps / max(abs(self.hd_ps), FLOOR_PS)


@dataclass(frozen=True)
class Source:
    path: Path
    header: str
    command: str
    digest: str


@dataclass(frozen=True)
class Comparison:
    base: str
    corner: str
    largest: dict        # (quantity, ranking) -> Point
    groups: tuple        # (output, related pin, when) compared
    one_sided: tuple     # (library, output, related pin, when) held by one cell only
    points: int


@dataclass(frozen=True)
class Missing:
    base: str
    corner: str
    paths: tuple


# Files and units

def cell_name(library, base):
    return f"{library}__{base}"


def liberty_path(libs, corner, library, base):
    return Path(libs) / corner / f"{cell_name(library, base)}.lib"


def read_source(path):
    """The generator's header of a Liberty file, with a digest of the text it was taken from."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise PairError(f"{path}: cannot read: {error}") from error
    text = data.decode("utf-8", errors="replace")

    # Take the opening comment, which names the generator and its command
    if not text.startswith("/*") or "*/" not in text:
        raise PairError(f"{path}: no generator header comment at the top of the file")
    lines = [line.strip() for line in text[2:text.index("*/")].splitlines()]
    commands = [line.removeprefix("Command:").strip() for line in lines if line.startswith("Command:")]
    if not lines[0] or len(commands) != 1 or not commands[0]:
        raise PairError(f"{path}: the header comment does not name its generator and one command")
    return Source(path, lines[0], commands[0], hashlib.sha256(data).hexdigest())


def read_pair_file(path):
    source = read_source(path)
    library = read_library(path)

    # Refuse a file that was rewritten between the two reads, since a rebuild may be running
    if hashlib.sha256(path.read_bytes()).hexdigest() != source.digest:
        raise PairError(f"{path}: changed while it was read; rerun the report")
    return source, library


def time_scale(library):
    """Picoseconds per time unit of a library."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", library.time_unit, re.IGNORECASE)
    if not match:
        raise PairError(f"{library.path}: time_unit {library.time_unit!r} is not a number of ps, ns or us")
    return float(match.group(1)) * TIME_UNITS_PS[match.group(2).lower()]


def load_scale(library):
    """Femtofarads per capacitive load unit of a library."""
    value, unit = library.capacitive_load_unit
    if unit.lower() not in LOAD_UNITS_FF:
        raise PairError(f"{library.path}: capacitive_load_unit unit {unit!r} is neither ff nor pf")
    return value * LOAD_UNITS_FF[unit.lower()]


# Comparison

def common_axis(first, second, where):
    """Index points of both grids inside the overlap of both axes."""
    low = max(first[0], second[0])
    high = min(first[-1], second[-1])
    if low > high:
        raise PairError(f"{where}: the axes {first.tolist()} and {second.tolist()} do not overlap")
    points = np.unique(np.concatenate([first, second]))
    return points[(points >= low) & (points <= high)]


def table_points(hd_table, hdll_table, hd_scales, hdll_scales, group, table, where):
    """Both tables looked up on the common grid, in ps against ps and fF."""
    hd_time, hd_load = hd_scales
    hdll_time, hdll_load = hdll_scales
    slews = common_axis(hd_table.index_1 * hd_time, hdll_table.index_1 * hdll_time, f"{where} input slew")
    loads = common_axis(hd_table.index_2 * hd_load, hdll_table.index_2 * hdll_load, f"{where} load")
    output, related_pin, when = group
    for slew in slews:
        for load in loads:
            hd_value = hd_table.lookup(slew / hd_time, load / hd_load) * hd_time
            hdll_value = hdll_table.lookup(slew / hdll_time, load / hdll_load) * hdll_time
            yield Point(hd_value, hdll_value, output, related_pin, when, table, float(slew), float(load))


def larger(candidate, best, ranking):
    """Whether a point beats the best so far in magnitude; a tie keeps the first found."""
    if ranking == "%":
        return best is None or abs(candidate.percent) > abs(best.percent)
    return best is None or abs(candidate.difference_ps) > abs(best.difference_ps)


def group_keys(cell, output):
    keys = []
    for timing in cell.pin(output).timings:
        key = (timing.related_pin, timing.when)
        if key not in keys:
            keys.append(key)
    return keys


def output_pins(cell):
    return [name for name, pin in cell.pins.items() if pin.direction == "output"]


def check_conditions(hd_library, hdll_library, corner):
    for library in (hd_library, hdll_library):
        if library.nom_voltage != corner.vdd or library.nom_temperature != corner.temp:
            raise PairError(
                f"{library.path}: nominal {library.nom_voltage:g} V and {library.nom_temperature:g} C, "
                f"but {corner.name} is {corner.vdd:g} V and {corner.temp:g} C")
    for name in THRESHOLD_NAMES:
        if getattr(hd_library, name) != getattr(hdll_library, name):
            raise PairError(
                f"{hd_library.path} and {hdll_library.path}: {name} is {getattr(hd_library, name):g} "
                f"and {getattr(hdll_library, name):g}, so their tables do not measure the same thing")


def matched_groups(hd_cell, hdll_cell, where):
    """Timing groups of both cells: every unconditional group, and each conditional group both hold."""
    hd_outputs = output_pins(hd_cell)
    if not hd_outputs or sorted(hd_outputs) != sorted(output_pins(hdll_cell)):
        raise PairError(
            f"{where}: output pins {hd_outputs} and {output_pins(hdll_cell)} differ or are absent")

    groups = []
    one_sided = []
    for output in hd_outputs:
        hd_keys = group_keys(hd_cell, output)
        hdll_keys = group_keys(hdll_cell, output)
        if not hd_keys:
            raise PairError(f"{where}: pin {output} has no timing groups")

        # Require the unconditional groups on both sides
        hd_plain = {related for related, when in hd_keys if when is None}
        hdll_plain = {related for related, when in hdll_keys if when is None}
        if hd_plain != hdll_plain:
            raise PairError(
                f"{where}: pin {output} has unconditional groups from {sorted(hd_plain)} in "
                f"{hd_cell.name} but from {sorted(hdll_plain)} in {hdll_cell.name}")

        # Set aside conditional groups held by one cell only
        for related, when in hd_keys:
            if (related, when) in hdll_keys:
                groups.append((output, related, when))
            else:
                one_sided.append((HD, output, related, when))
        one_sided += [(HDLL, output, related, when) for related, when in hdll_keys if (related, when) not in hd_keys]
    return groups, one_sided


def compare_pair(base, corner, libs):
    """A Comparison of one pair at one corner, or Missing when a file is absent; also the Sources read."""
    paths = {library: liberty_path(libs, corner.name, library, base) for library in LIBRARIES}
    absent = tuple(path for path in paths.values() if not path.is_file())
    if absent:
        return Missing(base, corner.name, absent), []

    # Read both files
    hd_source, hd_library = read_pair_file(paths[HD])
    hdll_source, hdll_library = read_pair_file(paths[HDLL])
    check_conditions(hd_library, hdll_library, corner)
    hd_cell = hd_library.cell(cell_name(HD, base))
    hdll_cell = hdll_library.cell(cell_name(HDLL, base))
    hd_scales = (time_scale(hd_library), load_scale(hd_library))
    hdll_scales = (time_scale(hdll_library), load_scale(hdll_library))
    where = f"{base} at {corner.name}"
    groups, one_sided = matched_groups(hd_cell, hdll_cell, where)

    # Rank every point of every table pair
    largest = {(quantity, ranking): None for quantity, _ in QUANTITIES for ranking in RANKINGS}
    points = 0
    for group in groups:
        output, related_pin, when = group
        hd_timing = hd_cell.timing(output, related_pin, when)
        hdll_timing = hdll_cell.timing(output, related_pin, when)
        for quantity, tables in QUANTITIES:
            for table in tables:
                table_where = f"{where}: {related_pin} to {output} when {when} {table}"
                for point in table_points(hd_timing.table(table), hdll_timing.table(table),
                                          hd_scales, hdll_scales, group, table, table_where):
                    points += 1
                    for ranking in RANKINGS:
                        if larger(point, largest[(quantity, ranking)], ranking):
                            largest[(quantity, ranking)] = point
    for key, point in largest.items():
        if point is None:
            raise PairError(f"{where}: no point has a {key[0]} difference ranked in {key[1]}")
    comparison = Comparison(base, corner.name, largest, tuple(groups), tuple(one_sided), points)
    return comparison, [hd_source, hdll_source]


# Report

def cell(value):
    return str(value).replace("|", "\\|")


def row(cells):
    return "| " + " | ".join(cell(value) for value in cells) + " |"


def when_text(when):
    return "unconditional" if when is None else f"`{when}`"


def percent_text(point):
    return f"{point.percent:+.2f}"


def percent_phrase(point):
    return f"{point.percent:+.2f} %"


def point_cells(point):
    return [percent_text(point), f"{point.difference_ps:+.2f}", f"{point.hd_ps:.2f}", f"{point.hdll_ps:.2f}",
            f"{point.related_pin} to {point.output}", when_text(point.when), point.table,
            f"{point.slew_ps:.5g}", f"{point.load_ff:.5g}"]


def where_text(point):
    return (f"{point.related_pin} to {point.output}, {when_text(point.when)}, {point.table}, "
            f"input slew {point.slew_ps:.5g} ps, load {point.load_ff:.5g} fF")


def corner_lines(corner, results):
    lines = [f"## {corner}", "",
             row(["Pair", "Quantity", "Largest in", "hdll - hd (%)", "hdll - hd (ps)", "hd (ps)", "hdll (ps)",
                  "Arc", "When", "Table", "Input slew (ps)", "Load (fF)"]),
             row(["---"] * 12)]
    for result in results:
        if isinstance(result, Missing):
            absent = ", ".join(f"`{path.name}`" for path in result.paths)
            lines.append(row([result.base, "missing", absent] + [""] * 9))
            continue
        for quantity, _ in QUANTITIES:
            for ranking in RANKINGS:
                lines.append(row([result.base, quantity, ranking] + point_cells(result.largest[(quantity, ranking)])))
    return lines


def coverage_lines(comparisons):
    lines = [row(["Corner", "Pair", "Groups compared", "Table points compared", "Groups in one cell only"]),
             row(["---"] * 5)]
    for result in comparisons:
        one_sided = ", ".join(f"{library} {related} to {output} {when_text(when)}"
                              for library, output, related, when in result.one_sided) or "none"
        lines.append(row([result.corner, result.base, len(result.groups), result.points, one_sided]))
    return lines


def source_lines(sources, libs):
    commands = []
    for source in sources:
        if source.command not in commands:
            commands.append(source.command)
    lines = [row(["File", "Header line", "Command", "SHA-256 (first 12)"]), row(["---"] * 4)]
    for source in sources:
        shown = source.path.relative_to(libs) if source.path.is_relative_to(libs) else source.path
        lines.append(row([f"`{shown}`", source.header, commands.index(source.command) + 1, source.digest[:12]]))
    lines += ["", "The commands named in those headers:", ""]
    lines += [f"{number}. `{command}`" for number, command in enumerate(commands, start=1)]
    return lines


def summary_lines(comparisons, missing_count, total):
    # Rank pairs by their largest delay difference; max keeps the first of equals
    by_ps = max(comparisons, key=lambda result: abs(result.largest[("delay", "ps")].difference_ps))
    by_percent = max(comparisons, key=lambda result: abs(result.largest[("delay", "%")].percent))
    point_ps = by_ps.largest[("delay", "ps")]
    point_percent = by_percent.largest[("delay", "%")]
    coverage = (f"all {total} pair and corner combinations" if missing_count == 0 else
                f"the {len(comparisons)} pair and corner combinations read, while {missing_count} of {total} "
                "were missing, so this answer can change when they are built")
    return [
        "## Pair whose delays differ most", "",
        f"Over {coverage}, the delays of the {by_ps.base} pair differ most in ps: hdll is "
        f"{point_ps.difference_ps:+.2f} ps ({percent_phrase(point_ps)}) against hd at {by_ps.corner}, "
        f"{where_text(point_ps)}. In percent of the hd delay, the {by_percent.base} pair differs most: "
        f"{percent_phrase(point_percent)} ({point_percent.difference_ps:+.2f} ps, hd {point_percent.hd_ps:.2f} ps) "
        f"at {by_percent.corner}, {where_text(point_percent)}.",
    ]


def report_lines(command, libs, corners, results, sources):
    comparisons = [result for result in results if isinstance(result, Comparison)]
    missing = [result for result in results if isinstance(result, Missing)]
    total = len(results)
    lines = [
        f"Generated by `{command}` from the Liberty files under `{libs}`. Rerun it to change this file.",
        "",
        "# hd and hdll driver pairs",
        "",
        "Each row gives the largest difference between the hd and hdll tables of one pair at one corner, at equal "
        "input slew and load. A difference is hdll minus hd, in ps and in percent of the magnitude of the hd value "
        f"or of {FLOOR_PS:g} ps where that is smaller, as a table is judged to 5 % or 2 ps, so a positive figure "
        "means that the hdll cell is the slower one. The tables are compared on the index "
        "points of both grids inside the overlap of both axes, and each table is looked up there with the "
        "Liberty reader's bilinear interpolation, so no point lies outside either grid. Every unconditional timing "
        "group is compared, and so is each conditional group that both cells hold. Delay covers cell_rise and "
        "cell_fall, and slew covers rise_transition and fall_transition. The largest difference in percent and "
        "the largest in ps are ranked separately because they often fall at different points.",
        "",
        f"{len(comparisons)} of {total} pair and corner combinations were read and {len(missing)} were missing.",
    ]
    for corner in corners:
        lines += [""] + corner_lines(corner.name, [result for result in results if result.corner == corner.name])
    if comparisons:
        lines += ["", "## Coverage", ""] + coverage_lines(comparisons)
        lines += ["", "## Liberty files read", ""] + source_lines(sources, Path(libs))
        lines += [""] + summary_lines(comparisons, len(missing), total)
    return lines


def build_report(libs, corners, bases, command):
    results = []
    sources = []
    for corner in corners:
        for base in bases:
            result, read = compare_pair(base, corner, libs)
            results.append(result)
            sources += read
            if isinstance(result, Missing):
                print(f"pairs: {corner.name} {base}: missing {', '.join(str(path) for path in result.paths)}")
            else:
                print(f"pairs: {corner.name} {base}: {len(result.groups)} groups, {result.points} points compared")
    if not any(isinstance(result, Comparison) for result in results):
        raise PairError(f"{libs}: no pair is present at any corner, so nothing could be compared")
    return report_lines(command, libs, corners, results, sources), results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Compare the hd and hdll tables of each pair")
    parser.add_argument("--libs", default="libs", help="folder of CORNER/CELL.lib files")
    parser.add_argument("--out", default="reports/pairs.md")
    arguments = parser.parse_args(argv)
    command = " ".join([PROGRAM] + [shlex.quote(word) for word in argv])

    corners = list(kit.load_corners().values())
    try:
        lines, results = build_report(Path(arguments.libs), corners, list(BASE_FUNCTIONS), command)
    except (PairError, LibertyError) as error:
        print(f"pairs: error: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file, so a failed run leaves the old report
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(out.suffix + ".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(out)
    missing = sum(isinstance(result, Missing) for result in results)
    print(f"pairs: wrote {out}, {len(results) - missing} of {len(results)} pair and corner combinations compared, "
          f"{missing} missing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
