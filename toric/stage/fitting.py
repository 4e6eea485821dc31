# Source fits on a grid of each cell's tables

import math
import time
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from toric.net.network import NetError
from toric.stage import lanes as lanes_module
from toric.stage import source
from toric.stage.inner import InnerDrive, InnerModel
from toric.stage.source import SurfaceDrive

NS = 1e-9
PF = 1e-12

# Version of the fit, written into every fit file; a file of another version is refused
VERSION = 1

# Largest miss of the model's lumped delay or slew against the bilinear Liberty, and the halvings of a fit
# interval of an inner drive's grid allowed to meet it
LIMIT = 0.005
MAX_HALVINGS = 4

# Family of ramp over load: lanes per decade, the least ratio against the drive's resistance, the load
FAMILY_DECADE = 30
FAMILY_LEAST = 1e-3
FAMILY_LOAD = 1e-12
MAX_FAMILY_GROWTH = 4
# Bisections of the inverse of a family's curve within one of its pieces
BISECTIONS = 60
# Largest fall of the slew per unit load between neighbouring ratios that counts as the march's rounding
FAMILY_NOISE = 1e-6

# Steps of the lockstep ramp fit: coarse marches of COARSE_STEPS to COARSE_TOLERANCE, then full marches to
# SLEW_TOLERANCE; a lane also stops once its bracket has closed to FINE_BRACKET of its ramp, because the
# rounding of a march's step to the ramp's end moves its figures by about 2e-5
COARSE_STEPS = 1000
COARSE_SAMPLES = 16
ROOT_STEPS = 60
SECANT_STEPS = 8
COARSE_TOLERANCE = 1e-4
SLEW_TOLERANCE = 1e-5
FINE_BRACKET = 1e-5
SLOPE_STEP = 0.01
# Share above a step's slew that a fit aims at where the table's slew is no slower than the step's, above the
# rounding of a full march; the coarse marches aim further past, beyond their own difference from a full march
PLATEAU = source.PLATEAU
COARSE_PLATEAU = 1e-3
# A table's slew within this share above a coarse step's takes a full march of the step as well
NEAR_PLATEAU = 1e-2


def edge_samples(steps):
    """Least samples across an edge: fewer on coarse marches, which only bring the ramp near its root."""
    return COARSE_SAMPLES if steps == COARSE_STEPS else lanes_module.EDGE_SAMPLES


def split(axis, parts):
    """The axis with every interval split into parts equal pieces."""
    axis = [float(value) for value in axis]
    found = []
    for low, high in zip(axis, axis[1:]):
        found += [low + (high - low) * index / parts for index in range(parts)]
    return np.array(found + [axis[-1]])


def centres(axis):
    axis = np.asarray(axis, dtype=float)
    return 0.5 * (axis[:-1] + axis[1:])


def bilinear(index_1, index_2, values, first, second):
    """Values of a table at points (first, second), bilinear as Table.lookup reads it, the edge
    intervals carried on outside the axes."""
    index_1, index_2 = np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float)
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    row = np.clip(np.searchsorted(index_1, first, side="right") - 1, 0, len(index_1) - 2)
    column = np.clip(np.searchsorted(index_2, second, side="right") - 1, 0, len(index_2) - 2)
    across_1 = (first - index_1[row]) / (index_1[row + 1] - index_1[row])
    across_2 = (second - index_2[column]) / (index_2[column + 1] - index_2[column])

    # Carry the weights over any trailing axes of values, so that several tables on one grid go together
    extra = (np.newaxis,) * (np.ndim(values) - 2)
    across_1, across_2 = across_1[(...,) + extra], across_2[(...,) + extra]
    return ((1 - across_1) * (1 - across_2) * values[row, column] + across_1 * (1 - across_2) * values[row + 1, column]
            + (1 - across_1) * across_2 * values[row, column + 1] + across_1 * across_2 * values[row + 1, column + 1])


@dataclass(frozen=True)
class Error:
    """The worst miss of a model against its table, and where."""
    value: float             # share of the table's figure
    text: str


def errors(model_delay, model_slew, table_delay, table_slew):
    """Delay error against the larger of the table's delay and slew, and slew error against its slew."""
    delay = np.abs(model_delay - table_delay) / np.maximum(np.abs(table_delay), table_slew)
    slew = np.abs(model_slew - table_slew) / table_slew
    return delay, slew


class Curve:
    """A monotone cubic (PCHIP) through points of a non-decreasing function, with its inverse."""

    def __init__(self, x, y):
        self.x, self.y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        self.coefficients = PchipInterpolator(self.x, self.y).c

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        index = np.clip(np.searchsorted(self.x, x, side="right") - 1, 0, len(self.x) - 2)
        offset = x - self.x[index]
        c = self.coefficients
        return ((c[0, index] * offset + c[1, index]) * offset + c[2, index]) * offset + c[3, index]

    def inverse(self, y):
        """The least x at which the curve reaches y, for y inside the curve's range, by bisection on its piece."""
        y = np.asarray(y, dtype=float)
        index = np.clip(np.searchsorted(self.y, y, side="left") - 1, 0, len(self.x) - 2)
        low, high = np.zeros_like(y), self.x[index + 1] - self.x[index]
        c = self.coefficients
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            value = ((c[0, index] * middle + c[1, index]) * middle + c[2, index]) * middle + c[3, index]
            above = value >= y
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return self.x[index] + 0.5 * (low + high)


