# Stage report tests

from types import SimpleNamespace

import pytest

from toric.net.network import NetError
from toric.report.stage import group_rows, group_table, groups, sink_table, spec_bound
from toric.stage.delay import Figure

PS = 1e-12
FLOOR = 2 * PS
TT = "tt_025C_1v80"

ROW = '[[spec]]\nname = "stage_delay_error_pct"\nfigure = "stage.stage_delay_error_pct"\nmax = {bound}\n'


def configuration(tmp_path, own="", limits=""):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(limits)
    path = tmp_path / "signoff" / "project.toml"
    path.write_text(f'include = "signoff/limits.toml"\n{own}')
    return path


@pytest.mark.parametrize("where", ["limits", "own"])
def test_bound_from_the_configuration_or_its_include(tmp_path, where):
    path = configuration(tmp_path, **{where: ROW.format(bound=4.5)})
    print(f"\n{where}: {spec_bound('stage_delay_error_pct', path)}")
    assert spec_bound("stage_delay_error_pct", path) == 4.5


def test_committed_configuration_holds_both_stage_bounds():
    assert spec_bound("stage_delay_error_pct") == spec_bound("stage_slew_error_pct") == 5.0


@pytest.mark.parametrize("own, limits, message", [
    ("", "", "0 \\[\\[spec\\]\\] rows"),
    (ROW.format(bound=5), ROW.format(bound=5), "2 \\[\\[spec\\]\\] rows"),
    ("", ROW.format(bound=5).replace("max = 5\n", ""), "1 \\[\\[spec\\]\\] rows named stage_delay_error_pct with a max"),
    ("", "[[spec]\n", "cannot be read"),
], ids=["missing", "twice", "no max", "garbled"])
def test_bad_configuration_fails(tmp_path, own, limits, message):
    path = configuration(tmp_path, own, limits)
    with pytest.raises(ValueError, match=message):
        spec_bound("stage_delay_error_pct", path)


def test_missing_include_fails(tmp_path):
    path = configuration(tmp_path)
    (tmp_path / "signoff" / "limits.toml").unlink()
    with pytest.raises(ValueError, match="cannot be read"):
        spec_bound("stage_delay_error_pct", path)


# Stage results by hand, every method giving the same figure
def sink(node, delay, slew, edge="rise"):
    figure = Figure(delay * PS, slew * PS)
    return SimpleNamespace(node=node, edge=edge, toric=figure, two_pole=figure, d2m=figure, elmore=figure)


def result(name, driver, rows, corner=TT):
    return SimpleNamespace(stage=SimpleNamespace(name=name, driver=driver), corner=SimpleNamespace(name=corner),
                           rows=rows)


def references(results, delay=100.0, slew=50.0):
    table = {item.stage.name: {row.node: (delay * PS, slew * PS) for row in item.rows} for item in results}
    return {"caps": table, "cells": {name: dict(nodes) for name, nodes in table.items()}}


