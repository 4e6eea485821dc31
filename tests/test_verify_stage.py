# Stage bench tests

import os
import subprocess
import sys

import pytest

from toric.kit import ROOT
from toric.verify.films import BenchError
from toric.verify.stage import held_out_stages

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
