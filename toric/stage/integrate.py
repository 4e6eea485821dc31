# Sink waveforms by time integration of the whole net
# Bank, Coughran, Fichtner, Grosse, Rose and Smith, "Transient simulation of silicon devices and circuits";
# Hosea and Shampine, "Analysis and implementation of TR-BDF2"

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import lu_factor, lu_solve
from scipy.sparse.linalg import splu

from toric.net.mna import check_connected, matrices
from toric.net.network import NetError
from toric.stage.source import SurfaceDrive, Source, aligned_step, ramp_level, solve_node

# Uniform steps of the charge at the driver's 50 %, for Ceff
START_STEPS = 2000

# Local error per step in shares of the swing, tightened by a factor until every figure settles
START_TOLERANCE = 1e-3
TIGHTENING = 4.0
MAX_TIGHTENINGS = 4
SETTLE_SHARE = 5e-4
SETTLE_FLOOR = 1e-14     # s, 0.01 ps

# Steps are powers of two of a least step, which is this power of two below the ramp (or below the driver
# node's Elmore delay for a step input); the first step over a ramp is a 64th of it
LEAST_EXPONENT = 20
FIRST_EXPONENT = LEAST_EXPONENT - 6
MAX_STEPS = 200000
SAFETY = 0.9

# Largest move of any kept node in one step, in shares of the swing, as the cube root of the tolerance. A
# driver node without capacitance follows the source's transfer curve, which the error estimate filtered
# through the step's matrix cannot see, so a two-stage cell's narrow edge would otherwise be stepped over
MOVE_EXPONENT = 1.0 / 3.0

# TR-BDF2 rather than variable-step BDF2: a step keeps no history, so it restarts cleanly at the ramp's
# corners, and at this inner point both stages share one matrix per step size
GAMMA = 2.0 - math.sqrt(2.0)
STAGE_NEW = 1.0 / (GAMMA * (2.0 - GAMMA))
STAGE_OLD = (1.0 - GAMMA) ** 2 / (GAMMA * (2.0 - GAMMA))
ERROR_CONSTANT = 2.0 * (-3.0 * GAMMA ** 2 + 4.0 * GAMMA - 2.0) / (12.0 * (2.0 - GAMMA))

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
    steps: int               # accepted steps of the last run
    tightenings: int
    tolerance: float         # local error per step of the last run, in shares of the swing
    rejected: int = 0        # steps of the last run taken again shorter
    window: float = 0.0      # s after t0, as extended


@dataclass(frozen=True)
class System:
    """The net behind the source, reduced to the driver node and the nodes that hold charge."""
    capacitance: np.ndarray  # over the kept nodes
    conductance: np.ndarray  # Schur complement over the kept nodes
    kept: np.ndarray         # network indices of the kept nodes, the driver node first
    recover: dict            # eliminated node -> row of -inv(Gaa) Gak
    charges: dict            # position among the kept nodes -> list of Charge
    matrices: tuple          # the whole net's sparse G and C, for the Elmore estimate of a window