class Family:
    """Half time and slew of a surface drive into a lumped load, over the ramp's length per unit load.

    A drive without charge of its own responds to a ramp of r into C as r / C alone sets, so one march of
    lanes at one load serves every point of every table that the drive has. ratios are in s/F, halves and
    slews in s per F of load, the first ratio zero (a step).
    """

    def __init__(self, drive, what, ratios=(), halves=(), slews=()):
        if not isinstance(drive, SurfaceDrive) or isinstance(drive, InnerDrive):
            raise NetError(f"{what}: a family holds a cell's own surface drive only")
        self.drive, self.what = drive, what
        self.resistance = float(lanes_module.lay_out([drive]).resistance()[0])
        self.ratios, self.halves, self.slews = np.zeros(0), np.zeros(0), np.zeros(0)
        if len(ratios):
            self.add(np.asarray(ratios, dtype=float), np.asarray(halves, dtype=float) * FAMILY_LOAD,
                     np.asarray(slews, dtype=float) * FAMILY_LOAD)

    @property
    def top(self):
        return self.ratios[-1] if self.ratios.size else 0.0

    def wanted(self, top):
        """Ratios (s/F) that a march must add so that the family reaches top."""
        least = FAMILY_LEAST * self.resistance
        top = max(top, 10.0 * least)
        if self.ratios.size and top <= self.top:
            return np.zeros(0)
        count = int(math.ceil(FAMILY_DECADE * math.log10(top / least))) + 1
        grid = np.concatenate(([0.0], least * 10.0 ** (np.arange(count) / FAMILY_DECADE)))
        return grid[grid > self.top] if self.ratios.size else grid

    def add(self, ratios, halves, slews):
        order = np.argsort(np.concatenate((self.ratios, ratios)))
        ratios = np.concatenate((self.ratios, ratios))[order]
        halves = np.concatenate((self.halves, halves / FAMILY_LOAD))[order]
        slews = np.concatenate((self.slews, slews / FAMILY_LOAD))[order]
        if len(ratios) < 3 or ratios[0] != 0.0 or not (np.diff(ratios) > 0).all():
            raise NetError(f"{self.what}: a family needs a step and two or more ramps, in rising order")
        if not ((halves > 0).all() and (slews > 0).all() and np.isfinite(halves).all() and np.isfinite(slews).all()):
            raise NetError(f"{self.what}: a family's half times and slews must be positive numbers")

        # Hold the slew level where the ramp ends before the node reaches 20 %: there the slew is the step's, and
        # only the march's rounding moves it
        falls = np.diff(slews) / slews[1:]
        if (falls < -FAMILY_NOISE).any():
            worst = int(np.argmin(falls))
            raise NetError(f"{self.what}: the drive's slew into a lumped load falls by {-falls[worst]:.3g} of itself "
                           f"as the ramp grows from {ratios[worst]:.6g} to {ratios[worst + 1]:.6g} s/F")
        self.ratios, self.halves, self.slews = ratios, halves, np.maximum.accumulate(slews)
        logs = np.log(self.ratios[1:])
        self._slew = Curve(logs, np.log(self.slews[1:]))
        self._half = Curve(logs, np.log(self.halves[1:]))

    def at(self, ratios):
        """Half time and slew per unit load (s/F) at ramp-to-load ratios (s/F)."""
        ratios = np.asarray(ratios, dtype=float)
        if (ratios > self.top * (1 + 1e-12)).any() or (ratios < 0).any():
            raise NetError(f"{self.what}: a ratio lies outside the family (0 to {self.top:.6g} s/F)")
        first = self.ratios[1]
        logs = np.log(np.maximum(ratios, first))
        halves, slews = np.exp(self._half(logs)), np.exp(self._slew(logs))

        # Take the first interval, from a step, as a straight line
        near = ratios < first
        share = ratios[near] / first
        halves[near] = self.halves[0] + (self.halves[1] - self.halves[0]) * share
        slews[near] = self.slews[0] + (self.slews[1] - self.slews[0]) * share
        return halves, slews

    def ratio_for(self, slews):
        """The ratio whose slew per unit load is slews (s/F), aimed just past the step's where that is as slow.

        Up to where the ramp ends before the node reaches 20 % the slew stays at the step's, so a target no
        faster than the step is moved just past it, where the ramp ends as that stops holding."""
        target = np.maximum(np.asarray(slews, dtype=float), self.slews[0] * (1.0 + PLATEAU))
        if (target > self.slews[-1]).any():
            raise NetError(f"{self.what}: a slew per unit load of {float(target.max()):.6g} s/F lies past the "
                           f"family's top of {self.slews[-1]:.6g} s/F")
        return np.exp(self._slew.inverse(np.log(target)))


