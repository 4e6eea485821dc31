# Sink waveforms by time integration of the whole net
# Brayton, Gustavson and Hachtel, "A new efficient algorithm for solving differential-algebraic systems using implicit backward differentiation formulas"

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import lu_factor, lu_solve
from scipy.sparse.linalg import splu

from toric.net.mna import check_connected, matrices
from toric.net.network import NetError
from toric.net.thevenin import SurfaceDrive, Thevenin, aligned_step, solve_node, source

START_STEPS = 2000
TOLERANCE = 5e-4

# Window after the ramp in Elmore delays, and the level every node must reach inside it
STOP_ELMORE = 5.0
REACHED = 0.9
MAX_EXTENSIONS = 4

NEWTON_LIMIT = 60
NEWTON_TOLERANCE = 1e-13


@dataclass(frozen=True)
class Charge:
    """A nonlinear charge from a node to ground, as functions of the node voltage on the 0 to 1 swing."""
    charge: object           # Q(V) in coulombs per unit swing
    capacitance: object      # dQ/dV in F


@dataclass(frozen=True)
class SinkWaveforms:
    sinks: dict              # node -> (delay, slew) in s, delay from the input's 50 % at time zero
    time: np.ndarray         # s
    voltages: dict           # node -> voltage (0 to 1) at each time, the driver node 0 among them
    steps: int
    doublings: int


@dataclass(frozen=True)
class System:
    """The net behind the source, reduced to the driver node and the nodes that hold charge."""
    capacitance: np.ndarray  # over the kept nodes
    conductance: np.ndarray  # Schur complement over the kept nodes
    kept: np.ndarray         # network indices of the kept nodes, the driver node first
    recover: dict            # eliminated node -> row of -inv(Gaa) Gak
    charges: dict            # position among the kept nodes -> list of Charge
    matrices: tuple          # the whole net's sparse G and C, for the Elmore estimate of a window


def sink_waveforms(network, thevenin, nodes, start_steps=START_STEPS, max_doublings=4, tolerance=TOLERANCE,
                   charges=None, system=None):
    """Delay and slew at each node from an implicit integration, doubling the step count until they settle.

    system is the net's reduce() where the caller already has it.
    """
    check_source(network, thevenin)
    system = system or reduce(network, charges or {})
    keys = list(nodes)
    if not keys:
        raise NetError(f"{network.name}: no nodes to measure")
    indices = [resolve(network, node) for node in keys]
    for name, value in (("start_steps", start_steps), ("max_doublings", max_doublings)):
        if not isinstance(value, int) or value < (1 if name == "start_steps" else 0):
            raise NetError(f"{network.name}: {name} {value!r} is not a valid count")
    if not isinstance(tolerance, float) or not tolerance > 0:
        raise NetError(f"{network.name}: tolerance {tolerance!r} is not a positive number")

    # Open a window that lets every node pass 80 % with room, and extend it by count
    window = thevenin.ramp + STOP_ELMORE * max(elmore_with_source(network, thevenin, system, indices))
    steps = start_steps
    for _ in range(MAX_EXTENSIONS + 1):
        coarse = run(network, system, thevenin, keys, indices, window, steps)
        if coarse is not None:
            break
        window, steps = window * 2, steps * 2
    else:
        raise NetError(f"{network.name}: a node has not reached {REACHED:.0%} after {MAX_EXTENSIONS} extensions "
                       f"of the window to {window / 2:.6g} s")

    # Double the step count until no sink's delay or slew moves
    change = math.inf
    for doubling in range(1, max_doublings + 1):
        fine = run(network, system, thevenin, keys, indices, window, steps * 2 ** doubling)
        if fine is None:
            raise NetError(f"{network.name}: a node fell short of {REACHED:.0%} at {steps * 2 ** doubling} steps")
        change = worst_change(coarse.sinks, fine.sinks)
        if change < tolerance:
            return SinkWaveforms(fine.sinks, fine.time, fine.voltages, fine.steps, doubling)
        coarse = fine
    raise NetError(f"{network.name}: sink delays and slews still move by {change:.3g} (relative) after "
                   f"{max_doublings} doublings of {steps} steps")


def charge_at_half(network, thevenin, steps=START_STEPS, charges=None, system=None):
    """Charge per unit swing (F) that the source has delivered into the whole net when the driver node
    crosses 50 %, from one integration at a fixed step count.

    system is the net's reduce() where the caller already has it, as Ceff's iteration does.
    """
    check_source(network, thevenin)
    if not (isinstance(steps, int) and steps > 0):
        raise NetError(f"{network.name}: step count {steps!r} is not a positive count")
    system = system or reduce(network, charges or {})
    window = thevenin.ramp + STOP_ELMORE * max(elmore_with_source(network, thevenin, system, [0]))
    for _ in range(MAX_EXTENSIONS + 1):
        time, drive, states = march(network, system, thevenin, window, steps)
        if states[-1, 0] >= 0.5:
            break
        window *= 2
    else:
        raise NetError(f"{network.name}: the driver node has not reached 50 % after {MAX_EXTENSIONS} extensions")

    # Integrate again over a window that ends just past the crossing, so that the step resolves the
    # driver node's own edge rather than the far end of the net
    window = 1.25 * (level_time(time, states[:, 0], 0.5) - time[0])
    time, drive, states = march(network, system, thevenin, window, steps)
    driver = states[:, 0]
    if driver[-1] < 0.5:
        raise NetError(f"{network.name}: the driver node falls short of 50 % in the second window")

    # Interpolate the stored charge at the crossing
    stored = states @ system.capacitance.sum(axis=0)
    for place, items in system.charges.items():
        stored = stored + sum(np.vectorize(item.charge)(states[:, place]) for item in items)
    return float(np.interp(level_time(time, driver, 0.5), time, stored))


