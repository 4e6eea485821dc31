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
        return 100.0 * self.absolute / abs(self.reference)


def floor_seconds(path=LIMITS):
    """The floor below which an error is not judged: arc_error_ps of the limits file."""
    try:
        limits = tomllib.loads(path.read_text())["limits"]
        return float(limits["arc_error_ps"]) * 1e-12
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise NetError(f"{path}: no readable arc_error_ps in [limits]: {error}") from error


def error(value, reference, label):
    for number in (value, reference):
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise NetError(f"{label}: {number!r} is not a finite time")
    if reference <= 0:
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
