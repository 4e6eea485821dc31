# Film, wire and MIM measurement: one ngspice session per film, wire layer or capacitor over temperature

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from toric import kit
from toric.films import catalog
from toric.films.table import COLUMNS, DATA, Table, TableError, ExtrapolationError, read_expected, table_path, write_table
from toric.spice import runner
from toric.spice.deck import render_template
from toric.spice.header import write_header

TWO_PI_F = f"(2*pi*{catalog.AC_FREQUENCY:g})"


@dataclass(frozen=True)
class Probe:
    """One element read by op (resistance) and AC (capacitance) in a session."""
    key: str           # unique name within a deck
    lines: tuple       # SPICE lines
    resistance: str    # ngspice expression of the resistance, or None
    capacitance: str   # ngspice expression of the capacitance, or None


def strip_probe(key, film, width, squares, bias=catalog.BIAS_V):
    plus, minus = f"{key}a", f"{key}b"
    return Probe(key, (
        f"v{key}a {plus} 0 dc {bias:g} ac 1",
        f"v{key}b {minus} 0 dc 0 ac 1",
        film.element(key, plus, minus, width, squares * width),
    ), f"-{bias:g}/i(v{key}a)", f"-imag(i(v{key}a)+i(v{key}b))/{TWO_PI_F}")


def wire_probes(key, wire, width, length):
    node_r, node_c = f"{key}r", f"{key}c"
    resistor = Probe(key + "r", (
        f"v{key}r {node_r} 0 dc {catalog.BIAS_V:g}",
        f"r{key} {node_r} 0 {wire.resistor} w={catalog.number(width)} l={catalog.number(length)}",
    ), f"-{catalog.BIAS_V:g}/i(v{key}r)", None)
    capacitor = Probe(key + "c", (
        f"v{key}c {node_c} 0 dc 0 ac 1",
        f"c{key} {node_c} 0 {wire.capacitor} w={catalog.number(width)} l={catalog.number(length)}",
    ), None, f"-imag(i(v{key}c))/{TWO_PI_F}")
    return resistor, capacitor


def mim_probe(key, width, length):
    node = f"{key}c"
    return Probe(key, (
        f"v{key} {node} 0 dc 0 ac 1",
        f"x{key} {node} 0 {catalog.MIM_DEVICE} w={catalog.number(width)} l={catalog.number(length)}",
    ), None, f"-imag(i(v{key}))/{TWO_PI_F}")


def wire_parameters():
    """The kit file that defines cl1f, cm1f and their sidewall terms, which the combined models lack."""
    path = kit.kit_dir() / "libs.tech" / "ngspice" / "parameters" / "typical.spice"
    if not path.is_file():
        raise kit.KitError(f"{path} is missing; the wire capacitors mcl1f and mcm1f need it")
    return path


def session_deck(title, header, probes, temperatures, first_from_header=False, extra_includes=()):
    """Render one session: op then AC at each temperature, every result printed under its own name.

    With first_from_header the first analysis runs at the header's own .temp (a sign-off header).
    Returns the deck text, the names it prints and the temperature of every analysis in order.
    """
    models = [f".include {header}"] + [f".include {path}" for path in extra_includes]
    elements = [line for probe in probes for line in probe.lines]
    analyses, expect, asked = [], [], []
    for index, temperature in enumerate(temperatures):
        set_line = [] if (first_from_header and index == 0) else [f"set temp = {temperature:.10g}"]
        resistors = [probe for probe in probes if probe.resistance]
        capacitors = [probe for probe in probes if probe.capacitance]
        if resistors:
            analyses += set_line + ["op"]
            asked.append(float(temperature))
            for probe in resistors:
                name = f"r_{probe.key}_{index}"
                analyses += [f"let {name} = {probe.resistance}", f"print {name}"]
                expect.append(name)
        if capacitors:
            analyses += set_line + [f"ac lin 1 {catalog.AC_FREQUENCY:g} {catalog.AC_FREQUENCY:g}"]
            asked.append(float(temperature))
            for probe in capacitors:
                name = f"c_{probe.key}_{index}"
                analyses += [f"let {name} = {probe.capacitance}", f"print {name}"]
                expect.append(name)
    text = render_template("film_session.sp", title=title, models="\n".join(models),
                           elements="\n".join(elements), analyses="\n".join(analyses))
    return text, expect, asked


