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

import numpy
import pytest

from toric.films import catalog
from toric.kit import ROOT
from toric.liberty.functions import function_of, parse
from toric.net.build import stage_network
from toric.net.netfile import read_net
from toric.net.network import GROUND, Network
from toric.net.stagefile import read_stage
from toric.stage.delay import side_when
from toric.corners import liberty_path, pin_capacitance
from toric.stage.driver import driver_arc

CASES = ROOT / "tests" / "cases"
GENERATOR = CASES / "generate.py"
LIBS = ROOT / "libs"
CORNER = "tt_025C_1v80"
SETS = {"tune": 220, "heldout": 140}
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
# Sets with light stages of the two-stage drivers, and the light class
LIGHT_SETS = {  # prefix: (folder, light stages per driver)
    "w": ("tune", 4),
    "x": ("heldout", 2),
}
LIGHT_DRIVERS = tuple(f"sky130_fd_sc_{library}__{base}"
                      for base in ("buf_8", "clkbuf_4", "mux2_1") for library in ("hd", "hdll"))
# The held-out set drawn after the method for drivers with an inner stage was final
FINAL_PREFIX = "x"
FINAL_STAGES = 40
LIGHT_SLEWS_NS = (0.01, 0.1)
LIGHT_FARADS = 15e-15
LIGHT_OHMS = (1000.0, 6000.0)
LIGHT_KINDS = {"res_high_po", "res_generic_po", "li", "capacitor"}
# The held-out set of slow inputs
SLOW_PREFIX = "y"
SLOW_STAGES = 28
SLOW_SLEWS_NS = (0.8, 1.5)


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
    if group == SLOW_PREFIX:
        folder = "heldout"
    else:
        folder = CELL_SETS[group][0] if group in CELL_SETS else LIGHT_SETS[group][0]
    return tuple(entry for entry in built(folder) if entry[0].name.startswith(group))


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


def effective_resistances(network):
    """Resistance in ohm from the driver node to every sink with every path in parallel and the other
    sinks open."""
    size = len(network.nodes)
    conductance = numpy.zeros((size, size))
    for first, second, ohms in network.resistors:
        for node, other in ((first, second), (second, first)):
            conductance[node, node] += 1.0 / ohms
            conductance[node, other] -= 1.0 / ohms
    found = []
    for index in network.sink_nodes.values():
        current = numpy.zeros(size - 1)
        current[index - 1] = 1.0
        found.append(float(numpy.linalg.solve(conductance[1:, 1:], current)[index - 1]))
    return found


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


# Light stages of the two-stage drivers

def final_classes():
    """Names of the x set's light and ordinary stages, as the generator draws them."""
    module = generator()
    _, _, prefix, _, plans, light_plans = module.FINAL_SETS["heldout_final"]
    names = {True: set(), False: set()}
    for index, (_, light) in enumerate(module.final_slots(plans, light_plans)):
        names[light].add(f"{prefix}{index + 1:02d}")
    return names[True], names[False]


def light_cases(prefix):
    """The light stages of a set: every stage of w, and the stages of x that the generator draws as light."""
    cases = cases_of(prefix)
    if prefix == FINAL_PREFIX:
        light = final_classes()[0]
        cases = tuple(entry for entry in cases if entry[0].name in light)
    return cases


