# The driver's arc as its Liberty gives it, in seconds and farads

import functools
from dataclasses import dataclass, replace
from pathlib import Path

from toric.corners import library, max_transition
from toric.liberty.reader import LibertyError
from toric.net.network import NetError

NS = 1e-9
PF = 1e-12


class OutOfTable(NetError):
    """An input slew or a load outside the driver's table; never extrapolated."""


@dataclass(frozen=True)
class DriverArc:
    """One input edge of one timing group, with lookups in s and F that refuse to leave the table."""
    cell: str
    pin: str
    output: str
    input_edge: str
    output_edge: str
    delay_table: object      # Liberty table in ns over (ns, pF)
    slew_table: object
    vdd: float
    max_capacitance: float   # F
    max_transition: float    # s
    when: str = None
    drive: object = None     # the driver model: source.SurfaceDrive, or inner.InnerModel for a cell with an inner stage
    fit: object = None       # the source's fit: fitting.FamilyFit, GridFit or WeightedFit

    @property
    def slew_range(self):
        return self.delay_table.index_1[0] * NS, self.delay_table.index_1[-1] * NS

    @property
    def load_range(self):
        return self.delay_table.index_2[0] * PF, self.delay_table.index_2[-1] * PF

    def check(self, slew, load, what="stage"):
        # compare in the table's own units, so that its first and last index pass exactly
        slew_ns, load_pf = slew / NS, load / PF
        index_1, index_2 = self.delay_table.index_1, self.delay_table.index_2
        if not index_1[0] <= round(slew_ns, 12) <= index_1[-1]:
            raise OutOfTable(f"{what}: input slew {slew_ns:.6g} ns is outside the table of {self.cell} "
                             f"{self.pin} ({index_1[0]:g} to {index_1[-1]:g} ns)")
        if not index_2[0] <= round(load_pf, 12) <= index_2[-1]:
            raise OutOfTable(f"{what}: load {load_pf:.6g} pF is outside the table of {self.cell} "
                             f"{self.pin} ({index_2[0]:g} to {index_2[-1]:g} pF)")

    def delay(self, slew, load, what="stage"):
        """Liberty delay in s at an input slew in s and a load in F."""
        self.check(slew, load, what)
        return self.delay_table.lookup(slew / NS, load / PF) * NS

    def slew(self, slew, load, what="stage"):
        """Liberty output slew (20 % to 80 %) in s."""
        self.check(slew, load, what)
        return self.slew_table.lookup(slew / NS, load / PF) * NS


def output_edge(timing_sense, input_edge):
    if timing_sense == "positive_unate":
        return input_edge
    if timing_sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    raise NetError(f"timing sense {timing_sense!r} needs a side state to fix the output edge")


def driver_arc(library_path, cell, pin, input_edge, when=None, vdd=None, with_drive=True, with_fit=True):
    """The arc of cell from pin for one input edge, from one Liberty file, with the driver model and the
    source's fit beside it unless with_drive or with_fit is False."""
    if input_edge not in ("rise", "fall"):
        raise NetError(f"input edge {input_edge!r} is neither rise nor fall")
    try:
        parsed = library(library_path)
        liberty_cell = parsed.cell(cell)
        outputs = [p for p in liberty_cell.pins.values() if p.direction == "output"]
        if len(outputs) != 1:
            raise NetError(f"{library_path}: {cell} has {len(outputs)} outputs, expected one")
        output = outputs[0]
        timing = liberty_cell.timing(output.name, pin, when)
        edge = output_edge(timing.timing_sense, input_edge)
        if output.max_capacitance is None:
            raise NetError(f"{library_path}: {cell} pin {output.name} has no max_capacitance")
        drive = None
        if with_drive:
            drive = model_of(library_path, cell, pin, when, input_edge, edge)
        arc = DriverArc(
            cell=cell, pin=pin, output=output.name, input_edge=input_edge, output_edge=edge,
            delay_table=timing.table(f"cell_{edge}"), slew_table=timing.table(f"{edge}_transition"),
            vdd=vdd if vdd is not None else parsed.nom_voltage,
            max_capacitance=output.max_capacitance * PF,
            max_transition=max_transition(library_path, cell, output.name) * NS, when=when, drive=drive)
        if with_drive and with_fit:
            from toric.stage.fitfile import fit_of

            arc = replace(arc, fit=fit_of(library_path, arc))
        return arc
    except LibertyError as error:
        raise NetError(str(error)) from error


def drive_path(library_path):
    """The drive surfaces that toric characterize writes beside a Liberty file."""
    from toric.liberty.drive import SUFFIX

    path = Path(library_path)
    return path.with_name(path.stem + SUFFIX)


def model_of(library_path, cell, pin, when, input_edge, output_edge):
    """The driver model of an arc: the inner stage's where the cell has one, else the whole cell's surface."""
    from toric.stage import inner

    if inner.node_of(cell) is not None:
        return inner.model_of(library_path, cell, pin, when, input_edge, output_edge)
    return drive_of(library_path, pin, when, input_edge, output_edge)


def drive_of(library_path, pin, when, input_edge, output_edge):
    """The driver's own output current surface for one state, driven from its input, as the source's element."""
    path = drive_path(library_path)
    try:
        info = path.stat()
    except OSError as error:
        raise NetError(f"{path}: no drive surface of {pin}: {error}") from error
    return _drive(str(path.resolve()), (info.st_mtime_ns, info.st_size), pin, when, input_edge, output_edge)


@functools.lru_cache(maxsize=64)
def _drive(path, stamp, pin, when, input_edge, output_edge):
    # Keep one object per file, state and edge, so that every arc of it shares one model
    from toric.liberty import drive as drive_module
    from toric.stage.source import SurfaceDrive

    try:
        surface = drive_module.pick(drive_file(path, stamp), pin, when, path)
    except (OSError, ValueError) as error:
        raise NetError(f"{path}: no drive surface of {pin}: {error}") from error
    return SurfaceDrive(surface, input_edge, output_edge)


@functools.lru_cache(maxsize=64)
def drive_file(path, stamp):
    """Every surface of a drive file, read once for as long as the file is unchanged."""
    from toric.liberty import drive as drive_module

    return drive_module.read_drive(Path(path))
