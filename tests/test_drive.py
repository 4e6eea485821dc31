# Output current surface tests

import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from toric import cli, kit
from toric.liberty import arcs, characterize, drive, netlist, writer
from toric.liberty.functions import function_of
from toric.spice import header, runner

CORNER = "tt_025C_1v80"
VDD = 1.8
HD_INV = "sky130_fd_sc_hd__inv_2"
HD_NAND = "sky130_fd_sc_hd__nand3_1"
COMMAND = "toric characterize --corner tt_025C_1v80 --cells nokit_cell"
LEVELS = drive.levels_of(VDD)
LAST = drive.LEVEL_COUNT - 1

# Hand surface on three levels, every value different, in A
HAND_LEVELS = (0.0, 0.9, 1.8)
HAND_CURRENTS = [[3.0e-4, 2.0e-4, 0.5e-4],
                 [1.0e-4, -0.2e-4, -2.0e-4],
                 [0.1e-4, -3.0e-4, -6.0e-4]]


def hand_surface():
    return drive.Surface("A", "", VDD, HAND_LEVELS, HAND_CURRENTS)


def model_currents(charge, discharge, sense=arcs.NEGATIVE):
    """A cell-like surface whose currents at mid-swing are +charge and -discharge, in A."""
    def output_drive(volts):
        return math.tanh(volts / 0.3) / math.tanh(0.5 * VDD / 0.3)

    rows = []
    for index in range(drive.LEVEL_COUNT):
        on = index / LAST if sense == arcs.POSITIVE else (LAST - index) / LAST
        rows.append([charge * on ** 2 * output_drive(VDD - vout) - discharge * (1 - on) ** 2 * output_drive(vout)
                     for vout in LEVELS])
    return np.array(rows)


def model_surface(charge, discharge, pin="A", when="", sense=arcs.NEGATIVE):
    return drive.Surface(pin, when, VDD, LEVELS, model_currents(charge, discharge, sense))


def write_surfaces(path, surfaces, cell="nokit_cell"):
    path.write_text(drive.drive_text(cell, kit.corner(CORNER), surfaces, COMMAND))
    return path


# Lookup

HAND_CASES = [
    # off the grid in both axes: a third of the way across the first input and the second output interval
    ((0.3, 1.2), (6.6e-4 / 9, -1.6e-4 / 0.9)),
    # in the last interval of both axes: two thirds and eight ninths of the way across
    ((1.5, 1.7), (-118.2e-4 / 27, -2.6e-4 / 0.9)),
    # on the corners of the grid
    ((0.0, 0.0), (3.0e-4, -1.0e-4 / 0.9)),
    ((1.8, 1.8), (-6.0e-4, -3.0e-4 / 0.9)),
    # on an inner level, where the slope is that of the interval above
    ((0.9, 0.9), (-0.2e-4, -1.8e-4 / 0.9)),
    # outside in both axes, clamped to the corner, with the slope of the edge interval
    ((-0.5, 2.5), (0.5e-4, -1.5e-4 / 0.9)),
    ((2.5, -0.5), (0.1e-4, -3.1e-4 / 0.9)),
    ((-1e-9, 1.8 + 1e-9), (0.5e-4, -1.5e-4 / 0.9)),
]


@pytest.mark.parametrize("voltages, expected", HAND_CASES)
def test_lookup_against_hand_calculation(voltages, expected):
    current, slope = hand_surface().lookup(*voltages)
    print(f"input {voltages[0]} V, output {voltages[1]} V: {current!r} A, {slope!r} A/V; hand {expected}")
    assert type(current) is float and type(slope) is float
    assert current == pytest.approx(expected[0], rel=1e-12)
    assert slope == pytest.approx(expected[1], rel=1e-12)


def test_lookup_reproduces_a_bilinear_function_on_the_file_grid():
    # A function bilinear in input and output is exact on every interval
    def function(vin, vout):
        return 1e-4 - 2e-4 * vin - 3e-4 * vout + 0.7e-4 * vin * vout

    surface = drive.Surface("A", "", VDD, LEVELS, [[function(vin, vout) for vout in LEVELS] for vin in LEVELS])
    for vin, vout in ((0.05, 0.05), (0.733, 1.234), (1.75, 1.79), (1.1, 0.3)):
        current, slope = surface.lookup(vin, vout)
        assert current == pytest.approx(function(vin, vout), rel=1e-12, abs=1e-18)
        assert slope == pytest.approx(-3e-4 + 0.7e-4 * vin, rel=1e-12)
    print("bilinear function reproduced at four points of the 19-level grid")


