# Stage report: every held-out and tune sink against ngspice

import sys
import time
from pathlib import Path

from toric.kit import ROOT
from toric.net.stagefile import read_stage
from toric.spice import runner
from toric.spice.header import write_header
from toric.spice.pool import Pool
from toric.stage import check
from toric.stage.compare import floor_seconds, median, worst
from toric.stage.delay import compute

SETS = ("heldout", "tune")
CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "reports" / "stage.md"
METHOD_NAMES = {"toric": "Toric", "two_pole": "two-pole", "d2m": "D2M", "elmore": "Elmore"}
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


def sink_table(results, values):
    lines = [
        "| Stage | Sink | Edge | ngspice delay | Toric | two-pole | D2M | Elmore | ngspice slew | Toric | two-pole "
        "| D2M | Elmore | real sinks delay | Toric error | real sinks slew | Toric error |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        gate = values["caps"][result.stage.name]
        cells = values["cells"][result.stage.name]
        for row in result.rows:
            delay, slew = gate[row.node]
            real_delay, real_slew = cells[row.node]

            def cell(value, reference):
                return f"{value * PS:.2f} ({100 * (value / reference - 1):+.2f} %)"

            figures = [row.toric, row.two_pole, row.d2m, row.elmore]
            lines.append(
                f"| {result.stage.name} | {row.node} | {row.edge} | {delay * PS:.2f} | "
                + " | ".join(cell(figure.delay, delay) for figure in figures)
                + f" | {slew * PS:.2f} | " + " | ".join(cell(figure.slew, slew) for figure in figures)
                + f" | {real_delay * PS:.2f} | {100 * (row.toric.delay / real_delay - 1):+.2f} % "
                + f"| {real_slew * PS:.2f} | {100 * (row.toric.slew / real_slew - 1):+.2f} % |")
    return lines


def summary_table(results, values, floor):
    """Worst (above the floor) and median error per driver and edge for each method."""
    lines = ["| Driver | Input edge | Method | Worst delay % | Median delay % | Worst slew % | Median slew % |",
             "|---|---|---|---|---|---|---|"]
    groups = sorted({(result.stage.driver, result.stage.input_edge) for result in results})
    for driver, edge in groups:
        members = [result for result in results if (result.stage.driver, result.stage.input_edge) == (driver, edge)]
        for method in check.METHODS:
            delays, slews = check.errors(members, values, method)
            delay = worst(delays, floor)[0]
            slew = worst(slews, floor)[0]
            lines.append(f"| {driver} | {edge} | {METHOD_NAMES[method]} | {delay:.2f} | "
                         f"{median([item.percent for item in delays]):.2f} | {slew:.2f} | "
                         f"{median([item.percent for item in slews]):.2f} |")
    return lines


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

    parser = argparse.ArgumentParser(prog="python -m toric.report.stage", description="reports/stage.md")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--out", default=str(REPORT))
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

    lines = [
        "# Stage delay against ngspice",
        "",
        f"Generated by `python -m toric.report.stage --corner {corner.name}` (`make stage-report`), at "
        f"{corner.name} ({corner.temp:g} °C), with {version()} and the kit's ngspice settings "
        f"({', '.join(runner.init_lines())}). Rerun it to change this file.",
        "",
        "Each row compares one sink with the gate's reference, a transistor-level ngspice run of the driver's "
        "kit netlist driving the net with each sink as its Liberty pin capacitance for its edge. The real-sink "
        "columns come from a second run with the sink cells themselves, each driving 5 fF, and are not gated. "
        f"Times are in ps. Summary figures leave out errors of {floor * PS:g} ps or less, as the gate does. "
        "Toric's figure is the time integration of the whole net, driven by the cell's own DC output current "
        "surface behind an input ramp fitted to the Liberty delay and slew at Ceff, with Ceff matched on the whole net. "
        "The two-pole figure feeds the Liberty ramp at Ceff through a two-pole fit of the sink's m1 to m3. "
        "D2M and Elmore add their wire delay to the Liberty delay at Ceff, and their slews combine the "
        "Liberty slew with a step slew of ln 4 times the Elmore delay or the impulse response's spread.",
    ]
    for name in SETS:
        results, values, runs, seconds = sections[name]
        run = runs["caps"]
        lines += ["", f"## {'Held-out set' if name == 'heldout' else 'Tune set'}", "",
                  f"{len(results)} stages of `tests/cases/{name}/`. Toric took {seconds:.2f} s for all of them on "
                  f"one core. The gate's reference took {len(run.groups)} ngspice sessions, of which {run.transients} "
                  f"were simulated in this run (the others came from the cache of an identical deck).", ""]
        lines += summary_table(results, values, floor)
        lines += [""] + sink_table(results, values)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
