# Inner stage of a driver

import math
import os
import re
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from toric.liberty import drive, functions, netlist
from toric.spice import deck, runner

# Shares of the inner node's swing whose crossing times the arc transients measure
INNER_LEVELS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)
# Output levels and inner levels, as shares of the supply, at which the output stage's capacitances are read
CAPACITANCE_OUTPUT = (0.0, 1 / 6, 2 / 6, 3 / 6, 4 / 6, 5 / 6, 1.0)
CAPACITANCE_INNER = (0.0, 0.5, 1.0)
# Frequency of the small-signal run that gives the capacitances; low enough that the channel's
# conductance and the capacitance stay apart in the admittance
AC_FREQUENCY = 1e6
INSTANCE = "xdut"
SUFFIX = ".inner.csv"
STAGE_SUFFIX = ".stage.csv"
COLUMNS = ("pin", "when", "input_edge", "slew_ns", "load_pf") + tuple(f"t_at_{round(100 * level)}_ns"
                                                                     for level in INNER_LEVELS)
DEVICE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet", re.IGNORECASE)


class InnerError(ValueError):
    pass


def inner_node(cell):
    """The node that drives the cell's output stage, or None where the output transistors' gates are inputs.

    The output stage is every transistor whose drain or source is the output; its gates must all be one node.
    """
    output_pin, _ = functions.function_of(cell)
    cell_netlist = netlist.cell_netlist(cell)
    ports = {port.lower() for port in cell_netlist.ports}
    output = output_pin.lower()
    gates = set()
    for line in cell_netlist.text.splitlines():
        match = DEVICE.match(line.strip())
        if match and output in (match.group(1).lower(), match.group(3).lower()):
            gates.add(match.group(2).lower())
    if not gates:
        raise InnerError(f"{cell}: no transistor drives the output {output_pin}")
    inner = gates - ports
    if not inner:
        return None
    if gates != inner or len(inner) != 1:
        raise InnerError(f"{cell}: the output stage's gates are {', '.join(sorted(gates))}; a model needs them all "
                         f"inputs or all one inner node")
    return inner.pop()


def inner_edge(output_edge):
    """The inner node's edge, because the output stage inverts."""
    return "fall" if output_edge == "rise" else "rise"


def measures(index, node, vdd, output_edge, tin):
    """Deck lines that print the inner node's crossing times of INNER_LEVELS, from the input's 50 %, for one point."""
    edge = inner_edge(output_edge)
    lines = []
    for position, share in enumerate(INNER_LEVELS):
        volt = share * vdd if edge == "rise" else (1.0 - share) * vdd
        name = f"inner_{index}_{position}"
        lines += [f"meas tran at_{name} when v({INSTANCE}.{node})={deck.spice_number(volt)} {edge}=1",
                  f"let {name} = at_{name} - {tin}",
                  f"print {name}"]
    return "\n".join(lines)


def stop_condition(node, vdd, output_edge):
    """An ngspice stop condition that holds once the inner node is past the last of its INNER_LEVELS.

    The node starts beyond every level, so by then it has crossed each of them once."""
    edge = inner_edge(output_edge)
    share = max(INNER_LEVELS)
    return deck.past(f"{INSTANCE}.{node}", edge, (share if edge == "rise" else 1.0 - share) * vdd)


def measure_names(index):
    return [f"inner_{index}_{position}" for position in range(len(INNER_LEVELS))]


def check_times(times, where):
    """Raise unless the crossing times are finite and ascend."""
    if len(times) != len(INNER_LEVELS) or not all(math.isfinite(value) for value in times):
        raise InnerError(f"{where}: inner crossing times {list(times)} are not {len(INNER_LEVELS)} numbers")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise InnerError(f"{where}: inner crossing times {list(times)} do not ascend")


# Output stage

@dataclass(frozen=True, eq=False)
class OutputStage:
    """The output stage's own DC current surface over the inner node's and the output's voltages, and the
    output's own capacitance and its capacitance to the inner node, in F."""
    node: str
    surface: object          # drive.Surface, with pin the inner node
    output_capacitance: float
    coupling_capacitance: float
    points: tuple = ()       # (inner share, output share, output's own F, coupling F) at each small-signal point


