# Driver characterisation

import math
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from toric import kit
from toric.liberty import arcs as arcs_module
from toric.liberty import drive, functions, inner, netlist
from toric.liberty.reader import Table
from toric.spice import deck, header, runner
from toric.spice.pool import Pool

# Share of the swing that a slew spans (20 % to 80 %)
SLEW_SHARE = 0.6
SLEW_INDEX = (0.01, 1.5)
# The load axis begins at zero load, because a resistor straight at a driver leaves a Ceff of a
# fraction of a femtofarad (review finding T3); the geometric part starts at FIRST_LOAD
FIRST_LOAD = 0.0005
MAX_SLEW = 1.5
GRID_POINTS = 8
MAX_GRID_POINTS = 32
BETWEEN_LIMIT_PCT = 1.5
# Below this size an error is judged in ns, as sign-off judges 5 % or 2 ps
ERROR_FLOOR_NS = 0.002 / 0.05
# Conditions of the pin capacitance measurement
PIN_SLEW = 0.1
PIN_LOAD = 0.005
# Loads of the probe that finds the largest load
PROBE_LOADS = (0.02, 0.2)
RETRIES = 3
POINTS_PER_SESSION = 40
# The corner whose grid every other corner takes, so that a cell's load axis and its max_capacitance
# are the same at every corner (review finding T4) and tables interpolate in temperature point by point
AXIS_CORNER = "tt_025C_1v80"
SIMULATOR_OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"


@dataclass(frozen=True, eq=False)
class Job:
    """One sensitised input edge of one arc of one cell."""
    cell: str
    pin: str
    output: str
    state: object
    state_index: int
    input_edge: str

    @property
    def output_edge(self):
        positive = self.state.sense == "positive_unate"
        return self.input_edge if positive else ("fall" if self.input_edge == "rise" else "rise")

    @property
    def key(self):
        values = tuple(sorted(self.state.values.items()))
        return (self.cell, self.pin, values, self.input_edge)


@dataclass
class CellResult:
    cell: str
    corner: object
    output: str
    function: str
    arcs: list
    slews: list
    loads: list
    tables: dict          # (pin, state index) -> kind -> array in ns
    unconditional: dict   # pin -> kind -> array in ns
    capacitance: dict     # pin -> {"rise": pF, "fall": pF}
    between: dict         # table name -> worst error in %
    largest_load: float = 0.0
    transients: int = 0
    dc_sessions: int = 0
    drive: dict = field(default_factory=dict)   # (pin, when) -> drive.Surface
    stage: object = None                        # inner.OutputStage of a cell with an inner stage
    inner: dict = field(default_factory=dict)   # (pin, when, input edge, slew, load) -> inner crossing times in s
    seconds: float = 0.0
    area: float = 0.0
    failing: frozenset = frozenset()   # intervals to split, ("slew", i) and ("load", j), where the check misses

    @property
    def worst_between(self):
        return max(self.between.values())

    @property
    def met(self):
        return not exceeds(self.worst_between)


def round_sig(value, digits=5):
    if value == 0:
        return 0.0
    return float(f"{value:.{digits - 1}e}")


def geometric(first, last, count):
    return [round_sig(value) for value in np.geomspace(first, last, count)]


def load_axis(largest, count=GRID_POINTS):
    """Zero load, then geometric from FIRST_LOAD to the largest load, count points in all."""
    if not largest > FIRST_LOAD:
        raise ValueError(f"largest load {largest} pF is not above the first load {FIRST_LOAD} pF")
    return [0.0] + geometric(FIRST_LOAD, largest, count - 1)


def midpoint(low, high):
    """The point that splits an interval of a geometric axis, arithmetic next to zero."""
    if low <= 0:
        return round_sig((low + high) / 2)
    return round_sig(math.sqrt(low * high))


def cell_area(cell):
    library, _ = kit.library_of(cell)
    path = kit.lef_path(library)
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            return round(float(words[1]) * float(words[3]), 6)
        elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
            break
    raise kit.KitError(f"{path} gives no SIZE for {cell}")


