# Direct source fit tests

import dataclasses
import math

import numpy as np
import pytest

from toric.kit import ROOT
from toric.liberty import drive
from toric.net.network import NetError
from toric.stage.driver import driver_arc
from toric.stage.source import Drive, Source, fit_direct, lumped_crossings

CORNER = "tt_025C_1v80"
LIBS = ROOT / "libs"
HD_INV = "sky130_fd_sc_hd__inv_2"
HDLL_INV = "sky130_fd_sc_hdll__inv_2"
VDD = 1.8
NS = 1e-9
PS = 1e-12
PF = 1e-12
FF = 1e-15
KILOHM = 1e3
FIRST_SLEW = 0.01 * NS
LAST_SLEW = 1.5 * NS


def approx(expected, rel):
    # Give no absolute tolerance, because pytest's default of 1e-12 would pass any two values in s or F
    return pytest.approx(expected, rel=rel, abs=0)


def arc(cell=HD_INV, edge="rise", folder=LIBS / CORNER):
    return driver_arc(folder / f"{cell}.lib", cell, "A", edge)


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
    source = fit_direct(found, slew, 0.0)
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
    zero, small = fit_direct(found, slew, 0.0), fit_direct(found, slew, 1e-19)
    print(f"\n{cell} input {edge} at {slew / PS:g} ps: ramp {zero.ramp / PS:.4f} against {small.ramp / PS:.4f} ps "
          f"({small.ramp / zero.ramp - 1:+.2e}), start {zero.t0 / PS:.4f} against {small.t0 / PS:.4f} ps")
    assert small.ramp == approx(zero.ramp, rel=1e-3)
    assert abs(small.t0 - zero.t0) <= 1e-3 * zero.ramp


@pytest.mark.parametrize("cell", [HD_INV, HDLL_INV, "sky130_fd_sc_hd__buf_8"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew", [FIRST_SLEW, LAST_SLEW], ids=["10ps", "1500ps"])
def test_zero_load_crossings_are_the_limit_of_a_finely_integrated_small_load(cell, edge, slew):
    source = fit_direct(arc(cell, edge), slew, 0.0)
    unloaded = lumped_crossings(source, 0.0)
    small = lumped_crossings(source, 1e-19, 100_000)
    print(f"\n{cell} input {edge} at {slew / PS:g} ps: 50 % at {unloaded[0] / PS:.4f} ps unloaded and "
          f"{small[0] / PS:.4f} ps into 0.1 aF, slew {unloaded[1] / PS:.4f} and {small[1] / PS:.4f} ps")
    assert small[0] == approx(unloaded[0], rel=5e-4)
    assert small[1] == approx(unloaded[1], rel=5e-4)


LINEAR_DRIVE = Drive(2 * KILOHM, math.inf)


def test_zero_load_of_a_linear_drive_follows_the_ramp():
    source = Source(t0=5 * PS, ramp=20 * PS, drive=LINEAR_DRIVE, vdd=VDD)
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
    source = fit_direct(arc(cell, edge), slew, load)
    print(f"\n{cell} input {edge} at {slew / PS:g} ps into {load / FF:g} fF: t0 {source.t0!r}, ramp {source.ramp!r}")
    assert (source.t0, source.ramp) == (start, ramp)


# Missing or garbled input

@pytest.mark.parametrize("load", ["13.7f", None, math.nan, math.inf, -1e-15, True])
def test_load_that_is_not_a_number_fails(load):
    with pytest.raises(NetError, match="not zero or a positive capacitance") as failure:
        fit_direct(arc(), FIRST_SLEW, load)
    print(f"\n{failure.value}")


def test_model_without_a_drive_surface_fails():
    undriven = dataclasses.replace(arc(), drive=None)
    with pytest.raises(NetError, match="has no drive surface") as failure:
        fit_direct(undriven, FIRST_SLEW, 0.0)
    print(f"\n{failure.value}")


def test_input_slew_outside_the_table_fails():
    with pytest.raises(NetError, match="outside the table") as failure:
        fit_direct(arc(), 2 * LAST_SLEW, 1 * FF)
    print(f"\n{failure.value}")
