# Kit paths and corners

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "toric.limits.toml"
KIT = "sky130A"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / KIT).is_dir():
        raise KitError(f"{path / KIT} does not exist")
    return path


def kit_dir(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"unknown kit {kit!r}: {path} does not exist")
    return path


def combined_dir():
    return kit_dir() / "libs.tech" / "combined"


def netlist_path(library):
    # hd ships SPICE inside sky130A, hdll only as CDL beside it
    if library == "sky130_fd_sc_hd":
        return kit_dir() / "libs.ref" / library / "spice" / f"{library}.spice"
    if library == "sky130_fd_sc_hdll":
        return pdk_root() / library / "cdl" / f"{library}.cdl"
    raise KitError(f"unknown cell library {library!r}")


def lef_path(library):
    if library == "sky130_fd_sc_hd":
        return kit_dir() / "libs.ref" / library / "lef" / f"{library}.lef"
    if library == "sky130_fd_sc_hdll":
        return pdk_root() / library / "lef" / f"{library}_merged.lef"
    raise KitError(f"unknown cell library {library!r}")


def library_of(cell):
    library, sep, base = cell.partition("__")
    if not sep or not base:
        raise KitError(f"cell name {cell!r} has no library prefix")
    return library, base


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for entry in data.get("corner", []):
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        corners[corner.name] = corner
    if not corners:
        raise KitError(f"{path} lists no corner")
    return corners


def corner(name, path=LIMITS):
    corners = load_corners(path)
    if name not in corners:
        raise KitError(f"unknown corner {name!r}; {path.name} has {', '.join(corners)}")
    return corners[name]


def load_cells(path=LIMITS):
    """The drivers that the limits file's [library] lists, in its order."""
    with open(path, "rb") as handle:
        cells = tomllib.load(handle).get("library", {}).get("cells", [])
    if not cells:
        raise KitError(f"{path} lists no cell under [library]")
    return list(cells)
