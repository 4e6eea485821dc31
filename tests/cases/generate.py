#!/usr/bin/env python3
# Stage cases for tune/ and heldout/

"""Writes tests/cases/tune/ and tests/cases/heldout/: one net file and one stage file per case.

Run it from the project's root with .venv/bin/python tests/cases/generate.py. The seeds are fixed, so a
rerun writes the same files. Element values are chosen at tt and 25 C from the committed film and wire
tables, and every case's total capacitance, sink pins included, stays within its driver's max_capacitance.
Each folder holds three sets: the inv_2 pair's first cases (t and h), the cases of the next ten drivers
(u and g), whose sinks load any input pin of those twelve cells, and the cases of the nand2_1 pair (v and k),
whose sinks load any input pin of the fourteen. The tune folder holds a fourth set (w) of the two-stage
drivers (buf_8, clkbuf_4 and mux2_1 of both libraries) into light routes: input slews of 0.01 to 0.1 ns,
totals under 15 fF with the sink pins, and every sink 1 to 6 kOhm of poly and li from the driver, with
rising and falling outputs for every driver. The held-out folder holds a fourth set (x), drawn after the
method for drivers with an inner stage was final: four stages of each two-stage driver, two of them of the
light class of w and two by the held-out plans of g and k, and two stages by those plans of each other
driver, one with each input edge. Its fifth set (y), drawn once the ladder of tt corners was built, gives
every driver two stages by those plans, one with each input edge, at input slews of 0.8 to 1.5 ns.
"""

import random
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from toric.films import catalog
from toric.films.table import film_strip, load_tables, mim_plate, wire_segment
from toric.kit import ROOT
from toric.liberty.arcs import enumerate_arcs
from toric.liberty.functions import function_of, parse
from toric.net.network import NetError
from toric.corners import liberty_path, pin_capacitance
from toric.stage.driver import NS, driver_arc

HERE = Path(__file__).resolve().parent
CORNER = "tt_025C_1v80"
LIBS = ROOT / "libs"
SETS = {
    # name: (seed, stage count, file prefix, film of the lone sink behind 30 kOhm)
    "tune": (20261219, 100, "t", "res_high_po"),
    "heldout": (71932, 24, "h", "rnwell"),
}
DRIVERS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hdll__inv_2")
SINK_PINS = (("sky130_fd_sc_hd__inv_2", "A"), ("sky130_fd_sc_hdll__inv_2", "A"))
EDGES = ("rise", "fall")
RESISTANCE = (50.0, 30000.0)
FIRST_CAPACITANCE = 5e-15
LARGE_RESISTANCE = 10000.0
SLEWS_NS = (0.02, 0.8)
KINDS = ("res_high_po", "res_generic_po", "rnwell", "li", "m1")
# Longest wire segment, to keep the wire's own capacitance modest
LONGEST_WIRE_UM = 300.0
MIM_SIDES_UM = (2.0, 5.0)

# The Liberty values that the cases were drawn against (max_capacitance, and the larger of each pin's
# rise_capacitance and fall_capacitance, in pF, from the first characterisation of the inv_2 pair at
# tt_025C_1v80). They are kept here so that a rebuild of the Liberty never redraws a committed case;
# every case is checked against the Liberty of the day before anything is written.
DRAWN_AGAINST = {
    "sky130_fd_sc_hd__inv_2": {"max_capacitance": 0.2849, "A": 0.004105915},
    "sky130_fd_sc_hdll__inv_2": {"max_capacitance": 0.306, "A": 0.004500399},
}
PF = 1e-12
LONE_LOAD = 50e-15

# Sets of the ten drivers beyond the inv_2 pair, written beside the first two. Each driver gets one
# stage per plan, the plans turned by one place from driver to driver. The held-out set starts each
# driver on the other input edge, so that between them the sets give the states both edges.
CELL_SETS = {
    # name: (folder, seed, file prefix, film of the lone sink behind 30 kOhm, first input edge, plans of each driver)
    "tune_cells": ("tune", 40613, "u", "res_high_po", "rise",
                   ("lone", "straight", "mesh", "far", "tree", "far", "straight", "tree")),
    "heldout_cells": ("heldout", 88271, "g", "rnwell", "fall", ("lone", "straight", "mesh", "far")),
}
CELL_DRIVERS = tuple(f"sky130_fd_sc_{library}__{base}"
                     for base in ("buf_8", "clkbuf_4", "nand3_1", "mux2_1", "a21oi_1") for library in ("hd", "hdll"))
CELLS = DRIVERS + CELL_DRIVERS
CELL_SINK_PINS = tuple((cell, pin) for cell in CELLS for pin in parse(function_of(cell)[1]).pins)
# A strong driver's lone sink load and least capacitor as shares of its max_capacitance, where these
# come to more than 50 fF and 5 fF (buf_8 and clkbuf_4)
LONE_SHARE = 1 / 6
LEAST_SHARE = 1 / 60
# Share of the free capacitance that one resistor's own may take, so that wide films leave room for capacitors
FILM_SHARE = 0.25

