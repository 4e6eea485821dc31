# Transistor-level references of a stage

import functools
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from toric.liberty import arcs, functions, netlist
from toric.liberty.characterize import PIN_LOAD, SIMULATOR_OPTIONS, SLEW_SHARE
from toric.net.network import NetError
from toric.spice import deck, runner

MODES = ("caps", "cells")
GROUP_RATIO = 4.0
GROUP_SIZE = 6
STEPS = 20000
RETRIES = 3
RAMP_START = 5e-12
NS = 1e-9
PF = 1e-12
RAILS = ("vgnd", "vnb", "vpb", "vpwr")
# Crossings in % of the supply: delay at the middle, slew between the other two
SHARES = (50, 20, 80)


@dataclass(frozen=True)
class SinkProbe:
    """The crossings of one sink node in a deck, and the delay and slew that they give in s."""
    key: str
    edge: str
    input_crossing: float

    @property
    def names(self):
        return [f"t{share}_{self.key}" for share in SHARES]

    def read(self, values):
        middle, low, high = (values[name] for name in self.names)
        slew = high - low if self.edge == "rise" else low - high
        return middle - self.input_crossing, slew


@dataclass
class GroupRun:
    """One session of stages whose stop times lie within the group ratio."""
    stages: list
    stop_time: float = 0.0    # s, of the run that gave the results
    transients: int = 0       # real ngspice runs, cache hits not counted
    seconds: float = 0.0


@dataclass
class ReferenceRuns:
    mode: str
    groups: list = field(default_factory=list)
    seconds: float = 0.0      # wall time of all groups side by side

    @property
    def transients(self):
        return sum(group.transients for group in self.groups)


# Grouping

def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def check_stop_time(name, stop):
    if not positive(stop):
        raise NetError(f"stage {name}: stop time {stop!r} is not a positive number of seconds")
    return stop


def group_stages(stop_times, ratio=GROUP_RATIO, size=GROUP_SIZE):
    """Stage names in groups, fastest first, each group's slowest stop time at most ratio times its fastest,
    and at most size stages, so that the groups of a large set share the cores."""
    if not ratio >= 1:
        raise NetError(f"group ratio {ratio} is below 1")
    if not size >= 1:
        raise NetError(f"group size {size} is below 1")
    for name, stop in stop_times.items():
        check_stop_time(name, stop)

    groups = []
    for name in sorted(stop_times, key=lambda name: (stop_times[name], name)):
        if groups and stop_times[name] <= ratio * stop_times[groups[-1][0]] and len(groups[-1]) < size:
            groups[-1].append(name)
        else:
            groups.append([name])
    return groups


# Stage circuit

def driver_state(stage):
    """The driver's output pin, its side levels and the output edge that the stage's input edge gives."""
    if stage.input_edge not in ("rise", "fall"):
        raise NetError(f"{stage.path}: input edge {stage.input_edge!r} is neither rise nor fall")
    try:
        output, text = functions.function_of(stage.driver)
        function = functions.parse(text)
    except functions.FunctionError as error:
        raise NetError(f"{stage.path}: {error}") from None
    if stage.input_pin not in function.pins:
        raise NetError(f"{stage.path}: {stage.driver} has no input {stage.input_pin}")

    # Check the side states
    levels = {}
    for pin, value in stage.sides.items():
        if pin == stage.input_pin or pin not in function.pins:
            raise NetError(f"{stage.path}: {pin} is no side input of {stage.driver} {stage.input_pin}")
        if value not in (0, 1):
            raise NetError(f"{stage.path}: side input {pin} = {value!r} is neither 0 nor 1")
        levels[pin] = bool(value)
    missing = [pin for pin in function.pins if pin != stage.input_pin and pin not in levels]
    if missing:
        raise NetError(f"{stage.path}: the reference needs a level for side input {', '.join(missing)}")

    low = function.evaluate({**levels, stage.input_pin: False})
    high = function.evaluate({**levels, stage.input_pin: True})
    if low == high:
        raise NetError(f"{stage.path}: side state {stage.sides} holds {stage.driver} {output} "
                       f"while {stage.input_pin} switches")
    if high:
        edge = stage.input_edge
    else:
        edge = "fall" if stage.input_edge == "rise" else "rise"
    return output, levels, edge


def output_edge(stage):
    """The edge that the driver's output, and so every sink, makes."""
    return driver_state(stage)[2]


def sink_state(sink, what):
    """The sink cell's output and the first sensitising levels of its other inputs."""
    try:
        output, text = functions.function_of(sink.cell)
    except functions.FunctionError as error:
        raise NetError(f"{what}: {error}") from None
    for arc in arcs.enumerate_arcs(output, text):
        if arc.pin == sink.pin:
            return output, dict(arc.states[0].values)
    raise NetError(f"{what}: {sink.cell} has no arc from {sink.pin}")