def test_lookup_of_a_garbled_voltage_fails():
    for voltages in ((math.nan, 0.9), (0.9, math.nan), (math.inf, 0.9), (0.9, -math.inf)):
        with pytest.raises(drive.DriveError, match="no current at input"):
            hand_surface().lookup(*voltages)


@pytest.mark.parametrize("levels, currents, message", [
    ((0.0,), [[1e-4]], "at least 2 levels"),
    ((0.0, 1.8, 0.9), HAND_CURRENTS, "do not ascend"),
    ((0.0, 0.9, 0.9), HAND_CURRENTS, "do not ascend"),
    ((0.0, math.nan, 1.8), HAND_CURRENTS, "not all finite"),
    (HAND_LEVELS, [row[:2] for row in HAND_CURRENTS], "shape"),
    (HAND_LEVELS, [HAND_CURRENTS[0], [1e-4, math.inf, 0.0], HAND_CURRENTS[2]],
     "current inf at input 0.9 V, output 0.9 V"),
])
def test_garbled_surface_fails(levels, currents, message):
    with pytest.raises(drive.DriveError, match=message):
        drive.Surface("A", "", VDD, levels, currents)


# Physics

def where(i, j):
    return f"point {i} {j}"


def test_model_surface_passes_in_both_senses():
    for sense in (arcs.NEGATIVE, arcs.POSITIVE):
        surface = model_surface(2e-4, 5e-4, sense=sense)
        rising = drive.rising_index(surface, sense)
        assert rising == (LAST if sense == arcs.POSITIVE else 0)
        assert drive.rising_index(surface) == rising
        drive.check_surface(surface, rising, where)
        assert surface.mid_swing() == pytest.approx((2e-4, -5e-4) if sense == arcs.NEGATIVE else (-5e-4, 2e-4))


def test_current_that_rises_with_the_output_fails_just_past_the_tolerance():
    for rise, fails in ((0.999 * drive.RISE_TOLERANCE, False), (1.001 * drive.RISE_TOLERANCE, True)):
        currents = model_currents(2e-4, 5e-4)
        currents[7, 12] = currents[7, 11] + rise
        surface = drive.Surface("A", "", VDD, LEVELS, currents)
        if fails:
            with pytest.raises(drive.DriveError, match="point 7 12: current .* rises with the output"):
                drive.check_surface(surface, 0, where)
        else:
            drive.check_surface(surface, 0, where)
    print("a rise just under the tolerance passes, one just over it fails")


def test_wrong_sign_at_a_switched_on_corner_fails():
    currents = model_currents(2e-4, 5e-4)
    currents[0, :] -= currents[0, 0] + 1e-12
    with pytest.raises(drive.DriveError, match="point 0 0: current .* does not charge the output"):
        drive.check_surface(drive.Surface("A", "", VDD, LEVELS, currents), 0, where)

    currents = model_currents(2e-4, 5e-4)
    currents[LAST, :] -= currents[LAST, LAST]
    with pytest.raises(drive.DriveError, match=f"point {LAST} {LAST}: current .* does not discharge the output"):
        drive.check_surface(drive.Surface("A", "", VDD, LEVELS, currents), 0, where)

    # a positive-unate surface judged as negative-unate has the wrong sign at both corners
    positive = model_surface(2e-4, 5e-4, sense=arcs.POSITIVE)
    with pytest.raises(drive.DriveError, match="point 0 0: current .* does not charge"):
        drive.check_surface(positive, 0, where)


# Weakest state

