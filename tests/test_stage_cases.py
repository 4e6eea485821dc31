# Generated stage case tests

import functools
import heapq
import os
import re
import shutil
import subprocess
import sys

import pytest

from toric.films import catalog
from toric.kit import ROOT
from toric.net.build import stage_network
from toric.net.driver import driver_arc, liberty_path
from toric.net.netfile import read_net
from toric.net.network import GROUND
from toric.net.stagefile import read_stage

CASES = ROOT / "tests" / "cases"
GENERATOR = CASES / "generate.py"
LIBS = ROOT / "libs"
CORNER = "tt_025C_1v80"
SETS = {"tune": 40, "heldout": 24}
DRIVERS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hdll__inv_2")
EDGES = ("rise", "fall")
KINDS = ("res_high_po", "res_generic_po", "rnwell", "li", "m1", "mim", "capacitor")
LAYER_OF = {wire.resistor: wire.layer for wire in catalog.WIRES}
FAR_OHMS = 10e3
LONE_OHMS = 30e3


def stage_paths(set_name):
    return sorted((CASES / set_name).glob("*.toml"))


@functools.lru_cache(maxsize=None)
def built(set_name):
    """Every stage of a set with its arc and its network at tt and 25 C, sink pins included."""
    found = []
    for path in stage_paths(set_name):
        stage = read_stage(path)
        arc = driver_arc(liberty_path(CORNER, stage.driver, LIBS), stage.driver, stage.input_pin, stage.input_edge)
        network = stage_network(stage, "tt", CORNER, 25.0, arc.output_edge, LIBS)
        found.append((stage, arc, network))
    print(f"\n{set_name}: {len(found)} stages read and built", end="")
    return tuple(found)


def element_kind(element):
    """The element's kind as the case requirements name it."""
    if element.kind == "film":
        return element.device.removeprefix("sky130_fd_pr__")
    if element.kind == "wire":
        return LAYER_OF[element.device]
    return element.kind


def least_resistance(network):
    """Least series resistance in ohm from the driver node to every node, over the network's resistors."""
    neighbours = {}
    for first, second, ohms in network.resistors:
        neighbours.setdefault(first, []).append((second, ohms))
        neighbours.setdefault(second, []).append((first, ohms))
    best = {0: 0.0}
    pending = [(0.0, 0)]
    while pending:
        ohms, node = heapq.heappop(pending)
        if ohms > best[node]:
            continue
        for other, step in neighbours.get(node, []):
            if ohms + step < best.get(other, float("inf")):
                best[other] = ohms + step
                heapq.heappush(pending, (ohms + step, other))
    return best


def sink_resistances(network):
    best = least_resistance(network)
    return [best[index] for index in network.sink_nodes.values()]


def has_loop(net):
    resistors = [element for element in net.elements if element.kind in ("film", "wire")]
    nodes = {node for element in net.elements for node in element.nodes[:2] if node != GROUND}
    return len(resistors) > len(nodes) - 1


def straight_at_driver(net):
    """True where a single resistor, and nothing else, touches the driver node."""
    touching = [element for element in net.elements if net.driver_node in element.nodes]
    return len(touching) == 1 and touching[0].kind in ("film", "wire")


def element_lines(net):
    """The element lines of a net as written, in order, without comments or the subcircuit lines."""
    lines = [line.strip() for line in net.text.splitlines()]
    return tuple(line for line in lines if line and not line.startswith(("*", ".")))


# Every stage reads, builds and stays within max_capacitance

@pytest.mark.parametrize("set_name", SETS)
def test_every_stage_builds_within_max_capacitance(set_name):
    for stage, arc, network in built(set_name):
        total = sum(farads for _, _, farads in network.capacitors)
        print(f"\n{stage.name}: {len(stage.sinks)} sinks, total {total * 1e15:.3f} fF of "
              f"{arc.max_capacitance * 1e15:g} fF", end="")
        assert network.temperature == 25.0
        assert set(network.sink_nodes) == {sink.node for sink in stage.sinks}
        assert 0 < total <= arc.max_capacitance, stage.name


