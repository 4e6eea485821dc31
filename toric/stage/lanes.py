# Lumped responses of many sources at once

from bisect import bisect_right
from dataclasses import dataclass

import numpy as np

from toric.net.network import NetError

LEVELS = (0.2, 0.5, 0.8)

# Uniform steps of one march, and the least samples across a lane's 20 % to 80 % edge
STEPS = 4000
EDGE_SAMPLES = 64

# Marches again of the lanes whose window or edge falls short, each with twice the window or four times the steps
MAX_EXTENSIONS = 6
MAX_REFINEMENTS = 2
REFINEMENT = 4

# Node voltage columns (shares of the swing) closer than this are the same, as the rise and fall layouts give them
COLUMN_TOLERANCE = 1e-9

# Window after the ramp, in time constants of the drive's effective resistance into the load
WINDOW_TAUS = 3.0


@dataclass(frozen=True)
class Lanes:
    """Drives laid out as arrays, one lane each, for a march in lockstep.

    knots[lane] are the ramp levels of the rows, rows[sets[lane], knot] the current per volt of swing
    towards the final rail at each node voltage of columns (lanes of one drive share one set of rows),
    slopes[lane, knot] the coupling current times the ramp's length on the segment that starts at that
    knot, and own[lane] the driver's own capacitance in F.
    """
    knots: np.ndarray        # (lanes, knots)
    rows: np.ndarray         # (sets, knots, columns)
    columns: np.ndarray      # (columns,)
    slopes: np.ndarray       # (lanes, knots), A s per V
    own: np.ndarray          # (lanes,), F
    sets: np.ndarray         # (lanes,), index into rows

    def __len__(self):
        return len(self.own)

    def take(self, chosen):
        return Lanes(self.knots[chosen], self.rows, self.columns, self.slopes[chosen], self.own[chosen],
                     self.sets[chosen])

    def resistance(self):
        """Each lane's effective resistance: half the swing over the current at mid-swing with the input switched."""
        current = np.array([np.interp(0.5, self.columns, rows[-1]) for rows in self.rows])[self.sets]
        if not (current > 0).all():
            raise NetError("a drive gives no current towards its final rail at mid-swing with its input switched")
        return 0.5 / current


def joined(parts):
    """One set of lanes from several, padded to one knot count."""
    if not parts:
        raise NetError("no lanes to join")
    columns = parts[0].columns
    size = max(part.knots.shape[1] for part in parts)
    knots, rows, slopes, sets = [], [], [], []
    offset = 0
    for part in parts:
        if part.columns.shape != columns.shape or not np.allclose(part.columns, columns, rtol=0, atol=COLUMN_TOLERANCE):
            raise NetError("lanes joined together must share their node voltage columns")
        extra = size - part.knots.shape[1]
        last = part.knots[:, -1:]
        knots.append(np.hstack((part.knots, last + 1.0 + np.arange(extra)[np.newaxis, :])))
        rows.append(np.concatenate((part.rows, np.repeat(part.rows[:, -1:, :], extra, axis=1)), axis=1))
        slopes.append(np.hstack((part.slopes, np.zeros((len(part), extra)))))
        sets.append(part.sets + offset)
        offset += len(part.rows)
    return Lanes(np.vstack(knots), np.concatenate(rows), columns, np.vstack(slopes),
                 np.concatenate([part.own for part in parts]), np.concatenate(sets))


def lay_out(drives):
    """Lanes of SurfaceDrive or InnerDrive objects; lanes of one drive object share its rows."""
    if not drives:
        raise NetError("no drives to lay out")
    columns = np.array(drives[0]._columns, dtype=float)
    distinct = list({id(drive): drive for drive in drives}.values())
    position = {id(drive): index for index, drive in enumerate(distinct)}
    count = max(len(drive._shares) for drive in distinct)
    knots = np.empty((len(distinct), count))
    rows = np.empty((len(distinct), count, len(columns)))
    slopes = np.zeros((len(distinct), count))
    own = np.zeros(len(distinct))
    for index, drive in enumerate(distinct):
        given = np.array(drive._columns, dtype=float)
        if given.shape != columns.shape or not np.allclose(given, columns, rtol=0, atol=COLUMN_TOLERANCE):
            raise NetError("drives laid out together must share their node voltage columns")
        shares = np.array(drive._shares, dtype=float)
        size = len(shares)

        # Pad past the last knot with knots above one and the last row, which no level reaches
        knots[index, :size] = shares
        knots[index, size:] = shares[-1] + 1.0 + np.arange(count - size)
        rows[index, :size] = np.array(drive._rows, dtype=float)
        rows[index, size:] = rows[index, size - 1]
        own[index] = getattr(drive, "own_capacitance", 0.0)
        coupling = getattr(drive, "coupling", 0.0)
        if coupling:
            slopes[index, :size - 1] = coupling_slopes(drive, shares)
    sets = np.array([position[id(drive)] for drive in drives])
    return Lanes(knots[sets], rows, columns, slopes[sets], own[sets], sets)


