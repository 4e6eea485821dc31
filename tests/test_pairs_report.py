# Pair report tests

import numpy as np
import pytest

from toric import kit
from toric.liberty.reader import LibertyError
from toric.report import pairs

CORNER = kit.corner("tt_025C_1v80")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Grids of the hand-computed pair; hdll's last intervals hold points of hd's grid
HD_SLEWS = [0.1, 0.4, 0.8]
HD_LOADS = [0.0, 0.01, 0.03]
HDLL_SLEWS = [0.1, 0.2, 1.0]
HDLL_LOADS = [0.0, 0.005, 0.05]

# Delay bump at hdll's last corner and slew bump at its first, in ns
LAST_CORNER_BUMP = 0.012
FIRST_CORNER_BUMP = -0.004


def surface(slew, load):
    """A bilinear surface, which the reader's lookup reproduces exactly, with all four corners of a cell unequal."""
    return 0.1 + 0.5 * slew + 2.0 * load + 30.0 * slew * load


def grid(slews, loads, function=surface):
    return [[function(slew, load) for load in loads] for slew in slews]


def numbers(values):
    return ", ".join(f"{value:.12g}" for value in values)


def table_text(kind, slews, loads, values):
    rows = ", \\\n".join(f'                "{numbers(row)}"' for row in values)
    return (f'            {kind} () {{\n'
            f'                index_1 ("{numbers(slews)}");\n'
            f'                index_2 ("{numbers(loads)}");\n'
            f"                values ( \\\n{rows} );\n"
            "            }\n")


def group(related, slews, loads, tables, when=None):
    """A timing group; tables maps each kind to its values, and kinds left out are not written."""
    text = f'        timing () {{\n            related_pin : "{related}";\n'
    if when is not None:
        text += f'            when : "{when}";\n'
    for kind in TABLES:
        if kind in tables:
            text += table_text(kind, slews, loads, tables[kind])
    return text + "        }\n"


def plain_group(slews, loads, related="A", when=None, **changed):
    tables = {kind: grid(slews, loads) for kind in TABLES}
    tables.update(changed)
    return group(related, slews, loads, tables, when)


def liberty(cell, groups, time_unit="1ns", load_unit="pf", temperature=25, output="Y"):
    return (
        f"/* {cell} at tt_025C_1v80, written by the pair report tests.\n"
        f"   Command: pytest tests/test_pairs_report.py */\n"
        f'library ("{cell}__test") {{\n'
        f'    time_unit : "{time_unit}";\n'
        f'    capacitive_load_unit (1, "{load_unit}");\n'
        "    nom_voltage : 1.8;\n"
        f"    nom_temperature : {temperature};\n"
        + "".join(f"    {edge}_threshold_pct_{way} : 50;\n" for edge in ("input", "output") for way in ("rise", "fall"))
        + "".join(f"    slew_{level}_threshold_pct_{way} : {share};\n"
                  for level, share in (("lower", 20), ("upper", 80)) for way in ("rise", "fall"))
        + "    slew_derate_from_library : 1;\n"
        f'    cell ("{cell}") {{\n'
        "        area : 1;\n"
        '        pin ("A") { direction : "input"; }\n'
        f'        pin ("{output}") {{\n'
        '            direction : "output";\n'
        + "".join(groups)
        + "        }\n    }\n}\n"
    )


def write(libs, library, base, text, corner=CORNER.name):
    path = libs / corner / f"{library}__{base}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_pair(libs, base, hd_groups, hdll_groups, **options):
    write(libs, pairs.HD, base, liberty(f"{pairs.HD}__{base}", hd_groups, **options))
    write(libs, pairs.HDLL, base, liberty(f"{pairs.HDLL}__{base}", hdll_groups, **options))


def compare(libs, base="inv_2"):
    result, sources = pairs.compare_pair(base, CORNER, libs)
    print(result)
    return result


def bumped(slews, loads, index, bump):
    values = grid(slews, loads)
    values[index][index] += bump
    return values


# Common grid

def test_common_axis_is_the_clipped_union():
    axis = pairs.common_axis(np.array([0.0, 1.0, 2.0]), np.array([0.5, 1.5, 3.0]), "test")
    print(axis)
    assert axis.tolist() == [0.5, 1.0, 1.5, 2.0]