def sink_waveforms(network, source, nodes, charges=None, system=None, tolerance=START_TOLERANCE,
                   max_tightenings=MAX_TIGHTENINGS):
    """Delay and slew at each node from an implicit integration with local error control, its tolerance
    tightened until they settle.

    system is the net's reduce() where the caller already has it.
    """
    check_source(network, source)
    system = with_own(system or reduce(network, charges or {}), source)
    keys = list(nodes)
    if not keys:
        raise NetError(f"{network.name}: no nodes to measure")
    indices = [resolve(network, node) for node in keys]
    if isinstance(max_tightenings, bool) or not isinstance(max_tightenings, int) or max_tightenings < 1:
        raise NetError(f"{network.name}: max_tightenings {max_tightenings!r} is not a positive count")
    if (isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not math.isfinite(tolerance)
            or not tolerance > 0):
        raise NetError(f"{network.name}: tolerance {tolerance!r} is not a positive number")

    # Open a window that lets every node pass 90 % with room, and take the scale of the least step
    elmore = elmore_with_source(network, source, system, [0] + indices)
    window = source.ramp + STOP_ELMORE * max(elmore[1:])
    scale = source.ramp if source.ramp > 0 else elmore[0]

    # Tighten the tolerance until no sink's delay or slew moves
    previous = run(network, system, source, keys, indices, window, tolerance, scale)
    for tightening in range(1, max_tightenings + 1):
        tolerance = tolerance / TIGHTENING
        current = run(network, system, source, keys, indices, previous.window, tolerance, scale)
        moved = unsettled(previous.sinks, current.sinks)
        if not moved:
            return SinkWaveforms(current.sinks, current.time, current.voltages, current.steps, tightening,
                                 tolerance, current.rejected, current.window)
        previous = current
    _, key, figure, move = moved[0]
    raise NetError(f"{network.name}: the {figure} of sink {node_name(network, key)} still moves by "
                   f"{move * 1e12:.4g} ps after {max_tightenings} tightenings of the tolerance to {tolerance:.3g}")


def unsettled(previous, current):
    """The figures that moved by their limit or more between two runs, as (move over limit, node, figure,
    move), the largest first. A figure's limit is the larger of SETTLE_SHARE of its value and SETTLE_FLOOR.
    """
    moved = []
    for key, figures in current.items():
        for figure, old, new in zip(("delay", "slew"), previous[key], figures):
            limit = max(SETTLE_SHARE * abs(new), SETTLE_FLOOR)
            move = abs(new - old)
            if not move < limit:
                moved.append((move / limit if math.isfinite(move) else math.inf, key, figure, move))
    return sorted(moved, key=lambda item: -item[0])


def charge_at_half(network, source, steps=START_STEPS, charges=None, system=None):
    """Charge per unit swing (F) that the source has delivered into the whole net when the driver node
    crosses 50 %, from one integration at a fixed step count.

    system is the net's reduce() where the caller already has it, as Ceff's iteration does.
    """
    check_source(network, source)
    if not (isinstance(steps, int) and steps > 0):
        raise NetError(f"{network.name}: step count {steps!r} is not a positive count")
    system = with_own(system or reduce(network, charges or {}), source)
    window = source.ramp + STOP_ELMORE * max(elmore_with_source(network, source, system, [0]))
    for _ in range(MAX_EXTENSIONS + 1):
        time, drive, states = march(network, system, source, window, steps)
        if states[-1, 0] >= 0.5:
            break
        window *= 2
    else:
        raise NetError(f"{network.name}: the driver node has not reached 50 % after {MAX_EXTENSIONS} extensions")

    # Integrate again over a window that ends just past the crossing, so that the step resolves the
    # driver node's own edge rather than the far end of the net
    window = 1.25 * (level_time(time, states[:, 0], 0.5) - time[0])
    time, drive, states = march(network, system, source, window, steps)
    driver = states[:, 0]
    if driver[-1] < 0.5:
        raise NetError(f"{network.name}: the driver node falls short of 50 % in the second window")

    # Interpolate the charge stored in the net at the crossing, the driver's own left out
    stored = states @ system.capacitance.sum(axis=0) - source.own_capacitance * driver
    for place, items in system.charges.items():
        stored = stored + sum(np.vectorize(item.charge)(states[:, place]) for item in items)
    return float(np.interp(level_time(time, driver, 0.5), time, stored))


def with_own(system, source):
    """The system with the driver's own capacitance at the driver node."""
    own = source.own_capacitance
    if not own:
        return system
    capacitance = system.capacitance.copy()
    capacitance[0, 0] += own
    return replace(system, capacitance=capacitance)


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


def elmore_with_source(network, source, system, indices):
    """Elmore delay from the source to each node, through the drive's effective resistance."""
    conductance, capacitance = system.matrices
    conductance = conductance.tolil()
    conductance[0, 0] += 1.0 / source.drive.effective_resistance(source.vdd)
    load = np.asarray(capacitance.sum(axis=0)).ravel()
    load[0] += source.own_capacitance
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
    rejected: int
    window: float


