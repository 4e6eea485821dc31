# Effective capacitance of a stage
# Dartu, Menezes and Pileggi, "Performance computation for precharacterized CMOS gates with RC loads"

import math
from dataclasses import dataclass

from toric.net.network import NetError
from toric.net.pimodel import Pi
from toric.net.thevenin import fit

TOLERANCE = 1e-3
# Steps of each integration inside the iteration; the charge it reads moves far less than the tolerance
ITERATION_STEPS = 1000


@dataclass(frozen=True)
class CeffResult:
    ceff: float         # F
    thevenin: object    # the source fitted at ceff
    steps: int          # updates of ceff until it settled, 0 for a lumped capacitor


def effective_capacitance(arc, slew, pi, network, name, max_steps=50, drive=None):
    """Ceff of a stage: the whole capacitance of a lumped net, else charge matching on the whole net.

    The match fits the source at Ceff, integrates the whole net to the driver node's 50 %, and takes the
    charge delivered by then over half the swing as the next Ceff. The pi model only decides whether the
    net is lumped: its three moments lump a net with both near and far branches badly (a fast branch and
    one behind tens of kilohms), and its Ceff can be ten times the net's.
    """
    check_pi(pi, name)
    if not isinstance(max_steps, int) or max_steps < 1:
        raise NetError(f"{name}: max_steps {max_steps!r} is not a positive count")
    if pi.lumped:
        return CeffResult(pi.total, fit(arc, slew, pi.total, name, drive), 0)

    # Start inside the table: a net above max_capacitance behind a resistor can still have its Ceff there
    start = min(pi.total, arc.load_range[1])
    return iterate(arc, slew, network, name, start, max_steps, drive, "the whole net")


def iterate(arc, slew, network, name, ceff, max_steps, drive, what):
    """Charge matching: fit the source at Ceff, integrate the load to the driver's 50 %, take the charge."""
    from toric.net.integrate import charge_at_half, reduce

    # Reduce the net once: only the source changes from step to step
    system = reduce(network, {})
    for step in range(1, max_steps + 1):
        thevenin = fit(arc, slew, ceff, name, drive)
        charged = charge_at_half(network, thevenin, ITERATION_STEPS, system=system) / 0.5
        if abs(charged - ceff) < TOLERANCE * ceff:
            return CeffResult(charged, fit(arc, slew, charged, name, drive), step)
        ceff = charged
    raise NetError(f"{name}: Ceff of {what} has not settled within 0.1 % after {max_steps} steps "
                   f"(last {ceff:.6g} F)")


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