def _stage_instance(index, cell_netlist, output, inner, volt_inner, volt_output, ac_on):
    """One instance with its inputs low, its inner node forced and its output held, the small signal on
    the output's source or on the inner node's."""
    nodes = []
    for port in cell_netlist.ports:
        name = port.lower()
        if name in drive.SUPPLY_PORTS:
            nodes.append(name)
        elif port == output:
            nodes.append(f"out_{index}")
        else:
            nodes.append("low")
    output_ac = " ac 1" if ac_on == "output" else ""
    inner_ac = " ac 1" if ac_on == "inner" else ""
    return "\n".join([
        f"x{index} {' '.join(nodes)} {cell_netlist.name}",
        f"vinner_{index} x{index}.{inner} 0 {deck.spice_number(volt_inner)}{inner_ac}",
        f"vout_{index} out_{index} 0 {deck.spice_number(volt_output)}{output_ac}"])


def measure_stage(corner, cell, output, node, run_dir, header_path, build, options, on_run=None):
    """The output stage of a two-stage cell in one session: its DC surface with the inner node forced, and
    its capacitances from a small-signal run with the inner node and the output held at grid levels.

    Instance 0 carries the DC sweep; the others hold one point each, the small signal on the output for
    the output's own capacitance and on the inner node for the coupling.
    """
    vdd = corner.vdd
    levels = drive.levels_of(vdd)
    path, cell_netlist = netlist.write_netlist(cell, Path(build) / "netlists")
    points = [(inner, out) for inner in CAPACITANCE_INNER for out in CAPACITANCE_OUTPUT]
    instances = [_stage_instance(0, cell_netlist, output, node, 0.0, 0.0, None)]
    for index, (inner, out) in enumerate(points, 1):
        instances.append(_stage_instance(index, cell_netlist, output, node, inner * vdd, out * vdd, "output"))
    offset = len(points) + 1
    for index, (inner, out) in enumerate(points, offset):
        instances.append(_stage_instance(index, cell_netlist, output, node, inner * vdd, out * vdd, "inner"))

    # read the swept voltages on the antidiagonal, and the sense current at every point
    positions = [(i, j) for i in range(drive.LEVEL_COUNT) for j in range(drive.LEVEL_COUNT)]
    described = {"points": f"{cell} output stage sweep"}
    prints = []
    for i in range(drive.LEVEL_COUNT):
        j = drive.LEVEL_COUNT - 1 - i
        position = i * drive.LEVEL_COUNT + j
        for name, vector in ((f"inner_{i}_{j}", f"v(x0.{node})"), (f"output_{i}_{j}", "v(out_0)")):
            prints += [f"let {name} = {vector}[{position}]", f"print {name}"]
            described[name] = f"{cell} output stage, {drive.point(levels[i], levels[j])}"
    for position, (i, j) in enumerate(positions):
        name = f"current_{i}_{j}"
        # The current that the cell drives into its output flows on through the output's source
        prints += [f"let {name} = i(vout_0)[{position}]", f"print {name}"]
        described[name] = f"{cell} output stage, {drive.point(levels[i], levels[j])}"
    small = []
    for index in range(1, offset + len(points)):
        name = f"admittance_{index}"
        small += [f"let {name} = imag(-i(vout_{index})) / (2 * pi * {AC_FREQUENCY:g})", f"print {name}"]
        described[name] = f"{cell} output stage small signal {index}"

    text = deck.render_template(
        "stage_surface.sp", title=f"{cell} output stage at {corner.name}", header=header_path, netlist=path,
        vdd=repr(vdd), step=repr(vdd / (drive.LEVEL_COUNT - 1)), instances="\n".join(instances), options=options,
        temp=corner.temp, node=f"x0.{node}", prints="\n".join(prints), frequency=f"{AC_FREQUENCY:g}",
        small="\n".join(small))
    values = runner.run(text, list(described), corner.temp, run_dir, build=build, on_run=on_run)

    # check the sweep
    if values.get("points") != drive.LEVEL_COUNT ** 2:
        raise InnerError(f"{cell} output stage at {corner.name}: the sweep took {values.get('points')} points "
                         f"where {drive.LEVEL_COUNT ** 2} are due")
    for i in range(drive.LEVEL_COUNT):
        j = drive.LEVEL_COUNT - 1 - i
        for name, level in ((f"inner_{i}_{j}", levels[i]), (f"output_{i}_{j}", levels[j])):
            swept = values.get(name)
            if swept is None or not abs(swept - level) <= drive.LEVEL_TOLERANCE:
                raise InnerError(f"{described[name]}: the sweep stood at {swept} V where {level!r} V is due")

    # collect the surface and the capacitances
    currents = np.empty((drive.LEVEL_COUNT, drive.LEVEL_COUNT))
    for i, j in positions:
        value = values.get(f"current_{i}_{j}")
        if value is None or not math.isfinite(value):
            raise InnerError(f"{described[f'current_{i}_{j}']}: current {value}")
        currents[i, j] = value
    surface = drive.Surface(node, "", vdd, levels, currents)
    drive.check_surface(surface, drive.rising_index(surface, "negative_unate"),
                        lambda i, j: f"{cell} output stage at {corner.name}, {drive.point(levels[i], levels[j])}")
    own = [values.get(f"admittance_{index}") for index in range(1, offset)]
    coupling = [values.get(f"admittance_{index}") for index in range(offset, offset + len(points))]
    for name, found in (("output", own), ("coupling", coupling)):
        if any(value is None or not math.isfinite(value) for value in found):
            raise InnerError(f"{cell} output stage at {corner.name}: {name} capacitance missing at a point")
    output_capacitance = float(np.mean(own))
    coupling_capacitance = -float(np.mean(coupling))
    if not output_capacitance > 0 or not coupling_capacitance > 0:
        raise InnerError(f"{cell} output stage at {corner.name}: capacitances {output_capacitance:.4g} F at the "
                         f"output and {coupling_capacitance:.4g} F to the inner node are not both positive")
    readings = tuple((inner, out, own[index], -coupling[index]) for index, (inner, out) in enumerate(points))
    return OutputStage(node, surface, output_capacitance, coupling_capacitance, readings)


