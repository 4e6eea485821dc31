# Stage delay at one corner

import functools
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from toric.films.table import DATA
from toric.kit import ROOT
from toric.liberty import functions
from toric.liberty.arcs import SideState
from toric.net import build
from toric.net.network import NetError
from toric.spice import runner
from toric.stage import ceff, integrate, moments, pimodel, twopole
from toric.stage.driver import NS, PF
from toric.stage.models import models_at

LIBS = ROOT / "libs"
LN4 = math.log(4.0)


@dataclass
class Figure:
    """Delay and slew of one sink by one method, in s."""
    delay: float
    slew: float
    method: str = ""


@dataclass
class SinkRow:
    node: str
    cell: str
    pin: str
    edge: str               # the edge that the sink sees
    toric: Figure
    two_pole: Figure
    d2m: Figure
    elmore: Figure
    flags: list = field(default_factory=list)


@dataclass
class StageResult:
    stage: object
    corner: object
    temperature: float
    arc: object
    network: object
    pi: object
    ceff: float
    ceff_steps: int
    source: object
    driver: Figure          # Liberty delay and slew at Ceff
    rows: list
    total_capacitance: float
    flags: list
    seconds: float

    stop_time: float = 0.0  # s, the reference's transient, from the Liberty delay and the Elmore delays alone
    models: object = None   # models.Models that gave the driver and sink tables
    models_label: str = ""
    models_weights: str = ""
    extrapolated: bool = False


def side_when(stage):
    """The when string of the stage's side states, as the Liberty writes it, None for the unconditional group."""
    if not stage.sides:
        return None
    try:
        output, text = functions.function_of(stage.driver)
    except functions.FunctionError as error:
        raise NetError(f"{stage.path}: {error}") from None

    # Take the function's pin order, as every written when does, whatever order the stage file gives
    order = [pin for pin in functions.parse(text).pins if pin in stage.sides]
    unknown = sorted(set(stage.sides) - set(order))
    if unknown:
        raise NetError(f"{stage.path}: {stage.driver} has no side input {', '.join(unknown)}")
    return SideState(stage.input_pin, output, {pin: bool(stage.sides[pin]) for pin in order}, None).when


@functools.lru_cache(maxsize=8)
def direct_films(process, folder):
    """One DirectFilms per process and build folder, so that stages share their film runs."""
    return build.DirectFilms(process, folder)


def compute(stage, corner, libs=LIBS, tables=DATA, models=None, build_folder=None):
    """Toric's delay and slew at every sink of a stage, with the two-pole, D2M and Elmore figures beside them.

    The stage runs at corner.temp, which may differ from the listed corner's own; models_at decides
    which corners' tables it takes, unless models are given. Outside the film tables' temperatures the
    film values come from direct ngspice runs in build_folder.
    """
    started = time.monotonic()
    models = models or models_at(corner, Path(libs))
    arc = models.driver_arc(stage.driver, stage.input_pin, stage.input_edge, when=side_when(stage))
    slew = stage.slew_ns * NS
    arc.check(slew, arc.load_range[0], str(stage.path))

    # Linear network with the sinks at their Liberty capacitance of the edge
    direct = None
    if build.outside_grid(corner.temp):
        direct = direct_films(corner.process, Path(build_folder or runner.BUILD))
    network = build.stage_network(stage, corner.process, models, corner.temp, arc.output_edge, libs, tables, direct)

    # Moments, pi model and Ceff
    found = moments.moments(network)
    pi = pimodel.pi_model(found.y1, found.y2, found.y3)
    effective = ceff.effective_capacitance(arc, slew, pi, network, str(stage.path))
    driver_delay = arc.delay(slew, effective.ceff, str(stage.path))
    driver_slew = arc.slew(slew, effective.ceff, str(stage.path))

    # Waveforms of the whole net behind the fitted source
    indices = {sink.node: network.index(sink.node) for sink in stage.sinks}
    waves = integrate.sink_waveforms(network, effective.source, list(indices.values()))

    # One row per sink
    rows = []
    for sink in stage.sinks:
        index = indices[sink.node]
        m1, m2, m3 = (float(found.m[order][index]) for order in range(3))
        delay, sink_slew = waves.sinks[index]
        pole_delay, pole_slew, method = twopole.two_pole(m1, m2, m3, driver_delay, driver_slew)
        spread = math.sqrt(max(2.0 * m2 - m1 * m1, 0.0))
        rows.append(SinkRow(
            node=sink.node, cell=sink.cell, pin=sink.pin, edge=arc.output_edge,
            toric=Figure(delay, sink_slew, "integrated"),
            two_pole=Figure(pole_delay, pole_slew, method),
            d2m=Figure(driver_delay + moments.d2m(m1, m2), twopole.peri_slew(driver_slew, LN4 * spread), "d2m"),
            elmore=Figure(driver_delay + moments.elmore(m1), twopole.peri_slew(driver_slew, LN4 * moments.elmore(m1)),
                          "elmore")))

    # Give the reference a window from the tables and moments alone, so it does not move with the method
    whole = min(found.y1, arc.load_range[1])
    latest = max(moments.elmore(float(found.m[0][index])) for index in indices.values())
    stop_time = slew / 0.6 + 3.0 * (arc.delay(slew, whole) + arc.slew(slew, whole)) + 5.0 * latest

    # Flags as OpenSTA raises them
    flags = []
    total = found.y1
    if total > arc.max_capacitance:
        flags.append(f"max_capacitance {total / PF:.5g} > {arc.max_capacitance / PF:.5g} pF")
    for row in rows:
        limit = models.max_transition(row.cell, row.pin) * NS
        if row.toric.slew > limit:
            row.flags.append(f"max_transition {row.toric.slew / NS:.4g} > {limit / NS:.4g} ns")

    return StageResult(stage=stage, corner=corner, temperature=corner.temp, arc=arc, network=network, pi=pi,
                       ceff=effective.ceff, ceff_steps=effective.steps, source=effective.source,
                       driver=Figure(driver_delay, driver_slew, "liberty at ceff"), rows=rows,
                       total_capacitance=total, flags=flags, seconds=time.monotonic() - started,
                       stop_time=stop_time, models=models, models_label=models.label_of(stage.driver),
                       models_weights=models.weights_of(stage.driver),
                       extrapolated=models.extrapolated)
