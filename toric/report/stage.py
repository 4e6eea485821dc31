# Stage report: every held-out and tune sink against ngspice

import sys
import time
from dataclasses import dataclass
from pathlib import Path

from toric.kit import ROOT
from toric.net.network import NetError
from toric.net.stagefile import read_stage
from toric.spice import runner
from toric.spice.header import write_header
from toric.spice.pool import Pool
from toric.stage import check
from toric.stage.compare import error, floor_seconds, median, worst
from toric.stage.delay import compute

SETS = ("heldout", "tune")
CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "reports" / "stage.md"
SINKS = ROOT / "build" / "reports" / "stage_sinks.md"
METHOD_NAMES = {"toric": "Toric", "two_pole": "two-pole", "d2m": "D2M", "elmore": "Elmore"}
REFERENCES = {"caps": "Against the gate's reference (sinks as capacitors)",
              "cells": "Against the real sink cells (not gated)"}
PS = 1e12


def version():
    """The ngspice release, as its version line names it."""
    import re

    line = runner.ngspice_version()
    match = re.search(r"ngspice-?\s*(\d+(?:\.\d+)*)", line)
    return f"ngspice {match.group(1)}" if match else line.strip("* ")


def run_set(name, corner, pool, build, libs):
    stages = [read_stage(path) for path in sorted((CASES / name).glob("*.toml"))]
    started = time.monotonic()
    results = [compute(stage, corner, libs) for stage in stages]
    seconds = time.monotonic() - started
    header = write_header(corner.process, Path(build) / "headers")
    values, runs = check.run(results, corner, header, pool, build)
    return results, values, runs, seconds


def reference(values, mode, stage, node):
    """One sink's reference delay and slew in s."""
    try:
        pair = values[mode][stage][node]
    except (KeyError, TypeError):
        raise NetError(f"stage {stage} sink {node}: no {mode} reference value") from None
    if not isinstance(pair, (tuple, list)) or len(pair) != 2:
        raise NetError(f"stage {stage} sink {node}: {mode} reference {pair!r} is not a delay and a slew")
    return pair


def sink_table(results, values):
    lines = [
        "| Stage | Sink | Edge | ngspice delay | Toric | two-pole | D2M | Elmore | ngspice slew | Toric | two-pole "
        "| D2M | Elmore | real sinks delay | Toric error | real sinks slew | Toric error |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for row in result.rows:
            delay, slew = reference(values, "caps", result.stage.name, row.node)
            real_delay, real_slew = reference(values, "cells", result.stage.name, row.node)

            def cell(value, measured):
                return f"{value * PS:.2f} ({100 * (value / measured - 1):+.2f} %)"

            figures = [row.toric, row.two_pole, row.d2m, row.elmore]
            lines.append(
                f"| {result.stage.name} | {row.node} | {row.edge} | {delay * PS:.2f} | "
                + " | ".join(cell(figure.delay, delay) for figure in figures)
                + f" | {slew * PS:.2f} | " + " | ".join(cell(figure.slew, slew) for figure in figures)
                + f" | {real_delay * PS:.2f} | {100 * (row.toric.delay / real_delay - 1):+.2f} % "
                + f"| {real_slew * PS:.2f} | {100 * (row.toric.slew / real_slew - 1):+.2f} % |")
    return lines


def groups(results, values, method, mode):
    """Delay and slew errors of one method against one reference, keyed by driver, output edge and corner."""
    found = {}
    for result in results:
        for row in result.rows:
            delay, slew = reference(values, mode, result.stage.name, row.node)
            figure = getattr(row, method)
            label = f"{result.stage.name} {row.node}"
            delays, slews = found.setdefault((result.stage.driver, row.edge, result.corner.name), ([], []))
            delays.append(error(figure.delay, delay, label, signed=True))
            slews.append(error(figure.slew, slew, label))
    return dict(sorted(found.items()))


@dataclass
class GroupRow:
    driver: str
    edge: str
    corner: str
    method: str
    sinks: int
    worst_delay: tuple      # percent, and the Error that gave it or None within the floor
    median_delay: float     # percent
    worst_slew: tuple
    median_slew: float


def group_rows(results, values, floor, mode):
    """Count, worst (above the floor) and median error per driver, output edge and corner for each method."""
    by_method = {method: groups(results, values, method, mode) for method in check.METHODS}
    rows = []
    for key in by_method[check.METHODS[0]]:
        for method in check.METHODS:
            delays, slews = by_method[method][key]
            rows.append(GroupRow(*key, method, len(delays),
                                 worst(delays, floor), median([item.percent for item in delays]),
                                 worst(slews, floor), median([item.percent for item in slews])))
    return rows


def group_table(results, values, floor, mode):
    def worst_cell(found):
        percent, pick = found
        return f"{percent:.2f} ({pick.label})" if pick else f"0.00 (none above {floor * PS:g} ps)"

    lines = ["| Driver | Output edge | Corner | Method | Sinks | Worst delay % (stage sink) | Median delay % "
             "| Worst slew % (stage sink) | Median slew % |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in group_rows(results, values, floor, mode):
        lines.append(f"| {row.driver} | {row.edge} | {row.corner} | {METHOD_NAMES[row.method]} | {row.sinks} "
                     f"| {worst_cell(row.worst_delay)} | {row.median_delay:.2f} "
                     f"| {worst_cell(row.worst_slew)} | {row.median_slew:.2f} |")
    return lines


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT.resolve()))
    except ValueError:
        return str(path)


