# Output current surfaces

import math
import os
import re
import threading
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from toric.liberty import netlist
from toric.liberty.arcs import POSITIVE
from toric.spice import deck, runner

LEVEL_COUNT = 19
SUPPLY_PORTS = ("vpwr", "vpb", "vgnd", "vnb")
SIDE_NODES = {True: "high", False: "low"}
COLUMNS = ("pin", "when", "vin_v") + tuple(f"i_at_vout_{index}" for index in range(LEVEL_COUNT))
# A current may rise with the output voltage by this much, in A, before a surface is refused, to
# leave room for the solver's tolerance
RISE_TOLERANCE = 1e-9
# Largest difference in V between a level and the voltage that stands for it in the deck or the file
LEVEL_TOLERANCE = 1e-9


# A drive file sits beside its Liberty file, named after the cell with this ending
SUFFIX = ".drive.csv"

class DriveError(ValueError):
    pass


def describe(pin, when):
    return f"pin {pin}, {when or 'no side inputs'}"


def levels_of(vdd):
    """The input and output levels, 0 to vdd in equal steps."""
    return tuple(index * vdd / (LEVEL_COUNT - 1) for index in range(LEVEL_COUNT))


def point(vin, vout):
    return f"input {vin:.6g} V, output {vout:.6g} V"


@dataclass(frozen=True, eq=False)
class Surface:
    """Current in A that a cell drives into its output node, over its input and output voltages in V.

    currents[i, j] holds the input at levels[i] and the output at levels[j], positive where the cell
    charges the output.
    """
    pin: str
    when: str
    vdd: float
    levels: tuple
    currents: np.ndarray

    def __post_init__(self):
        what = describe(self.pin, self.when)
        levels = tuple(float(level) for level in self.levels)
        currents = np.array(self.currents, dtype=float)
        count = len(levels)
        if count < 2:
            raise DriveError(f"{what}: a surface needs at least 2 levels, got {count}")
        if not all(math.isfinite(level) for level in levels):
            raise DriveError(f"{what}: levels {levels} are not all finite")
        if any(high <= low for low, high in zip(levels, levels[1:])):
            raise DriveError(f"{what}: levels {levels} do not ascend")
        if currents.shape != (count, count):
            raise DriveError(f"{what}: currents of shape {currents.shape} over {count} levels")
        if not np.isfinite(currents).all():
            i, j = (int(index) for index in np.argwhere(~np.isfinite(currents))[0])
            raise DriveError(f"{what}: current {currents[i, j]} at {point(levels[i], levels[j])}")
        currents.flags.writeable = False
        object.__setattr__(self, "levels", levels)
        object.__setattr__(self, "currents", currents)

        # keep plain floats for lookup, which the stage calls about a million times
        object.__setattr__(self, "_rows", tuple(tuple(float(value) for value in row) for row in currents))
        object.__setattr__(self, "_widths", tuple(high - low for low, high in zip(levels, levels[1:])))

    def lookup(self, vin, vout):
        """Current in A and its slope against the output voltage in A/V, interpolated bilinearly.

        A voltage outside the levels takes the edge value, and its slope is that of the edge
        interval. On a level itself the slope is that of the interval above it, except at the top.
        """
        if not (math.isfinite(vin) and math.isfinite(vout)):
            raise DriveError(f"{describe(self.pin, self.when)}: no current at input {vin} V, output {vout} V")
        levels, widths, top = self.levels, self._widths, len(self.levels) - 1

        # find both intervals, clamped to the grid
        i = bisect_right(levels, vin, 1, top) - 1
        across_in = (vin - levels[i]) / widths[i]
        across_in = 0.0 if across_in < 0.0 else 1.0 if across_in > 1.0 else across_in
        j = bisect_right(levels, vout, 1, top) - 1
        across_out = (vout - levels[j]) / widths[j]
        across_out = 0.0 if across_out < 0.0 else 1.0 if across_out > 1.0 else across_out

        # interpolate along the input, then the output
        low_row, high_row = self._rows[i], self._rows[i + 1]
        at_low = low_row[j] + (high_row[j] - low_row[j]) * across_in
        at_high = low_row[j + 1] + (high_row[j + 1] - low_row[j + 1]) * across_in
        return at_low + (at_high - at_low) * across_out, (at_high - at_low) / widths[j]

    def mid_swing(self):
        """Currents in A at an output of vdd / 2, with the input at 0 V and at the top level."""
        middle = self.vdd / 2
        return self.lookup(self.levels[0], middle)[0], self.lookup(self.levels[-1], middle)[0]

    def strength(self):
        """The lesser of the charging and discharging currents at mid-swing, in A."""
        return min(abs(current) for current in self.mid_swing())


