# ngspice runner

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from toric import kit
from toric.kit import ROOT

BUILD = ROOT / "build"
NGSPICE = "ngspice"

ANALYSIS = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
RESULT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
# A .lib line with one word opens a section of a library file, so only the two-word form includes
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+\"?([^\s\"]+)\"?|^\s*\.lib\s+\"?([^\s\"]+)\"?\s+\w+", re.IGNORECASE)
ERROR = re.compile(r"^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|singular matrix", re.IGNORECASE)
MEASURE = re.compile(r"^\s*meas\w*\s.*\bfailed!|^\s*error: measure\b", re.IGNORECASE)


class SpiceError(Exception):
    def __init__(self, message, deck=None):
        self.deck = deck
        where = f" (deck {deck})" if deck else ""
        super().__init__(message + where)


class MeasureError(SpiceError):
    """Only measurements failed; a longer window may fix it."""


_version_lock = threading.Lock()
_version = None
_file_hashes = {}


def ngspice_version():
    global _version
    with _version_lock:
        if _version is None:
            if shutil.which(NGSPICE) is None:
                raise SpiceError(f"{NGSPICE} is not on PATH")
            done = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True)
            lines = [line.strip() for line in done.stdout.splitlines() if "ngspice" in line.lower()]
            if done.returncode != 0 or not lines:
                raise SpiceError(f"{NGSPICE} -v gave no version line")
            _version = lines[0]
        return _version


def _file_hash(path):
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    if key not in _file_hashes:
        _file_hashes[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_hashes[key]


def included_files(text, base):
    """Every file that a deck includes, followed through nested includes."""
    found = []
    pending = [(text, Path(base))]
    seen = set()
    while pending:
        body, folder = pending.pop()
        for line in body.splitlines():
            match = INCLUDE.match(line)
            if not match:
                continue
            path = Path(match.group(1) or match.group(2))
            if not path.is_absolute():
                path = folder / path
            path = path.resolve()
            if path in seen:
                continue
            if not path.is_file():
                raise SpiceError(f"included file {path} does not exist")
            seen.add(path)
            found.append(path)
            pending.append((path.read_text(errors="replace"), path.parent))
    return sorted(found)


def init_lines():
    """The kit's own ngspice settings (libs.tech/ngspice/spinit), which every run must read as sign-off's do.

    The kit sets ngbehavior=hsa there, which changes how the cell transistors' nf and W are taken; a run
    without it gives delays about 0.5 % off the kit's intended models with no warning.
    """
    path = kit.kit_dir() / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise SpiceError(f"the kit's ngspice settings {path} are missing")
    lines = [line.strip() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    if not any(line.replace(" ", "").startswith("setngbehavior=") for line in lines):
        raise SpiceError(f"{path} sets no ngbehavior")
    return lines


def init_folder(build):
    """The folder of the .spiceinit that runs read (SPICE_USERINIT_DIR).

    A caller that supplies its own (sign-off does, for its benches) keeps it; else a folder under build
    holds the kit's settings.
    """
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given:
        return Path(given)
    folder = Path(build) / "spiceinit"
    text = "\n".join(init_lines()) + "\n"
    path = folder / ".spiceinit"
    if not path.is_file() or path.read_text() != text:
        folder.mkdir(parents=True, exist_ok=True)
        temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}.tmp"
        temporary.write_text(text)
        temporary.replace(path)
    return folder


def init_text(build):
    """The settings that a run reads, which must set the kit's ngbehavior."""
    path = init_folder(build) / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"SPICE_USERINIT_DIR holds no .spiceinit ({path})")
    text = path.read_text()
    wanted = next(line for line in init_lines() if line.replace(" ", "").startswith("setngbehavior="))
    if wanted.replace(" ", "") not in text.replace(" ", ""):
        raise SpiceError(f"{path} does not carry the kit's '{wanted}'")
    return text


def cache_key(text, base, build=BUILD):
    digest = hashlib.sha256()
    digest.update(text.encode())
    digest.update(init_text(build).encode())
    for path in included_files(text, base):
        digest.update(f"\n{path} {_file_hash(path)}".encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def _expected_temperatures(temperature, count):
    if isinstance(temperature, (int, float)):
        return [float(temperature)] * count
    return [float(value) for value in temperature]


def parse_output(stdout, stderr, expect, temperature, deck=None):
    """Read name = value results; raise on errors, failed measures and wrong temperatures."""
    lines = stdout.splitlines() + stderr.splitlines()
    measures = [line.strip() for line in lines if MEASURE.search(line)]
    errors = [line.strip() for line in lines if ERROR.search(line) and not MEASURE.search(line)]
    # Report a failed measure first, so that a short window is rerun even when a later line that uses
    # the missing value adds an error of its own
    if measures:
        raise MeasureError("measurement failed: " + " | ".join((measures + errors)[:5]), deck)
    if errors:
        raise SpiceError("ngspice reported: " + " | ".join(errors[:5]), deck)

    seen = [float(value) for value in ANALYSIS.findall(stdout)]
    if not seen:
        raise SpiceError("no analysis ran", deck)
    wanted = _expected_temperatures(temperature, len(seen))
    if len(wanted) != len(seen):
        raise SpiceError(f"{len(seen)} analyses ran where {len(wanted)} temperatures were asked for", deck)
    for index, (got, asked) in enumerate(zip(seen, wanted)):
        if abs(got - asked) > 1e-6:
            raise SpiceError(f"analysis {index} ran at {got} C where {asked} C was asked for", deck)

    values = {}
    for line in stdout.splitlines():
        match = RESULT.match(line)
        if not match or match.group(1) not in expect:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"unparsed result line {line.strip()!r}", deck) from None
        if not math.isfinite(value):
            raise SpiceError(f"result {name} is {text}", deck)
        if name in values:
            raise SpiceError(f"result {name} printed twice", deck)
        values[name] = value
    missing = [name for name in expect if name not in values]
    if missing:
        raise SpiceError(f"results not printed: {', '.join(missing[:5])}", deck)
    return values


def run(text, expect, temperature, run_dir, build=None, on_run=None):
    """Run one rendered deck in run_dir and return its results, from the cache where it holds them.

    on_run is called whenever ngspice has really run, so callers can count simulations apart from cache hits.
    """
    if "set num_threads=1" not in text:
        raise SpiceError("deck does not set num_threads=1")
    build = Path(build or BUILD)
    run_dir = Path(run_dir)
    expect = list(expect)
    key = cache_key(text, run_dir, build)
    entry = build / "cache" / f"{key}.json"
    if entry.is_file():
        stored = json.loads(entry.read_text())
        if set(stored) == set(expect):
            return stored

    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    deck = run_dir / "deck.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(init_folder(build).resolve()))
    done = subprocess.run([NGSPICE, "-b", deck.name], cwd=run_dir, capture_output=True,
                          text=True, env=environment)
    (run_dir / "ngspice.log").write_text(done.stdout + "\n--- stderr\n" + done.stderr)
    if done.returncode != 0:
        errors = [line.strip() for line in done.stderr.splitlines() if line.strip()]
        raise SpiceError(f"ngspice exited with {done.returncode}: " + " | ".join(errors[:3]), deck)
    if on_run is not None:
        on_run()
    values = parse_output(done.stdout, done.stderr, expect, temperature, deck)

    entry.parent.mkdir(parents=True, exist_ok=True)
    temporary = entry.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    temporary.write_text(json.dumps(values))
    temporary.replace(entry)
    return values