class Characterizer:
    def __init__(self, corner, pool=None, build=None, log=None):
        self.corner = corner
        self.build = Path(build or runner.BUILD)
        self.pool = pool or Pool(build=self.build)
        self.log = log or (lambda text: print(text, file=sys.stderr, flush=True))
        self.header = header.write_header(corner.process, self.build / "headers")
        self.points = {}
        self.inner_points = {}  # (job key, slew, load) -> inner crossing times in s, for cells with an inner stage
        self.nodes = {}         # cell -> inner node or None
        self.measured = {}      # cell -> (current surfaces, pin capacitance, output stage), which the grid does not change
        self.transients = {}    # cell -> transients run, since cells may run side by side
        self.dc_sessions = {}
        self._lock = threading.Lock()

    def _count(self, cell, runs):
        with self._lock:
            self.transients[cell] = self.transients.get(cell, 0) + runs

    def _count_dc(self, cell):
        with self._lock:
            self.dc_sessions[cell] = self.dc_sessions.get(cell, 0) + 1

    # Deck building

    def inner_node(self, cell):
        if cell not in self.nodes:
            self.nodes[cell] = inner.inner_node(cell)
        return self.nodes[cell]

    def _session_text(self, job, cell_netlist, netlist_path, items, margin):
        vdd = self.corner.vdd
        node = self.inner_node(job.cell)
        rising = job.input_edge == "rise"
        output_rising = job.output_edge == "rise"
        blocks = []
        for index, (slew, load, estimate) in enumerate(items):
            tramp = slew / SLEW_SHARE * 1e-9
            tstart = 5e-12
            window = (estimate * 1e-9) / SLEW_SHARE
            tstop = tstart + tramp + margin * (window + 50e-12)
            tmax = max_step(tramp, window)
            tin = deck.spice_number(tstart + 0.5 * tramp)
            # Halt each transient once the output, and the inner node where the cell has one, is past its last level
            stop = "stop " + deck.past(job.output.lower(), job.output_edge, (0.8 if output_rising else 0.2) * vdd)
            if node:
                stop += " " + inner.stop_condition(node, vdd, job.output_edge)
            blocks.append(deck.render_template(
                "arc_point.sp", index=index, slew=slew, load=load,
                tstart=deck.spice_number(tstart), tramp=deck.spice_number(tramp),
                cload=deck.spice_number(load * 1e-12), temp=self.corner.temp,
                stop=stop, tstep=deck.spice_number(tmax), tstop=deck.spice_number(tstop), tmax=deck.spice_number(tmax),
                output=job.output.lower(), edge="rise" if output_rising else "fall",
                v50=deck.spice_number(0.5 * vdd), v20=deck.spice_number(0.2 * vdd),
                v80=deck.spice_number(0.8 * vdd), tin=tin,
                slew_expr=(f"t80_{index} - t20_{index}" if output_rising else f"t20_{index} - t80_{index}"),
                inner=inner.measures(index, node, vdd, job.output_edge, tin) if node else ""))
        title = f"{job.cell} {job.pin} {job.input_edge} {job.state.when or 'no side inputs'} at {self.corner.name}"
        return deck.render_template(
            "arc_tran.sp", title=title, header=self.header, netlist=netlist_path, vdd=vdd,
            vstart=0 if rising else vdd, vend=vdd if rising else 0, sides=side_sources(job.state.values, vdd),
            pin=job.pin.lower(), ports=port_nodes(cell_netlist), cell=job.cell,
            output=job.output.lower(), options=SIMULATOR_OPTIONS, points="\n".join(blocks))

    # Simulation

    def _run_session(self, task, run_dir):
        job, cell_netlist, netlist_path, items = task
        margin = 4.0
        for attempt in range(RETRIES + 1):
            text = self._session_text(job, cell_netlist, netlist_path, items, margin)
            expect = [f"{name}_{index}" for index in range(len(items)) for name in ("delay", "slew")]
            node = self.inner_node(job.cell)
            if node:
                expect += [name for index in range(len(items)) for name in inner.measure_names(index)]
            try:
                values = runner.run(text, expect, self.corner.temp, run_dir, build=self.build,
                                    on_run=lambda: self._count(job.cell, len(items)))
            except runner.MeasureError:
                if attempt == RETRIES:
                    raise
                margin *= 2
                continue
            points = [(values[f"delay_{index}"] * 1e9, values[f"slew_{index}"] * 1e9) for index in range(len(items))]
            crossings = [tuple(values[name] for name in inner.measure_names(index)) if node else None
                         for index in range(len(items))]
            return points, crossings

    def simulate(self, requests, label):
        """requests: (job, slew, load, estimate) tuples; returns {(job.key, slew, load): (delay, slew)}."""
        by_job = {}
        for job, slew, load, estimate in requests:
            if (job.key, slew, load) in self.points:
                continue
            by_job.setdefault(job.key, (job, []))[1].append((slew, load, estimate))
        tasks = []
        for job, items in by_job.values():
            path, cell_netlist = netlist.write_netlist(job.cell, self.build / "netlists")
            items = sorted(set(items))
            for start in range(0, len(items), POINTS_PER_SESSION):
                tasks.append((job, cell_netlist, path, items[start:start + POINTS_PER_SESSION]))
        if tasks:
            self.log(f"  {label}: {sum(len(task[3]) for task in tasks)} points in {len(tasks)} sessions")
            results = self.pool.map(self._run_session, tasks, label=label)
            for task, (values, crossings) in zip(tasks, results):
                for (slew, load, _), value, times in zip(task[3], values, crossings):
                    self.points[(task[0].key, slew, load)] = value
                    if times is not None:
                        self.inner_points[(task[0].key, slew, load)] = times
        return self.points

    # Load range

    def _probe(self, jobs, estimates):
        """Output slew against load of every edge, from two loads at the least input slew."""
        slew = SLEW_INDEX[0]
        self.simulate([(job, slew, load, MAX_SLEW * 4) for job in jobs for load in PROBE_LOADS],
                      f"{jobs[0].cell} {self.corner.name} probe")
        for job in jobs:
            low, high = (self.points[(job.key, slew, load)][1] for load in PROBE_LOADS)
            estimates[job.key] = slew_fit(PROBE_LOADS, (low, high), f"{job.cell} {job.pin} {job.input_edge}")

    def _largest_load(self, jobs, estimates):
        slew = SLEW_INDEX[0]
        self._probe(jobs, estimates)
        guess = round_sig(load_limit(estimates.values()), 4)

        # refine once by secant on the slowest edge
        self.simulate([(job, slew, guess, MAX_SLEW) for job in jobs], f"{jobs[0].cell} {self.corner.name} probe at largest load")
        reached = [self.points[(job.key, slew, guess)][1] for job in jobs]
        worst = jobs[slowest_index(reached)]
        offset, gain = slew_fit((PROBE_LOADS[1], guess),
                                (self.points[(worst.key, slew, PROBE_LOADS[1])][1], max(reached)), worst.cell)
        return round_sig((MAX_SLEW - offset) / gain, 4)

    # Grid and tables

    def _jobs(self, cell):
        output, function = functions.function_of(cell)
        cell_arcs = arcs_module.enumerate_arcs(output, function)
        jobs = [Job(cell, arc.pin, output, state, index, edge)
                for arc in cell_arcs for index, state in enumerate(arc.states) for edge in ("rise", "fall")]
        return output, function, cell_arcs, jobs

    def _estimate(self, estimates, job, load):
        offset, gain = estimates[job.key]
        return max(offset + gain * load, 0.005)

    def _grid_requests(self, jobs, estimates, slews, loads):
        return [(job, s, c, self._estimate(estimates, job, c)) for job in jobs for s in slews for c in loads]

    def _check_requests(self, jobs, estimates, slews, loads):
        requests = []
        for i, j in check_cells(len(slews), len(loads)):
            s, c = centre(slews, loads, i, j)
            requests += [(job, s, c, self._estimate(estimates, job, c)) for job in jobs]
        return requests

    def _table(self, job, slews, loads, position):
        return np.array([[self.points[(job.key, s, c)][position] for c in loads] for s in slews])

    def _group_tables(self, cell_arcs, jobs, slews, loads):
        """Tables per (pin, state index) and the slowest state per pin."""
        tables = {}
        for job in jobs:
            kinds = tables.setdefault((job.pin, job.state_index), {})
            kinds[f"cell_{job.output_edge}"] = self._table(job, slews, loads, 0)
            kinds[f"{job.output_edge}_transition"] = self._table(job, slews, loads, 1)
        unconditional = {arc.pin: arcs_module.slowest([tables[(arc.pin, index)] for index in range(len(arc.states))])
                         for arc in cell_arcs}
        return tables, unconditional

    def _point_errors(self, cell_arcs, jobs, slews, loads, tables, unconditional, s, c):
        """Error of every written table at one simulated point off the grid, in %, by table name."""
        axes = (np.array(slews), np.array(loads))
        by_pin = {arc.pin: arc for arc in cell_arcs}

        # pair each written table with its one-point simulation
        simulated, slowest = self._group_tables(cell_arcs, jobs, [s], [c])
        groups = [((pin, None), unconditional[pin], slowest[pin]) for pin in by_pin]
        groups += [(key, tables[key], values) for key, values in simulated.items() if conditional(by_pin[key[0]])]
        return {table_name(pin, index, kind): error_pct(Table(*axes, source[kind]).lookup(s, c), float(value[0, 0]))
                for (pin, index), source, values in groups for kind, value in values.items()}

    def _between_errors(self, cell_arcs, jobs, slews, loads, tables, unconditional):
        """Worst error of each table between points, in %, and the worst error of each cell that misses."""
        errors = {}
        failing = {}
        for i, j in check_cells(len(slews), len(loads)):
            found = self._point_errors(cell_arcs, jobs, slews, loads, tables, unconditional,
                                       *centre(slews, loads, i, j))
            for name, error in found.items():
                errors[name] = max(errors.get(name, 0.0), error)
            if exceeds(max(found.values())):
                failing[(i, j)] = max(found.values())
        return errors, failing

    def _splits(self, cell_arcs, jobs, estimates, slews, loads, tables, unconditional, failing):
        """The intervals to split, as ("slew", i) and ("load", j). Each missing cell is also simulated at the
        middle of its two edges, and an axis splits where its own edge misses by more than half the centre's
        error; where neither does, both split."""
        edges = {}
        for i, j in failing:
            s, c = centre(slews, loads, i, j)
            edges[(i, j)] = ((s, loads[j]), (slews[i], c))
        requests = [(job, s, c, self._estimate(estimates, job, c))
                    for pair in edges.values() for s, c in pair for job in jobs]
        self.simulate(requests, f"{jobs[0].cell} {self.corner.name} edges of {len(failing)} cells")
        splits = set()
        for (i, j), ((slew_s, slew_c), (load_s, load_c)) in sorted(edges.items()):
            along_slew = max(self._point_errors(cell_arcs, jobs, slews, loads, tables, unconditional,
                                                slew_s, slew_c).values())
            along_load = max(self._point_errors(cell_arcs, jobs, slews, loads, tables, unconditional,
                                                load_s, load_c).values())
            half = failing[(i, j)] / 2
            if along_slew > half:
                splits.add(("slew", i))
            if along_load > half:
                splits.add(("load", j))
            if along_slew <= half and along_load <= half:
                splits |= {("slew", i), ("load", j)}
        return frozenset(splits)

    # Pin capacitance

    def _capacitance(self, cell, cell_arcs, output):
        tasks = [(cell, arc.pin, output, arc.states[0]) for arc in cell_arcs]
        results = self.pool.map(self._run_capacitance, tasks, label=f"{cell} {self.corner.name} pin capacitance")
        return {task[1]: value for task, value in zip(tasks, results)}

    def _run_capacitance(self, task, run_dir):
        cell, pin, output, state = task
        return pin_capacitance(self.corner, cell, pin, output, state.values, PIN_SLEW, PIN_LOAD,
                               run_dir, self.header, self.build, on_run=lambda: self._count(cell, 2))

    # Output current surfaces

    def _drive(self, cell, cell_arcs, output):
        [surfaces] = self.pool.map(self._run_drive, [(cell, cell_arcs, output)], label=f"{cell} {self.corner.name} current surfaces")
        for (pin, when), surface in surfaces.items():
            at_low, at_high = surface.mid_swing()
            self.log(f"  {cell} {self.corner.name} drive {drive.describe(pin, when)}: at an output of {surface.vdd / 2:g} V, "
                     f"{at_low * 1e3:+.4f} mA with the input at 0 V and {at_high * 1e3:+.4f} mA at {surface.vdd:g} V")
        return surfaces

    def _run_drive(self, task, run_dir):
        cell, cell_arcs, output = task
        return drive.measure_surfaces(self.corner, cell, output, cell_arcs, run_dir, self.header, self.build,
                                      SIMULATOR_OPTIONS, on_run=lambda: self._count_dc(cell))

    # Output stage of a cell with an inner stage

    def _stage(self, cell, output):
        node = self.inner_node(cell)
        if node is None:
            return None
        [stage] = self.pool.map(self._run_stage, [(cell, output, node)], label=f"{cell} {self.corner.name} output stage")
        self.log(f"  {cell} {self.corner.name} output stage over {node}: {stage.output_capacitance * 1e15:.3f} fF at "
                 f"the output, {stage.coupling_capacitance * 1e15:.3f} fF to the inner node")
        return stage

    def _run_stage(self, task, run_dir):
        cell, output, node = task
        return inner.measure_stage(self.corner, cell, output, node, run_dir, self.header, self.build,
                                   SIMULATOR_OPTIONS, on_run=lambda: self._count_dc(cell))

    # Whole cell

    def initial_axes(self, cell):
        """The grid that growth starts from: geometric input slews, and loads from zero to the load at
        which the slowest edge reaches MAX_SLEW."""
        _, _, _, jobs = self._jobs(cell)
        largest = self._largest_load(jobs, {})
        self.log(f"  {cell} {self.corner.name}: largest load {largest} pF (output slew {MAX_SLEW} ns)")
        return geometric(*SLEW_INDEX, GRID_POINTS), load_axis(largest)

    def characterize(self, cell, axes):
        """Tables of one cell on the grid axes (slews, loads), with its check between points and the
        intervals that the check would split."""
        started = time.monotonic()
        transients = self.transients.get(cell, 0)
        dc_sessions = self.dc_sessions.get(cell, 0)
        output, function, cell_arcs, jobs = self._jobs(cell)
        slews, loads = check_axes(cell, *axes)
        self.log(f"{cell} at {self.corner.name}: {len(cell_arcs)} arcs, {len(jobs)} sensitised edges, "
                 f"grid {len(slews)}x{len(loads)}")

        # measure the current surfaces first, since they take one short session and a bad cell fails here
        if cell not in self.measured:
            self.measured[cell] = (self._drive(cell, cell_arcs, output), None, self._stage(cell, output))
        estimates = {}
        self._probe(jobs, estimates)

        # tables, their check between points, and where a miss would split the grid
        self.simulate(self._grid_requests(jobs, estimates, slews, loads), f"{cell} {self.corner.name} grid {len(slews)}x{len(loads)}")
        self.simulate(self._check_requests(jobs, estimates, slews, loads), f"{cell} {self.corner.name} between points")
        tables, unconditional = self._group_tables(cell_arcs, jobs, slews, loads)
        errors, failing = self._between_errors(cell_arcs, jobs, slews, loads, tables, unconditional)
        self.log(f"  {cell} {self.corner.name}: grid {len(slews)}x{len(loads)}, worst error between points "
                 f"{max(errors.values()):.3f} %")
        splits = frozenset()
        if failing:
            splits = self._splits(cell_arcs, jobs, estimates, slews, loads, tables, unconditional, failing)

        surfaces, capacitance, stage = self.measured[cell]
        if capacitance is None:
            capacitance = self._capacitance(cell, cell_arcs, output)
            self.measured[cell] = (surfaces, capacitance, stage)
        waveforms = {}
        if stage is not None:
            for job in jobs:
                for slew in slews:
                    for load in loads:
                        times = self.inner_points[(job.key, slew, load)]
                        inner.check_times(times, f"{cell} {job.pin} {job.state.when or 'no side inputs'} "
                                                 f"{job.input_edge} at {slew:g} ns, {load:g} pF")
                        waveforms[(job.pin, job.state.when or "", job.input_edge, slew, load)] = times
        return CellResult(cell=cell, corner=self.corner, output=output, function=function, arcs=cell_arcs,
                          slews=slews, loads=loads, tables=tables, unconditional=unconditional,
                          capacitance=capacitance, between=errors, largest_load=loads[-1],
                          transients=self.transients.get(cell, 0) - transients,
                          dc_sessions=self.dc_sessions.get(cell, 0) - dc_sessions,
                          drive=surfaces, stage=stage, inner=waveforms,
                          seconds=time.monotonic() - started, area=cell_area(cell),
                          failing=splits)

    def grid_tables(self, cell, axes):
        """The tables of one cell on the fixed axes (slews, loads) from the grid transients alone, as
        characterize() groups them: per (pin, state index), and the slowest state per pin."""
        _, _, cell_arcs, jobs = self._jobs(cell)
        slews, loads = check_axes(cell, *axes)
        estimates = {}
        self._probe(jobs, estimates)
        self.simulate(self._grid_requests(jobs, estimates, slews, loads),
                      f"{cell} {self.corner.name} grid {len(slews)}x{len(loads)}")
        return self._group_tables(cell_arcs, jobs, slews, loads)


