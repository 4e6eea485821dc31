# Stage integrator tests

import dataclasses
import functools
import math
import re
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq
from scipy.sparse.linalg import splu

from test_net_method import (FEMTOFARAD, GOOD, KILOHM, PICOSECOND, VDD, approx, arc, first_time, heavy_network, ladder,
                             section)
from toric import kit
from toric.net.mna import matrices
from toric.net.network import NetError, Network
from toric.net.stagefile import read_stage
from toric.stage import integrate as integrate_module
from toric.stage.ceff import TOLERANCE as CEFF_TOLERANCE
from toric.stage.delay import compute
from toric.stage.integrate import (SETTLE_FLOOR, SETTLE_SHARE, START_TOLERANCE, Charge, LinearStepper, Stepper,
                                   charge_at_half, crossing_time, elmore_with_source, level_time, march, reduce,
                                   sink_waveforms, unsettled, with_own)
from toric.stage.source import Drive, Source, ramp_response
from toric.verify import stage_speed

V2_STAGE = Path(__file__).parent / "fixtures" / "solver" / "v2_two_sinks.toml"
LEVELS = (0.2, 0.5, 0.8)

# Steps just inside and just past a limit
INSIDE = 1 - 1e-9
PAST = 1 + 1e-9


def delay_and_slew(function, start, stop):
    low, middle, high = (first_time(function, start, stop, level) for level in LEVELS)
    return middle, high - low


# One RC section against its closed form

@pytest.mark.parametrize("source_resistance", [4.5 * KILOHM, 2.3 * KILOHM])
def test_one_section_converges_on_the_closed_form(source_resistance):
    # The far node is one pole behind the ramp, and the driver node, which holds no charge, divides the ramp
    # and the far node between the two resistors
    resistance, far = 1 * KILOHM, 100 * FEMTOFARAD
    source = Source(t0=-15 * PICOSECOND, ramp=30 * PICOSECOND, drive=Drive(source_resistance, math.inf), vdd=VDD)
    tau = (source_resistance + resistance) * far
    stop = source.t0 + source.ramp + 10 * tau

    def far_voltage(t):
        return ramp_response(source.ramp / tau, (np.asarray(t) - source.t0) / tau)

    def drive_voltage(t):
        ramp = np.clip((np.asarray(t) - source.t0) / source.ramp, 0.0, 1.0)
        return (resistance * ramp + source_resistance * far_voltage(t)) / (resistance + source_resistance)
    expected = {"far": delay_and_slew(far_voltage, source.t0, stop),
                "drive": delay_and_slew(drive_voltage, source.t0, stop)}

    # Integrate from a loose and from a tight starting tolerance
    errors = {}
    for start in (1e-3, 1e-6):
        result = sink_waveforms(section(resistance, far), source, ["far", "drive"], tolerance=start)
        for node in ("far", "drive"):
            for figure, value, exact in zip(("delay", "slew"), result.sinks[node], expected[node]):
                errors[start, node, figure] = abs(value / exact - 1)
        print(f"\nRs {source_resistance:g}, from {start:g}: settled at {result.tolerance:.3g} after "
              f"{result.tightenings} tightenings, {result.steps} steps; " +
              ", ".join(f"{node} {figure} {errors[start, node, figure] * 100:.5f} %"
                        for node in ("far", "drive") for figure in ("delay", "slew")), end="")

    # Hold the loose run to the settle share and the tight one to a tenth of it, each figure closer
    for node in ("far", "drive"):
        for figure in ("delay", "slew"):
            assert errors[1e-3, node, figure] < SETTLE_SHARE
            assert errors[1e-6, node, figure] < SETTLE_SHARE / 10
            assert errors[1e-6, node, figure] < errors[1e-3, node, figure]


