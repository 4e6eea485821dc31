# Stage bench tests

import os
import shutil
import subprocess
import sys

import pytest

from toric.kit import ROOT, Corner
from toric.net.stagefile import read_stage
from toric.spice.pool import Pool
from toric.stage.check import METHODS
from toric.stage.models import models_at
from toric.verify.films import BenchError
from toric.verify.stage import PENDING, computed, held_out_stages

BENCH = [sys.executable, "-m", "toric.verify.stage"]
FIGURES = ("stage_delay_error_pct", "stage_slew_error_pct")


def run_bench(folder, **overrides):
    """Run the bench as signoff does, from the project root, with some variables changed or removed (None)."""
    header = folder / "header.spice"
    header.write_text(".temp 25\n")
    environment = dict(os.environ, SIGNOFF_CORNER="tt_025C_1v80", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8",
                       SIGNOFF_TEMP="25", SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder / "run"))
    environment.update(overrides)
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run(BENCH, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


# Missing or garbled corner, each caught before any stage is computed

@pytest.mark.parametrize("name, value, words", [
    ("SIGNOFF_CORNER", None, "SIGNOFF_CORNER is not set"),
    ("SIGNOFF_PROCESS", None, "SIGNOFF_PROCESS is not set"),
    ("SIGNOFF_VDD", None, "SIGNOFF_VDD is not set"),
    ("SIGNOFF_TEMP", None, "SIGNOFF_TEMP is not set"),
    ("SIGNOFF_HEADER", None, "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_DIR", None, "SIGNOFF_DIR is not set"),
    ("SIGNOFF_TEMP", "warm", "SIGNOFF_TEMP 'warm'"),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "/nonexistent/header.spice is missing"),
], ids=["no corner", "no process", "no vdd", "no temp", "no header", "no dir", "temp not a number",
        "header file missing"])
def test_bench_fails_on_bad_environment(tmp_path, name, value, words):
    done = run_bench(tmp_path, **{name: value})
    print(f"\n{name}={value!r}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    errors = [line for line in done.stderr.splitlines() if line.startswith("stage bench: error: ")]
    assert len(errors) == 1 and words in errors[0]
    assert not any(figure in done.stdout for figure in FIGURES)
    assert "stages computed" not in done.stderr


# Held-out folder with no stages

def test_empty_held_out_folder_fails(tmp_path):
    with pytest.raises(BenchError, match="no stage files") as caught:
        held_out_stages(tmp_path)
    print(f"\n{caught.value}")
    assert str(tmp_path) in str(caught.value)


def test_held_out_folder_reads():
    stages = held_out_stages()
    print(f"\n{len(stages)} held-out stages")
    assert len(stages) >= 24


# A ladder corner left out for one cell (V5)

LADDER = ("tt_n40C_1v80", "tt_n20C_1v80", "tt_000C_1v80", "tt_025C_1v80", "tt_050C_1v80", "tt_075C_1v80",
          "tt_100C_1v80", "tt_125C_1v80")
PAIR = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hdll__inv_2")
LEFT_OUT = "toric:liberty:sky130_fd_sc_hdll__inv_2/tt_075C_1v80/present"


@pytest.fixture
def ladder_copy(tmp_path):
    """The inv_2 pair's tt_025C_1v80 files at every ladder corner, with hdll inv_2 left out at tt_075C_1v80."""
    libs = tmp_path / "libs"
    for name in LADDER:
        (libs / name).mkdir(parents=True)
        for cell in PAIR:
            for suffix in (".lib", ".drive.csv", ".fit.csv"):
                shutil.copy(ROOT / "libs" / "tt_025C_1v80" / f"{cell}{suffix}", libs / name)
    (libs / "tt_075C_1v80" / "sky130_fd_sc_hdll__inv_2.lib").unlink()
    return libs


def pending_file(folder, rows):
    path = folder / "pending"
    path.write_text("# Open items\n" + "".join(f"{key}   {reason}\n" for key, reason in rows))
    return path


@pytest.mark.parametrize("temperature, computed_count", [(50.0, 1), (62.5, 0), (75.0, 0)])
@pytest.mark.parametrize("key", [LEFT_OUT, "toric:liberty:*/tt_075C_1v80/present"])
def test_stage_past_a_left_out_corner_is_a_listed_miss(tmp_path, ladder_copy, temperature, computed_count, key):
    # The hdll inv_2 sink has no file at 75 C, so 62.5 and 75 C would span 50 to 100 C, while 50 C stands alone
    stage = read_stage(ROOT / "tests" / "fixtures" / "stages" / "branches.toml")
    corner = Corner("tt_025C_1v80", "tt", 1.8, temperature)
    pending = pending_file(tmp_path, [(key, "hdll inv_2 misses at tt_075C_1v80")])
    results, misses = computed([stage], corner, models_at(corner, ladder_copy), tmp_path / "build", pending)
    print(f"\n{temperature:g} C: {len(results)} computed, misses {[str(error) for _, error in misses]}")
    assert len(results) == computed_count and len(misses) == 1 - computed_count
    if misses:
        assert misses[0][1].keys == (LEFT_OUT,)
        assert "more than 25 C" in str(misses[0][1])
    else:
        assert results[0].models_label == "tt_050C_1v80 at 50 C"


@pytest.mark.parametrize("rows, words", [
    ([("toric:liberty:sky130_fd_sc_hd__inv_2/tt_075C_1v80/present", "the other cell")], f"{LEFT_OUT} is not in"),
    ([], f"{LEFT_OUT} is not in"),
    (None, "does not exist"),
], ids=["other cell listed", "nothing listed", "no pending file"])
def test_unlisted_left_out_corner_fails(tmp_path, ladder_copy, rows, words):
    stage = read_stage(ROOT / "tests" / "fixtures" / "stages" / "branches.toml")
    corner = Corner("tt_025C_1v80", "tt", 1.8, 62.5)
    pending = tmp_path / "pending" if rows is None else pending_file(tmp_path, rows)
    with pytest.raises(BenchError) as caught:
        computed([stage], corner, models_at(corner, ladder_copy), tmp_path / "build", pending)
    print(f"\n{caught.value}")
    assert words in str(caught.value) and "branches" in str(caught.value)


# Stages computed on the pool's worker processes

TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)


