# Liberty reader

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
THRESHOLD_NAMES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class LibertyError(ValueError):
    pass


@dataclass(frozen=True, eq=False)
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def lookup(self, x1, x2):
        # Find the interval on each axis
        row, row_next, fraction_1 = _interval(self.index_1, x1)
        column, column_next, fraction_2 = _interval(self.index_2, x2)

        # Interpolate bilinearly
        values = self.values
        return float(
            (1 - fraction_1) * (1 - fraction_2) * values[row, column]
            + fraction_1 * (1 - fraction_2) * values[row_next, column]
            + (1 - fraction_1) * fraction_2 * values[row, column_next]
            + fraction_1 * fraction_2 * values[row_next, column_next]
        )


def _interval(index, x):
    # Keep an axis of one point constant
    if len(index) == 1:
        return 0, 0, 0.0

    # Take the edge interval outside the index, so the edge extrapolates
    lower = int(np.searchsorted(index, x, side="right")) - 1
    lower = min(max(lower, 0), len(index) - 2)
    fraction = (x - index[lower]) / (index[lower + 1] - index[lower])
    return lower, lower + 1, float(fraction)


@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str | None
    when: str | None
    sdf_cond: str | None
    tables: dict[str, Table] = field(repr=False)
    where: str = field(repr=False)

    def table(self, name):
        if name not in self.tables:
            raise LibertyError(f"{self.where}: no {name} table")
        return self.tables[name]

    @property
    def cell_rise(self):
        return self.table("cell_rise")

    @property
    def cell_fall(self):
        return self.table("cell_fall")

    @property
    def rise_transition(self):
        return self.table("rise_transition")

    @property
    def fall_transition(self):
        return self.table("fall_transition")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    function: str | None
    timings: tuple[Timing, ...]
    max_capacitance: float | None = None
    max_transition: float | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    pins: dict[str, Pin]
    path: Path = field(repr=False)

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self.path}: cell {self.name} has no pin {name}")
        return self.pins[name]

    def timing(self, output, related_pin, when=None):
        matches = [
            timing
            for timing in self.pin(output).timings
            if timing.related_pin == related_pin and timing.when == when
        ]
        if len(matches) != 1:
            raise LibertyError(
                f"{self.path}: cell {self.name} pin {output}: {len(matches)} timing groups "
                f"related to {related_pin} with when {when!r}, expected one"
            )
        return matches[0]


@dataclass(frozen=True)
class Library:
    path: Path
    name: str
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    nom_voltage: float
    nom_temperature: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    cells: dict[str, Cell] = field(repr=False)
    default_max_transition: float | None = None

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]


def read_library(path):
    path = Path(path)

    # Read the file
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from error

    # Parse it; the parser raises assorted exception types
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: not readable as Liberty: {error}") from error
    if library.group_name != "library" or not library.args:
        raise LibertyError(f"{path}: top group is not a named library")

    # Read units and conditions
    where = str(path)
    load_unit = _attribute(library, "capacitive_load_unit", where)
    if (
        not isinstance(load_unit, list)
        or len(load_unit) != 2
        or not _is_number(load_unit[0])
    ):
        raise LibertyError(f"{where}: capacitive_load_unit is {load_unit!r}, not (number, unit)")
    thresholds = {name: _number(library, name, where) for name in THRESHOLD_NAMES}

    # Read templates and cells
    templates = _by_name(library.get_groups("lu_table_template"), "lu_table_template", where)
    cells = {
        name: _cell(group, name, templates, path)
        for name, group in _by_name(library.get_groups("cell"), "cell", where).items()
    }

    return Library(
        path=path,
        name=_text(library.args[0]),
        time_unit=_string(library, "time_unit", where),
        capacitive_load_unit=(float(load_unit[0]), _text(load_unit[1])),
        nom_voltage=_number(library, "nom_voltage", where),
        nom_temperature=_number(library, "nom_temperature", where),
        cells=cells,
        default_max_transition=_number(library, "default_max_transition", where, required=False),
        **thresholds,
    )


def _cell(group, name, templates, path):
    where = f"{path}: cell {name}"
    pins = {
        pin_name: _pin(pin_group, pin_name, templates, f"{where} pin {pin_name}")
        for pin_name, pin_group in _by_name(group.get_groups("pin"), "pin", where).items()
    }
    return Cell(name=name, area=_number(group, "area", where), pins=pins, path=path)