def test_step_input_against_the_closed_form():
    # A ramp of zero is a step at t0
    resistance, far, source_resistance = 1 * KILOHM, 100 * FEMTOFARAD, 2.3 * KILOHM
    source = Source(t0=5 * PICOSECOND, ramp=0.0, drive=Drive(source_resistance, math.inf), vdd=VDD)
    tau = (source_resistance + resistance) * far
    expected = delay_and_slew(lambda t: ramp_response(0.0, (np.asarray(t) - source.t0) / tau), source.t0,
                              source.t0 + 10 * tau)
    result = sink_waveforms(section(resistance, far), source, ["far"])
    delay, slew = result.sinks["far"]
    print(f"\nstep: delay {(delay / expected[0] - 1) * 100:+.5f} %, slew {(slew / expected[1] - 1) * 100:+.5f} % "
          f"against the closed form, {result.steps} steps at {result.tolerance:.3g}")
    assert delay == approx(expected[0], rel=SETTLE_SHARE)
    assert slew == approx(expected[1], rel=SETTLE_SHARE)


# Finding V2's two-sink tree

@functools.cache
def v2_result():
    started = time.perf_counter()
    result = compute(read_stage(V2_STAGE), kit.corner("tt_025C_1v80"))
    return result, time.perf_counter() - started


def v2_waveforms():
    result, _ = v2_result()
    indices = [result.network.index(row.node) for row in result.rows]
    started = time.perf_counter()
    waves = sink_waveforms(result.network, result.source, indices)
    return result, indices, waves, time.perf_counter() - started


def test_v2_tree_settles():
    result, seconds = v2_result()
    _, _, waves, integration = v2_waveforms()
    print(f"\nfinding V2's tree: stage computed in {seconds * 1e3:.0f} ms, of which the integration takes "
          f"{integration * 1e3:.0f} ms ({waves.tightenings} tightenings to {waves.tolerance:.3g}, {waves.steps} "
          f"steps, {waves.rejected} taken again); Ceff {result.ceff / FEMTOFARAD:.3f} fF, ramp "
          f"{result.source.ramp / PICOSECOND:.2f} ps")
    for row in result.rows:
        print(f"{row.node}: delay {row.toric.delay / PICOSECOND:.3f} ps, slew {row.toric.slew / PICOSECOND:.3f} ps")
    near, far = (next(row for row in result.rows if row.node == name) for name in ("near", "far"))

    # Hold the two sinks to the scales of finding V2: tens of ps at the near sink and tens of ns at the far one
    assert near.toric.slew < 50 * PICOSECOND
    assert 20e-9 < far.toric.slew < 60e-9
    assert 1 <= waves.tightenings <= integrate_module.MAX_TIGHTENINGS


def test_v2_tree_steps_grow_and_meet_the_ramp_end():
    result, _, waves, _ = v2_waveforms()
    steps = np.diff(waves.time)
    print(f"\nsteps from {steps.min() / PICOSECOND:.4g} ps to {steps.max() / PICOSECOND:.4g} ps, "
          f"ratio {steps.max() / steps.min():.3g}")
    assert steps.max() / steps.min() >= 2 ** 10
    assert waves.time[0] == result.source.t0
    assert np.any(waves.time == result.source.t0 + result.source.ramp)


