# Stage command reads and start-up

import json
import subprocess
import sys
from pathlib import Path

import pytest

from toric.films.table import DATA
from toric.kit import ROOT
from toric.verify.stage import held_out_stages

LIBS = ROOT / "libs"

# Count every file that the command opens, from inside its own process
COUNTER = """
import collections, contextlib, io, json, os, sys
from toric import cli

opened = collections.Counter()

def count(event, arguments):
    if event == "open" and isinstance(arguments[0], (str, bytes, os.PathLike)):
        opened[os.path.realpath(os.fsdecode(arguments[0]))] += 1

sys.addaudithook(count)
with contextlib.redirect_stdout(io.StringIO()):
    code = cli.main(sys.argv[1:])
print(json.dumps({"code": code, "opened": opened}))
"""

# A driver modelled by its output stage's inner waveforms, and one by its own current surface
DRIVERS = ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2")


def chosen_stages():
    """The first three held-out stages of each driver, which must hold both input edges."""
    chosen = {}
    for driver in DRIVERS:
        stages = [stage for stage in held_out_stages() if stage.driver == driver][:3]
        assert len(stages) == 3 and {stage.input_edge for stage in stages} == {"rise", "fall"}, driver
        chosen[driver] = stages
    return chosen


@pytest.fixture(scope="module")
def reads(tmp_path_factory):
    """Opens of each file under the libs and tables folders, in one toric stage command over six stages."""
    chosen = chosen_stages()
    paths = [str(stage.path) for stages in chosen.values() for stage in stages]
    build = tmp_path_factory.mktemp("build")
    print(f"\ntoric stage over {', '.join(Path(path).stem for path in paths)}")
    done = subprocess.run([sys.executable, "-c", COUNTER, "stage", *paths, "--corner", "tt_025C_1v80",
                           "--build", str(build)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout.splitlines()[-1])
    assert found["code"] == 0
    folders = (str(LIBS.resolve()), str(DATA.resolve()))
    return {path: count for path, count in found["opened"].items() if path.startswith(folders)}


def test_sink_and_film_files_are_read_once(reads):
    others = {path: count for path, count in reads.items() if not any(f"/{driver}." in path for driver in DRIVERS)}
    for path, count in sorted(others.items()):
        print(f"{count} {path}")
    assert any(path.endswith(".lib") for path in others)
    assert any(path.startswith(str(DATA.resolve())) for path in others)
    assert set(others.values()) == {1}


@pytest.mark.parametrize("driver", DRIVERS)
def test_driver_files_are_read_once_for_their_figures(reads, driver):
    # Each model file is read once for its figures, and once more for its digest in the fit file's check
    mine = {path: count for path, count in reads.items() if f"/{driver}." in path}
    print(f"\n{driver}: {mine}")
    assert any(path.endswith(".lib") for path in mine)
    assert any(path.endswith((".drive.csv", ".inner.csv")) for path in mine)
    fits = [count for path, count in mine.items() if path.endswith(".fit.csv")]
    assert fits == [1]
    assert set(count for path, count in mine.items() if not path.endswith(".fit.csv")) <= {1, 2}


def test_command_line_loads_no_numerical_package():
    # Keep the packages that only some commands use out of every command's start-up
    code = ("import sys, toric.cli; print(' '.join(name for name in "
            "('numpy', 'scipy', 'matplotlib', 'liberty', 'lark') if name in sys.modules))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"\nloaded by toric.cli: {done.stdout.strip() or 'none of them'}")
    assert done.returncode == 0 and done.stdout.strip() == ""

    helped = subprocess.run([sys.executable, "-m", "toric.cli", "stage", "--help"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert helped.returncode == 0 and "stage files" in helped.stdout
