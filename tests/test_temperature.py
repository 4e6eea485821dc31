# Driver models at any temperature

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from toric import kit
from toric.cli import main
from toric.kit import ROOT, Corner
from toric.liberty import drive
from toric.liberty.arcs import enumerate_arcs
from toric.liberty.characterize import CellResult, Characterizer
from toric.liberty.reader import read_library
from toric.liberty.writer import write_liberty
from toric.net.network import NetError
from toric.net.stagefile import read_stage
from toric.spice import runner
from toric.spice.pool import Pool
from toric.stage import driver
from toric.stage.delay import compute
from toric.corners import MAX_BRACKET, WideBracket, parts_at, pin_capacitance
from toric.stage.models import Models, blended_drive, models_at

CELL = "sky130_fd_sc_hd__inv_2"
COMMAND = "pytest tests/test_temperature.py"
CORNERS = kit.load_corners()
# The tt ladder at 1.80 V, coolest first
TT = tuple(name for name, corner in sorted(CORNERS.items(), key=lambda item: item[1].temp)
           if corner.process == "tt" and corner.vdd == 1.8)
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.0, 0.01, 0.05]
KIND_SCALE = {"cell_rise": 1.0, "rise_transition": 1.3, "cell_fall": 0.8, "fall_transition": 1.1}
NS = 1e-9
PF = 1e-12
FIXTURES = Path(__file__).parent / "fixtures" / "stages"
LIBS = ROOT / "libs"


# Synthetic one-cell libraries

def entry(kind, temperature, i, j):
    """A table entry that differs at every point, kind and corner, and bends in temperature."""
    slew, load = SLEWS[i], LOADS[j]
    hotter = temperature + 40
    plain = 0.03 + 0.4 * slew + 6.0 * load + 0.9 * slew * load + 0.001 * i + 0.0007 * j
    return round(plain * (1 + 0.003 * hotter + 0.00002 * hotter ** 2) * KIND_SCALE[kind], 5)


def surface_at(temperature, vdd):
    """An inverter's output current, weaker when hot, falling with the output voltage everywhere."""
    levels = drive.levels_of(vdd)
    scale = 1.2 - 0.0025 * (temperature + 40)
    currents = [[scale * (6e-4 * (1 - vin / vdd) * (1 - vout / vdd) - 5e-4 * vin / vdd * vout / vdd)
                 - 1e-6 * vout / vdd + 1e-7 * (i - 0.3 * j)
                 for j, vout in enumerate(levels)] for i, vin in enumerate(levels)]
    return drive.Surface("A", "", vdd, levels, currents)


def write_cell(libs, name, loads=LOADS, vdd=None):
    """One synthetic inv_2 Liberty file and its drive file at a corner."""
    corner = CORNERS[name]
    if vdd is not None:
        corner = Corner(corner.name, corner.process, vdd, corner.temp)
    temperature = corner.temp
    tables = {kind: np.array([[entry(kind, temperature, i, j) for j in range(len(loads))]
                              for i in range(len(SLEWS))]) for kind in KIND_SCALE}
    hotter = temperature + 40
    capacitance = {"rise": round(0.0021 + 0.000004 * hotter, 6), "fall": round(0.002 + 0.000003 * hotter, 6)}
    result = CellResult(cell=CELL, corner=corner, output="Y", function="!A", arcs=enumerate_arcs("Y", "!A"),
                        slews=list(SLEWS), loads=list(loads), tables={}, unconditional={"A": tables},
                        capacitance={"A": capacitance}, between={}, area=3.7536,
                        drive={("A", ""): surface_at(temperature, corner.vdd)})
    write_liberty(result, libs, COMMAND)
    drive.write_drive(result, libs, COMMAND)
    write_stand_in_fit(libs / name / f"{CELL}.lib", name)
    return libs / name / f"{CELL}.lib"


def write_stand_in_fit(path, name):
    """A fit file of a made-up family beside a synthetic cell, so that its arcs load; a stage computed from it
    has no meaning, and these tests judge tables, drives and weights alone."""
    from toric.stage import fitfile, fitting

    arcs = {}
    for arc in fitting.cell_arcs(path, CELL):
        ratios = np.concatenate(([0.0], np.geomspace(10.0, 1e7, 40)))
        family = fitting.Family(arc.drive, "stand-in", ratios, 1e3 + 0.5 * ratios, 2e3 + 0.6 * ratios)
        arcs[fitting.arc_key(arc)] = fitting.FamilyFit(family, arc.delay_table, arc.slew_table)
    cell_fit = fitting.CellFit(CELL, name, arcs, fitting.Error(0.0, "stand-in"))
    fitfile.write_fit(cell_fit, path, "stand-in fit of a synthetic cell")


