# Stage method tests

import dataclasses
import functools
import math
import shutil

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from toric.kit import ROOT
from toric.liberty.drive import Surface
from toric.net.mna import matrices
from toric.net.network import NetError, Network
from toric.stage import integrate as integrate_module
from toric.stage.ceff import effective_capacitance
from toric.stage.driver import OutOfTable, driver_arc
from toric.stage.integrate import Charge, charge_at_half, elmore_with_source, reduce, sink_waveforms
from toric.stage.moments import d2m, elmore, moments
from toric.stage.pimodel import Pi, pi_model
from toric.stage.source import (PLATEAU, Drive, SurfaceDrive, Source, fit, fit_direct, lumped_crossings, ramp_response, response,
                                solve_node)
from toric.stage.twopole import d2m_step_slew, elmore_step_slew, peri_slew, two_pole

KILOHM = 1e3
FEMTOFARAD = 1e-15
PICOSECOND = 1e-12
NANOSECOND = 1e-9
VDD = 1.8
LIBS = ROOT / "libs" / "tt_025C_1v80"
CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hdll__inv_2")
EDGES = ("rise", "fall")
LEVELS = (0.2, 0.5, 0.8)

# A saturating drive for the integrator's own tests, near the hd inv_2 pull-down
TANH = Drive(738.16, 5.3563e-4)
# A linear drive slow enough that a step behind it is slower than the table's slew at large loads
SLOW = Drive(5 * KILOHM, math.inf)

# A plain source for requests that must fail
GOOD = Source(t0=0.0, ramp=20 * PICOSECOND, drive=Drive(2 * KILOHM, math.inf), vdd=VDD)

# Off the grid of both inv_2 tables on both axes
OFF_GRID_SLEW = 0.137 * NANOSECOND
OFF_GRID_LOAD = 13.7 * FEMTOFARAD

# The pi model of the 5 fF, 1 kohm, 100 fF net, which also stands in beside nets that have no moments
HEAVY_PI = Pi(near=5 * FEMTOFARAD, resistance=1 * KILOHM, far=100 * FEMTOFARAD)
T3_SLEW = 0.1 * NANOSECOND


def approx(expected, rel):
    # Give no absolute tolerance, because pytest's default of 1e-12 would pass any two values in s or F
    return pytest.approx(expected, rel=rel, abs=0)


def arc(cell="sky130_fd_sc_hd__inv_2", edge="rise"):
    return driver_arc(LIBS / f"{cell}.lib", cell, "A", edge)


def section(resistance, far, near=0.0):
    """One RC section: the driver node, a resistor, and a far node."""
    capacitors = [(1, None, far)] + ([(0, None, near)] if near else [])
    return Network("section", ["drive", "far"], [(0, 1, resistance)], capacitors, {"far": 1})


def heavy_network():
    return section(HEAVY_PI.resistance, HEAVY_PI.far, HEAVY_PI.near)


def ladder():
    """Three-node ladder: 1, 2 and 3 kohm; 0.5 fF at the driver, 1, 2 and 3 fF at the nodes."""
    return Network("ladder", ["n0", "n1", "n2", "n3"],
                   [(0, 1, 1 * KILOHM), (1, 2, 2 * KILOHM), (2, 3, 3 * KILOHM)],
                   [(0, None, 0.5 * FEMTOFARAD), (1, None, 1 * FEMTOFARAD), (2, None, 2 * FEMTOFARAD),
                    (3, None, 3 * FEMTOFARAD)],
                   {"n3": 3})


def t3_network(far=50 * FEMTOFARAD):
    """Finding T3: 30 kohm straight at the driver output into a capacitor, with nothing at the driver node."""
    return section(30 * KILOHM, far)


def pi_of(network):
    found = moments(network)
    return pi_model(found.y1, found.y2, found.y3)


def first_time(function, start, stop, level, samples=20001):
    """First time at which function (of an array of times) reaches level, bracketed on samples, then brentq."""
    times = np.linspace(start, stop, samples)
    after = int(np.flatnonzero(function(times) >= level)[0])
    return brentq(lambda t: float(function(np.array(t))) - level, times[after - 1], times[after],
                  xtol=1e-20, rtol=1e-14)


def ramp_through_pole(t, start, length, tau):
    """Closed form: a 0 to 1 ramp of length starting at start, through one pole of time constant tau."""
    t = np.asarray(t, dtype=float)
    if length == 0:
        return np.where(t > start, 1 - np.exp(-np.maximum(t - start, 0.0) / tau), 0.0)

    def unit(s):
        return np.where(s > 0, s - tau * (1 - np.exp(-np.maximum(s, 0.0) / tau)), 0.0)
    return (unit(t - start) - unit(t - start - length)) / length


# Reference integration by scipy

def element_amps(source, level, share):
    """Current in A that the source's element drives into the driver node, written out afresh.

    The ramp's level and the node's share of the swing both run from 0 to 1. A surface is read in volts:
    the input moves from its starting rail and the output towards its final rail.
    """
    drive, vdd = source.drive, source.vdd
    if isinstance(drive, Drive):
        drop = (level - share) * vdd
        if math.isinf(drive.current):
            return drop / drive.resistance
        return drive.current * math.tanh(drop / (drive.resistance * drive.current))
    vin = level * vdd if drive.input_edge == "rise" else (1.0 - level) * vdd
    if drive.output_edge == "rise":
        return drive.surface.lookup(vin, share * vdd)[0]
    return -drive.surface.lookup(vin, (1.0 - share) * vdd)[0]


def ramp_level(source, t):
    if source.ramp == 0:
        return 1.0
    return min(max((t - source.t0) / source.ramp, 0.0), 1.0)


def ramp_segments(source, stop):
    """Spans over the ramp and after it, so that no step of the reference straddles its kink."""
    if source.ramp > 0:
        return [(source.t0, source.t0 + source.ramp), (source.t0 + source.ramp, stop)]
    return [(source.t0, stop)]


def algebraic_driver(source, t, far_share, resistance):
    """The driver node's share where nothing holds charge there, from the element's current into the resistor.

    The element's current falls as the node rises, so the root is the only one in a bracket past both rails.
    """
    vdd = source.vdd
    return brentq(lambda v: element_amps(source, ramp_level(source, t), v) / vdd - (v - far_share) / resistance,
                  -1.0, 2.0, xtol=1e-15, rtol=1e-14)