# Set requirements

@pytest.mark.parametrize("set_name", SETS)
def test_set_requirements(set_name):
    cases = built(set_name)
    assert len(cases) >= SETS[set_name]

    # Check the drivers, input edges and sink counts
    pairs = {(stage.driver, stage.input_edge) for stage, _, _ in cases}
    assert pairs >= {(driver, edge) for driver in DRIVERS for edge in EDGES}
    counts = [len(stage.sinks) for stage, _, _ in cases]
    assert min(counts) >= 1 and max(counts) <= 6

    # Check the element kinds
    kinds = {element_kind(element) for stage, _, _ in cases for element in stage.net.elements}
    print(f"\n{set_name}: kinds {sorted(kinds)}; sinks from {min(counts)} to {max(counts)}")
    assert set(KINDS) <= kinds, set(KINDS) - kinds

    # Check the shapes of the nets
    meshes = [stage.name for stage, _, _ in cases if has_loop(stage.net)]
    far = [stage.name for stage, _, network in cases if max(sink_resistances(network)) >= FAR_OHMS]
    straight = [stage.name for stage, _, _ in cases if straight_at_driver(stage.net)]
    lone = [stage.name for stage, _, network in cases
            if len(stage.sinks) == 1 and sink_resistances(network)[0] == pytest.approx(LONE_OHMS, rel=0.01)]
    print(f"meshes {meshes}\nbehind 10 kOhm or more {len(far)} of {len(cases)}\n"
          f"resistor straight at the driver {straight}\nlone sink behind 30 kOhm {lone}")
    assert len(meshes) >= 1
    assert 4 * len(far) >= len(cases)
    assert len(straight) >= 2
    assert len(lone) >= 1


def test_shape_checks_on_the_fixtures():
    # Check the helpers on nets whose shapes are known
    fixtures = ROOT / "tests" / "fixtures"
    mesh = read_net(fixtures / "nets" / "mesh.sp")
    straight = read_net(fixtures / "stages" / "straight.sp")
    branches = read_net(fixtures / "stages" / "branches.sp")
    lumped = read_net(fixtures / "stages" / "lumped.sp")
    assert has_loop(mesh) and not has_loop(straight) and not has_loop(branches)
    assert straight_at_driver(straight) and straight_at_driver(branches) and not straight_at_driver(lumped)
    assert not straight_at_driver(mesh)


# Generator reruns

def test_generator_rerun_writes_the_same_files(tmp_path):
    # Run a copy, so that the committed cases are never rewritten; it reads the libraries and tables of ROOT
    copy = tmp_path / "tests" / "cases" / "generate.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(GENERATOR, copy)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, str(copy)], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 0, done.stderr
    for set_name in SETS:
        written = sorted(path.name for path in (copy.parent / set_name).iterdir())
        committed = sorted(path.name for path in (CASES / set_name).iterdir())
        assert written == committed
        for name in written:
            assert (copy.parent / set_name / name).read_bytes() == (CASES / set_name / name).read_bytes(), name


# Sets apart

def test_sets_share_no_net():
    tune = {element_lines(stage.net): stage.name for stage, _, _ in built("tune")}
    heldout = {element_lines(stage.net): stage.name for stage, _, _ in built("heldout")}
    shared = [(tune[lines], heldout[lines]) for lines in set(tune) & set(heldout)]
    print(f"\n{len(tune)} tune nets and {len(heldout)} held-out nets, shared {shared}")
    assert len(tune) == len(built("tune")) and len(heldout) == len(built("heldout"))
    assert shared == []


def test_element_lines_tell_nets_apart():
    first, second = built("tune")[:2]
    assert element_lines(first[0].net) != element_lines(second[0].net)
    assert all(re.match(r"[RXC]\d+", line) for line in element_lines(first[0].net))