@pytest.fixture
def libs(tmp_path):
    folder = tmp_path / "libs"
    for name in TT:
        write_cell(folder, name)
    print(f"\nsynthetic inv_2 at {', '.join(TT)} in {folder}")
    return folder


def at(temperature, name="tt_025C_1v80", folder=None):
    corner = CORNERS[name]
    return models_at(Corner(corner.name, corner.process, corner.vdd, temperature), folder or LIBS)


def values(folder, name, kind):
    cell = read_library(folder / name / f"{CELL}.lib").cell(CELL)
    return cell.timing("Y", "A").table(kind).values


def bilinear(table, i, j, slew, load):
    """Bilinear value in the cell (i, j) of the grid, written out by hand."""
    across = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    down = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    return ((1 - across) * (1 - down) * table[i][j] + across * (1 - down) * table[i + 1][j]
            + (1 - across) * down * table[i][j + 1] + across * down * table[i + 1][j + 1])


# Interpolation in temperature and in both axes

# (temperature, lower corner, upper corner, weight of the upper one by hand): the middle of the first and
# last intervals, and just inside each end of one in between
INTERVALS = [(-30.0, "tt_n40C_1v80", "tt_n20C_1v80", 10 / 20), (112.5, "tt_100C_1v80", "tt_125C_1v80", 12.5 / 25),
             (50.001, "tt_050C_1v80", "tt_075C_1v80", 0.001 / 25), (74.999, "tt_050C_1v80", "tt_075C_1v80", 24.999 / 25)]
INTERVAL_IDS = ["-30 C", "112.5 C", "50.001 C", "74.999 C"]
# (slew ns, load pF, cell of the grid): off the grid in the first interval of both axes, and in the last
POINTS = [(0.05, 0.004, 0, 0), (0.4, 0.03, 1, 1)]


@pytest.mark.parametrize("temperature, lower, upper, share", INTERVALS, ids=INTERVAL_IDS)
@pytest.mark.parametrize("slew, load, i, j", POINTS, ids=["first interval", "last interval"])
@pytest.mark.parametrize("input_edge, output_edge", [("rise", "fall"), ("fall", "rise")])
def test_tables_interpolate_in_temperature(libs, temperature, lower, upper, share, slew, load, i, j, input_edge,
                                           output_edge):
    models = at(temperature, folder=libs)
    print(f"{models.label}: {models.weights_text}")
    assert models.names == (lower, upper) and not models.extrapolated
    assert models.label == f"{lower} and {upper} interpolated at {temperature:g} C"
    arc = models.driver_arc(CELL, "A", input_edge)
    assert arc.output_edge == output_edge

    for kind, table in ((f"cell_{output_edge}", arc.delay_table), (f"{output_edge}_transition", arc.slew_table)):
        low, high = values(libs, lower, kind), values(libs, upper, kind)
        expected = (1 - share) * bilinear(low, i, j, slew, load) + share * bilinear(high, i, j, slew, load)
        found = table.lookup(slew, load)
        print(f"{kind} at {slew} ns, {load} pF: {found:.9f} ns, by hand {expected:.9f} ns "
              f"({lower} {bilinear(low, i, j, slew, load):.9f}, {upper} {bilinear(high, i, j, slew, load):.9f})")
        assert found == pytest.approx(expected, rel=1e-12, abs=0)
        # Tell the two corners apart, except where the weight leaves one of them almost alone
        if 0.01 < share < 0.99:
            assert not np.isclose(expected, bilinear(low, i, j, slew, load), rtol=1e-3)
            assert not np.isclose(expected, bilinear(high, i, j, slew, load), rtol=1e-3)
        assert bilinear(low, i, j, slew, load) != bilinear(high, i, j, slew, load)

    # Look up in seconds and farads through the arc as well
    expected_delay = (1 - share) * bilinear(values(libs, lower, f"cell_{output_edge}"), i, j, slew, load) \
        + share * bilinear(values(libs, upper, f"cell_{output_edge}"), i, j, slew, load)
    assert arc.delay(slew * NS, load * PF) == pytest.approx(expected_delay * NS, rel=1e-12)


