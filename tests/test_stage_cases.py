# Generated stage case tests

import dataclasses
import functools
import heapq
import importlib.util
import os
import random
import re
import shutil
import subprocess
import sys

import pytest

from toric.films import catalog
from toric.kit import ROOT
from toric.liberty.functions import function_of, parse
from toric.net.build import stage_network
from toric.net.netfile import read_net
from toric.net.network import GROUND
from toric.net.stagefile import read_stage
from toric.stage.delay import side_when
from toric.stage.driver import driver_arc, liberty_path, pin_capacitance

CASES = ROOT / "tests" / "cases"
GENERATOR = CASES / "generate.py"
LIBS = ROOT / "libs"
CORNER = "tt_025C_1v80"
SETS = {"tune": 196, "heldout": 72}
INV_DRIVERS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hdll__inv_2")
CELL_DRIVERS = tuple(f"sky130_fd_sc_{library}__{base}"
                     for base in ("buf_8", "clkbuf_4", "nand3_1", "mux2_1", "a21oi_1") for library in ("hd", "hdll"))
NAND2_DRIVERS = ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hdll__nand2_1")
DRIVERS = INV_DRIVERS + CELL_DRIVERS + NAND2_DRIVERS
# The sets of the drivers beyond the inv_2 pair, by the first letter of their names
CELL_SETS = {   # prefix: (folder, stages per driver, drivers)
    "u": ("tune", 8, CELL_DRIVERS),
    "g": ("heldout", 4, CELL_DRIVERS),
    "v": ("tune", 8, NAND2_DRIVERS),
    "k": ("heldout", 4, NAND2_DRIVERS),
}
GROUPS = ("tune", "heldout", *CELL_SETS)
EDGES = ("rise", "fall")
KINDS = ("res_high_po", "res_generic_po", "rnwell", "li", "m1", "mim", "capacitor")
LAYER_OF = {wire.resistor: wire.layer for wire in catalog.WIRES}
FAR_OHMS = 10e3
LONE_OHMS = 30e3
# Lone sink load of the new sets: 50 fF, or a sixth of max_capacitance where that is more
LONE_FARADS = 50e-15
LONE_SHARE = 1 / 6


def stage_paths(set_name):
    return sorted((CASES / set_name).glob("*.toml"))


@functools.lru_cache(maxsize=None)
def built(set_name):
    """Every stage of a set with its arc and its network at tt and 25 C, sink pins included."""
    found = []
    for path in stage_paths(set_name):
        stage = read_stage(path)
        arc = driver_arc(liberty_path(CORNER, stage.driver, LIBS), stage.driver, stage.input_pin, stage.input_edge,
                         when=side_when(stage))
        network = stage_network(stage, "tt", CORNER, 25.0, arc.output_edge, LIBS)
        found.append((stage, arc, network))
    print(f"\n{set_name}: {len(found)} stages read and built", end="")
    return tuple(found)


def cases_of(group):
    """The stages of a folder, or of the set whose names begin with a prefix."""
    if group in SETS:
        return built(group)
    return tuple(entry for entry in built(CELL_SETS[group][0]) if entry[0].name.startswith(group))


def drivers_of(group):
    return CELL_SETS[group][2] if group in CELL_SETS else DRIVERS


def inputs_of(cell):
    return parse(function_of(cell)[1]).pins


def sense_of(driver, pin, sides):
    """The sense in which pin drives the output at the given side levels, or None unless every side input
    has a level and the pin then controls the output."""
    function = parse(function_of(driver)[1])
    if pin not in function.pins or set(sides) != set(function.pins) - {pin}:
        return None
    low = function.evaluate({**sides, pin: 0})
    high = function.evaluate({**sides, pin: 1})
    if low == high:
        return None
    return "positive" if high else "negative"


def senses_of(driver, pin):
    """Every sense that some side state gives pin."""
    others = [name for name in inputs_of(driver) if name != pin]
    found = set()
    for number in range(2 ** len(others)):
        sides = {name: (number >> place) & 1 for place, name in enumerate(others)}
        found.add(sense_of(driver, pin, sides))
    return found - {None}


