# Inner stage data and model tests

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from toric import kit
from toric.liberty import drive, inner
from toric.net.network import NetError
from toric.stage import driver
from toric.stage import inner as model
from toric.stage.source import Source, SurfaceDrive

VDD = 1.8
COMMAND = "toric characterize --corner tt_025C_1v80 --cells nokit_cell"
NODES = {
    "sky130_fd_sc_hd__inv_2": None, "sky130_fd_sc_hdll__inv_2": None,
    "sky130_fd_sc_hd__nand2_1": None, "sky130_fd_sc_hdll__nand2_1": None,
    "sky130_fd_sc_hd__nand3_1": None, "sky130_fd_sc_hdll__nand3_1": None,
    "sky130_fd_sc_hd__a21oi_1": None, "sky130_fd_sc_hdll__a21oi_1": None,
    "sky130_fd_sc_hd__buf_8": "a_27_47#", "sky130_fd_sc_hdll__buf_8": "ab",
    "sky130_fd_sc_hd__clkbuf_4": "a_27_47#", "sky130_fd_sc_hdll__clkbuf_4": "ab",
    "sky130_fd_sc_hd__mux2_1": "a_76_199#", "sky130_fd_sc_hdll__mux2_1": "xb",
}
SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.0, 0.01, 0.1)


def stage_surface():
    """An inverter-like output stage: charges the output while the inner node is low."""
    levels = drive.levels_of(VDD)
    currents = [[1e-3 * (1 - vin / VDD) * np.tanh((VDD - vout) / 0.3) - 1e-3 * (vin / VDD) * np.tanh(vout / 0.3)
                 for vout in levels] for vin in levels]
    return drive.Surface("a_27_47#", "", VDD, levels, currents)


def hand_times(slew, load):
    """Crossing times in s that differ at every grid point and ascend along the levels."""
    base = 10e-12 + 20e-12 * slew + 300e-12 * load
    span = 30e-12 + 40e-12 * slew + 900e-12 * load
    return [base + span * level ** 0.8 for level in inner.INNER_LEVELS]


def write_hand(folder):
    corner = kit.corner("tt_025C_1v80")
    stage = inner.OutputStage("a_27_47#", stage_surface(), 5.0e-15, 4.5e-15)
    waveforms = {("A", "", edge, slew, load): hand_times(slew, load) for edge in ("rise", "fall")
                 for slew in SLEWS for load in LOADS}
    result = SimpleNamespace(cell="sky130_fd_sc_hd__buf_8", corner=corner, stage=stage, inner=waveforms)
    return inner.write_inner(result, folder, COMMAND)


@pytest.mark.parametrize("cell", sorted(NODES))
def test_inner_node_of_every_cell(cell):
    assert inner.inner_node(cell) == NODES[cell]
    assert (model.node_of(cell) is None) == (NODES[cell] is None)


def test_wrong_kit_is_refused():
    with pytest.raises(Exception, match="nokit"):
        inner.inner_node("nokit__inv_2")
    with pytest.raises(NetError, match="nokit"):
        model.node_of("nokit__inv_2")


def test_model_picked_per_cell(tmp_path):
    path = write_hand(tmp_path)
    library = path.with_name("sky130_fd_sc_hd__buf_8.lib")
    picked = driver.model_of(library, "sky130_fd_sc_hd__buf_8", "A", None, "rise", "rise")
    assert isinstance(picked, model.InnerModel)
    drive_file = tmp_path / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_2.drive.csv"
    with pytest.raises(NetError, match="drive"):
        driver.model_of(drive_file.with_name("sky130_fd_sc_hd__inv_2.lib"), "sky130_fd_sc_hd__inv_2", "A", None,
                        "rise", "fall")


