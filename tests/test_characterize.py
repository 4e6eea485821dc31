# Characteriser tests

import sys

import pytest

from toric import cli, kit
from toric.kit import ROOT
from toric.liberty import characterize, netlist
from toric.liberty.reader import read_library
from toric.spice import deck, header, runner

CORNER = "tt_025C_1v80"
HD_INV = "sky130_fd_sc_hd__inv_2"
HDLL_INV = "sky130_fd_sc_hdll__inv_2"
COMMITTED = ROOT / "libs" / CORNER


# Netlists

def test_hdll_cdl_becomes_model_instances():
    text = netlist.cell_netlist(HDLL_INV).text
    assert "XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28" in text
    assert "XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18" in text
    for key in ("topography", "area=", "perim", "PININFO"):
        assert key not in text


def test_hd_netlist_is_taken_as_it_is():
    cell = netlist.cell_netlist(HD_INV)
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u" in cell.text


def test_cdl_key_that_the_model_lacks_fails():
    line = "MMIN1 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 nokit=1"
    with pytest.raises(netlist.NetlistError, match="nokit"):
        netlist._convert_cdl_device(line, "test.cdl")
    with pytest.raises(netlist.NetlistError, match="unknown CDL device"):
        netlist._convert_cdl_device("MMIN1 Y A VGND VNB nokit_fet w=1 l=1", "test.cdl")


def test_unknown_cells_fail():
    with pytest.raises(kit.KitError):
        netlist.cell_netlist("nokit__inv_2")
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.cell_netlist("sky130_fd_sc_hd__nokit_1")


def test_area_from_lef():
    assert characterize.cell_area(HD_INV) == pytest.approx(1.38 * 2.72)
    assert characterize.cell_area(HDLL_INV) == pytest.approx(1.84 * 2.72)


# Decisions of the characteriser

def test_between_limit_just_past():
    assert not characterize.exceeds(characterize.BETWEEN_LIMIT_PCT * 0.999)
    assert characterize.exceeds(characterize.BETWEEN_LIMIT_PCT * 1.001)


def test_error_floor():
    floor = characterize.ERROR_FLOOR_NS
    assert characterize.error_pct(1.015, 1.0) == pytest.approx(1.5)
    assert characterize.error_pct(0.0006, 0.0) == pytest.approx(0.0006 / floor * 100)
    assert characterize.error_pct(-0.0104, -0.01) == pytest.approx(0.0004 / floor * 100)
    assert characterize.error_pct(floor * 2 * 1.02, floor * 2) == pytest.approx(2.0)


def test_check_cells_cover_diagonal_and_last_intervals():
    cells = characterize.check_cells(4, 5)
    assert cells == sorted({(0, 0), (1, 1), (2, 2), (2, 0), (2, 1), (2, 3), (0, 3), (1, 3)})


def test_load_limit_takes_the_least_in_either_order():
    fast, slow = (0.01, 5.0), (0.02, 10.0)
    assert characterize.load_limit([fast, slow]) == pytest.approx((1.5 - 0.02) / 10.0)
    assert characterize.load_limit([slow, fast]) == pytest.approx((1.5 - 0.02) / 10.0)
    assert characterize.slowest_index([0.3, 0.9]) == 1
    assert characterize.slowest_index([0.9, 0.3]) == 0


def test_slew_that_does_not_grow_fails():
    assert characterize.slew_fit((0.02, 0.2), (0.1, 1.0), "test") == pytest.approx((0.0, 5.0))
    with pytest.raises(runner.SpiceError, match="does not grow"):
        characterize.slew_fit((0.02, 0.2), (0.5, 0.5), "test")


def test_command_rejects_unknown_cell_and_corner(capsys):
    assert cli.main(["characterize", "--cells", "sky130_fd_sc_hd__nokit", "--quiet"]) == 1
    assert "nokit" in capsys.readouterr().err
    assert cli.main(["characterize", "--corner", "nokit_corner", "--quiet"]) == 1
    assert "unknown corner" in capsys.readouterr().err


# Second sources