def lone_cases(group):
    """Stages with one sink behind 30 kOhm, with the device of that resistor."""
    found = []
    for stage, arc, network in cases_of(group):
        if len(stage.sinks) == 1 and sink_resistances(network)[0] == pytest.approx(LONE_OHMS, rel=0.01):
            films = [element.device for element in stage.net.elements if element.kind in ("film", "wire")]
            found.append((stage, arc, network, films))
    return found


def larger_total(stage, arc, network):
    """The network's capacitance with each sink pin at the larger of its rise and fall capacitance."""
    total = sum(farads for _, _, farads in network.capacitors)
    pins = [(liberty_path(CORNER, sink.cell, LIBS), sink.cell, sink.pin) for sink in stage.sinks]
    return total + sum(max(pin_capacitance(*pin, edge) for edge in EDGES) - pin_capacitance(*pin, arc.output_edge)
                       for pin in pins)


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
        larger = larger_total(stage, arc, network)
        print(f"\n{stage.name}: {len(stage.sinks)} sinks, total {total * 1e15:.3f} fF, {larger * 1e15:.3f} fF with "
              f"the larger pin capacitances, of {arc.max_capacitance * 1e15:g} fF", end="")
        assert network.temperature == 25.0
        assert set(network.sink_nodes) == {sink.node for sink in stage.sinks}
        assert 0 < total <= larger <= arc.max_capacitance, stage.name
        arc.check(stage.slew_ns * 1e-9, arc.load_range[0], stage.name)


# Set requirements

@pytest.mark.parametrize("set_name", GROUPS)
def test_set_requirements(set_name):
    cases = cases_of(set_name)
    if set_name in SETS:
        assert len(cases) == SETS[set_name]
    else:
        assert len(cases) == CELL_SETS[set_name][1] * len(drivers_of(set_name))

    # Check the drivers, input edges and sink counts
    pairs = {(stage.driver, stage.input_edge) for stage, _, _ in cases}
    assert pairs >= {(driver, edge) for driver in drivers_of(set_name) for edge in EDGES}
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


# Sets of the ten other drivers

@pytest.mark.parametrize("prefix", CELL_SETS)
def test_every_driver_has_its_stages(prefix):
    per_driver = CELL_SETS[prefix][1]
    counts = {}
    for stage, _, _ in cases_of(prefix):
        counts[stage.driver] = counts.get(stage.driver, 0) + 1
    print(f"\n{prefix}: {counts}")
    assert counts == {driver: per_driver for driver in drivers_of(prefix)}


@pytest.mark.parametrize("set_name", SETS)
def test_side_inputs_sensitise_the_input(set_name):
    for stage, arc, _ in built(set_name):
        sense = sense_of(stage.driver, stage.input_pin, stage.sides)
        print(f"\n{stage.name}: {stage.driver} {stage.input_pin} {stage.input_edge} sides {stage.sides} "
              f"when {arc.when}: {sense}", end="")
        assert sense is not None, stage.name
        opposite = EDGES[1 - EDGES.index(stage.input_edge)]
        assert arc.output_edge == (stage.input_edge if sense == "positive" else opposite), stage.name


@pytest.mark.parametrize("prefix", CELL_SETS)
def test_every_input_edge_and_sense(prefix):
    for driver in drivers_of(prefix):
        stages = [stage for stage, _, _ in cases_of(prefix) if stage.driver == driver]
        edges = {stage.input_edge for stage in stages}
        found = {(stage.input_pin, sense_of(driver, stage.input_pin, stage.sides)) for stage in stages}
        wanted = {(pin, sense) for pin in inputs_of(driver) for sense in senses_of(driver, pin)}
        print(f"\n{prefix} {driver}: edges {sorted(edges)}, inputs and senses {sorted(found)}", end="")
        assert edges == set(EDGES), driver
        assert found == wanted, driver


def test_every_input_sense_meets_both_edges():
    for driver in CELL_DRIVERS + NAND2_DRIVERS:
        found = {(stage.input_pin, sense_of(driver, stage.input_pin, stage.sides), stage.input_edge)
                 for prefix in CELL_SETS for stage, _, _ in cases_of(prefix) if stage.driver == driver}
        wanted = {(pin, sense, edge) for pin in inputs_of(driver) for sense in senses_of(driver, pin) for edge in EDGES}
        print(f"\n{driver}: {len(found)} of {len(wanted)} inputs, senses and edges", end="")
        assert found == wanted, driver