def _plain(value):
    return value + 0.0  # turns -0.0 into 0.0


def _line_fit(x1, y1, x2, y2):
    """Slope and intercept of the line through two points."""
    slope = (y2 - y1) / (x2 - x1)
    return _plain(slope), _plain(y1 - slope * x1)


# Each kind of table: its probes and how one temperature's results become a row

def film_probes(film, width):
    return [strip_probe(f"s{squares}", film, width, squares) for squares in catalog.SQUARES]


def film_row(values, film, width, index):
    (n1, n2) = catalog.SQUARES
    r1, r2 = values[f"r_s{n1}_{index}"], values[f"r_s{n2}_{index}"]
    c1, c2 = values[f"c_s{n1}_{index}"], values[f"c_s{n2}_{index}"]
    rs, rend = _line_fit(n1, r1, n2, r2)
    cper, cend = _line_fit(n1 * width, c1, n2 * width, c2)
    return {"rs_ohm_per_sq": rs, "rend_ohm": rend, "cstray_f_per_um": cper, "cstray_end_f": cend}


def wire_probe_list(wire, width):
    probes = []
    for number, length in enumerate(catalog.WIRE_LENGTHS):
        probes += wire_probes(f"l{number}", wire, width, length)
    return probes


def wire_row(values, wire, width, index):
    (l1, l2) = catalog.WIRE_LENGTHS
    r_per, rend = _line_fit(l1, values[f"r_l0r_{index}"], l2, values[f"r_l1r_{index}"])
    c_per, cend = _line_fit(l1, values[f"c_l0c_{index}"], l2, values[f"c_l1c_{index}"])
    return {"r_ohm_per_um": r_per, "rend_ohm": rend, "c_f_per_um": c_per, "cend_f": cend}


def mim_probe_list():
    return [mim_probe(f"p{number}", w, l) for number, (w, l) in enumerate(catalog.MIM_SIZES)]


def mim_row(values, index):
    matrix = np.array([[w * l, w + l, 1.0] for w, l in catalog.MIM_SIZES])
    measured = np.array([values[f"c_p{number}_{index}"] for number in range(len(catalog.MIM_SIZES))])
    area, edge, constant = np.linalg.solve(matrix, measured)
    return {"c_f_per_um2": _plain(float(area)), "c_f_per_um_edge": _plain(float(edge)),
            "c_const_f": _plain(float(constant))}


@dataclass(frozen=True)
class Job:
    """One table: a film and width, a wire layer and width, or the MIM capacitor, at one process."""
    process: str
    kind: str
    name: str
    width: float = None

    @property
    def label(self):
        if self.kind == "mim":
            return f"{self.process} {self.name}"
        return f"{self.process} {self.name} w={self.width:g}"

    def probes(self):
        if self.kind == "film":
            return film_probes(catalog.film(self.name), self.width)
        if self.kind == "wire":
            return wire_probe_list(catalog.wire(self.name), self.width)
        if self.kind == "mim":
            return mim_probe_list()
        raise TableError(f"unknown table kind {self.kind!r}")

    def device(self):
        if self.kind == "film":
            return catalog.film(self.name).device
        if self.kind == "wire":
            wire = catalog.wire(self.name)
            return f"{wire.resistor} and {wire.capacitor}"
        return catalog.MIM_DEVICE

    def includes(self):
        return (wire_parameters(),) if self.kind == "wire" else ()

    def row(self, values, index):
        if self.kind == "film":
            return film_row(values, catalog.film(self.name), self.width, index)
        if self.kind == "wire":
            return wire_row(values, catalog.wire(self.name), self.width, index)
        return mim_row(values, index)