def _pin(group, name, templates, where):
    timings = tuple(
        _timing(timing_group, templates, where) for timing_group in group.get_groups("timing")
    )
    return Pin(
        name=name,
        direction=_string(group, "direction", where),
        capacitance=_number(group, "capacitance", where, required=False),
        rise_capacitance=_number(group, "rise_capacitance", where, required=False),
        fall_capacitance=_number(group, "fall_capacitance", where, required=False),
        function=_string(group, "function", where, required=False),
        timings=timings,
        max_capacitance=_number(group, "max_capacitance", where, required=False),
        max_transition=_number(group, "max_transition", where, required=False),
    )


def _timing(group, templates, where):
    related_pin = _string(group, "related_pin", f"{where} timing")
    where = f"{where} timing from {related_pin}"

    # Read the delay and transition tables present
    tables = {}
    for name in TABLE_NAMES:
        table_groups = group.get_groups(name)
        if len(table_groups) > 1:
            raise LibertyError(f"{where}: {len(table_groups)} {name} tables")
        if table_groups:
            tables[name] = _table(table_groups[0], templates, f"{where} table {name}")

    return Timing(
        related_pin=related_pin,
        timing_sense=_string(group, "timing_sense", where, required=False),
        timing_type=_string(group, "timing_type", where, required=False),
        when=_string(group, "when", where, required=False),
        sdf_cond=_string(group, "sdf_cond", where, required=False),
        tables=tables,
        where=where,
    )


def _table(group, templates, where):
    # Find the template
    template = None
    if group.args:
        template_name = _text(group.args[0])
        if template_name not in templates:
            raise LibertyError(f"{where}: no lu_table_template {template_name}")
        template = templates[template_name]

    # Take each index from the table, else from its template
    indexes = []
    for key in ("index_1", "index_2"):
        source = group if key in group else template
        if source is None or key not in source:
            raise LibertyError(f"{where}: no {key} in the table or its template")
        index = np.array(
            [number for item in _items(source, key, where) for number in _numbers(item, key, where)]
        )
        if np.any(np.diff(index) <= 0):
            raise LibertyError(f"{where}: {key} {index.tolist()} is not strictly increasing")
        indexes.append(index)

    # Read one row per index_1 point
    rows = [_numbers(item, "values", where) for item in _items(group, "values", where)]
    if len(rows) != len(indexes[0]):
        raise LibertyError(
            f"{where}: values have {len(rows)} rows, index_1 has {len(indexes[0])} points"
        )
    for number, row in enumerate(rows, start=1):
        if len(row) != len(indexes[1]):
            raise LibertyError(
                f"{where}: values row {number} has {len(row)} numbers, "
                f"index_2 has {len(indexes[1])} points"
            )

    return Table(index_1=indexes[0], index_2=indexes[1], values=np.array(rows))


def _numbers(item, key, where):
    # Split one quoted list, where a backslash only continues the line
    if not isinstance(item, EscapedString):
        raise LibertyError(f"{where}: {key} item {item!r} is not a quoted list of numbers")
    numbers = []
    for word in item.value.replace("\\", " ").split(","):
        try:
            number = float(word)
        except ValueError:
            raise LibertyError(f"{where}: {key} entry {word.strip()!r} is not a number") from None
        if not math.isfinite(number):
            raise LibertyError(f"{where}: {key} entry {word.strip()!r} is not finite")
        numbers.append(number)
    return numbers


def _by_name(groups, kind, where):
    # Index groups by name, refusing duplicates
    named = {}
    for group in groups:
        if not group.args:
            raise LibertyError(f"{where}: {kind} group without a name")
        name = _text(group.args[0])
        if name in named:
            raise LibertyError(f"{where}: {kind} {name} given twice")
        named[name] = group
    return named


def _attribute(group, key, where, required=True):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise LibertyError(f"{where}: {key} given {len(values)} times")
    if not values:
        if required:
            raise LibertyError(f"{where}: no {key}")
        return None
    return values[0]


def _items(group, key, where):
    # Accept a simple attribute as a list of one
    value = _attribute(group, key, where)
    return value if isinstance(value, list) else [value]


def _string(group, key, where, required=True):
    value = _attribute(group, key, where, required)
    if value is None:
        return None
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return _text(value)


def _number(group, key, where, required=True):
    value = _attribute(group, key, where, required)
    if value is None:
        return None
    if not _is_number(value):
        raise LibertyError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def _is_number(value):
    return (
        isinstance(value, (int, float))
        and not isinstance(value, bool)
        and math.isfinite(value)
    )


def _text(value):
    # Unwrap quoted strings
    if isinstance(value, EscapedString):
        return value.value
    return str(value)
