# Corner choice: which corners' files a stage takes at a temperature, and their weights

import bisect
import functools
import math
from dataclasses import dataclass, replace
from pathlib import Path

from toric import kit
from toric.liberty.reader import LibertyError, read_library
from toric.net.network import NetError

LIBS = kit.ROOT / "libs"
PF = 1e-12

# Supplies closer than this, in V, are the same supply
VDD_TOLERANCE = 1e-9
# Only this process has corners at more than one temperature, so only its tables are interpolated
LADDER_PROCESS = "tt"
# Widest interval in C that a cell's tables are interpolated over: the ladder's widest, so that a cell whose
# file is missing at a ladder corner is a miss there, never a wider interpolation
MAX_BRACKET = 25.0
# Name of the sign-off configuration, the first field of its pending keys
CONFIGURATION = "toric"


class WideBracket(NetError):
    """A cell whose tables at a temperature would span more than MAX_BRACKET, because corners were left out.

    keys are the pending rows under which those corners stand for the cell."""

    def __init__(self, cell, temperature, corners, text):
        self.cell = cell
        self.temperature = temperature
        self.corners = tuple(each.name for each in corners)
        self.keys = tuple(f"{CONFIGURATION}:liberty:{cell}/{name}/present" for name in self.corners)
        super().__init__(f"{cell} at {temperature:g} C: {text}; the stage is a miss under {', '.join(self.keys)}")


def weights_text(parts):
    return ", ".join(f"{name} {weight:.6g}" for name, weight in parts)


def past_names(corners):
    return " and ".join(each.name for each in corners)


@dataclass(frozen=True)
class Choice:
    """The corners whose files a stage at one corner and temperature takes, with their weights.

    parts holds (corner name, weight) pairs whose weights sum to one: one pair at a corner's own
    temperature, two tt corners otherwise. Outside the tt corners' temperatures the nearest pair is
    extended linearly and extrapolated is set. ladder holds the corners of the process and supply that
    parts were chosen from, coolest first, and is empty where no other temperature is allowed; a cell
    whose file is missing at one of them takes its own pair among the corners that it has (parts_of).
    """
    corner: kit.Corner
    libs: Path
    parts: tuple
    extrapolated: bool = False
    ladder: tuple = ()

    @property
    def names(self):
        return tuple(name for name, _ in self.parts)

    @property
    def label(self):
        if self.corner.temp is None:
            return self.parts[0][0]
        temperature = f"{self.corner.temp:g} C"
        if len(self.parts) == 1:
            return f"{self.parts[0][0]} at {temperature}"
        names = " and ".join(self.names)
        if self.extrapolated:
            return f"{names} extrapolated to {temperature}, an EXTRAPOLATION of the models"
        return f"{names} interpolated at {temperature}"

    @property
    def weights_text(self):
        return weights_text(self.parts)

    def label_of(self, cell):
        """The label of the corners that one cell's tables come from."""
        parts = self.parts_of(cell)
        if parts == self.parts:
            return self.label
        return replace(self, parts=parts).label

    def weights_of(self, cell):
        return weights_text(self.parts_of(cell))

    def parts_of(self, cell):
        """(corner name, weight) pairs of one cell, chosen among the ladder corners whose file it has.

        Raises WideBracket where a corner left out for the cell would make the pair span more than
        MAX_BRACKET, since tables are never interpolated over a wider interval."""
        if not self.ladder:
            return self.parts
        present = [each for each in self.ladder if (self.libs / each.name / f"{cell}.lib").is_file()]
        missing = [each for each in self.ladder if each not in present]
        # Leave a cell with no file at any corner to the reader, which names the file it lacks
        if not missing or not present:
            return self.parts
        temperature = self.corner.temp
        on = [each for each in present if each.temp == temperature]
        if on:
            return ((on[0].name, 1.0),)

        # Past the cell's own corners, a corner left out beyond them leaves nothing to bracket the temperature
        past = []
        if temperature < present[0].temp:
            past = [each for each in missing if each.temp < present[0].temp]
        elif temperature > present[-1].temp:
            past = [each for each in missing if each.temp > present[-1].temp]
        if past:
            raise WideBracket(cell, temperature, past, f"{cell} has no file at {past_names(past)}, "
                                                        f"so nothing brackets {temperature:g} C")
        if len(present) < 2:
            raise NetError(f"{cell} at {temperature:g} C: only {len(present)} {LADDER_PROCESS} corner has its "
                           f"file, and interpolation in temperature needs two")
        low, high = nearest_pair(temperature, present)
        span = high.temp - low.temp
        if span > MAX_BRACKET:
            gap = [each for each in missing if low.temp < each.temp < high.temp]
            raise WideBracket(cell, temperature, gap,
                              f"{cell} has no file at {past_names(gap)}, so its tables at {temperature:g} C would be "
                              f"interpolated between {low.name} and {high.name}, {span:g} C apart, more than "
                              f"{MAX_BRACKET:g} C")
        return pair_weights(low, high, temperature)

    def paths(self, cell):
        """The Liberty file of a cell at every corner used, in the order of its parts."""
        parts = self.parts_of(cell)
        found = []
        for name, _ in parts:
            try:
                found.append(liberty_path(name, cell, self.libs))
            except NetError as error:
                if len(parts) == 1:
                    raise
                raise NetError(f"{self.label_of(cell)}: {error}") from None
        return found

    def pin_capacitance(self, cell, pin, edge):
        """A sink pin's rise_capacitance or fall_capacitance in F, weighted."""
        paths = self.paths(cell)
        values = [pin_capacitance(path, cell, pin, edge) for path in paths]
        if len(values) == 1:
            return values[0]
        return math.fsum(weight * value for (_, weight), value in zip(self.parts_of(cell), values))

    def max_transition(self, cell, pin):
        """A pin's max_transition in ns, which every corner used must agree on."""
        paths = self.paths(cell)
        values = [max_transition(path, cell, pin) for path in paths]
        for path, value in zip(paths[1:], values[1:]):
            if value != values[0]:
                raise NetError(f"{paths[0]} and {path}: {cell} pin {pin} max_transition differs ({values[0]:g} "
                               f"against {value:g} ns); a limit is never weighted")
        return values[0]