def grow_families(families, tops, what):
    """March the ratios that each family lacks below its top, all families in one lockstep."""
    for _ in range(MAX_FAMILY_GROWTH):
        wanted = [family.wanted(top) for family, top in zip(families, tops)]
        if not any(ratios.size for ratios in wanted):
            return
        chosen = [(family, ratios) for family, ratios in zip(families, wanted) if ratios.size]
        drives = [family.drive for family, ratios in chosen for _ in ratios]
        ratios = np.concatenate([ratios for _, ratios in chosen])
        lanes = lanes_module.lay_out(drives)
        halves, slews, _ = lanes_module.crossings(lanes, ratios * FAMILY_LOAD, np.full(len(ratios), FAMILY_LOAD),
                                                  what=what)
        start = 0
        for family, part in chosen:
            stop = start + len(part)
            family.add(part, halves[start:stop], slews[start:stop])
            start = stop
    raise NetError(f"{what}: the families have not reached their tops after {MAX_FAMILY_GROWTH} marches")


def family_top(family, slews, loads):
    """A ratio that the family must reach for slews (s) into loads (F): the transfer curve's slew per ratio,
    doubled, with the drive's resistance on top."""
    low, _, high = lanes_module.rest_crossings(family.drive, family.what)
    return 2.0 * float(np.max(slews / loads)) / (high - low) + family.resistance


def reach(families, needs, what):
    """Grow each family until its slew per unit load passes every slew per unit load that it needs."""
    tops = [family_top(family, *need) for family, need in zip(families, needs)]
    for _ in range(MAX_FAMILY_GROWTH):
        grow_families(families, tops, what)
        short = [index for index, (family, need) in enumerate(zip(families, needs))
                 if float(np.max(need[0] / need[1])) * (1.0 + PLATEAU) > family.slews[-1]]
        if not short:
            return
        for index in short:
            tops[index] = 4.0 * families[index].top
    raise NetError(f"{what}: the family has not reached the table's slews after {MAX_FAMILY_GROWTH} growths")


@dataclass
class Points:
    """One arc's points: input slews (s), loads (F) and the table's delays and slews (s) there."""
    in_slews: np.ndarray
    loads: np.ndarray
    delays: np.ndarray
    slews: np.ndarray


def table_points(arc, in_slews, loads):
    """The arc's bilinear delay and slew at every pair of the given axes, flattened slew-major."""
    first, second = np.meshgrid(in_slews, loads, indexing="ij")
    return table_points_at(arc, first.ravel(), second.ravel())


def describe(arc):
    state = f"when {arc.when}" if arc.when else "unconditional"
    return f"{arc.cell} pin {arc.pin} input {arc.input_edge} ({state})"


# Surface drives

def surface_fit(family, points):
    """Source start (s) and ramp (s) at each point of a surface drive's arc."""
    ramps = np.zeros_like(points.loads)
    halves = np.zeros_like(points.loads)
    unloaded = points.loads == 0
    if unloaded.any():
        low, middle, high = lanes_module.rest_crossings(family.drive, family.what)
        ramps[unloaded] = points.slews[unloaded] / (high - low)
        halves[unloaded] = middle * ramps[unloaded]
    loaded = ~unloaded
    ratios = family.ratio_for(points.slews[loaded] / points.loads[loaded])
    ramps[loaded] = ratios * points.loads[loaded]
    halves[loaded] = family.at(ratios)[0] * points.loads[loaded]
    return points.delays - halves, ramps


# Drives with an inner stage

def inner_waveforms(model, in_slews, loads, what):
    """Lanes of the inner model at each point, and the start (from the input's 50 %) and length (s) of
    the inner waveform there, its crossing times bilinear in the model's grid."""
    from toric.liberty import inner as inner_data

    slews, grid_loads = model.slews, model.loads
    tolerance = 1e-12
    outside = ~((in_slews >= slews[0] * (1 - tolerance)) & (in_slews <= slews[-1] * (1 + tolerance))
                & (loads >= grid_loads[0] - tolerance * PF) & (loads <= grid_loads[-1] * (1 + tolerance)))
    if outside.any():
        index = int(np.flatnonzero(outside)[0])
        raise NetError(f"{what}: inner waveform of {model.where} asked at {in_slews[index] / NS:.6g} ns and "
                       f"{loads[index] / PF:.6g} pF, outside its grid")
    times = bilinear(slews, grid_loads, model.times, np.clip(in_slews, slews[0], slews[-1]),
                     np.clip(loads, grid_loads[0], grid_loads[-1]))
    if not (np.diff(times, axis=1) > 0).all():
        index = int(np.flatnonzero(~(np.diff(times, axis=1) > 0).all(axis=1))[0])
        raise NetError(f"{what}: inner waveform of {model.where} does not rise through its levels at "
                       f"{in_slews[index] / NS:.6g} ns and {loads[index] / PF:.6g} pF")
    levels = inner_data.INNER_LEVELS
    starts = times[:, 0] - (times[:, 1] - times[:, 0]) * levels[0] / (levels[1] - levels[0])
    ends = times[:, -1] + (times[:, -1] - times[:, -2]) * (1.0 - levels[-1]) / (levels[-1] - levels[-2])
    spans = ends - starts
    knots = np.hstack((np.zeros((len(times), 1)), (times - starts[:, np.newaxis]) / spans[:, np.newaxis],
                       np.ones((len(times), 1))))
    lanes = lanes_module.inner_lanes(model.stage, inner_data.inner_edge(model.output_edge), model.output_edge, knots)
    return lanes, starts, spans