@pytest.fixture(scope="module")
def workers(tmp_path_factory):
    pool = Pool(2, build=tmp_path_factory.mktemp("workers"), quiet=False, processes=True)
    yield pool
    pool.close()


def test_stages_from_workers_equal_stages_computed_here(tmp_path, workers):
    stages = held_out_stages()[::35]
    models = models_at(TT, ROOT / "libs")
    here, _ = computed(stages, TT, models, tmp_path, PENDING)
    there, misses = computed(stages, TT, models, tmp_path, PENDING, workers)
    assert not misses and len(here) == len(there) == len(stages)

    # Compare every figure of every sink, and what the reference takes from each stage
    for mine, theirs in zip(here, there):
        print(f"{mine.stage.name} ({mine.stage.driver}): {len(mine.rows)} sinks, "
              f"{mine.seconds * 1e3:.0f} ms here, {theirs.seconds * 1e3:.0f} ms in a worker")
        assert theirs.stage.name == mine.stage.name
        assert (theirs.stop_time, theirs.network.sink_loads) == (mine.stop_time, mine.network.sink_loads)
        assert [row.node for row in theirs.rows] == [row.node for row in mine.rows]
        for row, other in zip(mine.rows, theirs.rows):
            for method in METHODS:
                figure, copy = getattr(row, method), getattr(other, method)
                assert (copy.delay, copy.slew) == (figure.delay, figure.slew), f"{mine.stage.name} {row.node} {method}"


def test_stage_that_fails_in_a_worker_is_named(tmp_path, workers):
    fixture = ROOT / "tests" / "fixtures" / "stages"
    shutil.copy(fixture / "branches.sp", tmp_path)
    path = tmp_path / "steep.toml"
    path.write_text((fixture / "branches.toml").read_text().replace("slew_ns = 0.1", "slew_ns = 90"))
    stages = [read_stage(fixture / "branches.toml"), read_stage(path)]
    with pytest.raises(BenchError) as caught:
        computed(stages, TT, models_at(TT, ROOT / "libs"), tmp_path, PENDING, workers)
    print(f"\n{caught.value}")
    assert f"stage steep ({path}) failed in its worker: OutOfTable:" in str(caught.value)
    assert "input slew 90 ns is outside the table" in str(caught.value)


def test_listed_miss_comes_back_from_a_worker(tmp_path, ladder_copy, workers):
    stage = read_stage(ROOT / "tests" / "fixtures" / "stages" / "branches.toml")
    corner = Corner("tt_025C_1v80", "tt", 1.8, 62.5)
    pending = pending_file(tmp_path, [(LEFT_OUT, "hdll inv_2 misses at tt_075C_1v80")])
    results, misses = computed([stage], corner, models_at(corner, ladder_copy), tmp_path / "build", pending, workers)
    print(f"\nmisses {[str(error) for _, error in misses]}")
    assert not results and len(misses) == 1
    assert misses[0][1].keys == (LEFT_OUT,) and "more than 25 C" in str(misses[0][1])