def coupling_slopes(drive, shares):
    """The coupling current times the ramp's length on each segment between the drive's row levels."""
    times, inner = drive.times, drive.shares
    found = []
    for lower, upper in zip(shares, shares[1:]):
        index = min(max(bisect_right(times, 0.5 * (lower + upper)) - 1, 0), len(times) - 2)
        found.append(-drive.coupling * (inner[index + 1] - inner[index]) / (times[index + 1] - times[index]))
    return found


def inner_lanes(stage, inner_edge, output_edge, knots):
    """Lanes of an output stage driven through inner waveforms, as InnerDrive lays each one out.

    knots[lane] are the time levels (0 to 1) of the shape at the inner shares (0, INNER_LEVELS, 1). Every
    lane has rows at the same inner shares: the shape's own and each of the surface's inner levels that
    falls strictly inside a segment of the shape, so the rows are shared and only their time levels differ.
    """
    from toric.liberty.inner import INNER_LEVELS

    surface, vdd = stage.surface, stage.surface.vdd
    shape_shares = np.array((0.0, *INNER_LEVELS, 1.0))
    knots = np.asarray(knots, dtype=float)
    if knots.ndim != 2 or knots.shape[1] != len(shape_shares) or not (np.diff(knots, axis=1) > 0).all():
        raise NetError(f"inner waveform time levels of shape {knots.shape} do not ascend over "
                       f"{len(shape_shares)} shares")

    # Take the inner shares of the rows, and each one's segment of the shape
    extra = [volt / vdd if inner_edge == "rise" else 1.0 - volt / vdd for volt in surface.levels[1:-1]]
    extra = [share for share in extra if 0.0 < share < 1.0 and not np.isclose(shape_shares, share, rtol=0,
                                                                                  atol=0).any()]
    shares = np.array(sorted(set(shape_shares.tolist()) | set(extra)))
    segment = np.clip(np.searchsorted(shape_shares, shares, side="right") - 1, 0, len(shape_shares) - 2)
    across = (shares - shape_shares[segment]) / (shape_shares[segment + 1] - shape_shares[segment])
    levels = knots[:, segment] + (knots[:, segment + 1] - knots[:, segment]) * across

    # Lay the rows out as SurfaceDrive does, at the inner voltage of each share
    volts = shares * vdd if inner_edge == "rise" else (1.0 - shares) * vdd
    order = slice(None) if output_edge == "rise" else slice(None, None, -1)
    sign = 1.0 if output_edge == "rise" else -1.0
    rows = np.array([[surface.lookup(float(volt), level)[0] for level in surface.levels] for volt in volts])
    rows = sign * rows[:, order] / vdd
    output_shares = np.array(surface.levels) / vdd
    columns = output_shares if output_edge == "rise" else 1.0 - output_shares[::-1]

    # Give each segment between rows the coupling of the shape's segment that holds it
    middle = np.clip(np.searchsorted(shape_shares, 0.5 * (shares[:-1] + shares[1:]), side="right") - 1, 0,
                     len(shape_shares) - 2)
    slopes = np.zeros_like(levels)
    slopes[:, :-1] = (-stage.coupling_capacitance * (shape_shares[middle + 1] - shape_shares[middle])
                      / (knots[:, middle + 1] - knots[:, middle]))
    return Lanes(levels, rows[np.newaxis], columns, slopes, np.full(len(knots), stage.output_capacitance),
                 np.zeros(len(knots), dtype=int))