def test_inner_file_round_trip(tmp_path):
    data = inner.read_inner(write_hand(tmp_path))
    assert data.stage.node == "a_27_47#"
    assert data.stage.output_capacitance == pytest.approx(5.0e-15, rel=1e-6, abs=0)
    assert data.stage.coupling_capacitance == pytest.approx(4.5e-15, rel=1e-6, abs=0)
    slews, loads, times = data.grid("A", "", "rise")
    assert list(slews) == list(SLEWS) and list(loads) == list(LOADS)
    assert times[2, 1, 3] == pytest.approx(hand_times(1.0, 0.01)[3], rel=1e-6, abs=0)
    assert np.allclose(data.stage.surface.currents, stage_surface().currents, rtol=1e-6, atol=1e-12)


def test_inner_file_missing_fails(tmp_path):
    with pytest.raises(inner.InnerError, match="no such"):
        inner.read_inner(tmp_path / "nothing.inner.csv")
    path = write_hand(tmp_path)
    path.with_name(path.name.replace(inner.SUFFIX, inner.STAGE_SUFFIX)).unlink()
    with pytest.raises(inner.InnerError, match="no such drive file"):
        inner.read_inner(path)


def test_inner_file_garbled_fails(tmp_path):
    path = write_hand(tmp_path)
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].replace(",", ";", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(inner.InnerError, match="garbled"):
        inner.read_inner(path)


def test_inner_file_truncated_fails(tmp_path):
    path = write_hand(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(inner.InnerError, match="has no point"):
        inner.read_inner(path)
    path.write_text("\n".join(lines[:-1]) + "\n" + lines[-1][: len(lines[-1]) // 2] + "\n")
    with pytest.raises(inner.InnerError):
        inner.read_inner(path)


def test_inner_file_descending_times_fail(tmp_path):
    path = write_hand(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[-1].split(",")
    fields[6], fields[7] = fields[7], fields[6]
    lines[-1] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(inner.InnerError, match="do not ascend"):
        inner.read_inner(path)


def test_crossing_times_off_grid_and_last_interval(tmp_path):
    data = inner.read_inner(write_hand(tmp_path))
    arc = model.model(data, "A", "", "rise", "rise", "hand")

    # Off the grid in both axes, in the last interval of each, where bilinear interpolation is exact for
    # a function linear in each axis alone
    for slew, load in ((0.05, 0.005), (0.4, 0.07), (0.7, 0.004)):
        found = arc.crossing_times(slew * model.NS, load * model.PF)
        i = 0 if slew < 0.1 else 1
        j = 0 if load < 0.01 else 1
        corners = [[np.array(hand_times(SLEWS[a], LOADS[b])) for b in (j, j + 1)] for a in (i, i + 1)]
        across_slew = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
        across_load = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
        expected = ((1 - across_slew) * (1 - across_load) * corners[0][0] + across_slew * (1 - across_load)
                    * corners[1][0] + (1 - across_slew) * across_load * corners[0][1]
                    + across_slew * across_load * corners[1][1])
        assert np.allclose(found, expected, rtol=1e-9)
    with pytest.raises(NetError, match="outside its grid"):
        arc.crossing_times(1.01 * model.NS, 0.0)
    with pytest.raises(NetError, match="outside its grid"):
        arc.crossing_times(0.1 * model.NS, 0.11 * model.PF)


def test_shape_runs_from_rail_to_rail():
    crossings = hand_times(0.1, 0.01)
    times, shares = model.shape_of(crossings)
    assert times[0] == 0.0 and times[-1] == 1.0 and shares[0] == 0.0 and shares[-1] == 1.0
    assert all(later > earlier for earlier, later in zip(times, times[1:]))

    # The inner levels keep their spacing in time, the first and last segments carried on to the rails
    span = crossings[-1] - crossings[0]
    inside = [(later - earlier) / (times[-2] - times[1]) for earlier, later in zip(times[1:-2], times[2:-1])]
    assert np.allclose(inside, np.diff(crossings) / span, rtol=1e-9)


def inner_drive(ramp=None, output_edge="rise"):
    times, shares = model.shape_of(hand_times(0.1, 0.01))
    base = model.InnerDrive(stage_surface(), inner.inner_edge(output_edge), output_edge, times=times, shares=shares,
                            own_capacitance=5e-15, coupling=4.5e-15)
    return base if ramp is None else base.bind(ramp)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_inner_drive_solve_agrees_with_current(output_edge):
    bound = inner_drive(50e-12, output_edge)
    for level in (0.05, 0.3, 0.62, 0.97):
        for free, gain in ((0.1, 200.0), (0.7, 900.0)):
            volt = bound.solve(level, free, gain)
            current, _ = bound.current_and_conductance(level, volt, VDD)
            assert volt == pytest.approx(free + gain * current, abs=1e-9)


def test_inner_drive_moves_from_off_to_on():
    unbound = inner_drive()
    at_start, _ = unbound.current_and_conductance(0.0, 0.5, VDD)
    at_end, _ = unbound.current_and_conductance(1.0, 0.5, VDD)
    assert at_end > 0 > at_start


def test_coupling_charge_is_the_coupling_over_the_swing():
    ramp = 40e-12
    bound = inner_drive(ramp)
    charge = sum(value * (upper - lower) * ramp for value, lower, upper
                 in zip(bound._injection, bound.times, bound.times[1:]))
    assert charge == pytest.approx(-4.5e-15, rel=1e-9, abs=0)
    assert inner_drive().injected(0.5) == 0.0
    assert bound.injected(-0.1) == 0.0 and bound.injected(1.0) == 0.0


def test_source_binds_the_ramp():
    source = Source(0.0, 30e-12, inner_drive(), VDD)
    assert source.drive.ramp == 30e-12 and source.own_capacitance == 5e-15
    assert source.drive.bind(10e-12).ramp == 10e-12
    with pytest.raises(NetError, match="cannot be bound again"):
        model.InnerDrive(stage_surface(), "fall", "rise", times=(0.0, 1.0), shares=(0.0, 1.0), ramp=1e-12).bind(2e-12)
    assert Source(0.0, 30e-12, SurfaceDrive(stage_surface(), "fall", "rise"), VDD).own_capacitance == 0.0


def test_weighted_models(tmp_path):
    data = inner.read_inner(write_hand(tmp_path))
    first = model.model(data, "A", "", "rise", "rise", "hand")
    scaled = model.InnerModel(inner.OutputStage(first.stage.node, first.stage.surface, 7e-15, 3e-15), first.slews,
                              first.loads, first.times * 2.0, "rise", "rise", "scaled")
    mixed = model.weighted([first, scaled], [0.25, 0.75], "mix")
    assert mixed.stage.output_capacitance == pytest.approx(0.25 * 5e-15 + 0.75 * 7e-15, rel=1e-9, abs=0)
    assert mixed.stage.coupling_capacitance == pytest.approx(0.25 * 4.5e-15 + 0.75 * 3e-15, rel=1e-9, abs=0)
    assert np.allclose(mixed.times, first.times * 1.75)
    other = model.InnerModel(first.stage, first.slews * 2, first.loads, first.times, "rise", "rise", "other")
    with pytest.raises(NetError, match="grids differ"):
        model.weighted([first, other], [0.5, 0.5], "mix")


# Against ngspice and the Liberty

HD_BUF = "sky130_fd_sc_hd__buf_8"
LIBS = kit.ROOT / "libs"
TT = "tt_025C_1v80"


def committed_arc(edge, cell=HD_BUF):
    return driver.driver_arc(LIBS / TT / f"{cell}.lib", cell, "A", edge)


def off_grid_points(arc):
    """Three points off the grid: inside the table, in its last slew interval, and in its last load interval."""
    slews, loads = arc.drive.slews, arc.drive.loads
    middle_slew, middle_load = len(slews) // 2, len(loads) // 2

    def between(axis, index, share):
        return float(axis[index] + share * (axis[index + 1] - axis[index]))

    return [(between(slews, middle_slew, 0.37), between(loads, middle_load, 0.61)),
            (between(slews, len(slews) - 2, 0.43), between(loads, 2, 0.29)),
            (between(slews, 3, 0.71), between(loads, len(loads) - 2, 0.53))]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """hd buf_8 into a lumped capacitor at three points off its grid, both edges, from a direct ngspice run of
    the cell: {(edge, slew, load): (arc, output delay and slew in s, inner crossing times in s)}."""
    from toric.liberty.characterize import Characterizer

    build = tmp_path_factory.mktemp("inner_build")
    characterizer = Characterizer(kit.corner(TT), build=build, log=print)
    _, _, _, jobs = characterizer._jobs(HD_BUF)
    found = {}
    for job in jobs:
        arc = committed_arc(job.input_edge)
        points = off_grid_points(arc)
        characterizer.simulate([(job, slew / model.NS, load / model.PF, 1.0) for slew, load in points],
                               f"{HD_BUF} {job.input_edge} off the grid")
        for slew, load in points:
            key = (job.key, slew / model.NS, load / model.PF)
            delay, output_slew = characterizer.points[key]
            found[(job.input_edge, slew, load)] = (arc, (delay * model.NS, output_slew * model.NS),
                                                   np.array(characterizer.inner_points[key]))
    return found


def inner_figures(times):
    """The inner node's 50 % time from the input's 50 %, and its 10 % to 90 % time, in s."""
    levels = inner.INNER_LEVELS
    return times[levels.index(0.5)], times[levels.index(0.9)] - times[levels.index(0.1)]


def lumped(arc, slew, load, fit):
    """The model's delay and slew (s) into a lumped load, with its source from fit, and the table's there."""
    from toric.net.network import Network
    from toric.stage import integrate
    from toric.stage.source import lumped_crossings

    source = fit(arc, slew, load, HD_BUF)
    if load == 0:
        half, figure = lumped_crossings(source, 0.0)
        model_figures = (source.t0 + half, figure)
    else:
        network = Network(f"{HD_BUF} into {load}", ["driver"], [], [(0, None, load)], {"driver": 0})
        model_figures = integrate.sink_waveforms(network, source, [0]).sinks[0]
    return model_figures, (arc.delay(slew, load), arc.slew(slew, load))


def model_errors(simulated):
    """The worst error of the model's delay and slew into the lumped load against ngspice, and of the
    Liberty there, as shares."""
    from toric.stage.source import fit

    assert len(simulated) == 6
    worst_model = worst_table = 0.0
    for (edge, slew, load), (arc, figures, _) in simulated.items():
        (delay, slew_out), (table_delay, table_slew) = lumped(arc, slew, load, fit)
        for name, mine, table, theirs in (("delay", delay, table_delay, figures[0]),
                                          ("slew", slew_out, table_slew, figures[1])):
            worst_model = max(worst_model, abs(mine / theirs - 1))
            worst_table = max(worst_table, abs(table / theirs - 1))
            print(f"{HD_BUF} input {edge} at {slew / model.NS:.5g} ns, {load / model.PF:.5g} pF: {name} "
                  f"{mine / 1e-12:.3f} ps model, {table / 1e-12:.3f} ps Liberty, {theirs / 1e-12:.3f} ps ngspice, "
                  f"model {100 * (mine / theirs - 1):+.2f} %")
    return worst_model, worst_table


# Listed in signoff/pending as misses:inner:model-between-points
@pytest.mark.xfail(strict=True, reason="hd buf_8 at 1.24 ns and 3.2 fF: the Liberty's slew there is 2.07 % below "
                                       "ngspice, and the model follows its table")
def test_inner_model_against_ngspice_off_grid(simulated):
    worst_model, worst_table = model_errors(simulated)
    print(f"worst: model {100 * worst_model:.3f} %, Liberty {100 * worst_table:.3f} %")
    assert worst_model <= 0.01


# Listed in signoff/pending as misses:inner:waveform-between-points
@pytest.mark.xfail(strict=True, reason="the inner waveform's 10 % to 90 % time between grid points misses 1 %")
def test_inner_waveform_against_ngspice_off_grid(simulated):
    worst = 0.0
    for (edge, slew, load), (arc, _, times) in simulated.items():
        modelled = arc.drive.crossing_times(slew, load)
        for name, mine, theirs in zip(("50 % time", "10 % to 90 % time"), inner_figures(modelled),
                                      inner_figures(times)):
            error = abs(mine / theirs - 1)
            worst = max(worst, error)
            print(f"{HD_BUF} input {edge} at {slew / model.NS:.5g} ns, {load / model.PF:.5g} pF: inner {name} "
                  f"{mine / 1e-12:.3f} ps model, {theirs / 1e-12:.3f} ps ngspice, {100 * error:.2f} %")
    assert worst <= 0.01


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("which", ["inner", "whole cell"])
def test_hd_buf_8_reproduces_its_liberty_at_both_load_ends(edge, which):
    from toric.stage.fitting import LIMIT
    from toric.stage.source import fit_direct

    arc = committed_arc(edge)
    assert isinstance(arc.drive, model.InnerModel)
    if which == "whole cell":
        arc = driver.DriverArc(**{**arc.__dict__, "drive": driver.drive_of(
            LIBS / TT / f"{HD_BUF}.lib", "A", None, edge, arc.output_edge)})
    first, last = arc.load_range
    assert first == 0.0
    for slew in arc.slew_range:
        for load in (first, last):
            (delay, slew_out), (table_delay, table_slew) = lumped(arc, slew, load, fit_direct)
            print(f"{HD_BUF} {which} input {edge} at {slew / model.NS:g} ns, {load / model.PF:g} pF: delay "
                  f"{delay / 1e-12:.3f} ps against {table_delay / 1e-12:.3f} ps, slew "
                  f"{slew_out / 1e-12:.3f} ps against {table_slew / 1e-12:.3f} ps")
            assert abs(delay - table_delay) <= LIMIT * max(abs(table_delay), table_slew)
            assert abs(slew_out - table_slew) <= LIMIT * table_slew


# The output stage's measurement

HD_CLKBUF = "sky130_fd_sc_hd__clkbuf_4"
SWING = 0.3


@pytest.fixture(scope="module")
def measured_stage(tmp_path_factory):
    from toric.liberty.characterize import SIMULATOR_OPTIONS
    from toric.spice import header

    build = tmp_path_factory.mktemp("stage_build")
    corner = kit.corner(TT)
    path = header.write_header(corner.process, build / "headers")
    stage = inner.measure_stage(corner, HD_CLKBUF, "X", inner.inner_node(HD_CLKBUF), build / "run", path, build,
                                SIMULATOR_OPTIONS)
    return stage, corner, path, build


def transient_charge(corner, header_path, build, inner_wave, output_wave, stop):
    """Charge in C that the output's source takes from the cell over a transient, the inner node forced."""
    from toric.liberty import netlist
    from toric.spice import runner

    path, cell_netlist = netlist.write_netlist(HD_CLKBUF, build / "netlists")
    text = f"""* {HD_CLKBUF} output stage charge
.include {header_path}
.include {path}
vvpwr vpwr 0 {corner.vdd}
vvpb vpb 0 {corner.vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
vlow low 0 0
x0 low vgnd vnb vpb vpwr out {HD_CLKBUF}
vinner x0.{inner.inner_node(HD_CLKBUF)} 0 {inner_wave}
vout out 0 {output_wave}
.option method=gear reltol=1e-6 abstol=1e-15 chgtol=1e-18
.control
set num_threads=1
set numdgt=11
set temp = {corner.temp}
tran 0.01p {stop} 0 0.01p
meas tran taken integ i(vout) from=0 to={stop}
let charge = -taken
print charge
.endc
.end
"""
    return runner.run(text, ["charge"], corner.temp, build / "charge", build=build)["charge"]


def test_output_stage_surface_matches_the_committed_one(measured_stage):
    stage = measured_stage[0]
    committed = inner.read_inner(LIBS / TT / f"{HD_CLKBUF}{inner.SUFFIX}").stage
    assert stage.node == committed.node == "a_27_47#"
    assert np.allclose(stage.surface.currents, committed.surface.currents, rtol=1e-5, atol=1e-12)
    assert stage.output_capacitance == pytest.approx(committed.output_capacitance, rel=1e-5, abs=0)
    last = len(stage.surface.levels) - 1
    assert stage.surface.currents[0, 0] > 0 > stage.surface.currents[last, last]


def test_own_capacitance_against_two_ramps(measured_stage):
    """With the inner node high the output takes its own charge and the pull-down's current; the current's
    share grows with the ramp's length and the charge's does not, so two ramps separate them."""
    stage, corner, header_path, build = measured_stage
    charges = {}
    for length in (2e-12, 4e-12):
        charges[length] = transient_charge(corner, header_path, build, f"{corner.vdd}",
                                           f"pwl(0 0 {length} {SWING})", length)
    own = (2 * charges[2e-12] - charges[4e-12]) / SWING
    read = [point[2] for point in stage.points if point[0] == 1.0 and point[1] in (0.0, 1 / 6)]
    print(f"own capacitance {own * 1e15:.4f} fF from two ramps, {np.mean(read) * 1e15:.4f} fF small-signal")
    assert own == pytest.approx(np.mean(read), rel=0.1, abs=0)


def test_coupling_against_a_ramp_of_the_inner_node(measured_stage):
    """With the output held at 0 V and the inner node high the pull-down has no drop and the pull-up stays off,
    so the charge that the output's source gives while the inner node falls a little is the coupling's alone."""
    stage, corner, header_path, build = measured_stage
    top = corner.vdd
    charge = transient_charge(corner, header_path, build, f"pwl(0 {top} 20p {top - SWING})", "0", 20e-12)
    coupling = charge / SWING
    read = [point[3] for point in stage.points if point[0] == 1.0 and point[1] == 0.0]
    print(f"coupling {coupling * 1e15:.4f} fF from the ramp, {read[0] * 1e15:.4f} fF small-signal")
    assert coupling == pytest.approx(read[0], rel=0.1, abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("points"), "the sweep took None points"),
    (lambda values: values.update(output_3_15=values["output_3_15"] + 1e-6), "the sweep stood at"),
    (lambda values: values.pop("current_4_7"), "current None"),
    (lambda values: values.update(admittance_5=float("nan")), "output capacitance missing"),
    (lambda values: values.update({name: -abs(value) for name, value in values.items()
                                   if name.startswith("admittance_")}), "not both positive"),
], ids=["no point count", "sweep off its level", "missing current", "garbled capacitance", "negative capacitance"])
def test_output_stage_measurement_refuses_bad_values(measured_stage, monkeypatch, change, message):
    from toric.liberty.characterize import SIMULATOR_OPTIONS
    from toric.spice import runner

    _, corner, header_path, build = measured_stage
    original = runner.run

    def corrupted(*arguments, **keywords):
        values = dict(original(*arguments, **keywords))
        change(values)
        return values

    monkeypatch.setattr(inner.runner, "run", corrupted)
    with pytest.raises(inner.InnerError, match=message):
        inner.measure_stage(corner, HD_CLKBUF, "X", inner.inner_node(HD_CLKBUF), build / "run", header_path, build,
                            SIMULATOR_OPTIONS)


def test_models_between_tt_corners_weight_the_inner_data():
    from toric.stage.models import models_at

    corner = kit.Corner("tt_025C_1v80", "tt", 1.8, 62.5)
    arc = models_at(corner, LIBS).driver_arc(HD_BUF, "A", "rise")
    low, high = (driver.driver_arc(LIBS / name / f"{HD_BUF}.lib", HD_BUF, "A", "rise").drive
                 for name in ("tt_050C_1v80", "tt_075C_1v80"))
    assert isinstance(arc.drive, model.InnerModel)
    assert np.allclose(arc.drive.times, 0.5 * low.times + 0.5 * high.times, rtol=1e-12, atol=0)
    assert arc.drive.stage.output_capacitance == pytest.approx(
        0.5 * low.stage.output_capacitance + 0.5 * high.stage.output_capacitance, rel=1e-12, abs=0)
    assert not np.allclose(low.times, high.times, rtol=1e-3, atol=0)