def characterize_cell(cell, characterizers, axes=None, log=None):
    """One cell at every corner of characterizers (name -> Characterizer), all on one grid.

    With axes None the grid starts at AXIS_CORNER, which must be among them, and grows there alone until
    its check between points holds; then every corner is checked, and a miss at any corner grows the
    grid for all of them. Given axes stay as they are. Returns the last result of each corner, with the
    transients, DC sessions and time of all its rounds."""
    log = log or next(iter(characterizers.values())).log
    spent = {name: [0, 0, 0.0] for name in characterizers}

    def rounds(names, axes, fixed):
        while True:
            results = [characterizers[name].characterize(cell, axes) for name in names]
            for result in results:
                for index, value in enumerate((result.transients, result.dc_sessions, result.seconds)):
                    spent[result.corner.name][index] += value
            splits = set().union(*(result.failing for result in results))
            if not splits or fixed:
                return results, axes
            grown = grow(*axes, splits)
            missed = ", ".join(result.corner.name for result in results if result.failing)
            if grown is None:
                log(f"  {cell}: grid limit of {MAX_GRID_POINTS} points reached; the check between points misses "
                    f"at {missed}")
                return results, axes
            if len(names) > 1:
                log(f"  {cell}: the check between points misses at {missed}; the grid grows for every corner")
            axes = grown

    fixed = axes is not None
    if not fixed:
        _, axes = rounds([AXIS_CORNER], characterizers[AXIS_CORNER].initial_axes(cell), False)
    results, _ = rounds(list(characterizers), axes, fixed)
    for result in results:
        result.transients, result.dc_sessions, result.seconds = spent[result.corner.name]
    return results