def radau_crossings(system, source, index, stop):
    """Delay and slew of one kept node from Radau on the reduced system, with the driver's own capacitance at
    the driver node where its model has one; without it the driver node holds no charge and is solved at
    each time."""
    system = with_own(system, source)
    capacitance, conductance = system.capacitance, system.conductance
    assert not system.charges
    held = bool(capacitance[0, 0])
    if not held:
        assert not capacitance[0].any()

    def level(t):
        return min(max((t - source.t0) / source.ramp, 0.0), 1.0)

    def driver(t, rest):
        return brentq(lambda v: source.current(level(t), v) - conductance[0, 0] * v - conductance[0, 1:] @ rest,
                      -1.0, 2.0, xtol=1e-16, rtol=1e-15)

    def right(t, state):
        if held:
            flow = -(conductance @ state)
            flow[0] += source.current(level(t), state[0])
            return np.linalg.solve(capacitance, flow)
        whole = np.concatenate([[driver(t, state)], state])
        return np.linalg.solve(capacitance[1:, 1:], -(conductance @ whole)[1:])

    # Integrate between the corners of the source, so that no step straddles one
    shares = sorted(set(getattr(source.drive, "times", ())) | {0.0, 1.0})
    corners = [source.t0 + share * source.ramp for share in shares] + [stop]
    solutions, start = [], np.zeros(len(system.kept) - (0 if held else 1))
    for begin, end in zip(corners, corners[1:]):
        solution = solve_ivp(right, (begin, end), start, method="Radau", rtol=1e-11, atol=1e-15, dense_output=True)
        assert solution.success, solution.message
        solutions.append(solution)
        start = solution.y[:, -1]
    place = int(np.flatnonzero(system.kept == index)[0]) - (0 if held else 1)

    def voltage(times):
        times = np.atleast_1d(times)
        values = [next(s for s in solutions if s.t[0] <= t <= s.t[-1]).sol(t)[place] for t in times]
        return np.array(values) if len(values) > 1 else values[0]
    return delay_and_slew(voltage, source.t0, stop)


def test_v2_tree_against_radau():
    result, indices, waves, _ = v2_waveforms()
    system = reduce(result.network, {})
    for row, index in zip(result.rows, indices):
        started = time.perf_counter()
        expected = radau_crossings(system, result.source, index, result.source.t0 + waves.window)
        delay, slew = waves.sinks[index]
        print(f"\n{row.node}: delay {delay / PICOSECOND:.4f} against {expected[0] / PICOSECOND:.4f} ps "
              f"({(delay / expected[0] - 1) * 100:+.5f} %), slew {slew / PICOSECOND:.4f} against "
              f"{expected[1] / PICOSECOND:.4f} ps ({(slew / expected[1] - 1) * 100:+.5f} %), Radau in "
              f"{time.perf_counter() - started:.1f} s", end="")
        assert delay == approx(expected[0], rel=SETTLE_SHARE)
        assert slew == approx(expected[1], rel=SETTLE_SHARE)


# Tightening by count

def ladder_source():
    return Source(t0=0.0, ramp=20 * PICOSECOND, drive=arc().drive, vdd=VDD)


def test_integration_fails_one_tightening_short():
    settled = sink_waveforms(ladder(), ladder_source(), [3])
    print(f"\nsettled after {settled.tightenings} tightenings at {settled.tolerance:.3g}, {settled.steps} steps")
    assert settled.tightenings >= 2
    with pytest.raises(NetError, match=rf"^ladder: the (delay|slew) of sink n3 still moves by [0-9.e+-]+ ps after "
                                       rf"{settled.tightenings - 1} tightenings"):
        sink_waveforms(ladder(), ladder_source(), [3], max_tightenings=settled.tightenings - 1)
    again = sink_waveforms(ladder(), ladder_source(), [3], max_tightenings=settled.tightenings)
    assert again.sinks == settled.sinks


@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_net_that_keeps_moving_fails_after_four_tightenings(monkeypatch, figure):
    # Stand in for the integration with one whose figure moves by 1 % at every tolerance
    original = integrate_module.run
    taken = []

    def moving(*arguments):
        result = original(*arguments)
        delay, slew = result.sinks[3]
        share = 1 + 0.01 * len(taken)
        figures = (delay * share, slew) if figure == "delay" else (delay, slew * share)
        taken.append((arguments[6], figures))
        return dataclasses.replace(result, sinks={3: figures})
    monkeypatch.setattr(integrate_module, "run", moving)
    with pytest.raises(NetError) as failure:
        sink_waveforms(ladder(), ladder_source(), [3])
    print(f"\n{failure.value}")

    # Name the net, the sink, the figure and its last move
    position = 0 if figure == "delay" else 1
    last_move = abs(taken[-1][1][position] - taken[-2][1][position])
    match = re.fullmatch(rf"ladder: the {figure} of sink n3 still moves by ([0-9.e+-]+) ps after 4 tightenings "
                         r"of the tolerance to .*", str(failure.value))
    assert match
    assert float(match.group(1)) == approx(last_move / PICOSECOND, rel=1e-3)
    assert [tolerance for tolerance, _ in taken] == [START_TOLERANCE / 4 ** count for count in range(5)]


