# Admittance and transfer moments
# Pillage and Rohrer, "Asymptotic waveform evaluation for timing analysis"

import math
from dataclasses import dataclass

import numpy as np
from scipy.sparse.linalg import splu

from toric.net.mna import check_connected, ground_capacitance, matrices
from toric.net.network import NetError

LN2 = math.log(2.0)


@dataclass(frozen=True)
class Moments:
    """Driving-point admittance moments at node 0 and voltage-transfer moments from node 0 to every node."""
    y1: float           # F, the total capacitance to ground
    y2: float           # F s
    y3: float           # F s^2
    m: np.ndarray       # rows m1 (s), m2 (s^2), m3 (s^3), one column per node


def moments(network):
    """Moments of a network from one LU factorisation of G with node 0 held as the port."""
    conductance, capacitance = matrices(network)
    check_connected(network, conductance)
    ground = ground_capacitance(capacitance)
    if not ground.sum() > 0:
        raise NetError(f"{network.name}: the network has no capacitance to ground")

    # Hold node 0 at the port and solve the inner nodes order by order
    count = len(network.nodes)
    transfer = np.zeros((3, count))
    if count > 1:
        inner = splu(conductance[1:, 1:].tocsc())
        previous = np.ones(count)
        for order in range(3):
            transfer[order, 1:] = inner.solve(-(capacitance @ previous)[1:])
            previous = transfer[order]
    if not np.all(np.isfinite(transfer)):
        raise NetError(f"{network.name}: the transfer moments are not finite")

    # Sum the charge of the previous order over every capacitor to ground
    y2 = float(ground @ transfer[0])
    y3 = float(ground @ transfer[1])
    return Moments(float(ground.sum()), y2, y3, transfer)


def elmore(m1):
    """Elmore delay in s, -m1."""
    m1 = checked(m1, "m1")
    if np.any(m1 > 0):
        raise NetError(f"m1 {m1} is positive, which no RC net gives")
    return -m1


def d2m(m1, m2):
    """D2M delay in s (Alpert, Devgan and Kashyap, "RC delay metrics for performance optimization")."""
    m1 = checked(m1, "m1")
    m2 = checked(m2, "m2")
    if np.any(m1 > 0) or np.any(m2 < 0):
        raise NetError(f"m1 {m1} and m2 {m2} have signs that no RC net gives")
    if np.any((m2 == 0) & (m1 != 0)):
        raise NetError(f"m2 is zero where m1 {m1} is not")

    # Give the driver node, where m1 and m2 are both zero, no delay
    safe = np.where(m2 > 0, m2, 1.0)
    return np.where(m2 > 0, LN2 * m1 ** 2 / np.sqrt(safe), 0.0)[()]


def checked(value, name):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)):
        raise NetError(f"{name} {value} is not finite")
    return value