def test_axes_touching_at_one_point_give_that_point():
    axis = pairs.common_axis(np.array([0.1, 0.2]), np.array([0.2, 0.3]), "test")
    assert axis.tolist() == [0.2]


def test_axes_just_apart_fail():
    with pytest.raises(pairs.PairError, match="do not overlap") as caught:
        pairs.common_axis(np.array([0.1, 0.2]), np.array([0.2000001, 0.3]), "test")
    print(caught.value)


# Largest difference

def test_hand_computed_largest_in_last_interval(tmp_path):
    hd = plain_group(HD_SLEWS, HD_LOADS)
    hdll = plain_group(HDLL_SLEWS, HDLL_LOADS,
                       cell_fall=bumped(HDLL_SLEWS, HDLL_LOADS, -1, LAST_CORNER_BUMP),
                       rise_transition=bumped(HDLL_SLEWS, HDLL_LOADS, 0, FIRST_CORNER_BUMP))
    write_pair(tmp_path, "inv_2", [hd], [hdll])
    result = compare(tmp_path)

    # Common grid: slews 0.1, 0.2, 0.4, 0.8 and loads 0, 0.005, 0.01, 0.03, on four tables
    assert result.points == 4 * 4 * 4

    # (0.8 ns, 0.03 pF) lies off hdll's grid in its last interval on both axes, where the bump weighs
    # 0.75 * 0.025 / 0.045; hdll's own last corner (1.0 ns, 0.05 pF) lies outside hd's grid and is clipped
    weight = (0.8 - 0.2) / (1.0 - 0.2) * (0.03 - 0.005) / (0.05 - 0.005)
    difference_ps = LAST_CORNER_BUMP * weight * 1e3
    hd_ps = surface(0.8, 0.03) * 1e3
    assert difference_ps == pytest.approx(5.0, rel=1e-12)
    for ranking in pairs.RANKINGS:
        point = result.largest[("delay", ranking)]
        assert (point.table, point.related_pin, point.output, point.when) == ("cell_fall", "A", "Y", None)
        assert (point.slew_ps, point.load_ff) == pytest.approx((800.0, 30.0), rel=1e-12)
        assert point.hd_ps == pytest.approx(hd_ps, rel=1e-12)
        assert point.difference_ps == pytest.approx(difference_ps, rel=1e-9)
        assert point.percent == pytest.approx(100.0 * 5.0 / 1280.0, rel=1e-9)

    # The slew bump sits on a point of both grids
    for ranking in pairs.RANKINGS:
        point = result.largest[("slew", ranking)]
        assert point.table == "rise_transition"
        assert (point.slew_ps, point.load_ff) == pytest.approx((100.0, 0.0), abs=1e-9)
        assert point.difference_ps == pytest.approx(-4.0, rel=1e-9)
        assert point.percent == pytest.approx(-4.0 / 150.0 * 100.0, rel=1e-9)


# hd and hdll values at (0.1, 0) and (0.2, 0.01) ns and pF: one small and relatively large, one large in ps
SMALL_AND_LARGE = ([[0.050, 0.500], [0.600, 1.000]], [[0.060, 0.500], [0.600, 0.985]])


@pytest.mark.parametrize("hdll_larger_at_small", [True, False])
def test_largest_magnitude_in_both_orders(tmp_path, hdll_larger_at_small):
    first, second = SMALL_AND_LARGE
    hd_values, hdll_values = (first, second) if hdll_larger_at_small else (second, first)
    slews, loads = [0.1, 0.2], [0.0, 0.01]
    write_pair(tmp_path, "inv_2", [plain_group(slews, loads, cell_rise=hd_values)],
               [plain_group(slews, loads, cell_rise=hdll_values)])
    result = compare(tmp_path)

    # Percent picks the small value, ps the large one, each with its sign
    sign = 1.0 if hdll_larger_at_small else -1.0
    by_percent = result.largest[("delay", "%")]
    by_ps = result.largest[("delay", "ps")]
    assert (by_percent.slew_ps, by_percent.load_ff) == pytest.approx((100.0, 0.0), abs=1e-9)
    assert by_percent.difference_ps == pytest.approx(10.0 * sign, rel=1e-9)
    assert by_percent.percent == pytest.approx(20.0 if hdll_larger_at_small else -10.0 / 60.0 * 100.0, rel=1e-9)
    assert (by_ps.slew_ps, by_ps.load_ff) == pytest.approx((200.0, 10.0), rel=1e-12)
    assert by_ps.difference_ps == pytest.approx(-15.0 * sign, rel=1e-9)


