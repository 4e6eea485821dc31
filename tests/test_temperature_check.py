# Temperature check of the driver tables

import tomllib

import numpy as np
import pytest

from toric import kit
from toric.kit import ROOT, Corner
from toric.liberty.arcs import enumerate_arcs
from toric.liberty.characterize import GRID_POINTS, CellResult, Characterizer, axes_of
from toric.liberty.reader import LibertyError, Table, read_library
from toric.liberty.writer import write_liberty
from toric.net.network import NetError
from toric.spice.pool import Pool
from toric.verify import temperature
from toric.verify.temperature import (Bound, CheckError, Point, Run, arcs_of, compare_tables, direct_tables,
                                      interpolated_tables, judge, judge_cell, liberty_tables, misses, read_bound,
                                      report_text, worst, worst_relative)

CELL = "sky130_fd_sc_hd__inv_2"
LIBS = ROOT / "libs"
BOUND = Bound(percent=5.0, ps=2.0)
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.0, 0.01, 0.05]
COMMAND = "pytest tests/test_temperature_check.py"
# Two synthetic tt corners 25 C apart, so that 37.5 C lies halfway between them
SYNTHETIC = {"tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25.0),
             "tt_050C_1v80": Corner("tt_050C_1v80", "tt", 1.8, 50.0)}


def point(interpolated_ps, direct_ps, slew=0.1, load=0.01):
    return Point(slew, load, interpolated_ps / 1e3, direct_ps / 1e3)


# Limits

def test_bound_comes_from_the_limits_file():
    limits = tomllib.loads(kit.LIMITS.read_text())["limits"]
    bound = read_bound()
    print(f"\n{kit.LIMITS.name}: {bound.percent:g} % or {bound.ps:g} ps")
    assert (bound.percent, bound.ps) == (float(limits["arc_error_pct"]), float(limits["arc_error_ps"]))


@pytest.mark.parametrize("text", ["[limits]\narc_error_pct = 5\n", "[limits]\narc_error_ps = 2\n",
                                  "[limits]\narc_error_pct = 'five'\narc_error_ps = 2\n",
                                  "[limits]\narc_error_pct = -5\narc_error_ps = 2\n", "[limits"])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match="arc_error_pct and arc_error_ps") as caught:
        read_bound(path)
    print(f"\n{caught.value}")


# Miss rule

# (interpolated ps, direct ps, misses): just past both limits, just under either, and the same below the direct value
RULE_CASES = [
    pytest.param(40.0 + 2.001, 40.0, True, id="past-both"),
    pytest.param(30.0 + 1.999, 30.0, False, id="under-ps"),
    pytest.param(40.1 + 2.001, 40.1, False, id="under-percent"),
    pytest.param(40.0 - 2.001, 40.0, True, id="past-both-below"),
    pytest.param(30.0 - 1.999, 30.0, False, id="under-ps-below"),
    pytest.param(40.1 - 2.001, 40.1, False, id="under-percent-below"),
]


@pytest.mark.parametrize("interpolated_ps, direct_ps, expected", RULE_CASES)
def test_miss_needs_both_limits_passed(interpolated_ps, direct_ps, expected):
    found = point(interpolated_ps, direct_ps)
    print(f"\n{found.error_ps:+.4f} ps, {found.percent:+.4f} %: {'miss' if misses(found, BOUND) else 'held'}")
    assert misses(found, BOUND) is expected


def test_negative_error_is_judged_by_its_magnitude():
    below, above = point(37.0, 40.0), point(43.0, 40.0)
    print(f"\nbelow {below.error_ps:+.3f} ps {below.percent:+.3f} %, above {above.error_ps:+.3f} ps {above.percent:+.3f} %")
    assert below.error_ps == pytest.approx(-3.0, rel=1e-9, abs=0)
    assert below.percent == pytest.approx(-7.5, rel=1e-9, abs=0)
    assert misses(below, BOUND) and misses(above, BOUND)
    assert worst_relative([below], BOUND) is below


# Worst points

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_largest_error_in_either_order(order):
    smaller, larger = point(43.0, 40.0, slew=0.01), point(36.0, 40.0, slew=1.0)
    points = [(smaller, larger)[index] for index in order]
    print(f"\norder {order}: worst at {worst(points).slew} ns")
    assert worst(points) is larger


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_relative_takes_the_largest_percent_above_the_floor(order):
    # Most in % but under 2 ps, then 10 % over 3 ps, then 5.5 % over 5.5 ps
    small = point(11.9, 10.0)
    high = point(33.0, 30.0)
    low = point(105.5, 100.0)
    points = [(small, high, low)[index] for index in order]
    found = worst_relative(points, BOUND)
    print(f"\norder {order}: worst above 2 ps {found.percent:+.2f} %, worst in ps {worst(points).error_ps:+.2f}")
    assert found is high
    assert worst(points) is low


