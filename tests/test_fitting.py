# Source fit on a grid: lanes, families, the check, fit files and their use in a stage

import math
import shutil

import numpy as np
import pytest

from toric import kit
from toric.kit import ROOT
from toric.liberty.reader import Table
from toric.net.network import NetError
from toric.net.stagefile import read_stage
from toric.stage import fitfile, fitting, lanes, source
from toric.stage.delay import compute
from toric.stage.driver import driver_arc
from toric.stage.inner import InnerModel
from toric.stage.source import Source, fit_direct, lumped_crossings

CORNER = "tt_025C_1v80"
LIBS = ROOT / "libs"
HD_INV = "sky130_fd_sc_hd__inv_2"
HDLL_INV = "sky130_fd_sc_hdll__inv_2"
HD_BUF = "sky130_fd_sc_hd__buf_8"
HELDOUT = ROOT / "tests" / "cases" / "heldout"
NS = 1e-9
PS = 1e-12
PF = 1e-12
FF = 1e-15
# Steps just past and just inside a limit
PAST = 1 + 1e-3
INSIDE = 1 - 1e-3


def committed(cell, edge, pin="A", when=None, with_fit=True):
    return driver_arc(LIBS / CORNER / f"{cell}.lib", cell, pin, edge, when=when, with_fit=with_fit)


def model_of(cell, edge):
    """The committed arc with its driver model and without its fit."""
    return committed(cell, edge, with_fit=False)


# Lanes against the scalar march

SCALAR_POINTS = [(HD_INV, "rise", 60 * PS, 2 * FF), (HD_INV, "fall", 900 * PS, 3.2 * FF),
                 (HD_BUF, "rise", 200 * PS, 100 * FF), (HD_BUF, "fall", 5 * PS, 0.1 * FF), (HD_BUF, "rise", 0.0, 10 * FF)]


@pytest.mark.parametrize("cell, edge, ramp, load", SCALAR_POINTS)
def test_lockstep_march_against_a_fine_scalar_march(cell, edge, ramp, load):
    arc = model_of(cell, edge)
    drive = arc.drive.at(0.1 * NS, load) if isinstance(arc.drive, InnerModel) else arc.drive
    scalar = lumped_crossings(Source(0.0, ramp, drive, arc.vdd, load), load, 16000)
    half, slew, samples = lanes.crossings(lanes.lay_out([drive]), np.array([ramp]), np.array([load]))
    print(f"\n{cell} {edge}, ramp {ramp / PS:g} ps into {load / FF:g} fF: half {half[0] / PS:.5f} against "
          f"{scalar[0] / PS:.5f} ps, slew {slew[0] / PS:.5f} against {scalar[1] / PS:.5f} ps, {samples[0]} samples")
    assert half[0] == pytest.approx(scalar[0], rel=3e-4, abs=0)
    assert slew[0] == pytest.approx(scalar[1], rel=3e-4, abs=0)
    assert samples[0] >= lanes.EDGE_SAMPLES


def test_inner_lanes_lay_out_as_the_inner_drive_does():
    arc = model_of(HD_BUF, "fall")
    slews = np.array([0.01, 0.2, 1.5]) * NS
    loads = np.array([0.0, 3.2, 500.0]) * FF
    laid, starts, spans = fitting.inner_waveforms(arc.drive, slews, loads, "test")
    each = lanes.lay_out([arc.drive.at(slew, load) for slew, load in zip(slews, loads)])
    ramps = spans * 1.1
    mine, theirs = lanes.crossings(laid, ramps, loads), lanes.crossings(each, ramps, loads)
    print(f"\nhalf times {mine[0] / PS} against {theirs[0] / PS} ps")
    assert np.allclose(mine[0], theirs[0], rtol=1e-12, atol=0)
    assert np.allclose(mine[1], theirs[1], rtol=1e-12, atol=0)


def test_lanes_refuse_a_load_without_charge():
    arc = model_of(HD_INV, "rise")
    with pytest.raises(NetError, match="not positive"):
        lanes.crossings(lanes.lay_out([arc.drive]), np.array([10 * PS]), np.array([0.0]))


# Interpolation, on tables whose corners all differ