def inner_fit(lanes, guesses, points, what):
    """Source start and ramp at each point of an inner drive's arc, all lanes marched in lockstep.

    The slew never falls as the ramp grows, but it stays at the step's while the inner waveform ends before
    the output reaches 20 %. Where the table's slew is no slower than that, the fit aims just past it, so
    that the ramp ends where the step's slew stops holding and moves on smoothly into the points beside.
    The ramp is found on coarse marches from the inner waveform's own length, then finished on full marches.
    """
    count = len(points.slews)
    loads = points.loads

    # Take a step, and aim past its slew where it is already slow enough
    _, step_slews, _ = lanes_module.crossings(lanes, np.zeros(count), loads, COARSE_STEPS, what, COARSE_SAMPLES)
    target = np.maximum(points.slews, step_slews * (1.0 + COARSE_PLATEAU))
    bracket = (np.zeros(count), step_slews - target)

    # Start from the waveform's own length and from the length that scales its slew onto the target
    first = np.maximum(guesses, 1e-3 * target)
    _, slews, _ = lanes_module.crossings(lanes, first, loads, COARSE_STEPS, what, COARSE_SAMPLES)
    second = first * np.clip(target / slews, 0.5, 2.0)
    ramps, _, bracket = ramp_roots(lanes, loads, target, (first, slews - target), second, bracket, COARSE_STEPS,
                                   COARSE_TOLERANCE, points, what)

    # Finish on full marches from the coarse root and its neighbour, each lane keeping the step count that its
    # first full march settles on, and aim past the step's slew of a full march
    fine_first = ramps
    counts = np.zeros(count, dtype=int)
    _, slews, _ = lanes_module.crossings(lanes, fine_first, loads, what=what, counts=counts)
    target = points.slews.copy()
    near = np.flatnonzero(points.slews <= step_slews * (1.0 + NEAR_PLATEAU))
    if near.size:
        _, fine_steps, _ = lanes_module.crossings(lanes.take(near), np.zeros(near.size), loads[near], what=what,
                                                  counts=counts[near])
        target[near] = np.maximum(points.slews[near], fine_steps * (1.0 + PLATEAU))
        step_slews = step_slews.copy()
        step_slews[near] = fine_steps
    neighbour = fine_first * (1.0 + SLOPE_STEP)
    ramps, halves, _ = ramp_roots(lanes, loads, target, (fine_first, slews - target), neighbour,
                                  (np.zeros(count), step_slews - target), None, SLEW_TOLERANCE, points, what, counts)
    return points.delays - halves, ramps