@pytest.mark.parametrize("prefix", LIGHT_SETS)
def test_light_set_meets_its_class(prefix):
    cases = light_cases(prefix)
    counts = {}
    outputs = {}
    for stage, arc, network in cases:
        total = larger_total(stage, arc, network)
        least = sink_resistances(network)
        parallel = effective_resistances(network)
        kinds = {element_kind(element) for element in stage.net.elements}
        print(f"\n{stage.name}: {stage.driver} {stage.input_pin} {stage.input_edge} to {arc.output_edge}, "
              f"{stage.slew_ns} ns, {total * 1e15:.2f} fF, least {[round(ohms) for ohms in least]} ohm, "
              f"effective {[round(ohms) for ohms in parallel]} ohm, {sorted(kinds)}", end="")
        counts[stage.driver] = counts.get(stage.driver, 0) + 1
        outputs.setdefault(stage.driver, set()).add(arc.output_edge)
        assert LIGHT_SLEWS_NS[0] <= stage.slew_ns <= LIGHT_SLEWS_NS[1], stage.name
        assert total < LIGHT_FARADS, stage.name
        assert all(LIGHT_OHMS[0] <= ohms <= LIGHT_OHMS[1] for ohms in least + parallel), stage.name
        assert kinds <= LIGHT_KINDS, stage.name
        assert all(sink.cell in DRIVERS and sink.pin in inputs_of(sink.cell) for sink in stage.sinks), stage.name

    # Check the drivers and that each gives both output edges
    assert counts == {driver: LIGHT_SETS[prefix][1] for driver in LIGHT_DRIVERS}
    assert outputs == {driver: set(EDGES) for driver in LIGHT_DRIVERS}


def test_final_set_has_its_stages():
    light, ordinary = final_classes()
    cases = cases_of(FINAL_PREFIX)
    print(f"\n{FINAL_PREFIX}: light {sorted(light)}\nordinary {sorted(ordinary)}")
    assert len(cases) == FINAL_STAGES and not light & ordinary
    assert {stage.name for stage, _, _ in cases} == light | ordinary

    # Check two light stages of each two-stage driver, and two ordinary stages of every driver with both input edges
    light_counts = {}
    ordinary_edges = {}
    for stage, _, _ in cases:
        if stage.name in light:
            light_counts[stage.driver] = light_counts.get(stage.driver, 0) + 1
        else:
            ordinary_edges.setdefault(stage.driver, []).append(stage.input_edge)
    assert light_counts == {driver: 2 for driver in LIGHT_DRIVERS}
    assert {driver: sorted(edges) for driver, edges in ordinary_edges.items()} == {
        driver: sorted(EDGES) for driver in DRIVERS}

    # Check that the lone sinks sit behind the held-out film and load as g's and k's do
    lone = lone_cases(FINAL_PREFIX)
    held_films = {devices[0] for prefix in ("g", "k") for _, _, _, devices in lone_cases(prefix)}
    assert len(held_films) == 1 and lone and {stage.name for stage, _, _, _ in lone} <= ordinary
    for stage, arc, network, devices in lone:
        total = larger_total(stage, arc, network)
        load = max(LONE_FARADS, LONE_SHARE * arc.max_capacitance)
        print(f"{stage.name}: {stage.driver} lone sink through {devices}, {total * 1e15:.2f} fF against "
              f"{load * 1e15:.2f} fF")
        assert devices == sorted(held_films), stage.name
        assert total == pytest.approx(load, rel=0.02), stage.name


def test_slow_set_has_its_stages():
    cases = cases_of(SLOW_PREFIX)
    edges = {}
    for stage, _, _ in cases:
        print(f"\n{stage.name}: {stage.driver} {stage.input_pin} {stage.input_edge} at {stage.slew_ns} ns", end="")
        edges.setdefault(stage.driver, []).append(stage.input_edge)
        assert SLOW_SLEWS_NS[0] <= stage.slew_ns <= SLOW_SLEWS_NS[1], stage.name
    assert len(cases) == SLOW_STAGES
    assert {driver: sorted(found) for driver, found in edges.items()} == {driver: sorted(EDGES) for driver in DRIVERS}

    # Check that the set holds every element kind, and far sinks in at least a quarter of its stages
    kinds = {element_kind(element) for stage, _, _ in cases for element in stage.net.elements}
    assert kinds >= set(KINDS), sorted(set(KINDS) - kinds)
    far = [stage.name for stage, _, network in cases if max(sink_resistances(network)) >= FAR_OHMS]
    assert len(far) * 4 >= len(cases), far

    # Check that the lone sinks sit behind the held-out film
    held_films = {devices[0] for prefix in ("g", "k") for _, _, _, devices in lone_cases(prefix)}
    lone = lone_cases(SLOW_PREFIX)
    assert lone and all(devices == sorted(held_films) for _, _, _, devices in lone)