@pytest.mark.parametrize("temperature, lower, upper, share", INTERVALS, ids=INTERVAL_IDS)
def test_drive_and_pins_interpolate_in_temperature(libs, temperature, lower, upper, share):
    models = at(temperature, folder=libs)
    arc = models.driver_arc(CELL, "A", "rise")
    low = drive.read_drive(libs / lower / f"{CELL}.drive.csv")[("A", "")]
    high = drive.read_drive(libs / upper / f"{CELL}.drive.csv")[("A", "")]
    expected = (1 - share) * low.currents + share * high.currents
    print(f"{models.label}: current at the first point {arc.drive.surface.currents[0, 0]:.6e} A, "
          f"by hand {expected[0, 0]:.6e} A")
    np.testing.assert_allclose(arc.drive.surface.currents, expected, rtol=1e-12, atol=0)
    assert arc.drive.surface.levels == low.levels and arc.drive.output_edge == "fall"

    # Look the weighted surface up off its levels in both axes
    vin, vout = 0.95, 1.75
    by_hand = (1 - share) * low.lookup(vin, vout)[0] + share * high.lookup(vin, vout)[0]
    assert arc.drive.surface.lookup(vin, vout)[0] == pytest.approx(by_hand, rel=1e-12)

    # Weight each edge's pin capacitance
    for edge in ("rise", "fall"):
        pins = [read_library(libs / name / f"{CELL}.lib").cell(CELL).pin("A") for name in (lower, upper)]
        given = [getattr(pin, f"{edge}_capacitance") * PF for pin in pins]
        found = models.pin_capacitance(CELL, "A", edge)
        print(f"{edge}_capacitance {found / 1e-15:.6f} fF between {given[0] / 1e-15:g} and {given[1] / 1e-15:g} fF")
        assert given[0] != given[1]
        assert found == pytest.approx((1 - share) * given[0] + share * given[1], rel=1e-12)
    assert models.max_transition(CELL, "Y") == 1.5


def test_same_files_give_the_same_drive_object(libs):
    # A fit made for a drive is found again by the drive's identity, so one state and weight gives one object
    first = at(75.0, folder=libs).driver_arc(CELL, "A", "rise")
    second = at(75.0, folder=libs).driver_arc(CELL, "A", "rise")
    assert first.drive is second.drive
    assert at(0.0, folder=libs).driver_arc(CELL, "A", "rise").drive is not first.drive


# A corner's own temperature

@pytest.mark.parametrize("name, temperature, own", [
    ("tt_025C_1v80", 25.0, "tt_025C_1v80"), ("tt_025C_1v80", 125.0, "tt_125C_1v80"),
    ("tt_125C_1v80", -40.0, "tt_n40C_1v80"), ("tt_n40C_1v80", -40.0, "tt_n40C_1v80"),
    ("tt_025C_1v80", 0.0, "tt_000C_1v80"), ("tt_025C_1v80", 50.0, "tt_050C_1v80"),
    ("tt_n40C_1v80", 75.0, "tt_075C_1v80"), ("tt_125C_1v80", 100.0, "tt_100C_1v80"),
    ("tt_075C_1v80", 75.0, "tt_075C_1v80"), ("tt_025C_1v80", -20.0, "tt_n20C_1v80"),
])
def test_corner_temperature_takes_that_corner_alone(libs, name, temperature, own):
    models = at(temperature, name, libs)
    print(f"\n{name} at {temperature:g} C: {models.label}")
    assert models.parts == ((own, 1.0),) and not models.extrapolated
    path = libs / own / f"{CELL}.lib"
    for edge in ("rise", "fall"):
        arc = models.driver_arc(CELL, "A", edge)
        alone = driver.driver_arc(path, CELL, "A", edge, vdd=1.8)
        assert arc == alone and arc.drive is alone.drive
        assert np.array_equal(arc.delay_table.values, values(libs, own, f"cell_{arc.output_edge}"))
        assert models.pin_capacitance(CELL, "A", edge) == pin_capacitance(path, CELL, "A", edge)


def test_committed_corner_unchanged():
    corner = CORNERS["tt_025C_1v80"]
    path = LIBS / corner.name / f"{CELL}.lib"
    models = models_at(corner)
    for edge in ("rise", "fall"):
        assert models.driver_arc(CELL, "A", edge) == driver.driver_arc(path, CELL, "A", edge, vdd=corner.vdd)
    stage = read_stage(FIXTURES / "branches.toml")
    result = compute(stage, corner)
    print(f"\n{result.models_label}: {[round(row.toric.delay * 1e12, 3) for row in result.rows]} ps")
    assert result.models_label == "tt_025C_1v80 at 25 C" and not result.extrapolated


@pytest.mark.parametrize("name, temperature", [("ss_n40C_1v44", -40.0), ("ff_100C_1v95", 100.0)])
def test_ss_and_ff_run_at_their_own_temperature(name, temperature):
    models = at(temperature, name)
    print(f"\n{models.label}")
    assert models.parts == ((name, 1.0),)


# Extrapolation

