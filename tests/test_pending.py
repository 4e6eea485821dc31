# Pending-list check

import re

import pytest

from toric.verify.pending import PendingError, forbidden, main, read_rows, unsound_liberty

ALLOWED = [
    "toric:liberty:sky130_fd_sc_hd__buf_8/tt_075C_1v80/present   cell_fall misses by +2.158 ps (+5.60 %) at 1.5 ns",
    "toric:liberty:ss_n40C_1v44/present   corner left out, worst cell_rise error -7.1%",
    "unbuilt:films:tables   tables not rendered",
    "misses:inv_2_fall_slow   known miss under study",
    "tool:ngspice:version   version check not written",
    "tool:liberty:*/present   the sign-off tool reads no lib at any corner",
    "tool:liberty:sky130_fd_sc_hd__buf_8/*/present   tool: not flagged",
    "toric:liberty:specimen/present   item name holds spec, worst error 6.3 %",
    "unbuilt:spec-rows   prefix row about spec",
]

ACCURACY = [
    "toric:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/fall   delay off",
    "toric:reference   reference not run",
    "*:spec:stage_delay_error_pct   limit not met",
    "toric-base:spec   variant without spec",
    "toric:spec   no item",
]


def write(tmp_path, lines):
    path = tmp_path / "pending"
    path.write_text("".join(line + "\n" for line in lines), encoding="utf-8")
    return path


@pytest.mark.parametrize("row", ACCURACY)
def test_accuracy_row_fails(tmp_path, capsys, row):
    path = write(tmp_path, ["# unmet figures", row])
    assert main([str(path)]) == 1
    key = row.split()[0]
    assert f"pending: accuracy row not allowed: {key} (line 2)" in capsys.readouterr().out


@pytest.mark.parametrize("row", ALLOWED)
def test_other_row_passes(tmp_path, capsys, row):
    path = write(tmp_path, [row])
    assert main([str(path)]) == 0
    assert "pending: 1 rows, none of arcs, reference or spec" in capsys.readouterr().out


def test_forbidden_picks_accuracy_rows(tmp_path):
    rows = read_rows(write(tmp_path, ALLOWED + ACCURACY))
    keys = [key for _, key, _ in forbidden(rows)]
    assert keys == [row.split()[0] for row in ACCURACY]


def test_every_accuracy_row_reported(tmp_path, capsys):
    path = write(tmp_path, ALLOWED + ACCURACY)
    assert main([str(path)]) == 1
    out = capsys.readouterr().out
    assert out.count("pending: accuracy row not allowed:") == len(ACCURACY)


# Rows of cells and corners left out of the written library
CELL_ROW = "toric:liberty:sky130_fd_sc_hd__buf_8/tt_075C_1v80/present"

LIBERTY_REFUSED = [
    ("toric:liberty:sky130_fd_sc_hd__buf_8/*/present   cell not characterised yet",
     ("wildcard '*'", "no measured error")),
    ("toric:liberty:ss_n40C_1v44/present   corner library not built", ("no measured error",)),
    ("toric:liberty:*/*/present   a cell left out, +5.6 %", ("wildcard '*'",)),
    ("toric:liberty:*/present   a corner left out, -3.1%", ("wildcard '*'",)),
    ("toric:liberty:*/tt_075C_1v80/present   hdll inv_2 misses by 5.6 %", ("wildcard '*'",)),
    ("toric:liberty:sky130_fd_sc_hd__buf_8/*   +5.6 %", ("wildcard '*'", "not CELL/CORNER/present")),
    ("toric:liberty:sky130_fd_sc_hd__buf_8/tt_075C_1v80   cell_fall +5.6 %", ("not CELL/CORNER/present",)),
    ("toric:liberty:ss_n40C_1v44//present   -7.1 %", ("not CELL/CORNER/present",)),
    ("toric:liberty:a/b/c/present   -7.1 %", ("not CELL/CORNER/present",)),
    (f"{CELL_ROW}   cell_fall misses by 5.6", ("no measured error",)),
    (f"{CELL_ROW}   cell_fall misses by 0.83 ns", ("no measured error",)),
    (f"{CELL_ROW}   cell_fall misses by several %", ("no measured error",)),
    (f"{CELL_ROW}   cell_fall misses by some ps", ("no measured error",)),
]