@pytest.mark.parametrize("hd_ps, expected", [(10.0, 5.0), (39.0, 5.0), (41.0, 200.0 / 41.0), (0.0, 5.0), (-10.0, 5.0)])
def test_percent_takes_the_floor_below_40_ps(hd_ps, expected):
    point = pairs.Point(hd_ps, hd_ps + 2.0, "Y", "A", None, "cell_rise", 100.0, 1.0)
    assert point.percent == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("inv_bump, buf_bump, expected", [(-0.007, 0.005, "inv_2"), (0.005, -0.007, "buf_8"),
                                                          (0.007, -0.005, "inv_2"), (-0.005, 0.007, "buf_8")])
def test_summary_names_the_pair_of_largest_magnitude(tmp_path, inv_bump, buf_bump, expected):
    slews, loads = [0.1, 0.2], [0.0, 0.01]
    for base, bump in (("inv_2", inv_bump), ("buf_8", buf_bump)):
        write_pair(tmp_path, base, [plain_group(slews, loads)],
                   [plain_group(slews, loads, cell_rise=bumped(slews, loads, -1, bump))])
    lines, _ = pairs.build_report(tmp_path, [CORNER], ["inv_2", "buf_8"], "test")
    summary = [line for line in lines if line][-1]
    print(summary)
    assert f"the {expected} pair differ most in ps" in summary
    assert f"{max(abs(inv_bump), abs(buf_bump)) * 1e3:.2f} ps" in summary


@pytest.mark.parametrize("scaled", [pairs.HD, pairs.HDLL])
def test_units_are_converted(tmp_path, scaled):
    slews, loads = [0.1, 0.4, 0.8], [0.0, 0.01, 0.03]
    for library in pairs.LIBRARIES:
        cell = f"{library}__inv_2"
        if library != scaled:
            write(tmp_path, library, "inv_2", liberty(cell, [plain_group(slews, loads)]))
            continue

        # Write the same tables in ps and fF
        tables = {kind: np.array(grid(slews, loads)) * 1e3 for kind in TABLES}
        scaled_group = group("A", [slew * 1e3 for slew in slews], [load * 1e3 for load in loads], tables)
        write(tmp_path, library, "inv_2", liberty(cell, [scaled_group], time_unit="1ps", load_unit="ff"))
    result = compare(tmp_path)
    assert result.points == 3 * 3 * 4
    for point in result.largest.values():
        assert point.difference_ps == pytest.approx(0.0, abs=1e-9)
        assert point.hd_ps > 100.0


# Groups

def test_conditional_groups_held_by_both_are_compared(tmp_path):
    slews, loads = [0.1, 0.2], [0.0, 0.01]
    hd = [plain_group(slews, loads), plain_group(slews, loads, when="B"), plain_group(slews, loads, when="!B")]
    hdll = [plain_group(slews, loads), plain_group(slews, loads, when="C"),
            plain_group(slews, loads, when="B", cell_fall=bumped(slews, loads, 0, 0.003))]
    write_pair(tmp_path, "inv_2", hd, hdll)
    result = compare(tmp_path)
    assert result.groups == (("Y", "A", None), ("Y", "A", "B"))
    assert result.one_sided == ((pairs.HD, "Y", "A", "!B"), (pairs.HDLL, "Y", "A", "C"))
    point = result.largest[("delay", "ps")]
    assert (point.when, point.table, point.difference_ps) == ("B", "cell_fall", pytest.approx(3.0, rel=1e-9))


def test_unconditional_group_in_one_cell_only_fails(tmp_path):
    slews, loads = [0.1, 0.2], [0.0, 0.01]
    write_pair(tmp_path, "inv_2", [plain_group(slews, loads), plain_group(slews, loads, related="B")],
               [plain_group(slews, loads)])
    with pytest.raises(pairs.PairError, match="unconditional groups") as caught:
        compare(tmp_path)
    print(caught.value)