@pytest.mark.parametrize("temperature, lower, upper, extrapolated", [
    (130.0, "tt_100C_1v80", "tt_125C_1v80", True),
    (-45.0, "tt_n40C_1v80", "tt_n20C_1v80", True),
    (125.001, "tt_100C_1v80", "tt_125C_1v80", True),
    (-40.001, "tt_n40C_1v80", "tt_n20C_1v80", True),
    (124.999, "tt_100C_1v80", "tt_125C_1v80", False),
    (-39.999, "tt_n40C_1v80", "tt_n20C_1v80", False),
])
def test_extrapolation_is_flagged_and_uses_the_nearest_interval(libs, temperature, lower, upper, extrapolated):
    models = at(temperature, folder=libs)
    low, high = CORNERS[lower].temp, CORNERS[upper].temp
    share = (temperature - low) / (high - low)
    print(f"\n{temperature:g} C: {models.label}; {models.weights_text}")
    assert models.names == (lower, upper) and models.extrapolated == extrapolated
    assert ("EXTRAPOLATION" in models.label) == extrapolated
    assert [weight for _, weight in models.parts] == pytest.approx([1 - share, share], rel=1e-12, abs=1e-12)

    # Extend the nearest interval's line at one off-grid point
    arc = models.driver_arc(CELL, "A", "rise")
    expected = ((1 - share) * bilinear(values(libs, lower, "cell_fall"), 1, 1, 0.4, 0.03)
                + share * bilinear(values(libs, upper, "cell_fall"), 1, 1, 0.4, 0.03))
    assert arc.delay_table.lookup(0.4, 0.03) == pytest.approx(expected, rel=1e-12, abs=0)


def test_net_outside_the_film_tables_needs_direct_runs():
    # The film tables end at -40 and 125 C, and a net is never built from a clamped table
    from toric.net.build import build_network

    stage = read_stage(FIXTURES / "straight.toml")
    for temperature in (-40.5, 125.5):
        with pytest.raises(NetError) as caught:
            build_network(stage.net, "tt", temperature)
        assert f"{temperature:g} °C is outside -40 to 125 °C" in str(caught.value) and "direct run" in str(caught.value)
    build_network(stage.net, "tt", 125.0)


@pytest.mark.ngspice
def test_extrapolated_stage_takes_films_from_direct_runs(tmp_path):
    from toric.net.build import DirectFilms, build_network

    from toric.films.table import load_tables

    # A direct run at a temperature of the grid gives the table's own row, within the film bound
    stage = read_stage(FIXTURES / "straight.toml")
    direct = DirectFilms("tt", tmp_path / "build")
    key = ("film", "rnwell", 1.0)
    tabled = load_tables("tt")[key].at(125.0)
    found = direct.row(key, 125.0, "test")
    print(f"\nrnwell w=1 at 125 C: table {tabled}, direct {found}")
    assert set(found) == set(tabled)
    for column, value in tabled.items():
        assert found[column] == pytest.approx(value, rel=0.005, abs=1e-21)
    assert direct.runs == 1

    # Past 125 C the stage takes its films from such runs and is marked
    table = build_network(stage.net, "tt", 125.0)
    tabled_r = sum(value for _, _, value in table.resistors)
    tabled_c = sum(value for _, _, value in table.capacitors)
    libs = real_pair(tmp_path, ("tt_100C_1v80", "tt_125C_1v80"))
    result = compute(stage, Corner("tt_025C_1v80", "tt", 1.8, 130.0), libs, build_folder=tmp_path / "build")
    hot_r = sum(value for _, _, value in result.network.resistors)
    print(f"\nnet at 125 C from the tables: {tabled_r:.3f} ohm, {tabled_c * 1e15:.4f} fF; at 130 C by direct runs: "
          f"{hot_r:.3f} ohm; {result.models_label}")
    assert result.extrapolated and "EXTRAPOLATION" in result.models_label
    assert all(row.toric.delay > 0 for row in result.rows)
    # the net's resistance keeps rising past 125 C, by about what the last 5 C of the table give
    last = build_network(stage.net, "tt", 120.0)
    step = tabled_r - sum(value for _, _, value in last.resistors)
    assert hot_r - tabled_r == pytest.approx(step, rel=0.2)


# Files that cannot be weighted

def text_change(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))


def test_mismatched_grid_fails(libs):
    write_cell(libs, "tt_075C_1v80", loads=[0.0, 0.012, 0.05])
    with pytest.raises(NetError) as caught:
        at(62.5, folder=libs).driver_arc(CELL, "A", "rise")
    message = str(caught.value)
    print(f"\n{message}")
    assert "index_2 differs" in message
    assert str(libs / "tt_050C_1v80" / f"{CELL}.lib") in message and str(libs / "tt_075C_1v80" / f"{CELL}.lib") in message


