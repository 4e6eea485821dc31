# Liberty reader tests

import re
from pathlib import Path

import numpy as np
import pytest

from toric.kit import ROOT
from toric.liberty.reader import LibertyError, Table, read_library
from toric.net.network import NetError
from toric import corners

FIXTURE = Path(__file__).parent / "fixtures" / "liberty" / "toy_inv.lib"
INDEX_1 = [0.02, 0.15, 0.6]
INDEX_2 = [0.001, 0.004, 0.012, 0.03]


@pytest.fixture(scope="module")
def library():
    return read_library(FIXTURE)


@pytest.fixture(scope="module")
def cell_rise(library):
    return library.cell("toy_inv").timing("Y", "A").cell_rise


def blend(t, u, low_low, high_low, low_high, high_high):
    # Weigh four corners, t along index_1 and u along index_2
    return (
        (1 - t) * (1 - u) * low_low
        + t * (1 - u) * high_low
        + (1 - t) * u * low_high
        + t * u * high_high
    )


def variant(tmp_path, old, new):
    # Write the fixture with one change
    text = FIXTURE.read_text()
    assert old in text
    path = tmp_path / "toy_variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def raises_naming(path):
    return pytest.raises(LibertyError, match=re.escape(path.name))


# Library, cell and pins

def test_library_attributes(library):
    assert library.name == "toy_lib"
    assert library.time_unit == "1ns"
    assert library.capacitive_load_unit == (1.0, "pf")
    assert library.nom_voltage == 1.8
    assert library.nom_temperature == 25.0
    assert library.input_threshold_pct_rise == 50.0
    assert library.input_threshold_pct_fall == 50.0
    assert library.output_threshold_pct_rise == 50.0
    assert library.output_threshold_pct_fall == 50.0
    assert library.slew_lower_threshold_pct_rise == 20.0
    assert library.slew_lower_threshold_pct_fall == 20.0
    assert library.slew_upper_threshold_pct_rise == 80.0
    assert library.slew_upper_threshold_pct_fall == 80.0
    assert library.slew_derate_from_library == 1.0
    assert list(library.cells) == ["toy_inv"]


def test_cell_and_pins(library):
    cell = library.cell("toy_inv")
    assert cell.area == 3.75
    assert list(cell.pins) == ["A", "Y"]

    input_pin = cell.pin("A")
    assert input_pin.direction == "input"
    assert input_pin.capacitance == 0.0023
    assert input_pin.rise_capacitance == 0.0024
    assert input_pin.fall_capacitance == 0.0022
    assert input_pin.function is None

    output_pin = cell.pin("Y")
    assert output_pin.direction == "output"
    assert output_pin.function == "(!A)"
    assert output_pin.capacitance is None
    assert len(output_pin.timings) == 2


def test_timing_groups(library):
    cell = library.cell("toy_inv")
    plain = cell.timing("Y", "A")
    assert plain.related_pin == "A"
    assert plain.timing_sense == "negative_unate"
    assert plain.timing_type == "combinational"
    assert plain.when is None
    assert plain.sdf_cond is None

    conditional = cell.timing("Y", "A", when="A")
    assert conditional.when == "A"
    assert conditional.sdf_cond == "A == 1'b1"
    assert conditional.cell_rise.values[0, 0] == 0.05026


def test_index_from_template(library):
    # Check index_1 comes from the template and index_2 from the table
    table = library.cell("toy_inv").timing("Y", "A").cell_fall
    assert table.index_1.tolist() == INDEX_1
    assert table.index_2.tolist() == INDEX_2


# Table corners against the file

CORNERS = [
    (None, "cell_rise", 0.04465, 0.19389, 0.38668, 0.57460),
    (None, "cell_fall", 0.03473, 0.14023, 0.31794, 0.45540),
    (None, "rise_transition", 0.03768, 0.25274, 0.44588, 0.67440),
    (None, "fall_transition", 0.02796, 0.17047, 0.39052, 0.54480),
    ("A", "cell_rise", 0.05026, 0.20518, 0.41096, 0.60120),
    ("A", "cell_fall", 0.03753, 0.14872, 0.31982, 0.45960),
    ("A", "rise_transition", 0.04079, 0.24721, 0.46784, 0.68940),
    ("A", "fall_transition", 0.03066, 0.18180, 0.37216, 0.53340),
]