# The settle rule

@pytest.mark.parametrize("position", [0, 1], ids=["delay", "slew"])
@pytest.mark.parametrize("value, limit", [(100 * PICOSECOND, SETTLE_SHARE * 100 * PICOSECOND),
                                          (10 * PICOSECOND, SETTLE_FLOOR)], ids=["share", "floor"])
@pytest.mark.parametrize("step, settles", [(INSIDE, True), (PAST, False)], ids=["inside", "past"])
def test_settle_rule_either_side_of_its_limit(position, value, limit, step, settles):
    # The other figure stays put, so only the one under test can hold the stage back
    current = {3: (value, value)}
    moved = list(current[3])
    moved[position] += limit * step
    found = unsettled({3: tuple(moved)}, current)
    print(f"\nmove {limit * step!r} s against a limit of {limit!r} s: {found}")
    assert limit == max(SETTLE_SHARE * value, SETTLE_FLOOR)
    if settles:
        assert found == []
    else:
        assert [(node, figure) for _, node, figure, _ in found] == [(3, ("delay", "slew")[position])]


def test_settle_rule_judges_each_figure_on_its_own():
    # A delay move of 0.02 ps is small beside a slew of 100 ps, but past the delay's own limit
    current = {3: (1 * PICOSECOND, 100 * PICOSECOND)}
    found = unsettled({3: (1.02 * PICOSECOND, 100 * PICOSECOND)}, current)
    print(f"\n{found}")
    assert [(node, figure) for _, node, figure, _ in found] == [(3, "delay")]


@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)], ids=["first larger", "second larger"])
def test_settle_rule_takes_the_larger_move_of_two_sinks_in_either_order(first, second):
    # Moves in units of each figure's own limit, on sinks of unequal size
    current = {1: (200 * PICOSECOND, 100 * PICOSECOND), 3: (20 * PICOSECOND, 30 * PICOSECOND)}
    limits = {node: max(SETTLE_SHARE * current[node][0], SETTLE_FLOOR) for node in current}
    previous = {1: (current[1][0] + first * limits[1], current[1][1]),
                3: (current[3][0] + second * limits[3], current[3][1])}
    for order in (lambda items: items, lambda items: items[::-1]):
        found = unsettled(dict(order(list(previous.items()))), dict(order(list(current.items()))))
        print(f"\n{found}", end="")
        assert [node for _, node, _, _ in found] == ([1, 3] if first > second else [3, 1])
        assert found[0][0] == approx(max(first, second), rel=1e-9)


def test_settle_rule_takes_a_missing_figure_as_moving():
    found = unsettled({3: (math.nan, 1e-11)}, {3: (1e-11, 1e-11)})
    assert [(node, figure) for _, node, figure, _ in found] == [(3, "delay")]


# Crossings

def test_crossing_of_a_quadratic_is_exact():
    times = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
    voltages = (times / 7.0) ** 2
    for level in LEVELS:
        found = crossing_time(times, voltages, level)
        print(f"\nlevel {level}: {found!r} against {7.0 * math.sqrt(level)!r}", end="")
        assert found == approx(7.0 * math.sqrt(level), rel=1e-12)