def reference(source, near, resistance=None, far=0.0):
    """Crossings {node: {level: time}} of a lumped load, or of one RC section, behind the source, by Radau.

    Node 0 is the driver node and node 1 the far node. Without a near capacitor the driver node is
    algebraic and is solved at every call.
    """
    vdd = source.vdd

    def source_current(t, driver):
        # Current per volt of swing, so that C dv/dt = current for v in shares of the swing
        return element_amps(source, ramp_level(source, t), driver) / vdd

    # Pick the state, the right side and the node voltages of the load
    if resistance is None:
        start = [0.0]

        def right(t, y):
            return [source_current(t, y[0]) / near]

        def volts(t, y):
            return (y[0],)
    elif near > 0:
        start = [0.0, 0.0]

        def right(t, y):
            wire = (y[0] - y[1]) / resistance
            return [(source_current(t, y[0]) - wire) / near, wire / far]

        def volts(t, y):
            return (y[0], y[1])
    else:
        start = [0.0]

        def right(t, y):
            return [(algebraic_driver(source, t, y[0], resistance) - y[0]) / (resistance * far)]

        def volts(t, y):
            return (algebraic_driver(source, t, y[0], resistance), y[0])

    # Integrate well past the last crossing
    nodes = range(len(volts(source.t0, start)))
    events = [lambda t, y, node=node, value=value: volts(t, y)[node] - value for node in nodes for value in LEVELS]
    half_swing = 0.5 * vdd / abs(element_amps(source, 1.0, 0.5))
    stop = source.t0 + source.ramp + 30 * (half_swing * (near + far) + (resistance or 0.0) * far)
    found = {}
    for begin, end in ramp_segments(source, stop):
        solution = solve_ivp(right, (begin, end), start, method="Radau", rtol=1e-9, atol=1e-13, events=events)
        assert solution.success, solution.message
        for index, times in enumerate(solution.t_events):
            key = divmod(index, len(LEVELS))
            if len(times) and key not in found:
                found[key] = times[0]
        start = solution.y[:, -1]
    assert len(found) == len(events), "the reference never crossed every level"
    return {node: {value: found[node, index] for index, value in enumerate(LEVELS)} for node in nodes}


def far_share_at_driver_half(source, resistance, far, near=0.0):
    """The far node's share of the swing when the driver node crosses 50 %, for one RC section, by Radau up
    to that crossing. Without a near capacitor the driver node is algebraic."""
    vdd = source.vdd
    if near > 0:
        start = [0.0, 0.0]

        def right(t, y):
            wire = (y[0] - y[1]) / resistance
            return [(element_amps(source, ramp_level(source, t), y[0]) / vdd - wire) / near, wire / far]

        def crossed(t, y):
            return y[0] - 0.5
    else:
        start = [0.0]

        def right(t, y):
            return [(algebraic_driver(source, t, y[0], resistance) - y[0]) / (resistance * far)]

        def crossed(t, y):
            return algebraic_driver(source, t, y[0], resistance) - 0.5
    crossed.terminal = True

    for begin, end in ramp_segments(source, source.t0 + source.ramp + 30 * resistance * (near + far)):
        solution = solve_ivp(right, (begin, end), start, method="Radau", rtol=1e-9, atol=1e-13, events=crossed)
        assert solution.success, solution.message
        if solution.t_events[0].size:
            return float(solution.y_events[0][0][-1])
        start = solution.y[:, -1]
    raise AssertionError("the reference's driver node never crossed 50 %")


def delay_and_slew(crossings):
    return crossings[0.5], crossings[0.8] - crossings[0.2]


# Matrices

def test_matrices_stamp_capacitor_between_nodes():
    network = Network("pair", ["a", "b", "c"], [(0, 1, 2 * KILOHM), (1, 2, 4 * KILOHM)],
                      [(1, 2, 3 * FEMTOFARAD), (2, None, 5 * FEMTOFARAD)])
    conductance, capacitance = matrices(network)
    print(f"\nG\n{conductance.toarray()}\nC\n{capacitance.toarray()}")
    assert conductance.format == capacitance.format == "csc"
    assert np.allclose(conductance.toarray(), [[5e-4, -5e-4, 0], [-5e-4, 7.5e-4, -2.5e-4], [0, -2.5e-4, 2.5e-4]],
                       rtol=1e-15, atol=0)
    assert np.allclose(capacitance.toarray(), np.array([[0, 0, 0], [0, 3, -3], [0, -3, 8]]) * FEMTOFARAD,
                       rtol=1e-15, atol=0)


# Moments against a hand calculation

def test_ladder_moments_by_hand():
    # Units are kohm, fF and ps (1 kohm times 1 fF is 1 ps); each resistor carries the charge downstream of it.
    # m1: R1 carries 1+2+3 = 6, R2 carries 2+3 = 5, R3 carries 3
    #   m1(1) = -1*6 = -6, m1(2) = -6 - 2*5 = -16, m1(3) = -16 - 3*3 = -25
    # m2: charges C*m1 are -6, -32, -75; R1 carries -113, R2 -107, R3 -75
    #   m2(1) = 113, m2(2) = 113 + 2*107 = 327, m2(3) = 327 + 3*75 = 552
    # m3: charges C*m2 are 113, 654, 1656; R1 carries 2423, R2 2310, R3 1656
    #   m3(1) = -2423, m3(2) = -2423 - 2*2310 = -7043, m3(3) = -7043 - 3*1656 = -12011
    # y1 = 0.5 + 1 + 2 + 3 = 6.5, y2 = sum C*m1 = -113, y3 = sum C*m2 = 2423
    expected_m = np.array([[0, -6, -16, -25], [0, 113, 327, 552], [0, -2423, -7043, -12011]], dtype=float)
    expected_m *= np.array([[PICOSECOND], [PICOSECOND ** 2], [PICOSECOND ** 3]])

    result = moments(ladder())
    print(f"\nm (ps units)\n{result.m / np.array([[PICOSECOND], [PICOSECOND ** 2], [PICOSECOND ** 3]])}")
    print(f"y1 {result.y1 / FEMTOFARAD!r} fF, y2 {result.y2 / (FEMTOFARAD * PICOSECOND)!r} fF ps, "
          f"y3 {result.y3 / (FEMTOFARAD * PICOSECOND ** 2)!r} fF ps^2")
    assert np.allclose(result.m, expected_m, rtol=1e-12, atol=0)
    assert result.y1 == approx(6.5 * FEMTOFARAD, rel=1e-12)
    assert result.y2 == approx(-113 * FEMTOFARAD * PICOSECOND, rel=1e-12)
    assert result.y3 == approx(2423 * FEMTOFARAD * PICOSECOND ** 2, rel=1e-12)

    # Elmore 25 ps and D2M ln 2 * 625 / sqrt(552) = 18.4389 ps at node 3
    m1, m2 = result.m[0, 3], result.m[1, 3]
    print(f"Elmore {elmore(m1) / PICOSECOND!r} ps, D2M {d2m(m1, m2) / PICOSECOND!r} ps")
    assert elmore(m1) == approx(25 * PICOSECOND, rel=1e-12)
    assert d2m(m1, m2) == approx(math.log(2) * 625 / math.sqrt(552) * PICOSECOND, rel=1e-12)
    assert d2m(0.0, 0.0) == 0.0


# Pi model against closed forms

def test_pi_model_of_one_section():
    # R into C: y1 = C, y2 = -R C^2, y3 = R^2 C^3, so near 0, resistance R, far C
    pi = pi_of(section(1 * KILOHM, 100 * FEMTOFARAD))
    print(f"\n{pi}")
    assert pi.near == 0.0
    assert pi.resistance == approx(1 * KILOHM, rel=1e-12)
    assert pi.far == approx(100 * FEMTOFARAD, rel=1e-12)


def test_pi_model_with_unequal_near_and_far():
    pi = pi_of(section(1.5 * KILOHM, 23 * FEMTOFARAD, near=7 * FEMTOFARAD))
    print(f"\n{pi}")
    assert pi.near == approx(7 * FEMTOFARAD, rel=1e-12)
    assert pi.resistance == approx(1.5 * KILOHM, rel=1e-12)
    assert pi.far == approx(23 * FEMTOFARAD, rel=1e-12)