def test_groups_per_cell_edge_and_corner():
    results = [
        result("g01", "sky130_fd_sc_hd__inv_2", [sink("x1", 101, 51), sink("x2", 102, 52)]),
        result("g02", "sky130_fd_sc_hd__inv_2", [sink("x1", 103, 53)]),
        result("g03", "sky130_fd_sc_hd__inv_2", [sink("x1", 104, 54, edge="fall")]),
        result("g04", "sky130_fd_sc_hdll__inv_2", [sink("x1", 105, 55)]),
        result("g05", "sky130_fd_sc_hd__inv_2", [sink("x1", 106, 56)], corner="ss_100C_1v60"),
    ]
    found = groups(results, references(results), "toric", "caps")
    counts = {key: len(delays) for key, (delays, _) in found.items()}
    print(f"\ngroups: {counts}")
    assert counts == {
        ("sky130_fd_sc_hd__inv_2", "fall", TT): 1,
        ("sky130_fd_sc_hd__inv_2", "rise", "ss_100C_1v60"): 1,
        ("sky130_fd_sc_hd__inv_2", "rise", TT): 3,
        ("sky130_fd_sc_hdll__inv_2", "rise", TT): 1,
    }
    rows = group_rows(results, references(results), FLOOR, "cells")
    assert [(row.driver, row.edge, row.corner, row.method, row.sinks) for row in rows][:4] == [
        ("sky130_fd_sc_hd__inv_2", "fall", TT, method, 1) for method in ("toric", "two_pole", "d2m", "elmore")]
    assert len(rows) == 16


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_sink_in_both_orders(order):
    rows = [sink("x1", 103, 56), sink("x2", 108, 51)]
    rows = rows if order == "forward" else rows[::-1]
    results = [result("g01", "sky130_fd_sc_hd__inv_2", rows)]
    values = references(results)

    # Against the real sinks the other sink is the worst for delay
    values["cells"]["g01"]["x1"] = (120 * PS, 50 * PS)
    caps, cells = (group_rows(results, values, FLOOR, mode)[0] for mode in ("caps", "cells"))
    print(f"\n{order}: caps delay {caps.worst_delay[0]:.2f} % at {caps.worst_delay[1].label}, "
          f"slew {caps.worst_slew[0]:.2f} % at {caps.worst_slew[1].label}; "
          f"cells delay {cells.worst_delay[0]:.2f} % at {cells.worst_delay[1].label}")
    assert caps.worst_delay[0] == pytest.approx(8.0)
    assert caps.worst_delay[1].label == "g01 x2"
    assert caps.worst_slew[0] == pytest.approx(12.0)
    assert caps.worst_slew[1].label == "g01 x1"
    assert cells.worst_delay[0] == pytest.approx(100 * 17 / 120)
    assert cells.worst_delay[1].label == "g01 x1"


def test_worst_leaves_out_errors_within_the_floor():
    results = [result("g01", "sky130_fd_sc_hd__inv_2", [sink("x1", 101, 50.5), sink("x2", 100, 47)])]
    row = group_rows(results, references(results), FLOOR, "caps")[0]
    table = group_table(results, references(results), FLOOR, "caps")
    print(f"\n{table[2]}")
    assert row.worst_delay == (0.0, None)
    assert row.median_delay == pytest.approx(0.5)
    assert row.worst_slew[1].label == "g01 x2"
    assert "| 0.00 (none above 2 ps) | 0.50 | 6.00 (g01 x2) | 3.50 |" in table[2]


@pytest.mark.parametrize("delays, expected", [([110, 101, 104], 4.0), ([110, 101, 103, 105], 4.0)],
                         ids=["odd", "even"])
def test_median_of_a_hand_example(delays, expected):
    results = [result("g01", "sky130_fd_sc_hd__inv_2", [sink(f"x{index}", delay, 50)
                                                          for index, delay in enumerate(delays)])]
    row = group_rows(results, references(results), FLOOR, "caps")[0]
    print(f"\nmedian of {delays}: {row.median_delay:.2f} %")
    assert row.median_delay == pytest.approx(expected)
    assert row.median_slew == pytest.approx(0.0)


@pytest.mark.parametrize("mode, drop", [("caps", "mode"), ("cells", "stage"), ("cells", "node")])
def test_missing_reference_fails(mode, drop):
    results = [result("g01", "sky130_fd_sc_hd__inv_2", [sink("x1", 101, 51), sink("x2", 102, 52)])]
    values = references(results)
    if drop == "mode":
        del values[mode]
    elif drop == "stage":
        del values[mode]["g01"]
    else:
        del values[mode]["g01"]["x2"]
    message = f"stage g01 sink x{1 if drop != 'node' else 2}: no {mode} reference value"
    print(f"\nmissing {mode} {drop}: expecting '{message}'")
    with pytest.raises(NetError, match=message):
        group_rows(results, values, FLOOR, mode)
    with pytest.raises(NetError, match=message):
        sink_table(results, values)


@pytest.mark.parametrize("entry, message", [(None, "is not a delay and a slew"),
                                            ((100 * PS,), "is not a delay and a slew"),
                                            ((float("nan"), 50 * PS), "is not a finite time")],
                         ids=["none", "one value", "nan"])
def test_garbled_reference_fails(entry, message):
    results = [result("g01", "sky130_fd_sc_hd__inv_2", [sink("x1", 101, 51)])]
    values = references(results)
    values["cells"]["g01"]["x1"] = entry
    with pytest.raises(NetError, match=message):
        group_rows(results, values, FLOOR, "cells")
