# Linear RC network of a net at one temperature

import functools
import math
import numbers
from pathlib import Path

from toric.corners import WideBracket, one_corner
from toric.films import catalog
from toric.films.table import DATA, TableError, film_strip, load_tables, mim_plate
from toric.net.netfile import FILMS_BY_DEVICE, WIDTH_TOLERANCE
from toric.net.network import GROUND, NetError, Network

RESISTORS = ("film", "wire")
EDGES = ("rise", "fall")


@functools.lru_cache(maxsize=None)
def cached_tables(process, folder):
    return load_tables(process, Path(folder))


def tables_for(process, folder, where):
    """Every table of a process, loaded once per process and folder."""
    try:
        return cached_tables(process, str(Path(folder).resolve()))
    except TableError as error:
        raise NetError(f"{where}: no film tables for process {process!r}: {error}") from error


def check_temperature(temperature, where, direct=None):
    if isinstance(temperature, bool) or not isinstance(temperature, numbers.Real) or not math.isfinite(temperature):
        raise NetError(f"{where}: temperature {temperature!r} is not a number")
    if not catalog.GRID_LOW <= temperature <= catalog.GRID_HIGH and direct is None:
        raise NetError(f"{where}: {temperature:g} °C is outside {catalog.GRID_LOW:g} to {catalog.GRID_HIGH:g} °C, "
                       "where the film tables end; a net is never built at a clamped temperature, and values there "
                       "come only from a direct run, which needs a build folder")
    return float(temperature)


def outside_grid(temperature):
    return not catalog.GRID_LOW <= temperature <= catalog.GRID_HIGH


class DirectFilms:
    """Film, wire and MIM rows from a direct ngspice run, for a net outside the tables' temperatures.

    One session per table and temperature, as toric films --temp runs it; every row is an extrapolation of
    the models."""

    def __init__(self, process, build):
        self.process = process
        self.build = Path(build)
        self.rows = {}
        self.runs = 0

    def row(self, key, temperature, where):
        from toric.films.measure import Job, measure
        from toric.spice import runner

        if (key, temperature) not in self.rows:
            kind, name, width = key
            job = Job(self.process, kind, name, width)
            try:
                table = measure(job, [temperature], self.build / "runs" / "films", self.build,
                                on_run=self.count)
            except runner.SpiceError as error:
                raise NetError(f"{where}: direct run of {job.label} at {temperature:g} °C failed: {error}") from error
            self.rows[(key, temperature)] = table.at(temperature)
        return self.rows[(key, temperature)]

    def count(self):
        self.runs += 1


def node_order(net):
    """The driver node, the sink nodes and then every other node as it first appears."""
    nodes = list(net.ports)
    for element in net.elements:
        for node in element.nodes[:2]:
            if node != GROUND and node not in nodes:
                nodes.append(node)
    return nodes


def check_paths(net):
    """Fail on the first node with no DC path through resistors to the driver node."""
    neighbours = {}
    for element in net.elements:
        if element.kind in RESISTORS:
            first, second = element.nodes[:2]
            neighbours.setdefault(first, set()).add(second)
            neighbours.setdefault(second, set()).add(first)

    # Walk the resistors from the driver node
    reached = {net.driver_node}
    pending = [net.driver_node]
    while pending:
        for node in neighbours.get(pending.pop(), ()):
            if node not in reached:
                reached.add(node)
                pending.append(node)

    for node in node_order(net):
        if node not in reached:
            element = next(element for element in net.elements if node in element.nodes[:2])
            raise NetError(f"{element.where}: node {node} has no DC path through resistors to the driver "
                           f"node {net.driver_node}")


def table_width(element):
    film = FILMS_BY_DEVICE[element.device]
    for width in film.widths:
        if abs(element.width - width) <= WIDTH_TOLERANCE:
            return film, width
    raise NetError(f"{element.where}: w={element.width:g} is not a width of the {element.device} table")


def row_at(tables, key, temperature, where):
    try:
        return tables[key].at(temperature)
    except (KeyError, TableError) as error:
        raise NetError(f"{where}: no table value of {key} at {temperature:g} °C: {error}") from error


def build_network(net, process, temperature, tables=DATA, direct=None):
    """The linear RC network of a NetFile at a temperature in °C, from the film tables of a process.

    Outside the tables' temperatures the rows come from direct, a DirectFilms of the same process."""
    temperature = check_temperature(temperature, net.path, direct)
    loaded = tables_for(process, tables, net.path)
    if outside_grid(temperature):
        if direct.process != process:
            raise NetError(f"{net.path}: direct film runs of process {direct.process} for a net of {process}")
        row_of = direct.row
    else:
        row_of = lambda key, temperature, where: row_at(loaded, key, temperature, where)
    check_paths(net)
    nodes = node_order(net)
    index = {node: position for position, node in enumerate(nodes)}
    index[GROUND] = None
    network = Network(net.name, nodes, temperature=temperature,
                      sink_nodes={node: index[node] for node in net.ports[1:]})

    for element in net.elements:
        first, second = (index[node] for node in element.nodes[:2])

        # Stamp a film or wire strip with half its stray capacitance at each end
        if element.kind in RESISTORS:
            film, width = table_width(element)
            row = row_of(("film", film.name, width), temperature, element.where)
            resistance, stray = film_strip(row, element.length / element.width, element.width)
            if not resistance > 0 or stray < 0:
                raise NetError(f"{element.where}: the {film.name} table gives {resistance!r} ohm and {stray!r} F "
                               f"at {temperature:g} °C")
            network.resistors.append((first, second, resistance))
            if stray > 0:
                network.capacitors += [(first, None, stray / 2), (second, None, stray / 2)]
            continue

        # Stamp a MIM plate or a plain capacitor
        if element.kind == "mim":
            row = row_of(("mim", catalog.MIM_DEVICE, None), temperature, element.where)
            farads = mim_plate(row, element.width, element.length)
            if not farads > 0:
                raise NetError(f"{element.where}: the MIM table gives {farads!r} F at {temperature:g} °C")
        else:
            farads = element.value
        if first is None:
            first, second = second, first
        network.capacitors.append((first, second, farads))
    return network


def sink_capacitances(stage, models, edge, libs):
    """Each sink node's pin capacitance in F for the edge on the net (the driver's output edge).

    models is a corners.Choice, or the name of a corner whose own files are read from libs.
    """
    if edge not in EDGES:
        raise NetError(f"{stage.path}: edge {edge!r} is neither rise nor fall")
    if isinstance(models, str):
        models = one_corner(models, libs)
    found = {}
    for sink in stage.sinks:
        try:
            farads = models.pin_capacitance(sink.cell, sink.pin, edge)
        except WideBracket:
            raise
        except NetError as error:
            raise NetError(f"{stage.path}: sink {sink.node} ({sink.cell}/{sink.pin}): {error}") from error
        if not math.isfinite(farads) or farads <= 0:
            raise NetError(f"{stage.path}: sink {sink.node} ({sink.cell}/{sink.pin}) has a {edge}_capacitance "
                           f"of {farads!r} F from {models.label}")
        found[sink.node] = farads
    return found


def stage_network(stage, process, models, temperature, edge, libs, tables=DATA, direct=None):
    """The stage's net at a temperature with each sink pin's capacitance for the edge on the net.

    models is a corners.Choice, or the name of a corner whose own files are read from libs.
    """
    network = build_network(stage.net, process, temperature, tables, direct)
    return network.with_sink_loads(sink_capacitances(stage, models, edge, libs))