# Files

def inner_path(folder, cell, corner):
    return Path(folder) / corner.name / f"{cell}{SUFFIX}"


def stage_path(folder, cell, corner):
    return Path(folder) / corner.name / f"{cell}{STAGE_SUFFIX}"


def inner_text(cell, corner, stage, waveforms, command):
    """The inner waveforms: per pin, state, input edge, slew and load, the crossing times in ns."""
    if not waveforms:
        raise InnerError(f"{cell} at {corner.name} has no inner waveforms to write")
    lines = [
        f"# {cell} at {corner.name}, inner node waveforms and output stage capacitances, generated by Toric "
        f"from its own ngspice runs.",
        f"# Command: {command}",
        "# Do not edit: rebuild with the command above.",
        f"# cell {cell}",
        f"# corner {corner.name}",
        f"# vdd {corner.vdd:.10e} V",
        f"# node {stage.node}",
        f"# levels {','.join(f'{level:g}' for level in INNER_LEVELS)}",
        f"# output_capacitance {stage.output_capacitance:.6e} F",
        f"# coupling_capacitance {stage.coupling_capacitance:.6e} F",
        ",".join(COLUMNS),
    ]
    for (pin, when, edge, slew, load), times in sorted(waveforms.items()):
        where = f"{cell} {drive.describe(pin, when)} {edge} at {slew:g} ns, {load:g} pF"
        if "," in pin or "," in when:
            raise InnerError(f"{where}: pin or state holds a comma")
        check_times(times, where)
        lines.append(f"{pin},{when},{edge},{slew!r},{load!r}," + ",".join(f"{value * 1e9:.6e}" for value in times))
    return "\n".join(lines) + "\n"


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return path


def write_inner(result, folder, command):
    """Write the inner waveforms and the output stage's surface beside the cell's Liberty file."""
    stage = result.stage
    path = _write(inner_path(folder, result.cell, result.corner),
                  inner_text(result.cell, result.corner, stage, result.inner, command))
    text = drive.drive_text(result.cell, result.corner, {(stage.node, ""): stage.surface}, command)
    text = text.replace("output current surfaces", "output stage current surface, over the inner node", 1)
    _write(stage_path(folder, result.cell, result.corner), text)
    return path


@dataclass(frozen=True, eq=False)
class InnerData:
    """The inner waveforms of one cell and corner, and its output stage."""
    path: Path
    vdd: float
    stage: OutputStage
    waveforms: dict          # (pin, when, input edge) -> (slews ns, loads pF, times s [slew, load, level])

    def grid(self, pin, when, input_edge):
        key = (pin, when or "", input_edge)
        if key not in self.waveforms:
            raise InnerError(f"{self.path}: no inner waveforms of {drive.describe(pin, when)}, input {input_edge}")
        return self.waveforms[key]