def grow(slews, loads, splits):
    """The grid with a point in each interval to split, or None past MAX_GRID_POINTS."""
    new_slews = sorted(set(slews) | {round_sig(math.sqrt(slews[i] * slews[i + 1])) for axis, i in splits if axis == "slew"})
    new_loads = sorted(set(loads) | {midpoint(loads[j], loads[j + 1]) for axis, j in splits if axis == "load"})
    if len(new_slews) > MAX_GRID_POINTS or len(new_loads) > MAX_GRID_POINTS:
        return None
    return new_slews, new_loads


def centre(slews, loads, i, j):
    """The point that Toric checks in the middle of a grid cell."""
    return round_sig((slews[i] + slews[i + 1]) / 2), round_sig((loads[j] + loads[j + 1]) / 2)


def check_axes(cell, slews, loads):
    """A fixed grid must be one that this characteriser could have grown: rising, zero load first."""
    slews, loads = [float(value) for value in slews], [float(value) for value in loads]
    for name, axis in (("input slew", slews), ("load", loads)):
        if len(axis) < GRID_POINTS or any(b <= a for a, b in zip(axis, axis[1:])):
            raise ValueError(f"{cell}: the fixed {name} axis {axis} is not {GRID_POINTS} or more rising points")
    if loads[0] != 0.0:
        raise ValueError(f"{cell}: the fixed load axis begins at {loads[0]} pF, not at zero load")
    if slews[0] <= 0:
        raise ValueError(f"{cell}: the fixed input slew axis begins at {slews[0]} ns")
    return slews, loads


