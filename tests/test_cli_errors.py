# Command line errors

from pathlib import Path

import pytest

from toric import cli, kit

STAGE = Path(__file__).parent / "cases" / "tune" / "t01.toml"


@pytest.fixture
def no_pool(monkeypatch):
    """Fail the test if a command gets as far as starting its ngspice pool."""
    def refuse(*_, **__):
        raise AssertionError("the command started an ngspice pool before failing")
    monkeypatch.setattr(cli, "Pool", refuse)


def run(capsys, arguments):
    code = cli.main(arguments)
    captured = capsys.readouterr()
    print(f"toric {' '.join(arguments)}: return code {code}, stderr {captured.err.strip()!r}")
    return code, captured.err


def assert_clean_failure(code, stderr, build):
    assert code == 1
    assert stderr.startswith("toric: error: ") and stderr.count("\n") == 1
    assert "Traceback" not in stderr
    assert not (build / "runs").exists()
    assert not build.exists() or not any(build.iterdir())


def characterize(tmp_path, *arguments):
    return ["characterize", *arguments, "--build", str(tmp_path / "build"), "--out", str(tmp_path / "libs"),
            "--jobs", "2", "--quiet"]


def stage_file(tmp_path, driver):
    """A copy of tune case t01 with another driver."""
    text = STAGE.read_text().replace('driver = "sky130_fd_sc_hd__inv_2"', f'driver = "{driver}"')
    assert f'driver = "{driver}"' in text
    (tmp_path / "t01.sp").write_text((STAGE.parent / "t01.sp").read_text())
    path = tmp_path / f"{driver}.toml"
    path.write_text(text)
    return path


def assert_names_limits_corners(stderr):
    assert "'no_such_corner'" in stderr and "the configuration has" in stderr
    corners = kit.load_corners()
    assert len(corners) == 10
    for name in corners:
        assert name in stderr


# Unknown corner

@pytest.mark.parametrize("corners", [["no_such_corner"], ["tt_025C_1v80", "no_such_corner"]])
def test_characterize_unknown_corner(tmp_path, capsys, no_pool, corners):
    code, stderr = run(capsys, characterize(tmp_path, "--corner", *corners))
    assert_clean_failure(code, stderr, tmp_path / "build")
    assert_names_limits_corners(stderr)
    assert not (tmp_path / "libs").exists()


def test_stage_unknown_corner(tmp_path, capsys, no_pool):
    build = tmp_path / "build"
    code, stderr = run(capsys, ["stage", str(STAGE), "--corner", "no_such_corner", "--check",
                                "--build", str(build), "--jobs", "2", "--quiet"])
    assert_clean_failure(code, stderr, build)
    assert_names_limits_corners(stderr)


# Cells that are not in the kit

@pytest.mark.parametrize("cells", [["nokit__inv_2"], ["sky130_fd_sc_hd__inv_2", "nokit__inv_2"]])
def test_characterize_unknown_library(tmp_path, capsys, no_pool, cells):
    code, stderr = run(capsys, characterize(tmp_path, "--cells", *cells))
    assert_clean_failure(code, stderr, tmp_path / "build")
    assert "'nokit__inv_2'" in stderr and "library 'nokit'" in stderr
    assert "sky130_fd_sc_hd, sky130_fd_sc_hdll" in stderr


@pytest.mark.parametrize("cells", [["sky130_fd_sc_hd__nokit_1"],
                                   ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nokit_1"]])
def test_characterize_unknown_cell(tmp_path, capsys, no_pool, cells):
    code, stderr = run(capsys, characterize(tmp_path, "--cells", *cells))
    assert_clean_failure(code, stderr, tmp_path / "build")
    assert "'sky130_fd_sc_hd__nokit_1'" in stderr and "no cell 'nokit_1'" in stderr
    for base in ("inv_2", "buf_8", "clkbuf_4", "nand3_1", "mux2_1", "a21oi_1"):
        assert base in stderr


def test_stage_driver_in_unknown_library(tmp_path, capsys, no_pool):
    build = tmp_path / "build"
    path = stage_file(tmp_path, "nokit__inv_2")
    code, stderr = run(capsys, ["stage", str(path), "--check", "--build", str(build), "--jobs", "2", "--quiet"])
    assert_clean_failure(code, stderr, build)
    assert f"{path}:3: key driver: 'nokit__inv_2' is not a cell of sky130_fd_sc_hd or sky130_fd_sc_hdll" in stderr


def test_stage_driver_not_in_library(tmp_path, capsys, no_pool):
    build = tmp_path / "build"
    path = stage_file(tmp_path, "sky130_fd_sc_hd__nokit_1")
    code, stderr = run(capsys, ["stage", str(path), "--check", "--build", str(build), "--jobs", "2", "--quiet"])
    assert_clean_failure(code, stderr, build)
    assert "sky130_fd_sc_hd__nokit_1 has no Liberty at tt_025C_1v80" in stderr
    assert "sky130_fd_sc_hd__nokit_1.lib is missing" in stderr
