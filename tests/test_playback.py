# Drive data playback tests

import math
import shutil

import numpy as np
import pytest

from toric.kit import ROOT, load_cells
from toric.liberty import drive
from toric.net.network import NetError
from toric.spice import runner
from toric.stage import fitfile, fitting
from toric.stage.compare import floor_seconds
from toric.stage.reference import SinkProbe
from toric.verify import playback

LIBS = ROOT / "libs"
CORNER = "tt_025C_1v80"
ONE_STAGE = "sky130_fd_sc_hd__inv_2"
TWO_STAGE = "sky130_fd_sc_hd__clkbuf_4"
# Steps just past and just inside a limit
PAST = 1 + 1e-3
INSIDE = 1 - 1e-3
PS = 1e-12
# The spec's bound and floor
BOUND = 5.0
FLOOR = 2 * PS


# Every cell and edge

def test_every_cell_and_edge_holds(tmp_path):
    rows = playback.check(CORNER, LIBS, build=tmp_path / "build", jobs=2)
    print("\n" + playback.table(rows))
    assert [(row.point.cell, row.point.input_edge) for row in rows] == [
        (cell, edge) for cell in load_cells() for edge in ("rise", "fall")]
    failed = [row.describe() for row in rows if not row.held]
    assert not failed, "\n".join(failed)


# Deliberate fault: the currents doubled in a copy of the data

def doubled_libs(folder, cell):
    """A libs folder holding the cell's Liberty and drive data, with every current of its surfaces doubled."""
    source, target = LIBS / CORNER, folder / "libs" / CORNER
    target.mkdir(parents=True)
    copied = []
    for path in sorted(source.glob(f"{cell}.*")):
        if not path.name.endswith((".lib", ".drive.csv", ".inner.csv", ".stage.csv")):
            continue
        copied.append(path.name)
        if not path.name.endswith((".drive.csv", ".stage.csv")):
            shutil.copy(path, target)
            continue

        # Double every current column of the data lines
        lines = []
        for line in path.read_text().splitlines():
            fields = line.split(",")
            if not line.startswith("#") and fields[0] != "pin" and len(fields) == len(drive.COLUMNS):
                fields = fields[:3] + [f"{2 * float(value):.6e}" for value in fields[3:]]
            lines.append(",".join(fields))
        (target / path.name).write_text("\n".join(lines) + "\n")
        for key, surface in drive.read_drive(path).items():
            assert np.allclose(drive.read_drive(target / path.name)[key].currents, 2 * surface.currents,
                               rtol=1e-6, atol=0)
    # Fit the doubled model to its tables, as toric fit would, so that the copy is a whole model
    result = fitting.fit_cell(target / f"{cell}.lib", cell, CORNER)
    fitfile.write_fit(result, target / f"{cell}.lib", "toric fit (deliberate fault: currents doubled)")
    print(f"\n{cell}: {', '.join(copied)} copied, currents doubled, fitted again (worst {result.worst.value:.3%})")
    return folder / "libs"


# A two-stage cell's falling output still holds with its surface doubled, because the fit to the Liberty
# makes up for it; listed in signoff/pending as misses:playback:doubled-two-stage-fall
@pytest.mark.parametrize("cell, edge", [
    (ONE_STAGE, "fall"), (TWO_STAGE, "rise"),
    pytest.param("sky130_fd_sc_hd__buf_8", "fall", marks=pytest.mark.xfail(
        strict=True, reason="listed miss misses:playback:doubled-two-stage-fall in signoff/pending")),
])
def test_doubled_currents_miss(tmp_path, capsys, cell, edge):
    libs = doubled_libs(tmp_path, cell)
    found = playback.check(CORNER, libs, [cell], build=tmp_path / "build", jobs=2)
    print(playback.table(found))
    row = next(row for row in found if row.point.input_edge == edge)
    assert not row.failure
    assert row.verdict.miss and not row.held
    assert row.verdict.percent > BOUND and row.verdict.worst.absolute > FLOOR

    # The command reports the miss through its exit status, from the runs cached above
    status = playback.main(["--corner", CORNER, "--libs", str(libs), "--cells", cell,
                            "--build", str(tmp_path / "build"), "--jobs", "2"])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "miss" in printed


def test_missing_drive_file_fails(tmp_path):
    libs = tmp_path / "libs"
    (libs / CORNER).mkdir(parents=True)
    shutil.copy(LIBS / CORNER / f"{ONE_STAGE}.lib", libs / CORNER)
    found = playback.check(CORNER, libs, [ONE_STAGE], build=tmp_path / "build", jobs=2)
    for row in found:
        print(row.describe())
        assert row.failure and "drive" in row.failure
        assert not row.held and row.verdict is None


def test_unknown_cell_fails(tmp_path):
    found = playback.check(CORNER, LIBS, ["sky130_fd_sc_hd__nokit_1"], build=tmp_path / "build", jobs=2)
    print(found[0].describe())
    assert len(found) == 1 and found[0].failure and not found[0].held


# Comparison

def test_bound_and_floor_are_the_spec():
    assert playback.bound_percent() == BOUND
    assert floor_seconds() == FLOOR


@pytest.mark.parametrize("text", ["[limits]\narc_error_ps = 2\n", "[limits]\narc_error_pct = 'five'\n", "[limits"])
def test_garbled_bound_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(NetError, match="arc_error_pct"):
        playback.bound_percent(path)


