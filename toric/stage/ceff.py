# Effective capacitance of a stage
# Dartu, Menezes and Pileggi, "Performance computation for precharacterized CMOS gates with RC loads"

import math
from dataclasses import dataclass, replace

from toric.net.network import NetError
from toric.stage.driver import OutOfTable
from toric.stage.pimodel import Pi
from toric.stage.source import fit

FEMTOFARAD = 1e-15
TOLERANCE = 1e-3
# Steps of each integration inside the search; the charge it reads moves far less than the tolerance
ITERATION_STEPS = 1000
MAX_EVALUATIONS = 50
# A bisection is forced whenever this many steps in a row have not halved the bracket
HALVING_STEPS = 3


@dataclass(frozen=True)
class CeffResult:
    ceff: float         # F
    source: object      # the source fitted at ceff
    steps: int          # evaluations of the charge balance, 0 for a lumped capacitor


@dataclass(frozen=True)
class Root:
    load: float         # F, where the balance holds or the bracket has closed
    charged: float      # F, the charge per unit swing that the net takes there
    evaluations: int


class Unmet(NetError):
    """The balance is still positive at the bracket's upper end: the net takes more than that load."""

    def __init__(self, message, load, charged):
        super().__init__(message)
        self.load = load
        self.charged = charged


def effective_capacitance(arc, slew, pi, network, name, max_evaluations=MAX_EVALUATIONS, drive=None):
    """Ceff of a stage: the whole capacitance of a lumped net, else the root of the charge balance.

    The balance at a load C fits the source at C, integrates the whole net to the driver node's 50 %, and
    takes the charge delivered by then over half the swing, less C. The pi model only decides whether the
    net is lumped: its three moments lump a net with both near and far branches badly (a fast branch and
    one behind tens of kilohms), and its Ceff can be ten times the net's.
    """
    # Look the integrator up at call time, so that a test can put a synthetic charge in its place
    from toric.stage.integrate import charge_at_half, reduce

    check_pi(pi, name)
    check_count(max_evaluations, name)
    if pi.lumped:
        return CeffResult(pi.total, fit(arc, slew, pi.total, name, drive), 0)

    # Reduce the net once: only the source changes from one evaluation to the next
    system = reduce(network, {})
    sources = {}

    # Leave the inner node's coupling out of the balance: its charge arrives in the lumped load and in the
    # net alike, and behind a large resistor the dip that it causes can hold the net's charge below zero
    # at the driver node's 50 %
    def charged(load):
        sources[load] = fit(arc, slew, load, name, drive)
        balanced = sources[load]
        if hasattr(balanced.drive, "uncoupled"):
            balanced = replace(balanced, drive=balanced.drive.uncoupled())
        return charge_at_half(network, balanced, ITERATION_STEPS, system=system) / 0.5

    # End the bracket inside the table: a net above max_capacitance behind a resistor can still have its Ceff there
    last = arc.load_range[1]
    high = min(pi.total, last)
    try:
        root = balance_root(charged, high, name, max_evaluations)
    except Unmet as unmet:
        if last <= pi.total:
            raise OutOfTable(
                f"{name}: Ceff lies past the table of {arc.cell}: at its last load {last / FEMTOFARAD:.6g} fF "
                f"the net takes {unmet.charged / FEMTOFARAD:.6g} fF per unit swing by the driver node's 50 % "
                f"(max_capacitance {arc.max_capacitance / FEMTOFARAD:.6g} fF, total capacitance "
                f"{pi.total / FEMTOFARAD:.6g} fF)") from None
        raise NetError(f"{name}: the charge balance has no root between zero and the total capacitance "
                       f"{pi.total / FEMTOFARAD:.6g} fF, where the net takes {unmet.charged / FEMTOFARAD:.6g} fF "
                       "per unit swing") from None
    return CeffResult(root.load, sources[root.load], root.evaluations)


