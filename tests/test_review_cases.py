# Review cases at every corner

import contextlib
import functools
import io
from pathlib import Path

import pytest

from toric.cli import main
from toric.kit import load_corners
from toric.stage.compare import floor_seconds

REVIEW = Path(__file__).parent / "fixtures" / "review"
CASES = ("hd_buf_8_nwell_pull", "hdll_clkbuf_4_light_route")
CORNERS = tuple(load_corners())
BOUND_PCT = 5.0
PS = 1e-12

# Stages that still miss, each with its row in signoff/pending and the corners where it misses
MISSES = {}


@functools.cache
def checked(corner, build):
    """toric stage --check on both review cases at one corner: {case: [(node, toric, gate, cells)]},
    each figure a (delay, slew) pair in s."""
    output = run_cli(["stage", *(str(REVIEW / f"{case}.toml") for case in CASES), "--corner", corner, "--check",
                      "--build", build, "--jobs", "2", "--quiet"])
    print(output)
    return parse(output)


def run_cli(arguments):
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        status = main(arguments)
    assert status == 0, f"toric {' '.join(arguments)} exited with {status}:\n{buffer.getvalue()}"
    return buffer.getvalue()


def parse(output):
    """Sink rows of the printed stages: the node, then Toric's, the gate reference's and the real sinks'
    delay and slew."""
    found, stage = {}, None
    for line in output.splitlines():
        if line.startswith("stage "):
            stage = line.split()[1].rstrip(":")
            found[stage] = []
            continue
        words = line.split()
        if stage is None or not line.startswith("  ") or len(words) < 18 or "/" not in words[1]:
            continue
        if words[0] == "sink":
            continue
        numbers = [float(word) * PS for word in words[3:18]]
        found[stage].append((words[0], (numbers[0], numbers[1]), (numbers[8], numbers[9]), (numbers[12], numbers[13])))
    for case in CASES:
        assert found.get(case), f"no sink row of {case} in the output"
    return found


def misses(rows, floor):
    """Sinks and figures whose error against the gate reference is above both the floor and the bound."""
    missed = []
    for node, toric, gate, _ in rows:
        for name, value, reference in (("delay", toric[0], gate[0]), ("slew", toric[1], gate[1])):
            error = abs(value - reference)
            percent = 100.0 * error / abs(reference)
            if error > floor and percent > BOUND_PCT:
                missed.append(f"{node} {name} {value / PS:.2f} ps against {reference / PS:.2f} ps ({percent:+.2f} %)")
    return missed


def params():
    for case in CASES:
        for corner in CORNERS:
            marks = []
            if case in MISSES and corner in MISSES[case][1]:
                marks = [pytest.mark.xfail(strict=True, reason=f"listed miss {MISSES[case][0]} in signoff/pending")]
            yield pytest.param(case, corner, id=f"{case}-{corner}", marks=marks)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return str(tmp_path_factory.mktemp("review_build"))


@pytest.mark.ngspice
@pytest.mark.parametrize("case, corner", list(params()))
def test_review_case_holds_against_the_gate_reference(case, corner, build):
    rows = checked(corner, build)[case]
    for node, toric, gate, cells in rows:
        print(f"{case} {corner} {node}: toric {toric[0] / PS:.2f} / {toric[1] / PS:.2f} ps, gate reference "
              f"{gate[0] / PS:.2f} / {gate[1] / PS:.2f} ps, real sinks {cells[0] / PS:.2f} / {cells[1] / PS:.2f} ps")
    missed = misses(rows, floor_seconds())
    assert not missed, f"{case} at {corner} misses {BOUND_PCT:g} %: " + "; ".join(missed)


@pytest.mark.parametrize("toric, gate, missed", [
    ((104.9e-12, 50e-12), (100.0e-12, 50e-12), False),
    ((105.1e-12, 50e-12), (100.0e-12, 50e-12), True),
    ((100e-12, 52.6e-12), (100e-12, 50.0e-12), True),
    ((21.9e-12, 20e-12), (20.0e-12, 20e-12), False),
    ((22.1e-12, 20e-12), (20.0e-12, 20e-12), True),
], ids=["delay inside", "delay past", "slew past", "within the floor", "past the floor"])
def test_miss_rule_takes_bound_and_floor(toric, gate, missed):
    rows = [("n1", toric, gate, gate)]
    assert bool(misses(rows, 2e-12)) == missed


def test_parse_refuses_output_without_rows():
    with pytest.raises(AssertionError, match="no sink row"):
        parse("stage hd_buf_8_nwell_pull: garbled\n")