def rising_index(surface, sense=None):
    """Index of the input level that turns the pull-up on, from the sense or else from the currents."""
    last = len(surface.levels) - 1
    if sense is not None:
        return last if sense == POSITIVE else 0
    return 0 if surface.currents[0, 0] >= surface.currents[last, 0] else last


def check_surface(surface, rising, where):
    """Raise unless the pull-up charges an output at 0 V, the pull-down discharges one at vdd, and no
    current rises with the output voltage; where(i, j) names the point in the message."""
    currents, last = surface.currents, len(surface.levels) - 1
    falling = last - rising
    if not currents[rising, 0] > 0:
        raise DriveError(f"{where(rising, 0)}: current {currents[rising, 0]:.6e} A with the pull-up on "
                         f"does not charge the output")
    if not currents[falling, last] < 0:
        raise DriveError(f"{where(falling, last)}: current {currents[falling, last]:.6e} A with the pull-down on "
                         f"does not discharge the output")
    for i in range(last + 1):
        for j in range(last):
            if currents[i, j + 1] > currents[i, j] + RISE_TOLERANCE:
                raise DriveError(f"{where(i, j + 1)}: current {currents[i, j + 1]:.6e} A rises with the output "
                                 f"from {currents[i, j]:.6e} A one level below")


def weakest(surfaces):
    """Index of the surface with the least strength, the first of equals."""
    return min(range(len(surfaces)), key=lambda index: surfaces[index].strength())


# Measurement

def _instance(index, cell, cell_netlist, state, output):
    """Netlist lines of one cell instance with its side inputs held, its input on the input node and its
    output sensed from the swept node."""
    nodes = []
    for port in cell_netlist.ports:
        name = port.lower()
        if name in SUPPLY_PORTS:
            nodes.append(name)
        elif port == state.pin:
            nodes.append("input")
        elif port == output:
            nodes.append(f"{name}_{index}")
        elif port in state.values:
            nodes.append(SIDE_NODES[state.values[port]])
        else:
            raise DriveError(f"{cell} port {port} is neither a supply nor a pin of its function")
    return "\n".join([f"* state {index}: {describe(state.pin, state.when)}",
                      f"vsense_{index} {output.lower()}_{index} sweep 0",
                      f"x{index} {' '.join(nodes)} {cell}"])


def _prints(name, vector, position):
    return [f"let {name} = {vector}[{position}]", f"print {name}"]