# The character check catches these before the liberty check, and names the wildcard too
UNREADABLE_WILDCARDS = [
    ("toric:liberty:sky130_fd_sc_hd__buf_?/tt_075C_1v80/present   +5.6 %", "?"),
    ("toric:liberty:sky130_fd_sc_hd__buf_8/tt_0?5C_1v80/present   +5.6 %", "?"),
    ("toric:liberty:ss_n40C_1v4?/present   -7.1 %", "?"),
    ("toric:liberty:sky130_fd_sc_hd__buf_[48]/tt_075C_1v80/present   +5.6 %", "["),
    ("toric:liberty:sky130_fd_sc_hd__buf_8/tt_[01]*/present   +5.6 %", "["),
    ("toric:liberty:tt_[01]*/present   -7.1 %", "["),
]


@pytest.mark.parametrize("row, words", LIBERTY_REFUSED + [(row, (f"wildcard {char!r}",))
                                                          for row, char in UNREADABLE_WILDCARDS])
def test_liberty_row_refused(tmp_path, capsys, row, words):
    path = write(tmp_path, ["# left out", row])
    assert main([str(path)]) == 1
    out = capsys.readouterr().out
    lines = [line for line in out.splitlines() if "line 2" in line]
    print(lines)
    assert len(lines) == 1
    for word in words:
        assert word in lines[0]
    assert "none of arcs, reference or spec" not in out


@pytest.mark.parametrize("reason", [
    "cell_fall misses by 5.6 %",
    "cell_fall misses by 5.6%",
    "cell_fall misses by -3.1%",
    "cell_fall misses by +2.158 ps",
    "cell_fall misses by 2ps at 1.5 ns",
    "worst .5 % at 1.5 ns input slew",
    "-36.354 ps against -38.512 ps (-5.60 %)",
])
def test_liberty_row_with_measured_error_passes(tmp_path, capsys, reason):
    path = write(tmp_path, [f"{CELL_ROW}   {reason}"])
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    print(out.splitlines()[-1])
    assert "pending: 1 toric:liberty rows" in out


@pytest.mark.parametrize("order", ["allowed first", "refused first"])
def test_unsound_liberty_picks_refused_rows(tmp_path, capsys, order):
    refused = [row for row, _ in LIBERTY_REFUSED]
    lines = ALLOWED + refused if order == "allowed first" else refused + ALLOWED
    rows = read_rows(write(tmp_path, lines))
    picked = unsound_liberty(rows)
    print(f"{order}: {len(picked)} of {len(rows)} rows refused")
    assert [key for _, key, _ in picked] == [line.split()[0] for line in lines if line in refused]
    assert [number for number, _, _ in picked] == [lines.index(line) + 1 for line in lines if line in refused]
    expected = dict(LIBERTY_REFUSED)
    for number, _, faults in picked:
        words = expected[lines[number - 1]]
        assert len(faults) == len(words)
        assert all(word in " and ".join(faults) for word in words)

    assert main([str(tmp_path / "pending")]) == 1
    out = capsys.readouterr().out
    assert out.count("pending: liberty row not allowed:") == len(refused)
    assert "accuracy row not allowed" not in out


@pytest.mark.parametrize("order", ["allowed first", "wildcard first"])
@pytest.mark.parametrize("row, char", UNREADABLE_WILDCARDS[:1] + UNREADABLE_WILDCARDS[3:4])
def test_unreadable_wildcard_found_in_either_order(tmp_path, capsys, order, row, char):
    lines = ALLOWED + [row] if order == "allowed first" else [row] + ALLOWED
    path = write(tmp_path, lines)
    with pytest.raises(PendingError, match=re.escape(f"line {lines.index(row) + 1}: ")):
        read_rows(path)
    assert main([str(path)]) == 1
    out = capsys.readouterr().out
    print(out.splitlines()[-1])
    assert f"wildcard {char!r}" in out


def test_read_rows_numbers_and_reasons(tmp_path):
    path = write(tmp_path, ["# header", "", "unbuilt:films:tables \t tables not rendered  "])
    assert read_rows(path) == [(3, "unbuilt:films:tables", "tables not rendered")]


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent"
    with pytest.raises(PendingError, match="does not exist"):
        read_rows(path)
    assert main([str(path)]) == 1
    assert "pending: error:" in capsys.readouterr().out