def test_crossing_error_falls_with_the_cube_of_the_step():
    # Take the worst of many levels on uneven samples of one pole, beside linear interpolation, whose
    # error falls with the square
    levels = np.linspace(0.1, 0.9, 81)
    errors, linear = [], []
    for count in (40, 80, 160):
        times = np.linspace(0.0, 4.0, count + 1) ** 1.5 / 2
        voltages = -np.expm1(-times)
        errors.append(max(abs(crossing_time(times, voltages, level) + math.log1p(-level)) for level in levels))
        linear.append(max(abs(level_time(times, voltages, level) + math.log1p(-level)) for level in levels))
        print(f"\n{count} samples: worst error {errors[-1]:.3g} of a time constant, linear {linear[-1]:.3g}", end="")
    assert errors[0] / errors[1] > 6 and errors[1] / errors[2] > 6
    assert all(error < line / 10 for error, line in zip(errors, linear))


def test_crossing_takes_no_sample_across_a_corner():
    # A ramp that ends at t = 1 and then rises three times as fast; the crossing lies just after the corner,
    # and the nearest sample before it is nearer than the one after
    times = np.array([0.0, 0.9, 1.0, 1.2, 1.6])
    voltages = np.where(times <= 1.0, 0.4 * times, 0.4 + 1.2 * (times - 1.0))
    exact = 1.0 + (0.5 - 0.4) / 1.2
    corner = crossing_time(times, voltages, 0.5, corners=(2,))
    across = crossing_time(times, voltages, 0.5)
    print(f"\n{corner!r} with the corner, {across!r} without, against {exact!r}")
    assert corner == approx(exact, rel=1e-12)
    assert across != approx(exact, rel=1e-6)


@pytest.mark.parametrize("voltages", [[0.0, 0.1, 0.3], [0.6, 0.7, 0.9]], ids=["never", "from the start"])
def test_crossing_outside_the_window_fails(voltages):
    with pytest.raises(NetError, match="no crossing of 0.5 inside the window"):
        crossing_time(np.array([0.0, 1.0, 2.0]), np.array(voltages), 0.5)
    print("\nno crossing inside the window fails")


# Bad requests

@pytest.mark.parametrize("nodes, options, message", [
    ([], {}, "no nodes"), (["n9"], {}, "node n9 is not in the network"), ([7], {}, "node 7 is not in the network"),
    ([3], {"tolerance": math.nan}, "tolerance nan is not a positive number"),
    ([3], {"tolerance": 0.0}, "tolerance 0.0 is not a positive number"),
    ([3], {"tolerance": -1e-3}, "tolerance -0.001 is not a positive number"),
    ([3], {"tolerance": math.inf}, "tolerance inf is not a positive number"),
    ([3], {"tolerance": "1e-3"}, "tolerance '1e-3' is not a positive number"),
    ([3], {"tolerance": True}, "tolerance True is not a positive number"),
    ([3], {"max_tightenings": 0}, "max_tightenings 0 is not a positive count"),
    ([3], {"max_tightenings": -1}, "max_tightenings -1 is not a positive count"),
    ([3], {"max_tightenings": 2.5}, "max_tightenings 2.5 is not a positive count"),
    ([3], {"max_tightenings": None}, "max_tightenings None is not a positive count"),
    ([3], {"max_tightenings": True}, "max_tightenings True is not a positive count"),
    ([3], {"charges": {1: ["not a charge"]}}, "is not a Charge"), ([3], {"charges": {9: []}}, "not in the network"),
], ids=["no nodes", "unknown name", "unknown index", "NaN tolerance", "zero tolerance", "negative tolerance",
        "infinite tolerance", "text tolerance", "boolean tolerance", "zero count", "negative count",
        "fractional count", "no count", "boolean count", "not a charge", "charge off the net"])
def test_bad_integration_request_raises(nodes, options, message):
    with pytest.raises(NetError, match=re.escape(message)) as failure:
        sink_waveforms(ladder(), GOOD, nodes, **options)
    print(f"\n{failure.value}")