def test_pi_model_of_ladder_by_hand():
    # far = 113^2 / 2423 fF, resistance = 2423^2 / 113^3 kohm, near = 6.5 fF - far
    pi = pi_of(ladder())
    print(f"\n{pi}")
    assert pi.far == approx(113 ** 2 / 2423 * FEMTOFARAD, rel=1e-12)
    assert pi.resistance == approx(2423 ** 2 / 113 ** 3 * KILOHM, rel=1e-12)
    assert pi.near == approx((6.5 - 113 ** 2 / 2423) * FEMTOFARAD, rel=1e-12)


@pytest.mark.parametrize("fraction, lumped", [(0.99e-12, True), (1.01e-12, False)])
def test_pi_model_lumped_just_either_side_of_limit(fraction, lumped):
    # A far capacitor of fraction times y1 behind 1 kohm
    total, resistance = 10 * FEMTOFARAD, 1 * KILOHM
    far = fraction * total
    pi = pi_model(total, -resistance * far ** 2, resistance ** 2 * far ** 3)
    print(f"\nfar share {fraction:g}: {pi}")
    assert pi.lumped == lumped
    if not lumped:
        assert pi.far == approx(far, rel=1e-9) and pi.resistance == approx(resistance, rel=1e-9)


@pytest.mark.parametrize("excess, fails", [(0.5e-9, False), (2e-9, True)])
def test_pi_model_far_just_either_side_of_total(excess, fails):
    total, resistance = 10 * FEMTOFARAD, 1 * KILOHM
    far = total * (1 + excess)
    print(f"\nfar {1 + excess!r} times the total")
    if fails:
        with pytest.raises(NetError, match="exceeds the total"):
            pi_model(total, -resistance * far ** 2, resistance ** 2 * far ** 3)
    else:
        assert pi_model(total, -resistance * far ** 2, resistance ** 2 * far ** 3).near == 0.0


# Ceff of a lumped capacitor (R11)

@pytest.mark.parametrize("network", [
    Network("lumped", ["drive"], [], [(0, None, 20 * FEMTOFARAD)]),
    Network("dangling", ["drive", "end"], [(0, 1, 5 * KILOHM)], [(0, None, 20 * FEMTOFARAD)]),
], ids=["one node", "resistor to no capacitance"])
def test_ceff_of_lumped_capacitor_is_its_load(network):
    driver = arc()
    pi = pi_of(network)
    ceff = effective_capacitance(driver, OFF_GRID_SLEW, pi, network, network.name)
    print(f"\n{network.name}: {pi}, Ceff {ceff.ceff!r} F at step {ceff.steps}, ramp {ceff.source.ramp!r} s")
    assert pi == Pi(near=20 * FEMTOFARAD, resistance=0.0, far=0.0)
    assert ceff.ceff == 20 * FEMTOFARAD
    assert ceff.steps == 0
    assert ceff.source == fit(driver, OFF_GRID_SLEW, 20 * FEMTOFARAD)


# Drive curve

@pytest.mark.parametrize("drop", [0.09, 0.9, 1.44])
def test_drive_against_formula(drop):
    drive = TANH
    ratio = drop / (738.16 * 5.3563e-4)
    amps = 5.3563e-4 * math.tanh(ratio)
    slope = (1 - math.tanh(ratio) ** 2) / 738.16
    step = 1e-6
    numeric = (drive.amps(drop + step) - drive.amps(drop - step)) / (2 * step)
    print(f"\n{drop} V: {drive.amps(drop)!r} A against {amps!r}, slope {drive.slope(drop)!r} S against {slope!r} "
          f"and {numeric!r} by difference")
    assert drive.amps(drop) == approx(amps, rel=1e-14)
    assert drive.slope(drop) == approx(slope, rel=1e-12)
    assert drive.slope(drop) == approx(numeric, rel=1e-7)
    assert drive.amps(-drop) == -drive.amps(drop)
    assert drive.amps(drop) < drop / drive.resistance


def test_drive_linear_limit():
    resistance = 2.3 * KILOHM
    plain = Drive(resistance, math.inf)
    wide = Drive(resistance, 1e3)
    for drop in (0.09, 0.9, 1.44):
        assert plain.amps(drop) == drop / resistance
        assert plain.slope(drop) == 1 / resistance
        assert wide.amps(drop) == approx(drop / resistance, rel=1e-9)
    assert plain.linear and not wide.linear
    assert plain.effective_resistance(VDD) == resistance

    # Hold the small-drop slope at 1 / R, and the half-swing resistance above R, of a saturating drive
    assert TANH.slope(0.0) == 1 / TANH.resistance
    half_swing = 0.5 * VDD / TANH.amps(0.5 * VDD)
    print(f"\nlinear {plain.amps(0.9)!r} A, wide {wide.amps(0.9)!r} A; tanh effective "
          f"{TANH.effective_resistance(VDD):.2f} ohm against R {TANH.resistance} ohm")
    assert TANH.effective_resistance(VDD) == half_swing > TANH.resistance

    # Read the source's current per volt of swing, and its conductance, through the drive
    source = Source(0.0, 0.0, TANH, VDD)
    assert source.resistance == half_swing
    assert source.current(0.25, 0.0) == TANH.amps(0.25 * VDD) / VDD
    assert source.conductance(0.25, 0.0) == TANH.slope(0.25 * VDD)
    assert source.current(0.25, 0.75) == -source.current(0.75, 0.25)


@pytest.mark.parametrize("resistance, current", [
    (0.0, 1e-4), (-738.0, 1e-4), (math.nan, 1e-4), (math.inf, 1e-4), ("738", 1e-4),
    (738.0, 0.0), (738.0, -1e-4), (738.0, math.nan), (738.0, None),
], ids=["zero R", "negative R", "NaN R", "infinite R", "text R", "zero I", "negative I", "NaN I", "no I"])
def test_bad_drive_raises(resistance, current):
    with pytest.raises(NetError, match="drive") as failure:
        Drive(resistance, current)
    print(f"\n{failure.value}")


# The cell's own output current surface

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", EDGES)
def test_surface_drive_reads_the_committed_surface(cell, edge):
    driver = arc(cell, edge)
    drive = driver.drive
    assert isinstance(drive, SurfaceDrive) and isinstance(drive.surface, Surface)
    assert (drive.input_edge, drive.output_edge) == (edge, driver.output_edge)
    assert drive.surface.vdd == driver.vdd == VDD
    source = Source(0.0, 0.0, drive, driver.vdd)

    # Compare current and conductance with the surface written out afresh, off its levels
    step = 1e-7
    worst = 0.0
    for level in (0.0, 0.33, 0.71, 1.0):
        for share in (0.02, 0.47, 0.93):
            current, conductance = drive.current_and_conductance(level, share, VDD)
            expected = element_amps(source, level, share) / VDD
            numeric = -(element_amps(source, level, share + step)
                        - element_amps(source, level, share - step)) / (2 * step * VDD)
            worst = max(worst, abs(current - expected))
            assert current == approx(expected, rel=1e-12)
            assert conductance == approx(numeric, rel=1e-6)

    # Charge the output towards its final rail with the input switched, and take half the swing over it
    switched = element_amps(source, 1.0, 0.5)
    print(f"\n{cell} input {edge}: worst current difference {worst:.3g} A/V; "
          f"{switched * 1e6:.2f} uA at mid-swing, effective {drive.effective_resistance(VDD):.1f} ohm")
    assert switched > 0
    assert drive.effective_resistance(VDD) == approx(0.5 * VDD / switched, rel=1e-12)
    assert source.resistance == drive.effective_resistance(VDD)


