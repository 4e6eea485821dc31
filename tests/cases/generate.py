#!/usr/bin/env python3
# Stage cases for tune/ and heldout/

"""Writes tests/cases/tune/ and tests/cases/heldout/: one net file and one stage file per case.

Run it from the project's root with .venv/bin/python tests/cases/generate.py. The seeds are fixed, so a
rerun writes the same files. Element values are chosen at tt and 25 C from the committed film and wire
tables, and every case's total capacitance, sink pins included, stays within its driver's max_capacitance.
"""

import random
import sys
from pathlib import Path

from toric.films import catalog
from toric.films.table import film_strip, load_tables, mim_plate, wire_segment
from toric.kit import ROOT
from toric.net.driver import driver_arc, liberty_path, pin_capacitance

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

TABLES = load_tables("tt")
ROWS = {key: table.at(25.0) for key, table in TABLES.items()}


class CaseError(Exception):
    pass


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

    def resistor(self, rng, a, b, ohms, kind=None):
        """One resistor of about ohms between a and b, of a kind that can make it."""
        choices = [(k, w) for k in KINDS for w in widths(k)
                   if resistor_range(k, w)[0] <= ohms <= resistor_range(k, w)[1]]
        if kind is not None:
            choices = [(k, w) for k, w in choices if k == kind]
        if not choices:
            raise CaseError(f"no film makes {ohms:.0f} ohm" + (f" as {kind}" if kind else ""))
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


