# Stage delay and toric stage tests

import functools
import re
import shutil
from pathlib import Path

import pytest

from toric.cli import main
from toric.kit import ROOT, load_corners
from toric.net.network import Element, NetError, NetFile, Sink, Stage
from toric.net.stagefile import read_stage
from toric.stage.delay import compute, side_when
from toric.stage.driver import OutOfTable

FIXTURES = Path(__file__).parent / "fixtures" / "stages"
LIBS = ROOT / "libs"
CORNER = "tt_025C_1v80"
DRIVER = "sky130_fd_sc_hd__inv_2"
SINK = "sky130_fd_sc_hdll__inv_2"
# An inverter's output falls on a rising input, so every sink of the fixtures sees a fall
SINK_EDGE = "fall"
NS = 1e-9
PF = 1e-12
FF = 1e-15
PS = 1e-12
# Steps just past and just inside a limit, far above the rounding of the table's own units
PAST = 1 + 1e-4
INSIDE = 1 - 1e-4
METHOD_COLUMNS = ("toric d", "toric s", "2pole d", "2pole s", "d2m d", "d2m s", "elmore d", "elmore s")
SPICE_COLUMNS = ("spice d", "spice s", "err d %", "err s %", "cells d", "cells s")


def corner():
    return load_corners()[CORNER]


@functools.cache
def branches():
    """The branches fixture computed once, for the tests that only read it."""
    return compute(read_stage(FIXTURES / "branches.toml"), corner())


def liberty_text(cell, libs=LIBS):
    return (Path(libs) / CORNER / f"{cell}.lib").read_text()


def liberty_value(cell, key, after=None):
    """The first `key : number;` of a Liberty file, looked for after the text `after` if given."""
    text = liberty_text(cell)
    start = text.index(after) if after else 0
    match = re.compile(rf"\b{key}\s*:\s*([-+0-9.eE]+)\s*;").search(text, start)
    assert match, f"{cell}: no {key}"
    return float(match.group(1))


def liberty_axis(cell, name):
    """The one index_1 or index_2 that every table of a Liberty file shares, as floats."""
    found = set(re.findall(rf'\b{name}\s*\("([^"]+)"\)', liberty_text(cell)))
    assert len(found) == 1, f"{cell}: {len(found)} different {name} axes"
    return [float(value) for value in found.pop().split(",")]


def pin_capacitance(cell):
    return liberty_value(cell, f"{SINK_EDGE}_capacitance", after='pin ("A")') * PF


def copy_libs(folder, cells=(DRIVER, SINK), drives=True):
    """A libs folder holding each cell's Liberty file at the corner, with its drive surfaces unless drives is false."""
    libs = folder / "libs"
    (libs / CORNER).mkdir(parents=True)
    for cell in cells:
        shutil.copy(LIBS / CORNER / f"{cell}.lib", libs / CORNER)
        if drives:
            shutil.copy(LIBS / CORNER / f"{cell}.drive.csv", libs / CORNER)
            shutil.copy(LIBS / CORNER / f"{cell}.fit.csv", libs / CORNER)
    return libs


def variant(folder, stem, net=(), stage=()):
    """Copies of a fixture's net and stage files in a folder, each with (old, new) replacements made once."""
    for suffix, replacements in ((".sp", net), (".toml", stage)):
        text = (FIXTURES / f"{stem}{suffix}").read_text()
        for old, new in replacements:
            assert old in text, old
            text = text.replace(old, new, 1)
        (folder / f"{stem}{suffix}").write_text(text)
    return folder / f"{stem}.toml"


def run_cli(capsys, *arguments):
    code = main(["stage", *map(str, arguments)])
    captured = capsys.readouterr()
    print(f"\nexit {code}\n{captured.out}{captured.err}", end="")
    return code, captured.out, captured.err


def sink_rows(out):
    return [line for line in out.splitlines() if re.match(r"  s\d+\s", line)]


# Input slew at each end of the driver's table

@pytest.mark.parametrize("end", ["first", "last"])
def test_input_slew_just_past_the_table_fails(tmp_path, end):
    axis = liberty_axis(DRIVER, "index_1")
    limit = axis[0] if end == "first" else axis[-1]
    past = limit / PAST if end == "first" else limit * PAST
    print(f"\n{end} input slew of {DRIVER}: {limit:g} ns, just past at {past:.7g} ns")
    assert end == "first" or limit == 1.5

    # Compute at the limit itself
    inside = variant(tmp_path, "straight", stage=[("slew_ns = 0.1", f"slew_ns = {limit!r}")])
    result = compute(read_stage(inside), corner())
    assert len(result.rows) == 1

    # Fail just past it, naming the stage
    outside = variant(tmp_path, "straight", stage=[("slew_ns = 0.1", f"slew_ns = {past!r}")])
    with pytest.raises(OutOfTable) as caught:
        compute(read_stage(outside), corner())
    print(caught.value)
    assert str(outside) in str(caught.value)
    assert "input slew" in str(caught.value)