def spec_bound(name, path=ROOT / "signoff" / "toric.toml"):
    """The max of a [[spec]] row of the sign-off configuration or of the limits file that it includes."""
    import tomllib

    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        files = [(path, data)]

        # Follow the include from the project's root, as sign-off runs
        included = data.get("include")
        if included:
            limits = path.parent.parent / included
            files.append((limits, tomllib.loads(limits.read_text())))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path} or its include cannot be read: {error}") from None
    rows = [row for _, found in files for row in found.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{path} and its include: {len(rows)} [[spec]] rows named {name} with a max")
    return float(rows[0]["max"])


def misses(results, values, floor, bound):
    """Tune stages whose worst sink misses the bound, with the measured error."""
    found = []
    for result in results:
        delays, slews = check.errors([result], values)
        delay, delay_at = worst(delays, floor)
        slew, slew_at = worst(slews, floor)
        if delay > bound or slew > bound:
            found.append((result.stage.name, delay, slew, delay_at, slew_at))
    return found


def main(argv=None):
    from toric import kit
    import argparse

    parser = argparse.ArgumentParser(prog="python -m toric.report.stage",
                                     description="reports/stage.md and its listing of every sink")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--sinks", default=str(SINKS))
    parser.add_argument("--build", default=str(runner.BUILD))
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args(argv)

    corner = kit.corner(arguments.corner)
    libs = ROOT / "libs"
    build = Path(arguments.build)
    floor = floor_seconds()
    bound = spec_bound("stage_delay_error_pct")
    if spec_bound("stage_slew_error_pct") != bound:
        raise ValueError("the delay and slew rows have different bounds; the report takes one")
    pool = Pool(arguments.jobs, build=build)
    sections = {}
    try:
        for name in SETS:
            print(f"stage report: {name} set", file=sys.stderr)
            sections[name] = run_set(name, corner, pool, build, libs)
    finally:
        pool.close()

    generated = (f"Generated by `python -m toric.report.stage --corner {corner.name}` (`make stage-report`), at "
                 f"{corner.name} ({corner.temp:g} °C), with {version()} and the kit's ngspice settings "
                 f"({', '.join(runner.init_lines())}).")
    lines = [
        "# Stage delay against ngspice",
        "",
        f"{generated} Rerun it to change this file.",
        "",
        "Each table row gathers the sinks of one driver, output edge and corner for one method and compares them "
        "with one of two references. The gate's reference is a transistor-level ngspice run of the driver's "
        "kit netlist driving the net with each sink as its Liberty pin capacitance for its edge. The real-sink "
        "reference is a second run with the sink cells themselves, each driving 5 fF, and is not gated. "
        "Errors are in percent of the reference, and the worst error names the stage and sink node that gave it. "
        f"The worst leaves out errors of {floor * PS:g} ps or less, as the gate does, while the median takes "
        "every sink. "
        "Toric's figure is the time integration of the whole net, driven by the cell's own DC output current "
        "surface behind an input ramp fitted to the Liberty delay and slew at Ceff, with Ceff matched on the whole net. "
        "A driver with an inner stage (buf_8, clkbuf_4 and mux2_1) is its output stage's own surface instead, with "
        "its own capacitance, driven by the inner node's waveform from the characterisation, fitted the same way. "
        "The two-pole figure feeds the Liberty ramp at Ceff through a two-pole fit of the sink's m1 to m3. "
        "D2M and Elmore add their wire delay to the Liberty delay at Ceff, and their slews combine the "
        "Liberty slew with a step slew of ln 4 times the Elmore delay or the impulse response's spread.",
        "",
        f"The same run writes every sink's delay and slew in ps, by each method and against both references, "
        f"to `{shown(arguments.sinks)}`. That listing is not committed.",
    ]
    listing = ["# Stage delay against ngspice, every sink", "", generated, "",
               "The ngspice delay and slew come from the gate's reference with each sink as its Liberty pin "
               "capacitance, and the real-sink columns from the run with the sink cells themselves. Times are in "
               "ps, and each error is in percent of the reference."]
    for name in SETS:
        results, values, runs, seconds = sections[name]
        run = runs["caps"]
        heading = f"## {'Held-out set' if name == 'heldout' else 'Tune set'}"
        lines += ["", heading, "",
                  f"{len(results)} stages of `tests/cases/{name}/`. Toric took {seconds:.2f} s for all of them on "
                  f"one core. The gate's reference took {len(run.groups)} ngspice sessions, of which {run.transients} "
                  f"were simulated in this run (the others came from the cache of an identical deck)."]
        for mode, title in REFERENCES.items():
            lines += ["", f"### {title}", ""] + group_table(results, values, floor, mode)
        listing += ["", heading, ""] + sink_table(results, values)
        if name == "tune":
            missed = misses(results, values, floor, bound)
            lines += ["", f"Tune stages whose worst sink misses {bound:g} %: "
                      + (", ".join(f"{m[0]} (delay {m[1]:.2f} %, slew {m[2]:.2f} %)" for m in missed)
                         if missed else "none") + "."]
            for stage_name, delay, slew, _, _ in missed:
                print(f"misses:stage:tune-{stage_name}  delay {delay:.2f} %, slew {slew:.2f} % against ngspice "
                      f"at {corner.name} (bound {bound:g} %)")
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.out}", file=sys.stderr)

    # Write the sink listing under build, outside the committed report
    Path(arguments.sinks).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.sinks).write_text("\n".join(listing) + "\n")
    print(f"wrote {arguments.sinks}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