def ladder(corner, corners):
    """The corners of the corner's process and supply that hold tables at other temperatures, coolest first."""
    found = sorted((each for each in corners.values()
                    if each.process == LADDER_PROCESS and abs(each.vdd - corner.vdd) <= VDD_TOLERANCE),
                   key=lambda each: each.temp)
    if len(found) < 2:
        raise NetError(f"{corner.name} at {corner.temp:g} C: the configuration has {len(found)} {LADDER_PROCESS} "
                       f"corners at {corner.vdd:g} V, and interpolation in temperature needs two")
    for low, high in zip(found, found[1:]):
        if low.temp == high.temp:
            raise NetError(f"{low.name} and {high.name} are both at {low.temp:g} C")
    return found


def parts_at(corner, corners):
    """(corner name, weight) pairs and whether the temperature is outside the ladder."""
    if isinstance(corner.temp, bool) or not isinstance(corner.temp, (int, float)) or not math.isfinite(corner.temp):
        raise NetError(f"{corner.name} at {corner.temp!r} C: the temperature is not a number")
    where = f"{corner.name} at {corner.temp:g} C"

    # Keep a listed corner's own process and supply
    listed = corners.get(corner.name)
    if listed is not None:
        if listed.process != corner.process or abs(listed.vdd - corner.vdd) > VDD_TOLERANCE:
            raise NetError(f"{where}: the configuration has {listed.name} at {listed.process} and {listed.vdd:g} V, "
                           f"not {corner.process} and {corner.vdd:g} V")
        if corner.temp == listed.temp:
            return ((listed.name, 1.0),), False
    if corner.process != LADDER_PROCESS:
        if listed is None:
            raise NetError(f"{where}: the configuration has no such corner, and only {LADDER_PROCESS} tables are "
                           f"interpolated in temperature")
        raise NetError(f"{where}: at {corner.process} a stage runs only at its corner's own {listed.temp:g} C, "
                       f"because only {LADDER_PROCESS} corners exist at more than one temperature")

    # Take the nearest interval of the ladder, extended past its ends
    found = ladder(corner, corners)
    temperatures = [each.temp for each in found]
    if corner.temp in temperatures:
        return ((found[temperatures.index(corner.temp)].name, 1.0),), False
    low, high = nearest_pair(corner.temp, found)
    span = high.temp - low.temp
    if span > MAX_BRACKET:
        raise NetError(f"{where}: the configuration's {LADDER_PROCESS} corners {low.name} and {high.name} are "
                       f"{span:g} C apart, and tables are never interpolated over more than {MAX_BRACKET:g} C")
    extrapolated = not temperatures[0] <= corner.temp <= temperatures[-1]
    return pair_weights(low, high, corner.temp), extrapolated