@pytest.mark.parametrize("slew", ["first", 0.02, 0.05, "last"])
def test_fast_and_slow_sinks_settle_at_input_slews_of_the_table(tmp_path, slew):
    # s1 settles in tens of ps while s2, behind 30 kOhm, sets a window of tens of ns
    axis = liberty_axis(DRIVER, "index_1")
    slew = {"first": axis[0], "last": axis[-1]}.get(slew, slew)
    path = variant(tmp_path, "branches", stage=[("slew_ns = 0.1", f"slew_ns = {slew!r}")])
    result = compute(read_stage(path), corner())
    rows = {row.node: row for row in result.rows}
    print(f"\ninput slew {slew:g} ns: s1 {rows['s1'].toric.delay / PS:.2f} ps, s2 {rows['s2'].toric.delay / PS:.2f} ps")
    assert rows["s1"].toric.delay < rows["s2"].toric.delay


# Ceff at the end of the load axis

# The balance is met to 0.1 %, so a net up to that share past the axis takes the axis's last load as its Ceff
BALANCE_PAST, BALANCE_INSIDE = 1 + 1.1e-3, 1 + 0.9e-3


@pytest.mark.parametrize("step, fails", [(BALANCE_PAST, True), (BALANCE_INSIDE, False), (INSIDE, False)],
                         ids=["past the balance", "inside the balance", "inside the axis"])
def test_lumped_ceff_at_the_end_of_the_load_axis(tmp_path, step, fails):
    last = liberty_axis(DRIVER, "index_2")[-1] * PF
    plain = last * step - pin_capacitance(DRIVER)
    path = variant(tmp_path, "lumped", net=[("C1 drv 0 100f", f"C1 drv 0 {plain!r}")])
    print(f"\nload axis of {DRIVER} ends at {last / FF:g} fF; total {last * step / FF:.6f} fF")
    if fails:
        with pytest.raises(OutOfTable) as caught:
            compute(read_stage(path), corner())
        print(caught.value)
        assert str(path) in str(caught.value)
        assert "load" in str(caught.value)
        return
    result = compute(read_stage(path), corner())
    print(f"Ceff {result.ceff / FF:.6f} fF")
    assert result.ceff <= last


def test_lumped_ceff_is_the_total_and_delay_is_liberty():
    stage = read_stage(FIXTURES / "lumped.toml")
    result = compute(stage, corner())
    total = 100 * FF + pin_capacitance(DRIVER)
    liberty_delay = result.arc.delay(stage.slew_ns * NS, total)
    row = result.rows[0]
    print(f"\ntotal {total / FF:.6f} fF, Ceff {result.ceff / FF:.6f} fF; sink delay {row.toric.delay / PS:.3f} ps, "
          f"Liberty at the total {liberty_delay / PS:.3f} ps")
    assert result.total_capacitance == pytest.approx(total, rel=1e-9, abs=0)
    assert result.ceff == pytest.approx(total, rel=1e-4, abs=0)
    assert row.toric.delay == pytest.approx(liberty_delay, rel=5e-3, abs=0)


# Finding R11 through compute: a net with no resistance at all

def test_ceff_of_purely_capacitive_stage_is_its_load():
    # No stage file holds such a net, because every sink needs a resistor path, so the stage is built here
    where = FIXTURES / "pure.sp"
    net = NetFile("pure", ("drv",), [Element("capacitor", "C1", ("drv", "0"), value=50 * FF, line=2, path=where)],
                  where)
    stage = Stage("pure", FIXTURES / "pure.toml", net, DRIVER, "A", "rise", 0.1,
                  sinks=(Sink("drv", DRIVER, "A"),))
    result = compute(stage, corner())
    print(f"\npi {result.pi}, Ceff {result.ceff!r} F after {result.ceff_steps} evaluations")
    assert result.pi.lumped
    assert result.ceff == result.pi.total == result.total_capacitance
    assert result.ceff_steps == 0


# max_capacitance flag

