# Driver model of a cell with an inner stage

import functools
import math
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from toric import kit
from toric.liberty import drive as drive_module
from toric.liberty import functions, netlist
from toric.liberty import inner as inner_data
from toric.net.network import NetError
from toric.stage.source import SurfaceDrive

NS = 1e-9
PF = 1e-12


@functools.lru_cache(maxsize=None)
def node_of(cell):
    """The cell's inner node, or None for a cell whose output transistors are driven by its inputs."""
    try:
        return inner_data.inner_node(cell)
    except (inner_data.InnerError, kit.KitError, netlist.NetlistError, functions.FunctionError, OSError) as error:
        raise NetError(f"{cell}: {error}") from None


def extent(times):
    """Start and length (s) of a waveform given by its crossing times of INNER_LEVELS, its first and last
    segments carried on to the rails."""
    levels = inner_data.INNER_LEVELS
    start = times[0] - (times[1] - times[0]) * levels[0] / (levels[1] - levels[0])
    end = times[-1] + (times[-1] - times[-2]) * (1.0 - levels[-1]) / (levels[-1] - levels[-2])
    return start, end - start


def shape_of(times):
    """Time levels (0 to 1) and inner shares of a waveform given by its crossing times of INNER_LEVELS.

    The first and last segments are carried on to the rails, so that the shape starts at 0 and ends at 1.
    """
    times = [float(value) for value in times]
    start, span = extent(times)
    points = [0.0] + [(value - start) / span for value in times] + [1.0]
    return tuple(points), (0.0, *inner_data.INNER_LEVELS, 1.0)


@dataclass(frozen=True)
class InnerDrive(SurfaceDrive):
    """The output stage's own surface, its input moved by the inner node's waveform as the source's level
    runs from 0 to 1.

    surface is the output stage's I(Vinner, Vout); input_edge is the inner node's edge. The level is the
    waveform's own time from its start, in shares of its length, so the ramp fitted to the Liberty sets the
    waveform's start and length. own_capacitance sits at the driver node, and coupling injects the charge
    that the inner node's swing pushes through the gate-drain capacitance, which depends on the ramp and
    so is taken once the ramp is bound.
    """
    times: tuple = ()            # time levels of the shape
    shares: tuple = ()           # inner shares at those levels
    own_capacitance: float = 0.0
    coupling: float = 0.0        # F
    ramp: float = None           # s, once bound
    base: object = field(default=None, compare=False)

    def __post_init__(self):
        # Share the rows of the drive that this one was bound from, since a ramp changes only the coupling
        if self.base is not None:
            for name in ("_shares", "_columns", "_rows"):
                object.__setattr__(self, name, getattr(self.base, name))
        else:
            self.lay_out()

        # Take the injected current per segment of the shape, per volt of swing towards the final rail
        injection = ()
        if self.ramp:
            injection = tuple(-self.coupling * (high - low) / ((upper - lower) * self.ramp)
                              for lower, upper, low, high in zip(self.times, self.times[1:],
                                                                 self.shares, self.shares[1:]))
        object.__setattr__(self, "_injection", injection)

    def lay_out(self):
        """Rows of the output stage's current over the node voltage towards the final rail, at ramp levels."""
        if len(self.times) != len(self.shares) or len(self.times) < 2:
            raise NetError("an inner waveform needs matching time levels and shares, at least two")
        if any(later <= earlier for earlier, later in zip(self.times, self.times[1:])):
            raise NetError(f"the inner waveform's time levels {self.times} do not ascend")
        surface, vdd = self.surface, self.surface.vdd

        # Take a row wherever the shape or the surface has a corner, so that rows interpolated in the level
        # are the surface itself
        levels = list(self.times)
        for volt in surface.levels[1:-1]:
            share = volt / vdd if self.input_edge == "rise" else 1.0 - volt / vdd
            index = bisect_right(self.shares, share) - 1
            if 0 <= index < len(self.shares) - 1 and self.shares[index] < share:
                across = (share - self.shares[index]) / (self.shares[index + 1] - self.shares[index])
                levels.append(self.times[index] + across * (self.times[index + 1] - self.times[index]))
        levels = sorted(set(levels))
        inner_shares = np.interp(levels, self.times, self.shares)
        volts = inner_shares * vdd if self.input_edge == "rise" else (1.0 - inner_shares) * vdd

        # Lay the rows out as SurfaceDrive does
        output_shares = [level / vdd for level in surface.levels]
        if self.output_edge == "rise":
            columns, sign, order = output_shares, 1.0, slice(None)
        else:
            columns, sign, order = [1.0 - share for share in output_shares[::-1]], -1.0, slice(None, None, -1)
        rows = []
        for volt in volts:
            row = [surface.lookup(float(volt), level)[0] for level in surface.levels]
            rows.append(tuple(sign * value / vdd for value in row[order]))
        object.__setattr__(self, "_shares", tuple(levels))
        object.__setattr__(self, "_columns", tuple(columns))
        object.__setattr__(self, "_rows", tuple(rows))

    def bind(self, ramp):
        """The drive with its coupling current for a ramp (s) of that length."""
        if self.base is None and self.ramp is not None:
            raise NetError("an inner drive bound to a ramp cannot be bound again")
        return self.variant(self.coupling, ramp)

    def uncoupled(self):
        """The same drive with no coupling current, bound to the same ramp."""
        return self if not self.coupling else self.variant(0.0, self.ramp)

    def variant(self, coupling, ramp):
        return InnerDrive(self.surface, self.input_edge, self.output_edge, times=self.times, shares=self.shares,
                          own_capacitance=self.own_capacitance, coupling=coupling, ramp=ramp,
                          base=self.base or self)

    def injected(self, level):
        """Current per volt of swing that the coupling injects at a source level."""
        if not self._injection or not 0.0 <= level < 1.0:
            return 0.0
        index = min(bisect_right(self.times, level) - 1, len(self._injection) - 1)
        return self._injection[max(index, 0)]

    def solve(self, level, free, gain):
        extra = self.injected(level)
        return super().solve(level, free + gain * extra, gain)

    def current_and_conductance(self, level, volt, vdd):
        # Interpolate the rows in the level and the node voltage, as solve() does
        columns = self._columns
        low_row, high_row, across = self.rows_at(level)
        column = min(max(bisect_right(columns, volt) - 1, 0), len(columns) - 2)
        width = columns[column + 1] - columns[column]
        at_low = low_row[column] + (high_row[column] - low_row[column]) * across
        at_high = low_row[column + 1] + (high_row[column + 1] - low_row[column + 1]) * across
        place = min(max((volt - columns[column]) / width, 0.0), 1.0)
        current = at_low + (at_high - at_low) * place + self.injected(level)
        return current, -(at_high - at_low) / width