@pytest.mark.parametrize("when, name, first_first, first_last, last_first, last_last", CORNERS)
def test_table_corners(library, when, name, first_first, first_last, last_first, last_last):
    table = library.cell("toy_inv").timing("Y", "A", when=when).table(name)
    assert table.values.shape == (3, 4)
    assert table.index_1.tolist() == INDEX_1
    assert table.index_2.tolist() == INDEX_2
    assert table.lookup(0.02, 0.001) == pytest.approx(first_first, rel=1e-12)
    assert table.lookup(0.02, 0.03) == pytest.approx(first_last, rel=1e-12)
    assert table.lookup(0.6, 0.001) == pytest.approx(last_first, rel=1e-12)
    assert table.lookup(0.6, 0.03) == pytest.approx(last_last, rel=1e-12)


# Interpolation

def test_lookup_exact_at_grid_points(cell_rise):
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert cell_rise.lookup(x1, x2) == cell_rise.values[i, j]


def test_lookup_inside_interior_interval(cell_rise):
    t = (0.1 - 0.02) / (0.15 - 0.02)
    u = (0.007 - 0.004) / (0.012 - 0.004)
    expected = blend(t, u, 0.06009, 0.12186, 0.10126, 0.16542)
    assert cell_rise.lookup(0.1, 0.007) == pytest.approx(expected, rel=1e-12)


def test_lookup_inside_last_interval(cell_rise):
    t = (0.4 - 0.15) / (0.6 - 0.15)
    u = (0.02 - 0.012) / (0.03 - 0.012)
    expected = blend(t, u, 0.16542, 0.45796, 0.26342, 0.57460)
    assert cell_rise.lookup(0.4, 0.02) == pytest.approx(expected, rel=1e-12)


def test_lookup_extrapolates_beyond_last_point(cell_rise):
    t = (0.8 - 0.15) / (0.6 - 0.15)
    u = (0.05 - 0.012) / (0.03 - 0.012)
    expected = blend(t, u, 0.16542, 0.45796, 0.26342, 0.57460)
    assert expected > 0.57460
    assert cell_rise.lookup(0.8, 0.05) == pytest.approx(expected, rel=1e-12)


def test_lookup_extrapolates_below_first_point(cell_rise):
    t = (0.0 - 0.02) / (0.15 - 0.02)
    u = (0.0 - 0.001) / (0.004 - 0.001)
    expected = blend(t, u, 0.04465, 0.10552, 0.06009, 0.12186)
    assert expected < 0.04465
    assert cell_rise.lookup(0.0, 0.0) == pytest.approx(expected, rel=1e-12)


def test_lookup_extrapolates_each_axis_its_own_way(cell_rise):
    t = (0.0 - 0.02) / (0.15 - 0.02)
    u = (0.05 - 0.012) / (0.03 - 0.012)
    expected = blend(t, u, 0.10126, 0.16542, 0.19389, 0.26342)
    assert cell_rise.lookup(0.0, 0.05) == pytest.approx(expected, rel=1e-12)


def test_lookup_single_point_axis_is_constant():
    table = Table(np.array([0.1]), np.array([0.001, 0.011]), np.array([[1.0, 3.0]]))
    assert table.lookup(0.1, 0.006) == pytest.approx(2.0, rel=1e-12)
    assert table.lookup(-5.0, 0.006) == pytest.approx(2.0, rel=1e-12)
    assert table.lookup(5.0, 0.016) == pytest.approx(4.0, rel=1e-12)


# Errors

def test_missing_file(tmp_path):
    path = tmp_path / "nokit.lib"
    with raises_naming(path):
        read_library(path)


def test_garbled_file(tmp_path):
    text = FIXTURE.read_text()
    path = tmp_path / "toy_truncated.lib"
    path.write_text(text[: text.index('pin ("Y")')])
    with raises_naming(path):
        read_library(path)