def balance_root(charged, high, name, max_evaluations=MAX_EVALUATIONS, tolerance=TOLERANCE):
    """The load C in (0, high] at which charged(C) = C, to a relative tolerance, by a search that cannot cycle.

    charged(C) is the charge per unit swing (F) that the net takes behind the source fitted at C. The search
    stops where the balance holds to the tolerance of C, or where the bracket around the root has closed to
    it. Every new point lies strictly inside the bracket, and a bisection is taken whenever the bracket has
    not halved in HALVING_STEPS steps, so the search ends within a count that depends only on the tolerance
    and on how far the root lies below high.
    """
    check_count(max_evaluations, name)
    if isinstance(high, bool) or not isinstance(high, (int, float)) or not math.isfinite(high) or high <= 0:
        raise NetError(f"{name}: the bracket from zero to {high!r} F is not one")
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not 0 < tolerance < 1:
        raise NetError(f"{name}: tolerance {tolerance!r} is not a fraction between zero and one")

    def balance(load):
        value = charged(load)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise NetError(f"{name}: the net takes {value!r} F per unit swing at {load:.6g} F, "
                           "which is not a positive charge")
        return float(value), value - load

    # Take the upper end first; a balance unmet there has no root in the bracket
    high = float(high)
    high_charged, high_value = balance(high)
    if abs(high_value) <= tolerance * high:
        return Root(high, high_charged, 1)
    if high_value > 0:
        raise Unmet(f"{name}: the net takes {high_charged:.6g} F per unit swing at the bracket's upper end "
                    f"{high:.6g} F", high, high_charged)

    # The balance is positive just above zero, because the net takes charge before the driver node reaches
    # 50 %, so the lower end keeps that sign without an evaluation at zero, where no source can be fitted
    low, low_charged, low_value, low_weight = 0.0, None, None, None
    high_weight = high_value
    points = [(high, high_value)]
    widths = [high]
    side = None
    for evaluations in range(2, max_evaluations + 1):
        # Pick a point strictly inside the bracket, bisecting where the last steps have not halved it
        load = None
        if len(widths) <= HALVING_STEPS or widths[-1] <= 0.5 * widths[-1 - HALVING_STEPS]:
            candidates = candidate_points(points, low, low_weight, high, high_weight, high_charged)
            load = next((candidate for candidate in candidates if low < candidate < high), None)
        if load is None:
            load, side = 0.5 * (low + high), None

        # Evaluate and narrow the bracket; an end kept twice in a row has its weight halved (Illinois)
        load_charged, value = balance(load)
        if abs(value) <= tolerance * load:
            return Root(load, load_charged, evaluations)
        if value > 0:
            if side == "low":
                high_weight *= 0.5
            low, low_charged, low_value, low_weight, side = load, load_charged, value, value, "low"
        else:
            if side == "high" and low_weight is not None:
                low_weight *= 0.5
            high, high_charged, high_value, high_weight, side = load, load_charged, value, value, "high"
        points.append((load, value))
        widths.append(high - low)

        # Stop where the bracket has closed on the root, at the end nearer to balance
        if low_value is not None and high - low <= tolerance * low:
            if abs(low_value) / low <= abs(high_value) / high:
                return Root(low, low_charged, evaluations)
            return Root(high, high_charged, evaluations)

    raise NetError(f"{name}: Ceff of the whole net has not settled within {tolerance * 100:g} % after "
                   f"{max_evaluations} evaluations of the charge balance (root between {low:.6g} and {high:.6g} F)")


def candidate_points(points, low, low_weight, high, high_weight, high_charged):
    """Next points in order of preference; the caller takes the first that lies strictly inside the bracket."""
    # Take the secant through the two latest points
    if len(points) > 1:
        (first, first_value), (second, second_value) = points[-2:]
        if second_value != first_value:
            yield second - second_value * (second - first) / (second_value - first_value)

    # Take a false-position step on the ends, with the weights of Illinois
    if low_weight is not None:
        yield (low * high_weight - high * low_weight) / (high_weight - low_weight)

    # Take the substitution point, the secant that holds charged flat, while the lower end is unevaluated
    else:
        yield high_charged


def check_count(count, name):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise NetError(f"{name}: max_evaluations {count!r} is not a positive count")


def check_pi(pi, name):
    if not isinstance(pi, Pi):
        raise NetError(f"{name}: {pi!r} is not a pi model")
    for label, value in (("near", pi.near), ("resistance", pi.resistance), ("far", pi.far)):
        if not math.isfinite(value) or value < 0:
            raise NetError(f"{name}: the pi model's {label} {value!r} is not a finite value of zero or more")
    if not pi.total > 0:
        raise NetError(f"{name}: the pi model holds no capacitance")
    if (pi.resistance == 0) != (pi.far == 0):
        raise NetError(f"{name}: the pi model has a far capacitor of {pi.far!r} F behind {pi.resistance!r} ohm")
