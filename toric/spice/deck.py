# Deck templates

import re
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "decks"
FIELD = re.compile(r"\{\{\s*(\w+)\s*\}\}")


class DeckError(Exception):
    pass


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"no deck template {name!r} in {DECKS}")
    return path.read_text()


def render(text, **values):
    """Fill {{name}} fields; every field must be given and every value used."""
    used = set()

    def fill(match):
        key = match.group(1)
        if key not in values:
            raise DeckError(f"deck field {{{{{key}}}}} has no value")
        used.add(key)
        return str(values[key])

    out = FIELD.sub(fill, text)
    unused = set(values) - used
    if unused:
        raise DeckError(f"values given for no deck field: {', '.join(sorted(unused))}")
    return out


def render_template(name, **values):
    return render(template(name), **values)


def spice_number(value):
    return f"{value:.10e}"


def past(node, edge, volts):
    """An ngspice stop condition that holds while the node is beyond volts in the direction of its edge."""
    if edge == "rise":
        return f"when v({node}) > {spice_number(volts)}"
    if edge == "fall":
        return f"when v({node}) < {spice_number(volts)}"
    raise DeckError(f"edge {edge!r} is neither rise nor fall")