@dataclass(frozen=True, eq=False)
class InnerModel:
    """The inner waveforms of one arc over the table's slews and loads, and the output stage they drive."""
    stage: object                # liberty.inner.OutputStage
    slews: np.ndarray            # s
    loads: np.ndarray            # F
    times: np.ndarray            # s, [slew, load, level], from the input's 50 %
    input_edge: str
    output_edge: str
    where: str = ""
    _drives: dict = field(default_factory=dict, compare=False, repr=False)

    def crossing_times(self, slew, load, what="stage"):
        """The inner node's crossing times (s) of INNER_LEVELS at an input slew (s) and load (F), bilinear."""
        slews, loads = self.slews, self.loads
        tolerance = 1e-12
        if not (slews[0] * (1 - tolerance) <= slew <= slews[-1] * (1 + tolerance)
                and loads[0] - tolerance * PF <= load <= loads[-1] * (1 + tolerance)):
            raise NetError(f"{what}: inner waveform of {self.where} asked at {slew / NS:.6g} ns and {load / PF:.6g} pF, "
                           f"outside its grid ({slews[0] / NS:g} to {slews[-1] / NS:g} ns, {loads[0] / PF:g} to "
                           f"{loads[-1] / PF:g} pF)")
        i = min(max(int(np.searchsorted(slews, slew, side="right")) - 1, 0), len(slews) - 2)
        j = min(max(int(np.searchsorted(loads, load, side="right")) - 1, 0), len(loads) - 2)
        across_slew = min(max((slew - slews[i]) / (slews[i + 1] - slews[i]), 0.0), 1.0)
        across_load = min(max((load - loads[j]) / (loads[j + 1] - loads[j]), 0.0), 1.0)
        low = self.times[i, j] + (self.times[i + 1, j] - self.times[i, j]) * across_slew
        high = self.times[i, j + 1] + (self.times[i + 1, j + 1] - self.times[i, j + 1]) * across_slew
        return low + (high - low) * across_load

    def at(self, slew, load, what="stage"):
        """The drive at an input slew and a load, one object per point, so that a stage that asks again shares it."""
        key = (float(slew), float(load))
        if key not in self._drives:
            times = self.crossing_times(slew, load, what)
            try:
                inner_data.check_times(times, f"{what}: inner waveform of {self.where}")
            except inner_data.InnerError as error:
                raise NetError(str(error)) from None
            points, shares = shape_of(times)
            if len(self._drives) >= DRIVE_MEMORY:
                self._drives.clear()
            self._drives[key] = InnerDrive(self.stage.surface, inner_data.inner_edge(self.output_edge),
                                           self.output_edge, times=points, shares=shares,
                                           own_capacitance=self.stage.output_capacitance,
                                           coupling=self.stage.coupling_capacitance)
        return self._drives[key]


