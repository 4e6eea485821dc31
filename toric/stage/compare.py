# Errors of a method against a reference

import math
import tomllib
from dataclasses import dataclass

from toric.kit import LIMITS
from toric.net.network import NetError


@dataclass(frozen=True)
class Error:
    value: float       # s
    reference: float   # s
    label: str

    @property
    def absolute(self):
        return abs(self.value - self.reference)

    @property
    def percent(self):
        # A delay of zero is judged against the floor alone: any error above it is an infinite share
        if self.reference == 0:
            return math.inf if self.absolute else 0.0
        return 100.0 * self.absolute / abs(self.reference)


def signed_percent(value, reference):
    """(value - reference) as a share of the reference's magnitude in %, so that a value above a negative delay
    prints as positive; against a reference of zero any difference is infinite."""
    difference = value - reference
    if reference == 0:
        return math.copysign(math.inf, difference) if difference else 0.0
    return 100.0 * difference / abs(reference)


def floor_seconds(path=LIMITS):
    """The floor below which an error is not judged: arc_error_ps of the limits file."""
    try:
        limits = tomllib.loads(path.read_text())["limits"]
        return float(limits["arc_error_ps"]) * 1e-12
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise NetError(f"{path}: no readable arc_error_ps in [limits]: {error}") from error


def error(value, reference, label, signed=False):
    """The error of value against reference. A slew must be positive; a delay (signed) may be zero or negative,
    as a slow input edge puts the output's 50 % crossing before the input's."""
    for number in (value, reference):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise NetError(f"{label}: {number!r} is not a finite time")
    if reference <= 0 and not signed:
        raise NetError(f"{label}: reference {reference!r} s is not positive")
    return Error(float(value), float(reference), label)


def worst(errors, floor):
    """The largest relative error among those whose absolute error is above the floor, and the error itself.

    Returns (0.0, None) when every error is within the floor; an empty list is an error, since then
    nothing was judged at all.
    """
    errors = list(errors)
    if not errors:
        raise NetError("no sink was compared")
    above = [item for item in errors if item.absolute > floor]
    if not above:
        return 0.0, None
    pick = max(above, key=lambda item: item.percent)
    return pick.percent, pick


def median(values):
    values = sorted(values)
    if not values:
        raise NetError("no value to take the median of")
    middle = len(values) // 2
    if len(values) % 2:
        return values[middle]
    return 0.5 * (values[middle - 1] + values[middle])