# The Liberty values that the u and g sets were drawn against, in pF as above, from the characterisation
# of all twelve cells at tt_025C_1v80 that was current when the sets were first written.
CELLS_DRAWN_AGAINST = {
    "sky130_fd_sc_hd__inv_2": {"max_capacitance": 0.2849, "A": 0.004105915},
    "sky130_fd_sc_hdll__inv_2": {"max_capacitance": 0.3078, "A": 0.004504073},
    "sky130_fd_sc_hd__buf_8": {"max_capacitance": 1.138, "A": 0.006041961},
    "sky130_fd_sc_hdll__buf_8": {"max_capacitance": 1.23, "A": 0.006572694},
    "sky130_fd_sc_hd__clkbuf_4": {"max_capacitance": 0.5691, "A": 0.001599041},
    "sky130_fd_sc_hdll__clkbuf_4": {"max_capacitance": 0.6146, "A": 0.001787121},
    "sky130_fd_sc_hd__nand3_1": {"max_capacitance": 0.1405, "A": 0.001782447, "B": 0.001824099, "C": 0.001925399},
    "sky130_fd_sc_hdll__nand3_1": {"max_capacitance": 0.1369, "A": 0.001935112, "B": 0.002018904, "C": 0.002118178},
    "sky130_fd_sc_hd__mux2_1": {"max_capacitance": 0.1423, "A0": 0.0009998861, "S": 0.002108944, "A1": 0.0009996044},
    "sky130_fd_sc_hdll__mux2_1": {"max_capacitance": 0.1537, "A0": 0.001037107, "S": 0.002245932, "A1": 0.001036768},
    "sky130_fd_sc_hd__a21oi_1": {"max_capacitance": 0.07041, "A1": 0.001783482, "A2": 0.001902509, "B1": 0.002012527},
    "sky130_fd_sc_hdll__a21oi_1": {"max_capacitance": 0.07314, "A1": 0.001958707, "A2": 0.002096412,
                                   "B1": 0.002189878},
}

# Sets of the nand2_1 pair, drawn after the method of the stage solver was final. They have sets of their
# own, so that the cases drawn before stay byte for byte as they were.
NAND2_SETS = {
    "tune_nand2": ("tune", 51307, "v", "res_high_po", "rise",
                   ("lone", "straight", "mesh", "far", "tree", "far", "straight", "tree")),
    "heldout_nand2": ("heldout", 93722, "k", "rnwell", "fall", ("lone", "straight", "mesh", "far")),
}
NAND2_DRIVERS = ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hdll__nand2_1")
NAND2_SINK_PINS = CELL_SINK_PINS + tuple((cell, pin) for cell in NAND2_DRIVERS
                                         for pin in parse(function_of(cell)[1]).pins)
NAND2_DRAWN_AGAINST = {
    **CELLS_DRAWN_AGAINST,
    "sky130_fd_sc_hd__nand2_1": {"max_capacitance": 0.1415, "A": 0.001827573, "B": 0.001933673},
    "sky130_fd_sc_hdll__nand2_1": {"max_capacitance": 0.153, "A": 0.0020058, "B": 0.002122157},
}

# Set of the two-stage drivers into light poly and li routes, the class of the clkbuf_4 stage that missed
# at the review. It draws against the Liberty values of the nand2_1 sets, which the characterisation at
# tt_025C_1v80 still gave when this set was first written.
LIGHT_SETS = {
    # name: (folder, seed, file prefix, plans of each driver)
    "tune_light": ("tune", 60417, "w", ("lone", "line", "tree", "mesh")),
}
LIGHT_DRIVERS = tuple(f"sky130_fd_sc_{library}__{base}"
                      for base in ("buf_8", "clkbuf_4", "mux2_1") for library in ("hd", "hdll"))
LIGHT_SLEWS_NS = (0.01, 0.1)
LIGHT_RESISTANCE = (1000.0, 6000.0)
LIGHT_LOAD = 15e-15
LIGHT_KINDS = ("res_high_po", "res_generic_po", "li")
POLY_KINDS = ("res_high_po", "res_generic_po")
# Targets are drawn inside the class, so that lengths rounded to 0.01 um and capacitors to four digits
# never carry a stage out of it
LIGHT_TARGETS = (1100.0, 5600.0)
LIGHT_MOST = 14.5e-15
LIGHT_PIN_ROOM = 7.5e-15
LIGHT_STEPS = (100.0, 800.0)
LIGHT_LEAST_CAPACITANCE = 0.3e-15
# Share of the free capacitance that an li ladder may take
LADDER_SHARE = 0.5

# Held-out set drawn after the method for drivers with an inner stage was final, so that none of its stages
# could have steered that method. It draws against the Liberty values of the nand2_1 sets, which the
# characterisation at tt_025C_1v80 still gave when this set was first written. Seeds 30853 to 30858 were
# refused because a lone stage at 50 fF repeated the net of a committed case.
FINAL_SETS = {
    # name: (folder, seed, file prefix, film of the lone sink behind 30 kOhm, held-out plans, light plans)
    "heldout_final": ("heldout", 30859, "x", "rnwell", ("lone", "straight", "mesh", "far"),
                      ("lone", "line", "tree", "mesh")),
}
FINAL_DRIVERS = LIGHT_DRIVERS + tuple(f"sky130_fd_sc_{library}__{base}"
                                      for base in ("inv_2", "nand2_1", "nand3_1", "a21oi_1")
                                      for library in ("hd", "hdll"))

# Held-out set of slow inputs, drawn once the ladder of tt corners was built, so that the gate between ladder
# corners reaches the input slews at which a straight line between 25 and 125 C missed. It draws against the
# Liberty values of the nand2_1 sets, which the characterisation at tt_025C_1v80 still gave when it was written.
SLOW_SETS = {
    # name: (folder, seed, file prefix, film of the lone sink behind 30 kOhm, plans of each driver)
    "heldout_slow": ("heldout", 47711, "y", "rnwell", ("lone", "straight", "mesh", "far")),
}
SLOW_SLEWS_NS = (0.8, 1.5)

TABLES = load_tables("tt")
ROWS = {key: table.at(25.0) for key, table in TABLES.items()}


class CaseError(Exception):
    pass


@dataclass
class Slot:
    """What one case is drawn for: its plan, the driver's arc, and the loads that it may take."""
    plan: str
    driver: str
    pin: str
    sides: dict          # side pin -> 0 or 1, in the function's pin order
    when: str            # the timing group's when, None for the unconditional group
    edge: str
    drawn: dict          # Liberty values in pF that the case is drawn against
    sink_pins: tuple
    lone: float          # F on the lone sink, its pin included
    least: float         # F, the least capacitor drawn
    # Share of the capacitance still free that one resistor's own capacitance may take. None lets a
    # resistor take any, and leaves its film out of the lone load, as the inv_2 pair's sets were drawn.
    film_share: float = None


