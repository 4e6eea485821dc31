# Stage results against the ngspice references

from dataclasses import dataclass

from toric.net.network import NetError
from toric.stage import reference
from toric.stage.compare import error, floor_seconds, worst


@dataclass
class Checked:
    """One sink's references and Toric's errors against them."""
    stage: str
    node: str
    edge: str
    gate: tuple             # ngspice delay and slew with sink capacitors, s
    cells: tuple = None     # ngspice delay and slew with the real sink cells, s


def run(results, corner, header, pool, build_folder, modes=("caps", "cells"), temperature_from_header=False):
    """Run the references of stage results; returns ({mode: {stage: {node: (delay, slew)}}}, {mode: runs})."""
    stages = [result.stage for result in results]
    stops = {result.stage.name: result.stop_time for result in results}
    if not temperature_from_header:
        for result in results:
            if result.temperature != corner.temp:
                raise NetError(f"{result.stage.path}: computed at {result.temperature:g} C, while the reference "
                               f"would run at {corner.temp:g} C")

    # Load the reference with the sink capacitances that Toric used, weighted in temperature as its tables
    caps = {result.stage.name: result.network.sink_loads for result in results}
    values, runs = {}, {}
    for mode in modes:
        values[mode], runs[mode] = reference.run_references(
            stages, caps, stops, corner, header, pool, build_folder, mode=mode,
            temperature_from_header=temperature_from_header)
    return values, runs


METHODS = ("toric", "two_pole", "d2m", "elmore")


def errors(results, values, method="toric", mode="caps"):
    """Delay and slew errors of one method against one reference, one pair per sink."""
    delays, slews = [], []
    for result in results:
        measured = values[mode][result.stage.name]
        for row in result.rows:
            figure = getattr(row, method)
            reference_delay, reference_slew = measured[row.node]
            label = f"{result.stage.name} {row.node} ({result.stage.driver} {result.stage.input_pin} {result.stage.input_edge}, sink {row.edge})"
            delays.append(error(figure.delay, reference_delay, label, signed=True))
            slews.append(error(figure.slew, reference_slew, label))
    return delays, slews


def figures(results, values, floor=None):
    """stage_delay_error_pct and stage_slew_error_pct with the error that gave each."""
    floor = floor_seconds() if floor is None else floor
    delays, slews = errors(results, values)
    return worst(delays, floor), worst(slews, floor)