DIRECT_DECK = """* one inv_2 point, written apart from Toric's templates
.lib {library} tt
.include {netlist}
vvpwr vpwr 0 1.8
vin a 0 pwl(0 {start} 10p {start} {end_time} {end})
xinv a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_2
cload y 0 {load}p
.control
set num_threads=1
set numdgt=11
set temp = 25
tran 0.02p {stop}
meas tran tout when v(y)=0.9 {edge}=1
meas tran t20 when v(y)=0.36 {edge}=1
meas tran t80 when v(y)=1.44 {edge}=1
let delay = tout - {middle}
let slew = abs(t80 - t20)
print delay
print slew
.endc
.end
"""


@pytest.mark.ngspice
def test_table_entry_against_direct_run(tmp_path):
    library = read_library(COMMITTED / f"{HD_INV}.lib")
    timing = library.cell(HD_INV).timing("Y", "A")
    slew = timing.cell_rise.index_1[5]
    load = timing.cell_rise.index_2[10]
    path, _ = netlist.write_netlist(HD_INV, tmp_path)
    ramp = slew / 0.6 * 1e-9
    for input_edge, delay_table, slew_table in (("rise", timing.cell_fall, timing.fall_transition),
                                                ("fall", timing.cell_rise, timing.rise_transition)):
        rising = input_edge == "rise"
        text = DIRECT_DECK.format(
            library=kit.combined_dir() / "sky130.lib.spice", netlist=path, start=0 if rising else 1.8,
            end=1.8 if rising else 0, end_time=10e-12 + ramp, load=load, stop=2e-9 + 2 * ramp,
            edge="fall" if rising else "rise", middle=10e-12 + ramp / 2)
        values = runner.run(text, ["delay", "slew"], 25, tmp_path / input_edge, build=tmp_path)
        table_delay = delay_table.lookup(slew, load)
        table_slew = slew_table.lookup(slew, load)
        print(f"input {input_edge}: table {table_delay:.6f} ns, {table_slew:.6f} ns; "
              f"direct {values['delay'] * 1e9:.6f} ns, {values['slew'] * 1e9:.6f} ns")
        assert table_delay == pytest.approx(values["delay"] * 1e9, rel=0.01)
        assert table_slew == pytest.approx(values["slew"] * 1e9, rel=0.01)


def ac_capacitance(corner, cell, pin, output, edge, build):
    """Mean AC input capacitance over the swing with the output held at its starting rail."""
    path, cell_netlist = netlist.write_netlist(cell, build / "netlists")
    biases = [round(index * corner.vdd / 36, 6) for index in range(37)]
    text = deck.render_template(
        "pin_ac.sp", title=f"{cell} {pin} AC capacitance", header=header.write_header(corner.process, build),
        netlist=path, vdd=corner.vdd, sides="", output=output.lower(),
        vhold=corner.vdd if edge == "rise" else 0, pin=pin.lower(),
        ports=characterize.port_nodes(cell_netlist), cell=cell, count=len(biases),
        last=len(biases) - 1, biases=" ".join(str(bias) for bias in biases), temp=corner.temp)
    return runner.run(text, ["c_mean"], corner.temp, build / f"ac_{edge}", build=build)["c_mean"] * 1e12


@pytest.mark.ngspice
def test_pin_capacitance_against_ac_reading(tmp_path):
    corner = kit.corner(CORNER)
    models = header.write_header(corner.process, tmp_path)

    # hold the output with a large load and a fast ramp, so the charge matches the AC reading
    measured = characterize.pin_capacitance(corner, HD_INV, "A", "Y", {}, 0.01, 10.0, tmp_path / "held", models, tmp_path)
    reading = {edge: ac_capacitance(corner, HD_INV, "A", "Y", edge, tmp_path) for edge in ("rise", "fall")}
    print("charge", measured, "AC", reading)
    for edge in ("rise", "fall"):
        assert measured[edge] == pytest.approx(reading[edge], rel=0.01)

    # a swap of rise and fall would miss by more than the tolerance
    assert abs(reading["rise"] - reading["fall"]) > 0.02 * reading["fall"]

    # the committed Liberty holds the same measurement at its own conditions
    pin = read_library(COMMITTED / f"{HD_INV}.lib").cell(HD_INV).pin("A")
    value = characterize.pin_capacitance(corner, HD_INV, "A", "Y", {}, characterize.PIN_SLEW,
                                         characterize.PIN_LOAD, tmp_path / "lib", models, tmp_path)
    assert (pin.rise_capacitance, pin.fall_capacitance) == pytest.approx((value["rise"], value["fall"]), rel=1e-5)