def draw_case(rng, index, prefix, plan, lone_film="rnwell"):
    """One stage: driver, edge, slew, and a net drawn by plan ("lone", "straight", "mesh", "far" or "tree").

    The two sets give their lone sink different films, so that no held-out net is also a tune net.
    """
    name = f"{prefix}{index + 1:02d}"
    driver = DRIVERS[index % 2]
    edge = ("rise", "fall")[(index // 2) % 2]
    slew = round(log_uniform(rng, *SLEWS_NS), 4)
    budget = DRAWN_AGAINST[driver]["max_capacitance"] * PF

    if plan == "lone":
        count = 1
    else:
        count = rng.randint(1, 6)
    sinks = [f"s{number}" for number in range(1, count + 1)]
    pins = [rng.choice(SINK_PINS) for _ in sinks]
    pin_load = sum(DRAWN_AGAINST[cell][pin] * PF for cell, pin in pins)
    net = Net(name)

    if plan == "lone":
        # 30 kOhm straight at the driver into 50 fF, sink pin included
        net.resistor(rng, "drv", "s1", RESISTANCE[1], kind=lone_film)
        net.capacitor(rng, "s1", 50e-15 - pin_load)
    else:
        inner = ["drv"]
        if plan == "straight":
            # a resistor straight at the driver output, with nothing else on that node
            inner.append("n1")
            net.resistor(rng, "drv", "n1", log_uniform(rng, 500.0, RESISTANCE[1]))
            inner = ["n1"]
        for _ in range(rng.randint(0, 3)):
            node = f"n{len(inner) + 1 if plan == 'straight' else len(inner)}"
            net.resistor(rng, rng.choice(inner), node, log_uniform(rng, *RESISTANCE))
            inner.append(node)
        far = rng.randrange(count) if plan == "far" else None
        for position, sink in enumerate(sinks):
            ohms = log_uniform(rng, LARGE_RESISTANCE, RESISTANCE[1]) if position == far else log_uniform(rng, *RESISTANCE)
            net.resistor(rng, rng.choice(inner), sink, ohms)
        if plan == "mesh" and len(inner) + len(sinks) >= 3:
            nodes = [node for node in inner + sinks if node != "drv"]
            a, b = rng.sample(nodes, 2)
            net.resistor(rng, a, b, log_uniform(rng, *RESISTANCE))
        elif plan == "mesh":
            net.resistor(rng, "drv", sinks[0], log_uniform(rng, *RESISTANCE))

        # capacitors within what max_capacitance leaves
        places = [node for node in inner if node != "drv" or plan != "straight"] + sinks
        for node in places:
            left = budget - pin_load - net.capacitance
            if left < 2 * FIRST_CAPACITANCE:
                break
            share = log_uniform(rng, FIRST_CAPACITANCE, max(FIRST_CAPACITANCE, left / 2))
            net.capacitor(rng, node, share, mim_room=left / 2 if rng.random() < 0.25 else None)

    total = net.capacitance + pin_load
    if total > budget:
        raise CaseError(f"{name}: {total * 1e15:.1f} fF is above max_capacitance {budget * 1e15:.1f} fF")
    return name, driver, edge, slew, sinks, pins, net, total


def resistance_to(net_lines, sink):
    """Least series resistance from drv to a node, from the written values at 25 C (for the plan checks)."""
    graph = {}
    for line in net_lines:
        words = line.split()
        if words[0][0] not in "XR" or "cap_mim" in line:
            continue
        a, b = words[1], words[2]
        device = next(word for word in words[3:] if word.startswith(("sky130", "rnwell")))
        width = float(next(word for word in words if word.startswith("w="))[2:])
        length = float(next(word for word in words if word.startswith("l="))[2:])
        name = device.replace("sky130_fd_pr__", "")
        ohms = film_strip(film_row(name, width), length / width, width)[0]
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
    """The case's total, with each sink pin's larger capacitance of today's Liberty, within today's
    max_capacitance of its driver."""
    name, driver, edge, slew, sinks, pins, net, total = case
    arc = driver_arc(liberty_path(CORNER, driver, LIBS), driver, "A", edge)
    live = net.capacitance + sum(
        max(pin_capacitance(liberty_path(CORNER, cell, LIBS), cell, pin, e) for e in ("rise", "fall"))
        for cell, pin in pins)
    if live > arc.max_capacitance:
        raise CaseError(f"{name}: {live * 1e15:.2f} fF is above today's max_capacitance "
                        f"{arc.max_capacitance * 1e15:.2f} fF of {driver}")


def write_case(folder, seed, case):
    name, driver, edge, slew, sinks, pins, net, total = case
    ports = " ".join(["drv"] + sinks)
    net_text = "\n".join([
        f"* net {name}, generated by tests/cases/generate.py (seed {seed}); rerun it, never edit",
        f"* total capacitance {total * 1e15:.2f} fF at tt and 25 C, sink pins included",
        f".subckt {name} {ports}",
        *net.lines,
        f".ends {name}",
    ]) + "\n"
    sink_lines = [f'{sink} = "{cell}/{pin}"' for sink, (cell, pin) in zip(sinks, pins)]
    stage_text = "\n".join([
        f"# stage {name}, generated by tests/cases/generate.py (seed {seed}); rerun it, never edit",
        f'net = "{name}.sp"',
        f'driver = "{driver}"',
        'input = "A"',
        f'edge = "{edge}"',
        f"slew_ns = {slew}",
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


def generate(set_name):
    seed, count, prefix, lone_film = SETS[set_name]
    rng = random.Random(seed)
    folder = HERE / set_name
    cases = [draw_case(rng, index, prefix, plan, lone_film) for index, plan in enumerate(plans(count))]

    # Check the set's own requirements before writing anything
    kinds = set().union(*(case[6].kinds for case in cases))
    missing = set(KINDS + ("mim", "capacitor")) - kinds
    if missing:
        raise CaseError(f"{set_name}: no case holds {', '.join(sorted(missing))}; change the seed")
    far = sum(1 for case in cases if max(resistance_to(case[6].lines, sink) for sink in case[4]) >= LARGE_RESISTANCE)
    if far * 4 < count:
        raise CaseError(f"{set_name}: only {far} of {count} cases have a sink behind 10 kOhm")
    for driver in DRIVERS:
        for edge in ("rise", "fall"):
            if not any(case[1] == driver and case[2] == edge for case in cases):
                raise CaseError(f"{set_name}: no case of {driver} with a {edge} input")

    for case in cases:
        check_live(case)

    folder.mkdir(exist_ok=True)
    for old in list(folder.glob("*.sp")) + list(folder.glob("*.toml")):
        old.unlink()
    for case in cases:
        write_case(folder, seed, case)
    print(f"{set_name}: {count} cases into {folder}, {far} with a sink behind 10 kOhm or more", file=sys.stderr)


def main():
    for set_name in SETS:
        generate(set_name)


if __name__ == "__main__":
    main()