@dataclass
class Case:
    name: str
    slot: Slot
    slew: float
    sinks: list
    pins: list
    net: object
    total: float


def film_row(name, width):
    return ROWS[("film", name, width)]


def resistor_range(kind, width):
    """Least and greatest resistance in ohm that a kind can make at a width within sane lengths."""
    if kind in ("li", "m1"):
        device = catalog.wire(kind).resistor.replace("sky130_fd_pr__", "")
        row = film_row(device, width)
        return film_strip(row, 1.0, width)[0], film_strip(row, LONGEST_WIRE_UM / width, width)[0]
    row = film_row(kind, width)
    return film_strip(row, 1.0, width)[0], film_strip(row, 200.0, width)[0]


def widths(kind):
    if kind in ("li", "m1"):
        return catalog.wire(kind).widths
    return catalog.film(kind).widths


def strip_capacitance(kind, width, ohms):
    """The capacitance in F that a resistor of ohms of a kind and width brings with it."""
    if kind in ("li", "m1"):
        row = film_row(catalog.wire(kind).resistor.replace("sky130_fd_pr__", ""), width)
        length = round((ohms - row["rend_ohm"]) / row["rs_ohm_per_sq"] * width, 2)
        return float(f"{wire_segment(ROWS[('wire', kind, width)], length)[1] * 1e15:.4g}") * 1e-15
    row = film_row(kind, width)
    length = round((ohms - row["rend_ohm"]) / row["rs_ohm_per_sq"] * width, 2)
    return film_strip(row, length / width, width)[1]


class Net:
    """A net being drawn: element lines and the capacitance they add."""

    def __init__(self, name):
        self.name = name
        self.lines = []
        self.capacitance = 0.0
        self.count = 0
        self.kinds = set()

    def next_name(self, letter):
        self.count += 1
        return f"{letter}{self.count}"

    def resistor(self, rng, a, b, ohms, kind=None, room=None, kinds=KINDS):
        """One resistor of about ohms between a and b, of a kind that can make it, and with room given, whose
        own capacitance fits in that room."""
        choices = [(k, w) for k in kinds for w in widths(k)
                   if resistor_range(k, w)[0] <= ohms <= resistor_range(k, w)[1]]
        if kind is not None:
            choices = [(k, w) for k, w in choices if k == kind]
        if room is not None:
            choices = [(k, w) for k, w in choices if strip_capacitance(k, w, ohms) <= room]
        if not choices:
            raise CaseError(f"no film makes {ohms:.0f} ohm" + (f" as {kind}" if kind else "")
                            + (f" within {room * 1e15:.2f} fF" if room is not None else ""))
        kind, width = rng.choice(choices)
        self.kinds.add(kind)
        if kind in ("li", "m1"):
            wire = catalog.wire(kind)
            row = film_row(wire.resistor.replace("sky130_fd_pr__", ""), width)
            squares = (ohms - row["rend_ohm"]) / row["rs_ohm_per_sq"]
            length = round(squares * width, 2)
            name = self.next_name("R")
            self.lines.append(f"{name} {a} {b} {wire.resistor} w={catalog.number(width)} l={catalog.number(length)}")
            farads = wire_segment(ROWS[("wire", kind, width)], length)[1]
            self.lines.append(f"C{name[1:]}w {b} 0 {farads * 1e15:.4g}f")
            self.capacitance += float(f"{farads * 1e15:.4g}") * 1e-15
            return
        film = catalog.film(kind)
        row = film_row(kind, width)
        squares = (ohms - row["rend_ohm"]) / row["rs_ohm_per_sq"]
        length = round(squares * width, 2)
        self.capacitance += film_strip(row, length / width, width)[1]
        if film.form == "x3":
            self.lines.append(f"{self.next_name('X')} {a} {b} 0 {film.device} w={catalog.number(width)} l={catalog.number(length)}")
        elif film.form == "x2":
            self.lines.append(f"{self.next_name('X')} {a} {b} {film.device} w={catalog.number(width)} l={catalog.number(length)}")
        else:
            self.lines.append(f"{self.next_name('R')} {a} {b} {film.device} w={catalog.number(width)} l={catalog.number(length)}")

    def capacitor(self, rng, node, farads, mim_room=None):
        """A plain capacitor, or with mim_room a MIM plate where one fits in that room."""
        if mim_room is not None:
            row = ROWS[("mim", catalog.MIM_DEVICE, None)]
            side = rng.uniform(*MIM_SIDES_UM)
            width = round(side, 2)
            length = round(side * rng.uniform(0.8, 1.25), 2)
            if mim_plate(row, width, length) > mim_room:
                self.capacitor(rng, node, min(farads, mim_room))
                return
            self.lines.append(f"{self.next_name('X')} {node} 0 {catalog.MIM_DEVICE} w={catalog.number(width)} l={catalog.number(length)}")
            self.capacitance += mim_plate(row, width, length)
            self.kinds.add("mim")
            return
        self.lines.append(f"{self.next_name('C')} {node} 0 {farads * 1e15:.4g}f")
        self.capacitance += float(f"{farads * 1e15:.4g}") * 1e-15
        self.kinds.add("capacitor")


def log_uniform(rng, low, high):
    return low * (high / low) ** rng.random()