def test_integration_of_a_non_source_raises():
    with pytest.raises(NetError, match="is not a source"):
        sink_waveforms(ladder(), "not a source", [3])
    print("\na source that is not a Source fails")


def test_lumped_node_settles():
    # One node and nothing else, as the driver model's check integrates it
    network = Network("lumped", ["driver"], [], [(0, None, 20 * FEMTOFARAD)], {"driver": 0})
    waves = sink_waveforms(network, Source(0.0, 30 * PICOSECOND, arc().drive, VDD), [0])
    print(f"\n{waves.sinks[0]}, {waves.steps} steps after {waves.tightenings} tightenings")
    assert waves.sinks[0][1] > 0


# Stage speed on given stage files

def test_stage_speed_refuses_a_missing_stage_file(tmp_path, capsys):
    missing = tmp_path / "missing.toml"
    assert stage_speed.main(["--stages", str(V2_STAGE), str(missing)]) == 1
    error = capsys.readouterr().err
    print(f"\n{error}", end="")
    assert f"stage speed: {missing}: stage file is missing" in error


def test_stage_speed_takes_a_set_or_stage_files_not_both(capsys):
    with pytest.raises(SystemExit) as failure:
        stage_speed.main(["--set", "tune", "--stages", str(V2_STAGE)])
    error = capsys.readouterr().err
    print(f"\n{error}", end="")
    assert failure.value.code == 2
    assert "not allowed with argument" in error


# Two-stage cells into a lumped load, where the driver node follows the surface's narrow transfer curve

@pytest.mark.parametrize("corner, cell, edge, load", [
    ("tt_025C_1v80", "sky130_fd_sc_hd__buf_8", "fall", 0.5 * FEMTOFARAD),
    ("ss_n40C_1v44", "sky130_fd_sc_hdll__buf_8", "rise", None),
], ids=["hd buf_8 at 0.5 fF", "hdll buf_8 at ss at its last load"])
def test_lumped_two_stage_cell_against_a_fine_uniform_march(corner, cell, edge, load):
    from toric.corners import liberty_path
    from toric.stage.driver import driver_arc
    from toric.stage.source import fit, lumped_crossings

    found = driver_arc(liberty_path(corner, cell, kit.ROOT / "libs"), cell, "A", edge)
    load = found.load_range[1] if load is None else load
    slew = 10 * PICOSECOND
    source = fit(found, slew, load)
    half, fine_slew = lumped_crossings(source, load, 200_000)
    network = Network(f"{cell} into {load / FEMTOFARAD:g} fF", ["driver"], [], [(0, None, load)], {"driver": 0})
    waves = sink_waveforms(network, source, [0])
    delay, integrated_slew = waves.sinks[0]
    print(f"\n{cell} input {edge} at {corner} into {load / FEMTOFARAD:g} fF: delay {delay / PICOSECOND:.3f} ps "
          f"against {(source.t0 + half) / PICOSECOND:.3f} ps, slew {integrated_slew / PICOSECOND:.3f} ps against "
          f"{fine_slew / PICOSECOND:.3f} ps from 200,000 uniform steps; {waves.steps} steps, "
          f"{waves.tightenings} tightenings")
    assert delay == approx(source.t0 + half, rel=2e-3)
    assert integrated_slew == approx(fine_slew, rel=2e-3)

    # Check the fit itself, whose grid is refined across the edge: the finely marched source has the table's figures
    print(f"table: delay {found.delay(slew, load) / PICOSECOND:.3f} ps, slew {found.slew(slew, load) / PICOSECOND:.3f} ps")
    assert source.t0 + half == approx(found.delay(slew, load), rel=2e-3)
    assert fine_slew == approx(found.slew(slew, load), rel=2e-3)


# The charge at the driver's 50 %, for Ceff

def linear_curve(farads):
    return Charge(charge=lambda v: farads * v, capacitance=lambda v: farads)