def test_mismatched_max_capacitance_fails(libs):
    text_change(libs / "tt_075C_1v80" / f"{CELL}.lib", "max_capacitance : 0.05;", "max_capacitance : 0.04;")
    write_stand_in_fit(libs / "tt_075C_1v80" / f"{CELL}.lib", "tt_075C_1v80")
    with pytest.raises(NetError) as caught:
        at(62.5, folder=libs).driver_arc(CELL, "A", "rise")
    print(f"\n{caught.value}")
    assert "max_capacitance differs" in str(caught.value) and "tt_075C_1v80" in str(caught.value)


def test_mismatched_surface_levels_fail(libs):
    write_cell(libs, "tt_075C_1v80", vdd=1.7)
    with pytest.raises(NetError) as caught:
        at(62.5, folder=libs).driver_arc(CELL, "A", "rise")
    message = str(caught.value)
    print(f"\n{message}")
    assert "levels differ" in message
    assert f"tt_050C_1v80/{CELL}.drive.csv" in message and f"tt_075C_1v80/{CELL}.drive.csv" in message


def test_missing_drive_file_fails(libs):
    (libs / "tt_075C_1v80" / f"{CELL}.drive.csv").unlink()
    with pytest.raises(NetError) as caught:
        at(62.5, folder=libs).driver_arc(CELL, "A", "rise")
    print(f"\n{caught.value}")
    assert "no drive surface of A" in str(caught.value) and "tt_075C_1v80" in str(caught.value)


def test_garbled_corner_file_fails(libs):
    text_change(libs / "tt_075C_1v80" / f"{CELL}.lib", "cell_fall", "cell_fall ((")
    with pytest.raises(NetError) as caught:
        at(62.5, folder=libs).driver_arc(CELL, "A", "rise")
    print(f"\n{caught.value}")
    assert f"tt_075C_1v80/{CELL}.lib" in str(caught.value)


# A ladder corner left out for one cell

@pytest.mark.parametrize("temperature, gap", [(62.5, "tt_075C_1v80"), (75.0, "tt_075C_1v80"), (80.0, "tt_075C_1v80"),
                                              (-30.0, "tt_n40C_1v80"), (-40.0, "tt_n40C_1v80"),
                                              (130.0, "tt_125C_1v80")])
def test_bracket_past_a_missing_corner_is_a_listed_miss(libs, temperature, gap):
    (libs / gap / f"{CELL}.lib").unlink()
    models = at(temperature, folder=libs)
    for ask in (lambda: models.driver_arc(CELL, "A", "rise"), lambda: models.pin_capacitance(CELL, "A", "rise"),
                lambda: models.max_transition(CELL, "Y")):
        with pytest.raises(WideBracket) as caught:
            ask()
        print(f"\n{caught.value}")
        assert caught.value.keys == (f"toric:liberty:{CELL}/{gap}/present",)
        assert gap in str(caught.value)


@pytest.mark.parametrize("temperature, parts", [
    (50.0, (("tt_050C_1v80", 1.0),)), (100.0, (("tt_100C_1v80", 1.0),)),
    (87.5, (("tt_075C_1v80", 0.5), ("tt_100C_1v80", 0.5))), (30.0, (("tt_025C_1v80", 0.8), ("tt_050C_1v80", 0.2))),
])
def test_cell_without_a_far_corner_keeps_its_pair(libs, temperature, parts):
    # Beside a missing corner, a temperature on a corner takes it alone and a bracket of present corners stands
    (libs / "tt_000C_1v80" / f"{CELL}.lib").unlink()
    models = at(temperature, folder=libs)
    found = models.parts_of(CELL)
    print(f"\n{temperature:g} C: {models.label_of(CELL)}; {models.weights_of(CELL)}")
    assert [name for name, _ in found] == [name for name, _ in parts]
    assert [weight for _, weight in found] == pytest.approx([weight for _, weight in parts], rel=1e-12, abs=0)
    models.driver_arc(CELL, "A", "rise")


def test_pair_just_inside_the_widest_bracket_stands(tmp_path):
    # A configuration whose corners lie exactly MAX_BRACKET apart interpolates, one a little wider refuses
    corners = {name: CORNERS[name] for name in ("tt_025C_1v80", "tt_050C_1v80")}
    corners["tt_076C_1v80"] = Corner("tt_076C_1v80", "tt", 1.8, 50.0 + MAX_BRACKET + 1.0)
    assert CORNERS["tt_050C_1v80"].temp - CORNERS["tt_025C_1v80"].temp == MAX_BRACKET == 25.0
    parts, _ = parts_at(Corner("tt_025C_1v80", "tt", 1.8, 43.75), corners)
    assert parts == (("tt_025C_1v80", 0.25), ("tt_050C_1v80", 0.75))
    with pytest.raises(NetError) as caught:
        parts_at(Corner("tt_025C_1v80", "tt", 1.8, 75.5), corners)
    print(f"\n{caught.value}")
    assert "26 C apart" in str(caught.value) and "never interpolated over more than 25 C" in str(caught.value)