def test_values_row_of_wrong_length(tmp_path):
    path = variant(
        tmp_path,
        '"0.10552, 0.12186, 0.16542, 0.26342"',
        '"0.10552, 0.12186, 0.16542"',
    )
    with pytest.raises(LibertyError, match=r"toy_variant\.lib: cell toy_inv pin Y .*cell_rise.*row 2"):
        read_library(path)


def test_values_missing_a_row(tmp_path):
    path = variant(
        tmp_path,
        '"0.10552, 0.12186, 0.16542, 0.26342", \\',
        "\\",
    )
    with pytest.raises(LibertyError, match=r"toy_variant\.lib: .*cell_rise.*2 rows"):
        read_library(path)


def test_non_numeric_value(tmp_path):
    path = variant(tmp_path, "0.12186", "0.12x86")
    with pytest.raises(LibertyError, match=r"toy_variant\.lib: .*cell_rise.*0\.12x86"):
        read_library(path)


@pytest.mark.parametrize("index_2", ["0.001, 0.012, 0.004, 0.03", "0.001, 0.004, 0.004, 0.03"])
def test_index_not_strictly_increasing(tmp_path, index_2):
    path = variant(tmp_path, "0.001, 0.004, 0.012, 0.03", index_2)
    with pytest.raises(LibertyError, match=r"toy_variant\.lib: .*cell_rise.*index_2"):
        read_library(path)


def test_missing_library_attribute(tmp_path):
    path = variant(tmp_path, "nom_voltage : 1.8;", "")
    with pytest.raises(LibertyError, match=r"toy_variant\.lib: no nom_voltage"):
        read_library(path)


def test_cell_not_there(library):
    with pytest.raises(LibertyError, match=r"toy_inv\.lib: no cell nokit_cell"):
        library.cell("nokit_cell")


def test_pin_not_there(library):
    with pytest.raises(LibertyError, match=r"toy_inv\.lib: cell toy_inv has no pin Z"):
        library.cell("toy_inv").pin("Z")


def test_timing_not_there(library):
    with pytest.raises(LibertyError, match=r"toy_inv\.lib: .*0 timing groups"):
        library.cell("toy_inv").timing("Y", "A", when="!A")


def test_timing_ambiguous(tmp_path):
    path = variant(tmp_path, 'when : "A";', "")
    cell = read_library(path).cell("toy_inv")
    with pytest.raises(LibertyError, match=r"toy_variant\.lib: .*2 timing groups"):
        cell.timing("Y", "A")


# Limits of a written library

INV_2 = ROOT / "libs" / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_2.lib"


def test_output_limits_and_library_default():
    library = read_library(INV_2)
    output = library.cell("sky130_fd_sc_hd__inv_2").pin("Y")
    assert (output.max_capacitance, output.max_transition) == (0.2849, 1.5)
    assert library.cell("sky130_fd_sc_hd__inv_2").pin("A").max_transition is None
    assert library.default_max_transition == 1.5


def test_pin_limit_falls_back_to_the_library_default_and_fails_without_both(tmp_path):
    text = INV_2.read_text()
    path = tmp_path / "sky130_fd_sc_hd__inv_2.lib"
    path.write_text(text.replace("max_transition : 1.5;", "max_transition : 1.25;", 1))
    assert corners.max_transition(path, "sky130_fd_sc_hd__inv_2", "A") == 1.25
    assert corners.max_transition(path, "sky130_fd_sc_hd__inv_2", "Y") == 1.5
    path.write_text(re.sub(r"\s*(default_)?max_transition : [0-9.]+;", "", text))
    with pytest.raises(NetError, match="no max_transition"):
        corners.max_transition(path, "sky130_fd_sc_hd__inv_2", "A")


def test_garbled_max_capacitance_fails(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__inv_2.lib"
    path.write_text(INV_2.read_text().replace("max_capacitance : 0.2849;", 'max_capacitance : "lots";'))
    with pytest.raises(LibertyError, match="max_capacitance"):
        read_library(path)