def test_weakest_state_takes_the_weaker_direction_in_either_order(tmp_path):
    # strong charge but the weakest discharge, against a weaker charge with a strong discharge
    lopsided = model_surface(3e-4, 1e-4, when="B")
    even = model_surface(2e-4, 2.5e-4, when="!B")
    assert lopsided.strength() == pytest.approx(1e-4) and even.strength() == pytest.approx(2e-4)
    assert drive.weakest([lopsided, even]) == 0
    assert drive.weakest([even, lopsided]) == 1
    for order, pair in enumerate(((lopsided, even), (even, lopsided))):
        path = write_surfaces(tmp_path / f"order_{order}.drive.csv", {(s.pin, s.when): s for s in pair})
        picked = drive.drive_surface(path, "A")
        print(f"order {order}: picked {picked.when}, mid-swing {picked.mid_swing()}")
        assert picked.when == "B"


def test_weakest_state_of_equals_is_the_first():
    first, second = model_surface(2e-4, 3e-4, when="B"), model_surface(2e-4, 3e-4, when="!B")
    assert drive.weakest([first, second]) == 0 and drive.weakest([second, first]) == 0


def test_named_state_and_missing_state(tmp_path):
    surfaces = {("A", "B"): model_surface(3e-4, 1e-4, when="B"), ("A", "!B"): model_surface(2e-4, 2.5e-4, when="!B")}
    path = write_surfaces(tmp_path / "cell.drive.csv", surfaces)
    assert drive.drive_surface(path, "A", "!B").strength() == pytest.approx(2e-4, rel=1e-6)
    missing = (("A", "", "pin A, no side inputs"), ("A", "C", "pin A, C"), ("C", None, "pin C, any state"))
    for pin, when, message in missing:
        with pytest.raises(drive.DriveError, match=re.escape(f"{path}: no current surface for {message}")):
            drive.drive_surface(path, pin, when)


# File

def test_round_trip(tmp_path):
    surfaces = {("A", ""): model_surface(2.18e-4, 5.26e-4)}
    result = SimpleNamespace(cell="nokit_cell", corner=kit.corner(CORNER), drive=surfaces)
    path = drive.write_drive(result, tmp_path, COMMAND)
    assert path == tmp_path / CORNER / "nokit_cell.drive.csv"
    text = path.read_text()
    print(text)
    lines = text.splitlines()
    assert f"# Command: {COMMAND}" in lines
    assert "# vdd 1.8000000000e+00 V" in lines
    assert f"# levels 0.0000000000e+00,1.0000000000e-01,{','.join(f'{level:.10e}' for level in LEVELS[2:])}" in lines
    assert ",".join(drive.COLUMNS) in lines
    assert lines[-1].startswith("A,,1.8000000000e+00,")
    assert len([line for line in lines if line.startswith("A,")]) == drive.LEVEL_COUNT
    assert list(tmp_path.joinpath(CORNER).iterdir()) == [path]

    # read back to the printed precision, and rewrite to the same text
    read = drive.read_drive(path)
    assert list(read) == [("A", "")]
    assert read[("A", "")].levels == pytest.approx(LEVELS, abs=1e-15)
    assert np.allclose(read[("A", "")].currents, surfaces[("A", "")].currents, rtol=5e-7, atol=0)
    again = SimpleNamespace(cell="nokit_cell", corner=kit.corner(CORNER), drive=read)
    assert drive.write_drive(again, tmp_path, COMMAND).read_text() == text
    assert drive.drive_surface(path, "A", "").mid_swing() == pytest.approx((2.18e-4, -5.26e-4), rel=1e-6)


def test_writing_a_wrong_surface_fails(tmp_path):
    corner = kit.corner(CORNER)
    with pytest.raises(drive.DriveError, match="no current surface to write"):
        drive.drive_text("nokit_cell", corner, {}, COMMAND)
    with pytest.raises(drive.DriveError, match="not the 19 levels"):
        drive.drive_text("nokit_cell", corner, {("A", ""): hand_surface()}, COMMAND)
    with pytest.raises(drive.DriveError, match="filed at 1.8 V"):
        drive.drive_text("nokit_cell", corner, {("A", "B"): model_surface(2e-4, 5e-4)}, COMMAND)
    with pytest.raises(drive.DriveError, match="comma"):
        drive.drive_text("nokit_cell", corner, {("A", "B,C"): model_surface(2e-4, 5e-4, when="B,C")}, COMMAND)