@pytest.mark.parametrize("first, second", [((0, 0), (2, 2)), ((2, 2), (0, 0))])
def test_judge_picks_the_worst_point_and_the_worst_miss(first, second):
    # A miss of -3.5 ps at 40 ps, and a larger error of +9 ps that holds at 500 ps
    direct = Table(np.array(SLEWS), np.array(LOADS), np.full((3, 3), 0.040))
    direct.values[second] = 0.5
    interpolated = Table(direct.index_1, direct.index_2, direct.values.copy())
    interpolated.values[first] -= 0.0035
    interpolated.values[second] += 0.009
    row = judge(CELL, 37.5, (("tt_025C_1v80", 1.0),), ("A", None, "cell_rise"), interpolated, direct, BOUND)
    print(f"\nworst {row.worst.error_ps:+.3f} ps, worst miss {row.worst_miss.error_ps:+.3f} ps, "
          f"worst above 2 ps {row.relative.percent:+.2f} %, {row.missing} of {row.count} miss")
    assert row.worst.error_ps == pytest.approx(9.0, rel=1e-9, abs=0)
    assert row.worst_miss.error_ps == pytest.approx(-3.5, rel=1e-9, abs=0)
    assert row.relative is row.worst_miss
    assert (row.missing, row.count) == (1, 9)


def test_worst_relative_is_none_under_the_floor():
    assert worst_relative([point(41.9, 40.0), point(0.5, 0.1)], BOUND) is None


def test_worst_of_no_points_fails():
    with pytest.raises(CheckError, match="no points"):
        worst([])


# Grids and files

def table(slews=SLEWS, loads=LOADS, offset=0.0):
    values = np.array([[0.02 + 0.3 * slew + 5.0 * load + offset for load in loads] for slew in slews])
    return Table(np.array(slews), np.array(loads), values)


@pytest.mark.parametrize("other", [table(loads=[0.0, 0.01, 0.06]), table(slews=[0.01, 0.2, 1.0]),
                                   table(loads=[0.0, 0.01])], ids=["load", "slew", "size"])
def test_grid_that_differs_raises(other):
    with pytest.raises(CheckError, match="differs") as caught:
        compare_tables(table(), other, "inv_2 A/unconditional/cell_rise at 37.5 C")
    print(f"\n{caught.value}")


def test_values_off_their_grid_raise():
    broken = Table(np.array(SLEWS), np.array(LOADS), np.zeros((3, 2)))
    with pytest.raises(CheckError, match="shape"):
        compare_tables(table(), broken, "inv_2")


def test_compare_covers_every_grid_point():
    points = compare_tables(table(offset=0.001), table(), "inv_2")
    print(f"\n{len(points)} points, errors {sorted({round(each.error_ps, 9) for each in points})} ps")
    assert [(each.slew, each.load) for each in points] == [(s, c) for s in SLEWS for c in LOADS]
    assert all(each.error_ps == pytest.approx(1.0, rel=1e-9, abs=0) for each in points)


def write_synthetic(libs, name, loads=LOADS, scale=1.0):
    """A synthetic inv_2 file at a synthetic corner: a Liberty file as Toric writes it, on a 3x3 grid."""
    corner = SYNTHETIC[name]
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    tables = {kind: scale * (1 + 0.1 * index) * table(loads=loads).values for index, kind in enumerate(kinds)}
    result = CellResult(cell=CELL, corner=corner, output="Y", function="!A", arcs=enumerate_arcs("Y", "!A"),
                        slews=list(SLEWS), loads=list(loads), tables={}, unconditional={"A": tables},
                        capacitance={"A": {"rise": 0.0021, "fall": 0.002}}, between={}, area=3.7536)
    return write_liberty(result, libs, COMMAND)


def test_synthetic_pair_is_weighted_halfway(tmp_path):
    first = write_synthetic(tmp_path, "tt_025C_1v80")
    write_synthetic(tmp_path, "tt_050C_1v80", scale=1.2)
    found = interpolated_tables(CELL, 37.5, tmp_path, SYNTHETIC)
    print(f"\n{found.parts}")
    assert found.parts == (("tt_025C_1v80", 0.5), ("tt_050C_1v80", 0.5))
    given = liberty_tables(first, CELL, SYNTHETIC["tt_025C_1v80"])
    for key, weighted in found.tables.items():
        assert np.allclose(weighted.values, 1.1 * given[key].values, rtol=1e-12, atol=0)