def test_load_axis_begins_at_zero_then_runs_geometrically():
    loads = characterize.load_axis(0.3)
    assert loads[0] == 0.0
    assert loads[1] == characterize.FIRST_LOAD
    assert loads[-1] == 0.3
    assert len(loads) == characterize.GRID_POINTS
    ratios = [high / low for low, high in zip(loads[1:], loads[2:])]
    assert max(ratios) / min(ratios) == pytest.approx(1.0, rel=1e-3)


def test_load_axis_needs_a_largest_load_past_the_first():
    with pytest.raises(ValueError):
        characterize.load_axis(characterize.FIRST_LOAD)


def test_midpoint_is_arithmetic_next_to_zero_and_geometric_elsewhere():
    assert characterize.midpoint(0.0, 0.0005) == 0.00025
    assert characterize.midpoint(0.001, 0.004) == 0.002


# One grid for every corner

def test_grow_adds_a_point_in_each_interval_to_split():
    slews = [0.01, 0.04, 0.16]
    loads = [0.0, 0.001, 0.004]
    grown_slews, grown_loads = characterize.grow(slews, loads, {("slew", 1), ("load", 0), ("slew", 0), ("load", 1)})
    assert grown_slews == [0.01, 0.02, 0.04, 0.08, 0.16]
    assert grown_loads == [0.0, 0.0005, 0.001, 0.002, 0.004]

    # one axis alone
    assert characterize.grow(slews, loads, {("load", 1)}) == (slews, [0.0, 0.001, 0.002, 0.004])
    assert characterize.grow(slews, loads, {("slew", 1)}) == ([0.01, 0.04, 0.08, 0.16], loads)


def test_grow_stops_just_past_the_point_limit():
    limit = characterize.MAX_GRID_POINTS
    loads = [0.0] + characterize.geometric(0.001, 1.0, limit - 2)
    slews = characterize.geometric(0.01, 1.5, 8)
    assert len(characterize.grow(slews, loads, {("load", 0)})[1]) == limit
    assert characterize.grow(slews, loads, {("load", 0), ("load", 1)}) is None


@pytest.mark.parametrize("slews, loads, problem", [
    ([0.01] * 8, [0.0] + characterize.geometric(0.001, 1.0, 7), "rising"),
    (characterize.geometric(0.01, 1.5, 8), characterize.geometric(0.001, 1.0, 8), "zero load"),
    (characterize.geometric(0.01, 1.5, 7), [0.0] + characterize.geometric(0.001, 1.0, 7), "rising"),
    ([0.0] + characterize.geometric(0.01, 1.5, 7), [0.0] + characterize.geometric(0.001, 1.0, 7), "begins at 0"),
])
def test_a_given_grid_that_the_characteriser_could_not_grow_fails(slews, loads, problem):
    with pytest.raises(ValueError, match=problem):
        characterize.check_axes("sky130_fd_sc_hd__inv_2", slews, loads)


def test_axes_of_reads_the_one_grid_of_a_committed_file():
    slews, loads = characterize.axes_of(COMMITTED / f"{HD_INV}.lib", HD_INV)
    assert loads[0] == 0.0 and slews == sorted(slews) and loads == sorted(loads)
    table = read_library(COMMITTED / f"{HD_INV}.lib").cell(HD_INV).timing("Y", "A").cell_fall
    assert list(table.index_1) == slews and list(table.index_2) == loads


def test_axes_of_refuses_a_file_with_two_grids(tmp_path):
    text = (COMMITTED / f"{HD_INV}.lib").read_text()
    # shift one table's load axis so the file holds two grids
    first = text.index("index_2 (", text.index("cell_fall ("))
    end = text.index(");", first)
    values = [float(value) for value in text[first + len("index_2 (") + 1:end - 1].split(",")]
    shifted = ", ".join(f"{value * 1.01:.7g}" for value in values)
    broken = tmp_path / f"{HD_INV}.lib"
    broken.write_text(text[:first] + f'index_2 ("{shifted}"' + text[end:])
    with pytest.raises(ValueError, match="2 different grids"):
        characterize.axes_of(broken, HD_INV)