def faulty_file(tmp_path, old, new):
    path = write_surfaces(tmp_path / "faulty.drive.csv", {("A", ""): model_surface(2e-4, 5e-4)})
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def row(level):
    """Start of the data row of one input level, which stands on line 9 + level."""
    return f"A,,{LEVELS[level]:.10e},"


def at(path, line):
    return re.escape(f"{path} line {line}: ")


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "nokit.drive.csv"
    with pytest.raises(drive.DriveError, match=re.escape(f"{missing}: no such drive file")):
        drive.read_drive(missing)
    with pytest.raises(drive.DriveError, match=re.escape(f"{missing}: no such drive file")):
        drive.drive_surface(missing, "A")


FAULTS = [
    (row(3), "A,,3.0000000000e-01;", 12, "garbled line, 21 fields where 22 are due"),
    (row(3), "A,,0.3x,", 12, "vin_v '0.3x' is not a number"),
    (row(3), "A,,4.0000000000e-01,", 12, "vin_v 4.0000000000e-01 where level 3.0000000000e-01 V is due"),
    (row(3), ",,3.0000000000e-01,", 12, "no pin"),
    (row(5), row(5) + "1e-4,", 14, "garbled line, 23 fields where 22 are due"),
    (",i_at_vout_18", "", 8, "column i_at_vout_18 missing"),
    ("vin_v,i_at_vout_0", "i_at_vout_0,vin_v", 8, "columns are not pin,when,vin_v"),
    ("# vdd 1.8000000000e+00 V", "# vdd 1.8", 6, "garbled vdd line"),
    ("# vdd 1.8000000000e+00 V", "# vdd -1.8 V", 6, "vdd -1.8 V is not positive"),
    ("# vdd 1.8000000000e+00 V\n", "", 7, "no '# vdd' line above the columns"),
    ("# levels ", "# nokit ", 8, "no '# levels' line above the columns"),
    ("# levels 0.0000000000e+00,", "# levels ", 7, "18 levels where 19 are due"),
    ("# levels 0.0000000000e+00,", "# levels 0.0000000000e+00 ", 7, "garbled levels line"),
    ("# levels 0.0000000000e+00,1.0000000000e-01", "# levels 0.0000000000e+00,0.0000000000e+00", 7,
     "levels do not ascend"),
    ("# levels 0.0000000000e+00,", "# levels -1.0000000000e-01,", 8, "levels run from -0.1 to 1.8 V"),
]


@pytest.mark.parametrize("old, new, line, message", FAULTS, ids=[fault[3] for fault in FAULTS])
def test_read_fault_names_path_and_line(tmp_path, old, new, line, message):
    path = faulty_file(tmp_path, old, new)
    with pytest.raises(drive.DriveError, match=at(path, line) + message):
        drive.read_drive(path)


def test_non_finite_current_fails(tmp_path):
    text = write_surfaces(tmp_path / "cell.drive.csv", {("A", ""): model_surface(2e-4, 5e-4)}).read_text()
    for level, column, value in ((5, 0, "nan"), (11, 7, "inf"), (18, 18, "-inf")):
        lines = text.splitlines()
        fields = lines[8 + level].split(",")
        fields[3 + column] = value
        lines[8 + level] = ",".join(fields)
        path = tmp_path / "faulty.drive.csv"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(drive.DriveError, match=at(path, 9 + level) + f"i_at_vout_{column} {value} is not finite"):
            drive.read_drive(path)
    print("nan, inf and -inf each failed at their line")


def test_state_with_too_few_or_too_many_rows_fails(tmp_path):
    # a state short of its last row fails on its last line
    path = faulty_file(tmp_path, "\n" + row(18), "\n# " + row(18))
    with pytest.raises(drive.DriveError, match=at(path, 26) + "pin A, no side inputs has 18 rows where 19 are due"):
        drive.read_drive(path)

    # a row past the last level fails on its own line
    text = write_surfaces(tmp_path / "long.drive.csv", {("A", ""): model_surface(2e-4, 5e-4)}).read_text()
    path = tmp_path / "long.drive.csv"
    path.write_text(text + text.splitlines()[-1] + "\n")
    with pytest.raises(drive.DriveError, match=at(path, 28) + "pin A, no side inputs has more than 19 rows"):
        drive.read_drive(path)