def measure_surfaces(corner, cell, output, cell_arcs, run_dir, header_path, build, options, on_run=None):
    """Output current surface of every arc and side state, in one DC session.

    Every state has one instance of the cell. The session sweeps the output node of all of them
    within a sweep of the shared input node, so point i * LEVEL_COUNT + j of a sense current holds
    the input at level i and the output at level j.

    Returns {(pin, when): Surface}.
    """
    vdd = corner.vdd
    levels = levels_of(vdd)
    path, cell_netlist = netlist.write_netlist(cell, Path(build) / "netlists")
    states = [state for arc in cell_arcs for state in arc.states]
    positions = [(i, j) for i in range(LEVEL_COUNT) for j in range(LEVEL_COUNT)]

    # read both swept voltages along the antidiagonal, which tells the input from the output
    prints = []
    described = {"points": f"{cell} sweep"}
    checked = [(i, LEVEL_COUNT - 1 - i) for i in range(LEVEL_COUNT)]
    for i, j in checked:
        position = i * LEVEL_COUNT + j
        prints += _prints(f"input_{i}_{j}", "v(input)", position) + _prints(f"output_{i}_{j}", "v(sweep)", position)
        described[f"input_{i}_{j}"] = described[f"output_{i}_{j}"] = f"{cell} {point(levels[i], levels[j])}"

    # place one instance per state and read its sense current at every point
    instances = []
    for index, state in enumerate(states):
        instances.append(_instance(index, cell, cell_netlist, state, output))
        what = f"{cell} {describe(state.pin, state.when)}"
        for position, (i, j) in enumerate(positions):
            # The sense source runs from the output to the swept node, so its current is the one
            # that the cell drives into its output
            prints += _prints(f"current_{index}_{i}_{j}", f"i(vsense_{index})", position)
            described[f"current_{index}_{i}_{j}"] = f"{what}, {point(levels[i], levels[j])}"

    # run the session
    step = repr(vdd / (LEVEL_COUNT - 1))
    text = deck.render_template(
        "drive_surface.sp", title=f"{cell} output current surfaces at {corner.name}", header=header_path,
        netlist=path, vdd=repr(vdd), step=step, instances="\n".join(instances), options=options,
        temp=corner.temp, prints="\n".join(prints))
    try:
        values = runner.run(text, list(described), corner.temp, run_dir, build=build, on_run=on_run)
    except runner.SpiceError as error:
        names = re.findall(r"\b\w+_\d+_\d+\b", str(error))
        named = [f"{name} is {described[name]}" for name in names if name in described]
        raise runner.SpiceError(f"{cell} current surfaces at {corner.name}: {error}"
                                + "".join(f"; {line}" for line in named[:3])) from error

    # check the sweep
    if values.get("points") != LEVEL_COUNT ** 2:
        raise DriveError(f"{cell} at {corner.name}: the sweep took {values.get('points')} points "
                         f"where {LEVEL_COUNT ** 2} are due")
    for i, j in checked:
        for name, level in ((f"input_{i}_{j}", levels[i]), (f"output_{i}_{j}", levels[j])):
            swept = values.get(name)
            if swept is None or not abs(swept - level) <= LEVEL_TOLERANCE:
                raise DriveError(f"{described[name]}: the sweep stood at {swept} V where {level!r} V is due")

    # collect and check each surface
    surfaces = {}
    for index, state in enumerate(states):
        currents = np.empty((LEVEL_COUNT, LEVEL_COUNT))
        for i, j in positions:
            name = f"current_{index}_{i}_{j}"
            value = values.get(name)
            if value is None or not math.isfinite(value):
                raise DriveError(f"{described[name]}: current {'missing' if value is None else value}")
            currents[i, j] = value
        surface = Surface(state.pin, state.when, vdd, levels, currents)
        what = f"{cell} {describe(state.pin, state.when)}"
        check_surface(surface, rising_index(surface, state.sense),
                      lambda i, j: f"{what}, {point(levels[i], levels[j])}")
        surfaces[(state.pin, state.when)] = surface
    return surfaces


# File

def drive_path(folder, cell, corner):
    return Path(folder) / corner.name / f"{cell}{SUFFIX}"


def drive_text(cell, corner, surfaces, command):
    if not surfaces:
        raise DriveError(f"{cell} at {corner.name} has no current surface to write")
    levels = levels_of(corner.vdd)
    lines = [
        f"# {cell} at {corner.name}, output current surfaces, generated by Toric from its own ngspice runs.",
        f"# Command: {command}",
        "# Do not edit: rebuild with the command above.",
        f"# cell {cell}",
        f"# corner {corner.name}",
        f"# vdd {corner.vdd:.10e} V",
        f"# levels {','.join(f'{level:.10e}' for level in levels)}",
        ",".join(COLUMNS),
    ]
    for (pin, when), surface in surfaces.items():
        what = f"{cell} {describe(pin, when)}"
        if "," in pin or "," in when:
            raise DriveError(f"{what}: pin or state holds a comma")
        if (surface.pin, surface.when) != (pin, when) or surface.vdd != corner.vdd:
            raise DriveError(f"{what}: surface of {describe(surface.pin, surface.when)} at {surface.vdd} V filed "
                             f"at {corner.vdd} V")
        if len(surface.levels) != LEVEL_COUNT or any(
                abs(given - level) > LEVEL_TOLERANCE for given, level in zip(surface.levels, levels)):
            raise DriveError(f"{what}: surface levels {surface.levels} are not the {LEVEL_COUNT} levels of the file")
        for level, row in zip(levels, surface.currents):
            lines.append(f"{pin},{when},{level:.10e}," + ",".join(f"{current:.6e}" for current in row))
    return "\n".join(lines) + "\n"


