# Net file reader

import re
from pathlib import Path

from toric.films import catalog
from toric.net.network import GROUND, Element, NetError, NetFile

# Resistor devices by how a net writes them
FILMS_BY_DEVICE = {film.device: film for film in catalog.FILMS}
WIRE_DEVICES = {wire.resistor for wire in catalog.WIRES}
WIRE_CAPACITORS = {wire.capacitor for wire in catalog.WIRES}
KEPT_OUT = {catalog.film(name).device: reason for name, reason in catalog.KEPT_OUT_OF_NETS.items()}
TERMINALS = {"x3": 3, "x2": 2}

# A film width matches its table within this many um
WIDTH_TOLERANCE = 1e-9

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
SUFFIX = re.compile(rf"({NUMBER.pattern})([A-Za-z]+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = re.compile(r"^sky130_fd_pr__\w*[np]fet", re.IGNORECASE)
# Characters that no node name of a net holds
NOT_IN_NODE = re.compile(r"[=(){},;\"']")
ELEMENTS = ("nets hold film, n-well, li and metal 1 resistors (X or R lines), MIM capacitors (X lines) "
            "and plain capacitors (C lines)")
SCALE_RULE = "geometries are plain numbers in um, because the models set .option scale=1.0u"


def fail(path, line, message):
    raise NetError(f"{path}:{line}: {message}")


def read_text(path):
    """The text of a net file; a missing file or bytes that are not plain text fail."""
    if not path.is_file():
        fail(path, 0, "net file is missing")
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        fail(path, data[:error.start].count(b"\n") + 1, f"garbled text: byte 0x{data[error.start]:02x} is not UTF-8")
    for number, line in enumerate(text.splitlines(), 1):
        bad = [character for character in line if ord(character) < 32 and character not in "\t\r"]
        if bad:
            fail(path, number, f"garbled text: control character 0x{ord(bad[0]):02x}")
    return text


def statements(path, text):
    """Logical lines as (line number, text), with comments and blank lines dropped and + continuations joined."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                fail(path, number, "a + continuation with no line before it")
            first, before = found[-1]
            found[-1] = (first, f"{before} {line[1:].strip()}")
            continue
        found.append((number, line))
    return found


def node_name(path, line, token):
    node = token.lower()
    if NOT_IN_NODE.search(node) or node.startswith("."):
        fail(path, line, f"{token!r} is not a node name")
    # ngspice takes gnd as ground too, which Toric would read as a node of its own
    if node == "gnd":
        fail(path, line, "write ground as 0, not gnd")
    return node


def plain_number(path, line, key, text):
    """A geometry in um, which must carry no suffix or unit."""
    if NUMBER.fullmatch(text):
        value = float(text)
    elif SUFFIX.fullmatch(text):
        fail(path, line, f"{key}={text} carries a suffix or unit; {SCALE_RULE}, so a suffix is scaled twice")
    else:
        fail(path, line, f"{key}={text} is not a number")
    if not value > 0:
        fail(path, line, f"{key}={text} is not positive")
    return value


def capacitance(path, line, text):
    """A capacitor value in F, with an optional SPICE suffix f, p, n, u or m."""
    match = SUFFIX.fullmatch(text)
    if NUMBER.fullmatch(text):
        value = float(text)
    elif match and match.group(2).lower() in SCALE:
        value = float(match.group(1)) * SCALE[match.group(2).lower()]
    else:
        fail(path, line, f"capacitor value {text!r} is not a number with an optional suffix f, p, n, u or m")
    if not value > 0:
        fail(path, line, f"capacitor value {text} is not positive")
    return value


def split_parameters(path, line, tokens):
    """Positional tokens and the w and l parameters of an element line."""
    positional, parameters = [], {}
    for token in tokens:
        if "=" not in token:
            if parameters:
                fail(path, line, f"{token!r} follows the parameters")
            positional.append(token)
            continue
        key, _, value = token.partition("=")
        key = key.lower()
        if key not in ("w", "l") or not value:
            fail(path, line, f"parameter {token!r} is not taken; a net element takes w and l only")
        if key in parameters:
            fail(path, line, f"{key} is given twice")
        parameters[key] = value
    return positional, parameters


def geometry(path, line, device, parameters):
    missing = [key for key in ("w", "l") if key not in parameters]
    if missing:
        fail(path, line, f"{device} needs {' and '.join(missing)}")
    return (plain_number(path, line, "w", parameters["w"]), plain_number(path, line, "l", parameters["l"]))


def check_width(path, line, film, width):
    if not any(abs(width - listed) <= WIDTH_TOLERANCE for listed in film.widths):
        listed = ", ".join(f"{value:g}" for value in film.widths)
        fail(path, line, f"w={width:g} is not a width of the {film.device} table; its widths are {listed} um")


def check_resistor_nodes(path, line, nodes):
    if GROUND in nodes[:2]:
        fail(path, line, "a resistor terminal is at ground; a net's resistors join two nodes of the net")


def subcircuit_element(path, line, name, positional, parameters):
    """An X line: a poly resistor or a MIM capacitor."""
    if len(positional) < 2:
        fail(path, line, f"{name} has no subcircuit name")
    device = positional[-1].lower()
    terminals = positional[:-1]
    if device in KEPT_OUT:
        fail(path, line, f"{device} is kept out of nets: {KEPT_OUT[device]}")
    if MOS.match(device):
        fail(path, line, f"{device} is a MOS device; a MOS capacitor comes with use case 3 (the MOS capacitor)")
    film = FILMS_BY_DEVICE.get(device)
    if film is not None and film.form == "r":
        fail(path, line, f"{device} is a resistor model, not a subcircuit; write it on an R line")
    if film is None and device != catalog.MIM_DEVICE:
        fail(path, line, f"unknown subcircuit {device}; {ELEMENTS}")

    # Check terminals of each device
    wanted = TERMINALS[film.form] if film else 2
    if len(terminals) != wanted:
        fail(path, line, f"{device} takes {wanted} terminals, not {len(terminals)}")
    nodes = tuple(node_name(path, line, token) for token in terminals)
    if film and wanted == 3 and nodes[2] != GROUND:
        fail(path, line, f"the body terminal of {device} is {nodes[2]}, not 0")
    if film:
        check_resistor_nodes(path, line, nodes)

    width, length = geometry(path, line, device, parameters)
    if film:
        check_width(path, line, film, width)
        return Element("film", name, nodes, device, width, length, line=line, path=path)
    return Element("mim", name, nodes, device, width, length, line=line, path=path)


def resistor_element(path, line, name, positional, parameters):
    """An R line: an n-well, li or metal 1 resistor with its model."""
    if len(positional) != 3:
        fail(path, line, f"{name} is not of the form Rname a b model w= l=")
    device = positional[2].lower()
    if NUMBER.fullmatch(device) or SUFFIX.fullmatch(device):
        fail(path, line, f"{name} is a plain resistor; {ELEMENTS}")
    film = FILMS_BY_DEVICE.get(device)
    if device in KEPT_OUT:
        fail(path, line, f"{device} is kept out of nets: {KEPT_OUT[device]}")
    if film is not None and film.form != "r":
        fail(path, line, f"{device} is a subcircuit, not a resistor model; write it on an X line")
    if film is None:
        fail(path, line, f"unknown resistor model {device}; {ELEMENTS}")

    nodes = tuple(node_name(path, line, token) for token in positional[:2])
    check_resistor_nodes(path, line, nodes)
    width, length = geometry(path, line, device, parameters)
    check_width(path, line, film, width)
    kind = "wire" if device in WIRE_DEVICES else "film"
    return Element(kind, name, nodes, device, width, length, line=line, path=path)


def capacitor_element(path, line, name, positional, parameters):
    """A C line with a plain value."""
    if len(positional) == 3 and positional[2].lower() in WIRE_CAPACITORS:
        # A net loads no kit file of its own, because sign-off drops every include from a deck it runs
        fail(path, line, f"{positional[2]} is a kit capacitor model; write a wire's capacitance as a plain value "
                         "from the wire table")
    if len(positional) != 3 or parameters:
        fail(path, line, f"{name} is not of the form Cname a b value")
    nodes = tuple(node_name(path, line, token) for token in positional[:2])
    value = capacitance(path, line, positional[2])
    return Element("capacitor", name, nodes, value=value, line=line, path=path)


READERS = {"x": subcircuit_element, "r": resistor_element, "c": capacitor_element}


def element(path, line, text):
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    name = tokens[0]
    reader = READERS.get(name[0].lower())
    if reader is None:
        fail(path, line, f"{name}: {name[0].upper()} lines are not net elements; {ELEMENTS}")
    positional, parameters = split_parameters(path, line, tokens[1:])
    found = reader(path, line, name, positional, parameters)
    if len(set(found.nodes[:2])) < 2:
        fail(path, line, f"both terminals of {name} are on node {found.nodes[0]}")
    return found


def subcircuit_line(path, line, text):
    tokens = text.split()
    if len(tokens) < 3:
        fail(path, line, ".subckt needs a name and at least the driver port")
    name = tokens[1]
    ports = []
    for token in tokens[2:]:
        if "=" in token or token.lower() == "params:":
            fail(path, line, f"{token!r}: a net subcircuit takes no parameters")
        node = node_name(path, line, token)
        if node == GROUND:
            fail(path, line, "ground is not a port")
        if node in ports:
            fail(path, line, f"port {node} is listed twice")
        ports.append(node)
    return name, tuple(ports)


def read_net(path):
    """Read a net file into a NetFile; every fault is a NetError that starts with path:line:."""
    path = Path(path)
    text = read_text(path)
    name, ports, opened, closed = None, (), None, None
    elements, names = [], {}

    # Walk the logical lines
    for line, statement in statements(path, text):
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            if opened is not None:
                fail(path, line, f"a second subcircuit; a net file holds one (the first is at line {opened})")
            name, ports = subcircuit_line(path, line, statement)
            opened = line
        elif keyword == ".ends":
            if opened is None or closed is not None:
                fail(path, line, ".ends with no open .subckt")
            ending = statement.split()[1:]
            if ending and ending[0].lower() != name.lower():
                fail(path, line, f".ends {ending[0]} closes subcircuit {name}")
            closed = line
        elif keyword.startswith("."):
            fail(path, line, f"{keyword} is not taken in a net file; it holds one subcircuit and nothing else")
        elif opened is None or closed is not None:
            fail(path, line, "an element outside the subcircuit")
        else:
            found = element(path, line, statement)
            earlier = names.get(found.name.lower())
            if earlier is not None:
                fail(path, line, f"element {found.name} is given twice (first at line {earlier})")
            names[found.name.lower()] = line
            elements.append(found)

    # Check the file as a whole
    last = len(text.splitlines())
    if opened is None:
        fail(path, last, "no .subckt in the file")
    if closed is None:
        fail(path, last, f"the subcircuit opened at line {opened} has no .ends")
    connected = {node for found in elements for node in found.nodes}
    for port in ports:
        if port not in connected:
            fail(path, opened, f"port {port} is on no element")
    return NetFile(name, ports, elements, path, text)