def test_corners_with_different_grids_raise(tmp_path):
    write_synthetic(tmp_path, "tt_025C_1v80")
    write_synthetic(tmp_path, "tt_050C_1v80", loads=[0.0, 0.01, 0.06])
    with pytest.raises(CheckError, match="index_2 differs") as caught:
        interpolated_tables(CELL, 37.5, tmp_path, SYNTHETIC)
    print(f"\n{caught.value}")


def test_missing_liberty_file_fails(tmp_path):
    write_synthetic(tmp_path, "tt_025C_1v80")
    with pytest.raises(NetError, match="tt_050C_1v80") as caught:
        interpolated_tables(CELL, 37.5, tmp_path, SYNTHETIC)
    print(f"\n{caught.value}")


def test_garbled_liberty_file_fails(tmp_path):
    write_synthetic(tmp_path, "tt_025C_1v80")
    path = write_synthetic(tmp_path, "tt_050C_1v80")
    path.write_text(path.read_text()[:2000])
    with pytest.raises(LibertyError) as caught:
        interpolated_tables(CELL, 37.5, tmp_path, SYNTHETIC)
    print(f"\n{caught.value}")


def test_file_at_another_temperature_fails(tmp_path):
    path = write_synthetic(tmp_path, "tt_025C_1v80")
    with pytest.raises(CheckError, match="nominal") as caught:
        liberty_tables(path, CELL, SYNTHETIC["tt_050C_1v80"])
    print(f"\n{caught.value}")


def test_command_with_no_liberty_files_fails(tmp_path, capsys):
    code = temperature.main(["--cells", CELL, "--temps", "37.5", "--libs", str(tmp_path / "libs"),
                             "--build", str(tmp_path / "build"), "--jobs", "1"])
    err = capsys.readouterr().err
    print(err)
    assert code == 2
    assert "is missing" in err


def test_command_resolves_relative_folders(tmp_path, monkeypatch):
    # Every ngspice run starts in a run folder of its own, so a relative build folder would lose its headers
    taken = {}

    def stop(cells, temperatures, libs, build, jobs, bound, log):
        taken.update(libs=libs, build=build)
        raise CheckError("stopped before any run")

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(temperature, "measure", stop)
    assert temperature.main(["--cells", CELL, "--temps", "37.5", "--libs", "libs", "--build", "build"]) == 2
    print(f"\n{taken}")
    assert taken == {"libs": tmp_path / "libs", "build": tmp_path / "build"}


def test_default_cells_and_temperatures(monkeypatch):
    # No --cells or --temps takes the limits file's fourteen cells and the middle of every ladder interval
    taken = {}

    def stop(cells, temperatures, libs, build, jobs, bound, log):
        taken.update(cells=cells, temperatures=temperatures)
        raise CheckError("stopped before any run")

    monkeypatch.setattr(temperature, "measure", stop)
    assert temperature.main([]) == 2
    print(f"\n{taken}")
    assert taken["cells"] == kit.load_cells() and len(taken["cells"]) == 14
    assert taken["temperatures"] == [-30.0, -10.0, 12.5, 37.5, 62.5, 87.5, 112.5]


def test_midpoints_of_an_uneven_ladder():
    # Intervals of 10, 25 and 40 C, listed out of order, with an ss corner that is no part of the ladder
    corners = {name: Corner(name, "tt", 1.8, temp) for name, temp in
               (("tt_065C_1v80", 65.0), ("tt_000C_1v80", 0.0), ("tt_025C_1v80", 25.0), ("tt_n10C_1v80", -10.0))}
    corners["ss_n40C_1v44"] = Corner("ss_n40C_1v44", "ss", 1.44, -40.0)
    assert temperature.midpoints(corners) == [-5.0, 12.5, 45.0]


def test_midpoints_without_the_grid_corner_fail():
    with pytest.raises(CheckError, match="tt_025C_1v80"):
        temperature.midpoints({"tt_050C_1v80": SYNTHETIC["tt_050C_1v80"]})


# Direct tables

