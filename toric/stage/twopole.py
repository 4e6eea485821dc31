# Two-pole sink response from the transfer moments
# Pillage and Rohrer, "Asymptotic waveform evaluation for timing analysis"

import math

import numpy as np
from scipy.optimize import brentq

from toric.net.network import NetError
from toric.stage.source import ramp_response

LN4 = math.log(4.0)

# Samples in the first scan for a crossing, and the window after the ramp in time constants
SCAN_SAMPLES = 4000
WINDOW_TIME_CONSTANTS = 40.0


def two_pole(m1, m2, m3, driver_delay, driver_slew):
    """Sink delay and slew in s for a driver-node ramp, and the method of the fit."""
    for name, value in (("m1", m1), ("m2", m2), ("m3", m3), ("driver delay", driver_delay),
                        ("driver slew", driver_slew)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NetError(f"two-pole: {name} {value!r} is not a finite number")
    if m1 > 0 or m2 < 0:
        raise NetError(f"two-pole: m1 {m1!r} and m2 {m2!r} have signs that no RC net gives")
    if not driver_slew > 0:
        raise NetError(f"two-pole: driver slew {driver_slew!r} s is not positive")

    # Pass the driver node's own waveform through where the transfer is exactly 1
    if m1 == 0 and m2 == 0:
        return driver_delay, driver_slew, "direct"
    if m1 == 0 or m2 == 0:
        raise NetError(f"two-pole: only one of m1 {m1!r} and m2 {m2!r} is zero")

    terms = two_pole_terms(m1, m2, m3)
    method = "two-pole"
    if terms is None:
        terms = one_pole_terms(m1, m2)
        method = "one-pole"

    # Feed a saturated ramp whose 50 % is at the driver delay
    length = driver_slew / 0.6
    start = driver_delay - length / 2
    direct, poles = terms

    def response(t):
        value = direct * np.clip((np.asarray(t, dtype=float) - start) / length, 0.0, 1.0)
        for weight, tau in poles:
            value = value + weight * ramp_response(length / tau, (np.asarray(t, dtype=float) - start) / tau)
        return value

    window = length + WINDOW_TIME_CONSTANTS * max(tau for _, tau in poles)
    times = {level: first_crossing(response, start, start + window, level) for level in (0.2, 0.5, 0.8)}
    return times[0.5], times[0.8] - times[0.2], method


def two_pole_terms(m1, m2, m3):
    """Padé fit (1 + a1 s) / (1 + b1 s + b2 s^2) as partial fractions, or None where unstable or complex."""
    determinant = m1 * m1 - m2
    if abs(determinant) <= 1e-12 * m2:
        return None
    b1 = (m3 - m1 * m2) / determinant
    b2 = (m2 * m2 - m1 * m3) / determinant
    discriminant = b1 * b1 - 4 * b2
    if not (b1 > 0 and b2 > 0 and discriminant > 1e-12 * b1 * b1):
        return None

    # Split into two real time constants and their residues
    a1 = m1 + b1
    root = math.sqrt(discriminant)
    slow, fast = (b1 + root) / 2, (b1 - root) / 2
    return 0.0, [((slow - a1) / (slow - fast), slow), ((fast - a1) / (fast - slow), fast)]


def one_pole_terms(m1, m2):
    """Fit (1 + a1 s) / (1 + tau s) from m1 and m2, as a direct share and one pole."""
    tau = -m2 / m1
    direct = 1.0 + m1 / tau
    return direct, [(1.0 - direct, tau)]


def first_crossing(response, start, stop, level):
    times = np.linspace(start, stop, SCAN_SAMPLES + 1)
    values = response(times)
    above = np.flatnonzero(values >= level)
    if above.size == 0 or above[0] == 0:
        raise NetError(f"two-pole: the sink does not cross {level:g} between {start:.6g} and {stop:.6g} s")
    after = above[0]
    return brentq(lambda t: float(response(t)) - level, times[after - 1], times[after], xtol=1e-18, rtol=1e-13)


def peri_slew(driver_slew, step_slew):
    """Sink slew as the root of the sum of squares of the driver's slew and the net's step slew.

    Kashyap, Alpert, Liu and Devgan, "PERI: a technique for extending delay and slew metrics to ramp inputs".
    """
    for name, value in (("driver slew", driver_slew), ("step slew", step_slew)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise NetError(f"PERI slew: {name} {value!r} s is not a finite value of zero or more")
    return math.hypot(driver_slew, step_slew)


def elmore_step_slew(m1):
    # Take ln 4 times the Elmore delay as the step slew beside Elmore, exact for one pole
    if not math.isfinite(m1) or m1 > 0:
        raise NetError(f"step slew: m1 {m1!r} is not a finite value of zero or less")
    return LN4 * -m1


def d2m_step_slew(m1, m2):
    # Take ln 4 times the impulse response's spread, sqrt(2 m2 - m1^2), as the step slew beside D2M
    if not math.isfinite(m1) or not math.isfinite(m2) or m1 > 0 or m2 < 0:
        raise NetError(f"step slew: m1 {m1!r} and m2 {m2!r} have signs that no RC net gives")
    spread = 2 * m2 - m1 * m1
    if spread < -1e-12 * m1 * m1:
        raise NetError(f"step slew: 2 m2 - m1^2 is negative ({spread!r})")
    return LN4 * math.sqrt(max(spread, 0.0))
