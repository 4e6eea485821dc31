# Stage file reader

import math
import re
import tomllib
from pathlib import Path

from toric.net.netfile import read_net
from toric.net.network import NetError, Sink, Stage

REQUIRED = ("net", "driver", "input", "edge", "slew_ns", "sinks")
OPTIONAL = ("sides",)
EDGES = ("rise", "fall")
CELL = re.compile(r"sky130_fd_sc_(?:hd|hdll)__[a-z0-9_]+")
PIN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TOML_LINE = re.compile(r"\(at line (\d+), column \d+\)")


class StageReader:
    """One stage file's text, for messages that name the line of a key where the file shows one."""

    def __init__(self, path):
        self.path = path
        self.lines = []

    def fail(self, message, key=None, table=None):
        line = self.line_of(key, table) if key is not None else None
        where = f"{self.path}:{line}" if line else f"{self.path}"
        subject = f"key {key}: " if key is not None else ""
        raise NetError(f"{where}: {subject}{message}")

    def line_of(self, key, table=None):
        """The line that assigns a key or opens it as a table, looking inside [table] if given."""
        inside = table is None
        pattern = re.compile(rf"\s*[\"']?{re.escape(key)}[\"']?\s*=")
        for number, line in enumerate(self.lines, 1):
            header = re.match(r"\s*\[([^\]]+)\]", line)
            if header:
                if table is None and header.group(1).strip() == key:
                    return number
                inside = table is not None and header.group(1).strip() == table
                continue
            if inside and pattern.match(line):
                return number
        return None

    def load(self):
        if not self.path.is_file():
            self.fail("stage file is missing")
        data = self.path.read_bytes()
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError as error:
            line = data[:error.start].count(b"\n") + 1
            raise NetError(f"{self.path}:{line}: garbled text: byte 0x{data[error.start]:02x} is not UTF-8") from None
        self.lines = text.splitlines()
        try:
            return tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            match = TOML_LINE.search(str(error))
            where = f"{self.path}:{match.group(1)}" if match else f"{self.path}"
            raise NetError(f"{where}: garbled TOML: {error}") from None


def text_value(reader, values, key):
    value = values[key]
    if not isinstance(value, str) or not value.strip():
        reader.fail(f"{value!r} is not a non-empty string", key)
    return value.strip()


def cell_name(reader, value, key, table=None):
    if not CELL.fullmatch(value):
        reader.fail(f"{value!r} is not a cell of sky130_fd_sc_hd or sky130_fd_sc_hdll (a full name such as "
                    "sky130_fd_sc_hd__inv_2)", key, table)
    return value


def slew(reader, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        reader.fail(f"{value!r} is not a number", "slew_ns")
    if not math.isfinite(value) or value <= 0:
        reader.fail(f"{value!r} is not a positive number of ns", "slew_ns")
    return float(value)


def sides(reader, value, input_pin):
    if not isinstance(value, dict):
        reader.fail(f"{value!r} is not a table of side pin = 0 or 1", "sides")
    found = {}
    for pin, state in value.items():
        if not PIN.fullmatch(pin):
            reader.fail(f"{pin!r} is not a pin name", "sides")
        if pin == input_pin:
            reader.fail(f"{pin} is the switching input, not a side pin", "sides")
        if isinstance(state, bool) or state not in (0, 1):
            reader.fail(f"side pin {pin} is {state!r}, not 0 or 1", "sides")
        found[pin] = int(state)
    return found


def sinks(reader, value, net):
    """Sinks in the order of the net's ports, each checked against the net."""
    if not isinstance(value, dict):
        reader.fail(f"{value!r} is not a table of sink node = \"CELL/PIN\"", "sinks")
    driver_node = net.driver_node
    found = {}
    for key, entry in value.items():
        node = key.lower()
        if not isinstance(entry, str) or entry.count("/") != 1:
            reader.fail(f"{entry!r} is not of the form CELL/PIN", key, "sinks")
        cell, pin = (part.strip() for part in entry.split("/"))
        cell_name(reader, cell, key, "sinks")
        if not PIN.fullmatch(pin):
            reader.fail(f"{pin!r} in {entry!r} is not a pin name", key, "sinks")
        if node == driver_node:
            reader.fail(f"{node} is the driver node of net {net.path}, not a sink node", key, "sinks")
        if node not in net.ports:
            reader.fail(f"{node} is not a port of net {net.path} (ports {', '.join(net.ports)})", key, "sinks")
        if node in found:
            reader.fail(f"sink node {node} is given twice", key, "sinks")
        found[node] = Sink(node, cell, pin)

    # Check that every sink port has its sink
    unloaded = [port for port in net.ports[1:] if port not in found]
    if unloaded:
        reader.fail(f"port {', '.join(unloaded)} of net {net.path} has no sink", "sinks")
    if not found:
        reader.fail("a stage needs at least one sink", "sinks")
    return tuple(found[port] for port in net.ports[1:])


def read_stage(path):
    """Read a stage file and the net that it names into a Stage."""
    path = Path(path)
    reader = StageReader(path)
    values = reader.load()

    # Check the keys
    unknown = [key for key in values if key not in REQUIRED + OPTIONAL]
    if unknown:
        reader.fail(f"unknown key; a stage file takes {', '.join(REQUIRED + OPTIONAL)}", unknown[0])
    missing = [key for key in REQUIRED if key not in values]
    if missing:
        reader.fail(f"missing key {', '.join(missing)}")

    # Read the driver's arc
    driver = cell_name(reader, text_value(reader, values, "driver"), "driver")
    input_pin = text_value(reader, values, "input")
    if not PIN.fullmatch(input_pin):
        reader.fail(f"{input_pin!r} is not a pin name", "input")
    edge = values["edge"]
    if edge not in EDGES:
        reader.fail(f"{edge!r} is neither rise nor fall", "edge")
    slew_ns = slew(reader, values["slew_ns"])
    side_states = sides(reader, values.get("sides", {}), input_pin)

    # Read the net beside this file
    net_path = path.parent / text_value(reader, values, "net")
    try:
        net = read_net(net_path)
    except NetError as error:
        reader.fail(f"the net fails: {error}", "net")
    return Stage(path.stem, path, net, driver, input_pin, edge, slew_ns, side_states,
                 sinks(reader, values["sinks"], net))