def write_drive(result, folder, command):
    """Write result.drive next to the cell's Liberty file, through a temporary file."""
    path = drive_path(folder, result.cell, result.corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    temporary.write_text(drive_text(result.cell, result.corner, result.drive, command))
    temporary.replace(path)
    return path


def _number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise DriveError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DriveError(f"{where}: {name} {text} is not finite")
    return value


def _header_levels(words, where):
    if len(words) != 2:
        raise DriveError(f"{where}: garbled levels line")
    levels = [_number(text, "level", where) for text in words[1].split(",")]
    if len(levels) != LEVEL_COUNT:
        raise DriveError(f"{where}: {len(levels)} levels where {LEVEL_COUNT} are due")
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise DriveError(f"{where}: levels do not ascend")
    return tuple(levels)


def read_drive(path):
    """{(pin, when): Surface} from a drive file, with when "" for a pin without side inputs."""
    path = Path(path)
    if not path.is_file():
        raise DriveError(f"{path}: no such drive file")
    vdd = levels = None
    columns = False
    rows = {}
    number = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path} line {number}"
        if not line.strip():
            continue

        # read the header comments
        if line.startswith("#"):
            words = line[1:].split()
            if words[:1] == ["vdd"]:
                if len(words) != 3 or words[2] != "V":
                    raise DriveError(f"{where}: garbled vdd line")
                vdd = _number(words[1], "vdd", where)
                if not vdd > 0:
                    raise DriveError(f"{where}: vdd {vdd} V is not positive")
            elif words[:1] == ["levels"]:
                levels = _header_levels(words, where)
            continue

        # read the column names
        fields = [field.strip() for field in line.split(",")]
        if not columns:
            missing = [name for name in COLUMNS if name not in fields]
            if missing:
                raise DriveError(f"{where}: column {', '.join(missing)} missing")
            if tuple(fields) != COLUMNS:
                raise DriveError(f"{where}: columns are not {','.join(COLUMNS)}")
            if vdd is None:
                raise DriveError(f"{where}: no '# vdd' line above the columns")
            if levels is None:
                raise DriveError(f"{where}: no '# levels' line above the columns")
            if abs(levels[0]) > LEVEL_TOLERANCE or abs(levels[-1] - vdd) > LEVEL_TOLERANCE:
                raise DriveError(f"{where}: levels run from {levels[0]} to {levels[-1]} V, not 0 to vdd {vdd} V")
            columns = True
            continue

        # read one input level of one state
        if len(fields) != len(COLUMNS):
            raise DriveError(f"{where}: garbled line, {len(fields)} fields where {len(COLUMNS)} are due")
        pin, when = fields[0], fields[1]
        if not pin:
            raise DriveError(f"{where}: no pin")
        state = rows.setdefault((pin, when), [])
        if len(state) == LEVEL_COUNT:
            raise DriveError(f"{where}: {describe(pin, when)} has more than {LEVEL_COUNT} rows")
        vin = _number(fields[2], "vin_v", where)
        if abs(vin - levels[len(state)]) > LEVEL_TOLERANCE:
            raise DriveError(f"{where}: vin_v {fields[2]} where level {levels[len(state)]:.10e} V is due")
        currents = [_number(text, name, where) for text, name in zip(fields[3:], COLUMNS[3:])]
        state.append((number, currents))

    if not columns:
        raise DriveError(f"{path} line {number}: no column line")
    if not rows:
        raise DriveError(f"{path} line {number}: no drive rows")

    # check each state whole
    surfaces = {}
    for (pin, when), state in rows.items():
        if len(state) != LEVEL_COUNT:
            raise DriveError(f"{path} line {state[-1][0]}: {describe(pin, when)} has {len(state)} rows "
                             f"where {LEVEL_COUNT} are due")
        surface = Surface(pin, when, vdd, levels, [currents for _, currents in state])
        check_surface(surface, rising_index(surface),
                      lambda i, j: f"{path} line {state[i][0]}: {describe(pin, when)}, {point(levels[i], levels[j])}")
        surfaces[(pin, when)] = surface
    return surfaces


def drive_surface(path, pin, when=None):
    """The current surface of one state of a pin.

    With when None the pin's weakest state is taken: the one whose lesser current at mid-swing,
    charging or discharging with the input fully switched, is least. A timing group without when
    holds the slowest state at every point, and the state with the weakest output stage is the one
    that goes with it. The output's mid-swing is where the delay is measured, and the weaker of the
    two directions is taken because the caller names no edge.
    """
    return pick(read_drive(path), pin, when, path)


def pick(surfaces, pin, when, where):
    """The surface of a timing group from a drive file's surfaces, as drive_surface takes it."""
    candidates = [surfaces[key] for key in state_keys(surfaces, pin, when, where)]
    return candidates[weakest(candidates)]


def state_keys(surfaces, pin, when, where):
    """The (pin, when) keys of the surfaces that a timing group of pin with this when can take:
    the one state, or every state of the pin where when is None."""
    if when is None:
        keys = [key for key in surfaces if key[0] == pin]
    else:
        keys = [key for key in surfaces if key == (pin, when)]
    if not keys:
        state = "any state" if when is None else when or "no side inputs"
        raise DriveError(f"{where}: no current surface for pin {pin}, {state}")
    return keys
