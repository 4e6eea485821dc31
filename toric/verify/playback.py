# Playback of the driver models in ngspice

import argparse
import math
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from toric import kit
from toric.films.table import TableError
from toric.kit import LIMITS
from toric.liberty import arcs, functions, netlist
from toric.liberty.characterize import SIMULATOR_OPTIONS, SLEW_SHARE
from toric.net.netfile import read_net
from toric.net.network import NetError, Sink, Stage
from toric.spice import deck, runner
from toric.spice.header import write_header
from toric.spice.pool import Pool
from toric.stage import reference
from toric.stage.compare import error, floor_seconds, worst
from toric.stage.delay import LIBS, compute
from toric.stage.inner import InnerDrive
from toric.stage.source import SurfaceDrive

CORNER = "tt_025C_1v80"
EDGES = ("rise", "fall")
SLEW_NS = 0.1
NS = 1e-9
PS = 1e-12

# One net for every cell: 2 kOhm of n-well between a small capacitor at the driver node and a far one
NET = "playback"
NET_TEXT = """* Playback net: a small capacitor at the driver node, 2 kOhm of n-well and a far capacitor
.subckt playback drv far
C1 drv 0 2f
R2 drv far rnwell w=2 l=2.36
C3 far 0 10f
.ends playback
"""
SINK = "far"
SIDES = ("cell", "model")

# The surface is held flat this far beyond its end levels, in V, as Toric clamps it there
FLAT = 10.0
# A fitted ramp of zero is a step, which is played as a ramp this long, in s
SHORTEST_RAMP = 1e-15

# Errors that make a point fail rather than stop the check
FAILURES = (ValueError, OSError, kit.KitError, netlist.NetlistError, TableError, deck.DeckError, runner.SpiceError)


