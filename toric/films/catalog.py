# Films, wires and the MIM capacitor that Toric tabulates, and the SPICE lines of one strip

from dataclasses import dataclass

# Temperature grid of every table: -40 to 125 C in 5 C steps, with 27 C as the reference for drift
GRID_LOW = -40.0
GRID_HIGH = 125.0
REFERENCE = 27.0
GRID = sorted({GRID_LOW + 5.0 * step for step in range(34)} | {REFERENCE})

# Strips of each film width, in squares, at 1 V across
SQUARES = (10, 20)
BIAS_V = 1.0
# Wire segments of each width, in um
WIRE_LENGTHS = (10.0, 20.0)
# MIM plates (w, l) in um: three sizes separate area, edge and constant terms
MIM_SIZES = ((10.0, 10.0), (20.0, 20.0), (10.0, 30.0))
AC_FREQUENCY = 1e6

# The processes of the corners in the limits file; resistor widths follow each process's poly and active CD
PROCESSES = ("tt", "ss", "ff")


@dataclass(frozen=True)
class Film:
    name: str
    device: str
    widths: tuple
    form: str  # "x3": subcircuit r0 r1 body; "x2": subcircuit r0 r1; "r": resistor with a model card

    def element(self, name, plus, minus, width, length):
        geometry = f"w={number(width)} l={number(length)}"
        if self.form == "x3":
            return f"x{name} {plus} {minus} 0 {self.device} {geometry}"
        if self.form == "x2":
            return f"x{name} {plus} {minus} {self.device} {geometry}"
        if self.form == "r":
            return f"r{name} {plus} {minus} {self.device} {geometry}"
        raise ValueError(f"unknown element form {self.form!r} of {self.name}")


@dataclass(frozen=True)
class Wire:
    layer: str
    resistor: str
    capacitor: str
    widths: tuple


FILMS = (
    Film("res_high_po", "sky130_fd_pr__res_high_po", (0.35, 0.69, 1.0, 1.41, 2.85), "x3"),
    Film("res_generic_po", "sky130_fd_pr__res_generic_po", (0.33, 1.0), "x2"),
    Film("res_xhigh_po", "sky130_fd_pr__res_xhigh_po", (0.35, 1.0), "x3"),
    Film("rnwell", "rnwell", (1.0, 2.0), "r"),
    Film("res_generic_l1", "sky130_fd_pr__res_generic_l1", (0.17, 0.5), "r"),
    Film("res_generic_m1", "sky130_fd_pr__res_generic_m1", (0.14, 0.5), "r"),
)

WIRES = (
    Wire("li", "sky130_fd_pr__res_generic_l1", "mcl1f", (0.17, 0.5)),
    Wire("m1", "sky130_fd_pr__res_generic_m1", "mcm1f", (0.14, 0.5)),
)

MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# Films that a net may not hold (review finding R9): a table and a report line only
KEPT_OUT_OF_NETS = {"res_xhigh_po": "its resistance moves by about 10 % with its voltage"}


def number(value):
    """A geometry in um as a plain number: the models set .option scale=1.0u."""
    return f"{float(value):.6g}"


def film(name):
    for entry in FILMS:
        if entry.name == name:
            return entry
    raise KeyError(f"unknown film {name!r}; films are {', '.join(entry.name for entry in FILMS)}")


def wire(layer):
    for entry in WIRES:
        if entry.layer == layer:
            return entry
    raise KeyError(f"unknown wire layer {layer!r}; layers are {', '.join(entry.layer for entry in WIRES)}")