@pytest.mark.parametrize("charges", [{}, {2: [linear_curve(2 * FEMTOFARAD)]}], ids=["linear", "charge curve"])
def test_march_ends_on_the_first_sample_past_the_level(charges):
    network, source = ladder(), ladder_source()
    system = with_own(reduce(network, charges), source)
    whole = march(network, system, source, 200 * PICOSECOND, 400)
    cut = march(network, system, source, 200 * PICOSECOND, 400, until=0.5)
    count = len(cut[0])
    print(f"\n{count} of {len(whole[0])} samples, driver node {whole[2][count - 2, 0]:.4f} then "
          f"{whole[2][count - 1, 0]:.4f}")
    assert whole[2][count - 2, 0] < 0.5 <= whole[2][count - 1, 0]
    for part, full in zip(cut, whole):
        assert part == approx(full[:count], rel=1e-12)


@pytest.mark.parametrize("steps, counts", [(1, [1, 1]), (249, [249, 249]), (250, [250, 250]), (1003, [250, 1003]),
                                           (1004, [251, 1004]), (2000, [500, 2000])])
def test_coarse_pass_takes_a_quarter_of_the_steps_but_no_fewer_than_its_least(monkeypatch, steps, counts):
    taken = []
    original = integrate_module.march

    def recorded(network, system, source, window, count, until=None):
        taken.append(count)
        return original(network, system, source, window, count, until)
    monkeypatch.setattr(integrate_module, "march", recorded)
    charge_at_half(ladder(), ladder_source(), steps)
    print(f"\n{steps} steps: passes of {taken}")
    assert taken == counts


@pytest.mark.parametrize("case", ["ladder", "heavy", "v2"])
def test_coarse_pass_moves_the_charge_far_less_than_the_tolerance(monkeypatch, case):
    # A short ramp snaps both windows' steps onto one grid; V2's stage source does not
    if case == "v2":
        network, source = v2_result()[0].network, v2_result()[0].source
    else:
        network, source = (ladder() if case == "ladder" else heavy_network()), ladder_source()
    quick = charge_at_half(network, source, 1000)
    monkeypatch.setattr(integrate_module, "COARSE_SHARE", 1)
    monkeypatch.setattr(integrate_module, "COARSE_LEAST", 1000)
    full = charge_at_half(network, source, 1000)
    print(f"\n{case}: {quick / FEMTOFARAD:.6f} fF after a coarse pass, {full / FEMTOFARAD:.6f} fF after a "
          f"full one ({quick / full - 1:+.2e} of it)")
    assert quick == approx(full, rel=CEFF_TOLERANCE / 10)


@dataclasses.dataclass(frozen=True)
class HeldDrive:
    """A stand-in drive with its own capacitance at the driver node, for the window's Elmore delays."""
    resistance: float
    own_capacitance: float

    def effective_resistance(self, vdd):
        return self.resistance


@pytest.mark.parametrize("charges", [{}, {2: [linear_curve(2 * FEMTOFARAD)]}], ids=["linear", "charge curve"])
def test_window_elmore_delays_equal_the_solve_with_the_source(charges):
    network = ladder()
    source = Source(0.0, 20 * PICOSECOND, HeldDrive(1.5 * KILOHM, 0.7 * FEMTOFARAD), VDD)
    conductance, capacitance = matrices(network)
    conductance = conductance.tolil()
    conductance[0, 0] += 1 / (1.5 * KILOHM)
    load = np.asarray(capacitance.sum(axis=0)).ravel()
    load[0] += 0.7 * FEMTOFARAD
    for node, items in charges.items():
        load[node] += sum(item.capacitance(0.5) for item in items)
    expected = splu(conductance.tocsc()).solve(load)
    found = elmore_with_source(network, source, reduce(network, charges), range(4))
    print(f"\nElmore delays {[f'{delay / PICOSECOND:.4f}' for delay in found]} ps")
    assert found == approx(list(expected), rel=1e-12)