def test_effective_resistance_on_known_nets():
    # Two 2 kOhm paths in parallel behind 1 kOhm, a second sink open on one of them
    network = Network("x", ["drv", "a", "s1", "s2"], [(0, 1, 1000.0), (1, 2, 2000.0), (1, 2, 2000.0),
                                                         (2, 3, 500.0)], sink_nodes={"s1": 2, "s2": 3})
    assert effective_resistances(network) == pytest.approx([2000.0, 2500.0])
    assert sink_resistances(network) == pytest.approx([3000.0, 3500.0])


def test_generator_light_check_limits():
    module = generator()
    slot = module.light_slots(("lone",))[0]
    case = module.draw_light_case(random.Random(3), "x01", slot)
    module.check_light(case)
    print(f"\nx01: {case.net.lines}")

    # Put the input slew at each end of its window and just past it
    for slew in LIGHT_SLEWS_NS:
        module.check_light(dataclasses.replace(case, slew=slew))
    for slew in (0.0099, 0.1001):
        with pytest.raises(module.CaseError, match=f"x01: input slew {slew} ns is outside"):
            module.check_light(dataclasses.replace(case, slew=slew))

    # Put the total 0.01 fF under 15 fF, then on it and above it
    module.check_light(dataclasses.replace(case, total=14.99e-15))
    for farads in (15e-15, 15.01e-15):
        with pytest.raises(module.CaseError, match="x01: .* fF is not under 15 fF"):
            module.check_light(dataclasses.replace(case, total=farads))

    # Put one sink just inside and just outside each end, and a far sink before and after a near one
    def net_of(*paths):
        net = module.Net("x01")
        net.kinds = {"res_generic_po"}
        per_square = module.film_row("res_generic_po", 1.0)["rs_ohm_per_sq"]
        for number, (node, ohms) in enumerate(paths, 1):
            net.lines.append(f"X{number} drv {node} sky130_fd_pr__res_generic_po w=1 l={ohms / per_square:.2f}")
        return net

    def with_sinks(*paths):
        sinks = sorted({node for node, _ in paths})
        return dataclasses.replace(case, sinks=sinks, pins=[case.pins[0]] * len(sinks), net=net_of(*paths))

    for ohms in (1001.0, 5999.0):
        module.check_light(with_sinks(("s1", ohms)))
    for ohms in (999.0, 6001.0):
        with pytest.raises(module.CaseError, match=f"x01: least series resistance {ohms:.0f} ohm to s1"):
            module.check_light(with_sinks(("s1", ohms)))
    for paths in ((("s1", 1500.0), ("s2", 6001.0)), (("s1", 6001.0), ("s2", 1500.0))):
        far = next(node for node, ohms in paths if ohms > 6000.0)
        with pytest.raises(module.CaseError, match=f"least series resistance 6001 ohm to {far}"):
            module.check_light(with_sinks(*paths))

    # Put two 1.5 kOhm paths in parallel, whose least series resistance alone is within the class
    with pytest.raises(module.CaseError, match="x01: effective resistance 750 ohm to s1"):
        module.check_light(with_sinks(("s1", 1500.0), ("s1", 1500.0)))

    # Leave a sink unconnected, then on an island of its own
    with pytest.raises(module.CaseError, match="x01: s2 is not reached from drv"):
        module.check_light(dataclasses.replace(with_sinks(("s1", 2000.0)), sinks=["s1", "s2"]))
    island = with_sinks(("s1", 2000.0))
    island.net.lines.append("X9 n9 s2 sky130_fd_pr__res_generic_po w=1 l=40")
    with pytest.raises(module.CaseError, match="x01: s2 is not reached from drv"):
        module.check_light(dataclasses.replace(island, sinks=["s1", "s2"]))

    # Give the net an rnwell resistor, then the stage a driver outside the class and a state that holds the output
    kinds = with_sinks(("s1", 2000.0))
    kinds.net.kinds.add("rnwell")
    with pytest.raises(module.CaseError, match="x01: holds rnwell"):
        module.check_light(kinds)
    inverter = dataclasses.replace(slot, driver="sky130_fd_sc_hd__inv_2")
    with pytest.raises(module.CaseError, match="x01: sky130_fd_sc_hd__inv_2 is not a two-stage driver"):
        module.check_light(dataclasses.replace(case, slot=inverter))
    held = dataclasses.replace(slot, driver="sky130_fd_sc_hd__mux2_1", pin="S", sides={"A0": 1, "A1": 1})
    with pytest.raises(module.CaseError, match="does not move the output"):
        module.check_light(dataclasses.replace(case, slot=held))