def jobs_for(processes, names=None):
    """Every table of the catalog at each process; names narrows to some films, wire layers or the MIM device."""
    jobs = []
    for process in processes:
        for film in catalog.FILMS:
            jobs += [Job(process, "film", film.name, width) for width in film.widths]
        for wire in catalog.WIRES:
            jobs += [Job(process, "wire", wire.layer, width) for width in wire.widths]
        jobs.append(Job(process, "mim", catalog.MIM_DEVICE))
    if names:
        known = {job.name for job in jobs}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise TableError(f"unknown film, wire layer or capacitor: {', '.join(unknown)}; known: {', '.join(sorted(known))}")
        jobs = [job for job in jobs if job.name in names]
    return jobs


def measure(job, temperatures, run_dir, build, header=None, first_from_header=False, on_run=None):
    """Run one session of a job over temperatures and return a Table (not yet written)."""
    if header is None:
        header = write_header(job.process, Path(build).resolve() / "headers")
    text, expect, asked = session_deck(f"toric films: {job.label}", header, job.probes(), temperatures,
                                       first_from_header=first_from_header, extra_includes=job.includes())
    values = runner.run(text, expect, asked, run_dir, build=build, on_run=on_run)
    rows = [job.row(values, index) for index in range(len(temperatures))]
    meta = {"table": job.kind, "process": job.process, "device": job.device(),
            "width_um": "" if job.width is None else f"{job.width:g}",
            "generated_by": f"toric films --process {job.process}", "name": job.name}
    columns = COLUMNS[job.kind]
    return Table(job.kind, meta, [float(t) for t in temperatures],
                 {column: [row[column] for row in rows] for column in columns})


NOTES = {
    "film": [f"strips of {catalog.SQUARES[0]} and {catalog.SQUARES[1]} squares at {catalog.BIAS_V:g} V, read with op; "
             "rs = (R20 - R10) / 10, rend = both ends together",
             f"stray C from the imaginary part of the AC current at {catalog.AC_FREQUENCY / 1e6:g} MHz, "
             "split into per um of drawn length and both ends together"],
    "wire": [f"segments of {catalog.WIRE_LENGTHS[0]:g} and {catalog.WIRE_LENGTHS[1]:g} um; R from op at "
             f"{catalog.BIAS_V:g} V, C from the AC current at {catalog.AC_FREQUENCY / 1e6:g} MHz "
             "with the kit's ngspice/parameters/typical.spice included"],
    "mim": ["plates of " + ", ".join(f"{w:g} x {l:g}" for w, l in catalog.MIM_SIZES) +
            f" um from the AC current at {catalog.AC_FREQUENCY / 1e6:g} MHz; C = c_f_per_um2 * w * l + "
            "c_f_per_um_edge * (w + l) + c_const_f"],
}


def write_job(job, table, folder):
    notes = NOTES[job.kind] + [f"temperatures {catalog.GRID_LOW:g} to {catalog.GRID_HIGH:g} C in 5 C steps and "
                               f"{catalog.REFERENCE:g} C; outside them toric films runs ngspice directly and marks "
                               "the figure as an extrapolation of the models"]
    return write_table(table, table_path(job.process, job.kind, job.name, job.width, folder), notes)


def values_at(job, temperatures, run_dir, build, folder=None):
    """Table rows at temperatures: interpolated inside the grid, from one direct run for those outside it.

    Returns a list of (row, extrapolated). Outside -40 to 125 C a row comes from ngspice at that very
    temperature and is marked as an extrapolation of the models; it is never clamped.
    """
    table = read_expected(job.process, job.kind, job.name, job.width, folder or DATA)
    rows, outside = [], []
    for temperature in temperatures:
        try:
            rows.append((table.at(temperature), False))
        except ExtrapolationError:
            rows.append(None)
            outside.append(float(temperature))
    if outside:
        direct = measure(job, outside, run_dir, build)
        for index in range(len(outside)):
            position = rows.index(None)
            rows[position] = ({column: direct.values[column][index] for column in COLUMNS[job.kind]}, True)
    return rows