def crossings(lanes, ramps, loads, steps=STEPS, what="fit", edge_samples=EDGE_SAMPLES, counts=None):
    """50 % time (from the ramp's start), 20 % to 80 % time and the samples inside 20 to 80 % of every lane's
    source, a ramp of ramps[lane] seconds, into a lumped load of loads[lane] F plus the driver's own.

    Every lane marches a count of uniform steps, by backward Euler on the first and BDF2 after, with the
    ramp's end on its grid. A lane that has not passed 80 % marches again over twice its window, and a
    lane with fewer than edge_samples samples across its edge marches again with REFINEMENT times the steps.
    counts, where given, holds each lane's step count: a lane with a count keeps it and is never refined,
    so that its figures move smoothly with its ramp, and a lane with zero gets the count that it settles on.
    """
    ramps = np.asarray(ramps, dtype=float)
    loads = np.asarray(loads, dtype=float)
    total = loads + lanes.own
    if ramps.shape != (len(lanes),) or loads.shape != (len(lanes),):
        raise NetError(f"{what}: {len(lanes)} lanes with {ramps.shape} ramps and {loads.shape} loads")
    if not (np.isfinite(ramps).all() and (ramps >= 0).all()):
        raise NetError(f"{what}: a ramp is negative or not finite")
    if not (np.isfinite(total).all() and (total > 0).all()):
        raise NetError(f"{what}: a lumped load is not positive; a lane without charge has no march")
    windows = ramps + WINDOW_TAUS * lanes.resistance() * total

    half = np.full(len(lanes), np.nan)
    slew = np.full(len(lanes), np.nan)
    samples = np.zeros(len(lanes), dtype=int)
    fixed = np.zeros(len(lanes), dtype=bool) if counts is None else np.asarray(counts) > 0
    chosen = np.where(fixed, counts if counts is not None else 0, steps).astype(int)
    pending = np.arange(len(lanes))
    extensions = refinements = 0
    while pending.size:
        # March each step count on its own, so that no lane takes another's
        found = [np.zeros(pending.size) for _ in range(4)]
        for count in np.unique(chosen[pending]):
            group = np.flatnonzero(chosen[pending] == count)
            marched = march(lanes.take(pending[group]), ramps[pending[group]], total[pending[group]],
                            windows[pending[group]], int(count))
            for values, part in zip(found, marched):
                values[group] = part
        short = ~np.isfinite(found[2])
        coarse = ~short & (found[3] < edge_samples) & ~fixed[pending]
        done = ~short & ~coarse
        half[pending[done]], slew[pending[done]] = found[1][done], found[2][done] - found[0][done]
        samples[pending[done]] = found[3][done]

        # Take the lanes that fell short again, with a longer window or more steps
        if short.any():
            extensions += 1
            if extensions > MAX_EXTENSIONS:
                raise NetError(f"{what}: the source never brings a lumped load past 80 % after {MAX_EXTENSIONS} "
                               f"extensions of its window")
            windows[pending[short]] *= 2
        if coarse.any():
            refinements += 1
            if refinements > MAX_REFINEMENTS:
                lane = pending[coarse][0]
                raise NetError(f"{what}: {int(found[3][coarse][0])} samples across the edge of a source of "
                               f"{ramps[lane]:.6g} s into {loads[lane]:.6g} F after {MAX_REFINEMENTS} refinements")
            chosen[pending[coarse]] *= REFINEMENT
        pending = pending[short | coarse]
    if counts is not None:
        counts[:] = chosen
    return half, slew, samples