GRID_1 = np.array([0.01, 0.1, 0.4, 1.5])
GRID_2 = np.array([0.0, 0.002, 0.01, 0.05])
VALUES = np.array([[1.0, 2.5, 4.0, 9.0], [1.5, 3.5, 5.5, 10.0], [2.2, 4.1, 6.3, 12.0], [3.0, 5.2, 7.9, 15.5]])
OFF_GRID = [(0.07, 0.004), (0.9, 0.03), (1.2, 0.045), (0.02, 0.001), (1.5, 0.05), (0.4, 0.006)]


@pytest.mark.parametrize("first, second", OFF_GRID)
def test_bilinear_against_the_liberty_lookup(first, second):
    table = Table(GRID_1, GRID_2, VALUES)
    found = fitting.bilinear(GRID_1, GRID_2, VALUES, np.array([first]), np.array([second]))[0]
    stacked = fitting.bilinear(GRID_1, GRID_2, np.stack((VALUES, 2 * VALUES), axis=-1), np.array([first]),
                               np.array([second]))[0]
    print(f"\n({first}, {second}): {found} against {table.lookup(first, second)}")
    assert found == pytest.approx(table.lookup(first, second), rel=1e-14)
    assert stacked == pytest.approx([found, 2 * found], rel=1e-14)


def test_bilinear_by_hand_in_the_last_interval():
    # (1.2, 0.045): 72.7 % of the way along the last slew interval, 87.5 % along the last load interval
    share_1, share_2 = (1.2 - 0.4) / 1.1, (0.045 - 0.01) / 0.04
    hand = ((1 - share_1) * (1 - share_2) * 6.3 + share_1 * (1 - share_2) * 7.9 + (1 - share_1) * share_2 * 12.0
            + share_1 * share_2 * 15.5)
    assert fitting.bilinear(GRID_1, GRID_2, VALUES, np.array([1.2]), np.array([0.045]))[0] == pytest.approx(hand)


@pytest.mark.parametrize("first, second", OFF_GRID)
def test_grid_fit_alignment_off_the_grid(first, second):
    fit = fitting.GridFit(GRID_1 * NS, GRID_2 * PF, VALUES * PS, 1.0 + VALUES / 100)
    shift, stretch = fit.alignment(first * NS, second * PF)
    table = Table(GRID_1, GRID_2, VALUES)
    assert shift == pytest.approx(table.lookup(first, second) * PS, rel=1e-12)
    assert stretch == pytest.approx(1.0 + table.lookup(first, second) / 100, rel=1e-12)


def grid_of(index_1, index_2):
    table = Table(np.asarray(index_1), np.asarray(index_2), np.zeros((len(index_1), len(index_2))))

    class Arc:
        delay_table = table
    return fitting.InnerGrid(Arc())


def test_halving_splits_both_intervals_of_a_cell_that_misses():
    grid = grid_of([0.01, 0.1, 1.5], [0.0, 0.002, 0.05])
    keys = grid.cell_keys()
    assert len(keys) == 4
    grid.cells = {key: fitting.Error(0.004, "held") for key in keys}
    grid.cells[keys[1]] = fitting.Error(0.0051, "missed")
    assert grid.halve()
    assert np.allclose(grid.in_slews, np.array([0.01, 0.055, 0.1, 1.5]) * NS)
    assert np.allclose(grid.loads, np.array([0.0, 0.002, 0.026, 0.05]) * PF)
    assert grid.split == 2
    # The cells that the new lines cut are checked again, the one they leave whole is kept
    assert set(grid.cells) == {keys[2]}
    assert len(grid.unchecked()) == 8


def test_halving_leaves_a_grid_whose_cells_all_hold():
    grid = grid_of([0.01, 0.1, 1.5], [0.0, 0.002, 0.05])
    grid.cells = {key: fitting.Error(fitting.LIMIT * INSIDE, "held") for key in grid.cell_keys()}
    assert not grid.halve()
    grid.cells[grid.cell_keys()[0]] = fitting.Error(fitting.LIMIT * PAST, "missed")
    assert grid.halve()


def test_split_puts_equal_parts_in_every_interval():
    found = fitting.split([0.0, 1.0, 4.0], 4)
    assert found.tolist() == [0.0, 0.25, 0.5, 0.75, 1.0, 1.75, 2.5, 3.25, 4.0]