@pytest.mark.parametrize("free, expected", [(-0.2, (-0.2, 1.0)), (1.3, (0.0, 1.3)), (0.4, (0.0, 1.0))],
                         ids=["below the start", "past the end", "inside"])
def test_surface_bracket_takes_both_rails_and_the_free_voltage(free, expected):
    drive = arc().drive
    print(f"\nfree {free}: {drive.bracket(0.6, free)}")
    assert drive.bracket(0.6, free) == expected


@pytest.mark.parametrize("free, expected", [(0.2, (0.2, 0.6)), (0.9, (0.6, 0.9))],
                         ids=["below the level", "above the level"])
def test_resistive_bracket_takes_both_orders(free, expected):
    print(f"\nfree {free}: {TANH.bracket(0.6, free)}")
    assert TANH.bracket(0.6, free) == expected


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("gain", [0.0, 1 * KILOHM, 100 * KILOHM], ids=["no gain", "1k", "100k"])
def test_solve_node_against_brentq(edge, gain):
    source = Source(0.0, 0.0, arc(edge=edge).drive, VDD)
    for level, free in ((0.3, 0.1), (0.9, 0.6), (1.0, -0.05)):
        current, volt = solve_node(source, level, free, gain, 0.5)
        if gain == 0.0:
            expected = free
        else:
            expected = brentq(lambda v: v - free - gain * element_amps(source, level, v) / VDD, -1.0, 2.0,
                              xtol=1e-15, rtol=1e-14)
        print(f"\ninput {edge}, gain {gain:g}, level {level}, free {free}: node {volt!r} against {expected!r}", end="")
        assert volt == pytest.approx(expected, rel=0, abs=1e-12)
        assert current == pytest.approx(element_amps(source, level, volt) / VDD, rel=1e-9, abs=0)


def test_surface_without_current_towards_the_edge_fails():
    # A surface that only discharges cannot bring an output up
    levels = (0.0, 0.9, 1.8)
    surface = Surface("A", "", VDD, levels, [[-1e-5, -2e-5, -3e-5]] * 3)
    drive = SurfaceDrive(surface, "fall", "rise")
    with pytest.raises(NetError, match="drives no current towards an output rise") as failure:
        drive.effective_resistance(VDD)
    print(f"\n{failure.value}")


@pytest.mark.parametrize("fault", ["missing", "garbled", "other pin"])
def test_arc_without_a_good_drive_file_fails(tmp_path, fault):
    cell = "sky130_fd_sc_hd__inv_2"
    shutil.copy(LIBS / f"{cell}.lib", tmp_path)
    lines = (LIBS / f"{cell}.drive.csv").read_text().splitlines(keepends=True)
    if fault == "garbled":
        (tmp_path / f"{cell}.drive.csv").write_text("".join(lines[:-1]))
    elif fault == "other pin":
        (tmp_path / f"{cell}.drive.csv").write_text("".join(
            line.replace("A,", "B,", 1) if line.startswith("A,") else line for line in lines))
    with pytest.raises(NetError, match="no drive surface of A") as failure:
        driver_arc(tmp_path / f"{cell}.lib", cell, "A", "rise")
    print(f"\n{failure.value}")


# Fitted source against the Liberty tables

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("load", [OFF_GRID_LOAD, 137 * FEMTOFARAD], ids=["13.7fF", "137fF"])
def test_fitted_source_into_load_matches_liberty(cell, edge, load):
    driver = arc(cell, edge)
    source = fit(driver, OFF_GRID_SLEW, load)
    delay, slew = delay_and_slew(reference(source, load)[0])
    table_delay = driver.delay(OFF_GRID_SLEW, load)
    table_slew = driver.slew(OFF_GRID_SLEW, load)
    print(f"\n{cell} output {driver.output_edge} into {load / FEMTOFARAD:g} fF: t0 {source.t0 / PICOSECOND:.3f} ps, "
          f"ramp {source.ramp / PICOSECOND:.3f} ps; delay {delay / PICOSECOND:.4f} against "
          f"{table_delay / PICOSECOND:.4f} ps ({(delay / table_delay - 1) * 100:+.4f} %), slew "
          f"{slew / PICOSECOND:.4f} against {table_slew / PICOSECOND:.4f} ps ({(slew / table_slew - 1) * 100:+.4f} %)")
    assert source.drive is driver.drive
    assert source.ramp > 0
    assert (source.delay, source.slew, source.load) == (table_delay, table_slew, load)
    assert delay == approx(table_delay, rel=5e-3)
    assert slew == approx(table_slew, rel=5e-3)


@pytest.mark.parametrize("edge", EDGES)
def test_fit_aims_just_past_a_step_slower_than_the_table(edge):
    # The cell's own surface is faster than its table everywhere inside it, so a slow linear drive stands in
    driver = arc(edge=edge)
    slow = Drive(SLOW.resistance, SLOW.current)
    step = Source(0.0, 0.0, slow, driver.vdd)

    def excess(load):
        return lumped_crossings(step, load)[1] - driver.slew(OFF_GRID_SLEW, load)
    boundary = brentq(excess, 1 * FEMTOFARAD, driver.load_range[1], xtol=1e-24, rtol=1e-9)

    def closed_form(source):
        tau = slow.resistance * source.load
        stop = source.t0 + source.ramp + 10 * tau
        low, mid, high = (first_time(lambda t: ramp_through_pole(t, source.t0, source.ramp, tau),
                                     source.t0, stop, level) for level in LEVELS)
        return mid, high - low

    # At the last index the step's slew is plainly longer than the table's, so the fit aims just past it
    top = fit_direct(driver, OFF_GRID_SLEW, driver.load_range[1], drive=slow)
    delay, slew = closed_form(top)
    print(f"\noutput {driver.output_edge}: at the last index, delay {(delay / top.delay - 1) * 100:+.4f} %, "
          f"slew {(slew / top.slew - 1) * 100:+.4f} %")
    step_slew = lumped_crossings(step, driver.load_range[1])[1]
    assert slew == approx(step_slew * (1 + PLATEAU), rel=5e-4)
    assert delay == approx(top.delay, rel=5e-3)
    assert slew > top.slew

    # Just inside the boundary the ramp meets the table's slew, and just past it the fit aims just past the
    # step's slew; the delay is matched either way
    inside = fit_direct(driver, OFF_GRID_SLEW, boundary * (1 - 1e-3), drive=slow)
    past = fit_direct(driver, OFF_GRID_SLEW, boundary * (1 + 1e-3), drive=slow)
    delay, slew = closed_form(past)
    inside_delay, inside_slew = closed_form(inside)
    print(f"a step is slower than the table above {boundary / FEMTOFARAD:.3f} fF; just inside, ramp "
          f"{inside.ramp / PICOSECOND:.4f} ps, delay {(inside_delay / inside.delay - 1) * 100:+.4f} %, slew "
          f"{(inside_slew / inside.slew - 1) * 100:+.4f} %; just past, delay {(delay / past.delay - 1) * 100:+.4f} %, "
          f"slew {(slew / past.slew - 1) * 100:+.4f} % against the table")
    assert 0 < inside.ramp
    assert inside_delay == approx(inside.delay, rel=5e-3)
    assert inside_slew == approx(inside.slew, rel=5e-3)
    assert slew == approx(lumped_crossings(step, boundary * (1 + 1e-3))[1] * (1 + PLATEAU), rel=5e-4)
    assert delay == approx(past.delay, rel=5e-3)
    assert slew == approx(past.slew, rel=5e-3)


