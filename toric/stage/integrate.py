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

# Uniform steps of the charge at the driver's 50 %, for Ceff, and of the coarse pass that finds its window
START_STEPS = 2000
COARSE_SHARE = 4
COARSE_LEAST = 250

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

# Reduced nets already taken in this process, keyed by their nodes, resistors and capacitors; the table
# is emptied once it holds REDUCED_MEMORY of them
REDUCED = {}
REDUCED_MEMORY = 64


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
    load: float              # F to ground over the whole net, a nonlinear charge at its mid-swing capacitance
    held: np.ndarray         # s, Elmore delay of every network node with the driver node held, for windows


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

    # Tighten the tolerance until no sink's delay or slew moves; the runs share their step sizes and so
    # one stepper
    stepper = (Stepper if system.charges else LinearStepper)(network, system, source)
    previous = run(network, system, source, keys, indices, window, tolerance, scale, stepper)
    for tightening in range(1, max_tightenings + 1):
        tolerance = tolerance / TIGHTENING
        current = run(network, system, source, keys, indices, previous.window, tolerance, scale, stepper)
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

    # Find the crossing on a quarter of the steps first, since it only places the second window: over the
    # held-out and tune stages that moves the charge by less than a tenth of Ceff's tolerance
    coarse = max(steps // COARSE_SHARE, min(steps, COARSE_LEAST))
    for _ in range(MAX_EXTENSIONS + 1):
        time, drive, states = march(network, system, source, window, coarse, until=0.5)
        if states[-1, 0] >= 0.5:
            break
        window *= 2
    else:
        raise NetError(f"{network.name}: the driver node has not reached 50 % after {MAX_EXTENSIONS} extensions")

    # Integrate again over a window that ends just past the crossing, so that the step resolves the
    # driver node's own edge rather than the far end of the net
    window = 1.25 * (level_time(time, states[:, 0], 0.5) - time[0])
    time, drive, states = march(network, system, source, window, steps, until=0.5)
    driver = states[:, 0]
    if driver[-1] < 0.5:
        raise NetError(f"{network.name}: the driver node falls short of 50 % in the second window")

    # Interpolate the charge stored in the net at the crossing, the driver's own left out
    crossing = level_time(time, driver, 0.5)
    stored = states[-2:] @ system.capacitance.sum(axis=0) - source.own_capacitance * driver[-2:]
    for place, items in system.charges.items():
        stored = stored + sum(np.vectorize(item.charge)(states[-2:, place]) for item in items)
    return float(np.interp(crossing, time[-2:], stored))


def with_own(system, source):
    """The system with the driver's own capacitance at the driver node."""
    own = source.own_capacitance
    if not own:
        return system
    capacitance = system.capacitance.copy()
    capacitance[0, 0] += own
    return replace(system, capacitance=capacitance)


def reduce(network, charges):
    """Eliminate the nodes that hold no charge, keeping the driver node, where the source's element sits.

    A net without nonlinear charges is reduced once per content, since Ceff and the sink integration of a
    stage each ask for it.
    """
    key = None
    if isinstance(charges, dict) and not charges:
        key = (tuple(network.nodes), tuple(network.resistors), tuple(network.capacitors))
        try:
            system = REDUCED.get(key)
        except TypeError:
            key = system = None
        if system is not None:
            return system
    system = reduce_anew(network, charges)
    if key is not None:
        if len(REDUCED) >= REDUCED_MEMORY:
            REDUCED.clear()
        REDUCED[key] = system
    return system


def reduce_anew(network, charges):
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

    # Take the Elmore delays behind a held driver node once; a source's resistance only adds its own
    # delay into the whole load at every node
    load = np.asarray(capacitance.sum(axis=0)).ravel()
    for node, items in charges.items():
        load[node] += sum(item.capacitance(0.5) for item in items)
    held = np.zeros(len(load))
    if len(load) > 1:
        held[1:] = splu(conductance[1:, 1:].tocsc()).solve(load[1:])
    return System(dense_capacitance, reduced, kept, recover,
                  {position[node]: list(items) for node, items in charges.items()}, float(load.sum()), held)


def elmore_with_source(network, source, system, indices):
    """Elmore delay from the source to each node, through the drive's effective resistance."""
    resistance = source.drive.effective_resistance(source.vdd)
    delay = resistance * (system.load + source.own_capacitance)
    return [delay + float(system.held[index]) for index in indices]


@dataclass(frozen=True)
class Run:
    sinks: dict
    time: np.ndarray
    voltages: dict
    steps: int
    rejected: int
    window: float


def run(network, system, source, keys, indices, window, tolerance, scale, stepper=None):
    """One integration at a tolerance from rest, past the window's end once every node has passed REACHED.

    Steps are powers of two of the least step (scale over 2 ** LEAST_EXPONENT) and start on multiples of
    themselves, so a step never crosses the ramp's end and each step size has one factorisation.
    """
    stepper = stepper or (Stepper if system.charges else LinearStepper)(network, system, source)
    least = scale * 2.0 ** -LEAST_EXPONENT
    ramp_units = 2 ** LEAST_EXPONENT if source.ramp > 0 else 0

    def level(units):
        if ramp_units:
            return min(units / ramp_units, 1.0)
        return 1.0 if units > 0 else 0.0

    # Start from rest; a step input takes one backward Euler step of the least step, which puts a node
    # without charge where the step leaves it
    state = np.zeros(len(system.kept))
    units, corners = 0, [0]
    times, states = [0], [state]
    if ramp_units:
        flow = np.zeros(len(system.kept))
        flow[0] = source.current(level(0), 0.0)
        exponent = FIRST_EXPONENT
    else:
        past = stepper.charge(state) / least
        state = stepper.solve(1.0 / least, past, level(1), state, "the first step")
        flow = stepper.charge(state) / least - past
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
        new, new_flow, error = stepper.take(size * least, state, flow, level(units + GAMMA * size),
                                            level(units + size), units * least)
        if not math.isfinite(error):
            raise NetError(f"{network.name}: the local error is not finite at {units * least:.6g} s after the "
                           "input's start")
        ratio = error / tolerance
        factor = SAFETY * ratio ** (-1.0 / 3.0) if ratio > 0 else math.inf
        move = float(np.abs(new - state).max()) / largest_move
        if move > 1.0:
            factor = min(factor, 1.0 / move)

        if ratio <= 1.0 and move <= 1.0:
            units += size
            state, flow = new, new_flow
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
                raise NetError(f"{network.name}: the step fell below the least step of {least:.3g} s at "
                               f"{units * least:.6g} s after the input's start")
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

    def take(self, step, state, flow, inner_level, level, start):
        """One TR-BDF2 step from state with its flow q' = current - G x: the new state, its flow, and the
        local error in shares of the swing."""
        # Take the trapezoidal stage to the inner point, then BDF2 over the whole step
        weight = 2.0 / (GAMMA * step)
        where = f"{start:.6g} s after the input's start"
        charge = self.charge(state)
        past = weight * charge + flow
        inner = self.solve(weight, past, inner_level, state, where)
        inner_charge = self.charge(inner)
        inner_flow = weight * inner_charge - past
        past = weight * (STAGE_NEW * inner_charge - STAGE_OLD * charge)
        new = self.solve(weight, past, level, inner, where)
        new_flow = weight * self.charge(new) - past

        # Estimate the local error from the three flows, filtered through the step's own matrix so that
        # stiff modes are not overestimated
        estimate = ERROR_CONSTANT * step * (flow / GAMMA - inner_flow / (GAMMA * (1.0 - GAMMA))
                                            + new_flow / (1.0 - GAMMA))
        error = float(np.max(np.abs(self.filtered(weight, weight * estimate, level, new))))
        return new, new_flow, error

    def charge(self, state):
        total = self.system.capacitance @ state
        for place, items in self.system.charges.items():
            total[place] += sum(item.charge(state[place]) for item in items)
        return total

    def solve(self, weight, past, level, previous, where):
        if self.system.charges:
            return self.newton(weight, past, level, previous, where)
        inverse, response = self.inverse(weight)

        # Split the state into the part from the past and the part from the source's current
        free = inverse @ past
        if self.surface:
            volt = self.source.drive.solve(level, free[0], response[0])
            current = (volt - free[0]) / response[0]
        else:
            current = solve_node(self.source, level, free[0], response[0], previous[0])[0]
        return free + response * current

    def inverse(self, weight):
        # Invert once per step size: the matrices are small and dense, and a product is far cheaper than a
        # solve call at every step
        if weight not in self.inverses:
            inverse = np.linalg.inv(weight * self.system.capacitance + self.system.conductance)
            self.inverses[weight] = (inverse, inverse[:, 0].copy())
        return self.inverses[weight]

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
        inverse, response = self.inverse(weight)
        product = inverse @ vector
        conductance = self.source.conductance(level, state[0])
        return product - response * (conductance * product[0] / (1.0 + conductance * response[0]))


class LinearStepper(Stepper):
    """Stepper.take for a net without nonlinear charges, where every vector of a step is a linear map of
    the state, the flow and the two solved stages. The maps are taken once per step size, so that a step
    is three products and two scalar solves."""

    def __init__(self, network, system, source):
        super().__init__(network, system, source)
        self.current_at = current_solver(source)
        self.maps = {}

    def take(self, step, state, flow, inner_level, level, start):
        if step not in self.maps:
            self.maps[step] = self.step_maps(step)
        size = len(state)
        before, across, after, response, gain = self.maps[step]

        # Take the trapezoidal stage to the inner point, then BDF2 over the whole step
        parts = before.dot(np.concatenate((state, flow)))
        head = parts.item(0)
        inner = parts[:size] + response * self.current_at(inner_level, head, gain, state.item(0))
        parts = across.dot(inner) + parts[size:]
        head = parts.item(0)
        new = parts[:size] + response * self.current_at(level, head, gain, inner.item(0))
        parts = after.dot(new) + parts[size:]

        # Filter the error estimate through the step's matrix with the source's conductance at the new state
        product = parts[:size]
        conductance = self.source.conductance(level, new.item(0))
        error = product - response * (conductance * product.item(0) / (1.0 + conductance * gain))
        return new, parts[size:], float(np.abs(error).max())

    def step_maps(self, step):
        """The maps of one step size: from the state and flow, from the inner stage and from the new state,
        each to its share of the next stage's free state, of the filtered error estimate and of the new flow."""
        weight = 2.0 / (GAMMA * step)
        capacitance = self.system.capacitance
        inverse, response = self.inverse(weight)
        solved = weight * inverse @ capacitance
        charged = weight * capacitance

        # Weigh the three flows of the error estimate, each written in the state, the flow and the stages
        both = GAMMA * (1.0 - GAMMA)
        scale = ERROR_CONSTANT * step * weight
        on_flow = scale * (1.0 / GAMMA + 1.0 / both) * inverse
        on_state = scale * (1.0 / both + STAGE_OLD / (1.0 - GAMMA)) * solved
        on_inner = scale * -(1.0 / both + STAGE_NEW / (1.0 - GAMMA)) * solved
        on_new = scale / (1.0 - GAMMA) * solved

        size = len(capacitance)
        before = np.zeros((4 * size, 2 * size))
        before[:size, :size], before[:size, size:] = solved, inverse
        before[size:2 * size, :size] = -STAGE_OLD * solved
        before[2 * size:3 * size, :size], before[2 * size:3 * size, size:] = on_state, on_flow
        before[3 * size:, :size] = STAGE_OLD * charged
        across = np.concatenate((STAGE_NEW * solved, on_inner, -STAGE_NEW * charged))
        after = np.concatenate((on_new, charged))
        return before, across, after, response, float(response[0])


def march(network, system, source, window, steps, until=None):
    """Times, source voltages and kept-node states over a window at a fixed step count, cut after the first
    sample at which the driver node reaches until where that is given."""
    step = window / steps

    # Take a ramp shorter than two steps as a step at its midpoint, which delivers the same charge, and
    # put a longer ramp's end on the grid
    if source.ramp < 2 * step:
        source = replace(source, t0=source.t0 + source.ramp / 2, ramp=0.0)
    step = aligned_step(step, source.ramp)
    time = source.t0 + step * np.arange(int(math.ceil(window / step)) + 1)
    drive = ramp_level(source, time)
    states = integrate(network, system, source, drive, step, until)
    return time[:len(states)], drive[:len(states)], states


def integrate(network, system, source, drive, step, until=None):
    """States of the kept nodes at each time on a uniform step: one backward Euler step from rest, then BDF2.

    BDF2 is used instead of the trapezoidal rule so that stiff modes of small capacitors are damped and
    cannot ring. The states end after the first sample at which the driver node reaches until, if given.
    """
    if system.charges:
        return integrate_charges(network, system, source, drive, step, until)
    until = math.inf if until is None else until
    size = len(system.kept)
    capacitance, conductance = system.capacitance, system.conductance
    levels = drive.tolist()
    current_at = current_solver(source)

    # Take backward Euler on the first step, because the solution has a kink where the source starts; from
    # rest the past charge is zero
    inverse = np.linalg.inv(1.0 / step * capacitance + conductance)
    gain = float(inverse[0, 0])
    current = current_at(levels[1], 0.0, gain, 0.0)
    state = inverse[:, 0] * current
    rows = [np.zeros(size), state]
    if len(levels) < 3 or gain * current >= until:
        return np.array(rows[:len(levels)])

    # Carry the free part of the last two states and the current that completes them, so that a BDF2 step
    # is one product and one scalar solve; the states are formed once at the end
    inverse = np.linalg.inv(1.5 / step * capacitance + conductance)
    propagator = inverse @ capacitance / step
    response = inverse[:, 0]
    transition = np.zeros((2 * size + 1, 2 * size + 1))
    transition[:size, :size] = 2.0 * propagator
    transition[:size, size:2 * size] = -0.5 * propagator
    transition[size:2 * size, :size] = np.eye(size)
    transition[:size, -1] = 2.0 * propagator @ response
    transition[size:2 * size, -1] = response
    gain = float(response[0])
    carried = np.concatenate([state, np.zeros(size + 1)])
    driver = float(state[0])
    currents = []
    advance = transition.dot
    for level in levels[2:]:
        carried = advance(carried)
        head = carried.item(0)
        current = current_at(level, head, gain, driver)
        carried[-1] = current
        rows.append(carried)
        currents.append(current)
        driver = head + gain * current
        if driver >= until:
            break
    states = np.array(rows[2:])[:, :size] + np.outer(currents, response)
    return np.concatenate([np.array(rows[:2]), states])


def current_solver(source):
    """The current per volt of swing that solves v = head + gain * current(level, v) at the driver node."""
    drive = source.drive
    if isinstance(drive, SurfaceDrive):
        def current_at(level, head, gain, guess):
            return (drive.solve(level, head, gain) - head) / gain
        return current_at

    def current_at(level, head, gain, guess):
        return solve_node(source, level, head, gain, guess)[0]
    return current_at


def integrate_charges(network, system, source, drive, step, until=None):
    """integrate() where nonlinear charges take Newton on the whole state at each step."""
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
        if until is not None and states[n, 0] >= until:
            return states[:n + 1]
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