def draw_case(rng, name, slot, lone_film="rnwell", slews=SLEWS_NS):
    """One stage: slew and a net drawn by the slot's plan ("lone", "straight", "mesh", "far" or "tree").

    A tune set and its held-out set give their lone sink different films, so that no held-out net is
    also a tune net.
    """
    plan = slot.plan
    slew = round(log_uniform(rng, *slews), 4)
    budget = slot.drawn[slot.driver]["max_capacitance"] * PF

    if plan == "lone":
        count = 1
    else:
        count = rng.randint(1, 6)
    sinks = [f"s{number}" for number in range(1, count + 1)]
    pins = [rng.choice(slot.sink_pins) for _ in sinks]
    pin_load = sum(slot.drawn[cell][pin] * PF for cell, pin in pins)
    net = Net(name)

    def room():
        if slot.film_share is None:
            return None
        return slot.film_share * (budget - pin_load - net.capacitance)

    if plan == "lone" and slot.film_share is None:
        # 30 kOhm straight at the driver into the lone load, sink pin included
        net.resistor(rng, "drv", "s1", RESISTANCE[1], kind=lone_film)
        net.capacitor(rng, "s1", slot.lone - pin_load)
    elif plan == "lone":
        # 30 kOhm straight at the driver into the lone load, sink pin and film included
        net.resistor(rng, "drv", "s1", RESISTANCE[1], kind=lone_film, room=slot.lone - pin_load - slot.least)
        net.capacitor(rng, "s1", slot.lone - pin_load - net.capacitance)
    else:
        inner = ["drv"]
        if plan == "straight":
            # a resistor straight at the driver output, with nothing else on that node
            inner.append("n1")
            net.resistor(rng, "drv", "n1", log_uniform(rng, 500.0, RESISTANCE[1]), room=room())
            inner = ["n1"]
        for _ in range(rng.randint(0, 3)):
            node = f"n{len(inner) + 1 if plan == 'straight' else len(inner)}"
            net.resistor(rng, rng.choice(inner), node, log_uniform(rng, *RESISTANCE), room=room())
            inner.append(node)
        far = rng.randrange(count) if plan == "far" else None
        for position, sink in enumerate(sinks):
            ohms = log_uniform(rng, LARGE_RESISTANCE, RESISTANCE[1]) if position == far else log_uniform(rng, *RESISTANCE)
            net.resistor(rng, rng.choice(inner), sink, ohms, room=room())
        if plan == "mesh" and len(inner) + len(sinks) >= 3:
            nodes = [node for node in inner + sinks if node != "drv"]
            a, b = rng.sample(nodes, 2)
            net.resistor(rng, a, b, log_uniform(rng, *RESISTANCE), room=room())
        elif plan == "mesh":
            net.resistor(rng, "drv", sinks[0], log_uniform(rng, *RESISTANCE), room=room())

        # capacitors within what max_capacitance leaves
        places = [node for node in inner if node != "drv" or plan != "straight"] + sinks
        for node in places:
            left = budget - pin_load - net.capacitance
            if left < 2 * slot.least:
                break
            share = log_uniform(rng, slot.least, max(slot.least, left / 2))
            net.capacitor(rng, node, share, mim_room=left / 2 if rng.random() < 0.25 else None)

    total = net.capacitance + pin_load
    if total > budget:
        raise CaseError(f"{name}: {total * 1e15:.1f} fF is above max_capacitance {budget * 1e15:.1f} fF")
    return Case(name, slot, slew, sinks, pins, net, total)


def draw_light_case(rng, name, slot):
    """One stage of the light set: slew, sink pins within their room, a net by the slot's plan ("lone",
    "line", "tree" or "mesh") that puts every sink 1 to 6 kOhm from the driver, then capacitors up to a
    total drawn below 15 fF."""
    slew = round(log_uniform(rng, *LIGHT_SLEWS_NS), 4)
    if slot.plan == "lone":
        count = 1
    elif slot.plan == "line":
        count = rng.randint(1, 2)
    else:
        count = rng.randint(2, 4)
    sinks = [f"s{number}" for number in range(1, count + 1)]

    # sink pins, each drawn from those that leave room for the lightest pin on every sink still to come
    pins = []
    pin_load = 0.0
    lightest = min(slot.drawn[cell][pin] * PF for cell, pin in slot.sink_pins)
    for number in range(count, 0, -1):
        fitting = [(cell, pin) for cell, pin in slot.sink_pins
                   if pin_load + slot.drawn[cell][pin] * PF + (number - 1) * lightest <= LIGHT_PIN_ROOM]
        cell, pin = rng.choice(fitting)
        pins.append((cell, pin))
        pin_load += slot.drawn[cell][pin] * PF
    free = LIGHT_MOST - pin_load
    net = Net(name)
    paths = {"drv": 0.0}

    def room():
        return slot.film_share * (free - net.capacitance)

    def step(parent, node, ohms, kinds=LIGHT_KINDS):
        net.resistor(rng, parent, node, ohms, room=room(), kinds=kinds)
        paths[node] = paths[parent] + ohms

    def attach(sink, least, parents):
        parent = rng.choice([node for node in parents if paths[node] + least <= LIGHT_TARGETS[1]])
        target = log_uniform(rng, max(LIGHT_TARGETS[0], paths[parent] + least), LIGHT_TARGETS[1])
        net.resistor(rng, parent, sink, target - paths[parent], room=room(), kinds=LIGHT_KINDS)

    if slot.plan == "lone":
        step("drv", "s1", log_uniform(rng, *LIGHT_TARGETS), POLY_KINDS)
    elif slot.plan == "line":
        # Poly at the driver, then a ladder of li to the far sink. The ladder is held to a share of the free
        # capacitance at the narrowest li, because li brings about 2.6 fF per kOhm.
        target = log_uniform(rng, *LIGHT_TARGETS)
        narrowest = min(widths("li"))
        per_ohm = strip_capacitance("li", narrowest, 1000.0) / 1000.0
        ladder = min(0.7 * target, LADDER_SHARE * free / per_ohm) * rng.uniform(0.5, 0.85)
        segments = rng.randint(3, 8)
        step("drv", "n1", target - ladder, POLY_KINDS)
        start = net.capacitance
        for number in range(1, segments + 1):
            node = sinks[0] if number == segments else f"n{number + 1}"
            share = (LADDER_SHARE * free - (net.capacitance - start)) / (segments - number + 1)
            net.resistor(rng, f"n{number}", node, ladder / segments, room=share, kinds=("li",))
            paths[node] = paths[f"n{number}"] + ladder / segments

        # a second sink taps the ladder
        del paths[sinks[0]]
        for sink in sinks[1:]:
            attach(sink, LIGHT_STEPS[0], [node for node in paths if node != "drv"])
    elif slot.plan == "tree":
        for number in range(1, rng.randint(1, 3) + 1):
            step(rng.choice(list(paths)), f"n{number}", log_uniform(rng, *LIGHT_STEPS))
        for sink in sinks:
            attach(sink, LIGHT_STEPS[0], list(paths))
    else:
        # A trunk into a fork whose two ends are joined. Every sink hangs from the trunk or the fork by at
        # least 1.1 kOhm, so that the loop can never bring its resistance below 1 kOhm.
        step("drv", "n1", log_uniform(rng, *LIGHT_STEPS))
        step("n1", "n2", log_uniform(rng, *LIGHT_STEPS))
        step("n1", "n3", log_uniform(rng, *LIGHT_STEPS))
        net.resistor(rng, "n2", "n3", log_uniform(rng, *LIGHT_STEPS), room=room(), kinds=LIGHT_KINDS)
        for sink in sinks:
            attach(sink, LIGHT_TARGETS[0], ["n1", "n2", "n3"])

    # capacitors up to a total drawn between what the films and pins bring and 14.5 fF
    floor = pin_load + net.capacitance
    if floor + LIGHT_LEAST_CAPACITANCE > LIGHT_MOST:
        raise CaseError(f"{name}: films and sink pins take {floor * 1e15:.2f} fF, no room for a capacitor")
    left = log_uniform(rng, floor + LIGHT_LEAST_CAPACITANCE, LIGHT_MOST) - floor
    places = [node for node in paths if node != "drv"] + [sink for sink in sinks if sink not in paths]
    weights = [rng.random() for _ in places]
    for node, weight in zip(places, weights):
        net.capacitor(rng, node, left * weight / sum(weights))
    return Case(name, slot, slew, sinks, pins, net, net.capacitance + pin_load)