def test_closed_form_response_of_linear_drive_only():
    load, length, tau = 20 * FEMTOFARAD, 30 * PICOSECOND, 2 * KILOHM * 20 * FEMTOFARAD
    linear = Source(t0=5 * PICOSECOND, ramp=length, drive=Drive(2 * KILOHM, math.inf), vdd=VDD)
    times = np.linspace(0.0, 300 * PICOSECOND, 301)
    expected = ramp_through_pole(times, linear.t0, length, tau)
    worst = float(np.max(np.abs(response(linear, load, times) - expected)))
    stepped = float(np.max(np.abs(ramp_response(0.0, times / tau) - (1 - np.exp(-times / tau)))))
    print(f"\nworst difference from one pole {worst:.3g} of the swing, {stepped:.3g} for a step")
    assert worst < 1e-12
    assert stepped < 1e-15
    for drive in (TANH, arc().drive):
        with pytest.raises(NetError, match="linear drive only"):
            response(Source(0.0, length, drive, VDD), load, times)


# Integration against a closed form and against Radau

@pytest.mark.parametrize("source_resistance", [4.5 * KILOHM, 2.3 * KILOHM])
def test_integration_of_one_section_against_closed_form(source_resistance):
    # The two series resistances of an inv_2 move the pole (T5)
    resistance, far = 1 * KILOHM, 100 * FEMTOFARAD
    source = Source(t0=-15 * PICOSECOND, ramp=30 * PICOSECOND, drive=Drive(source_resistance, math.inf), vdd=VDD)
    result = sink_waveforms(section(resistance, far), source, ["far", "drive"])

    # Take the closed form with the source resistance in the time constant
    tau = (source_resistance + resistance) * far

    def far_voltage(t):
        return ramp_through_pole(t, source.t0, source.ramp, tau)

    def drive_voltage(t):
        ramp = np.clip((t - source.t0) / source.ramp, 0.0, 1.0)
        return (resistance * ramp + source_resistance * far_voltage(t)) / (resistance + source_resistance)

    stop = source.t0 + source.ramp + 8 * tau
    for name, voltage in (("far", far_voltage), ("drive", drive_voltage)):
        low, mid, high = (first_time(voltage, source.t0, stop, level) for level in LEVELS)
        delay, slew = result.sinks[name]
        print(f"\nRs {source_resistance:g}: {name} delay {(delay / mid - 1) * 100:+.5f} %, "
              f"slew {(slew / (high - low) - 1) * 100:+.5f} % against the closed form, {result.steps} steps", end="")
        assert delay == approx(mid, rel=1e-3)
        assert slew == approx(high - low, rel=1e-3)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("near", [5 * FEMTOFARAD, 0.0], ids=["5fF near", "no near"])
def test_integration_behind_surface_against_radau(edge, near):
    # The 5 fF, 1 kohm, 100 fF net of T5, and the same without a near capacitor, where the driver node
    # holds no charge and is solved algebraically
    resistance, far = 1 * KILOHM, 100 * FEMTOFARAD
    source = Source(t0=-15 * PICOSECOND, ramp=30 * PICOSECOND, drive=arc(edge=edge).drive, vdd=VDD)
    result = sink_waveforms(section(resistance, far, near), source, [0, 1])
    expected = reference(source, near, resistance, far)
    for node in (0, 1):
        delay, slew = result.sinks[node]
        reference_delay, reference_slew = delay_and_slew(expected[node])
        print(f"\ninput {edge}, node {node}: delay {delay / PICOSECOND:.4f} ps "
              f"({(delay / reference_delay - 1) * 100:+.5f} %), slew {slew / PICOSECOND:.4f} ps "
              f"({(slew / reference_slew - 1) * 100:+.5f} %) against Radau", end="")
        assert delay == approx(reference_delay, rel=1e-3)
        assert slew == approx(reference_slew, rel=1e-3)


def test_integration_behind_tanh_drive_against_radau():
    source = Source(t0=-15 * PICOSECOND, ramp=30 * PICOSECOND, drive=TANH, vdd=VDD)
    result = sink_waveforms(section(1 * KILOHM, 100 * FEMTOFARAD, 5 * FEMTOFARAD), source, [0, 1])
    expected = reference(source, 5 * FEMTOFARAD, 1 * KILOHM, 100 * FEMTOFARAD)
    for node in (0, 1):
        delay, slew = result.sinks[node]
        reference_delay, reference_slew = delay_and_slew(expected[node])
        print(f"\nnode {node}: delay {(delay / reference_delay - 1) * 100:+.5f} %, "
              f"slew {(slew / reference_slew - 1) * 100:+.5f} % against Radau", end="")
        assert delay == approx(reference_delay, rel=1e-3)
        assert slew == approx(reference_slew, rel=1e-3)


@pytest.mark.parametrize("drive", [Drive(2.3 * KILOHM, math.inf), "surface"], ids=["linear", "surface"])
def test_linear_charge_curve_equals_capacitor(drive):
    far = 100 * FEMTOFARAD
    drive = arc().drive if drive == "surface" else drive
    source = Source(t0=0.0, ramp=30 * PICOSECOND, drive=drive, vdd=VDD)
    linear = sink_waveforms(section(1 * KILOHM, far, near=5 * FEMTOFARAD), source, ["far", 0])
    bare = Network("bare", ["drive", "far"], [(0, 1, 1 * KILOHM)], [(0, None, 5 * FEMTOFARAD)], {"far": 1})
    curve = Charge(charge=lambda v: far * v, capacitance=lambda v: far)
    charged = sink_waveforms(bare, source, ["far", 0], charges={1: [curve]})
    worst = max(abs(charged.sinks[node][index] / linear.sinks[node][index] - 1) for node in ("far", 0)
                for index in (0, 1))
    print(f"\ncapacitor {linear.sinks}, charge curve {charged.sinks}, worst relative difference {worst:.3g}")
    assert charged.steps == linear.steps
    for node in ("far", 0):
        assert charged.sinks[node] == approx(linear.sinks[node], rel=1e-9)

    # Give the same charge at the driver's 50 % either way
    capacitor = charge_at_half(section(1 * KILOHM, far, near=5 * FEMTOFARAD), source, 1000)
    assert charge_at_half(bare, source, 1000, {1: [curve]}) == approx(capacitor, rel=1e-9)


def test_charge_curve_through_resistor_against_integral():
    # A step through Rs into C(V) = C0 (1 + 0.6 V) reaches V at Rs C0 (-0.6 V - 1.6 ln(1 - V)),
    # which is Rs times the integral of C(V) / (1 - V)
    base, source_resistance = 10 * FEMTOFARAD, 2 * KILOHM
    curve = Charge(charge=lambda v: base * (v + 0.3 * v * v), capacitance=lambda v: base * (1 + 0.6 * v))
    source = Source(t0=0.0, ramp=0.0, drive=Drive(source_resistance, math.inf), vdd=VDD)
    result = sink_waveforms(Network("moscap", ["drive"]), source, [0], charges={0: [curve]})

    def time_to(level):
        return source_resistance * base * (-0.6 * level - 1.6 * math.log(1 - level))
    delay, slew = result.sinks[0]
    print(f"\ndelay {delay / PICOSECOND:.5f} against {time_to(0.5) / PICOSECOND:.5f} ps "
          f"({(delay / time_to(0.5) - 1) * 100:+.5f} %), slew {slew / PICOSECOND:.5f} against "
          f"{(time_to(0.8) - time_to(0.2)) / PICOSECOND:.5f} ps ({(slew / (time_to(0.8) - time_to(0.2)) - 1) * 100:+.5f} %)")
    assert delay == approx(time_to(0.5), rel=1e-3)
    assert slew == approx(time_to(0.8) - time_to(0.2), rel=1e-3)


