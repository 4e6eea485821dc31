# Driver and sink models at a temperature

import functools
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from toric import corners as choice
from toric.corners import LIBS, Choice
from toric.liberty import drive as drive_module
from toric.liberty.reader import Table
from toric.net.network import NetError
from toric.stage import driver
from toric.stage.fitting import WeightedFit


@dataclass(frozen=True)
class Models(Choice):
    """The Liberty and drive files that a stage at one corner and temperature takes, with their weights,
    and the driver's arc built from them."""

    def driver_arc(self, cell, pin, input_edge, when=None):
        """The arc of a driver, as driver.driver_arc gives it, with tables and drive surface weighted."""
        paths = self.paths(cell)
        if len(paths) == 1:
            return driver.driver_arc(paths[0], cell, pin, input_edge, when=when, vdd=self.corner.vdd)

        # Take each corner's tables, model and fit; the models are weighted below
        arcs = [driver.driver_arc(path, cell, pin, input_edge, when=when, vdd=self.corner.vdd) for path in paths]

        # Check that the arcs line up
        first = arcs[0]
        for path, arc in zip(paths[1:], arcs[1:]):
            pair = f"{paths[0]} and {path}"
            if (arc.output, arc.output_edge) != (first.output, first.output_edge):
                raise NetError(f"{pair}: {cell} {pin} {input_edge} drives {first.output} {first.output_edge} in one "
                               f"and {arc.output} {arc.output_edge} in the other")
            for name, unit, scale in (("max_capacitance", "pF", driver.PF), ("max_transition", "ns", driver.NS)):
                mine, theirs = getattr(first, name), getattr(arc, name)
                if mine != theirs:
                    raise NetError(f"{pair}: {cell} pin {first.output} {name} differs ({mine / scale:.6g} against "
                                   f"{theirs / scale:.6g} {unit}); tables are weighted in temperature only under "
                                   f"one limit")
            for kind in ("delay_table", "slew_table"):
                same_grid(getattr(first, kind), getattr(arc, kind), f"{pair}: {cell} {pin} {input_edge} {kind}")

        # Weight the tables, the drive surface and the source's fits
        weights = tuple(weight for _, weight in self.parts_of(cell))
        return replace(first, delay_table=weighted_table([arc.delay_table for arc in arcs], weights),
                       slew_table=weighted_table([arc.slew_table for arc in arcs], weights),
                       drive=self.drive(paths, weights, cell, pin, when, input_edge, first.output_edge),
                       fit=WeightedFit(tuple(zip(weights, (arc.fit for arc in arcs)))))

    def drive(self, paths, weights, cell, pin, when, input_edge, output_edge):
        from toric.stage import inner

        if inner.node_of(cell) is not None:
            models = [inner.model_of(path, cell, pin, when, input_edge, output_edge) for path in paths]
            return blended_inner(tuple(models), weights, f"{cell} {pin} {input_edge} at {self.label_of(cell)}")
        stamps = []
        for path in paths:
            surface_path = driver.drive_path(path)
            try:
                info = surface_path.stat()
            except OSError as error:
                raise NetError(f"{surface_path}: no drive surface of {pin}: {error}") from error
            stamps.append((str(surface_path.resolve()), info.st_mtime_ns, info.st_size))
        return blended_drive(tuple(stamps), weights, cell, pin, when, input_edge, output_edge)


def same_grid(first, second, what):
    for name in ("index_1", "index_2"):
        mine, theirs = getattr(first, name), getattr(second, name)
        if not np.array_equal(mine, theirs):
            raise NetError(f"{what} {name} differs ({mine.tolist()} against {theirs.tolist()}); tables are weighted in "
                           f"temperature point by point, so every corner must have the same grid")


def weighted_table(tables, weights):
    values = sum(weight * table.values for table, weight in zip(tables, weights))
    return Table(index_1=tables[0].index_1, index_2=tables[0].index_2, values=values)


def weighted_surface(surfaces, weights, where):
    first = surfaces[0]
    for path, surface in zip(where[1:], surfaces[1:]):
        pair = f"{where[0]} and {path}"
        if surface.vdd != first.vdd or surface.levels != first.levels:
            raise NetError(f"{pair}: {drive_module.describe(first.pin, first.when)} levels differ "
                           f"({first.levels} at {first.vdd:g} V against {surface.levels} at {surface.vdd:g} V)")
    currents = sum(weight * surface.currents for surface, weight in zip(surfaces, weights))
    return drive_module.Surface(first.pin, first.when, first.vdd, first.levels, currents)


@functools.lru_cache(maxsize=64)
def blended_drive(stamps, weights, cell, pin, when, input_edge, output_edge):
    """The weighted drive surface of one state, or of the weakest state after weighting where when is None.

    One object per files, weights, state and edge, so that later stages share it. Each file is read through
    the drive files that driver.driver_arc has already read for the same corners.
    """
    from toric.stage.source import SurfaceDrive

    # Read every state of the pin at every corner
    paths = [Path(path) for path, _, _ in stamps]
    try:
        read = [driver.drive_file(path, (mtime, size)) for path, mtime, size in stamps]
    except (OSError, ValueError) as error:
        raise NetError(f"no drive surface of {cell} {pin}: {error}") from error
    try:
        keys = drive_module.state_keys(read[0], pin, when, paths[0])
    except drive_module.DriveError as error:
        raise NetError(str(error)) from error
    for path, surfaces in zip(paths[1:], read[1:]):
        missing = [key for key in keys if key not in surfaces]
        if missing:
            raise NetError(f"{paths[0]} and {path}: {drive_module.describe(*missing[0])} is in the first only")

    # Weight each state, then take the weakest as drive.drive_surface does
    blended = [weighted_surface([surfaces[key] for surfaces in read], weights, paths) for key in keys]
    surface = blended[drive_module.weakest(blended)]
    try:
        drive_module.check_surface(surface, drive_module.rising_index(surface),
                                   lambda i, j: f"{cell} {drive_module.describe(surface.pin, surface.when)} weighted "
                                                f"from {' and '.join(map(str, paths))}, "
                                                f"{drive_module.point(surface.levels[i], surface.levels[j])}")
    except drive_module.DriveError as error:
        raise NetError(str(error)) from error
    return SurfaceDrive(surface, input_edge, output_edge)


@functools.lru_cache(maxsize=64)
def blended_inner(models, weights, where):
    """The weighted inner model of one arc, one object per models and weights, so that later stages share it."""
    from toric.stage import inner

    return inner.weighted(list(models), list(weights), where)


def models_at(corner, libs=LIBS, corners=None):
    """The models of a stage at a corner, whose temp may differ from the listed corner's own."""
    parts, extrapolated, found = choice.choose(corner, corners)
    return Models(corner=corner, libs=Path(libs), parts=parts, extrapolated=extrapolated, ladder=found)