DRIVE_MEMORY = 4096


def model(data, pin, when, input_edge, output_edge, where):
    """The InnerModel of one arc from InnerData, with its grid in s and F.

    With when None the pin's slowest state is taken: the one whose inner node crosses 50 % latest on
    average over the grid, as a timing group without when holds the slowest state.
    """
    if when is None:
        states = sorted(key[1] for key in data.waveforms if key[0] == pin and key[2] == input_edge)
        if not states:
            raise NetError(f"{data.path}: no inner waveforms of pin {pin}, input {input_edge}")
        middle = inner_data.INNER_LEVELS.index(0.5)
        when = max(states, key=lambda state: float(data.waveforms[(pin, state, input_edge)][2][:, :, middle].mean()))
    try:
        slews, loads, times = data.grid(pin, when, input_edge)
    except inner_data.InnerError as error:
        raise NetError(str(error)) from None
    return InnerModel(data.stage, slews * NS, loads * PF, times, input_edge, output_edge, where)


def inner_path(library_path):
    path = Path(library_path)
    return path.with_name(path.stem + inner_data.SUFFIX)


@functools.lru_cache(maxsize=64)
def _read(path, stamp):
    return inner_data.read_inner(Path(path))


def files(library_path):
    """The resolved path of the inner data beside a Liberty file and the stamp of it and its stage file."""
    path = inner_path(library_path)
    stage = path.with_name(path.name[:-len(inner_data.SUFFIX)] + inner_data.STAGE_SUFFIX)
    try:
        stamp = tuple((info.st_mtime_ns, info.st_size) for info in (path.stat(), stage.stat()))
    except OSError as error:
        raise NetError(f"{path}: no inner data: {error}") from None
    return str(path.resolve()), stamp


def read(library_path):
    """The InnerData beside a Liberty file, read once for as long as the file is unchanged."""
    try:
        return _read(*files(library_path))
    except inner_data.InnerError as error:
        raise NetError(str(error)) from None


@functools.lru_cache(maxsize=256)
def _model(path, stamp, pin, when, input_edge, output_edge, where):
    return model(_read(path, stamp), pin, when, input_edge, output_edge, where)


def model_of(library_path, cell, pin, when, input_edge, output_edge):
    """The inner model of an arc beside a Liberty file, one object per file and arc."""
    where = f"{cell} {drive_module.describe(pin, when)} {input_edge}"
    try:
        return _model(*files(library_path), pin, when, input_edge, output_edge, where)
    except inner_data.InnerError as error:
        raise NetError(str(error)) from None


def weighted(models, weights, where):
    """One InnerModel from several corners' models of one arc on one grid, weighted point by point."""
    first = models[0]
    for other in models[1:]:
        if not (np.array_equal(other.slews, first.slews) and np.array_equal(other.loads, first.loads)):
            raise NetError(f"{where}: inner waveform grids differ between corners; they are weighted point by point")
        if other.stage.surface.levels != first.stage.surface.levels:
            raise NetError(f"{where}: output stage levels differ between corners")
    surface = first.stage.surface
    currents = sum(weight * each.stage.surface.currents for each, weight in zip(models, weights))
    stage = inner_data.OutputStage(
        first.stage.node, drive_module.Surface(surface.pin, surface.when, surface.vdd, surface.levels, currents),
        math.fsum(weight * each.stage.output_capacitance for each, weight in zip(models, weights)),
        math.fsum(weight * each.stage.coupling_capacitance for each, weight in zip(models, weights)))
    times = sum(weight * each.times for each, weight in zip(models, weights))
    return InnerModel(stage, first.slews, first.loads, times, first.input_edge, first.output_edge, where)