def read_inner(path):
    """InnerData from an inner waveform file and the output stage file beside it."""
    path = Path(path)
    if not path.is_file():
        raise InnerError(f"{path}: no such inner waveform file")
    header = {}
    rows = {}
    columns = False
    number = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path} line {number}"
        if not line.strip():
            continue
        if line.startswith("#"):
            words = line[1:].split()
            if words[:1] and words[0] in ("vdd", "node", "levels", "output_capacitance", "coupling_capacitance"):
                header[words[0]] = (words, where)
            continue
        fields = [field.strip() for field in line.split(",")]
        if not columns:
            if tuple(fields) != COLUMNS:
                raise InnerError(f"{where}: columns are not {','.join(COLUMNS)}")
            columns = True
            continue
        if len(fields) != len(COLUMNS):
            raise InnerError(f"{where}: garbled line, {len(fields)} fields where {len(COLUMNS)} are due")
        pin, when, edge = fields[:3]
        if not pin or edge not in ("rise", "fall"):
            raise InnerError(f"{where}: garbled pin {pin!r} or input edge {edge!r}")
        slew, load = (_number(text, name, where) for text, name in zip(fields[3:5], COLUMNS[3:5]))
        times = [_number(text, name, where) * 1e-9 for text, name in zip(fields[5:], COLUMNS[5:])]
        check_times(times, where)
        rows.setdefault((pin, when, edge), {})
        if (slew, load) in rows[(pin, when, edge)]:
            raise InnerError(f"{where}: {slew:g} ns and {load:g} pF given twice")
        rows[(pin, when, edge)][(slew, load)] = times
    if not columns:
        raise InnerError(f"{path} line {number}: no column line")
    if not rows:
        raise InnerError(f"{path} line {number}: no inner waveform rows")

    # read the header values
    for name in ("vdd", "node", "levels", "output_capacitance", "coupling_capacitance"):
        if name not in header:
            raise InnerError(f"{path}: no '# {name}' line")
    words, where = header["levels"]
    if len(words) != 2 or tuple(_number(text, "level", where) for text in words[1].split(",")) != INNER_LEVELS:
        raise InnerError(f"{where}: levels are not {','.join(f'{level:g}' for level in INNER_LEVELS)}")
    values = {}
    for name, unit in (("vdd", "V"), ("output_capacitance", "F"), ("coupling_capacitance", "F")):
        words, where = header[name]
        if len(words) != 3 or words[2] != unit:
            raise InnerError(f"{where}: garbled {name} line")
        values[name] = _number(words[1], name, where)
        if not values[name] > 0:
            raise InnerError(f"{where}: {name} {values[name]} {unit} is not positive")
    words, where = header["node"]
    if len(words) != 2:
        raise InnerError(f"{where}: garbled node line")
    node = words[1]

    # read the output stage's surface
    surfaces_path = path.with_name(path.name[:-len(SUFFIX)] + STAGE_SUFFIX)
    try:
        surfaces = drive.read_drive(surfaces_path)
    except drive.DriveError as error:
        raise InnerError(str(error)) from None
    if list(surfaces) != [(node, "")]:
        raise InnerError(f"{surfaces_path}: holds {', '.join(pin for pin, _ in surfaces)} where the output stage "
                         f"over {node} is due")
    surface = surfaces[(node, "")]
    if abs(surface.vdd - values["vdd"]) > drive.LEVEL_TOLERANCE:
        raise InnerError(f"{surfaces_path}: vdd {surface.vdd} V where {path} gives {values['vdd']} V")
    stage = OutputStage(node, surface, values["output_capacitance"], values["coupling_capacitance"])

    # lay each state's points on its grid, which must be whole
    waveforms = {}
    for key, points in rows.items():
        slews = sorted({slew for slew, _ in points})
        loads = sorted({load for _, load in points})
        missing = [(slew, load) for slew in slews for load in loads if (slew, load) not in points]
        if missing:
            raise InnerError(f"{path}: {drive.describe(key[0], key[1])} input {key[2]} has no point at "
                             f"{missing[0][0]:g} ns and {missing[0][1]:g} pF")
        if len(slews) < 2 or len(loads) < 2:
            raise InnerError(f"{path}: {drive.describe(key[0], key[1])} input {key[2]} has a grid of "
                             f"{len(slews)}x{len(loads)} points, too few to interpolate")
        times = np.array([[points[(slew, load)] for load in loads] for slew in slews])
        waveforms[key] = (np.array(slews), np.array(loads), times)
    return InnerData(path, values["vdd"], stage, waveforms)


def _number(text, name, where):
    try:
        return drive._number(text, name, where)
    except drive.DriveError as error:
        raise InnerError(str(error)) from None