def ramp_roots(lanes, loads, target, first, second, bracket, steps, tolerance, points, what, counts=None):
    """Ramps whose slew meets target per lane, by secant steps kept inside a bracket, all lanes in lockstep.

    first is (ramps, slew errors) already marched, second the next ramps to march; bracket holds a lower
    ramp and its error, whose sign is negative. A step that leaves the bracket is replaced by bisection, or
    by doubling while no upper end is known. A lane stops when its error is within tolerance of the target
    or its bracket has closed to FINE_BRACKET of the ramp, at the ramp nearest to the target.
    """
    count = len(target)
    previous, previous_value = first[0].copy(), first[1].copy()
    trial = second.copy()
    low, low_value = bracket[0].copy(), bracket[1].copy()
    high, high_value = np.full(count, np.inf), np.full(count, np.nan)
    for ramps, values in ((previous, previous_value),):
        above = values >= 0
        high[above], high_value[above] = ramps[above], values[above]
        below = ~above & (ramps > low)
        low[below], low_value[below] = ramps[below], values[below]
    best, best_value = previous.copy(), np.abs(previous_value)
    best_half = np.full(count, np.nan)
    open_lanes = np.flatnonzero(np.abs(previous_value) > tolerance * target)
    for number in range(ROOT_STEPS):
        if not open_lanes.size:
            break
        half, slews, _ = lanes_module.crossings(lanes.take(open_lanes), trial[open_lanes], loads[open_lanes],
                                                steps or lanes_module.STEPS, what, edge_samples(steps),
                                                None if counts is None else counts[open_lanes])
        value = slews - target[open_lanes]
        chosen, ramps = open_lanes, trial[open_lanes].copy()

        # Keep the nearest ramp, and narrow the bracket
        nearer = np.abs(value) < best_value[chosen]
        best[chosen[nearer]], best_value[chosen[nearer]] = ramps[nearer], np.abs(value[nearer])
        best_half[chosen[nearer]] = half[nearer]
        above = value >= 0
        update = above & (ramps < high[chosen])
        high[chosen[update]], high_value[chosen[update]] = ramps[update], value[update]
        update = ~above & (ramps > low[chosen])
        low[chosen[update]], low_value[chosen[update]] = ramps[update], value[update]

        # Take the secant through the last two ramps, inside the bracket and no more than doubling or halving
        # the ramp, and bisect once the secant has had SECANT_STEPS, since a march's rounding can stall it
        # where the slew barely moves with the ramp
        slope = (value - previous_value[chosen]) / (ramps - previous[chosen])
        step = np.where(slope > 0, ramps - value / np.where(slope > 0, slope, 1.0), np.nan)
        step = np.clip(step, 0.5 * ramps, 2.0 * ramps)
        inside = np.isfinite(step) & (step > low[chosen]) & (step < high[chosen]) & (number < SECANT_STEPS)
        fallback = np.where(np.isfinite(high[chosen]), 0.5 * (low[chosen] + high[chosen]), 2.0 * ramps)
        previous[chosen], previous_value[chosen] = ramps, value
        trial[chosen] = np.where(inside, step, fallback)
        done = (np.abs(value) <= tolerance * target[chosen]) | (
            high[chosen] - low[chosen] <= FINE_BRACKET * ramps)
        open_lanes = chosen[~done]
    if open_lanes.size:
        raise NetError(f"{what}: the ramp fit has not settled after {ROOT_STEPS} steps at {open_lanes.size} "
                       f"points, the first at {point_text(points, open_lanes[0])}")

    # Give the lanes whose nearest ramp was the first one their half time there
    missing = np.flatnonzero(np.isnan(best_half))
    if missing.size:
        best_half[missing], _, _ = lanes_module.crossings(lanes.take(missing), best[missing], loads[missing],
                                                          steps or lanes_module.STEPS, what, edge_samples(steps),
                                                          None if counts is None else counts[missing])
    return best, best_half, (low, low_value)


def inner_response(lanes, starts, ramps, loads, what):
    halves, slews, _ = lanes_module.crossings(lanes, ramps, loads, what=what)
    return starts + halves, slews


# Fits of one cell at one corner

@dataclass
class FamilyFit:
    """The source of a surface drive's arc, fitted afresh at any point from the drive's family and its own
    corner's tables."""
    family: Family
    delay_table: object      # Liberty table in ns over (ns, pF)
    slew_table: object

    def params(self, arc, slew, load, what="stage"):
        """Source start and ramp (s) at an input slew (s) and load (F)."""
        points = Points(np.array([slew]), np.array([load]),
                        np.array([self.delay_table.lookup(slew / NS, load / PF) * NS]),
                        np.array([self.slew_table.lookup(slew / NS, load / PF) * NS]))
        if not points.slews[0] > 0:
            raise NetError(f"{what}: the table's output slew {points.slews[0]!r} s at {load / PF:.6g} pF is not positive")
        starts, ramps = surface_fit(self.family, points)
        return float(starts[0]), float(ramps[0])


@dataclass
class GridFit:
    """The alignment of an inner drive's waveform on the fit grid: shift (s) of its start and stretch of its
    length at [input slew, load]."""
    in_slews: np.ndarray     # s
    loads: np.ndarray        # F
    shifts: np.ndarray
    stretches: np.ndarray

    def alignment(self, slew, load):
        found = bilinear(self.in_slews, self.loads, np.stack((self.shifts, self.stretches), axis=-1),
                         np.array([slew]), np.array([load]))[0]
        return float(found[0]), float(found[1])

    def params(self, arc, slew, load, what="stage"):
        shift, stretch = self.alignment(slew, load)
        start, span = extent_at(arc.drive, slew, load, what)
        return start + shift, stretch * span


@dataclass
class WeightedFit:
    """Fits of one arc at several corners of one grid, weighted in temperature."""
    parts: tuple             # (weight, FamilyFit or GridFit)

    def params(self, arc, slew, load, what="stage"):
        kinds = {type(fit) for _, fit in self.parts}
        if kinds == {GridFit}:
            found = [(weight, fit.alignment(slew, load)) for weight, fit in self.parts]
            shift = math.fsum(weight * shift for weight, (shift, _) in found)
            stretch = math.fsum(weight * stretch for weight, (_, stretch) in found)
            start, span = extent_at(arc.drive, slew, load, what)
            return start + shift, stretch * span
        if kinds == {FamilyFit}:
            found = [(weight, fit.params(arc, slew, load, what)) for weight, fit in self.parts]
            return (math.fsum(weight * start for weight, (start, _) in found),
                    math.fsum(weight * ramp for weight, (_, ramp) in found))
        raise NetError(f"{what}: fits of different kinds cannot be weighted together")


def extent_at(model, slew, load, what):
    """Start (from the input's 50 %) and length (s) of an inner model's waveform at a point."""
    from toric.stage.inner import extent

    return extent([float(value) for value in model.crossing_times(slew, load, what)])


