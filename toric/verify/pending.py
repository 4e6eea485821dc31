# Pending-list check

import re
import sys
from pathlib import Path

DEFAULT_PATH = Path("signoff/pending")
PREFIXES = {"unbuilt", "misses", "tool"}
ACCURACY_CHECKS = {"arcs", "reference", "spec"}

ROW = re.compile(r"(?P<key>\S+)[ \t]+(?P<reason>\S.*)")
KEY = re.compile(r"[A-Za-z0-9_.*/\-:]+")


class PendingError(Exception):
    pass


def parse_key(key, where):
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python -m toric.verify.pending [PATH]", file=sys.stderr)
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
    if not bad:
        print(f"pending: {len(rows)} rows, none of arcs, reference or spec")
        return 0
    for number, key, _ in bad:
        print(f"pending: accuracy row not allowed: {key} (line {number})")
    return 1


if __name__ == "__main__":
    sys.exit(main())