def resistor_values(net_lines):
    """Every resistor of a net as (node, node, ohm), from the written values at 25 C."""
    found = []
    for line in net_lines:
        words = line.split()
        if words[0][0] not in "XR" or "cap_mim" in line:
            continue
        device = next(word for word in words[3:] if word.startswith(("sky130", "rnwell")))
        width = float(next(word for word in words if word.startswith("w="))[2:])
        length = float(next(word for word in words if word.startswith("l="))[2:])
        name = device.replace("sky130_fd_pr__", "")
        found.append((words[1], words[2], film_strip(film_row(name, width), length / width, width)[0]))
    return found


def resistance_to(net_lines, sink):
    """Least series resistance from drv to a node, from the written values at 25 C (for the plan checks)."""
    graph = {}
    for a, b, ohms in resistor_values(net_lines):
        graph.setdefault(a, []).append((b, ohms))
        graph.setdefault(b, []).append((a, ohms))
    best = {"drv": 0.0}
    queue = ["drv"]
    while queue:
        node = queue.pop(0)
        for other, ohms in graph.get(node, []):
            if other not in best or best[node] + ohms < best[other]:
                best[other] = best[node] + ohms
                queue.append(other)
    return best[sink]


def check_live(case):
    """The case's arc and input slew in today's Liberty, and its total, with each sink pin's larger
    capacitance of today's Liberty, within today's max_capacitance of its driver."""
    slot = case.slot
    try:
        arc = driver_arc(liberty_path(CORNER, slot.driver, LIBS), slot.driver, slot.pin, slot.edge, when=slot.when)
        arc.check(case.slew * NS, arc.load_range[0], case.name)
        live = case.net.capacitance + sum(
            max(pin_capacitance(liberty_path(CORNER, cell, LIBS), cell, pin, edge) for edge in EDGES)
            for cell, pin in case.pins)
    except NetError as error:
        raise CaseError(f"{case.name}: {error}") from None
    if live > arc.max_capacitance:
        raise CaseError(f"{case.name}: {live * 1e15:.2f} fF is above today's max_capacitance "
                        f"{arc.max_capacitance * 1e15:.2f} fF of {slot.driver}")


def write_case(folder, seed, case):
    name, slot, net, total = case.name, case.slot, case.net, case.total
    ports = " ".join(["drv"] + case.sinks)
    net_text = "\n".join([
        f"* net {name}, generated by tests/cases/generate.py (seed {seed}); rerun it, never edit",
        f"* total capacitance {total * 1e15:.2f} fF at tt and 25 C, sink pins included",
        f".subckt {name} {ports}",
        *net.lines,
        f".ends {name}",
    ]) + "\n"
    sink_lines = [f'{sink} = "{cell}/{pin}"' for sink, (cell, pin) in zip(case.sinks, case.pins)]
    side_lines = ["", "[sides]", *(f"{pin} = {level}" for pin, level in slot.sides.items())] if slot.sides else []
    stage_text = "\n".join([
        f"# stage {name}, generated by tests/cases/generate.py (seed {seed}); rerun it, never edit",
        f'net = "{name}.sp"',
        f'driver = "{slot.driver}"',
        f'input = "{slot.pin}"',
        f'edge = "{slot.edge}"',
        f"slew_ns = {case.slew}",
        *side_lines,
        "",
        "[sinks]",
        *sink_lines,
    ]) + "\n"
    (folder / f"{name}.sp").write_text(net_text)
    (folder / f"{name}.toml").write_text(stage_text)