@dataclass
class CellFit:
    """Every arc's fit of one cell at one corner, the worst miss of its model against the tables, and the
    most parts that any Liberty interval of an inner drive's fit grid was split into."""
    cell: str
    corner: str
    arcs: dict               # (pin, when or "", input edge) -> FamilyFit or GridFit
    worst: object            # Error over every arc
    split: int = 1
    seconds: float = 0.0

    @property
    def holds(self):
        return self.worst.value <= LIMIT


def arc_key(arc):
    return (arc.pin, arc.when or "", arc.input_edge)


def cell_arcs(library_path, cell):
    """Every timing group of the cell's Liberty file at both input edges, with its driver model."""
    from toric.corners import library
    from toric.liberty.reader import LibertyError
    from toric.stage.driver import driver_arc

    try:
        found = library(library_path).cell(cell)
    except LibertyError as error:
        raise NetError(str(error)) from None
    outputs = [pin for pin in found.pins.values() if pin.direction == "output"]
    if len(outputs) != 1:
        raise NetError(f"{library_path}: {cell} has {len(outputs)} outputs, expected one")
    # Leave out a non-unate group without a side state, whose output edge no stage can fix
    return [driver_arc(library_path, cell, timing.related_pin, edge, when=timing.when, with_fit=False)
            for timing in outputs[0].timings for edge in ("rise", "fall")
            if timing.when or timing.timing_sense != "non_unate"]


def fit_cell(library_path, cell, corner_name, log=None):
    """Fit every arc of a cell at one corner and check the model against its tables at every split."""
    started = time.monotonic()
    log = log or (lambda text: None)
    arcs = cell_arcs(library_path, cell)
    surface = [arc for arc in arcs if isinstance(arc.drive, SurfaceDrive)]
    inner = [arc for arc in arcs if isinstance(arc.drive, InnerModel)]
    if len(surface) + len(inner) != len(arcs):
        raise NetError(f"{cell} at {corner_name}: an arc has a driver model that cannot be fitted on a grid")
    fits, found = {}, []
    split_most = 1

    # Surface drives: one family each, fitted afresh at every point, checked by marches at every Liberty point
    # and the centre of every Liberty cell
    if surface:
        families = [Family(arc.drive, describe(arc)) for arc in surface]
        grids = [liberty_points(arc, 1) for arc in surface]
        needs = [(np.concatenate((grid.slews[grid.loads > 0], middle.slews)),
                  np.concatenate((grid.loads[grid.loads > 0], middle.loads))) for grid, middle in grids]
        reach(families, needs, f"{cell} at {corner_name}")
        parts, judged = [], []
        for arc, family, (grid, middle) in zip(surface, families, grids):
            fits[arc_key(arc)] = FamilyFit(family, arc.delay_table, arc.slew_table)
            for kind, points in (("Liberty point", grid), ("Liberty cell centre", middle)):
                starts, ramps = surface_fit(family, points)
                judged.append((arc, kind, points, starts, ramps))
                parts.append(lanes_module.lay_out([arc.drive] * len(points.loads)))
        models = march_all(parts, judged, f"{cell} at {corner_name}")
        found += [error for (arc, kind, points, _, _), model in zip(judged, models)
                  for error in judge(arc, points, model, kind)]
        log(f"  {cell} {corner_name}: {len(surface)} surface arcs, worst {max(e.value for e in found):.3%}")

    # Inner drives: fitted on the Liberty grid, whose intervals are halved wherever a fit cell's centre misses
    if inner:
        grids, errors_found = refine_inner(inner, f"{cell} at {corner_name}", log)
        for arc, grid in zip(inner, grids):
            fits[arc_key(arc)] = grid.fit
            split_most = max(split_most, grid.split)
        found += errors_found
    return CellFit(cell, corner_name, fits, max(found, key=lambda error: error.value), split_most,
                   time.monotonic() - started)