def test_direct_groups_match_the_written_groups():
    cell = "sky130_fd_sc_hd__mux2_1"
    path = LIBS / "tt_025C_1v80" / f"{cell}.lib"
    written = liberty_tables(path, cell, kit.load_corners()["tt_025C_1v80"])
    found_arcs = arcs_of(cell)
    kinds = {kind: np.zeros((3, 3)) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    tables = {(arc.pin, index): kinds for arc in found_arcs for index in range(len(arc.states))}
    direct = direct_tables(found_arcs, tables, {arc.pin: kinds for arc in found_arcs}, SLEWS, LOADS)
    groups = sorted({temperature.table_label(pin, when, "") for pin, when, _ in direct})
    print(f"\n{cell}: {len(direct)} tables in groups {', '.join(groups)}")
    assert set(direct) == set(written)


def test_tables_that_the_direct_run_lacks_fail(tmp_path):
    write_synthetic(tmp_path, "tt_025C_1v80")
    write_synthetic(tmp_path, "tt_050C_1v80")
    found = interpolated_tables(CELL, 37.5, tmp_path, SYNTHETIC)
    direct = dict(found.tables)
    direct.pop(("A", None, "fall_transition"))
    with pytest.raises(CheckError, match="A/unconditional/fall_transition") as caught:
        judge_cell(CELL, 37.5, found, direct, BOUND)
    print(f"\n{caught.value}")


# Report

def test_report_names_the_run_and_every_miss():
    held = judge(CELL, 37.5, (("tt_025C_1v80", 0.5), ("tt_050C_1v80", 0.5)), ("A", None, "cell_fall"),
                 table(), table(offset=0.0001), BOUND)
    missed = judge(CELL, 37.5, (("tt_025C_1v80", 0.5), ("tt_050C_1v80", 0.5)), ("A", None, "cell_rise"),
                   table(offset=0.05), table(), BOUND)
    text = report_text(Run([held, missed], 1234, 1240, 56.0, 2), BOUND, "2000-01-01 00:00 UTC", "0123456789ab + changes",
                       "python -m toric.verify.temperature --temps 37.5")
    print(f"\n{text}")
    lines = text.splitlines()
    assert "make temperature-check" in lines[0] and "Do not edit" in lines[0]
    assert "0123456789ab + changes" in text and "1234 transients for 1240 direct points" in text
    assert f"## {CELL}" in text
    misses_part = text[text.index("## Misses"):]
    assert "A/unconditional/cell_rise at 37.5 C misses at 9 of 9 points; the worst of them is +50.000 ps" in misses_part
    assert "cell_fall" not in misses_part


# Committed files

def test_committed_inv_2_at_62C_is_the_hand_weighting():
    found = interpolated_tables(CELL, 62.5, LIBS)
    weights = [weight for _, weight in found.parts]
    print(f"\n{CELL} at 62.5 C: {temperature.parts_text(found.parts)}")
    assert [name for name, _ in found.parts] == ["tt_050C_1v80", "tt_075C_1v80"]
    assert weights == [0.5, 0.5]

    # Weight one grid point by hand
    i, j = 5, 7
    for kind in ("cell_rise", "fall_transition"):
        values = [read_library(LIBS / name / f"{CELL}.lib").cell(CELL).timing("Y", "A").table(kind).values[i, j]
                  for name, _ in found.parts]
        by_hand = sum(weight * value for weight, value in zip(weights, values))
        got = found.tables[("A", None, kind)].values[i, j]
        print(f"{kind} at point {i}, {j}: {got:.9f} ns, by hand {by_hand:.9f} ns from {values}")
        assert got == pytest.approx(by_hand, rel=1e-12, abs=0)


@pytest.mark.ngspice
def test_grid_tables_repeat_the_committed_file(tmp_path):
    # Take the first points of the committed grid, the fewest that a fixed grid may have
    slews, loads = axes_of(LIBS / "tt_025C_1v80" / f"{CELL}.lib", CELL)
    slews, loads = slews[:GRID_POINTS], loads[:GRID_POINTS]
    committed = liberty_tables(LIBS / "tt_025C_1v80" / f"{CELL}.lib", CELL, kit.load_corners()["tt_025C_1v80"])

    # Run the grid directly at 25 C
    pool = Pool(jobs=2, build=tmp_path, quiet=True)
    try:
        characterizer = Characterizer(Corner("tt at 25 C", "tt", 1.8, 25.0), pool=pool, build=tmp_path,
                                      log=lambda text: print(text))
        tables, unconditional = characterizer.grid_tables(CELL, (slews, loads))
    finally:
        pool.close()
    print(f"{sum(characterizer.transients.values())} transients")
    assert set(tables) == {("A", 0)} and set(unconditional) == {"A"}

    # Hold every point to the file, which rounds to 7 digits
    direct = direct_tables(arcs_of(CELL), tables, unconditional, slews, loads)
    for key, found in direct.items():
        for each in compare_tables(Table(found.index_1, found.index_2, committed[key].values[:GRID_POINTS, :GRID_POINTS]),
                                   found, temperature.table_label(*key)):
            assert each.interpolated == pytest.approx(each.direct, rel=1e-6, abs=0), (key, each)
        print(f"{temperature.table_label(*key)}: {GRID_POINTS}x{GRID_POINTS} points as in the committed file")
