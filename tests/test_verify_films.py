# Film bench tests

import os
import subprocess
import sys

import pytest

from toric.kit import ROOT
from toric.spice.header import write_header
from toric.verify import films as bench

BENCH = [sys.executable, "-m", "toric.verify.films"]


def corner_header(folder, temperature):
    """A header in the form that signoff writes: the models, then the corner's .temp."""
    models = write_header("tt", folder / "headers")
    path = folder / "header.spice"
    path.write_text(f".include {models}\n.temp {temperature}\n")
    return path


def run_bench(folder, **overrides):
    environment = dict(os.environ, SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="25",
                       SIGNOFF_DIR=str(folder / "run"), SIGNOFF_HEADER=str(corner_header(folder, 25)))
    environment.update(overrides)
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run(BENCH, cwd=ROOT, env=environment, capture_output=True, text=True)


# Whole bench at tt 25 C, as signoff runs it
def test_bench_prints_figure_within_bound(tmp_path):
    done = run_bench(tmp_path)
    print(done.stderr)
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith("film_table_error_pct = ")]
    assert len(lines) == 1, done.stdout
    figure = float(lines[0].split("=")[1])
    print(f"film_table_error_pct at tt 25 C: {figure:.6g} %")
    assert 0.0 < figure < 0.5
    # progress lines carry no name = value pair that signoff could take for a figure
    assert "=" not in done.stderr


# Missing or garbled corner
@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_HEADER", None), ("SIGNOFF_PROCESS", None), ("SIGNOFF_TEMP", None), ("SIGNOFF_DIR", None),
    ("SIGNOFF_TEMP", "warm"), ("SIGNOFF_HEADER", "/nonexistent/header.spice"), ("SIGNOFF_PROCESS", "nokit"),
])
def test_bench_fails_on_bad_environment(tmp_path, name, value):
    done = run_bench(tmp_path, **{name: value})
    print(name, value, done.stderr.strip())
    assert done.returncode != 0
    assert "film_table_error_pct" not in done.stdout


# A header whose temperature differs from SIGNOFF_TEMP
def test_bench_fails_when_header_temperature_differs(tmp_path):
    done = run_bench(tmp_path, SIGNOFF_TEMP="60")
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "60" in done.stderr


# Worst pick in both orders
def test_judge_picks_the_worst_in_both_orders():
    class Probe:
        def __init__(self, key):
            self.key, self.resistance, self.capacitance = key, "r", None

    items = [("first", Probe("a"), lambda t: (100.0, None)), ("second", Probe("b"), lambda t: (200.0, None))]
    for simulated, expected in (((100.2, 200.8), "second"), ((100.8, 200.2), "first")):
        values = {"r_a_0": simulated[0], "r_b_0": simulated[1]}
        errors = bench.judge(items, values, [25.0])
        figure, label = bench.worst(errors)
        print(simulated, round(figure, 4), label)
        assert label.startswith(expected)


# Imported package must be the project under test
def test_bench_refuses_a_package_from_elsewhere(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.check_package()