def test_mux_select_has_both_senses():
    both = {(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))}
    for driver in ("sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hdll__mux2_1"):
        assert senses_of(driver, "S") == {"positive", "negative"}
        pairs = set()
        for prefix in ("u", "g"):
            stages = [stage for stage, _, _ in cases_of(prefix) if stage.driver == driver and stage.input_pin == "S"]
            states = {tuple(sorted(stage.sides.items())) for stage in stages}
            pairs |= {(tuple(sorted(stage.sides.items())), stage.input_edge) for stage in stages}
            print(f"\n{prefix} {driver} S: side states {sorted(states)}", end="")
            assert states == both

        # Check that the two sets between them give each state both input edges
        assert pairs == {(state, edge) for state in both for edge in EDGES}


@pytest.mark.parametrize("set_name", SETS)
def test_sinks_load_input_pins_of_the_fourteen_cells(set_name):
    for stage, _, _ in built(set_name):
        for sink in stage.sinks:
            assert sink.cell in DRIVERS and sink.pin in inputs_of(sink.cell), f"{stage.name} {sink}"


@pytest.mark.parametrize("prefixes, cells", [(("u", "g"), INV_DRIVERS + CELL_DRIVERS), (("v", "k"), NAND2_DRIVERS)],
                         ids=["twelve cells", "nand2_1 pair"])
def test_new_sets_load_every_input_pin(prefixes, cells):
    loaded = {(sink.cell, sink.pin) for prefix in prefixes for stage, _, _ in cases_of(prefix) for sink in stage.sinks}
    every = {(cell, pin) for cell in cells for pin in inputs_of(cell)}
    print(f"\n{len(loaded & every)} of {len(every)} input pins loaded; missing {sorted(every - loaded)}")
    assert loaded >= every
    assert loaded <= {(cell, pin) for cell in DRIVERS for pin in inputs_of(cell)}


def test_lone_sinks_scale_with_the_driver():
    films = {}
    for prefix in CELL_SETS:
        lone = lone_cases(prefix)
        assert {stage.driver for stage, _, _, _ in lone} == set(drivers_of(prefix)), prefix
        for stage, arc, network, devices in lone:
            total = larger_total(stage, arc, network)
            load = max(LONE_FARADS, LONE_SHARE * arc.max_capacitance)
            print(f"\n{stage.name}: {stage.driver} lone sink through {devices}, {total * 1e15:.2f} fF against "
                  f"{load * 1e15:.2f} fF, max_capacitance {arc.max_capacitance * 1e15:g} fF", end="")
            assert len(devices) == 1

            # Allow 2 %, so that a rebuilt Liberty whose pin capacitances move a little still passes
            assert total == pytest.approx(load, rel=0.02), stage.name
            films.setdefault(prefix, set()).add(devices[0])

    # Keep the held-out lone film apart from the tune one
    print(f"\nlone films {films}")
    for tune, heldout in (("u", "g"), ("v", "k")):
        assert len(films[tune]) == 1 and len(films[heldout]) == 1
        assert films[tune] != films[heldout]


def test_side_checks_on_known_states():
    # Check the helpers on states whose outcome is known
    nand, mux, inverter = "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hdll__mux2_1", "sky130_fd_sc_hd__inv_2"
    assert sense_of(nand, "A", {"B": 1, "C": 1}) == "negative"
    assert sense_of(nand, "A", {"B": 0, "C": 1}) is None
    assert sense_of(nand, "A", {"C": 1}) is None
    assert sense_of(nand, "A", {"A": 1, "B": 1, "C": 1}) is None
    assert sense_of(nand, "D", {"B": 1, "C": 1}) is None
    assert sense_of(mux, "S", {"A0": 0, "A1": 1}) == "positive"
    assert sense_of(mux, "S", {"A0": 1, "A1": 0}) == "negative"
    assert sense_of(mux, "S", {"A0": 1, "A1": 1}) is None
    assert sense_of(inverter, "A", {}) == "negative"
    assert senses_of(nand, "B") == {"negative"} and senses_of("sky130_fd_sc_hd__buf_8", "A") == {"positive"}
    assert cases_of("g") and all(stage.name.startswith("g") for stage, _, _ in cases_of("g"))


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


