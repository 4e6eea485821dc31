# Parsed nets, stages and the linear RC network at one temperature

from dataclasses import dataclass, field
from pathlib import Path

GROUND = "0"


class NetError(ValueError):
    """A net, stage or network that Toric cannot use; the message names the file and line."""


@dataclass(frozen=True)
class Element:
    """One line of a net file as written."""
    kind: str              # "film", "wire", "mim" or "capacitor"
    name: str
    nodes: tuple           # terminals in SPICE order, ground as "0"
    device: str = None     # model or subcircuit name, None for a plain capacitor
    width: float = None    # um
    length: float = None   # um
    value: float = None    # F, plain capacitors only
    line: int = 0
    path: Path = None

    @property
    def where(self):
        return f"{self.path}:{self.line}"


@dataclass
class NetFile:
    """A net subcircuit: its first port is the driver node, the others are sink nodes."""
    name: str
    ports: tuple
    elements: list
    path: Path
    text: str = ""

    @property
    def driver_node(self):
        return self.ports[0]


@dataclass(frozen=True)
class Sink:
    node: str
    cell: str
    pin: str


@dataclass
class Stage:
    """A stage file: the driver's arc, its input slew and the sinks on the net."""
    name: str
    path: Path
    net: NetFile
    driver: str            # full cell name
    input_pin: str
    input_edge: str        # "rise" or "fall"
    slew_ns: float         # input slew, 20 % to 80 %
    sides: dict = field(default_factory=dict)   # side pin -> 0 or 1; empty takes the unconditional group
    sinks: tuple = ()


@dataclass
class Network:
    """The linear RC network of a net at one temperature, in ohm and farad.

    Node 0 is the driver node. Every resistor joins two nodes of the list; a capacitor's second
    node may be None for ground. sink_nodes maps each sink node name to its index.
    """
    name: str
    nodes: list
    resistors: list = field(default_factory=list)    # (index, index, ohm)
    capacitors: list = field(default_factory=list)   # (index, index or None, farad)
    sink_nodes: dict = field(default_factory=dict)
    temperature: float = None
    sink_loads: dict = field(default_factory=dict)   # sink node name -> pin capacitance in F, once added

    def index(self, node):
        return self.nodes.index(node)

    def with_capacitors(self, extra):
        """A copy with more capacitors to ground, given as {node index: farad}."""
        added = [(node, None, farads) for node, farads in extra.items()]
        return Network(self.name, list(self.nodes), list(self.resistors), self.capacitors + added,
                       dict(self.sink_nodes), self.temperature, dict(self.sink_loads))

    def with_sink_loads(self, loads):
        """A copy with each sink's pin capacitance, {sink node name: farad}, to ground at its node."""
        network = self.with_capacitors({self.index(node): farads for node, farads in loads.items()})
        network.sink_loads = dict(loads)
        return network

    @property
    def total_capacitance(self):
        return sum(farads for _, _, farads in self.capacitors)