def test_missing_table_fails(tmp_path):
    slews, loads = [0.1, 0.2], [0.0, 0.01]
    hdll = group("A", slews, loads, {kind: grid(slews, loads) for kind in TABLES if kind != "fall_transition"})
    write_pair(tmp_path, "inv_2", [plain_group(slews, loads)], [hdll])
    with pytest.raises(LibertyError, match="no fall_transition table") as caught:
        compare(tmp_path)
    print(caught.value)


def test_other_corner_conditions_fail(tmp_path):
    slews, loads = [0.1, 0.2], [0.0, 0.01]
    write_pair(tmp_path, "inv_2", [plain_group(slews, loads)], [plain_group(slews, loads)], temperature=-40)
    with pytest.raises(pairs.PairError, match="but tt_025C_1v80 is 1.8 V and 25 C") as caught:
        compare(tmp_path)
    print(caught.value)


# Missing and garbled files

def test_missing_file_is_listed(tmp_path):
    slews, loads = [0.1, 0.2], [0.0, 0.01]
    write_pair(tmp_path, "inv_2", [plain_group(slews, loads)], [plain_group(slews, loads)])
    write(tmp_path, pairs.HD, "buf_8", liberty(f"{pairs.HD}__buf_8", [plain_group(slews, loads)], output="X"))
    lines, results = pairs.build_report(tmp_path, [CORNER], ["inv_2", "buf_8"], "test")
    missing = results[1]
    assert isinstance(missing, pairs.Missing)
    assert missing.paths == (tmp_path / CORNER.name / f"{pairs.HDLL}__buf_8.lib",)
    assert f"| buf_8 | missing | `{pairs.HDLL}__buf_8.lib` |" in "\n".join(lines)
    assert "1 of 2 pair and corner combinations were read and 1 were missing." in lines


def test_report_names_its_command_and_ends_with_the_pair(tmp_path):
    slews, loads = [0.1, 0.2], [0.0, 0.01]
    write_pair(tmp_path, "inv_2", [plain_group(slews, loads)],
               [plain_group(slews, loads, cell_rise=bumped(slews, loads, 0, 0.002))])
    out = tmp_path / "pairs.md"
    assert pairs.main(["--libs", str(tmp_path), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    print("\n".join(lines[:3]))
    assert lines[0].startswith(f"Generated by `python -m toric.report.pairs --libs {tmp_path} --out {out}`")
    combinations = len(kit.load_cells()) // 2 * len(kit.load_corners())
    assert lines[-1].startswith(f"Over the 1 pair and corner combinations read, while {combinations - 1} of "
                                f"{combinations} were missing")
    assert "the inv_2 pair differ most in ps: hdll is +2.00 ps" in lines[-1]

    # Every other pair and corner is listed as missing
    text = "\n".join(lines)
    for corner in kit.load_corners():
        assert f"## {corner}" in text
    assert text.count("| missing |") == combinations - 1
    assert "Command: pytest" not in text and "`pytest tests/test_pairs_report.py`" in text


def test_nothing_to_compare_fails(tmp_path, capsys):
    out = tmp_path / "pairs.md"
    assert pairs.main(["--libs", str(tmp_path / "empty"), "--out", str(out)]) == 1
    assert "nothing could be compared" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("old, new, message", [
    ('"0.1, 0.2"', '"0.1, 0.2, garbled"', "is not a number"),
    ("values (", "values ((", "not readable as Liberty"),
    ("/* ", "", "no generator header"),
    ("   Command: pytest tests/test_pairs_report.py */", "*/", "one command"),
])
def test_garbled_file_fails(tmp_path, capsys, old, new, message):
    slews, loads = [0.1, 0.2], [0.0, 0.01]
    write_pair(tmp_path, "inv_2", [plain_group(slews, loads)], [plain_group(slews, loads)])
    path = tmp_path / CORNER.name / f"{pairs.HDLL}__inv_2.lib"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))

    out = tmp_path / "pairs.md"
    assert pairs.main(["--libs", str(tmp_path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error and path.name in error
    assert not out.exists()