def test_garbled_charge_curve_fails():
    curve = Charge(charge=lambda v: math.nan, capacitance=lambda v: 1 * FEMTOFARAD)
    with pytest.raises(NetError, match="charge balance has not converged"):
        sink_waveforms(Network("garbled", ["drive"]), GOOD, [0], charges={0: [curve]})
    print("\na charge curve that gives NaN fails")


def test_sink_order_does_not_change_results():
    network = ladder()
    source = Source(t0=0.0, ramp=20 * PICOSECOND, drive=arc().drive, vdd=VDD)
    forward = sink_waveforms(network, source, [1, 3])
    backward = sink_waveforms(network, source, [3, 1])
    print(f"\n{forward.sinks} and {backward.sinks}")
    assert forward.sinks[1][0] < forward.sinks[3][0]
    assert forward.sinks == backward.sinks
    assert forward.steps == backward.steps


def test_charge_with_the_system_given_equals_charge_without():
    # Ceff's iteration reduces the net once and passes it in; the charge must be the one of a fresh reduction
    source = Source(t0=0.0, ramp=20 * PICOSECOND, drive=arc().drive, vdd=VDD)
    network = heavy_network()
    fresh = charge_at_half(network, source, 1000)
    given = charge_at_half(network, source, 1000, system=reduce(network, {}))
    print(f"\ncharge at 50 % {fresh / FEMTOFARAD:.5f} fF per unit swing")
    assert given == fresh
    assert 0 < fresh < network.total_capacitance


# Ceff of the whole net by charge matching

@functools.cache
def settled_t3(edge):
    """The T3 net's Ceff for one input edge, and the charge per unit swing of every balance that the search
    evaluated, settled once per session."""
    driver, network = arc(edge=edge), t3_network()
    taken = []
    original = integrate_module.charge_at_half

    def recorded(*arguments, **options):
        charge = original(*arguments, **options)
        taken.append(charge / 0.5)
        return charge
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(integrate_module, "charge_at_half", recorded)
        settled = effective_capacitance(driver, T3_SLEW, pi_of(network), network, "t3")
    return driver, network, settled, taken


@pytest.mark.parametrize("edge", EDGES)
def test_t3_ceff_against_radau_charge(edge):
    # Integrate the whole net behind the settled source afresh and take the charge at the driver's 50 %
    driver, network, settled, _ = settled_t3(edge)
    far_share = far_share_at_driver_half(settled.source, 30 * KILOHM, 50 * FEMTOFARAD)
    charged = 50 * FEMTOFARAD * far_share / 0.5
    low, high = driver.load_range
    print(f"\noutput {driver.output_edge}: Ceff {settled.ceff / FEMTOFARAD:.5f} fF after {settled.steps} evaluations, "
          f"Radau {charged / FEMTOFARAD:.5f} fF ({(settled.ceff / charged - 1) * 100:+.4f} %)")
    assert low < settled.ceff < high
    assert settled.source.load == settled.ceff
    assert settled.ceff == approx(charged, rel=2e-3)


@pytest.mark.parametrize("edge", EDGES)
def test_heavy_net_ceff_against_radau_charge(edge):
    # A near capacitor that takes half the swing by the driver's 50 %, and a far one behind 1 kohm
    driver, network = arc(edge=edge), heavy_network()
    settled = effective_capacitance(driver, T3_SLEW, pi_of(network), network, "heavy")
    far_share = far_share_at_driver_half(settled.source, HEAVY_PI.resistance, HEAVY_PI.far, HEAVY_PI.near)
    charged = (HEAVY_PI.near * 0.5 + HEAVY_PI.far * far_share) / 0.5
    print(f"\noutput {driver.output_edge}: Ceff {settled.ceff / FEMTOFARAD:.5f} fF after {settled.steps} evaluations, "
          f"Radau {charged / FEMTOFARAD:.5f} fF ({(settled.ceff / charged - 1) * 100:+.4f} %)")
    assert HEAVY_PI.near < settled.ceff < HEAVY_PI.total
    assert settled.ceff == approx(charged, rel=2e-3)


@pytest.mark.parametrize("edge", EDGES)
def test_first_charge_step_from_the_total_holds(edge):
    # Check the first step against Radau on the net behind the source fitted at the total
    driver, network, settled, taken = settled_t3(edge)
    far_share = far_share_at_driver_half(fit(driver, T3_SLEW, network.total_capacitance), 30 * KILOHM,
                                         50 * FEMTOFARAD)
    first = 50 * FEMTOFARAD * far_share / 0.5
    low, high = driver.load_range
    print(f"\noutput {driver.output_edge}: charges "
          f"{', '.join(f'{value / FEMTOFARAD:.4f}' for value in taken)} fF; first "
          f"{(taken[0] / first - 1) * 100:+.4f} % against Radau")
    assert len(taken) == settled.steps
    assert taken[-1] == approx(settled.ceff, rel=1e-3)
    assert all(low < value <= high for value in taken)
    assert taken[0] == approx(first, rel=2e-3)


def test_ceff_fails_one_step_short():
    # The T3 net takes several evaluations of the balance from its total capacitance
    driver, network, settled, _ = settled_t3("rise")
    pi = pi_of(network)
    print(f"\nCeff {settled.ceff!r} F after {settled.steps} evaluations")
    assert settled.steps >= 3
    with pytest.raises(NetError, match=f"t3: Ceff of the whole net has not settled within 0.1 % "
                                       f"after {settled.steps - 1} evaluations"):
        effective_capacitance(driver, T3_SLEW, pi, network, "t3", max_evaluations=settled.steps - 1)
    assert effective_capacitance(driver, T3_SLEW, pi, network, "t3", max_evaluations=settled.steps) == settled


@pytest.mark.parametrize("edge", EDGES)
def test_resistor_straight_at_driver(edge):
    # Finding T3: 30 kohm straight at the driver output into 50 fF, through the same steps as a stage
    driver, network, settled, _ = settled_t3(edge)
    pi = pi_of(network)
    waveforms = sink_waveforms(network, settled.source, ["far"])
    delay, slew = waveforms.sinks["far"]
    low, high = driver.load_range
    print(f"\noutput {driver.output_edge}: near {pi.near!r} F, Ceff {settled.ceff / FEMTOFARAD:.4f} fF after "
          f"{settled.steps} evaluations, ramp {settled.source.ramp / PICOSECOND:.2f} ps, sink delay "
          f"{delay / PICOSECOND:.2f} ps, slew {slew / PICOSECOND:.2f} ps")
    assert pi.near == 0.0
    assert low < settled.ceff <= high and settled.ceff < 1 * FEMTOFARAD

    # Hold the sink above R C alone and below 1.5 times it, which leaves room for the drive and the driver's delay
    rc = 30 * KILOHM * 50 * FEMTOFARAD
    assert math.log(2) * rc < delay < math.log(2) * rc * 1.5
    assert math.log(4) * rc < slew < math.log(4) * rc * 1.5