def plans(count):
    """Fixed plans: a lone sink behind 30 kOhm, two resistors straight at the driver, a mesh,
    a sink behind 10 kOhm or more in at least every third case, trees for the rest."""
    fixed = ["lone", "straight", "straight", "mesh", "far", "mesh"]
    rest = ["far" if index % 3 == 0 else ("straight" if index % 7 == 0 else "tree") for index in range(count)]
    return fixed + rest[len(fixed):]


def inv_slots(count):
    """The inv_2 pair's slots: drivers in turn, edges in pairs, the fixed plans."""
    return [Slot(plan, DRIVERS[index % 2], "A", {}, None, EDGES[(index // 2) % 2], DRAWN_AGAINST, SINK_PINS,
                 LONE_LOAD, FIRST_CAPACITANCE)
            for index, plan in enumerate(plans(count))]


def arc_choices(driver):
    """Every sensitising state of every input of a driver, ordered so that a short run of cases meets each
    input first, then the other sense of a non-unate input, then the remaining states."""
    output, text = function_of(driver)
    states = [state for arc in enumerate_arcs(output, text) for state in arc.states]
    first = []
    for state in states:
        if state.pin not in {taken.pin for taken in first}:
            first.append(state)
    senses = {(state.pin, state.sense) for state in first}
    second = []
    for state in states:
        if (state.pin, state.sense) not in senses:
            second.append(state)
            senses.add((state.pin, state.sense))
    return first + second + [state for state in states if state not in first + second]


def cell_slots(plans_of_driver, first_edge="rise", drivers=CELL_DRIVERS, drawn=CELLS_DRAWN_AGAINST,
               sink_pins=CELL_SINK_PINS):
    """Slots of a set's drivers, driver by driver: the arc choices in turn, the input edge alternating
    within each turn and flipping from one turn to the next, so that every state meets both edges."""
    slots = []
    for position, driver in enumerate(drivers):
        choices = arc_choices(driver)
        budget = drawn[driver]["max_capacitance"] * PF
        for index in range(len(plans_of_driver)):
            state = choices[index % len(choices)]
            edge = EDGES[(EDGES.index(first_edge) + index % len(choices) + index // len(choices)) % 2]
            plan = plans_of_driver[(index + position) % len(plans_of_driver)]
            sides = {pin: int(level) for pin, level in state.values.items()}
            slots.append(Slot(plan, driver, state.pin, sides, state.when or None, edge, drawn,
                              sink_pins, max(LONE_LOAD, LONE_SHARE * budget),
                              max(FIRST_CAPACITANCE, LEAST_SHARE * budget), FILM_SHARE))
    return slots


def check_set(set_name, cases, drivers):
    """A set's own requirements: every element kind, far sinks, and both input edges of every driver."""
    kinds = set().union(*(case.net.kinds for case in cases))
    missing = set(KINDS + ("mim", "capacitor")) - kinds
    if missing:
        raise CaseError(f"{set_name}: no case holds {', '.join(sorted(missing))}; change the seed")
    far = sum(1 for case in cases
              if max(resistance_to(case.net.lines, sink) for sink in case.sinks) >= LARGE_RESISTANCE)
    if far * 4 < len(cases):
        raise CaseError(f"{set_name}: only {far} of {len(cases)} cases have a sink behind 10 kOhm")
    for driver in drivers:
        for edge in EDGES:
            if not any(case.slot.driver == driver and case.slot.edge == edge for case in cases):
                raise CaseError(f"{set_name}: no case of {driver} with a {edge} input")
    return far


def check_arcs(set_name, cases, drivers=CELL_DRIVERS):
    """Every input of every driver in the set, in each sense that its states give (both for mux2_1 S)."""
    for driver in drivers:
        output, text = function_of(driver)
        wanted = {(state.pin, state.sense) for arc in enumerate_arcs(output, text) for state in arc.states}
        states = {(state.pin, state.when or None): state.sense
                  for arc in enumerate_arcs(output, text) for state in arc.states}
        found = {(case.slot.pin, states[(case.slot.pin, case.slot.when)])
                 for case in cases if case.slot.driver == driver}
        if wanted - found:
            raise CaseError(f"{set_name}: no case of {driver} from {', '.join(sorted(map(str, wanted - found)))}")


def effective_resistance(net_lines, sink):
    """Resistance in ohm between drv and a node with every other node left open, from the written values."""
    resistors = resistor_values(net_lines)

    # keep the nodes that drv reaches, since an island would leave the matrix singular
    reached = {"drv"}
    grown = True
    while grown:
        grown = False
        for a, b, _ in resistors:
            if (a in reached) != (b in reached):
                reached |= {a, b}
                grown = True
    if sink not in reached:
        raise CaseError(f"no resistor path joins drv to {sink}")

    nodes = sorted(reached - {"drv"})
    index = {node: place for place, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        if a not in reached:
            continue
        for node, other in ((a, b), (b, a)):
            if node != "drv":
                conductance[index[node], index[node]] += 1.0 / ohms
                if other != "drv":
                    conductance[index[node], index[other]] -= 1.0 / ohms
    current = numpy.zeros(len(nodes))
    current[index[sink]] = 1.0
    return float(numpy.linalg.solve(conductance, current)[index[sink]])


def output_edge_of(slot):
    """The output edge that the slot's input edge gives at its side levels."""
    function = parse(function_of(slot.driver)[1])
    low = function.evaluate({**slot.sides, slot.pin: 0})
    high = function.evaluate({**slot.sides, slot.pin: 1})
    if low == high:
        raise CaseError(f"{slot.driver} {slot.pin} at {slot.sides} does not move the output")
    return slot.edge if high else EDGES[1 - EDGES.index(slot.edge)]


def light_slots(plans_of_driver, drivers=LIGHT_DRIVERS):
    """Slots of the two-stage drivers: the arc choices in turn, the output edge alternating within each driver
    and starting on the other edge for each next driver, the plans turned by one place for each hd/hdll pair."""
    slots = []
    for position, driver in enumerate(drivers):
        choices = arc_choices(driver)
        for index in range(len(plans_of_driver)):
            state = choices[index % len(choices)]
            output = EDGES[(index + position) % 2]
            edge = output if state.sense == "positive_unate" else EDGES[1 - EDGES.index(output)]
            plan = plans_of_driver[(index + position // 2) % len(plans_of_driver)]
            sides = {pin: int(level) for pin, level in state.values.items()}
            slots.append(Slot(plan, driver, state.pin, sides, state.when or None, edge, NAND2_DRAWN_AGAINST,
                              NAND2_SINK_PINS, None, None, FILM_SHARE))
    return slots


def check_light(case):
    """The light class for one stage: a two-stage driver, an input slew of 0.01 to 0.1 ns, a total under
    15 fF with the sink pins, only poly and li resistors, and every sink 1 to 6 kOhm from the driver both as
    the least series resistance and with every path in parallel."""
    name, slot = case.name, case.slot
    if slot.driver not in LIGHT_DRIVERS:
        raise CaseError(f"{name}: {slot.driver} is not a two-stage driver")
    if not LIGHT_SLEWS_NS[0] <= case.slew <= LIGHT_SLEWS_NS[1]:
        raise CaseError(f"{name}: input slew {case.slew} ns is outside {LIGHT_SLEWS_NS[0]} to {LIGHT_SLEWS_NS[1]} ns")
    if not case.total < LIGHT_LOAD:
        raise CaseError(f"{name}: {case.total * 1e15:.2f} fF is not under {LIGHT_LOAD * 1e15:.0f} fF")
    strange = case.net.kinds - set(LIGHT_KINDS) - {"capacitor"}
    if strange:
        raise CaseError(f"{name}: holds {', '.join(sorted(strange))}, which is neither poly nor li")
    output_edge_of(slot)
    for sink in case.sinks:
        try:
            least = resistance_to(case.net.lines, sink)
            parallel = effective_resistance(case.net.lines, sink)
        except (KeyError, CaseError) as error:
            raise CaseError(f"{name}: {sink} is not reached from drv ({error})") from None
        for what, ohms in (("least series", least), ("effective", parallel)):
            if not LIGHT_RESISTANCE[0] <= ohms <= LIGHT_RESISTANCE[1]:
                raise CaseError(f"{name}: {what} resistance {ohms:.0f} ohm to {sink} is outside "
                                f"{LIGHT_RESISTANCE[0]:.0f} to {LIGHT_RESISTANCE[1]:.0f} ohm")


def check_light_set(set_name, cases, drivers=LIGHT_DRIVERS):
    """The light class for every stage, every poly and li kind in the set, and a rising and a falling
    output for every driver."""
    for case in cases:
        check_light(case)
    kinds = set().union(*(case.net.kinds for case in cases))
    missing = set(LIGHT_KINDS) - kinds
    if missing:
        raise CaseError(f"{set_name}: no case holds {', '.join(sorted(missing))}; change the seed")
    for driver in drivers:
        edges = {output_edge_of(case.slot) for case in cases if case.slot.driver == driver}
        for edge in EDGES:
            if edge not in edges:
                raise CaseError(f"{set_name}: no case of {driver} with a {edge} output")


def final_slots(plans_of_driver, light_plans, drivers=FINAL_DRIVERS):
    """Slots of the final held-out set as (slot, light) pairs, driver by driver. A two-stage driver takes four
    arc choices in turn, light and ordinary by turns, its light pair with both output edges; every other driver
    takes two ordinary stages. Each driver's ordinary pair has both input edges, and the plans of both classes
    turn by one place from driver to driver."""
    slots = []
    for position, driver in enumerate(drivers):
        choices = arc_choices(driver)
        budget = NAND2_DRAWN_AGAINST[driver]["max_capacitance"] * PF
        count = 4 if driver in LIGHT_DRIVERS else 2
        for index in range(count):
            state = choices[index % len(choices)]
            sides = {pin: int(level) for pin, level in state.values.items()}
            light = count == 4 and index % 2 == 0
            turn = index // 2 if count == 4 else index
            if light:
                output = EDGES[(turn + position) % 2]
                edge = output if state.sense == "positive_unate" else EDGES[1 - EDGES.index(output)]
                slot = Slot(light_plans[(turn + position) % len(light_plans)], driver, state.pin, sides,
                            state.when or None, edge, NAND2_DRAWN_AGAINST, NAND2_SINK_PINS, None, None, FILM_SHARE)
            else:
                slot = Slot(plans_of_driver[(turn + position) % len(plans_of_driver)], driver, state.pin, sides,
                            state.when or None, EDGES[(turn + position) % 2], NAND2_DRAWN_AGAINST, NAND2_SINK_PINS,
                            max(LONE_LOAD, LONE_SHARE * budget), max(FIRST_CAPACITANCE, LEAST_SHARE * budget),
                            FILM_SHARE)
            slots.append((slot, light))
    return slots


def draw_final_set(set_name, folder, seed, prefix, lone_film, plans_of_driver, light_plans):
    """The final held-out set, its light stages checked as the w set's are and its ordinary stages as g's."""
    rng = random.Random(seed)
    cases = []
    light = []
    ordinary = []
    for index, (slot, is_light) in enumerate(final_slots(plans_of_driver, light_plans)):
        name = f"{prefix}{index + 1:02d}"
        if is_light:
            light.append(draw_light_case(rng, name, slot))
        else:
            ordinary.append(draw_case(rng, name, slot, lone_film))
        cases.append((light if is_light else ordinary)[-1])
    check_light_set(set_name, light)
    far = check_set(set_name, ordinary, FINAL_DRIVERS)
    print(f"{set_name}: {len(cases)} cases for {folder}, {len(light)} light, {far} with a sink behind 10 kOhm "
          f"or more", file=sys.stderr)
    return folder, seed, cases


def slow_slots(plans_of_driver, drivers=FINAL_DRIVERS):
    """Slots of the slow set: two stages of each driver, one with each input edge, the arc choices and plans
    turning by one place from driver to driver."""
    slots = []
    for position, driver in enumerate(drivers):
        choices = arc_choices(driver)
        budget = NAND2_DRAWN_AGAINST[driver]["max_capacitance"] * PF
        for index in range(2):
            state = choices[(index + position) % len(choices)]
            sides = {pin: int(level) for pin, level in state.values.items()}
            slots.append(Slot(plans_of_driver[(index + position) % len(plans_of_driver)], driver, state.pin, sides,
                              state.when or None, EDGES[(index + position) % 2], NAND2_DRAWN_AGAINST,
                              NAND2_SINK_PINS, max(LONE_LOAD, LONE_SHARE * budget),
                              max(FIRST_CAPACITANCE, LEAST_SHARE * budget), FILM_SHARE))
    return slots


def draw_slow_set(set_name, folder, seed, prefix, lone_film, plans_of_driver):
    rng = random.Random(seed)
    cases = [draw_case(rng, f"{prefix}{index + 1:02d}", slot, lone_film, SLOW_SLEWS_NS)
             for index, slot in enumerate(slow_slots(plans_of_driver))]
    far = check_set(set_name, cases, FINAL_DRIVERS)
    print(f"{set_name}: {len(cases)} cases for {folder}, input slews {min(case.slew for case in cases):g} to "
          f"{max(case.slew for case in cases):g} ns, {far} with a sink behind 10 kOhm or more", file=sys.stderr)
    return folder, seed, cases


def check_nets_apart(drawn):
    """No two cases of any set, in either folder, with the same element lines, so that no held-out net is also
    a tune net and no net stands in a folder twice."""
    seen = {}
    for _, _, cases in drawn.values():
        for case in cases:
            lines = tuple(case.net.lines)
            if lines in seen:
                raise CaseError(f"{case.name} has the net of {seen[lines]}; change the seed")
            seen[lines] = case.name


def draw_set(set_name, folder, seed, prefix, lone_film, slots, drivers):
    rng = random.Random(seed)
    cases = [draw_case(rng, f"{prefix}{index + 1:02d}", slot, lone_film) for index, slot in enumerate(slots)]
    far = check_set(set_name, cases, drivers)
    print(f"{set_name}: {len(cases)} cases for {folder}, {far} with a sink behind 10 kOhm or more", file=sys.stderr)
    return folder, seed, cases


def main():
    # Draw and check every set before anything is written
    drawn = {}
    for set_name, (seed, count, prefix, lone_film) in SETS.items():
        drawn[set_name] = draw_set(set_name, set_name, seed, prefix, lone_film, inv_slots(count), DRIVERS)
    for set_name, (folder, seed, prefix, lone_film, first_edge, plans_of_driver) in CELL_SETS.items():
        drawn[set_name] = draw_set(set_name, folder, seed, prefix, lone_film, cell_slots(plans_of_driver, first_edge),
                                   CELL_DRIVERS)
        check_arcs(set_name, drawn[set_name][2])

    for set_name, (folder, seed, prefix, lone_film, first_edge, plans_of_driver) in NAND2_SETS.items():
        slots = cell_slots(plans_of_driver, first_edge, NAND2_DRIVERS, NAND2_DRAWN_AGAINST, NAND2_SINK_PINS)
        drawn[set_name] = draw_set(set_name, folder, seed, prefix, lone_film, slots, NAND2_DRIVERS)
        check_arcs(set_name, drawn[set_name][2], NAND2_DRIVERS)

    for set_name, (folder, seed, prefix, plans_of_driver) in LIGHT_SETS.items():
        rng = random.Random(seed)
        cases = [draw_light_case(rng, f"{prefix}{index + 1:02d}", slot)
                 for index, slot in enumerate(light_slots(plans_of_driver))]
        check_light_set(set_name, cases)
        print(f"{set_name}: {len(cases)} cases for {folder}, every sink 1 to 6 kOhm from its driver", file=sys.stderr)
        drawn[set_name] = (folder, seed, cases)

    for set_name, (folder, seed, prefix, lone_film, plans_of_driver, light_plans) in FINAL_SETS.items():
        drawn[set_name] = draw_final_set(set_name, folder, seed, prefix, lone_film, plans_of_driver, light_plans)

    for set_name, (folder, seed, prefix, lone_film, plans_of_driver) in SLOW_SETS.items():
        drawn[set_name] = draw_slow_set(set_name, folder, seed, prefix, lone_film, plans_of_driver)

    # Check that the u and g sets between them load every input pin of the twelve cells, and that the
    # nand2_1 sets load both of its pins
    for sets, pins in ((CELL_SETS, CELL_SINK_PINS), (NAND2_SETS, NAND2_SINK_PINS[len(CELL_SINK_PINS):])):
        loaded = {pin for set_name in sets for case in drawn[set_name][2] for pin in case.pins}
        unloaded = [f"{cell}/{pin}" for cell, pin in pins if (cell, pin) not in loaded]
        if unloaded:
            raise CaseError(f"no sink of {', '.join(sets)} loads {', '.join(unloaded)}; change a seed")

    check_nets_apart(drawn)
    for _, _, cases in drawn.values():
        for case in cases:
            check_live(case)

    # Write each folder afresh
    folders = {}
    for folder, seed, cases in drawn.values():
        folders.setdefault(folder, []).extend((seed, case) for case in cases)
    for folder_name, entries in folders.items():
        folder = HERE / folder_name
        folder.mkdir(exist_ok=True)
        for old in list(folder.glob("*.sp")) + list(folder.glob("*.toml")):
            old.unlink()
        for seed, case in entries:
            write_case(folder, seed, case)
        print(f"{folder}: {len(entries)} stages written", file=sys.stderr)


if __name__ == "__main__":
    main()