def nearest_pair(temperature, found):
    """The two neighbouring corners of found (two or more, coolest first) whose interval holds the temperature,
    or the end interval nearest to it."""
    index = bisect.bisect_right([each.temp for each in found], temperature) - 1
    index = min(max(index, 0), len(found) - 2)
    return found[index], found[index + 1]


def pair_weights(low, high, temperature):
    span = high.temp - low.temp
    return (low.name, (high.temp - temperature) / span), (high.name, (temperature - low.temp) / span)


def choose(corner, corners=None):
    """(corner name, weight) pairs, whether they extrapolate, and the ladder that a cell may take its own pair from."""
    corners = kit.load_corners() if corners is None else corners
    parts, extrapolated = parts_at(corner, corners)
    # A corner's own temperature needs no ladder, and any other temperature has already found one
    found = ()
    if corner.process == LADDER_PROCESS:
        try:
            found = tuple(ladder(corner, corners))
        except NetError:
            found = ()
    return parts, extrapolated, found


def one_corner(name, libs=LIBS):
    """The choice of one corner's files alone, known by name, with the supply that each file gives."""
    return Choice(corner=kit.Corner(name, None, None, None), libs=Path(libs), parts=((name, 1.0),))


# Liberty files of the cells

@functools.lru_cache(maxsize=64)
def _read(path, stamp):
    return read_library(Path(path))


def library(path):
    """A parsed Liberty file, read once for as long as the file is unchanged."""
    path = Path(path)
    try:
        info = path.stat()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error}") from error
    return _read(str(path.resolve()), (info.st_mtime_ns, info.st_size))


def liberty_path(corner_name, cell, folder):
    """The one-cell Liberty file of a cell at a corner."""
    path = Path(folder) / corner_name / f"{cell}.lib"
    if not path.is_file():
        raise NetError(f"{cell} has no Liberty at {corner_name} ({path} is missing)")
    return path


def pin_capacitance(library_path, cell, pin, edge):
    """A sink pin's rise_capacitance or fall_capacitance in F, for the edge that the pin sees."""
    try:
        liberty_pin = library(library_path).cell(cell).pin(pin)
    except LibertyError as error:
        raise NetError(str(error)) from error
    value = liberty_pin.rise_capacitance if edge == "rise" else liberty_pin.fall_capacitance
    if value is None:
        raise NetError(f"{library_path}: {cell} pin {pin} has no {edge}_capacitance")
    return value * PF


def max_transition(library_path, cell, pin):
    """A pin's max_transition in ns, or its library's default_max_transition, as OpenSTA takes it."""
    try:
        parsed = library(library_path)
        value = parsed.cell(cell).pin(pin).max_transition
    except LibertyError as error:
        raise NetError(str(error)) from error
    value = parsed.default_max_transition if value is None else value
    if value is None:
        raise NetError(f"{library_path}: {cell} pin {pin} has no max_transition and the library no default")
    return value