def test_weighted_alignment_between_corners():
    cold = fitting.GridFit(GRID_1 * NS, GRID_2 * PF, VALUES * PS, 1.0 + VALUES / 100)
    hot = fitting.GridFit(GRID_1 * NS, GRID_2 * PF, 2 * VALUES * PS, 1.0 + VALUES / 50)
    weighted = fitting.WeightedFit(((0.25, cold), (0.75, hot)))

    class Model:
        def crossing_times(self, slew, load, what):
            return np.linspace(0.0, 100 * PS, 13)

    class Arc:
        drive = Model()

    start, ramp = weighted.params(Arc(), 0.9 * NS, 0.03 * PF)
    table = Table(GRID_1, GRID_2, VALUES).lookup(0.9, 0.03)
    natural_start, natural_span = fitting.extent_at(Model(), 0, 0, "test")
    assert start == pytest.approx(natural_start + (0.25 + 1.5) * table * PS, rel=1e-12)
    assert ramp == pytest.approx(natural_span * (1.0 + 0.25 * table / 100 + 0.75 * table / 50), rel=1e-12)
    with pytest.raises(NetError, match="different kinds"):
        fitting.WeightedFit(((0.5, cold), (0.5, fitting.FamilyFit(None, None, None)))).params(Arc(), 0.9 * NS, 0.0)


def test_curve_off_its_points_and_in_its_last_piece():
    x = np.linspace(0.0, 3.0, 31)
    curve = fitting.Curve(x, np.exp(x))
    for point in (0.05, 1.234, 2.96):
        assert curve(point) == pytest.approx(math.exp(point), rel=1e-4)
        inverse = curve.inverse(np.array([math.exp(point)]))[0]
        assert curve(inverse) == pytest.approx(math.exp(point), rel=1e-12)
        assert inverse == pytest.approx(point, abs=1e-4)


# Families of surface drives

def test_family_against_direct_marches():
    arc = model_of(HD_INV, "fall")
    family = fitting.Family(arc.drive, "test")
    fitting.grow_families([family], [1e7], "test")
    ratios = np.array([0.0, 37.0, 2900.0, 5.3e5])
    halves, slews = family.at(ratios)
    load = 20 * FF
    direct = [lumped_crossings(Source(0.0, ratio * load, arc.drive, arc.vdd, load), load, 16000) for ratio in ratios]
    for ratio, half, slew, (theirs_half, theirs_slew) in zip(ratios, halves, slews, direct):
        print(f"\nratio {ratio:g}: half {half * load / PS:.4f} against {theirs_half / PS:.4f} ps, slew "
              f"{slew * load / PS:.4f} against {theirs_slew / PS:.4f} ps")
        assert half * load == pytest.approx(theirs_half, rel=3e-4)
        assert slew * load == pytest.approx(theirs_slew, rel=3e-4)


def test_family_whose_slew_falls_with_the_ramp_is_refused():
    arc = model_of(HD_INV, "fall")
    with pytest.raises(NetError, match="falls by"):
        fitting.Family(arc.drive, "test", [0.0, 1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0], [5.0, 5.0, 4.9, 6.0])


def test_family_holds_a_step_slew_that_the_rounding_moves():
    arc = model_of(HD_INV, "fall")
    family = fitting.Family(arc.drive, "test", [0.0, 1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0],
                            [5.0, 5.0 * (1 - 1e-7), 5.0, 6.0])
    assert (np.diff(family.slews) >= 0).all()


def test_family_aims_just_past_a_step_as_slow_as_the_table():
    arc = model_of(HD_INV, "fall")
    family = fitting.Family(arc.drive, "test")
    fitting.grow_families([family], [1e6], "test")
    ratio = family.ratio_for(np.array([0.5 * family.slews[0]]))[0]
    assert family.at(np.array([ratio]))[1][0] == pytest.approx(family.slews[0] * (1 + source.PLATEAU), rel=1e-6)


# Second source: committed fits against direct scalar fits

def direct_check(arc, slew, load):
    fitted = source.fit(arc, slew, load, "test")
    direct = fit_direct(arc, slew, load, "test", steps=16000)
    print(f"\n{arc.cell} {arc.input_edge} at {slew / NS:g} ns, {load / FF:g} fF: ramp {fitted.ramp / PS:.4f} against "
          f"{direct.ramp / PS:.4f} ps, half {(fitted.delay - fitted.t0) / PS:.4f} against "
          f"{(direct.delay - direct.t0) / PS:.4f} ps")
    assert fitted.ramp == pytest.approx(direct.ramp, rel=5e-4, abs=0)
    assert fitted.delay - fitted.t0 == pytest.approx(direct.delay - direct.t0, rel=5e-4, abs=0)