def test_file_without_columns_or_rows_fails(tmp_path):
    text = write_surfaces(tmp_path / "cell.drive.csv", {("A", ""): model_surface(2e-4, 5e-4)}).read_text()
    lines = text.splitlines()
    path = tmp_path / "headless.drive.csv"
    path.write_text("\n".join(lines[:7]) + "\n")
    with pytest.raises(drive.DriveError, match=at(path, 7) + "no column line"):
        drive.read_drive(path)
    path.write_text("\n".join(lines[:8]) + "\n")
    with pytest.raises(drive.DriveError, match=at(path, 8) + "no drive rows"):
        drive.read_drive(path)


def test_read_checks_the_physics_with_the_line(tmp_path):
    currents = model_currents(2e-4, 5e-4)
    currents[4, 10] = currents[4, 9] + 1e-6
    surface = drive.Surface("A", "", VDD, LEVELS, currents)
    path = write_surfaces(tmp_path / "rising.drive.csv", {("A", ""): surface})
    with pytest.raises(drive.DriveError, match=at(path, 13) + "pin A, no side inputs, input 0.4 V, output 1 V: "
                                                           "current .* rises with the output"):
        drive.read_drive(path)


# Measurement without the simulator

def fake_measure(tmp_path, monkeypatch, cell, currents, change=None):
    """measure_surfaces with the simulator replaced by given surfaces, one per state in arc order."""
    decks = []

    def run(text, expect, temperature, run_dir, build=None, on_run=None):
        decks.append(text)
        values = {"points": float(drive.LEVEL_COUNT ** 2)}
        for name in expect:
            kind, *numbers = name.split("_")
            if kind == "input":
                values[name] = LEVELS[int(numbers[0])]
            elif kind == "output":
                values[name] = LEVELS[int(numbers[1])]
            elif kind == "current":
                index, i, j = (int(number) for number in numbers)
                values[name] = float(currents[index][i, j])
        if change:
            change(values)
        return values

    monkeypatch.setattr(drive.runner, "run", run)
    output, function = function_of(cell)
    cell_arcs = arcs.enumerate_arcs(output, function)
    surfaces = drive.measure_surfaces(kit.corner(CORNER), cell, output, cell_arcs, tmp_path / "run",
                                      tmp_path / "header.spice", tmp_path, characterize.SIMULATOR_OPTIONS)
    return surfaces, decks[0]


def test_measurement_deck_sweeps_input_and_output(tmp_path, monkeypatch):
    surfaces, text = fake_measure(tmp_path, monkeypatch, HD_INV, [model_currents(2e-4, 5e-4)])
    print(text[:1500])
    assert list(surfaces) == [("A", "")]
    assert np.array_equal(surfaces[("A", "")].currents, model_currents(2e-4, 5e-4))

    # one instance, its output sensed from the swept node, inside a sweep of the input
    assert "vsense_0 y_0 sweep 0\nx0 input vgnd vnb vpb vpwr y_0 sky130_fd_sc_hd__inv_2\n" in text
    assert "dc vsweep 0 1.8 0.1 vinput 0 1.8 0.1\n" in text
    assert text.index("set temp = 25") < text.index("\ndc vsweep")
    assert "set num_threads=1" in text and "set numdgt=11" in text
    assert "let current_0_3_7 = i(vsense_0)[64]\nprint current_0_3_7\n" in text
    assert "let input_3_15 = v(input)[72]" in text and "let output_3_15 = v(sweep)[72]" in text


def test_measurement_deck_holds_side_inputs(tmp_path, monkeypatch):
    surfaces, text = fake_measure(tmp_path, monkeypatch, HD_NAND, [model_currents(1e-4, 1.1e-4)] * 3)
    assert list(surfaces) == [("A", "B&C"), ("B", "A&C"), ("C", "A&B")]
    for index, nodes in enumerate(("input high high", "high input high", "high high input")):
        assert f"x{index} {nodes} vgnd vnb vpb vpwr y_{index} {HD_NAND}\n" in text
    assert "vhigh high 0 1.8\n" in text
    assert text.count("\nlet current_") == 3 * drive.LEVEL_COUNT ** 2
    print(f"nand3_1: three states in one deck of {len(text.splitlines())} lines")