def run(network, system, source, keys, indices, window, tolerance, scale):
    """One integration at a tolerance from rest, past the window's end once every node has passed REACHED.

    Steps are powers of two of the least step (scale over 2 ** LEAST_EXPONENT) and start on multiples of
    themselves, so a step never crosses the ramp's end and each step size has one factorisation.
    """
    stepper = Stepper(network, system, source)
    least = scale * 2.0 ** -LEAST_EXPONENT
    ramp_units = 2 ** LEAST_EXPONENT if source.ramp > 0 else 0

    def level(units):
        if ramp_units:
            return min(units / ramp_units, 1.0)
        return 1.0 if units > 0 else 0.0

    # Start from rest; a step input takes one backward Euler step of the least step, which puts a node
    # without charge where the step leaves it
    state = np.zeros(len(system.kept))
    charge = stepper.charge(state)
    units, corners = 0, [0]
    times, states = [0], [state]
    if ramp_units:
        flow = np.zeros(len(system.kept))
        flow[0] = source.current(level(0), 0.0)
        exponent = FIRST_EXPONENT
    else:
        past = charge / least
        state = stepper.solve(1.0 / least, past, level(1), state, "the first step")
        charge = stepper.charge(state)
        flow = charge / least - past
        units, exponent = 1, 0
        times.append(units)
        states.append(state)

    # Step until the window's end, and extend it by count while a node falls short
    largest_move = tolerance ** MOVE_EXPONENT
    end = math.ceil(window / least)
    extensions = rejected = 0
    while True:
        if units >= end:
            short = [key for key, index in zip(keys, indices)
                     if node_voltage(system, state[np.newaxis], index)[0] < REACHED]
            if not short:
                break
            if extensions == MAX_EXTENSIONS:
                raise NetError(f"{network.name}: node {node_name(network, short[0])} has not reached "
                               f"{REACHED:.0%} after {MAX_EXTENSIONS} extensions of the window to {window:.6g} s")
            extensions += 1
            window *= 2
            end = math.ceil(window / least)
            continue

        # Keep the step inside the ramp until its end
        if units < ramp_units:
            exponent = min(exponent, LEAST_EXPONENT)
        size = 2 ** exponent
        step = size * least
        weight = 2.0 / (GAMMA * step)

        # Take the trapezoidal stage to the inner point, then BDF2 over the whole step
        past = weight * charge + flow
        where = f"{units * least:.6g} s after the input's start"
        inner = stepper.solve(weight, past, level(units + GAMMA * size), state, where)
        inner_charge = stepper.charge(inner)
        inner_flow = weight * inner_charge - past
        past = weight * (STAGE_NEW * inner_charge - STAGE_OLD * charge)
        new = stepper.solve(weight, past, level(units + size), inner, where)
        new_charge = stepper.charge(new)
        new_flow = weight * new_charge - past

        # Estimate the local error from the three flows, filtered through the step's own matrix so that
        # stiff modes are not overestimated
        estimate = ERROR_CONSTANT * step * (flow / GAMMA - inner_flow / (GAMMA * (1.0 - GAMMA))
                                            + new_flow / (1.0 - GAMMA))
        error = float(np.max(np.abs(stepper.filtered(weight, weight * estimate, level(units + size), new))))
        if not math.isfinite(error):
            raise NetError(f"{network.name}: the local error is not finite at {where}")
        ratio = error / tolerance
        factor = SAFETY * ratio ** (-1.0 / 3.0) if ratio > 0 else math.inf
        move = float(np.max(np.abs(new - state))) / largest_move
        if move > 1.0:
            factor = min(factor, 1.0 / move)

        if ratio <= 1.0 and move <= 1.0:
            units += size
            state, charge, flow = new, new_charge, new_flow
            times.append(units)
            states.append(state)
            if units == ramp_units:
                corners.append(len(times) - 1)
            if factor >= 2.0 and move <= 0.5 and units % (2 * size) == 0:
                exponent += 1
        else:
            rejected += 1
            exponent -= max(1, math.ceil(-math.log2(factor)))
            if exponent < 0:
                raise NetError(f"{network.name}: the step fell below the least step of {least:.3g} s at {where}")
        if len(times) + rejected > MAX_STEPS:
            raise NetError(f"{network.name}: more than {MAX_STEPS} steps at a tolerance of {tolerance:.3g}")

    # Recover each node asked for, and the driver node, and read the crossings
    time = source.t0 + least * np.array(times, dtype=float)
    states = np.array(states)
    voltages = {}
    for key, index in [(0, 0)] + list(zip(keys, indices)):
        voltages[key] = node_voltage(system, states, index)
    sinks = {}
    for key in keys:
        voltage = voltages[key]
        low, middle, high = (crossing_time(time, voltage, share, corners) for share in (0.2, 0.5, 0.8))
        sinks[key] = (middle, high - low)
    return Run(sinks, time, voltages, len(times) - 1, rejected, window)