@pytest.mark.parametrize("step", [1 + 1e-4, 1 - 1e-4], ids=["past", "inside"])
def test_thirty_kilohm_net_beside_max_capacitance_settles_inside(step):
    # The bracket ends at the last index, and the resistor hides nearly all of the charge from the driver
    driver = arc()
    network = t3_network(far=driver.max_capacitance * step)
    low, high = driver.load_range
    settled = effective_capacitance(driver, T3_SLEW, pi_of(network), network, "t3")
    print(f"\noutput {driver.output_edge}: total {network.total_capacitance / FEMTOFARAD:.4f} fF against "
          f"max_capacitance {driver.max_capacitance / FEMTOFARAD:g} fF; Ceff {settled.ceff / FEMTOFARAD:.4f} fF "
          f"after {settled.steps} evaluations")
    assert driver.max_capacitance == high
    assert (network.total_capacitance > driver.max_capacitance) == (step > 1)
    assert low < settled.ceff < high


# Two-pole and slew metrics

def test_two_pole_of_one_section_is_its_pole():
    # m1 = -tau, m2 = tau^2, m3 = -tau^3 makes the two-pole fit singular, and one pole is then exact
    tau, slew = 40 * PICOSECOND, 30 * PICOSECOND
    delay, sink_slew, method = two_pole(-tau, tau ** 2, -tau ** 3, 0.0, slew)
    length = slew / 0.6
    low, mid, high = (first_time(lambda t: ramp_through_pole(t, -length / 2, length, tau), -length / 2,
                                 length + 10 * tau, level) for level in LEVELS)
    print(f"\n{method}: delay {delay / PICOSECOND:.5f} against {mid / PICOSECOND:.5f} ps")
    assert method == "one-pole"
    assert delay == approx(mid, rel=1e-6)
    assert sink_slew == approx(high - low, rel=1e-6)


def test_two_pole_on_ladder_against_integration():
    network = ladder()
    result = moments(network)
    # A source of 1 mohm puts the ramp at the driver node itself
    source = Source(t0=-25 * PICOSECOND, ramp=50 * PICOSECOND, drive=Drive(1e-3, math.inf), vdd=VDD)
    waveforms = sink_waveforms(network, source, [0, 3])
    driver_delay, driver_slew = waveforms.sinks[0]
    delay, slew, method = two_pole(*result.m[:, 3], driver_delay, driver_slew)
    print(f"\n{method}: delay {delay / PICOSECOND:.4f} against {waveforms.sinks[3][0] / PICOSECOND:.4f} ps, "
          f"slew {slew / PICOSECOND:.4f} against {waveforms.sinks[3][1] / PICOSECOND:.4f} ps")
    assert method == "two-pole"
    assert delay == approx(waveforms.sinks[3][0], rel=1e-2)
    assert slew == approx(waveforms.sinks[3][1], rel=1e-2)


def test_two_pole_falls_back_on_complex_poles():
    # b1 = 0.75, b2 = 0.15 (units of 10 ps), so b1^2 < 4 b2
    unit = 10 * PICOSECOND
    delay, slew, method = two_pole(-unit, 0.6 * unit ** 2, -0.3 * unit ** 3, 0.0, 30 * PICOSECOND)
    print(f"\n{method}: {delay!r}, {slew!r}")
    assert method == "one-pole"
    assert 0 < delay < 2 * unit and slew > 30 * PICOSECOND


def test_slew_metrics():
    tau = 40 * PICOSECOND
    print(f"\nstep slews of one pole: {elmore_step_slew(-tau)!r} and {d2m_step_slew(-tau, tau ** 2)!r}")
    assert elmore_step_slew(-tau) == approx(math.log(4) * tau, rel=1e-15)
    assert d2m_step_slew(-tau, tau ** 2) == approx(math.log(4) * tau, rel=1e-15)
    assert peri_slew(3 * PICOSECOND, 4 * PICOSECOND) == approx(5 * PICOSECOND, rel=1e-15)
    assert peri_slew(4 * PICOSECOND, 3 * PICOSECOND) == approx(5 * PICOSECOND, rel=1e-15)


# Limits of the tables and of the integrator

def test_input_slew_past_the_table_raises():
    driver = arc()
    low, high = driver.slew_range
    lumped = Network("lumped", ["drive"], [], [(0, None, OFF_GRID_LOAD)])
    effective_capacitance(driver, high * (1 - 1e-9), HEAVY_PI, heavy_network(), "inside")
    effective_capacitance(driver, low * (1 + 1e-9), pi_of(lumped), lumped, "inside")
    for slew in (high * (1 + 1e-9), low * (1 - 1e-9)):
        with pytest.raises(OutOfTable, match="past: input slew"):
            effective_capacitance(driver, slew, HEAVY_PI, heavy_network(), "past")
        with pytest.raises(OutOfTable, match="past: input slew"):
            effective_capacitance(driver, slew, pi_of(lumped), lumped, "past")
    print(f"\nslews just past {low:.6g} and {high:.6g} s raise OutOfTable")


def test_ceff_past_the_table_raises():
    driver = arc()
    _, high = driver.load_range
    inside = Network("inside", ["drive"], [], [(0, None, high * (1 - 1e-9))])
    assert effective_capacitance(driver, OFF_GRID_SLEW, pi_of(inside), inside, "inside").ceff == high * (1 - 1e-9)

    # Take a lumped load just past the last index, and a net behind 10 ohm whose balance is unmet at it
    lumped = Network("past", ["drive"], [], [(0, None, high * (1 + 1e-9))])
    with pytest.raises(OutOfTable, match="past: load"):
        effective_capacitance(driver, OFF_GRID_SLEW, pi_of(lumped), lumped, "past")
    network = section(10.0, high / 2 * 1.01, near=high / 2)
    with pytest.raises(OutOfTable, match=f"past: Ceff lies past the table of {driver.cell}: at its last load"):
        effective_capacitance(driver, OFF_GRID_SLEW, pi_of(network), network, "past")

    # End the bracket of a net above the table behind 1 kohm at the last index, where its Ceff settles inside
    behind = section(1 * KILOHM, high / 2 * (1 + 1e-8), near=high / 2)
    settled = effective_capacitance(driver, OFF_GRID_SLEW, pi_of(behind), behind, "behind")
    print(f"\nCeff just past {high:.6g} F raises OutOfTable; {behind.total_capacitance:.10g} F behind 1 kohm "
          f"settles at {settled.ceff:.6g} F after {settled.steps} evaluations")
    assert settled.ceff < high < behind.total_capacitance


def test_window_extends_by_count(monkeypatch):
    network = ladder()
    source = Source(t0=0.0, ramp=0.0, drive=arc().drive, vdd=VDD)
    reference_run = sink_waveforms(network, source, [3])

    # Open the window at 0.4 Elmore delays, which takes extensions
    monkeypatch.setattr(integrate_module, "STOP_ELMORE", 0.4)
    opened = 0.4 * elmore_with_source(network, source, reduce(network, {}), [3])[0]
    extended = sink_waveforms(network, source, [3])
    print(f"\nwindow {reference_run.window:.4g} s as opened at 5 Elmore delays, {extended.window:.4g} s from "
          f"{opened:.4g} s")
    assert any(extended.window == approx(opened * 2 ** count, rel=1e-12) for count in range(1, 5))
    assert extended.sinks[3] == approx(reference_run.sinks[3], rel=1e-3)

    # Open it too short for every extension, for the waveforms and for the charge
    monkeypatch.setattr(integrate_module, "STOP_ELMORE", 1e-4)
    with pytest.raises(NetError, match="after 4 extensions"):
        sink_waveforms(network, source, [3])
    with pytest.raises(NetError, match="after 4 extensions"):
        charge_at_half(network, source, 200)


