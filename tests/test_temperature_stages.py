# Slow inputs into small nets between tt corners, where the delay bends most in temperature

import contextlib
import functools
import io
from pathlib import Path

import pytest

from toric.cli import main
from toric.stage.compare import floor_seconds

FIXTURES = Path(__file__).parent / "fixtures" / "temperature"
CASES = ("hd_nand3_1_slow_small", "hd_nand2_1_slow_small")
CORNER = "tt_025C_1v80"
# The ladder corner tt_n20C_1v80 and the middles of the intervals on either side of it
TEMPERATURES = (-30.0, -20.0, -10.0)
BOUND_PCT = 5.0
PS = 1e-12


@functools.cache
def checked(temperature, build):
    """toric stage --check on both stages at one temperature: {case: [(node, toric, gate)]}, each figure a
    (delay, slew) pair in s."""
    arguments = ["stage", *(str(FIXTURES / f"{case}.toml") for case in CASES), "--corner", CORNER,
                 "--temp", f"{temperature:g}", "--check", "--build", build, "--jobs", "2", "--quiet"]
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        status = main(arguments)
    output = buffer.getvalue()
    print(output)
    assert status == 0, f"toric {' '.join(arguments)} exited with {status}:\n{output}"
    return parse(output)


def parse(output):
    """Sink rows of the printed stages: the node, then Toric's and the gate reference's delay and slew."""
    found, stage = {}, None
    for line in output.splitlines():
        if line.startswith("stage "):
            stage = line.split()[1].rstrip(":")
            found[stage] = []
            continue
        words = line.split()
        if stage is None or not line.startswith("  ") or len(words) < 18 or "/" not in words[1] or words[0] == "sink":
            continue
        numbers = [float(word) * PS for word in words[3:18]]
        found[stage].append((words[0], (numbers[0], numbers[1]), (numbers[8], numbers[9])))
    for case in CASES:
        assert found.get(case), f"no sink row of {case} in the output"
    return found


def misses(rows, floor):
    """Figures whose error against the gate reference is above both the floor and the bound; a delay may be
    negative, and is judged against its magnitude."""
    missed = []
    for node, toric, gate in rows:
        for name, value, reference in (("delay", toric[0], gate[0]), ("slew", toric[1], gate[1])):
            error = abs(value - reference)
            if error > floor and (reference == 0 or 100.0 * error / abs(reference) > BOUND_PCT):
                missed.append(f"{node} {name} {value / PS:.2f} ps against {reference / PS:.2f} ps "
                              f"({(value - reference) / PS:+.2f} ps)")
    return missed


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return str(tmp_path_factory.mktemp("temperature_stage_build"))


@pytest.mark.ngspice
@pytest.mark.parametrize("temperature", TEMPERATURES, ids=lambda value: f"{value:g}C")
@pytest.mark.parametrize("case", CASES)
def test_slow_small_stage_holds_between_corners(case, temperature, build):
    rows = checked(temperature, build)[case]
    for node, toric, gate in rows:
        print(f"{case} at {temperature:g} C {node}: toric {toric[0] / PS:.2f} / {toric[1] / PS:.2f} ps, "
              f"gate reference {gate[0] / PS:.2f} / {gate[1] / PS:.2f} ps")
    missed = misses(rows, floor_seconds())
    assert not missed, f"{case} at {temperature:g} C misses {BOUND_PCT:g} % and 2 ps: " + "; ".join(missed)


@pytest.mark.parametrize("toric, gate, missed", [
    ((104.9e-12, 50e-12), (100.0e-12, 50e-12), False),
    ((105.1e-12, 50e-12), (100.0e-12, 50e-12), True),
    ((0.07e-12, 50e-12), (-1.93e-12, 50e-12), False),
    ((0.44e-12, 50e-12), (-1.93e-12, 50e-12), True),
    ((-4.0e-12, 50e-12), (-1.93e-12, 50e-12), True),
    ((2.01e-12, 50e-12), (0.0, 50e-12), True),
], ids=["delay inside", "delay past", "negative within the floor", "above a negative delay",
        "below a negative delay", "past the floor at zero"])
def test_miss_rule_takes_bound_floor_and_sign(toric, gate, missed):
    assert bool(misses([("n1", toric, gate)], 2e-12)) == missed


def test_parse_refuses_output_without_rows():
    with pytest.raises(AssertionError, match="no sink row"):
        parse("stage hd_nand3_1_slow_small: garbled\n")
