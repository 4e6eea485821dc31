# Kit paths and corners

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "toric.limits.toml"
CONFIG = ROOT / "signoff" / "toric.toml"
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


def config_entries(path, key, seen=()):
    """Every [[key]] entry of a sign-off configuration and of the files that it includes, in order."""
    path = Path(path)
    if path.resolve() in seen:
        raise KitError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: {error}") from error
    includes = data.get("include", [])
    entries = []
    for name in [includes] if isinstance(includes, str) else includes:
        entries += config_entries(ROOT / name, key, seen + (path.resolve(),))
    return entries + list(data.get(key, []))


def load_corners(path=CONFIG):
    """The corners of the project's configuration, each merged from every entry that names it."""
    merged = {}
    for entry in config_entries(path, "corner"):
        name = entry.get("name")
        if not name:
            raise KitError(f"{path}: a [[corner]] has no name")
        known = merged.setdefault(name, {})
        for key, value in entry.items():
            if key in known and known[key] != value:
                raise KitError(f"{path}: corner {name} has {key} {known[key]!r} and {value!r}")
            known[key] = value
    corners = {}
    for name, entry in merged.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise KitError(f"{path}: corner {name} has no {' or '.join(missing)}")
        corners[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if not corners:
        raise KitError(f"{path} lists no corner")
    return corners


def corner(name, path=CONFIG):
    corners = load_corners(path)
    if name not in corners:
        raise KitError(f"unknown corner {name!r}; {Path(path).name} has {', '.join(corners)}")
    return corners[name]


def load_cells(path=LIMITS):
    """The drivers that the limits file's [library] lists, in its order."""
    with open(path, "rb") as handle:
        cells = tomllib.load(handle).get("library", {}).get("cells", [])
    if not cells:
        raise KitError(f"{path} lists no cell under [library]")
    return list(cells)