class InnerGrid:
    """An inner drive's fit grid as it is refined: its axes, the alignment fitted at each point, and the
    worst miss of each fit cell checked so far."""

    def __init__(self, arc):
        self.arc = arc
        self.liberty = (np.asarray(arc.delay_table.index_1) * NS, np.asarray(arc.delay_table.index_2) * PF)
        self.in_slews, self.loads = self.liberty
        self.values = {}             # (slew, load) -> (shift, stretch)
        self.cells = {}              # (slew, next slew, load, next load) -> worst Error of its centre

    @property
    def split(self):
        """The most parts that one Liberty interval of either axis now has."""
        parts = 1
        for axis, liberty in zip((self.in_slews, self.loads), self.liberty):
            for low, high in zip(liberty, liberty[1:]):
                parts = max(parts, int(np.sum((axis >= low) & (axis < high))))
        return parts

    @property
    def fit(self):
        table = np.array([[self.values[(slew, load)] for load in self.loads] for slew in self.in_slews])
        return GridFit(self.in_slews.copy(), self.loads.copy(), table[:, :, 0], table[:, :, 1])

    def missing(self):
        return [(slew, load) for slew in self.in_slews for load in self.loads if (slew, load) not in self.values]

    def unchecked(self):
        return [key for key in self.cell_keys() if key not in self.cells]

    def cell_keys(self):
        return [(self.in_slews[i], self.in_slews[i + 1], self.loads[j], self.loads[j + 1])
                for i in range(len(self.in_slews) - 1) for j in range(len(self.loads) - 1)]

    def halve(self, axes=None):
        """Halve the intervals of each cell that misses, along the axes that axes[cell] names (both where it
        names none); False where no cell misses."""
        slews, loads = set(), set()
        for key, error in self.cells.items():
            if error.value <= LIMIT:
                continue
            slew, next_slew, load, next_load = key
            chosen = (axes or {}).get(key, ("slew", "load"))
            if "slew" in chosen:
                slews.add(0.5 * (slew + next_slew))
            if "load" in chosen:
                loads.add(0.5 * (load + next_load))
        if not slews and not loads:
            return False
        self.in_slews = np.array(sorted(set(self.in_slews.tolist()) | slews))
        self.loads = np.array(sorted(set(self.loads.tolist()) | loads))
        live = set(self.cell_keys())
        self.cells = {key: error for key, error in self.cells.items() if key in live}
        return True

    def missing_cells(self):
        return [key for key, error in self.cells.items() if error.value > LIMIT]


def refine_inner(arcs, what, log):
    """Fit inner drives' arcs on their Liberty grids, then halve the intervals of every fit cell whose centre
    misses and fit the new points, up to MAX_HALVINGS times. Returns the grids and the errors at their
    points and at every cell's centre."""
    grids = [InnerGrid(arc) for arc in arcs]
    point_errors = []
    for round_number in range(MAX_HALVINGS + 1):
        # Fit every new point of every arc in one lockstep
        wanted = [(grid, grid.missing()) for grid in grids]
        wanted = [(grid, keys) for grid, keys in wanted if keys]
        if wanted:
            fitted = []
            for grid, keys in wanted:
                slews, loads = np.array([key[0] for key in keys]), np.array([key[1] for key in keys])
                points = table_points_at(grid.arc, slews, loads)
                lanes, starts, spans = inner_waveforms(grid.arc.drive, slews, loads, describe(grid.arc))
                fitted.append((grid, keys, points, lanes, starts, spans))
            every = join_points([item[2] for item in fitted])
            lanes = lanes_module.joined([item[3] for item in fitted])
            starts, ramps = inner_fit(lanes, np.concatenate([item[5] for item in fitted]), every, what)
            model = inner_response(lanes, starts, ramps, every.loads, what)
            offset = 0
            for grid, keys, points, _, grid_starts, spans in fitted:
                part = slice(offset, offset + len(keys))
                for key, shift, stretch in zip(keys, starts[part] - grid_starts, ramps[part] / spans):
                    grid.values[key] = (float(shift), float(stretch))
                point_errors += judge(grid.arc, points, (model[0][part], model[1][part]), "fit grid point")
                offset += len(keys)

        # Check the centre of every fit cell not checked yet, its alignment interpolated from its own corners
        judged, parts, owners = [], [], []
        for grid in grids:
            keys = grid.unchecked()
            if not keys:
                continue
            slews = np.array([0.5 * (key[0] + key[1]) for key in keys])
            loads = np.array([0.5 * (key[2] + key[3]) for key in keys])
            middle = table_points_at(grid.arc, slews, loads)
            lanes, middle_starts, middle_spans = inner_waveforms(grid.arc.drive, slews, loads, describe(grid.arc))
            fit = grid.fit
            aligned = bilinear(fit.in_slews, fit.loads, np.stack((fit.shifts, fit.stretches), axis=-1), slews, loads)
            judged.append((grid.arc, "fit cell centre", middle, middle_starts + aligned[:, 0],
                           aligned[:, 1] * middle_spans))
            parts.append(lanes)
            owners.append((grid, keys))
        if judged:
            for (grid, keys), (arc, kind, points, _, _), model in zip(owners, judged, march_all(parts, judged, what)):
                for index, key in enumerate(keys):
                    grid.cells[key] = max(judge(arc, one_point(points, index), (model[0][index:index + 1],
                                                                                 model[1][index:index + 1]), kind),
                                          key=lambda error: error.value)
        worst = max((error for grid in grids for error in grid.cells.values()), key=lambda error: error.value)
        log(f"  {what}: round {round_number}, {sum(len(grid.values) for grid in grids)} points, most parts "
            f"{max(grid.split for grid in grids)}, worst centre {worst.value:.3%}")
        if round_number == MAX_HALVINGS or not any([grid.halve(edge_axes(grid, what)) for grid in grids]):
            break
    return grids, point_errors + [error for grid in grids for error in grid.cells.values()]