# One step of the linear stepper against the general one

@pytest.mark.parametrize("drive", ["surface", Drive(2 * KILOHM, math.inf)], ids=["surface", "linear"])
@pytest.mark.parametrize("step", [0.25 * PICOSECOND, 4 * PICOSECOND, 64 * PICOSECOND])
def test_linear_step_equals_the_general_step(drive, step):
    network = ladder()
    source = Source(0.0, 20 * PICOSECOND, arc().drive if drive == "surface" else drive, VDD)
    system = with_own(reduce(network, {}), source)
    state = np.array([0.6, 0.4, 0.25, 0.1])
    flow = -(system.conductance @ state)
    flow[0] += source.current(0.5, state[0])
    general = Stepper(network, system, source).take(step, state, flow, 0.5, 0.55, 0.0)
    linear = LinearStepper(network, system, source).take(step, state, flow, 0.5, 0.55, 0.0)
    print(f"\nstep {step / PICOSECOND:g} ps: error {general[2]:.6g} general, {linear[2]:.6g} linear")
    assert linear[0] == approx(general[0], rel=1e-9)
    assert linear[1] == pytest.approx(general[1], rel=1e-9, abs=1e-9 * np.abs(general[1]).max())
    assert linear[2] == approx(general[2], rel=1e-6)


# Reduced nets kept by content

def test_net_is_reduced_once_per_content(monkeypatch):
    monkeypatch.setattr(integrate_module, "REDUCED", {})
    first = reduce(ladder(), {})
    assert reduce(ladder(), {}) is first

    # Take a net whose content differs, and one with a charge curve, which is never kept
    changed = ladder()
    changed.capacitors[3] = (3, None, 4 * FEMTOFARAD)
    other = reduce(changed, {})
    print(f"\nkept {len(integrate_module.REDUCED)} reduced nets")
    assert other is not first
    assert other.capacitance[3, 3] == 4 * FEMTOFARAD
    curve = {1: [linear_curve(1 * FEMTOFARAD)]}
    assert reduce(ladder(), curve) is not reduce(ladder(), curve)
    assert len(integrate_module.REDUCED) == 2


def test_reduced_table_empties_past_its_limit(monkeypatch):
    monkeypatch.setattr(integrate_module, "REDUCED", {})
    monkeypatch.setattr(integrate_module, "REDUCED_MEMORY", 3)
    nets = [section(count * KILOHM, 10 * FEMTOFARAD) for count in range(1, 5)]
    for net in nets[:3]:
        reduce(net, {})
    assert len(integrate_module.REDUCED) == 3
    reduce(nets[3], {})
    print(f"\nafter a fourth net the table holds {len(integrate_module.REDUCED)}")
    assert len(integrate_module.REDUCED) == 1


def test_garbled_or_missing_input_to_reduce_fails_and_is_not_kept(monkeypatch):
    monkeypatch.setattr(integrate_module, "REDUCED", {})
    garbled = Network("garbled", ["a", "b"], [(0, 1, 1 * KILOHM)], [(1, None, math.nan)])
    for _ in range(2):
        with pytest.raises(NetError, match="not a positive finite value"):
            reduce(garbled, {})
    with pytest.raises(NetError, match="nonlinear charges must map node indices to lists"):
        reduce(ladder(), None)

    # Reduce a net given in lists, which cannot be a key, anew each time
    listed = Network("listed", ["a", "b"], [[0, 1, 1 * KILOHM]], [[1, None, 10 * FEMTOFARAD]])
    found = reduce(listed, {})
    print(f"\ngarbled and missing inputs fail; a listed net reduces to {found.capacitance.tolist()}")
    assert found.capacitance.tolist() == reduce(section(1 * KILOHM, 10 * FEMTOFARAD), {}).capacitance.tolist()
    assert reduce(listed, {}) is not found
    assert len(integrate_module.REDUCED) == 1