def test_measurement_of_a_positive_unate_cell(tmp_path, monkeypatch):
    positive = model_currents(2e-4, 5e-4, arcs.POSITIVE)
    surfaces, _ = fake_measure(tmp_path, monkeypatch, "sky130_fd_sc_hd__buf_8", [positive])
    assert np.array_equal(surfaces[("A", "")].currents, positive)
    flipped = "buf_8 pin A, no side inputs, input 1.8 V, output 0 V: .* does not charge"
    with pytest.raises(drive.DriveError, match=flipped):
        fake_measure(tmp_path, monkeypatch, "sky130_fd_sc_hd__buf_8", [model_currents(2e-4, 5e-4)])


def test_missing_or_non_finite_current_names_cell_state_and_point(tmp_path, monkeypatch):
    good = [model_currents(1e-4, 1.1e-4)] * 3
    cases = [
        (lambda values: values.pop("current_1_3_7"), "missing"),
        (lambda values: values.update(current_1_3_7=math.nan), "nan"),
        (lambda values: values.update(current_1_3_7=-math.inf), "-inf"),
    ]
    for change, shown in cases:
        with pytest.raises(drive.DriveError,
                           match=f"{HD_NAND} pin B, A&C, input 0.3 V, output 0.7 V: current {shown}"):
            fake_measure(tmp_path, monkeypatch, HD_NAND, good, change)
    print(f"{len(cases)} faulty currents each failed with their cell, state and point")


def test_measured_physics_fault_names_cell_state_and_point(tmp_path, monkeypatch):
    currents = model_currents(2e-4, 5e-4)
    currents[6, 3] = currents[6, 2] + 1e-6
    with pytest.raises(drive.DriveError, match=f"{HD_INV} pin A, no side inputs, input 0.6 V, output 0.3 V: "
                                               f"current .* rises"):
        fake_measure(tmp_path, monkeypatch, HD_INV, [currents])


def test_sweep_that_strays_fails_just_past_the_tolerance(tmp_path, monkeypatch):
    currents = [model_currents(2e-4, 5e-4)]
    for offset, fails in ((0.999 * drive.LEVEL_TOLERANCE, False), (1.001 * drive.LEVEL_TOLERANCE, True)):
        def change(values, offset=offset):
            values["output_3_15"] += offset

        if fails:
            with pytest.raises(drive.DriveError, match="input 0.3 V, output 1.5 V: the sweep stood at"):
                fake_measure(tmp_path, monkeypatch, HD_INV, currents, change)
        else:
            fake_measure(tmp_path, monkeypatch, HD_INV, currents, change)
    with pytest.raises(drive.DriveError, match="the sweep took 342.0 points where 361 are due"):
        fake_measure(tmp_path, monkeypatch, HD_INV, currents, lambda values: values.update(points=342.0))


def test_failed_session_names_the_point_of_a_result(tmp_path, monkeypatch):
    def run(text, expect, temperature, run_dir, build=None, on_run=None):
        raise runner.SpiceError("result current_0_3_7 is nan")

    monkeypatch.setattr(drive.runner, "run", run)
    output, function = function_of(HD_INV)
    with pytest.raises(runner.SpiceError, match=f"{HD_INV} current surfaces at {CORNER}: result current_0_3_7 is nan; "
                                                f"current_0_3_7 is {HD_INV} pin A, no side inputs, input 0.3 V, "
                                                f"output 0.7 V"):
        drive.measure_surfaces(kit.corner(CORNER), HD_INV, output, arcs.enumerate_arcs(output, function),
                               tmp_path / "run", tmp_path / "header.spice", tmp_path, characterize.SIMULATOR_OPTIONS)


def test_port_that_is_no_pin_fails():
    cell = netlist.CellNetlist("nokit_cell", ["A", "VGND", "VNB", "VPB", "VPWR", "KAPWR", "Y"], "")
    state = arcs.SideState("A", "Y", {}, arcs.NEGATIVE)
    with pytest.raises(drive.DriveError, match="port KAPWR"):
        drive._instance(0, "nokit_cell", cell, state, "Y")


# Command