def net_subcircuit(net, name):
    """The net's subcircuit as written, renamed."""
    text = net.text or Path(net.path).read_text()
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", net.name.lower()]]
    if len(starts) != 1:
        raise NetError(f"{net.path}: {len(starts)} subcircuits named {net.name}, expected one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        first = lines[end].split()[:1]
        keyword = first[0].lower() if first else ""
        if keyword == ".subckt":
            raise NetError(f"{net.path}:{end + 1}: subcircuit inside {net.name}")
        if keyword == ".ends":
            words = lines[start].split()
            return "\n".join([" ".join([words[0], name, *words[2:]]), *lines[start + 1:end], f".ends {name}"])
    raise NetError(f"{net.path}: subcircuit {net.name} has no .ends")


@functools.cache
def cell_ports(cell):
    return tuple(netlist.cell_netlist(cell).ports)


def cell_instance(name, cell, connections, levels, what):
    """An instance line of a kit cell, with rails, named pins and side levels in port order."""
    ports = cell_ports(cell)
    known = {port.lower() for port in ports}
    for pin in [*connections, *levels]:
        if pin.lower() not in known:
            raise NetError(f"{what}: {cell} has no pin {pin}")
    connections = {pin.lower(): node for pin, node in connections.items()}
    levels = {pin.lower(): "vpwr" if level else "vgnd" for pin, level in levels.items()}

    nodes = []
    for port in ports:
        key = port.lower()
        if key in RAILS:
            nodes.append(key)
        elif key in connections:
            nodes.append(connections[key])
        elif key in levels:
            nodes.append(levels[key])
        else:
            raise NetError(f"{what}: {cell} pin {port} would be left open")
    return f"{name} {' '.join(nodes)} {cell}"


def stage_block(index, stage, caps, mode, vdd):
    """The circuit of one stage and its measures, with its own prefix."""
    prefix = f"s{index}"
    what = f"stage {stage.name} ({stage.path})"
    output, levels, edge = driver_state(stage)
    net = stage.net
    node = {port: f"{prefix}_n_{port}" for port in net.ports}

    # Check the sinks
    nodes = [sink.node for sink in stage.sinks]
    if not nodes:
        raise NetError(f"{what}: no sinks")
    for sink in stage.sinks:
        if sink.node not in net.ports[1:]:
            raise NetError(f"{what}: sink node {sink.node} is no sink port of {net.name}")
    if len(set(nodes)) != len(nodes):
        raise NetError(f"{what}: a sink node is listed twice")

    # Drive the net
    if not positive(stage.slew_ns):
        raise NetError(f"{what}: input slew {stage.slew_ns!r} ns is not positive")
    tramp = stage.slew_ns * NS / SLEW_SHARE
    start, end = (0, vdd) if stage.input_edge == "rise" else (vdd, 0)
    lines = [f"* stage {stage.name}: {stage.driver} {stage.input_pin} {stage.input_edge}, "
             f"{stage.slew_ns:g} ns into {net.name}",
             net_subcircuit(net, f"{prefix}_{net.name}"),
             f"vin_{prefix} {prefix}_in 0 pwl(0 {start} {deck.spice_number(RAMP_START)} {start} "
             f"{deck.spice_number(RAMP_START + tramp)} {end})",
             cell_instance(f"xdriver_{prefix}", stage.driver,
                           {stage.input_pin: f"{prefix}_in", output: node[net.ports[0]]}, levels, what),
             f"xnet_{prefix} {' '.join(node[port] for port in net.ports)} {prefix}_{net.name}"]

    # Load each sink node
    for number, sink in enumerate(stage.sinks):
        if mode == "caps":
            farads = caps.get(sink.node)
            if not positive(farads):
                raise NetError(f"{what}: sink {sink.node} has no positive capacitance ({farads!r})")
            lines.append(f"csink_{prefix}_{number} {node[sink.node]} 0 {deck.spice_number(farads)}")
        else:
            sink_output, sink_levels = sink_state(sink, what)
            load = f"{prefix}_q{number}"
            lines.append(cell_instance(f"xsink_{prefix}_{number}", sink.cell,
                                       {sink.pin: node[sink.node], sink_output: load}, sink_levels, what))
            lines.append(f"cq_{prefix}_{number} {load} 0 {deck.spice_number(PIN_LOAD * PF)}")
    if mode == "caps" and set(caps) != set(nodes):
        raise NetError(f"{what}: capacitances given for {sorted(caps)}, sinks are {sorted(nodes)}")

    # Measure each sink's crossings, and stop once the sink is past the last level that its edge crosses
    measures = []
    probes = {}
    stops = []
    for number, sink in enumerate(stage.sinks):
        probe = SinkProbe(f"{prefix}_{number}", edge, RAMP_START + tramp / 2)
        for share, name in zip(SHARES, probe.names):
            level = deck.spice_number(vdd * share / 100)
            measures.append(f"meas tran {name} when v({node[sink.node]})={level} {edge}=1")
        probes[sink.node] = probe
        stops.append(stop_condition(node[sink.node], edge, vdd))
    return "\n".join(lines), "\n".join(measures), probes, stops


def stop_condition(node, edge, vdd):
    """An ngspice stop condition that holds once a sink of this edge is past the last of its crossings.

    A rising sink starts below every level, so by the time it is above the highest it has crossed each
    of them rising once; a falling sink likewise below the lowest."""
    if edge not in ("rise", "fall"):
        raise NetError(f"sink edge {edge!r} is neither rise nor fall")
    return deck.past(node, edge, vdd * (max(SHARES) if edge == "rise" else min(SHARES)) / 100)


# Session

def stage_deck(stages, sink_caps, stop_times, corner, header, mode, build, stretch=1,
               temperature_from_header=False):
    """One deck for a group of stages; returns its text and {stage: {node: SinkProbe}}.

    The transient runs to stretch times the group's longest stop time, with a STEPS-th of that as its
    largest step, and halts as soon as every sink is past the last level that it crosses. The halt ends the
    same analysis early, so every time point and crossing up to there is that of a run to the end. With
    temperature_from_header it runs at the header's own .temp (a sign-off header).
    """
    if mode not in MODES:
        raise NetError(f"reference mode {mode!r} is neither caps nor cells")
    if not stages:
        raise NetError("a reference deck needs at least one stage")
    stop_time = stretch * max(check_stop_time(stage.name, stop_times.get(stage.name)) for stage in stages)

    # Build each stage
    blocks, measures, probes, stops = [], [], {}, []
    for index, stage in enumerate(stages):
        caps = sink_caps.get(stage.name, {}) if mode == "caps" else None
        block, measure, probes[stage.name], conditions = stage_block(index, stage, caps, mode, corner.vdd)
        blocks.append(block)
        measures.append(measure)
        stops += conditions

    # Name every included file by its absolute path, since ngspice runs in a worker's own folder
    header = Path(header).resolve()
    build = Path(build).resolve()

    # Write every cell netlist once
    cells = {stage.driver for stage in stages}
    if mode == "cells":
        cells |= {sink.cell for stage in stages for sink in stage.sinks}
    includes = []
    for cell in sorted(cells):
        path, _ = netlist.write_netlist(cell, Path(build) / "netlists")
        includes.append(f".include {path}")

    step = stop_time / STEPS
    if temperature_from_header:
        temperature = "* the transient runs at the header's own .temp"
    else:
        temperature = f"set temp = {corner.temp:.10g}"
    title = f"toric stage reference ({mode}): {', '.join(stage.name for stage in stages)} at {corner.name}"
    text = deck.render_template(
        "stage.sp", title=title, header=header, cells="\n".join(includes), vdd=corner.vdd,
        stages="\n\n".join(blocks), options=SIMULATOR_OPTIONS, temperature=temperature,
        stop="stop " + " ".join(stops), step=deck.spice_number(step), tstop=deck.spice_number(stop_time),
        measures="\n".join(measures))
    return text, probes


def run_references(stages, sink_caps, stop_times, corner, header, pool, build, mode="caps",
                   temperature_from_header=False):
    """Delay and slew of every sink in s, as {stage: {node: (delay, slew)}}, and the runs that gave them.

    sink_caps is {stage: {node: F}} in caps mode and is not read in cells mode. stop_times is
    {stage: s}. A window that proves too short is doubled, at most RETRIES times.
    """
    by_name = {}
    for stage in stages:
        if stage.name in by_name:
            raise NetError(f"two stages are named {stage.name}")
        by_name[stage.name] = stage
    if set(stop_times) != set(by_name):
        raise NetError(f"stop times given for {sorted(stop_times)}, stages are {sorted(by_name)}")
    if mode == "caps" and not set(by_name) <= set(sink_caps):
        raise NetError(f"no sink capacitances for {sorted(set(by_name) - set(sink_caps))}")
    groups = [GroupRun(names) for names in group_stages(stop_times)]

    # Check every stage and write its netlists before any run. Workers then only read the netlists,
    # because write_netlist gives every writer of a cell the same temporary file.
    for group in groups:
        stage_deck([by_name[name] for name in group.stages], sink_caps, stop_times, corner, header, mode, build,
                   temperature_from_header=temperature_from_header)

    def run_group(group, run_dir):
        started = time.monotonic()
        members = [by_name[name] for name in group.stages]
        longest = max(stop_times[name] for name in group.stages)

        def count():
            group.transients += 1

        for attempt in range(RETRIES + 1):
            stretch = 2 ** attempt
            text, probes = stage_deck(members, sink_caps, stop_times, corner, header, mode, build, stretch,
                                      temperature_from_header)
            expect = [name for nodes in probes.values() for probe in nodes.values() for name in probe.names]
            try:
                values = runner.run(text, expect, corner.temp, run_dir, build=build, on_run=count)
            except runner.MeasureError:
                if attempt == RETRIES:
                    raise
                continue
            group.stop_time = stretch * longest
            group.seconds = time.monotonic() - started
            return {stage: {node: probe.read(values) for node, probe in nodes.items()}
                    for stage, nodes in probes.items()}

    started = time.monotonic()
    results = {}
    for found in pool.map(run_group, groups, label=f"stage references ({mode})"):
        results.update(found)
    runs = ReferenceRuns(mode, groups, time.monotonic() - started)
    return {stage.name: results[stage.name] for stage in stages}, runs