def reduce(network, charges):
    """Eliminate the nodes that hold no charge, keeping the driver node, where the source's element sits."""
    conductance, capacitance = matrices(network)
    check_connected(network, conductance)
    check_charges(network, charges)
    holds = np.asarray(abs(capacitance).sum(axis=1)).ravel() > 0
    for node in charges:
        holds[node] = True
    if not holds.any():
        raise NetError(f"{network.name}: the network has no capacitance")
    holds[0] = True
    kept = np.flatnonzero(holds)
    eliminated = np.flatnonzero(~holds)

    # Take the Schur complement over the kept nodes
    dense_capacitance = capacitance[kept][:, kept].toarray()
    reduced = conductance[kept][:, kept].toarray()
    recover = {}
    if eliminated.size:
        inner = splu(conductance[eliminated][:, eliminated].tocsc())
        coupling = conductance[eliminated][:, kept].toarray()
        across = conductance[kept][:, eliminated].toarray()
        solved = inner.solve(coupling)
        reduced -= across @ solved
        recover = {int(node): -solved[row] for row, node in enumerate(eliminated)}
    position = {int(node): place for place, node in enumerate(kept)}
    return System(dense_capacitance, reduced, kept, recover,
                  {position[node]: list(items) for node, items in charges.items()}, (conductance, capacitance))


def elmore_with_source(network, thevenin, system, indices):
    """Elmore delay from the source to each node, through the drive's effective resistance."""
    conductance, capacitance = system.matrices
    conductance = conductance.tolil()
    conductance[0, 0] += 1.0 / thevenin.drive.effective_resistance(thevenin.vdd)
    load = np.asarray(capacitance.sum(axis=0)).ravel()
    for place, items in system.charges.items():
        load[system.kept[place]] += sum(item.capacitance(0.5) for item in items)
    delays = splu(conductance.tocsc()).solve(load)
    return [float(delays[index]) for index in indices]


@dataclass(frozen=True)
class Run:
    sinks: dict
    time: np.ndarray
    voltages: dict
    steps: int


def run(network, system, thevenin, keys, indices, window, steps):
    """One integration over window at a fixed step count; None where a node has not reached REACHED."""
    time, drive, states = march(network, system, thevenin, window, steps)

    # Recover each node asked for, and the driver node
    voltages = {}
    for key, index in [(0, 0)] + list(zip(keys, indices)):
        voltages[key] = node_voltage(system, states, index)
    sinks = {}
    for key in keys:
        voltage = voltages[key]
        if voltage[-1] < REACHED:
            return None
        sinks[key] = (level_time(time, voltage, 0.5), level_time(time, voltage, 0.8) - level_time(time, voltage, 0.2))
    return Run(sinks, time, voltages, steps)


def march(network, system, thevenin, window, steps):
    """Times, source voltages and kept-node states over a window at a fixed step count."""
    step = window / steps

    # Take a ramp shorter than two steps as a step at its midpoint, which delivers the same charge, and
    # put a longer ramp's end on the grid
    if thevenin.ramp < 2 * step:
        thevenin = replace(thevenin, t0=thevenin.t0 + thevenin.ramp / 2, ramp=0.0)
    step = aligned_step(step, thevenin.ramp)
    time = thevenin.t0 + step * np.arange(int(math.ceil(window / step)) + 1)
    drive = source(thevenin, time)
    states = integrate(network, system, thevenin, drive, step)
    return time, drive, states


