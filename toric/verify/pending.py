# Pending-list check

import re
import sys
import tomllib
from pathlib import Path

DEFAULT_PATH = Path("signoff/pending")
PREFIXES = {"unbuilt", "misses", "tool"}
ACCURACY_CHECKS = {"arcs", "reference", "spec"}

ROW = re.compile(r"(?P<key>\S+)[ \t]+(?P<reason>\S.*)")
KEY = re.compile(r"[A-Za-z0-9_.*/\-:]+")

# Rows of cells and corners left out of the written library
LIBERTY = "toric:liberty:"
LIBERTY_NAMES = re.compile(r"[^/:]+(?:/[^/:]+)?/present")
WILDCARDS = "*?["
MEASURED_ERROR = re.compile(r"(?<![\w.])[+-]?(?:\d+\.?\d*|\.\d+)\s*(?:%|ps\b)")


class PendingError(Exception):
    pass


def liberty_wildcard(key):
    """The first wildcard in the cell or corner of a toric:liberty key, or None."""
    if not key.startswith(LIBERTY):
        return None
    return next((char for char in key[len(LIBERTY):] if char in WILDCARDS), None)


def parse_key(key, where):
    # Name the wildcard, since ? and [ would otherwise read as a stray character
    wildcard = liberty_wildcard(key)
    if wildcard and not KEY.fullmatch(key):
        raise PendingError(f"{where}: key {key!r} holds the wildcard {wildcard!r} in its cell or corner")
    if not KEY.fullmatch(key):
        raise PendingError(f"{where}: key {key!r} holds a character outside [A-Za-z0-9_.*/-:]")
    fields = key.split(":")
    if len(fields) < 2:
        raise PendingError(f"{where}: key {key!r} has fewer than two ':'-separated fields")
    if "" in fields:
        raise PendingError(f"{where}: key {key!r} has an empty field")
    return fields


def read_rows(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path} cannot be read: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        # Skip blanks and comments
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{path} line {number}"
        match = ROW.fullmatch(line.rstrip())
        if not match:
            raise PendingError(f"{where}: expected 'KEY   REASON', got {line!r}")
        parse_key(match["key"], where)
        rows.append((number, match["key"], match["reason"]))
    return rows


def is_accuracy(key):
    configuration, check = key.split(":")[:2]
    # Project prefixes carry no check field
    if configuration in PREFIXES:
        return False
    return check in ACCURACY_CHECKS


def forbidden(rows):
    return [row for row in rows if is_accuracy(row[1])]


def liberty_faults(key, reason):
    """What keeps a toric:liberty row from naming one left-out cell or corner with its measured error."""
    if not key.startswith(LIBERTY):
        return []
    faults = []
    wildcard = liberty_wildcard(key)
    if wildcard:
        faults.append(f"its cell or corner holds the wildcard {wildcard!r}")
    if not LIBERTY_NAMES.fullmatch(key[len(LIBERTY):]):
        faults.append("its key is not CELL/CORNER/present or CORNER/present")
    if not MEASURED_ERROR.search(reason):
        faults.append("its reason gives no measured error (a number in % or ps)")
    return faults


def unsound_liberty(rows):
    """(line, key, faults) of every toric:liberty row that is refused."""
    found = [(number, key, liberty_faults(key, reason)) for number, key, reason in rows]
    return [row for row in found if row[2]]


def corner_key(key):
    """The corner of a row that lists a whole corner as not characterised, or None."""
    match = re.fullmatch(r"(?:toric|tool):liberty:([^/*:]+)/present", key)
    return match.group(1) if match else None


def read_corners(config):
    """Every corner of a sign-off configuration and its included limits, and those that name a lib."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text(encoding="utf-8"))
        included = data.get("include")
        limits = tomllib.loads((config.parent.parent / included).read_text(encoding="utf-8")) if included else {}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"{config} or its include cannot be read: {error}") from None
    corners = [entry["name"] for entry in limits.get("corner", []) + data.get("corner", []) if "name" in entry]
    if not corners:
        raise PendingError(f"{config} and its include name no corner")
    with_lib = {entry["name"] for entry in data.get("corner", []) + limits.get("corner", []) if entry.get("lib")}
    return list(dict.fromkeys(corners)), with_lib


def corner_mismatches(rows, corners, with_lib):
    """Corners with neither Liberty nor a pending row, and corners with both."""
    listed = {corner_key(key) for _, key, _ in rows} - {None}
    problems = []
    for corner in corners:
        if corner not in with_lib and corner not in listed:
            problems.append(f"corner {corner} has no lib in the configuration and no pending row")
        if corner in with_lib and corner in listed:
            problems.append(f"corner {corner} has a lib and still stands in the pending list")
    for corner in sorted(listed - set(corners)):
        problems.append(f"pending row names corner {corner}, which the configuration does not have")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    config = None
    if len(argv) >= 2 and argv[-2] == "--corners":
        config, argv = Path(argv[-1]), argv[:-2]
    if len(argv) > 1:
        print("usage: python -m toric.verify.pending [PATH] [--corners CONFIG]", file=sys.stderr)
        return 1
    path = Path(argv[0]) if argv else DEFAULT_PATH
    print(f"pending: reading {path}")
    try:
        rows = read_rows(path)
    except PendingError as error:
        print(f"pending: error: {error}")
        return 1
    # Show the whole list in the log
    width = max((len(key) for _, key, _ in rows), default=0)
    for number, key, reason in rows:
        print(f"  {number:>4}  {key:<{width}}  {reason}")
    bad = forbidden(rows)
    for number, key, _ in bad:
        print(f"pending: accuracy row not allowed: {key} (line {number})")

    # Refuse liberty rows that name no single cell or corner or give no error
    unsound = unsound_liberty(rows)
    for number, key, faults in unsound:
        print(f"pending: liberty row not allowed: {key} (line {number}), {' and '.join(faults)}")

    # Every corner needs Liberty or a row, since signoff stops flagging a corner once a bench runs there
    problems = []
    if config is not None:
        try:
            corners, with_lib = read_corners(config)
        except PendingError as error:
            print(f"pending: error: {error}")
            return 1
        problems = corner_mismatches(rows, corners, with_lib)
        for problem in problems:
            print(f"pending: {problem}")
        if not problems:
            print(f"pending: each of {len(corners)} corners has Liberty or a pending row, not both")
    if bad or unsound or problems:
        return 1
    print(f"pending: {len(rows)} rows, none of arcs, reference or spec")
    liberty = sum(key.startswith(LIBERTY) for _, key, _ in rows)
    if liberty:
        print(f"pending: {liberty} toric:liberty rows, each naming its cell or corner and its measured error")
    return 0


if __name__ == "__main__":
    sys.exit(main())