@pytest.mark.parametrize("cell, edge, slew, load", [(HD_INV, "rise", 0.2137 * NS, 7.3 * FF),
                                                    (HDLL_INV, "fall", 1.1 * NS, 41.0 * FF)])
def test_committed_surface_fit_against_a_direct_fit(cell, edge, slew, load):
    direct_check(committed(cell, edge), slew, load)


def test_committed_inner_fit_against_a_direct_fit_at_a_grid_point():
    arc = committed(HD_BUF, "rise")
    fit = arc.fit
    slew, load = fit.in_slews[5], fit.loads[7]
    direct_check(arc, float(slew), float(load))


def test_stage_with_the_fit_against_direct_fits_at_its_own_slew_and_ceff(monkeypatch):
    stage = read_stage(HELDOUT / "g04.toml")
    corner = kit.load_corners()[CORNER]
    fitted = compute(stage, corner, LIBS)

    # Fit directly at every trial load of the same stage
    from toric.stage import ceff

    monkeypatch.setattr(ceff, "fit", lambda arc, slew, load, what, drive=None: fit_direct(arc, slew, load, what,
                                                                                         drive, steps=4000))
    direct = compute(stage, corner, LIBS)
    for mine, theirs in zip(fitted.rows, direct.rows):
        print(f"\n{stage.name} {mine.node}: delay {mine.toric.delay / PS:.3f} against {theirs.toric.delay / PS:.3f} ps, "
              f"slew {mine.toric.slew / PS:.3f} against {theirs.toric.slew / PS:.3f} ps")
        assert mine.toric.delay == pytest.approx(theirs.toric.delay, rel=5e-3)
        assert mine.toric.slew == pytest.approx(theirs.toric.slew, rel=5e-3)


# The check: its limit and its worst

def points_and_model(delay_errors, slew_errors):
    """Two table points and a model that misses them by the given shares, the delay judged against itself."""
    delays, slews = np.array([100.0, 200.0]) * PS, np.array([20.0, 40.0]) * PS
    points = fitting.Points(np.array([0.1, 0.2]) * NS, np.array([1.0, 2.0]) * FF, delays, slews)
    model = (delays * (1 + np.array(delay_errors)), slews * (1 + np.array(slew_errors)))
    return points, model


class NamedArc:
    cell, pin, input_edge, when = "nokit_cell", "A", "rise", None


@pytest.mark.parametrize("step, passes", [(PAST, False), (INSIDE, True)], ids=["past", "inside"])
@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_limit_just_past_and_just_inside(step, passes, quantity):
    shares = [fitting.LIMIT * step, 0.0]
    points, model = points_and_model(shares if quantity == "delay" else [0, 0], shares if quantity == "slew" else [0, 0])
    found = max(fitting.judge(NamedArc(), points, model, "fit cell centre"), key=lambda error: error.value)
    cell_fit = fitting.CellFit("nokit_cell", CORNER, {}, found)
    print(f"\n{found.text}: {found.value:.5%}")
    assert found.value == pytest.approx(fitting.LIMIT * step, rel=1e-9)
    assert cell_fit.holds == passes


@pytest.mark.parametrize("delay_errors, slew_errors, worst, point", [
    ([0.002, 0.004], [0.0, 0.0], 0.004, "0.2 ns"), ([0.004, 0.002], [0.0, 0.0], 0.004, "0.1 ns"),
    ([0.0, 0.0], [0.003, 0.001], 0.003, "0.1 ns"), ([0.0, 0.0], [0.001, 0.003], 0.003, "0.2 ns")])
def test_worst_of_unequal_misses_in_both_orders(delay_errors, slew_errors, worst, point):
    points, model = points_and_model(delay_errors, slew_errors)
    found = max(fitting.judge(NamedArc(), points, model, "fit grid point"), key=lambda error: error.value)
    print(f"\n{found.text}")
    assert found.value == pytest.approx(worst, rel=1e-9)
    assert f"at {point}" in found.text


