# Pending-list check

import re

import pytest

from toric.verify.pending import PendingError, forbidden, main, read_rows

ALLOWED = [
    "toric:liberty:sky130_fd_sc_hd__buf_8/*/present   cell not characterised yet",
    "toric:liberty:ss_n40C_1v44/present   corner library not built",
    "unbuilt:films:tables   tables not rendered",
    "misses:inv_2_fall_slow   known miss under study",
    "tool:ngspice:version   version check not written",
    "toric:liberty:specimen/present   item name holds spec",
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
    (["toric:liberty:ss/present   corner not characterised yet"], ("tt",), True),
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


@pytest.mark.parametrize("text", ['include = "signoff/nothere.toml"\n', "include = [\n", 'name = "x"\n'])
def test_corner_check_fails_on_bad_configuration(tmp_path, capsys, text):
    arguments = corner_project(tmp_path, ["tool:liberty:ss/present   tool: not flagged"])
    (tmp_path / "signoff" / "toric.toml").write_text(text)
    assert main(arguments) == 1
    print(capsys.readouterr().out.splitlines()[-1])