@pytest.mark.parametrize("step, flagged", [(PAST, True), (INSIDE, False)], ids=["past", "inside"])
def test_max_capacitance_flag_behind_thirty_kilohm(tmp_path, step, flagged):
    limit = liberty_value(DRIVER, "max_capacitance") * PF
    plain = limit * step - pin_capacitance(DRIVER)
    path = variant(tmp_path, "straight", net=[("C2 s1 0 45f", f"C2 s1 0 {plain!r}")])
    print(f"\nmax_capacitance of {DRIVER} {limit / FF:g} fF; total {limit * step / FF:.6f} fF")
    result = compute(read_stage(path), corner())
    low, high = result.arc.load_range
    print(f"Ceff {result.ceff / FF:.4f} fF, flags {result.flags}")
    assert low <= result.ceff <= high
    assert result.total_capacitance == pytest.approx(limit * step, rel=1e-9, abs=0)
    assert any(flag.startswith("max_capacitance") for flag in result.flags) == flagged


# max_transition flag

def test_max_transition_flag_on_the_slow_sink_only():
    result = branches()
    rows = {row.node: row for row in result.rows}
    for row in result.rows:
        print(f"\n{row.node} {row.cell}: slew {row.toric.slew / NS:.4f} ns, flags {row.flags}", end="")
    limit = liberty_value(SINK, "default_max_transition") * NS
    assert limit == 1.5 * NS
    assert rows["s2"].toric.slew > limit
    assert [flag.split()[0] for flag in rows["s2"].flags] == ["max_transition"]
    assert rows["s1"].toric.slew < limit / 5
    assert rows["s1"].flags == []


@pytest.mark.parametrize("step, flagged", [(INSIDE, True), (PAST, False)], ids=["limit below", "limit above"])
def test_max_transition_flag_just_either_side(tmp_path, step, flagged):
    stage = branches().stage
    slew = {row.node: row.toric.slew for row in branches().rows}["s2"]

    # Set the sink library's limit just beside the slew that the method gives
    libs = copy_libs(tmp_path)
    path = libs / CORNER / f"{SINK}.lib"
    text, count = re.subn(r"default_max_transition\s*:\s*[-+0-9.eE]+\s*;",
                          f"default_max_transition : {slew * step / NS!r};", path.read_text())
    assert count == 1
    path.write_text(text)

    rows = {row.node: row for row in compute(stage, corner(), libs=libs).rows}
    print(f"\ns2 slew {slew / NS:.6f} ns, limit {slew * step / NS:.6f} ns, flags {rows['s2'].flags}")
    assert rows["s2"].toric.slew == slew
    assert bool(rows["s2"].flags) == flagged


# Reference window from the latest sink

@pytest.mark.parametrize("ports", ["drv s1 s2", "drv s2 s1"])
def test_stop_time_follows_the_latest_sink_in_both_orders(tmp_path, ports):
    path = variant(tmp_path, "branches", net=[("branches drv s1 s2", f"branches {ports}")])
    stage = read_stage(path)
    result = compute(stage, corner())
    slew = stage.slew_ns * NS
    elmores = {row.node: row.elmore.delay - result.driver.delay for row in result.rows}
    whole = min(result.total_capacitance, result.arc.load_range[1])
    expected = (slew / 0.6 + 3 * (result.arc.delay(slew, whole) + result.arc.slew(slew, whole))
                + 5 * elmores["s2"])
    print(f"\nports {ports}: Elmore {', '.join(f'{node} {value / PS:.2f} ps' for node, value in elmores.items())}; "
          f"stop {result.stop_time / NS:.4f} ns")
    assert [sink.node for sink in stage.sinks] == ports.split()[1:]
    assert elmores["s2"] > 10 * elmores["s1"]
    assert result.stop_time == pytest.approx(expected, rel=1e-9, abs=0)


# Command line faults

@pytest.mark.parametrize("fault", ["missing", "garbled", "driver", "corner", "no drive", "garbled drive"])
def test_cli_fault_fails_with_no_rows(tmp_path, capsys, fault):
    corner_name, libs = CORNER, LIBS
    if fault == "no drive":
        path, named = FIXTURES / "branches.toml", f"{DRIVER}.drive.csv: no drive surface of A"
        libs = copy_libs(tmp_path, drives=False)
    elif fault == "garbled drive":
        path, named = FIXTURES / "branches.toml", f"{DRIVER}.drive.csv: no drive surface of A"
        libs = copy_libs(tmp_path)
        drive = libs / CORNER / f"{DRIVER}.drive.csv"
        drive.write_text(drive.read_text().replace("A,,", "A,,x", 1))
    elif fault == "missing":
        path, named = tmp_path / "absent.toml", "absent.toml"
    elif fault == "garbled":
        path, named = variant(tmp_path, "branches", stage=[("[sinks]", "[sinks")]), "garbled TOML"
    elif fault == "driver":
        path, named = variant(tmp_path, "branches", stage=[(f'"{DRIVER}"', '"nokit"')]), "'nokit'"
    else:
        path, named, corner_name = FIXTURES / "branches.toml", "nokit_corner", "nokit_corner"
    code, out, err = run_cli(capsys, path, "--corner", corner_name, "--libs", libs)
    assert code == 1
    errors = [line for line in err.splitlines() if line.startswith("toric: error: ")]
    assert len(errors) == 1 and named in errors[0]
    assert sink_rows(out) == [] and "pi model" not in out