@pytest.mark.parametrize("temperature, lower, upper", [(62.5, "tt_050C_1v80", "tt_075C_1v80"),
                                                       (-0.001, "tt_n20C_1v80", "tt_000C_1v80"),
                                                       (0.001, "tt_000C_1v80", "tt_025C_1v80")])
def test_corner_picker_ignores_the_order_of_corners(temperature, lower, upper):
    corner = Corner("tt_025C_1v80", "tt", 1.8, temperature)
    forward = parts_at(corner, CORNERS)
    backward = parts_at(corner, dict(reversed(list(CORNERS.items()))))
    print(f"\n{temperature:g} C: {forward}")
    assert forward == backward
    assert [name for name, _ in forward[0]] == [lower, upper]


@pytest.mark.parametrize("name, temperature, words", [
    ("ss_n40C_1v44", 25.0, "at ss a stage runs only at its corner's own -40 C"),
    ("ss_n40C_1v44", -39.999, "at ss a stage runs only at its corner's own -40 C"),
    ("ff_100C_1v95", 100.001, "at ff a stage runs only at its corner's own 100 C"),
])
def test_other_process_off_its_temperature_fails(name, temperature, words):
    with pytest.raises(NetError) as caught:
        at(temperature, name)
    print(f"\n{caught.value}")
    assert words in str(caught.value) and name in str(caught.value)


@pytest.mark.parametrize("corner, words", [
    (Corner("tt_025C_1v80", "ss", 1.8, 25.0), "not ss and 1.8 V"),
    (Corner("tt_025C_1v80", "tt", 1.44, 25.0), "not tt and 1.44 V"),
    (Corner("nokit", "ss", 1.44, -40.0), "no such corner"),
    (Corner("tt_025C_1v80", "tt", 1.8, float("nan")), "not a number"),
    (Corner("tt_075C", "tt", 1.7, 75.0), "interpolation in temperature needs two"),
])
def test_garbled_corner_fails(corner, words):
    with pytest.raises(NetError) as caught:
        models_at(corner)
    print(f"\n{caught.value}")
    assert words in str(caught.value)


# The weakest state after weighting

def strength(currents):
    """The lesser current at mid-swing with the input at either rail, as the drive module ranks states."""
    return min(abs(currents[0, 9]), abs(currents[-1, 9]))


@pytest.mark.parametrize("order", ["x weaker when cold", "y weaker when cold"])
def test_weakest_state_is_taken_after_weighting(tmp_path, order):
    vdd = 1.8
    strong = surface_at(25.0, vdd).currents
    weak = strong * 0.9
    cold, hot = {"x": weak, "y": strong}, {"x": strong, "y": weak}
    if order == "y weaker when cold":
        cold, hot = hot, cold
    paths = []
    for name, states in (("tt_n40C_1v80", cold), ("tt_025C_1v80", hot)):
        surfaces = {("A", when): drive.Surface("A", when, vdd, drive.levels_of(vdd), currents)
                    for when, currents in states.items()}
        path = tmp_path / f"{name}.drive.csv"
        path.write_text(drive.drive_text(CELL, CORNERS[name], surfaces, COMMAND))
        paths.append(path)
    stamps = tuple((str(path), path.stat().st_mtime_ns, path.stat().st_size) for path in paths)

    # Near the cold corner its weakest state stands, near the hot one the other
    for weights in ((0.9, 0.1), (0.1, 0.9)):
        blended = {when: weights[0] * cold[when] + weights[1] * hot[when] for when in ("x", "y")}
        weakest = min(blended, key=lambda when: strength(blended[when]))
        found = blended_drive(stamps, weights, CELL, "A", None, "rise", "fall")
        print(f"\n{order}, weights {weights}: {found.surface.when} taken, {weakest} by hand "
              f"(x {strength(blended['x']):.6e} A, y {strength(blended['y']):.6e} A)")
        assert found.surface.when == weakest
        np.testing.assert_allclose(found.surface.currents, blended[weakest], rtol=1e-6)


# toric stage --temp and the stage bench

def real_pair(folder, names=("tt_050C_1v80", "tt_075C_1v80")):
    """A libs folder with the committed tt_025C_1v80 files of the inv_2 pair at two corners."""
    libs = folder / "libs"
    for name in names:
        (libs / name).mkdir(parents=True)
        for suffix in (".lib", ".drive.csv", ".fit.csv"):
            for cell in (CELL, "sky130_fd_sc_hdll__inv_2"):
                shutil.copy(LIBS / "tt_025C_1v80" / f"{cell}{suffix}", libs / name)
    return libs