def edge_axes(grid, what):
    """For each cell that misses, the axes to halve: one whose own edge, at the middle of the cell's lower
    side along it, misses by more than half the centre's error, or both where neither does, as the
    characteriser grows its grid."""
    keys = grid.missing_cells()
    if not keys:
        return {}
    slews = np.array([[0.5 * (key[0] + key[1]), key[0]] for key in keys]).ravel()
    loads = np.array([[key[2], 0.5 * (key[2] + key[3])] for key in keys]).ravel()
    points = table_points_at(grid.arc, slews, loads)
    lanes, starts, spans = inner_waveforms(grid.arc.drive, slews, loads, describe(grid.arc))
    fit = grid.fit
    aligned = bilinear(fit.in_slews, fit.loads, np.stack((fit.shifts, fit.stretches), axis=-1), slews, loads)
    model = march_all([lanes], [(grid.arc, "fit cell edge", points, starts + aligned[:, 0], aligned[:, 1] * spans)],
                      what)[0]
    delay_error, slew_error = errors(model[0], model[1], points.delays, points.slews)
    edge = np.maximum(delay_error, slew_error).reshape(-1, 2)
    found = {}
    for key, (along_slew, along_load) in zip(keys, edge):
        half = grid.cells[key].value / 2
        chosen = tuple(name for name, value in (("slew", along_slew), ("load", along_load)) if value > half)
        found[key] = chosen or ("slew", "load")
    return found


def table_points_at(arc, in_slews, loads):
    """The arc's bilinear delay and slew at paired input slews and loads."""
    delays = bilinear(arc.delay_table.index_1, arc.delay_table.index_2, arc.delay_table.values,
                      in_slews / NS, loads / PF) * NS
    slews = bilinear(arc.slew_table.index_1, arc.slew_table.index_2, arc.slew_table.values,
                     in_slews / NS, loads / PF) * NS
    if not (slews > 0).all():
        raise NetError(f"{describe(arc)}: the table's output slew is not positive at every point")
    return Points(np.asarray(in_slews, dtype=float), np.asarray(loads, dtype=float), delays, slews)


def one_point(points, index):
    return Points(*(getattr(points, name)[index:index + 1] for name in ("in_slews", "loads", "delays", "slews")))


def liberty_points(arc, parts):
    """The arc's table points on its grid split into parts, and at the centre of every cell of that grid."""
    in_slews = split(arc.delay_table.index_1, parts) * NS
    loads = split(arc.delay_table.index_2, parts) * PF
    return table_points(arc, in_slews, loads), table_points(arc, centres(in_slews), centres(loads))


def join_points(parts):
    return Points(*(np.concatenate([getattr(part, name) for part in parts])
                    for name in ("in_slews", "loads", "delays", "slews")))


def march_all(parts, judged, what):
    """Delay and slew of every judged set of points, all marched in one lockstep."""
    lanes = lanes_module.joined(parts)
    starts = np.concatenate([item[3] for item in judged])
    ramps = np.concatenate([item[4] for item in judged])
    loads = np.concatenate([item[2].loads for item in judged])
    if (loads + lanes.own == 0).any():
        # A surface drive holds no charge of its own, so its unloaded node follows the transfer curve
        delays, slews = np.zeros_like(loads), np.zeros_like(loads)
        offset = 0
        for arc, _, points, part_starts, part_ramps in judged:
            part = slice(offset, offset + len(points.loads))
            unloaded = points.loads + lanes.own[part] == 0
            if unloaded.any():
                low, middle, high = lanes_module.rest_crossings(arc.drive, describe(arc))
                delays[part][unloaded] = part_starts[unloaded] + middle * part_ramps[unloaded]
                slews[part][unloaded] = (high - low) * part_ramps[unloaded]
            offset += len(points.loads)
        loaded = loads + lanes.own > 0
        half, slew, _ = lanes_module.crossings(lanes.take(np.flatnonzero(loaded)), ramps[loaded], loads[loaded],
                                               what=what)
        delays[loaded], slews[loaded] = starts[loaded] + half, slew
    else:
        half, slews, _ = lanes_module.crossings(lanes, ramps, loads, what=what)
        delays = starts + half
    found, offset = [], 0
    for item in judged:
        size = len(item[2].loads)
        found.append((delays[offset:offset + size], slews[offset:offset + size]))
        offset += size
    return found


def judge(arc, points, model, kind):
    """The worst delay and slew miss over the points, each as an Error naming its point."""
    delay_error, slew_error = errors(model[0], model[1], points.delays, points.slews)
    found = []
    for name, values in (("delay", delay_error), ("slew", slew_error)):
        if not np.isfinite(values).all():
            index = int(np.flatnonzero(~np.isfinite(values))[0])
            return [Error(math.inf, f"{describe(arc)}: no {name} at the {kind} at {point_text(points, index)}")]
        index = int(np.argmax(values))
        model_value = model[0][index] if name == "delay" else model[1][index]
        table_value = points.delays[index] if name == "delay" else points.slews[index]
        found.append(Error(float(values[index]),
                           f"{describe(arc)}: {name} {model_value / 1e-12:.4f} ps against the table's "
                           f"{table_value / 1e-12:.4f} ps at the {kind} at {point_text(points, index)}"))
    return found


def point_text(points, index):
    return f"{points.in_slews[index] / NS:.6g} ns and {points.loads[index] / PF:.6g} pF"