class FakeCharacterizer:
    """Stands in for ngspice: a corner misses between points while its grid lacks a load."""

    needs = {"ss_n40C_1v44": characterize.midpoint(0.0005, 0.001)}
    calls = []

    def __init__(self, corner, pool=None, build=None):
        self.corner = corner
        self.log = lambda text: print(text, file=sys.stderr)

    def initial_axes(self, cell):
        return [0.01, 0.1, 1.5], [0.0, 0.0005, 0.001, 0.3]

    def characterize(self, cell, axes):
        from types import SimpleNamespace

        slews, loads = axes
        FakeCharacterizer.calls.append((self.corner.name, tuple(loads)))
        need = self.needs.get(self.corner.name)
        failing = frozenset({("load", 1)}) if need is not None and need not in loads else frozenset()
        return SimpleNamespace(corner=self.corner, cell=cell, slews=slews, loads=loads, failing=failing,
                               met=not failing, arcs=[], between={"A": 0.0}, worst_between=0.0, transients=0,
                               dc_sessions=0, seconds=0.0, drive={}, stage=None)


def test_a_miss_at_one_corner_grows_the_grid_of_every_corner(monkeypatch, tmp_path, capsys):
    from toric.liberty import drive, writer

    written = {}
    monkeypatch.setattr(characterize, "Characterizer", FakeCharacterizer)
    monkeypatch.setattr(writer, "write_liberty", lambda result, out, command: written.setdefault(
        result.corner.name, (tuple(result.loads), command)) and tmp_path / result.corner.name)
    monkeypatch.setattr(drive, "write_drive", lambda result, out, command: None)
    monkeypatch.setattr(cli, "Pool", lambda *args, **kwargs: type("P", (), {"jobs": 1, "close": lambda self: None})())
    monkeypatch.setattr(cli, "fit_cells", lambda *args, **kwargs: [])
    FakeCharacterizer.calls = []
    assert cli.main(["characterize", "--corner", "ss_n40C_1v44", CORNER, "--cells", HD_INV,
                     "--out", str(tmp_path), "--quiet"]) == 0
    assert "misses at ss_n40C_1v44" in capsys.readouterr().err
    grown = (0.0, 0.0005, 0.00070711, 0.001, 0.3)
    assert written == {CORNER: (grown, f"toric characterize --corner {CORNER} ss_n40C_1v44 --cells {HD_INV}"),
                       "ss_n40C_1v44": (grown, f"toric characterize --corner {CORNER} ss_n40C_1v44 --cells {HD_INV}")}
    # the axis corner ran first, then both corners on the first grid, then both on the grown one
    assert [name for name, _ in FakeCharacterizer.calls] == [CORNER, CORNER, "ss_n40C_1v44", CORNER, "ss_n40C_1v44"]


def test_a_cell_whose_model_misses_its_fit_is_left_out(monkeypatch, tmp_path, capsys):
    from toric.liberty import drive, writer
    from toric.stage.fitting import Error

    def write(suffix):
        def written(result, out, command):
            path = tmp_path / result.corner.name / f"{result.cell}{suffix}"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("written\n")
            return path
        return written

    monkeypatch.setattr(characterize, "Characterizer", FakeCharacterizer)
    monkeypatch.setattr(writer, "write_liberty", write(".lib"))
    monkeypatch.setattr(drive, "write_drive", write(".drive.csv"))
    monkeypatch.setattr(cli, "Pool", lambda *args, **kwargs: type("P", (), {"jobs": 1, "close": lambda self: None})())
    calls = []

    def missing_fit(cells, corners, libs, jobs, command, quiet=False):
        calls.append((tuple(cells), tuple(corners), command))
        return [(HD_INV, "ss_n40C_1v44", Error(0.0062, "the model misses"))]

    monkeypatch.setattr(cli, "fit_cells", missing_fit)
    monkeypatch.setattr(FakeCharacterizer, "calls", [])
    monkeypatch.setattr(FakeCharacterizer, "needs", {})
    assert cli.main(["characterize", "--corner", CORNER, "ss_n40C_1v44", "--cells", HD_INV,
                     "--out", str(tmp_path), "--quiet"]) == 1
    err = capsys.readouterr().err
    print(err)
    assert calls == [((HD_INV,), (CORNER, "ss_n40C_1v44"), f"toric fit --corner {CORNER} ss_n40C_1v44 --cells CELL")]
    assert f"{HD_INV} at ss_n40C_1v44 is left out" in err
    assert sorted(path.name for path in (tmp_path / "ss_n40C_1v44").iterdir()) == []
    assert sorted(path.name for path in (tmp_path / CORNER).iterdir()) == [f"{HD_INV}.drive.csv", f"{HD_INV}.lib"]