def test_interpolated_stage_carries_its_label(tmp_path):
    # Equal files at both corners weight to the same numbers, so only the films move with temperature
    libs = real_pair(tmp_path)
    stage = read_stage(FIXTURES / "branches.toml")
    warm = Corner("tt_025C_1v80", "tt", 1.8, 62.5)
    result = compute(stage, warm, libs)
    alone = compute(stage, warm, libs, models=Models(warm, libs, (("tt_050C_1v80", 1.0),)))
    print(f"\n{result.models_label}: {[round(row.toric.delay * 1e12, 4) for row in result.rows]} ps, "
          f"one corner {[round(row.toric.delay * 1e12, 4) for row in alone.rows]} ps")
    assert result.models_label == "tt_050C_1v80 and tt_075C_1v80 interpolated at 62.5 C"
    assert result.models_weights == "tt_050C_1v80 0.5, tt_075C_1v80 0.5"
    assert not result.extrapolated and result.temperature == 62.5
    assert [row.toric.delay for row in result.rows] == pytest.approx([row.toric.delay for row in alone.rows],
                                                                     rel=1e-12, abs=0)


def test_cli_stage_at_a_temperature(tmp_path, capsys):
    libs = real_pair(tmp_path)
    code = main(["stage", str(FIXTURES / "branches.toml"), "--corner", "tt_025C_1v80", "--temp", "55",
                 "--libs", str(libs)])
    out = capsys.readouterr().out
    print(f"\nexit {code}\n{out}")
    assert code == 0
    lines = out.splitlines()
    assert lines[0].endswith("tt_025C_1v80 at 55 C")
    assert ("  driver tables: tt_050C_1v80 and tt_075C_1v80 interpolated at 55 C "
            "(weights tt_050C_1v80 0.8, tt_075C_1v80 0.2)") in lines
    assert not any("EXTRAPOLATION" in line for line in lines)


def test_cli_stage_past_a_left_out_corner_names_its_row(tmp_path, capsys):
    libs = real_pair(tmp_path, ("tt_050C_1v80", "tt_075C_1v80", "tt_100C_1v80"))
    (libs / "tt_075C_1v80" / "sky130_fd_sc_hdll__inv_2.lib").unlink()
    code = main(["stage", str(FIXTURES / "branches.toml"), "--corner", "tt_025C_1v80", "--temp", "62.5",
                 "--libs", str(libs)])
    captured = capsys.readouterr()
    print(f"\nexit {code}\n{captured.err}")
    assert code == 1 and captured.out == ""
    assert "the stage is a miss under toric:liberty:sky130_fd_sc_hdll__inv_2/tt_075C_1v80/present" in captured.err


@pytest.mark.parametrize("corner, temperature, words", [
    ("ss_n40C_1v44", "25", "at ss a stage runs only at its corner's own -40 C"),
    ("ff_100C_1v95", "99", "at ff a stage runs only at its corner's own 100 C"),
])
def test_cli_stage_refuses(tmp_path, capsys, corner, temperature, words):
    code = main(["stage", str(FIXTURES / "branches.toml"), "--corner", corner, "--temp", temperature,
                 "--libs", str(real_pair(tmp_path))])
    captured = capsys.readouterr()
    print(f"\nexit {code}\n{captured.err}")
    assert code == 1 and words in captured.err and captured.out == ""


def test_cli_stage_without_temperature_runs_at_the_corner(capsys):
    code = main(["stage", str(FIXTURES / "branches.toml"), "--corner", "tt_025C_1v80"])
    out = capsys.readouterr().out
    assert code == 0
    assert "  driver tables: tt_025C_1v80 at 25 C (weights tt_025C_1v80 1)" in out.splitlines()