class Stepper:
    """The implicit solve of one step, weight q(x) + G x - current(level, x0) e0 = past, for both
    integrators.

    The source's element is the one nonlinearity of a linear net, so a solve reduces to one equation in
    the driver node's voltage on one inverse per weight. Nonlinear charges take Newton on the whole state.
    """

    def __init__(self, network, system, source):
        self.network, self.system, self.source = network, system, source
        self.surface = isinstance(source.drive, SurfaceDrive)
        self.inverses = {}
        self.factors = None

    def charge(self, state):
        total = self.system.capacitance @ state
        for place, items in self.system.charges.items():
            total[place] += sum(item.charge(state[place]) for item in items)
        return total

    def solve(self, weight, past, level, previous, where):
        if self.system.charges:
            return self.newton(weight, past, level, previous, where)
        if weight not in self.inverses:
            # Invert once per step size: the matrices are small and dense, and a product is far cheaper
            # than a solve call at every step
            inverse = np.linalg.inv(weight * self.system.capacitance + self.system.conductance)
            self.inverses[weight] = (inverse, inverse[:, 0].copy())
        inverse, response = self.inverses[weight]

        # Split the state into the part from the past and the part from the source's current
        free = inverse @ past
        if self.surface:
            volt = self.source.drive.solve(level, free[0], response[0])
            current = (volt - free[0]) / response[0]
        else:
            current = solve_node(self.source, level, free[0], response[0], previous[0])[0]
        return free + response * current

    def newton(self, weight, past, level, previous, where):
        system, source = self.system, self.source
        state = previous.copy()
        for _ in range(NEWTON_LIMIT):
            residual = weight * self.charge(state) - past + system.conductance @ state
            residual[0] -= source.current(level, state[0])
            matrix = weight * system.capacitance + system.conductance
            matrix[0, 0] += source.conductance(level, state[0])
            for place, items in system.charges.items():
                matrix[place, place] += weight * sum(item.capacitance(state[place]) for item in items)
            self.factors = lu_factor(matrix, check_finite=False)
            update = lu_solve(self.factors, -residual, check_finite=False)
            state += update
            if np.max(np.abs(update)) <= NEWTON_TOLERANCE:
                return state
        raise NetError(f"{self.network.name}: the charge balance has not converged at {where}")

    def filtered(self, weight, vector, level, state):
        """vector through the inverse of the step's Jacobian at state, the source's conductance included."""
        if self.system.charges:
            return lu_solve(self.factors, vector, check_finite=False)
        inverse, response = self.inverses[weight]
        product = inverse @ vector
        conductance = self.source.conductance(level, state[0])
        return product - response * (conductance * product[0] / (1.0 + conductance * response[0]))