def test_model_that_gives_no_figure_fails_the_check():
    points, model = points_and_model([0.0, 0.0], [0.0, 0.0])
    found = fitting.judge(NamedArc(), points, (model[0], np.array([math.nan, 1.0])), "fit grid point")
    assert found[0].value == math.inf


# Fit files

@pytest.fixture
def copy(tmp_path):
    """A copy of hd inv_2's and hd buf_8's model files at one corner, fit files included."""
    folder = tmp_path / "libs" / CORNER
    folder.mkdir(parents=True)
    for cell in (HD_INV, HD_BUF):
        for path in fitfile.model_files(LIBS / CORNER / f"{cell}.lib") + [fitfile.fit_path(LIBS / CORNER / f"{cell}.lib")]:
            shutil.copy(path, folder)
    return folder


def refused(folder, cell, pattern):
    with pytest.raises(NetError, match=pattern) as failure:
        driver_arc(folder / f"{cell}.lib", cell, "A", "rise")
    print(f"\n{failure.value}")
    assert str(fitfile.fit_path(folder / f"{cell}.lib")) in str(failure.value)


def test_copied_fit_file_is_taken(copy):
    arc = driver_arc(copy / f"{HD_BUF}.lib", HD_BUF, "A", "rise")
    assert isinstance(arc.fit, fitting.GridFit)


def test_fit_file_missing_is_refused(copy):
    fitfile.fit_path(copy / f"{HD_INV}.lib").unlink()
    refused(copy, HD_INV, "no fit file")


def test_fit_file_with_a_wrong_digest_is_refused(copy):
    path = copy / f"{HD_INV}.drive.csv"
    path.write_text(path.read_text() + "\n")
    refused(copy, HD_INV, "has changed since the fit was made")


def test_fit_file_of_an_inner_cell_refuses_a_changed_stage_file(copy):
    path = copy / f"{HD_BUF}.stage.csv"
    path.write_text(path.read_text().replace("# corner", "#  corner", 1))
    refused(copy, HD_BUF, f"{HD_BUF}.stage.csv has changed")


def test_fit_file_of_another_version_is_refused(copy):
    path = fitfile.fit_path(copy / f"{HD_INV}.lib")
    path.write_text(path.read_text().replace(f"# version {fitting.VERSION}\n", f"# version {fitting.VERSION + 1}\n"))
    refused(copy, HD_INV, "version")


@pytest.mark.parametrize("old, new, pattern", [
    (",values\n", ",numbers\n", "column line"),
    ("family,A,,rise,ratio_s_per_f,0,", "family,A,,rise,ratio_s_per_f,zero,", "not a number"),
    ("# split 1\n", "# split 17\n", "split 17"),
    ("# split 1\n", "", "no split line"),
], ids=["columns", "number", "split", "no split"])
def test_garbled_fit_file_is_refused(copy, old, new, pattern):
    path = fitfile.fit_path(copy / f"{HD_INV}.lib")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    refused(copy, HD_INV, pattern)


def test_fit_file_without_the_arc_is_refused(copy):
    path = fitfile.fit_path(copy / f"{HD_INV}.lib")
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("family,A,,rise,")))
    refused(copy, HD_INV, "no fit of this arc")


def test_fit_command_writes_a_file_that_names_it(tmp_path, capsys):
    from toric.cli import main

    folder = tmp_path / CORNER
    folder.mkdir()
    for path in fitfile.model_files(LIBS / CORNER / f"{HD_INV}.lib"):
        shutil.copy(path, folder)
    assert main(["fit", "--cells", HD_INV, "--corner", CORNER, "--libs", str(tmp_path), "--jobs", "1"]) == 0
    text = fitfile.fit_path(folder / f"{HD_INV}.lib").read_text()
    print(capsys.readouterr().out)
    assert f"# Command: toric fit --corner {CORNER} --cells {HD_INV}\n" in text
    assert text.split("# sha256")[1:] == fitfile.fit_path(LIBS / CORNER / f"{HD_INV}.lib").read_text().split(
        "# sha256")[1:]


def test_fit_command_refuses_an_unknown_corner(tmp_path, capsys):
    from toric.cli import main

    assert main(["fit", "--cells", HD_INV, "--corner", "nokit_corner", "--libs", str(tmp_path)]) == 1
    assert "unknown corner 'nokit_corner'" in capsys.readouterr().err
