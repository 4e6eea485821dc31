# The driver's source, fitted to a Liberty arc
# Dartu, Menezes and Pileggi, "Performance computation for precharacterized CMOS gates with RC loads"

import math
from bisect import bisect_right
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from toric.net.network import NetError

LN2 = math.log(2.0)
LN4 = math.log(4.0)
LEVELS = (0.2, 0.5, 0.8)


@dataclass(frozen=True)
class Drive:
    """A series element behind a voltage ramp: i = current * tanh(drop / (resistance * current)) for a
    drop in V from the ramp to the node, or a plain resistor where current is infinite.
    """
    resistance: float    # ohm, at a small drop
    current: float       # A, where the curve saturates

    def __post_init__(self):
        for name, value in (("resistance", self.resistance), ("current", self.current)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
                raise NetError(f"drive {name} {value!r} is not a positive number")
        if math.isinf(self.resistance):
            raise NetError("drive resistance is infinite")

    @property
    def linear(self):
        return math.isinf(self.current)

    def amps(self, drop):
        if self.linear:
            return drop / self.resistance
        return self.current * math.tanh(drop / (self.resistance * self.current))

    def slope(self, drop):
        if self.linear:
            return 1.0 / self.resistance
        tanh = math.tanh(drop / (self.resistance * self.current))
        return (1.0 - tanh * tanh) / self.resistance

    def current_and_conductance(self, level, volt, vdd):
        """Current per volt of swing into the node, and minus its derivative with the node voltage."""
        drop = (level - volt) * vdd
        return self.amps(drop) / vdd, self.slope(drop)

    def bracket(self, level, free):
        return (free, level) if free < level else (level, free)

    def effective_resistance(self, vdd):
        """A resistance for windows and estimates: the larger of the small-drop and the half-swing one."""
        if self.linear:
            return self.resistance
        return max(self.resistance, 0.5 * vdd / self.amps(0.5 * vdd))

    def rest_level(self, share):
        """The ramp level at which an unloaded node stands at share of the swing: no drop, no current."""
        return share


@dataclass(frozen=True)
class SurfaceDrive:
    """The cell's own output current I(Vin, Vout), driven by a ramp on its input.

    The ramp's level u runs from 0 to 1 as the input moves from its starting rail to the other one, and
    the node's voltage v from 0 to 1 as the output moves towards its final rail, so the same code serves
    both edges.
    """
    surface: object          # toric.liberty.drive.Surface
    input_edge: str
    output_edge: str

    def __post_init__(self):
        # Lay the surface out in the stage's own shares: rows by ramp level, columns by node voltage,
        # currents per volt of swing towards the final rail
        levels = self.surface.levels
        vdd = self.surface.vdd
        shares = [level / vdd for level in levels]
        rows = [list(row) for row in self.surface.currents.tolist()]
        if self.input_edge == "fall":
            rows = rows[::-1]
        if self.output_edge == "rise":
            columns, sign = shares, 1.0
        else:
            columns, sign = [1.0 - share for share in shares[::-1]], -1.0
            rows = [row[::-1] for row in rows]
        object.__setattr__(self, "_shares", tuple(shares if self.input_edge == "rise" else
                                                  [1.0 - share for share in shares[::-1]]))
        object.__setattr__(self, "_columns", tuple(columns))
        object.__setattr__(self, "_rows", tuple(tuple(sign * value / vdd for value in row) for row in rows))

    def rows_at(self, level):
        """The two rows around a ramp level and the share of the way from the first to the second."""
        shares, rows = self._shares, self._rows
        top = len(shares) - 1
        if level <= shares[0]:
            return rows[0], rows[0], 0.0
        if level >= shares[top]:
            return rows[top], rows[top], 0.0
        index = bisect_right(shares, level) - 1
        return rows[index], rows[index + 1], (level - shares[index]) / (shares[index + 1] - shares[index])

    def solve(self, level, free, gain):
        """The node voltage v = free + gain * c(level, v), each piece of c solved exactly, with the row at
        this level interpolated only where the search looks."""
        columns = self._columns
        low_row, high_row, across = self.rows_at(level)

        last = len(columns) - 1
        first_current = low_row[0] + (high_row[0] - low_row[0]) * across
        if free + gain * first_current <= columns[0]:
            return free + gain * first_current
        last_current = low_row[last] + (high_row[last] - low_row[last]) * across
        if free + gain * last_current >= columns[last]:
            return free + gain * last_current
        low, high = 0, last
        low_current, high_current = first_current, last_current
        while high - low > 1:
            middle = (low + high) // 2
            current = low_row[middle] + (high_row[middle] - low_row[middle]) * across
            if columns[middle] - free - gain * current > 0:
                high, high_current = middle, current
            else:
                low, low_current = middle, current
        slope = (high_current - low_current) / (columns[high] - columns[low])
        return (free + gain * (low_current - slope * columns[low])) / (1.0 - gain * slope)

    def current_and_conductance(self, level, volt, vdd):
        vin = level * vdd if self.input_edge == "rise" else (1.0 - level) * vdd
        if self.output_edge == "rise":
            current, slope = self.surface.lookup(vin, volt * vdd)
            return current / vdd, -slope
        current, slope = self.surface.lookup(vin, (1.0 - volt) * vdd)
        return -current / vdd, -slope

    def bracket(self, level, free):
        # the current has stopped by the final rail and pushes the node up below the starting one
        return min(free, 0.0), max(free, 1.0)

    def effective_resistance(self, vdd):
        """Half the swing over the current at mid-swing with the input switched, for windows and estimates."""
        current, _ = self.current_and_conductance(1.0, 0.5, vdd)
        if not current > 0:
            raise NetError(f"the surface of {self.surface.pin} drives no current towards an output {self.output_edge}")
        return 0.5 / current

    def rest_level(self, share):
        """The first ramp level at which an unloaded node stands at share of the swing.

        With nothing to charge the node sits where the current is zero. The current falls with the node
        voltage, so the node has reached share once the current there no longer pulls it back. The current
        at share is read on the same bilinear surface that solve() uses, and is piecewise linear in the level.
        """
        columns, shares = self._columns, self._shares
        index = min(max(bisect_right(columns, share) - 1, 0), len(columns) - 2)
        across = (share - columns[index]) / (columns[index + 1] - columns[index])
        currents = [row[index] + (row[index + 1] - row[index]) * across for row in self._rows]
        if currents[0] >= 0:
            raise NetError(f"the surface of {self.surface.pin} holds an unloaded output at {share:.0%} or beyond "
                           f"before the input moves")
        for row in range(1, len(currents)):
            if currents[row] >= 0:
                below, above = currents[row - 1], currents[row]
                return shares[row - 1] + (shares[row] - shares[row - 1]) * below / (below - above)
        raise NetError(f"the surface of {self.surface.pin} never brings an unloaded output {self.output_edge} "
                       f"to {share:.0%}")


@dataclass(frozen=True)
class Source:
    """The driver: a ramp that starts at t0 and rises from 0 to 1 over ramp seconds, and the drive through
    which it charges the driver node. The ramp's start and length reproduce the table's delay and slew at load.
    """
    t0: float
    ramp: float
    drive: object            # Drive or SurfaceDrive
    vdd: float
    load: float = None
    delay: float = None      # s, the table's at load
    slew: float = None

    def __post_init__(self):
        # Give a drive whose current depends on the ramp's length its ramp
        if hasattr(self.drive, "bind") and self.drive.ramp != self.ramp:
            object.__setattr__(self, "drive", self.drive.bind(self.ramp))

    @property
    def own_capacitance(self):
        """Capacitance in F that the driver itself holds at its output, which a Liberty load leaves out."""
        return getattr(self.drive, "own_capacitance", 0.0)

    @property
    def resistance(self):
        return self.drive.effective_resistance(self.vdd)

    def current(self, level, volt):
        """Current per volt of swing into the driver node at a source level and node voltage (shares)."""
        return self.drive.current_and_conductance(level, volt, self.vdd)[0]

    def conductance(self, level, volt):
        """Minus the derivative of current() with the node voltage."""
        return self.drive.current_and_conductance(level, volt, self.vdd)[1]


def solve_node(source, level, free, gain, guess):
    """Current per volt of swing and node voltage that solve v = free + gain * current(level, v).

    With gain zero this is the current at v = free. The root lies in the drive's bracket, so Newton is
    kept inside it and falls back to bisection.
    """
    element, vdd = source.drive, source.vdd
    if gain == 0.0:
        return element.current_and_conductance(level, free, vdd)[0], free
    low, high = element.bracket(level, free)
    volt = min(max(guess, low), high)
    previous = math.inf
    for _ in range(200):
        current, conductance = element.current_and_conductance(level, volt, vdd)
        residual = volt - free - gain * current
        if residual > 0:
            high = volt
        else:
            low = volt
        candidate = volt - residual / (1.0 + gain * conductance)

        # Bisect where Newton leaves the bracket or stops halving the residual, as it can at a kink
        if not low < candidate < high or abs(residual) > 0.5 * previous:
            candidate = 0.5 * (low + high)
        previous = abs(residual)
        if abs(candidate - volt) <= 1e-14 or high - low <= 1e-14:
            return element.current_and_conductance(level, candidate, vdd)[0], candidate
        volt = candidate
    raise NetError("the driver node's voltage has not converged within a step")


# Steps of the lumped response in each fit, and the least ramp tried
FIT_STEPS = 1000


def fit(arc, slew, load, what="stage", drive=None):
    """The source of an arc at an input slew (s) and a lumped load (F), from the fit made at characterisation.

    The fit gives the ramp's start and length there; the drive is the arc's model at that point. A load
    outside the table is refused, never extrapolated.
    """
    drive = drive or arc.drive
    if drive is None:
        raise NetError(f"{what}: {arc.cell} has no drive surface; run toric characterize")
    if getattr(arc, "fit", None) is None:
        raise NetError(f"{what}: {arc.cell} pin {arc.pin} has no source fit; run toric fit")
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not math.isfinite(load) or load < 0:
        raise NetError(f"{what}: source at load {load!r} F, which is not zero or a positive capacitance")
    delay = arc.delay(slew, load, what)
    output_slew = arc.slew(slew, load, what)
    if not output_slew > 0:
        raise NetError(f"{what}: the table's output slew {output_slew!r} s at {load:.6g} F is not positive")
    start, ramp = arc.fit.params(arc, slew, load, what)
    if not (math.isfinite(start) and math.isfinite(ramp) and ramp >= 0):
        raise NetError(f"{what}: the fit gives a start of {start!r} s and a ramp of {ramp!r} s at {load:.6g} F")
    if hasattr(drive, "at"):
        drive = drive.at(slew, load, what)
    return Source(start, ramp, drive, arc.vdd, load, delay, output_slew)


def fit_direct(arc, slew, load, what="stage", drive=None, steps=FIT_STEPS):
    """Fit the ramp to the arc's delay and slew at an input slew (s) and a lumped load (F), behind the drive,
    by scalar marches of the given step count: the second source of the fits made on a grid.

    A load of zero holds no charge, so the node follows the drive's rest voltage at each ramp level, and
    the ramp is scaled through that transfer curve.
    """
    drive = drive or arc.drive
    if drive is None:
        raise NetError(f"{what}: {arc.cell} has no drive surface; run toric characterize")
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not math.isfinite(load) or load < 0:
        raise NetError(f"{what}: source fit at load {load!r} F, which is not zero or a positive capacitance")
    if hasattr(drive, "at"):
        drive = drive.at(slew, load, what)
    delay = arc.delay(slew, load, what)
    output_slew = arc.slew(slew, load, what)
    if not output_slew > 0:
        raise NetError(f"{what}: the table's output slew {output_slew!r} s at {load:.6g} F is not positive")
    probe = Source(0.0, 0.0, drive, arc.vdd, load)

    # Scale the ramp through the transfer curve where nothing loads the node: there both crossings are
    # proportional to the ramp
    if load + probe.own_capacitance == 0:
        unit_half, unit_slew = unloaded_crossings(replace(probe, ramp=1.0), what)
        ramp = output_slew / unit_slew
        half = unit_half * ramp
    else:
        # Find the ramp length whose response has the table's slew, then shift it to the table's delay
        def crossings(ramp):
            return lumped_crossings(replace(probe, ramp=ramp), load, steps)

        ramp = ramp_for_slew(lambda value: crossings(value)[1], output_slew, output_slew / 0.6, what, load)
        half = crossings(ramp)[0]
    return replace(probe, t0=delay - half, ramp=ramp, delay=delay, slew=output_slew)


def ramp_for_slew(slew_of, target, guess, what, load):
    """The ramp length whose lumped response has the target slew.

    The slew grows with the ramp and is nearly straight in it, so a few secant steps from a guess settle
    it; where they do not, the root is bracketed and found by brentq. The slew stays at the step's while
    the ramp ends before the node reaches 20 %, so a target no slower than that is moved just past it, and
    the ramp ends where the step's slew stops holding.
    """
    target = max(target, slew_of(0.0) * (1.0 + PLATEAU))
    tolerance = SLEW_TOLERANCE * target
    first = max(guess, 0.0)
    first_error = slew_of(first) - target
    second = first + max(0.05 * first, 0.1 * target)
    second_error = slew_of(second) - target
    for _ in range(SECANT_STEPS):
        if abs(second_error) <= tolerance:
            return second
        if second_error == first_error:
            break
        third = second - second_error * (second - first) / (second_error - first_error)
        if third <= 0.0:
            break
        first, first_error = second, second_error
        second, second_error = third, slew_of(third) - target

    # Bracket from zero upwards and let brentq finish
    upper = max(target / 0.6, second, first)
    while slew_of(upper) < target:
        upper *= 2
        if upper > 1e3 * target:
            raise NetError(f"{what}: no ramp gives the table's slew of {target:.6g} s at {load:.6g} F")
    return brentq(lambda value: slew_of(value) - target, 0.0, upper, xtol=1e-17, rtol=1e-9)


# Secant steps and tolerance of the ramp fit
SECANT_STEPS = 8
SLEW_TOLERANCE = 1e-7
# Share above a step's slew that a fit aims at where the table's slew is no slower than the step's
PLATEAU = 1e-4


def lumped_crossings(source, load, steps=FIT_STEPS):
    """50 % time (from t0) and 20 % to 80 % time of the source into a lumped load, by BDF2 on a scalar.

    A load of zero is not integrated: the crossings come from the ramp through the drive's transfer curve.
    """
    drive, vdd = source.drive, source.vdd
    if not (isinstance(load, (int, float)) and math.isfinite(load) and load >= 0):
        raise NetError(f"lumped load {load!r} F is not zero or a positive capacitance")
    if not (isinstance(steps, int) and steps > 0):
        raise NetError(f"step count {steps!r} is not a positive count")
    load = load + source.own_capacitance
    if load == 0:
        return unloaded_crossings(source)
    window = source.ramp + 3.0 * drive.effective_resistance(vdd) * load
    for _ in range(6):
        step = aligned_step(window / steps, source.ramp)
        grid = [n * step for n in range(int(math.ceil(window / step)) + 1)]
        volts = lumped_march(source, load, grid)
        if volts[-1] >= 0.8:
            break
        window *= 2
    else:
        raise NetError("the source never brings a lumped load past 80 %")

    # Refine the grid across the edge where it holds too few samples: a two-stage cell's whole surface
    # switches over a narrow band of the ramp, so its edge at a light load can span a few coarse steps
    for _ in range(MAX_REFINEMENTS):
        edge = [time for time, volt in zip(grid, volts) if 0.2 <= volt <= 0.8]
        if len(edge) >= EDGE_SAMPLES:
            break
        half, slew = level_times(grid, volts)
        low = half - slew
        coarse = max(later - earlier for earlier, later in zip(grid, grid[1:]))
        start, stop = max(0.0, low - slew - 2.0 * coarse), low + 2.0 * slew + 2.0 * coarse
        fine = slew / EDGE_SAMPLES
        inside = [start + n * fine for n in range(int(math.ceil((stop - start) / fine)) + 1)]
        corners = [source.ramp] if start < source.ramp < stop else []
        grid = sorted(set([time for time in grid if time < start or time > stop] + inside + corners))
        volts = lumped_march(source, load, grid)
    return level_times(grid, volts)


# Least samples across the 20 % to 80 % edge of a lumped response, and the refinements allowed to get them
EDGE_SAMPLES = 64
MAX_REFINEMENTS = 3


def lumped_march(source, load, grid):
    """Node voltages (0 to 1) at the grid's times (from t0), by BDF2 with its variable-step weights, taking
    backward Euler on the first step and wherever the step grows more than twofold."""
    drive = source.drive
    fast = isinstance(drive, SurfaceDrive)
    volts = [0.0]
    previous = older = volt = 0.0
    last_step = None
    for earlier, t in zip(grid, grid[1:]):
        step = t - earlier

        # Keep a step equal to the last one where they differ only by rounding, so that a uniform grid takes
        # the plain BDF2 weights
        if last_step is not None and abs(step - last_step) <= 1e-9 * last_step:
            step = last_step
        level = min(t / source.ramp, 1.0) if source.ramp > 0 else 1.0
        if last_step is None or step > 2.0 * last_step:
            weight, past = load / step, previous * load / step
        else:
            ratio = step / last_step
            weight = (1.0 + 2.0 * ratio) / (1.0 + ratio) * load / step
            past = ((1.0 + ratio) * previous - ratio * ratio / (1.0 + ratio) * older) * load / step
        if fast:
            volt = drive.solve(level, past / weight, 1.0 / weight)
        else:
            volt = solve_node(source, level, past / weight, 1.0 / weight, volt)[1]
        older, previous, last_step = previous, volt, step
        volts.append(volt)
    return volts


def rest_levels(drive, what="stage"):
    """Ramp levels (0 to 1) at which the unloaded node stands at 20 %, 50 % and 80 % of the swing."""
    try:
        low, middle, high = (drive.rest_level(share) for share in LEVELS)
    except NetError as error:
        raise NetError(f"{what}: {error}") from None
    if not high > low:
        raise NetError(f"{what}: the unloaded output jumps from 20 % to 80 % at one input level, so no ramp "
                       f"gives it a slew")
    return low, middle, high


def unloaded_crossings(source, what="stage"):
    """50 % time (from t0) and 20 % to 80 % time of the source with no load on the node."""
    low, middle, high = rest_levels(source.drive, what)
    return middle * source.ramp, (high - low) * source.ramp


def aligned_step(step, ramp):
    """The largest step no longer than step that puts the ramp's end on the grid."""
    if ramp <= 0:
        return step
    return ramp / math.ceil(ramp / step)


def level_times(times, volts):
    def first(level):
        for index in range(1, len(volts)):
            if volts[index] >= level:
                share = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
                return times[index - 1] + share * (times[index] - times[index - 1])
        raise NetError(f"no crossing of {level:g}")
    return first(0.5), first(0.8) - first(0.2)


def ramp_level(source, t):
    """The open-circuit source voltage (0 to 1) at times t."""
    t = np.asarray(t, dtype=float)
    if source.ramp == 0:
        return np.where(t > source.t0, 1.0, 0.0)
    return np.clip((t - source.t0) / source.ramp, 0.0, 1.0)


def response(source, load, t):
    """The voltage (0 to 1) across a lumped load (F) driven by the source, at times t (s)."""
    t = np.asarray(t, dtype=float)
    if load == 0:
        return ramp_level(source, t)
    if not (isinstance(source.drive, Drive) and source.drive.linear):
        raise NetError("the closed-form response holds for a linear drive only")
    tau = source.drive.resistance * load
    return ramp_response(source.ramp / tau, (t - source.t0) / tau)


def ramp_response(x, s):
    """Response of one pole of unit time constant to a ramp of length x that starts at s = 0."""
    s = np.asarray(s, dtype=float)
    after = np.maximum(s, 0.0)
    if x == 0:
        return -np.expm1(-after)

    # Take the rising part up to the ramp's end, then the decay towards 1
    rising = (after + np.expm1(-after)) / x
    settling = 1.0 - np.exp(-np.maximum(after - x, 0.0)) * -np.expm1(-x) / x
    return np.where(after <= x, rising, settling)