def march(lanes, ramps, loads, windows, steps):
    """Times of 20, 50 and 80 % (NaN where a lane has not got there) and the samples inside 20 to 80 %."""
    count = len(lanes)
    size = lanes.knots.shape[1]
    columns = lanes.columns
    width = len(columns)
    top = width - 1
    indices = np.arange(count)

    # Put each ramp's end on its lane's grid, and take each lane's ramp level per step
    step = windows / steps
    ramped = ramps > 0
    step[ramped] = ramps[ramped] / np.ceil(ramps[ramped] / step[ramped])
    rate = np.full(count, np.inf)
    rate[ramped] = step[ramped] / ramps[ramped]
    knots = lanes.knots
    rows = lanes.rows.ravel()
    scaled_slopes = lanes.slopes * np.where(ramped, 1.0 / np.where(ramped, ramps, 1.0), 0.0)[:, np.newaxis]
    lane_row = lanes.sets * size
    first_gain = step / loads
    later_gain = 2.0 * step / (3.0 * loads)

    previous = np.zeros(count)
    older = np.zeros(count)
    knot = np.zeros(count, dtype=int)
    low_knot, high_knot = knots[:, 0].copy(), knots[:, 1].copy()
    slope_now = scaled_slopes[:, 0].copy()
    column = np.zeros(count, dtype=int)
    times = [np.full(count, np.nan) for _ in LEVELS]
    levels = np.array(LEVELS + (np.inf,))
    next_level = np.zeros(count, dtype=int)
    for number in range(1, steps + 1):
        # Ramp level, and the row pair around it, advanced from the last step's since levels only grow
        level = np.minimum(number * rate, 1.0)
        moving = (high_knot <= level) & (knot < size - 2)
        while moving.any():
            knot[moving] += 1
            chosen = indices[moving]
            low_knot[chosen] = knots[chosen, knot[chosen]]
            high_knot[chosen] = knots[chosen, knot[chosen] + 1]
            slope_now[chosen] = scaled_slopes[chosen, knot[chosen]]
            moving = (high_knot <= level) & (knot < size - 2)
        across = np.clip((level - low_knot) / (high_knot - low_knot), 0.0, 1.0)
        low_base = (lane_row + knot) * width
        high_base = low_base + width

        # Take the implicit step's free part and gain, with the coupling current on the free part
        if number == 1:
            free, gain = previous.copy(), first_gain
        else:
            free, gain = (4.0 * previous - older) / 3.0, later_gain
        free = free + gain * np.where(level < 1.0, slope_now, 0.0)

        # Solve v = free + gain * c(level, v) on the column pair that brackets it, moved from the last step's
        for _ in range(width):
            low_row, high_row = rows[low_base + column], rows[high_base + column]
            low_current = low_row + (high_row - low_row) * across
            low_row, high_row = rows[low_base + column + 1], rows[high_base + column + 1]
            high_current = low_row + (high_row - low_row) * across
            low_residual = columns[column] - free - gain * low_current
            high_residual = columns[column + 1] - free - gain * high_current
            down = (low_residual > 0) & (column > 0)
            up = (high_residual <= 0) & (column < top - 1)
            if not (down.any() or up.any()):
                break
            column += up
            column -= down
        slope = (high_current - low_current) / (columns[column + 1] - columns[column])
        inside = (free + gain * (low_current - slope * columns[column])) / (1.0 - gain * slope)
        volt = np.where(low_residual > 0, free + gain * low_current,
                        np.where(high_residual <= 0, free + gain * high_current, inside))

        # Note first crossings, on the quadratic through the last three samples
        crossed = volt >= levels[next_level]
        while crossed.any():
            chosen = indices[crossed]
            place = next_level[chosen]
            share = levels[place]
            fraction = crossing_fraction(older[chosen], previous[chosen], volt[chosen], share, number > 1)
            for index in range(len(LEVELS)):
                mine = place == index
                times[index][chosen[mine]] = step[chosen[mine]] * (number - 1 + fraction[mine])
            next_level[chosen] += 1
            crossed = volt >= levels[next_level]
        older, previous = previous, volt

    # Count the samples inside 20 to 80 %, which lie between the two crossings on each lane's uniform step
    samples = np.where(np.isfinite(times[2]), np.floor(times[2] / step) - np.floor(times[0] / step), 0).astype(int)
    return times[0], times[1], times[2], samples


def crossing_fraction(older, previous, volt, share, quadratic):
    """Where between the last two samples (0 to 1) the waveform reaches share: on the quadratic through the
    last three samples of a uniform step where that crosses inside, else on the straight line."""
    linear = (share - previous) / (volt - previous)
    if not quadratic:
        return linear
    curvature = 0.5 * (volt - 2.0 * previous + older)
    slope = 0.5 * (volt - older)
    offset = previous - share
    root = np.sqrt(np.maximum(slope * slope - 4.0 * curvature * offset, 0.0))
    half = -0.5 * (slope + np.copysign(root, slope))
    with np.errstate(divide="ignore", invalid="ignore"):
        first = offset / half
        second = half / curvature
    inside_first = np.isfinite(first) & (first >= 0.0) & (first <= 1.0)
    inside_second = np.isfinite(second) & (second >= 0.0) & (second <= 1.0)
    return np.where(inside_first, first, np.where(inside_second, second, linear))


def rest_crossings(drive, what="fit"):
    """Ramp levels at which the unloaded node of a drive without charge of its own stands at 20, 50 and 80 %."""
    try:
        return tuple(drive.rest_level(share) for share in LEVELS)
    except NetError as error:
        raise NetError(f"{what}: {error}") from None