@functools.lru_cache(maxsize=None)
def generator():
    """The generator as a module, for its own checks; nothing is written."""
    spec = importlib.util.spec_from_file_location("stage_case_generator", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_generator_refuses_a_missing_arc():
    module = generator()
    folder, seed, prefix, film, first_edge, plans = module.CELL_SETS["tune_cells"]
    slots = module.cell_slots(plans, first_edge)
    cases = module.draw_set("tune_cells", folder, seed, prefix, film, slots, module.CELL_DRIVERS)[2]
    module.check_arcs("tune_cells", cases)

    # Drop the negative sense of hd mux2_1 S, then the rising input of hd buf_8
    negative = [case for case in cases if case.slot.driver == "sky130_fd_sc_hd__mux2_1" and case.slot.pin == "S"
                and case.slot.sides == {"A0": 1, "A1": 0}]
    assert len(negative) == 1
    with pytest.raises(module.CaseError, match="sky130_fd_sc_hd__mux2_1 from .*S.*negative_unate"):
        module.check_arcs("short", [case for case in cases if case is not negative[0]])
    rising = [case for case in cases if case.slot.driver == "sky130_fd_sc_hd__buf_8" and case.slot.edge == "rise"]
    with pytest.raises(module.CaseError, match="no case of sky130_fd_sc_hd__buf_8 with a rise input"):
        module.check_set("short", [case for case in cases if case not in rising], module.CELL_DRIVERS)


def test_generator_live_check_limits(monkeypatch):
    module = generator()
    slot = next(slot for slot in module.cell_slots(("lone",) * 4)
                if slot.driver == "sky130_fd_sc_hd__a21oi_1" and slot.pin == "B1")
    case = module.draw_case(random.Random(1), "x01", slot, "rnwell")
    module.check_live(case)

    # Put the total 0.01 fF either side of today's max_capacitance, on a sink whose fall capacitance is the
    # larger and on one whose rise capacitance is
    arc = driver_arc(liberty_path(CORNER, slot.driver, LIBS), slot.driver, slot.pin, slot.edge, when=slot.when)
    for pin, larger_edge in (("A", "fall"), ("B", "rise")):
        cell = "sky130_fd_sc_hd__nand3_1"
        rise, fall = (pin_capacitance(liberty_path(CORNER, cell, LIBS), cell, pin, edge) for edge in EDGES)
        assert (fall > rise + 0.02e-15) if larger_edge == "fall" else (rise > fall + 0.02e-15)
        case.pins = [(cell, pin)]
        case.net.capacitance = arc.max_capacitance - max(rise, fall) - 0.01e-15
        module.check_live(case)
        case.net.capacitance = arc.max_capacitance - max(rise, fall) + 0.01e-15
        with pytest.raises(module.CaseError, match="above today's max_capacitance"):
            module.check_live(case)

    # Put the input slew just past the table's last index, then ask for a state the Liberty lacks
    case.net.capacitance = 0.0
    last = arc.slew_range[1] * 1e9
    module.check_live(dataclasses.replace(case, slew=last))
    with pytest.raises(module.CaseError, match="x01: .*input slew .* is outside the table"):
        module.check_live(dataclasses.replace(case, slew=last * 1.001))
    held = dataclasses.replace(slot, when="A1&A2")
    with pytest.raises(module.CaseError, match="x01: .*when 'A1&A2'"):
        module.check_live(dataclasses.replace(case, slot=held))

    # Take the Liberty away
    monkeypatch.setattr(module, "LIBS", ROOT / "build" / "nokit")
    with pytest.raises(module.CaseError, match="x01: .*has no Liberty"):
        module.check_live(case)


def test_generator_keeps_resistor_films_within_room():
    module = generator()
    net = module.Net("x01")
    rng = random.Random(7)
    for _ in range(20):
        net.resistor(rng, "drv", "s1", 30e3, room=2e-15)
    assert all("w=0.35" in line or "rnwell" in line for line in net.lines), net.lines
    with pytest.raises(module.CaseError, match="no film makes 30000 ohm as res_high_po within 0.50 fF"):
        net.resistor(rng, "drv", "s1", 30e3, kind="res_high_po", room=0.5e-15)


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
