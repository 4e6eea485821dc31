# Driver model check tests

import dataclasses
import math
import re
import shutil

import numpy as np
import pytest

from toric import kit
from toric.kit import ROOT
from toric.liberty import drive
from toric.liberty.reader import Table
from toric.net.network import NetError
from toric.net.stagefile import read_stage
from toric.stage import drivercheck
from toric.stage.delay import compute
from toric.stage.driver import DriverArc, driver_arc
from toric.stage.drivercheck import LIMIT, DriverModelMiss, check_driver, measure
from toric.stage.source import Drive, Source, fit, lumped_crossings

CORNER = "tt_025C_1v80"
LIBS = ROOT / "libs"
HD_INV = "sky130_fd_sc_hd__inv_2"
HDLL_INV = "sky130_fd_sc_hdll__inv_2"
STAGES = ROOT / "tests" / "fixtures" / "stages"
COMMAND = "toric characterize --corner tt_025C_1v80 --cells nokit_cell"
VDD = 1.8
NS = 1e-9
PS = 1e-12
PF = 1e-12
FF = 1e-15
KILOHM = 1e3
FIRST_SLEW = 0.01 * NS
LAST_SLEW = 1.5 * NS
# Steps just past and just inside the limit, far above the rounding of the table's own units
PAST = 1 + 1e-3
INSIDE = 1 - 1e-3
NUMBER = re.compile(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def approx(expected, rel):
    # Give no absolute tolerance, because pytest's default of 1e-12 would pass any two values in s or F
    return pytest.approx(expected, rel=rel, abs=0)


def arc(cell=HD_INV, edge="rise", folder=LIBS / CORNER):
    return driver_arc(folder / f"{cell}.lib", cell, "A", edge)


def show(check):
    for point in check.points:
        print(f"  {point.load / FF:8.4g} fF: delay {point.delay / PS:9.3f} against {point.table_delay / PS:9.3f} ps "
              f"({point.delay_error:.4%}), slew {point.slew / PS:9.3f} against {point.table_slew / PS:9.3f} ps "
              f"({point.slew_error:.4%})")


# Committed drivers

@pytest.mark.parametrize("cell", [HD_INV, HDLL_INV])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew", [FIRST_SLEW, 0.137 * NS], ids=["10ps", "137ps"])
def test_committed_inv_2_passes(cell, edge, slew):
    check = check_driver(arc(cell, edge), slew)
    print(f"\n{cell} input {edge} at {slew / PS:g} ps: worst error {check.error:.4%}, {check.seconds:.3f} s")
    show(check)
    assert [point.load for point in check.points] == [0.0, arc(cell, edge).load_range[1]]
    assert check.error <= LIMIT


def test_check_is_made_once_per_arc_and_slew():
    first = check_driver(arc(edge="fall"), 0.2 * NS, "one stage")
    again = check_driver(arc(edge="fall"), 0.2 * NS, "another stage")
    other = check_driver(arc(edge="fall"), 0.3 * NS, "one stage")
    print(f"\nsecond call returns the first check ({again is first}); another slew is checked afresh "
          f"({other is not first})")
    assert again is first
    assert other is not first


# Scaled copies of the committed hd inv_2

def scale_table(text, name, factor):
    """Liberty text with every value of the one table called name multiplied by factor."""
    pattern = re.compile(rf"(\b{name}\s*\([^)]*\)\s*\{{.*?\bvalues\s*\()(.*?)(\)\s*;)", re.S)
    assert len(pattern.findall(text)) == 1, name

    def scaled(match):
        values = NUMBER.sub(lambda number: repr(float(number.group()) * factor), match.group(2))
        return match.group(1) + values + match.group(3)
    return pattern.sub(scaled, text)


def scaled_copy(folder, table, factor, cell=HD_INV):
    """A copy of a cell's Liberty and drive file side by side, with one table or the drive currents scaled."""
    text = (LIBS / CORNER / f"{cell}.lib").read_text()
    if table == "drive":
        surfaces = drive.read_drive(LIBS / CORNER / f"{cell}.drive.csv")
        scaled = {key: drive.Surface(surface.pin, surface.when, surface.vdd, surface.levels, surface.currents * factor)
                  for key, surface in surfaces.items()}
        (folder / f"{cell}.drive.csv").write_text(drive.drive_text(cell, kit.corner(CORNER), scaled, COMMAND))
    else:
        text = scale_table(text, table, factor)
        shutil.copy(LIBS / CORNER / f"{cell}.drive.csv", folder)
    (folder / f"{cell}.lib").write_text(text)
    return folder


# A fit absorbs a delay table of any scale (the ramp's start moves) and a faster model or a longer slew table
# (the ramp lengthens). The check exists for a model slower than its own table: at the last load even a step
# behind the surface is then slower than the table's slew, the fit keeps a ramp of zero and matches the delay
# alone. Drive currents divided by 1.1 slow every edge into a lumped load by 1.1, and a slew table divided by
# 1.1 asks for an edge 1.1 faster; both leave the step's slew near 9.7 % above the table's at a fast input.
CAUGHT = [("fall", "drive", 1 / 1.1), ("fall", "rise_transition", 1 / 1.1),
          ("rise", "drive", 1 / 1.1), ("rise", "fall_transition", 1 / 1.1)]
ABSORBED = [("fall", "cell_rise", 1.1), ("fall", "cell_rise", 1 / 1.1), ("fall", "rise_transition", 1.1),
            ("fall", "drive", 1.1), ("rise", "cell_fall", 1.1), ("rise", "cell_fall", 1 / 1.1),
            ("rise", "fall_transition", 1.1), ("rise", "drive", 1.1)]


def label(case):
    edge, table, factor = case
    return f"input {edge}, {table} {'x' if factor > 1 else '/'}1.1"


@pytest.mark.parametrize("case", CAUGHT, ids=label)
def test_model_slower_than_its_table_fails(tmp_path, case):
    edge, table, factor = case
    copy = arc(edge=edge, folder=scaled_copy(tmp_path, table, factor))
    point = measure(copy, FIRST_SLEW, copy.load_range[1])
    print(f"\n{label(case)} at {FIRST_SLEW / PS:g} ps, last load: delay {point.delay / PS:.3f} against "
          f"{point.table_delay / PS:.3f} ps, slew {point.slew / PS:.3f} against {point.table_slew / PS:.3f} ps, "
          f"error {point.error:.3%}")
    with pytest.raises(DriverModelMiss) as failure:
        check_driver(copy, FIRST_SLEW, "scaled copy")
    print(failure.value)
    assert point.slew > point.table_slew * (1 + LIMIT)
    assert point.delay_error <= LIMIT
    assert f"{point.error:.3%}" in str(failure.value)


@pytest.mark.parametrize("case", ABSORBED, ids=label)
def test_scalings_that_the_fit_absorbs(tmp_path, case):
    edge, table, factor = case
    check = check_driver(arc(edge=edge, folder=scaled_copy(tmp_path, table, factor)), FIRST_SLEW, "scaled copy")
    print(f"\n{label(case)} at {FIRST_SLEW / PS:g} ps: worst error {check.error:.4%}, not caught")
    show(check)
    assert check.error <= LIMIT


@pytest.mark.parametrize("edge, table", [("rise", "drive"), ("rise", "fall_transition")])
def test_slow_model_is_not_caught_at_a_slow_input_on_an_output_fall(tmp_path, edge, table):
    # A slow input lengthens the table's own output slew at the last load beyond the slowed step's
    copy = arc(edge=edge, folder=scaled_copy(tmp_path, table, 1 / 1.1))
    check = check_driver(copy, LAST_SLEW, "scaled copy")
    print(f"\ninput {edge}, {table} /1.1 at {LAST_SLEW / PS:g} ps: worst error {check.error:.4%}, not caught")
    show(check)
    assert check.error <= LIMIT


def test_stage_with_a_slow_model_fails(tmp_path):
    libs = tmp_path / "libs"
    (libs / CORNER).mkdir(parents=True)
    scaled_copy(libs / CORNER, "drive", 1 / 1.1)
    stage = read_stage(STAGES / "lumped.toml")
    with pytest.raises(DriverModelMiss) as failure:
        compute(stage, kit.load_corners()[CORNER], libs=libs)
    print(f"\n{failure.value}")
    assert str(failure.value).startswith(f"{stage.path}: the driver model of {HD_INV} pin A input rise")


# The limit, with a stand-in model whose source does not follow its table

STANDIN_DRIVE = Drive(2 * KILOHM, math.inf)
STANDIN_LAST = 50 * FF
STANDIN_SLEW = 0.01 * NS


def standin_fit(source):
    """A model that gives the same source at every load, so that the table alone sets the error."""
    def given(arc, slew, load, what="stage"):
        return dataclasses.replace(source, load=load)
    return given


def standin_arc(points, when=None):
    """An arc whose tables hold (delay, slew) in s at zero load and at the last load, at every input slew."""
    delays = np.array([[points[0][0], points[1][0]]] * 2) / NS
    slews = np.array([[points[0][1], points[1][1]]] * 2) / NS
    index_1, index_2 = np.array([STANDIN_SLEW / NS, 1.5]), np.array([0.0, STANDIN_LAST / PF])
    return DriverArc(cell="nokit_cell", pin="A", output="Y", input_edge="rise", output_edge="fall",
                     delay_table=Table(index_1, index_2, delays), slew_table=Table(index_1, index_2, slews),
                     vdd=VDD, max_capacitance=STANDIN_LAST, max_transition=1.5 * NS, when=when, drive=STANDIN_DRIVE)


# A delay well above the slew, and one near zero that is judged against the slew
LATE = Source(t0=300 * PS, ramp=20 * PS, drive=STANDIN_DRIVE, vdd=VDD)
EARLY = Source(t0=-9 * PS, ramp=20 * PS, drive=STANDIN_DRIVE, vdd=VDD)


def model_points(source):
    return [drivercheck.response(source, load) for load in (0.0, STANDIN_LAST)]


def table_with_errors(source, errors):
    """Table points that give the model errors[place] = (delay error, slew error) at each load.

    A delay is moved by its error times the larger of its own magnitude and the slew, the slew by its error.
    """
    points = []
    for (delay, slew), (delay_error, slew_error) in zip(model_points(source), errors):
        table_slew = slew / (1 + slew_error)
        if abs(delay) / (1 + delay_error) >= table_slew:
            table_delay = delay / (1 + delay_error)
        else:
            table_delay = delay - delay_error * table_slew
        points.append((table_delay, table_slew))
    return points


LIMIT_CASES = []
for place, load_name in enumerate(("zero load", "last load")):
    for quantity in ("delay", "slew"):
        for side, step in (("past", PAST), ("inside", INSIDE)):
            errors = [(0.0, 0.0), (0.0, 0.0)]
            errors[place] = (LIMIT * step, 0.0) if quantity == "delay" else (0.0, LIMIT * step)
            LIMIT_CASES.append(pytest.param(LATE, errors, side == "past", id=f"{quantity} {side} at {load_name}"))
for side, step in (("past", PAST), ("inside", INSIDE)):
    LIMIT_CASES.append(pytest.param(EARLY, [(LIMIT * step, 0.0), (0.0, 0.0)], side == "past",
                                    id=f"delay near zero {side}"))


@pytest.mark.parametrize("source, errors, fails", LIMIT_CASES)
def test_limit_just_past_and_just_inside(source, errors, fails):
    stand_in = standin_arc(table_with_errors(source, errors))
    points = [measure(stand_in, STANDIN_SLEW, load, fit=standin_fit(source)) for load in (0.0, STANDIN_LAST)]
    for point in points:
        print(f"\n{point.load / FF:g} fF: delay {point.delay / PS:.4f} against {point.table_delay / PS:.4f} ps "
              f"({point.delay_error:.5%}), slew {point.slew / PS:.4f} against {point.table_slew / PS:.4f} ps "
              f"({point.slew_error:.5%})", end="")
    print()
    for point, expected in zip(points, errors):
        for found, wanted in zip((point.delay_error, point.slew_error), expected):
            if wanted:
                assert found == approx(wanted, rel=1e-9)
            else:
                assert found < 1e-12
    if source is EARLY:
        assert abs(points[0].table_delay) < points[0].table_slew
    if fails:
        with pytest.raises(DriverModelMiss) as failure:
            check_driver(stand_in, STANDIN_SLEW, "stand-in", fit=standin_fit(source))
        print(failure.value)
    else:
        check = check_driver(stand_in, STANDIN_SLEW, "stand-in", fit=standin_fit(source))
        print(f"passes at {check.error:.5%}")
        assert check.error <= LIMIT


UNEQUAL = [
    # within one point, both orders
    ([(0.005, 0.03), (0.0, 0.0)], 0.03),
    ([(0.03, 0.005), (0.0, 0.0)], 0.03),
    # across the two points, both orders
    ([(0.02, 0.0), (0.0, 0.03)], 0.03),
    ([(0.0, 0.03), (0.02, 0.0)], 0.03),
]


@pytest.mark.parametrize("errors, worst", UNEQUAL, ids=["slew worse", "delay worse", "last load worse",
                                                        "zero load worse"])
def test_unequal_misses_report_the_worse(errors, worst):
    stand_in = standin_arc(table_with_errors(LATE, errors))
    with pytest.raises(DriverModelMiss) as failure:
        check_driver(stand_in, STANDIN_SLEW, "stand-in", fit=standin_fit(LATE))
    message = str(failure.value)
    print(f"\n{message}")
    assert f"by {worst:.3%}," in message

    # Name every point that misses, the worse first
    places = [message.find(f"at {load / FF:.6g} fF the model") for load in (0.0, STANDIN_LAST)]
    missing = [place for place, pair in enumerate(errors) if max(pair) > LIMIT]
    assert [place for place in range(2) if places[place] >= 0] == missing
    if len(missing) == 2:
        worse = max(range(2), key=lambda place: max(errors[place]))
        assert places[worse] < places[1 - worse]


@pytest.mark.parametrize("errors", [[(0.002, 0.006), (0.0, 0.0)], [(0.006, 0.002), (0.0, 0.0)],
                                    [(0.002, 0.0), (0.0, 0.006)], [(0.0, 0.006), (0.002, 0.0)]],
                         ids=["slew worse", "delay worse", "last load worse", "zero load worse"])
def test_unequal_errors_inside_the_limit_give_the_worse(errors):
    stand_in = standin_arc(table_with_errors(LATE, errors))
    check = check_driver(stand_in, STANDIN_SLEW, "stand-in", fit=standin_fit(LATE))
    worse = max(range(2), key=lambda place: max(errors[place]))
    print(f"\nworst {check.error:.5%} at {check.worst.load / FF:g} fF")
    assert check.error == approx(0.006, rel=1e-9)
    assert check.worst is check.points[worse]
    assert check.points[worse].error == approx(0.006, rel=1e-9)


def test_miss_names_the_arc_and_its_figures():
    stand_in = standin_arc(table_with_errors(LATE, [(0.0, 0.0), (0.0, 0.02)]), when="B&!C")
    with pytest.raises(DriverModelMiss) as failure:
        check_driver(stand_in, STANDIN_SLEW, "nets/one.toml", fit=standin_fit(LATE))
    message = str(failure.value)
    print(f"\n{message}")
    point = measure(stand_in, STANDIN_SLEW, STANDIN_LAST, fit=standin_fit(LATE))
    for text in ("nets/one.toml: ", "nokit_cell pin A input rise (when B&!C)", "input slew 10 ps", "at 50 fF",
                 f"delay {point.delay / PS:.4f} ps", f"slew {point.slew / PS:.4f} ps",
                 f"table's {point.table_delay / PS:.4f} ps and {point.table_slew / PS:.4f} ps", "by 2.000%",
                 "limit of 1%"):
        assert text in message, text


# Fit at zero load

def hand_rest_level(surface, input_edge, output_edge, share):
    """Input level (0 to 1 from its starting rail) at which the output with no load first stands at share."""
    levels = np.array(surface.levels)
    vout = share * surface.vdd if output_edge == "rise" else (1 - share) * surface.vdd
    sign = 1.0 if output_edge == "rise" else -1.0
    toward = [sign * float(np.interp(vout, levels, row)) for row in surface.currents]
    order = list(range(len(levels))) if input_edge == "rise" else list(range(len(levels)))[::-1]
    for before, after in zip(order, order[1:]):
        if toward[after] >= 0:
            vin = levels[before] + (levels[after] - levels[before]) * toward[before] / (toward[before] - toward[after])
            return vin / surface.vdd if input_edge == "rise" else 1 - vin / surface.vdd
    raise AssertionError(f"no rest at {share}")


@pytest.mark.parametrize("cell", [HD_INV, HDLL_INV])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew", [FIRST_SLEW, 0.137 * NS, LAST_SLEW], ids=["10ps", "137ps", "1500ps"])
def test_zero_load_fit_against_the_transfer_curve_by_hand(cell, edge, slew):
    found = arc(cell, edge)
    surface = drive.drive_surface(LIBS / CORNER / f"{cell}.drive.csv", "A")
    low, middle, high = (hand_rest_level(surface, edge, found.output_edge, share) for share in (0.2, 0.5, 0.8))
    ramp = found.slew(slew, 0.0) / (high - low)
    start = found.delay(slew, 0.0) - middle * ramp
    source = fit(found, slew, 0.0)
    print(f"\n{cell} input {edge}: rests at 20, 50 and 80 % at input levels {low:.6f}, {middle:.6f}, {high:.6f}; "
          f"ramp {source.ramp / PS:.6f} ps against {ramp / PS:.6f} ps by hand, start {source.t0 / PS:.6f} against "
          f"{start / PS:.6f} ps")
    assert source.ramp == approx(ramp, rel=1e-12)
    assert abs(source.t0 - start) <= 1e-12 * ramp
    assert (source.delay, source.slew, source.load) == (found.delay(slew, 0.0), found.slew(slew, 0.0), 0.0)
    assert lumped_crossings(source, 0.0) == pytest.approx((middle * ramp, (high - low) * ramp), rel=1e-12, abs=0)


# The fit at a positive load refines its grid across the edge, which on hd buf_8 spans about 0.3 % of the ramp
@pytest.mark.parametrize("cell", [HD_INV, HDLL_INV, "sky130_fd_sc_hd__buf_8"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew", [FIRST_SLEW, 0.137 * NS, LAST_SLEW], ids=["10ps", "137ps", "1500ps"])
def test_zero_load_fit_against_a_fit_at_a_tenth_of_an_attofarad(cell, edge, slew):
    found = arc(cell, edge)
    zero, small = fit(found, slew, 0.0), fit(found, slew, 1e-19)
    print(f"\n{cell} input {edge} at {slew / PS:g} ps: ramp {zero.ramp / PS:.4f} against {small.ramp / PS:.4f} ps "
          f"({small.ramp / zero.ramp - 1:+.2e}), start {zero.t0 / PS:.4f} against {small.t0 / PS:.4f} ps")
    assert small.ramp == approx(zero.ramp, rel=1e-3)
    assert abs(small.t0 - zero.t0) <= 1e-3 * zero.ramp


@pytest.mark.parametrize("cell", [HD_INV, HDLL_INV, "sky130_fd_sc_hd__buf_8"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew", [FIRST_SLEW, LAST_SLEW], ids=["10ps", "1500ps"])
def test_zero_load_crossings_are_the_limit_of_a_finely_integrated_small_load(cell, edge, slew):
    source = fit(arc(cell, edge), slew, 0.0)
    unloaded = lumped_crossings(source, 0.0)
    small = lumped_crossings(source, 1e-19, 100_000)
    print(f"\n{cell} input {edge} at {slew / PS:g} ps: 50 % at {unloaded[0] / PS:.4f} ps unloaded and "
          f"{small[0] / PS:.4f} ps into 0.1 aF, slew {unloaded[1] / PS:.4f} and {small[1] / PS:.4f} ps")
    assert small[0] == approx(unloaded[0], rel=5e-4)
    assert small[1] == approx(unloaded[1], rel=5e-4)


def test_zero_load_of_a_linear_drive_follows_the_ramp():
    source = Source(t0=5 * PS, ramp=20 * PS, drive=STANDIN_DRIVE, vdd=VDD)
    crossings = lumped_crossings(source, 0.0)
    print(f"\nlinear drive with no load: 50 % at {crossings[0] / PS:g} ps after the start, slew {crossings[1] / PS:g} ps")
    assert crossings == pytest.approx((10 * PS, 12 * PS), rel=1e-12, abs=0)


RECORDED = [
    # cell, input edge, input slew, load, then t0 and ramp as source.py gave them before fits at zero load
    (HD_INV, "rise", 1.37e-10, 1.37e-14, -1.0306260388125916e-10, 2.2108412600988084e-10),
    (HD_INV, "fall", 1e-11, 5e-16, -3.0766564318505987e-11, 6.42507161206964e-11),
    (HD_INV, "fall", 1.5e-09, 2.849e-13, -1.3236003859654406e-09, 2.6081398144187585e-09),
    (HDLL_INV, "rise", 1e-11, 5e-16, -5.782376826913126e-12, 2.3745333129138173e-11),
    (HDLL_INV, "fall", 1.37e-10, 1.37e-14, -1.3174822885618412e-10, 2.6280636840174453e-10),
    (HDLL_INV, "rise", 1.5e-09, 3.078e-13, -1.232286871066924e-09, 2.48596228151097e-09),
]


@pytest.mark.parametrize("cell, edge, slew, load, start, ramp", RECORDED)
def test_fits_at_positive_loads_are_unchanged(cell, edge, slew, load, start, ramp):
    source = fit(arc(cell, edge), slew, load)
    print(f"\n{cell} input {edge} at {slew / PS:g} ps into {load / FF:g} fF: t0 {source.t0!r}, ramp {source.ramp!r}")
    assert (source.t0, source.ramp) == (start, ramp)


# Missing or garbled input

@pytest.mark.parametrize("load", ["13.7f", None, math.nan, math.inf, -1e-15, True])
def test_load_that_is_not_a_number_fails(load):
    with pytest.raises(NetError, match="not zero or a positive capacitance") as failure:
        measure(arc(), FIRST_SLEW, load)
    print(f"\n{failure.value}")


@pytest.mark.parametrize("slew", ["10p", None, math.nan, True])
def test_slew_that_is_not_a_number_fails(slew):
    with pytest.raises(NetError, match="is not a number") as failure:
        check_driver(arc(), slew)
    print(f"\n{failure.value}")


def test_model_without_a_drive_surface_fails():
    undriven = dataclasses.replace(arc(), drive=None)
    for call in (lambda: check_driver(undriven, FIRST_SLEW), lambda: measure(undriven, FIRST_SLEW, 0.0)):
        with pytest.raises(NetError, match="has no driver model") as failure:
            call()
        print(f"\n{failure.value}")


def test_not_an_arc_fails():
    with pytest.raises(NetError, match="is not a driver arc") as failure:
        check_driver("sky130_fd_sc_hd__inv_2", FIRST_SLEW)
    print(f"\n{failure.value}")


def test_input_slew_outside_the_table_fails():
    with pytest.raises(NetError, match="outside the table") as failure:
        check_driver(arc(), 2 * LAST_SLEW)
    print(f"\n{failure.value}")


def test_model_that_cannot_be_fitted_fails():
    # Stop the pull-down below mid-swing, so that the unloaded output never falls to 50 %
    found = arc()
    currents = found.drive.surface.currents
    below = np.arange(len(currents))[None, :] < 10
    stopped = drive.Surface("A", "", VDD, found.drive.surface.levels, np.where(below, np.maximum(currents, 1e-9),
                                                                                currents))
    broken = dataclasses.replace(found, drive=dataclasses.replace(found.drive, surface=stopped))
    with pytest.raises(DriverModelMiss, match="cannot be checked at 0 fF") as failure:
        check_driver(broken, FIRST_SLEW, "stopped surface")
    print(f"\n{failure.value}")