@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "faster"])
@pytest.mark.parametrize("reference, step, miss", [
    (100 * PS, BOUND / 100 * PAST, True),
    (100 * PS, BOUND / 100 * INSIDE, False),
    (30 * PS, FLOOR / (30 * PS) * PAST, True),
    (30 * PS, FLOOR / (30 * PS) * INSIDE, False),
    (30 * PS, BOUND / 100 * PAST, False),
], ids=["past the bound", "inside the bound", "past the floor", "inside the floor", "past the bound inside the floor"])
def test_judge_at_the_limits(sign, reference, step, miss):
    model = reference * (1 + sign * step)
    for position, name in enumerate(("delay", "slew")):
        played, transistor = [reference, reference], [reference, reference]
        played[position] = model
        verdict = playback.judge(played, transistor, "point", FLOOR, BOUND)
        print(f"{name} {reference / PS:g} ps {sign * step:+.5%}: {verdict.percent:.4f} %")
        assert verdict.miss == miss
        assert (verdict.worst is None) == (abs(model - reference) <= FLOOR)


@pytest.mark.parametrize("delay_percent, slew_percent", [(6, 8), (8, 6), (3, 7), (7, 3)])
def test_judge_picks_the_worst_in_either_order(delay_percent, slew_percent):
    transistor = (200 * PS, 100 * PS)
    model = (transistor[0] * (1 + delay_percent / 100), transistor[1] * (1 - slew_percent / 100))
    verdict = playback.judge(model, transistor, "point", FLOOR, BOUND)
    print(f"delay {delay_percent} %, slew {slew_percent} %: worst {verdict.worst.label} {verdict.percent:.3f} %")
    assert math.isclose(verdict.percent, max(delay_percent, slew_percent))
    assert verdict.worst.label == ("point delay" if delay_percent > slew_percent else "point slew")
    assert verdict.miss


@pytest.mark.parametrize("model", [(math.nan, 50 * PS), (100 * PS, math.inf)], ids=["nan delay", "infinite slew"])
def test_judge_refuses_a_garbled_figure(model):
    with pytest.raises(NetError, match="not a finite time"):
        playback.judge(model, (100 * PS, 50 * PS), "point", FLOOR, BOUND)


# Measures

def crossings(edge="fall"):
    probe = SinkProbe("model", edge, 50 * PS)
    # A falling sink crosses 80 % of the supply before 20 %
    values = dict(zip(probe.names, (150 * PS, 200 * PS, 100 * PS) if edge == "fall" else
                      (150 * PS, 100 * PS, 200 * PS)))
    return probe, values


def test_figures_read_the_crossings():
    probe, values = crossings()
    delay, slew = playback.figures(values, probe)
    assert math.isclose(delay, 100 * PS) and math.isclose(slew, 100 * PS)


@pytest.mark.parametrize("change", ["missing", "nan", "text", "reversed"])
def test_garbled_or_missing_measure_fails(change):
    probe, values = crossings()
    name = probe.names[1]
    if change == "missing":
        del values[name]
    elif change == "nan":
        values[name] = math.nan
    elif change == "text":
        values[name] = "failed"
    else:
        probe, values = crossings("rise")
        probe = SinkProbe("model", "fall", probe.input_crossing)
    with pytest.raises(runner.SpiceError) as caught:
        playback.figures(values, probe)
    print(f"\n{change}: {caught.value}")


def test_failed_measure_in_a_run_fails(tmp_path, monkeypatch):
    # Ask the model's far sink for a level that it never reaches, so ngspice reports the measure as failed
    made = playback.playback_deck

    def garbled(*arguments):
        text, probes = made(*arguments)
        line = next(line for line in text.splitlines() if line.startswith("meas tran t50_model"))
        return text.replace(line, line.split("=")[0] + "=5.0 fall=1"), probes

    monkeypatch.setattr(playback, "playback_deck", garbled)
    found = playback.check(CORNER, LIBS, [ONE_STAGE], build=tmp_path / "build", jobs=2)
    for row in found:
        print(row.describe())
        assert not row.held and "t50_model" in row.failure


# Surface table

def test_table_current_is_the_bilinear_surface(tmp_path):
    # Points between levels, on a level and beyond both rails, where Toric holds the surface flat
    surface = drive.read_drive(LIBS / CORNER / f"{ONE_STAGE}.drive.csv")[("A", "")]
    places = [(0.05, 0.93), (0.9, 0.9), (1.79, 1.71), (-0.2, 2.0), (1.0, -0.3), (2.1, 0.4)]
    lines = ["* table current against the surface"]
    for index, (control, node) in enumerate(places):
        lines += [f"vc{index} c{index} 0 {control}", f"vn{index} n{index} 0 {node}",
                  f"b{index} 0 n{index} i = {playback.table_current(surface, f'c{index}', f'n{index}')}"]
    lines += [".control", "set num_threads=1", "set numdgt=11", "set temp = 25", "op"]
    lines += [f"let current_{index} = i(vn{index})\nprint current_{index}" for index in range(len(places))]
    lines += [".endc", ".end"]
    names = [f"current_{index}" for index in range(len(places))]
    values = runner.run("\n".join(lines) + "\n", names, 25, tmp_path / "run", build=tmp_path)
    for index, (control, node) in enumerate(places):
        expected = surface.lookup(control, node)[0]
        print(f"input {control} V, output {node} V: table {values[names[index]]:.6e} A, surface {expected:.6e} A")
        assert math.isclose(values[names[index]], expected, rel_tol=1e-6, abs_tol=1e-12)
