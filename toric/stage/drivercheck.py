# Driver model against its own Liberty

import math
import time
from dataclasses import dataclass

from toric.net.network import NetError, Network
from toric.stage import integrate
from toric.stage.source import fit as fit_source, lumped_crossings

# Largest relative miss of the model's delay or slew against its own table
LIMIT = 0.01

PICOSECOND = 1e-12
FEMTOFARAD = 1e-15


class DriverModelMiss(NetError):
    """A driver model that does not reproduce its own Liberty delay and slew into a lumped load."""


@dataclass(frozen=True)
class Point:
    """The model and the table at one input slew and one lumped load, in s and F."""
    load: float
    delay: float
    slew: float
    table_delay: float
    table_slew: float

    @property
    def delay_error(self):
        # Judge the delay against the table's slew where that is larger, because a slow input can put the
        # delay near zero or below it
        return abs(self.delay - self.table_delay) / max(abs(self.table_delay), self.table_slew)

    @property
    def slew_error(self):
        return abs(self.slew - self.table_slew) / self.table_slew

    @property
    def error(self):
        return worst((self.delay_error, self.slew_error))

    def describe(self):
        return (f"at {self.load / FEMTOFARAD:.6g} fF the model gives delay {self.delay / PICOSECOND:.4f} ps and "
                f"slew {self.slew / PICOSECOND:.4f} ps against the table's {self.table_delay / PICOSECOND:.4f} ps "
                f"and {self.table_slew / PICOSECOND:.4f} ps, a delay error of {self.delay_error:.3%} (of the larger "
                f"of the table's delay and slew) and a slew error of {self.slew_error:.3%}")


@dataclass(frozen=True)
class Check:
    """A passed check of one arc at one input slew."""
    arc: object
    slew: float              # s
    points: tuple            # Point at the first and the last load of the table
    seconds: float

    @property
    def error(self):
        return worst(point.error for point in self.points)

    @property
    def worst(self):
        return max(self.points, key=lambda point: point.error)


def worst(errors):
    """The largest error, or NaN where any is NaN, so that an undecided figure never passes."""
    errors = list(errors)
    if any(math.isnan(error) for error in errors):
        return math.nan
    return max(errors)


def describe(arc):
    state = f"when {arc.when}" if arc.when else "unconditional"
    return f"{arc.cell} pin {arc.pin} input {arc.input_edge} ({state})"


# Checks already made in this process; the table is emptied once it holds CHECK_MEMORY of them
CHECKS = {}
CHECK_MEMORY = 4096


def check_driver(arc, slew, what="stage", fit=fit_source):
    """Check that the arc's driver model reproduces its own Liberty delay and slew within LIMIT into a
    lumped load at the first and the last load of the table, at the input slew (s).

    fit(arc, slew, load, what) gives the model's source at a load. Returns the Check, or raises
    DriverModelMiss naming the arc, the input slew and every point that misses. A result is kept per arc,
    input slew and model, so that a set of stages pays for each check once.
    """
    check_arc(arc, what)
    if isinstance(slew, bool) or not isinstance(slew, (int, float)) or not math.isfinite(slew):
        raise NetError(f"{what}: input slew {slew!r} s is not a number")
    first, last = arc.load_range
    for load in (first, last):
        arc.check(slew, load, what)

    # Key on the figures the check reads, because weighted arcs are built afresh for every stage
    figures = tuple((arc.delay(slew, load, what), arc.slew(slew, load, what)) for load in (first, last))
    key = (arc.cell, arc.pin, arc.when, arc.input_edge, arc.output_edge, arc.vdd, id(arc.drive), fit, slew,
           first, last, figures)
    if key in CHECKS:
        result = CHECKS[key][0]
        if isinstance(result, str):
            raise DriverModelMiss(f"{what}: {result}")
        return result

    # Keep the drive with the result, so that its identity is not taken by another
    result = judge(arc, slew, (first, last), fit)
    if len(CHECKS) >= CHECK_MEMORY:
        CHECKS.clear()
    CHECKS[key] = (result, arc.drive)
    if isinstance(result, str):
        raise DriverModelMiss(f"{what}: {result}")
    return result


def judge(arc, slew, loads, fit):
    """The Check at each load, or the text of the miss."""
    started = time.monotonic()
    name = describe(arc)
    where = f"{name} at input slew {slew / PICOSECOND:.6g} ps"
    points = []
    for load in loads:
        try:
            points.append(measure(arc, slew, load, name, fit))
        except NetError as error:
            return f"the driver model of {where} cannot be checked at {load / FEMTOFARAD:.6g} fF: {error}"

    # Name every point that misses, the worst first
    missed = sorted((point for point in points if not point.error <= LIMIT),
                    key=lambda point: -math.inf if math.isnan(point.error) else -point.error)
    if missed:
        error = worst(point.error for point in points)
        return (f"the driver model of {where} misses its own Liberty by {error:.3%}, above the limit of "
                f"{LIMIT:.0%}: " + "; ".join(point.describe() for point in missed))
    return Check(arc, slew, tuple(points), time.monotonic() - started)


def measure(arc, slew, load, what="stage", fit=fit_source):
    """One point: the model's source fitted at a lumped load and driven into it, against the table there."""
    check_arc(arc, what)
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not math.isfinite(load) or load < 0:
        raise NetError(f"{what}: load {load!r} F is not zero or a positive capacitance")
    table_delay, table_slew = arc.delay(slew, load, what), arc.slew(slew, load, what)
    if not table_slew > 0:
        raise NetError(f"{what}: the table's output slew {table_slew!r} s at {load / FEMTOFARAD:.6g} fF is not positive")
    source = fit(arc, slew, load, what)
    delay, model_slew = response(source, load, what)
    return Point(load, delay, model_slew, table_delay, table_slew)


def response(source, load, what="stage"):
    """The model's delay (from the input's 50 %) and slew (20 % to 80 %) into a lumped load, in s.

    A positive load is integrated by the stage's own integrator on a network of one node. A load of zero
    holds no capacitance to integrate, so there the response is read through the drive's transfer curve
    (the node's rest voltage at each ramp level), the same curve that the fit at zero load is scaled
    through. At zero load the check therefore finds only a model that cannot be fitted at all, never a
    model whose fitted response is too slow or too fast.
    """
    if load == 0:
        half, slew = lumped_crossings(source, 0.0)
        return source.t0 + half, slew
    network = Network(f"{what} into {load / FEMTOFARAD:.6g} fF", ["driver"], [], [(0, None, load)], {"driver": 0})
    return integrate.sink_waveforms(network, source, [0]).sinks[0]


def check_arc(arc, what):
    for name in ("cell", "pin", "input_edge", "output_edge", "vdd", "load_range", "delay", "slew", "check"):
        if not hasattr(arc, name):
            raise NetError(f"{what}: {arc!r} is not a driver arc (no {name})")
    if getattr(arc, "drive", None) is None:
        raise NetError(f"{what}: {describe(arc)} has no driver model; run toric characterize")