def march(network, system, source, window, steps):
    """Times, source voltages and kept-node states over a window at a fixed step count."""
    step = window / steps

    # Take a ramp shorter than two steps as a step at its midpoint, which delivers the same charge, and
    # put a longer ramp's end on the grid
    if source.ramp < 2 * step:
        source = replace(source, t0=source.t0 + source.ramp / 2, ramp=0.0)
    step = aligned_step(step, source.ramp)
    time = source.t0 + step * np.arange(int(math.ceil(window / step)) + 1)
    drive = ramp_level(source, time)
    states = integrate(network, system, source, drive, step)
    return time, drive, states


def integrate(network, system, source, drive, step):
    """States of the kept nodes at each time on a uniform step: one backward Euler step from rest, then BDF2.

    BDF2 is used instead of the trapezoidal rule so that stiff modes of small capacitors are damped and
    cannot ring.
    """
    stepper = Stepper(network, system, source)
    states = np.zeros((len(drive), len(system.kept)))
    history = [stepper.charge(states[0]), stepper.charge(states[0])]
    for n in range(1, len(drive)):
        # Take backward Euler on the first step, because the solution has a kink where the source starts
        if n == 1:
            weight, past = 1.0 / step, history[1] / step
        else:
            weight, past = 1.5 / step, (2.0 * history[1] - 0.5 * history[0]) / step
        states[n] = stepper.solve(weight, past, drive[n], states[n - 1], f"step {n}")
        history = [history[1], stepper.charge(states[n])]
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


def crossing_time(time, voltage, level, corners=()):
    """First time at which voltage reaches level, from the quadratic through the two samples around the
    crossing and the nearer neighbour on a side that no corner (a sample index) separates from them.
    """
    above = np.flatnonzero(voltage >= level)
    if above.size == 0 or above[0] == 0:
        raise NetError(f"no crossing of {level:g} inside the window")
    after = int(above[0])
    before = after - 1
    span = time[after] - time[before]
    share_before = voltage[before] - level
    slope = (voltage[after] - voltage[before]) / span

    # Pick the third sample; a waveform can kink at a corner, so the quadratic never reaches across one
    candidates = []
    if before > 0 and before not in corners:
        candidates.append((time[before] - time[before - 1], before - 1))
    if after + 1 < len(time) and after not in corners:
        candidates.append((time[after + 1] - time[after], after + 1))
    if not candidates:
        return float(time[before] - share_before / slope)
    third = min(candidates)[1]
    third_slope = (voltage[third] - voltage[before]) / (time[third] - time[before])
    curvature = (third_slope - slope) / (time[third] - time[after])

    # Solve curvature s^2 + (slope - curvature span) s + share_before = 0 for the root inside the span,
    # in the form that keeps its precision; the quadratic changes sign across the span, so one root lies there
    linear = slope - curvature * span
    root = math.sqrt(max(linear * linear - 4.0 * curvature * share_before, 0.0))
    half = -0.5 * (linear + math.copysign(root, linear))
    offsets = [share_before / half] if half else []
    if curvature:
        offsets.append(half / curvature)
    inside = [offset for offset in offsets if 0.0 <= offset <= span]
    if not inside:
        return float(time[before] - share_before / slope)
    return float(time[before] + min(inside))


def node_name(network, key):
    return network.nodes[key] if isinstance(key, (int, np.integer)) else key


def resolve(network, node):
    if isinstance(node, str):
        if node not in network.nodes:
            raise NetError(f"{network.name}: node {node} is not in the network")
        return network.index(node)
    if not isinstance(node, (int, np.integer)) or not 0 <= node < len(network.nodes):
        raise NetError(f"{network.name}: node {node!r} is not in the network")
    return int(node)


def check_source(network, source):
    if not isinstance(source, Source):
        raise NetError(f"{network.name}: {source!r} is not a source")
    for name in ("t0", "ramp", "vdd"):
        value = getattr(source, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NetError(f"{network.name}: the source's {name} {value!r} is not finite")
    if source.ramp < 0 or not source.vdd > 0:
        raise NetError(f"{network.name}: the source has ramp {source.ramp!r} s and supply {source.vdd!r} V, "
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