def integrate(network, system, thevenin, drive, step):
    """States of the kept nodes at each time: one backward Euler step from rest, then BDF2.

    BDF2 is used instead of the trapezoidal rule so that stiff modes of small capacitors are damped and
    cannot ring. The source's element is the one nonlinearity of a linear net, so each step reduces to one
    equation in the driver node's voltage, solved by safeguarded Newton on one factorisation per step size.
    """
    if system.charges:
        return integrate_charges(network, system, thevenin, drive, step)
    count = len(system.kept)
    states = np.zeros((len(drive), count))
    factors = {}
    surface = isinstance(thevenin.drive, SurfaceDrive)
    history = [np.zeros(count), np.zeros(count)]
    for n in range(1, len(drive)):
        # Take backward Euler on the first step, because the solution has a kink where the source starts
        if n == 1:
            weight, past = 1.0 / step, history[1] / step
        else:
            weight, past = 1.5 / step, (2.0 * history[1] - 0.5 * history[0]) / step
        if weight not in factors:
            # Invert once per step size: the matrices are small and dense, and a product is far cheaper
            # than a solve call at every step
            inverse = np.linalg.inv(weight * system.capacitance + system.conductance)
            factors[weight] = (inverse, inverse[:, 0].copy())
        inverse, response = factors[weight]

        # Split the state into the part from the past and the part from the source's current
        free = inverse @ past
        if surface:
            volt = thevenin.drive.solve(drive[n], free[0], response[0])
            current = (volt - free[0]) / response[0]
        else:
            current = driver_current(thevenin, drive[n], free[0], response[0], states[n - 1][0])
        state = free + response * current
        states[n] = state
        history = [history[1], system.capacitance @ state]
    return states


def driver_current(thevenin, level, free, gain, guess):
    """Current of the source's element that solves v = free + gain * current for the driver node."""
    return solve_node(thevenin, level, free, gain, guess)[0]


def integrate_charges(network, system, thevenin, drive, step):
    """The same steps with nonlinear charges, by Newton on the whole state."""
    count = len(system.kept)
    states = np.zeros((len(drive), count))

    def charge(state):
        total = system.capacitance @ state
        for place, items in system.charges.items():
            total[place] += sum(item.charge(state[place]) for item in items)
        return total

    history = [charge(states[0]), charge(states[0])]
    for n in range(1, len(drive)):
        if n == 1:
            weight, past = 1.0 / step, history[1] / step
        else:
            weight, past = 1.5 / step, (2.0 * history[1] - 0.5 * history[0]) / step
        state = states[n - 1].copy()
        for _ in range(NEWTON_LIMIT):
            residual = weight * charge(state) - past + system.conductance @ state
            residual[0] -= thevenin.current(drive[n], state[0])
            matrix = weight * system.capacitance + system.conductance
            matrix[0, 0] += thevenin.conductance(drive[n], state[0])
            for place, items in system.charges.items():
                matrix[place, place] += weight * sum(item.capacitance(state[place]) for item in items)
            update = lu_solve(lu_factor(matrix, check_finite=False), -residual, check_finite=False)
            state += update
            if np.max(np.abs(update)) <= NEWTON_TOLERANCE:
                break
        else:
            raise NetError(f"{network.name}: the charge balance has not converged at step {n}")
        states[n] = state
        history = [history[1], charge(state)]
    return states


def node_voltage(system, states, index):
    place = np.flatnonzero(system.kept == index)
    if place.size:
        return states[:, place[0]]
    return states @ system.recover[index]


def level_time(time, voltage, level):
    """First time at which voltage reaches level, interpolated linearly between samples."""
    above = np.flatnonzero(voltage >= level)
    if above.size == 0 or above[0] == 0:
        raise NetError(f"no crossing of {level:g} inside the window")
    after = above[0]
    before = after - 1
    share = (level - voltage[before]) / (voltage[after] - voltage[before])
    return float(time[before] + share * (time[after] - time[before]))


def worst_change(coarse, fine):
    """Largest relative move of any delay or slew between two step counts.

    The delay is judged against the slew where the slew is the longer, because a delay can lie near zero
    or below it when the input is slow.
    """
    worst = 0.0
    for key, (delay, slew) in fine.items():
        old_delay, old_slew = coarse[key]
        worst = max(worst, abs(delay - old_delay) / max(abs(delay), slew), abs(slew - old_slew) / slew)
    return worst


def resolve(network, node):
    if isinstance(node, str):
        if node not in network.nodes:
            raise NetError(f"{network.name}: node {node} is not in the network")
        return network.index(node)
    if not isinstance(node, (int, np.integer)) or not 0 <= node < len(network.nodes):
        raise NetError(f"{network.name}: node {node!r} is not in the network")
    return int(node)


def check_source(network, thevenin):
    if not isinstance(thevenin, Thevenin):
        raise NetError(f"{network.name}: {thevenin!r} is not a source")
    for name in ("t0", "ramp", "vdd"):
        value = getattr(thevenin, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NetError(f"{network.name}: the source's {name} {value!r} is not finite")
    if thevenin.ramp < 0 or not thevenin.vdd > 0:
        raise NetError(f"{network.name}: the source has ramp {thevenin.ramp!r} s and supply {thevenin.vdd!r} V, "
                       "which must be zero or more and positive")


def check_charges(network, charges):
    if not isinstance(charges, dict):
        raise NetError(f"{network.name}: nonlinear charges must map node indices to lists")
    for node, items in charges.items():
        if not isinstance(node, (int, np.integer)) or not 0 <= node < len(network.nodes):
            raise NetError(f"{network.name}: a nonlinear charge names node {node!r}, which is not in the network")
        for item in items:
            if not isinstance(item, Charge):
                raise NetError(f"{network.name}: {item!r} at node {node} is not a Charge")