def test_command_writes_the_drive_file_only_beside_a_written_liberty(tmp_path, monkeypatch, capsys):
    surfaces = {("A", ""): model_surface(2.18e-4, 5.26e-4)}

    def fake_characterize(self, cell, axes):
        return SimpleNamespace(cell=cell, corner=self.corner, arcs=[], slews=[0.1], loads=[0.1], worst_between=0.5,
                               between={}, transients=0, dc_sessions=1, seconds=0.0, drive=surfaces,
                               met=cell == HD_INV, failing=frozenset(), stage=None)

    def fake_liberty(result, folder, command):
        path = Path(folder) / result.corner.name / f"{result.cell}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("library\n")
        return path

    monkeypatch.setattr(characterize.Characterizer, "initial_axes", lambda self, cell: ([0.1], [0.1]))
    monkeypatch.setattr(characterize.Characterizer, "characterize", fake_characterize)
    monkeypatch.setattr(writer, "write_liberty", fake_liberty)
    cells = [HD_INV, "sky130_fd_sc_hdll__inv_2"]
    code = cli.main(["characterize", "--cells", *cells, "--out", str(tmp_path / "libs"),
                     "--build", str(tmp_path / "build"), "--quiet", "--jobs", "1"])
    captured = capsys.readouterr()
    out = captured.out
    print(out, captured.err)
    assert code == 1
    assert "1 cells miss the check between points" in captured.err
    folder = tmp_path / "libs" / CORNER
    assert sorted(path.name for path in folder.iterdir()) == [f"{cells[0]}.drive.csv", f"{cells[0]}.lib"]
    assert "pin A, no side inputs" in out and "0.2180" in out and "-0.5260" in out and "DC sessions" in out
    written = (folder / f"{cells[0]}.drive.csv").read_text()
    assert f"# Command: toric characterize --corner {CORNER} --cells {cells[0]}" in written


# Second source

HELD_DECK = """* hd inv_2 with its input and output held, written apart from Toric's templates
.lib {library} tt
.include {netlist}
vsupply vpwr 0 1.8
vlow low 0 0
vhigh high 0 1.8
vhold_low out_low 0 0.9
vhold_high out_high 0 0.9
xlow low 0 0 vpwr vpwr out_low sky130_fd_sc_hd__inv_2
xhigh high 0 0 vpwr vpwr out_high sky130_fd_sc_hd__inv_2
.control
set num_threads=1
set numdgt=11
set temp = 25
op
* ngspice gives a source's current into its positive node, which here is the current that the cell
* drives into its output
let at_low = i(vhold_low)
let at_high = i(vhold_high)
print at_low
print at_high
.endc
.end
"""


@pytest.mark.ngspice
def test_hd_inv_2_surface_against_held_output(tmp_path):
    corner = kit.corner(CORNER)
    output, function = function_of(HD_INV)
    cell_arcs = arcs.enumerate_arcs(output, function)
    models = header.write_header(corner.process, tmp_path / "headers")
    runs = []
    surfaces = drive.measure_surfaces(corner, HD_INV, output, cell_arcs, tmp_path / "toric", models, tmp_path,
                                      characterize.SIMULATOR_OPTIONS, on_run=lambda: runs.append(1))
    assert runs == [1]
    surface = surfaces[("A", "")]
    print(f"corners: {surface.currents[0, 0]:.6e}, {surface.currents[0, LAST]:.6e}, "
          f"{surface.currents[LAST, 0]:.6e}, {surface.currents[LAST, LAST]:.6e} A")

    # hold both points by hand with the full model library
    path, _ = netlist.write_netlist(HD_INV, tmp_path / "netlists")
    text = HELD_DECK.format(library=kit.combined_dir() / "sky130.lib.spice", netlist=path)
    held = runner.run(text, ["at_low", "at_high"], corner.temp, tmp_path / "held", build=tmp_path)
    for name, vin in (("at_low", 0.0), ("at_high", corner.vdd)):
        current, _ = surface.lookup(vin, 0.9)
        print(f"input {vin} V, output 0.9 V: Toric {current:.9e} A, held by hand {held[name]:.9e} A, "
              f"{(current / held[name] - 1) * 100:+.2e} %")
        assert current == pytest.approx(held[name], rel=1e-3)

    # the cell charges its output with the input low, and the nfet is the stronger device
    charge, discharge = surface.mid_swing()
    assert charge > 0 > discharge and -discharge > charge