# Bad inputs

BAD_NETWORKS = [
    (Network("bad", ["a", "b"], [(0, 1, -1.0)], [(1, None, 1e-15)]), "not a positive finite value"),
    (Network("bad", ["a", "b"], [(0, 1, 1e3)], [(1, None, math.nan)]), "not a positive finite value"),
    (Network("bad", ["a", "b"], [(0, 1, 1e3)], [(2, None, 1e-15)]), "not in the network"),
    (Network("bad", ["a", "b"], [(0, 1, 1e3)], []), "no capacitance"),
    (Network("bad", ["a", "b", "c"], [(0, 1, 1e3)], [(2, None, 1e-15)]), "c has no DC path"),
    (Network("bad", [], [], []), "no nodes"),
]
BAD_NETWORK_IDS = ["negative resistor", "NaN capacitor", "unknown node", "no capacitance", "floating node", "empty"]


@pytest.mark.parametrize("network, message", BAD_NETWORKS, ids=BAD_NETWORK_IDS)
def test_bad_network_raises(network, message):
    for call in (lambda: moments(network), lambda: reduce(network, {}), lambda: sink_waveforms(network, GOOD, [0]),
                 lambda: charge_at_half(network, GOOD, 100),
                 lambda: effective_capacitance(arc(), OFF_GRID_SLEW, HEAVY_PI, network, "bad")):
        with pytest.raises(NetError, match=message):
            call()
    print(f"\n{message}: moments, reduce, sink_waveforms, charge_at_half and effective_capacitance raise")


@pytest.mark.parametrize("y1, y2, y3", [
    (0.0, 0.0, 0.0), (-1e-15, 0.0, 0.0), (math.nan, -1e-27, 1e-39), (1e-15, 1e-27, 1e-39),
    (1e-15, -1e-27, 0.0), (1e-15, -1e-27, 1e-40),
], ids=["zero", "negative", "NaN", "positive y2", "y3 zero alone", "far above total"])
def test_bad_pi_input_raises(y1, y2, y3):
    with pytest.raises(NetError, match="pi model") as failure:
        pi_model(y1, y2, y3)
    print(f"\n{failure.value}")


@pytest.mark.parametrize("pi, message", [
    (Pi(near=-1e-15, resistance=1e3, far=1e-14), "near"),
    (Pi(near=1e-15, resistance=math.nan, far=1e-14), "resistance"),
    (Pi(near=0.0, resistance=0.0, far=0.0), "no capacitance"),
    (Pi(near=1e-15, resistance=0.0, far=1e-14), "far capacitor"),
    ("not a pi", "is not a pi model"),
], ids=["negative near", "NaN resistance", "empty", "far without resistance", "not a pi"])
def test_bad_ceff_input_raises(pi, message):
    with pytest.raises(NetError, match=message) as failure:
        effective_capacitance(arc(), OFF_GRID_SLEW, pi, heavy_network(), "bad")
    print(f"\n{failure.value}")


@pytest.mark.parametrize("count", [0, -1, 2.5, None, True])
def test_bad_ceff_step_limit_raises(count):
    with pytest.raises(NetError, match="max_evaluations") as failure:
        effective_capacitance(arc(), OFF_GRID_SLEW, HEAVY_PI, heavy_network(), "bad", max_evaluations=count)
    print(f"\n{failure.value}")


# Refuse every load but zero and positive ones, since zero is fitted through the drive's transfer curve
@pytest.mark.parametrize("load", [-1e-15, math.nan, math.inf, None])
def test_bad_load_raises(load):
    with pytest.raises(NetError, match="not zero or a positive capacitance") as failure:
        fit(arc(), OFF_GRID_SLEW, load)
    print(f"\n{failure.value}")
    with pytest.raises(NetError, match="not zero or a positive capacitance"):
        lumped_crossings(GOOD, load)


@pytest.mark.parametrize("steps", [0, -5, 2.5, None])
def test_bad_lumped_step_count_raises(steps):
    with pytest.raises(NetError, match="not a positive count") as failure:
        lumped_crossings(GOOD, OFF_GRID_LOAD, steps)
    print(f"\n{failure.value}")


def test_bad_fit_request_raises():
    with pytest.raises(OutOfTable):
        fit(arc(), math.nan, OFF_GRID_LOAD)
    undriven = dataclasses.replace(arc(), drive=None)
    with pytest.raises(NetError, match="has no drive surface"):
        fit(undriven, OFF_GRID_SLEW, OFF_GRID_LOAD)
    print("\na NaN slew and an arc without a drive surface fail")


@pytest.mark.parametrize("change, message", [
    ({"t0": math.nan}, "not finite"), ({"ramp": math.inf}, "not finite"),
    ({"ramp": -1e-12}, "must be zero or more and positive"), ({"vdd": 0.0}, "must be zero or more and positive"),
])
def test_bad_source_raises(change, message):
    source = dataclasses.replace(GOOD, **change)
    for call in (lambda: sink_waveforms(ladder(), source, [3]), lambda: charge_at_half(ladder(), source, 100)):
        with pytest.raises(NetError, match=message) as failure:
            call()
    print(f"\n{failure.value}")


@pytest.mark.parametrize("arguments", [
    (math.nan, 1e-22, -1e-33, 0.0, 1e-11), (1e-11, 1e-22, -1e-33, 0.0, 1e-11),
    (-1e-11, 1e-22, -1e-33, 0.0, -1e-11), (-1e-11, 1e-22, -1e-33, 0.0, 0.0), (-1e-11, 0.0, 0.0, 0.0, 1e-11),
], ids=["NaN", "positive m1", "negative slew", "zero slew", "m2 zero alone"])
def test_bad_two_pole_input_raises(arguments):
    with pytest.raises(NetError, match="two-pole") as failure:
        two_pole(*arguments)
    print(f"\n{failure.value}")


def test_bad_metric_input_raises():
    for call in (lambda: elmore(math.nan), lambda: elmore(1e-12), lambda: d2m(-1e-12, -1e-24),
                 lambda: d2m(-1e-12, 0.0), lambda: peri_slew(-1e-12, 1e-12), lambda: peri_slew(1e-12, math.nan),
                 lambda: elmore_step_slew(1e-12), lambda: d2m_step_slew(-1e-12, 0.1e-24)):
        with pytest.raises(NetError):
            call()
    print("\nElmore, D2M, PERI and step slews refuse NaN, wrong signs and negative slews")


def test_reduce_keeps_a_driver_node_without_capacitance():
    # The T3 net holds nothing at the driver node, where the source's element still has to sit
    network = t3_network()
    system = reduce(network, {})
    print(f"\n{network}\nkept {system.kept}")
    assert network.capacitors == [(1, None, 50 * FEMTOFARAD)]
    assert list(system.kept) == [0, 1]