def axes_of(path, cell):
    """The grid of a cell's Liberty file written by Toric: index_1 and index_2 of its tables."""
    from toric.liberty.reader import read_library

    library = read_library(path)
    found = library.cell(cell)
    grids = {(tuple(table.index_1), tuple(table.index_2))
             for pin in found.pins.values() for timing in pin.timings for table in timing.tables.values()}
    if len(grids) != 1:
        raise ValueError(f"{path}: {cell} has {len(grids)} different grids; a Toric file has one")
    slews, loads = grids.pop()
    return list(slews), list(loads)


def conditional(arc):
    """Whether an arc gets a timing group per side state besides its unconditional one."""
    return len(arc.states) > 1 or bool(arc.states[0].when)


def max_step(tramp, window):
    """Largest time step of a point in s: a fiftieth of the input ramp or of the output window,
    whichever is shorter, but never below a fiftieth of a 25th of the longer one, since the output
    takes at least that long to switch. The floor cuts the steps of the grid's far corners by two to
    four times. At the 32 points tried (16 with a slow input ramp, 16 with a heavy load, on inv_2 at
    tt_025C_1v80 and nand3_1 at ff_100C_1v95) it moved no delay or slew by more than 0.03 % or 0.001 ps."""
    return max(min(tramp, window), max(tramp, window) / 25, 2.5e-12) / 50


