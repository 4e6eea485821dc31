# Pi model of the driving-point admittance
# O'Brien and Savarino, "Modeling the driving-point characteristic of resistive interconnect for accurate delay estimation"

import math
from dataclasses import dataclass

from toric.net.network import NetError

# A far capacitor below this fraction of the total is rounding, and the net is a lumped capacitor
LUMPED_FRACTION = 1e-12


@dataclass(frozen=True)
class Pi:
    """Near capacitor at the driver node, a resistor, then the far capacitor (F, ohm, F)."""
    near: float
    resistance: float
    far: float

    @property
    def lumped(self):
        return self.resistance == 0.0

    @property
    def total(self):
        return self.near + self.far


def pi_model(y1, y2, y3):
    """The pi model whose admittance matches y1, y2 and y3 (F, F s, F s^2)."""
    for name, value in (("y1", y1), ("y2", y2), ("y3", y3)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NetError(f"pi model: {name} {value!r} is not a finite number")
    if not y1 > 0:
        raise NetError(f"pi model: y1 {y1!r} F is not a positive capacitance")
    if y2 > 0 or y3 < 0:
        raise NetError(f"pi model: y2 {y2!r} and y3 {y3!r} have signs that no RC net gives")

    # Compare the far capacitor with y1, which measures y2 against y1 times the net's own time y3 / -y2
    if y3 == 0:
        if y2 != 0:
            raise NetError(f"pi model: y3 is zero where y2 {y2!r} is not")
        return Pi(near=y1, resistance=0.0, far=0.0)
    far = y2 * y2 / y3
    fraction = far / y1
    if fraction < LUMPED_FRACTION:
        return Pi(near=y1, resistance=0.0, far=0.0)
    if fraction > 1 + 1e-9:
        raise NetError(f"pi model: the far capacitor {far:.6g} F exceeds the total {y1:.6g} F")

    # Set a near capacitor that is zero but for rounding to zero
    near = y1 - far
    if near < LUMPED_FRACTION * y1:
        near = 0.0
    return Pi(near=near, resistance=-y3 * y3 / (y2 * y2 * y2), far=far)