def run_bench(folder, corner, process, vdd, temperature):
    header = folder / "header.spice"
    header.write_text(f".temp {temperature}\n")
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process, SIGNOFF_VDD=vdd,
                       SIGNOFF_TEMP=temperature, SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder / "run"))
    done = subprocess.run([sys.executable, "-m", "toric.verify.stage"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(f"\nexit {done.returncode}: {done.stderr.strip()}")
    return done


def test_bench_refuses_ss_off_its_temperature(tmp_path):
    done = run_bench(tmp_path, "ss_n40C_1v44", "ss", "1.44", "25")
    assert done.returncode != 0
    assert "stage bench: error: ss_n40C_1v44 at 25 C: at ss a stage runs only" in done.stderr
    assert "stages computed" not in done.stderr and "stage_delay_error_pct" not in done.stdout


def test_bench_names_its_tables(tmp_path, monkeypatch, capsys):
    # Past 125 C the bench names its extrapolated tables; the made-up header then stops the reference. One
    # stage stands in for the held-out set, since the line is printed before any stage is computed
    from toric.verify import stage as bench

    header = tmp_path / "header.spice"
    header.write_text(".temp 130\n")
    for name, value in (("SIGNOFF_CORNER", "tt_025C_1v80"), ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "130"), ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_DIR", str(tmp_path / "run"))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench, "held_out_stages", lambda: [read_stage(FIXTURES / "branches.toml")])
    with pytest.raises(runner.SpiceError) as caught:
        bench.main()
    captured = capsys.readouterr()
    print(f"\n{captured.err}\n{caught.value}")
    assert ("stage bench at tt_025C_1v80, 130 C: driver and sink tables from tt_100C_1v80 and tt_125C_1v80 "
            "extrapolated to 130 C, an EXTRAPOLATION of the models (weights tt_100C_1v80 -0.2, tt_125C_1v80 1.2), "
            "film tables at 130 C") in captured.err
    assert "1 stages computed" in captured.err and "stage_delay_error_pct" not in captured.out


@pytest.mark.ngspice
def test_cli_stage_past_the_tables_is_marked(tmp_path, capsys):
    code = main(["stage", str(FIXTURES / "branches.toml"), "--corner", "tt_025C_1v80", "--temp", "130",
                 "--libs", str(real_pair(tmp_path, ("tt_100C_1v80", "tt_125C_1v80"))), "--build", str(tmp_path / "build")])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert "an EXTRAPOLATION of the models (weights tt_100C_1v80 -0.2, tt_125C_1v80 1.2)" in out
    assert "film, wire and MIM values from direct ngspice runs at 130 C" in out


# Second source: one table entry against ngspice at that temperature

# The middle grid point, and the grid point where the first run of this test missed when 75 C lay between
# the corners at 25 and 125 C; at 75 C the ladder corner now stands alone, and 62.5 C lies between two. At -20 C,
# where the chord between -40 and 0 C missed at a 1.5 ns input, the ladder corner tt_n20C_1v80 now stands alone
SECOND_SOURCE_POINTS = [
    pytest.param(75.0, None, id="75 C middle"),
    pytest.param(75.0, (0.35839, 0.0070337), id="75 C bend"),
    pytest.param(62.5, None, id="62.5 C middle"),
    pytest.param(62.5, (0.35839, 0.0070337), id="62.5 C bend"),
    pytest.param(-20.0, (1.5, 0.0018754), id="-20 C slow input"),
]


@pytest.mark.parametrize("temperature, point", SECOND_SOURCE_POINTS)
def test_interpolated_entry_against_ngspice(tmp_path, temperature, point):
    models = at(temperature)
    for name in models.names:
        path = LIBS / name / f"{CELL}.lib"
        assert path.is_file(), f"{path} is not built yet; this test needs it and is never skipped"
    arc = models.driver_arc(CELL, "A", "rise")

    # Take a grid point away from the table's corners
    i, j = len(arc.delay_table.index_1) // 2, len(arc.delay_table.index_2) // 2
    if point is not None:
        i, j = list(arc.delay_table.index_1).index(point[0]), list(arc.delay_table.index_2).index(point[1])
    slew, load = float(arc.delay_table.index_1[i]), float(arc.delay_table.index_2[j])
    table_delay, table_slew = arc.delay_table.values[i, j], arc.slew_table.values[i, j]
    rising = models.driver_arc(CELL, "A", "fall").delay_table.values[i, j]
    print(f"\n{models.label}: grid point {i}, {j} at {slew:g} ns and {load:g} pF: cell_fall {table_delay:.6f} ns, "
          f"fall_transition {table_slew:.6f} ns (cell_rise {rising:.6f} ns)")

    # Simulate that one point at the temperature
    pool = Pool(jobs=1, build=tmp_path, quiet=True)
    try:
        characterizer = Characterizer(Corner("tt_direct", "tt", 1.8, temperature), pool=pool, build=tmp_path,
                                      log=lambda text: print(text))
        _, _, _, jobs = characterizer._jobs(CELL)
        [job] = [job for job in jobs if job.pin == "A" and job.input_edge == "rise"]
        points = characterizer.simulate([(job, slew, load, table_slew)], f"inv_2 at {temperature:g} C")
    finally:
        pool.close()
    simulated_delay, simulated_slew = points[(job.key, slew, load)]

    # Hold the table to ngspice within 1 %
    delay_error = 100 * (table_delay / simulated_delay - 1)
    slew_error = 100 * (table_slew / simulated_slew - 1)
    print(f"ngspice at {temperature:g} C: delay {simulated_delay:.6f} ns ({delay_error:+.4f} %), "
          f"slew {simulated_slew:.6f} ns ({slew_error:+.4f} %)")
    assert abs(delay_error) < 1.0 and abs(slew_error) < 1.0
    assert abs(rising / simulated_delay - 1) > 0.01, "a swapped edge would pass at this point"
