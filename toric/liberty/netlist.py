# Cell netlists from the kit

import os
import re
import threading
from dataclasses import dataclass
from pathlib import Path

from toric import kit

# Device names of the hdll CDL and the model subcircuits that replace them
CDL_DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
# Instance keys that the model subcircuits take, and the CDL keys that they do not
MODEL_KEYS = ("m", "w", "l", "mult", "nf", "sa", "sb", "sd", "ad", "as", "pd", "ps", "nrd", "nrs")
LAYOUT_KEYS = ("topography", "area", "perim")


class NetlistError(Exception):
    pass


@dataclass
class CellNetlist:
    name: str
    ports: list
    text: str


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _subckt_lines(path, cell):
    text = Path(path).read_text()
    lines = _logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
            break
    if start is None:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return lines[start:end + 1]
    raise NetlistError(f"{path}: subcircuit {cell} has no .ends")


def _convert_cdl_device(line, path):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"{path}: device line too short: {line}")
    name, nodes, device = words[0], words[1:5], words[5]
    if device not in CDL_DEVICES:
        raise NetlistError(f"{path}: unknown CDL device {device!r} in: {line}")
    kept = []
    for word in words[6:]:
        key, sep, value = word.partition("=")
        key = key.lower()
        if not sep or not value:
            raise NetlistError(f"{path}: unreadable parameter {word!r} in: {line}")
        if key in LAYOUT_KEYS:
            continue
        if key not in MODEL_KEYS:
            raise NetlistError(f"{path}: parameter {key!r} is not taken by {CDL_DEVICES[device]}: {line}")
        kept.append(f"{key}={value}")
    return " ".join(["X" + name, *nodes, CDL_DEVICES[device], *kept])


def cell_netlist(cell):
    """The cell's subcircuit as the kit gives it, with hdll's CDL devices made model instances."""
    library, _ = kit.library_of(cell)
    path = kit.netlist_path(library)
    if not path.is_file():
        raise NetlistError(f"kit netlist {path} is missing")
    lines = _subckt_lines(path, cell)
    ports = lines[0].split()[2:]
    body = []
    for line in lines[1:-1]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if path.suffix == ".cdl" and stripped[0] in "Mm":
            body.append(_convert_cdl_device(stripped, path))
        elif stripped[0] in "Xx":
            body.append(stripped)
        else:
            raise NetlistError(f"{path}: unexpected line in {cell}: {stripped}")
    text = "\n".join([f"* {cell}, from {path.name}", f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}"])
    return CellNetlist(cell, ports, text + "\n")


def write_netlist(cell, folder):
    netlist = cell_netlist(cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    if not path.exists() or path.read_text() != netlist.text:
        # give each writer its own temporary file, since workers may write the same cell at once
        temporary = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        temporary.write_text(netlist.text)
        temporary.replace(path)
    return path, netlist