def bound_percent(path=LIMITS):
    """The bound on a model's error against the transistors: arc_error_pct of the limits file."""
    try:
        limits = tomllib.loads(Path(path).read_text())["limits"]
        return float(limits["arc_error_pct"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as problem:
        raise NetError(f"{path}: no readable arc_error_pct in [limits]: {problem}") from problem


# Comparison

@dataclass(frozen=True)
class Verdict:
    errors: tuple            # compare.Error of the delay and of the slew
    percent: float           # the worst error above the floor, 0 where none is above it
    worst: object            # the Error that gave it, or None
    miss: bool


def judge(model, transistor, label, floor, bound):
    """The model's delay and slew (s) against the transistors': a miss where an error is above both the
    floor (s) and the bound (%)."""
    errors = (error(model[0], transistor[0], f"{label} delay", signed=True),
              error(model[1], transistor[1], f"{label} slew"))
    percent, where = worst(errors, floor)
    return Verdict(errors, percent, where, percent > bound)


# Points

@dataclass(frozen=True)
class Point:
    cell: str
    pin: str
    sides: tuple             # (pin, 0 or 1) in the function's pin order
    input_edge: str

    @property
    def label(self):
        return " ".join(part for part in (self.cell, self.pin, self.input_edge) if part)


def points(cells):
    """One point per cell and input edge: the cell's first input, with the first side state that sensitises it."""
    found = []
    for cell in cells:
        output, text = functions.function_of(cell)
        first = arcs.enumerate_arcs(output, text)[0]
        state = first.states[0]
        sides = tuple((pin, int(value)) for pin, value in state.values.items())
        found += [Point(cell, first.pin, sides, edge) for edge in EDGES]
    return found


def net_file(folder):
    """The playback net, written into folder and read back as every net file is."""
    path = Path(folder) / f"{NET}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != NET_TEXT:
        path.write_text(NET_TEXT)
    return read_net(path)


def stage_of(point, net):
    """The point as a stage: the cell drives the net, and its own switching pin is the far sink."""
    return Stage(f"{point.cell}_{point.pin}_{point.input_edge}", net.path, net, point.cell, point.pin,
                 point.input_edge, SLEW_NS, dict(point.sides), (Sink(SINK, point.cell, point.pin),))


# Deck

def pwl(times, volts):
    return " ".join(f"{deck.spice_number(t)} {deck.spice_number(v)}" for t, v in zip(times, volts))


def pairs(along, values):
    return ", ".join(f"{x:.10g}, {y:.10g}" for x, y in zip(along, values))


def table_current(surface, control, node):
    """The B-source current of a surface: a sum over its control levels of a tent in the control voltage
    times the row in the node voltage, which is bilinear between levels and flat beyond them."""
    levels = surface.levels
    low, high = levels[0] - FLAT, levels[-1] + FLAT
    last = len(levels) - 1
    terms = []
    for index, row in enumerate(surface.currents):
        tent = [(low, 0.0), (levels[index - 1], 0.0)] if index > 0 else [(low, 1.0)]
        tent.append((levels[index], 1.0))
        tent += [(levels[index + 1], 0.0), (high, 0.0)] if index < last else [(high, 1.0)]
        along = [low, *levels, high]
        currents = [row[0], *row, row[-1]]
        terms.append(f"pwl(v({control}), {pairs(*zip(*tent))}) * pwl(v({node}), {pairs(along, currents)})")
    return "\n+ + ".join(terms)


def rails(edge, vdd):
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


def model_block(result, origin):
    """The drive data behind the fitted source, its level 0 placed at origin + t0."""
    source = result.source
    drive, vdd = source.drive, source.vdd
    node = "model_drv"
    begin = origin + source.t0
    ramp = max(source.ramp, SHORTEST_RAMP)
    if isinstance(drive, InnerDrive):
        control = "model_inner"
        start, end = rails(drive.input_edge, vdd)
        volts = [start + share * (end - start) for share in drive.shares]
        times = [begin + level * ramp for level in drive.times]
        ground = drive.own_capacitance - drive.coupling
        if not ground >= 0 or not drive.coupling > 0:
            raise NetError(f"{result.stage.driver}: the output stage holds {drive.own_capacitance:.4g} F at its "
                           f"output, {drive.coupling:.4g} F of it to the inner node, which no pair of capacitors plays")
        lines = [f"* output stage over {drive.surface.pin}, inner node {drive.input_edge}",
                 f"vinner_model {control} 0 pwl({pwl(times, volts)})",
                 f"cown_model {node} 0 {deck.spice_number(ground)}",
                 f"ccoupling_model {control} {node} {deck.spice_number(drive.coupling)}"]
    elif isinstance(drive, SurfaceDrive):
        control = "model_in"
        start, end = rails(drive.input_edge, vdd)
        lines = [f"* whole cell over its input {result.stage.input_pin}, {drive.input_edge}",
                 f"vin_model {control} 0 pwl(0 {start} {deck.spice_number(begin)} {start} "
                 f"{deck.spice_number(begin + ramp)} {end})"]
    else:
        raise NetError(f"{result.stage.path}: {result.stage.driver} has a {type(drive).__name__}, which has no "
                       f"surface to play back")

    # Start the node at its first rail, as Toric does, since the flat surface holds no rest point beyond it
    lines += [f"bdrive_model 0 {node} i = {table_current(drive.surface, control, node)}",
              f".ic v({node})={rails(drive.output_edge, vdd)[0]}"]
    return "\n".join(lines)


def cell_block(stage, origin, vdd):
    """The cell's transistors behind the stage's input ramp, whose 50 % falls on origin."""
    output, levels, _ = reference.driver_state(stage)
    ramp = stage.slew_ns * NS / SLEW_SHARE
    start, end = rails(stage.input_edge, vdd)
    return "\n".join([
        f"vin_cell cell_in 0 pwl(0 {start} {deck.spice_number(origin - ramp / 2)} {start} "
        f"{deck.spice_number(origin + ramp / 2)} {end})",
        reference.cell_instance("xdriver_cell", stage.driver, {stage.input_pin: "cell_in", output: "cell_drv"},
                                levels, f"stage {stage.name}")])


def playback_deck(result, corner, header, cell_netlist):
    """The deck of one point: the cell and its drive data, each driving its own copy of the net.

    Returns the text and the {side: SinkProbe} of the far sink.
    """
    stage, source = result.stage, result.source
    edge = reference.output_edge(stage)
    if edge != result.arc.output_edge or edge != source.drive.output_edge:
        raise NetError(f"stage {stage.name}: the cell's function gives an output {edge}, its arc "
                       f"{result.arc.output_edge} and its drive {source.drive.output_edge}")
    ramp = stage.slew_ns * NS / SLEW_SHARE
    origin = reference.RAMP_START + max(ramp / 2, -source.t0)
    stop = origin + max(source.t0 + max(source.ramp, SHORTEST_RAMP), 0.0) + result.stop_time

    # Two copies of the net, each with the sink's pin capacitance
    ports = stage.net.ports
    farads = result.network.sink_loads.get(SINK)
    if not reference.positive(farads):
        raise NetError(f"stage {stage.name}: sink {SINK} has no positive capacitance ({farads!r})")
    net_lines = [reference.net_subcircuit(stage.net, f"net_{NET}")]
    for side in SIDES:
        net_lines += [f"xnet_{side} {' '.join(f'{side}_{port}' for port in ports)} net_{NET}",
                      f"csink_{side} {side}_{SINK} 0 {deck.spice_number(farads)}"]

    # Crossings of the far sink on each side
    probes = {side: reference.SinkProbe(side, edge, origin) for side in SIDES}
    measures = []
    for side, probe in probes.items():
        for share, name in zip(reference.SHARES, probe.names):
            level = deck.spice_number(corner.vdd * share / 100)
            measures.append(f"meas tran {name} when v({side}_{SINK})={level} {edge}=1")

    title = (f"toric playback: {stage.driver} {stage.input_pin} {stage.input_edge}, {stage.slew_ns:g} ns, "
             f"into {NET} at {corner.name}")
    text = deck.render_template(
        "playback.sp", title=title, header=Path(header).resolve(), netlist=Path(cell_netlist).resolve(),
        vdd=corner.vdd, net="\n".join(net_lines), cell=cell_block(stage, origin, corner.vdd),
        model=model_block(result, origin), options=SIMULATOR_OPTIONS, temp=f"{corner.temp:.10g}",
        step=deck.spice_number(stop / reference.STEPS), tstop=deck.spice_number(stop),
        stop="stop " + " ".join(reference.stop_condition(f"{side}_{SINK}", edge, corner.vdd) for side in SIDES),
        measures="\n".join(measures))
    return text, probes


def figures(values, probe):
    """Delay and slew in s of one side's far sink from the run's values; a missing or garbled crossing fails."""
    missing = [name for name in probe.names if name not in values]
    if missing:
        raise runner.SpiceError(f"no value for {', '.join(missing)}")
    for name in probe.names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise runner.SpiceError(f"{name} is {value!r}, not a time")
    delay, slew = probe.read(values)
    if not slew > 0:
        raise runner.SpiceError(f"the {probe.key} side's 20 % and 80 % crossings give a slew of {slew!r} s")
    return delay, slew


def measure(text, probes, temperature, run_dir, build):
    """Run a playback deck; returns the far sink's (delay, slew) of the cell and of the model."""
    expect = [name for probe in probes.values() for name in probe.names]
    values = runner.run(text, expect, temperature, run_dir, build=build)
    return figures(values, probes["cell"]), figures(values, probes["model"])


# Check

@dataclass
class Playback:
    point: Point
    output_edge: str = ""
    transistor: tuple = None   # (delay, slew) in s, from the input's 50 %
    model: tuple = None
    toric: tuple = None        # Toric's own figures, shown beside the playback and not judged
    verdict: Verdict = None
    failure: str = ""
    seconds: float = 0.0
    job: object = field(default=None, repr=False)

    @property
    def held(self):
        return not self.failure and self.verdict is not None and not self.verdict.miss

    def describe(self):
        if self.failure:
            return f"{self.point.label}: fails: {self.failure}"
        verdict = self.verdict
        where = "every error within the floor"
        if verdict.worst:
            where = f"worst {verdict.worst.label} {verdict.percent:.3f} %"
        return (f"{self.point.label}: model {self.model[0] / PS:.3f} / {self.model[1] / PS:.3f} ps, transistors "
                f"{self.transistor[0] / PS:.3f} / {self.transistor[1] / PS:.3f} ps, {where}, "
                f"{'miss' if verdict.miss else 'held'}")


def check(corner_name=CORNER, libs=LIBS, cells=None, build=None, jobs=None, quiet=False):
    """Play back every point of the cells (all drivers of the limits file where None); returns Playback rows.

    A point that cannot be computed, run or measured is a failure of its row, never a skip.
    """
    started = time.monotonic()
    corner = kit.corner(corner_name)
    cells = list(cells) if cells else kit.load_cells()
    build = Path(build or runner.BUILD)
    floor, bound = floor_seconds(), bound_percent()
    header = write_header(corner.process, build / "headers")
    net = net_file(build / "playback")

    def report(text):
        if not quiet:
            print(text, file=sys.stderr, flush=True)

    # Compute each point and write its deck, one cell at a time
    rows = []
    for cell in cells:
        try:
            cell_points = points([cell])
            path, _ = netlist.write_netlist(cell, build / "netlists")
        except FAILURES as problem:
            rows.append(Playback(Point(cell, "", (), ""), failure=str(problem)))
            report(f"playback {cell}: fails: {problem}")
            continue
        for point in cell_points:
            row = Playback(point)
            try:
                result = compute(stage_of(point, net), corner, libs, build_folder=build)
                row.output_edge = result.arc.output_edge
                row.toric = (result.rows[0].toric.delay, result.rows[0].toric.slew)
                row.job = playback_deck(result, corner, header, path)
            except FAILURES as problem:
                row.failure = str(problem)
            rows.append(row)
            report(f"playback {point.label}: {'fails: ' + row.failure if row.failure else 'computed'}")

    # Run the decks side by side
    def run_row(row, run_dir):
        begun = time.monotonic()
        try:
            row.transistor, row.model = measure(*row.job, corner.temp, run_dir, build)
            row.verdict = judge(row.model, row.transistor, row.point.label, floor, bound)
        except FAILURES as problem:
            row.failure = str(problem)
        row.seconds = time.monotonic() - begun
        report(f"  {row.describe()} ({row.seconds:.1f} s)")
        return row

    pool = Pool(jobs, build=build, quiet=True)
    try:
        pool.map(run_row, [row for row in rows if not row.failure])
    finally:
        pool.close()
    report(f"playback: {len(rows)} points in {time.monotonic() - started:.1f} s on {pool.jobs} workers")
    return rows


# Command

def signed(value, reference_value):
    return f"{100.0 * (value - reference_value) / reference_value:+.2f}"


def table(rows):
    """One line per point: delay and slew of the model and of the transistors in ps, and the errors in %."""
    heading = (f"{'cell':28} {'pin':3} {'in':4} {'out':4} {'model d':>8} {'cell d':>8} {'err d':>6} "
               f"{'model s':>8} {'cell s':>8} {'err s':>6} {'toric d':>8} {'toric s':>8}  verdict")
    lines = [heading]
    for row in rows:
        point = row.point
        start = f"{point.cell:28} {point.pin:3} {point.input_edge:4} {row.output_edge:4}"
        if row.failure:
            lines.append(f"{start}  fails: {row.failure}")
            continue
        model, transistor, toric = row.model, row.transistor, row.toric
        lines.append(f"{start} {model[0] / PS:8.2f} {transistor[0] / PS:8.2f} {signed(model[0], transistor[0]):>6} "
                     f"{model[1] / PS:8.2f} {transistor[1] / PS:8.2f} {signed(model[1], transistor[1]):>6} "
                     f"{toric[0] / PS:8.2f} {toric[1] / PS:8.2f}  {'miss' if row.verdict.miss else 'held'}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m toric.verify.playback",
                                     description="Play the drive data back in ngspice against the cells' transistors.")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--libs", type=Path, default=LIBS)
    parser.add_argument("--cells", nargs="+")
    parser.add_argument("--build", type=Path, default=runner.BUILD)
    parser.add_argument("--jobs", type=int)
    options = parser.parse_args(arguments)
    rows = check(options.corner, options.libs, options.cells, options.build, options.jobs)

    # Print the table and the worst error
    floor, bound = floor_seconds(), bound_percent()
    print(table(rows))
    judged = [item for row in rows if row.verdict for item in row.verdict.errors]
    failed = [row for row in rows if row.failure]
    missed = [row for row in rows if row.verdict and row.verdict.miss]
    if judged:
        percent, where = worst(judged, floor)
        text = f"{percent:.3f} % at {where.label}" if where else f"every error within {floor / PS:g} ps"
        print(f"worst error of the model against the transistors: {text}")
    print(f"{len(rows)} points, {len(rows) - len(failed) - len(missed)} held, {len(missed)} missed "
          f"{bound:g} % and {floor / PS:g} ps, {len(failed)} failed")
    return 1 if failed or missed or not rows else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as problem:
        print(f"playback: error: {problem}", file=sys.stderr)
        sys.exit(1)