def test_max_step_follows_the_shorter_time_with_a_floor_from_the_longer():
    # a fiftieth of the shorter, in either order
    assert characterize.max_step(100e-12, 200e-12) == pytest.approx(2e-12)
    assert characterize.max_step(200e-12, 100e-12) == pytest.approx(2e-12)
    # a 25th of the longer takes over once it is the larger, in either order
    assert characterize.max_step(10e-12, 2500e-12) == pytest.approx(2e-12)
    assert characterize.max_step(2500e-12, 10e-12) == pytest.approx(2e-12)
    # and 0.05 ps is the least
    assert characterize.max_step(1e-12, 1e-12) == pytest.approx(5e-14)


@pytest.mark.parametrize("along_slew, along_load, expected", [
    (1.2, 0.3, {("slew", 2)}),
    (0.3, 1.2, {("load", 5)}),
    (1.05, 1.1, {("slew", 2), ("load", 5)}),
    (1.0, 1.1, {("load", 5)}),
    (0.5, 0.5, {("slew", 2), ("load", 5)}),
    (1.01, 0.99, {("slew", 2)}),
    (0.99, 1.01, {("load", 5)}),
])
def test_an_axis_splits_where_its_own_edge_misses(along_slew, along_load, expected):
    # the centre misses by 2 %, so an edge counts above 1 %
    slews = characterize.geometric(0.01, 1.5, 8)
    loads = [0.0] + characterize.geometric(0.0005, 0.3, 7)
    edge_slew = (characterize.centre(slews, loads, 2, 5)[0], loads[5])
    edge_load = (slews[2], characterize.centre(slews, loads, 2, 5)[1])
    found = {edge_slew: along_slew, edge_load: along_load}
    characterizer = object.__new__(characterize.Characterizer)
    characterizer.simulate = lambda requests, label: None
    characterizer.corner = kit.load_corners()[CORNER]
    characterizer._estimate = lambda estimates, job, load: 0.1
    characterizer._point_errors = lambda arcs, jobs, slews, loads, tables, unconditional, s, c: {"A": found[(s, c)]}
    job = type("Job", (), {"cell": HD_INV})()
    splits = characterizer._splits([], [job], {}, slews, loads, {}, {}, {(2, 5): 2.0})
    assert splits == expected


def test_a_failing_cell_stops_the_others(monkeypatch, tmp_path, capsys):
    import threading

    from toric.spice import runner as spice_runner

    # the second cell fails at once; the first waits until the pool is closed, as a cell in its next session would
    closed = threading.Event()

    class Pool:
        jobs = 1

        def close(self):
            closed.set()

    class Waiting(FakeCharacterizer):
        def characterize(self, cell, axes):
            if cell == HDLL_INV:
                raise spice_runner.SpiceError("ngspice failed on purpose")
            assert closed.wait(timeout=60), "the pool was never closed after the other cell failed"
            raise spice_runner.SpiceError("stopped after the pool closed")

    monkeypatch.setattr(characterize, "Characterizer", Waiting)
    monkeypatch.setattr(cli, "Pool", lambda *args, **kwargs: Pool())
    assert cli.main(["characterize", "--cells", HD_INV, HDLL_INV, "--out", str(tmp_path), "--quiet"]) == 1
    assert "ngspice failed on purpose" in capsys.readouterr().err


def test_a_run_that_grows_the_grid_refuses_to_leave_other_corners_behind(tmp_path, capsys):
    # a file of the cell at a corner outside the run would keep an older grid
    (tmp_path / "ss_n40C_1v44").mkdir()
    (tmp_path / "ss_n40C_1v44" / f"{HD_INV}.lib").write_text("library\n")
    assert cli.main(["characterize", "--corner", CORNER, "--cells", HD_INV, "--out", str(tmp_path),
                     "--build", str(tmp_path / "build"), "--quiet"]) == 1
    err = capsys.readouterr().err
    assert "shares the grid" in err and "--corner all" in err
    assert not (tmp_path / "build").exists()