# Command line report

def test_cli_prints_one_row_per_sink(capsys):
    code, out, err = run_cli(capsys, FIXTURES / "branches.toml", "--corner", CORNER)
    assert code == 0 and err == ""
    lines = out.splitlines()
    assert re.fullmatch(rf"stage branches: {DRIVER} A rise, input slew 0\.1 ns, {CORNER} at 25 C", lines[0])
    assert re.fullmatch(r"  pi model: near [0-9.]+ fF, R [0-9.]+ ohm, far [0-9.]+ fF; total C [0-9.]+ fF", lines[1])
    method = re.fullmatch(r"  method: Ceff of the whole net ([0-9.]+) fF after ([0-9]+) evaluations; Liberty at Ceff "
                          r"([0-9.]+) ps, slew ([0-9.]+) ps; source ramp ([0-9.]+) ps from (-?[0-9.]+) ps into the "
                          r"cell's own output current surface; net integrated in time", lines[2])
    assert method, lines[2]

    # Hold the printed figures to the stage's own result
    result = branches()
    assert method.groups() == (f"{result.ceff / FF:.3f}", str(result.ceff_steps), f"{result.driver.delay / PS:.2f}",
                               f"{result.driver.slew / PS:.2f}", f"{result.source.ramp / PS:.2f}",
                               f"{result.source.t0 / PS:.2f}")
    assert lines[1].endswith(f"; total C {result.total_capacitance / FF:.3f} fF")
    assert result.ceff < result.total_capacitance

    # Check the heading and one row of eight figures per sink
    heading = next(line for line in lines if "toric d" in line)
    places = [heading.index(column) for column in METHOD_COLUMNS]
    assert places == sorted(places) and "spice d" not in heading
    rows = sink_rows(out)
    assert [row.split()[0] for row in rows] == ["s1", "s2"]
    for row in rows:
        words = row.split()
        assert words[1] in (f"{DRIVER}/A", f"{SINK}/A") and words[2] == SINK_EDGE
        figures = [float(word) for word in words[3:11]]
        assert all(0 < figure < 100_000 for figure in figures), row


# Whole check against ngspice

@pytest.mark.ngspice
def test_cli_check_against_ngspice(tmp_path, capsys):
    code, out, err = run_cli(capsys, ROOT / "tests" / "cases" / "tune" / "t01.toml", "--corner", CORNER,
                             "--check", "--jobs", "2", "--build", tmp_path)
    assert code == 0, err
    heading = next(line for line in out.splitlines() if "toric d" in line)
    assert all(column in heading for column in METHOD_COLUMNS + SPICE_COLUMNS)
    rows = sink_rows(out)
    assert len(rows) == 1
    figures = [float(word) for word in rows[0].split()[3:18]]
    spice_delay, spice_slew = figures[8], figures[9]
    print(f"t01 s1: ngspice delay {spice_delay:.2f} ps, slew {spice_slew:.2f} ps; "
          f"Toric {figures[0]:.2f} ps, {figures[1]:.2f} ps")
    assert 100 < spice_delay < 10_000 and 100 < spice_slew < 20_000
    worst = [line for line in out.splitlines() if line.startswith("worst delay error ")]
    assert len(worst) == 1
    assert re.match(r"worst delay error [0-9.]+ %", worst[0])


# Side states as the Liberty writes them

@pytest.mark.parametrize("sides", [{"B": 1, "C": 0}, {"C": 0, "B": 1}])
def test_side_when_takes_the_function_order_in_either_order(sides):
    stage = Stage("sides", Path("sides.toml"), None, "sky130_fd_sc_hd__nand3_1", "A", "rise", 0.1, sides)
    assert side_when(stage) == "B&!C"


def test_side_when_of_an_unknown_pin_fails():
    stage = Stage("sides", Path("sides.toml"), None, "sky130_fd_sc_hd__nand3_1", "A", "rise", 0.1, {"D": 1})
    with pytest.raises(NetError, match="no side input D"):
        side_when(stage)