def check_cells(count_1, count_2):
    """Cells whose centres Toric checks: the diagonal and the last interval of both axes."""
    cells = {(index, index) for index in range(min(count_1, count_2) - 1)}
    cells |= {(count_1 - 2, j) for j in range(count_2 - 1)}
    cells |= {(i, count_2 - 2) for i in range(count_1 - 1)}
    return sorted(cells)


def slew_fit(loads, slews, what):
    """Offset and gain of output slew against load through two points."""
    gain = (slews[1] - slews[0]) / (loads[1] - loads[0])
    if not gain > 0:
        raise runner.SpiceError(f"{what}: output slew does not grow with load ({slews[0]} to {slews[1]} ns)")
    return slews[0] - gain * loads[0], gain


def load_limit(fits):
    """The least load at which any edge reaches the largest slew."""
    return min((MAX_SLEW - offset) / gain for offset, gain in fits)


def slowest_index(values):
    return max(range(len(values)), key=lambda index: values[index])


def exceeds(error):
    return error > BETWEEN_LIMIT_PCT


def error_pct(table, simulated):
    """Error of a table value in % of the simulated value, or of the floor where that is larger."""
    return abs(table - simulated) / max(abs(simulated), ERROR_FLOOR_NS) * 100


def table_name(pin, index, kind):
    return f"{pin} {'any state' if index is None else f'state {index}'} {kind}"