@pytest.mark.parametrize(
    "line",
    [
        "unbuilt:films:tables",
        "unbuilt:films:tables\t\t",
        "toric:liberty:buf$8/present   bad character",
        "toric   one field",
        "toric::present   empty field",
        "toric:liberty:   empty last field",
        "  toric:liberty:buf_8/present   indented key",
        "toric:liberty:sky130_fd_sc_hd__buf_8/tt_075C_1v80/present",
        "toric:liberty:sky130_fd_sc_hd__buf_8/tt_075C_1v80/present+5.6%",
        "toric:liberty:sky130_fd_sc_hd__buf_?/tt_075C_1v80/present",
    ],
)
def test_garbled_line_fails(tmp_path, capsys, line):
    path = write(tmp_path, ["# header", "unbuilt:films:tables   fine", line])
    with pytest.raises(PendingError, match=re.escape(f"{path} line 3")):
        read_rows(path)
    assert main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "pending: error:" in out
    assert "line 3" in out


def test_comments_only_passes(tmp_path, capsys):
    path = write(tmp_path, ["# no unmet figures", "", "#   toric:spec   commented out"])
    assert read_rows(path) == []
    assert main([str(path)]) == 0
    assert "pending: 0 rows, none of arcs, reference or spec" in capsys.readouterr().out


def test_empty_file_passes(tmp_path):
    assert main([str(write(tmp_path, []))]) == 0


def test_list_is_printed(tmp_path, capsys):
    path = write(tmp_path, ALLOWED)
    main([str(path)])
    out = capsys.readouterr().out
    for row in ALLOWED:
        key, reason = row.split(None, 1)
        line = next(line for line in out.splitlines() if key in line)
        assert reason in line


# Corner rows against the configuration
def corner_project(tmp_path, rows, lib_corners=("tt",)):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\n\n[[corner]]\nname = "ss"\nprocess = "ss"\n')
    corners = "".join(f'\n[[corner]]\nname = "{name}"\nlib = ["libs/{name}/*.lib"]\n' for name in lib_corners)
    (tmp_path / "signoff" / "toric.toml").write_text(f'include = "signoff/limits.toml"\n{corners}')
    (tmp_path / "signoff" / "pending").write_text("".join(f"{row}\n" for row in rows))
    return [str(tmp_path / "signoff" / "pending"), "--corners", str(tmp_path / "signoff" / "toric.toml")]


@pytest.mark.parametrize("rows, lib_corners, passes", [
    (["tool:liberty:ss/present   tool: not flagged"], ("tt",), True),
    (["toric:liberty:ss/present   corner left out, worst cell_rise error -7.1 %"], ("tt",), True),
    (["toric:liberty:ss/present   corner not characterised yet"], ("tt",), False),
    (["toric:liberty:*/present   every corner left out, -7.1 %"], ("tt",), False),
    (["toric:liberty:ss/present   -7.1 %"], ("tt", "ss"), False),
    (["toric:liberty:sky130_fd_sc_hd__buf_8/ss/present   +5.6 %"], ("tt",), False),
    (["toric:liberty:sky130_fd_sc_hd__buf_8/ss/present   +5.6 %"], ("tt", "ss"), True),
    (["toric:liberty:sky130_fd_sc_hd__buf_8/ss/present   +5.6 %", "toric:liberty:ss/present   -7.1 %"], ("tt",), True),
    (["toric:liberty:ss/present   -7.1 %", "toric:liberty:sky130_fd_sc_hd__buf_8/ss/present   +5.6 %"], ("tt",), True),
    ([], ("tt",), False),
    (["tool:liberty:ss/present   tool: not flagged"], ("tt", "ss"), False),
    (["tool:liberty:ss/present   tool: not flagged", "tool:liberty:ff/present   tool: not flagged"], ("tt",), False),
    ([], ("tt", "ss"), True),
])
def test_corner_rows(tmp_path, capsys, rows, lib_corners, passes):
    status = main(corner_project(tmp_path, rows, lib_corners))
    out = capsys.readouterr().out
    print(out.splitlines()[-1])
    assert (status == 0) == passes


def test_wildcard_corner_row_stands_for_no_corner(tmp_path, capsys):
    status = main(corner_project(tmp_path, ["toric:liberty:*/present   every corner left out, -7.1 %"]))
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert ("pending: liberty row not allowed: toric:liberty:*/present (line 1), "
            "its cell or corner holds the wildcard '*'") in out
    assert "pending: corner ss has no lib in the configuration and no pending row" in out


@pytest.mark.parametrize("text", ['include = "signoff/nothere.toml"\n', "include = [\n", 'name = "x"\n'])
def test_corner_check_fails_on_bad_configuration(tmp_path, capsys, text):
    arguments = corner_project(tmp_path, ["tool:liberty:ss/present   tool: not flagged"])
    (tmp_path / "signoff" / "toric.toml").write_text(text)
    assert main(arguments) == 1
    print(capsys.readouterr().out.splitlines()[-1])