def test_generator_light_set_refusals():
    module = generator()
    folder, seed, prefix, plans = module.LIGHT_SETS["tune_light"]
    rng = random.Random(seed)
    cases = [module.draw_light_case(rng, f"{prefix}{index + 1:02d}", slot)
             for index, slot in enumerate(module.light_slots(plans))]
    module.check_light_set("tune_light", cases)

    # Drop the falling outputs of hdll mux2_1, whose S stage falls at its input and rises at its output
    mux = "sky130_fd_sc_hdll__mux2_1"
    falling = [case for case in cases if case.slot.driver == mux and module.output_edge_of(case.slot) == "fall"]
    assert {case.slot.edge for case in falling} == {"fall"} and len(falling) == 2
    with pytest.raises(module.CaseError, match=f"no case of {mux} with a fall output"):
        module.check_light_set("short", [case for case in cases if case not in falling])
    rising = [case for case in cases if case.slot.driver == mux and module.output_edge_of(case.slot) == "rise"]
    assert {case.slot.edge for case in rising} == {"rise", "fall"}
    with pytest.raises(module.CaseError, match=f"no case of {mux} with a rise output"):
        module.check_light_set("short", [case for case in cases if case not in rising])

    # Keep only the stages without li
    without = [case for case in cases if "li" not in case.net.kinds]
    with pytest.raises(module.CaseError, match="short: no case holds li"):
        module.check_light_set("short", without)


def test_generator_writes_nothing_when_a_light_stage_misses(tmp_path, monkeypatch):
    module = generator()
    monkeypatch.setattr(module, "HERE", tmp_path)
    monkeypatch.setattr(module, "LIGHT_LOAD", 10e-15)
    with pytest.raises(module.CaseError, match="fF is not under 10 fF"):
        module.main()
    assert list(tmp_path.iterdir()) == []


def test_generator_refuses_a_net_drawn_twice():
    module = generator()
    slot = module.final_slots(("straight",), ("lone",))[-1][0]
    first, second, again = (module.draw_case(random.Random(seed), name, slot, "rnwell")
                            for seed, name in ((1, "x01"), (2, "x02"), (1, "x03")))
    print(f"\nx01: {first.net.lines}\nx02: {second.net.lines}")
    module.check_nets_apart({"tune": ("tune", 1, [first]), "heldout": ("heldout", 2, [second])})

    # Repeat a net within one set, then across the folders in both orders
    assert first.net.lines == again.net.lines
    with pytest.raises(module.CaseError, match="x03 has the net of x01; change the seed"):
        module.check_nets_apart({"heldout": ("heldout", 2, [first, second, again])})
    with pytest.raises(module.CaseError, match="x03 has the net of x01"):
        module.check_nets_apart({"tune": ("tune", 1, [first]), "heldout": ("heldout", 2, [second, again])})
    with pytest.raises(module.CaseError, match="x01 has the net of x03"):
        module.check_nets_apart({"heldout": ("heldout", 2, [again]), "tune": ("tune", 1, [second, first])})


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