def side_sources(values, vdd):
    """Voltage sources that hold the side inputs at their state."""
    return "\n".join(f"vside_{pin.lower()} {pin.lower()} 0 {vdd if level else 0}" for pin, level in values.items())


def port_nodes(cell_netlist):
    return " ".join(port.lower() for port in cell_netlist.ports)


def pin_capacitance(corner, cell, pin, output, sides, slew, load, run_dir, header_path, build, on_run=None):
    """Charge drawn from the input source over the ramp, divided by the swing, in pF, per input edge."""
    vdd = corner.vdd
    path, cell_netlist = netlist.write_netlist(cell, Path(build) / "netlists")
    tramp = slew / SLEW_SHARE * 1e-9
    tstart = 5e-12
    text = deck.render_template(
        "pin_charge.sp", title=f"{cell} {pin} charge at {corner.name}", header=header_path,
        netlist=path, vdd=vdd, sides=side_sources(sides, vdd), pin=pin.lower(), ports=port_nodes(cell_netlist),
        cell=cell, output=output.lower(), cload=deck.spice_number(load * 1e-12), tstart=deck.spice_number(tstart),
        tramp=deck.spice_number(tramp), tstop=deck.spice_number(tstart + tramp),
        tmax=deck.spice_number(tramp / 200), temp=corner.temp, options=SIMULATOR_OPTIONS)
    values = runner.run(text, ["charge_rise", "charge_fall"], corner.temp, run_dir, build=build, on_run=on_run)
    return {edge: abs(values[f"charge_{edge}"]) / vdd * 1e12 for edge in ("rise", "fall")}
