# Resistor model cards

import ast
import functools
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from toric import kit
from toric.spice.header import SWITCHES

MODEL_FILE = "models_resistors.spice"
PARAMETER_FILE = "parameters_res_nom.spice"

# ngspice reads tref on an R card as an unknown parameter and uses its own TNOM of 27 C instead
NGSPICE_TNOM = 27.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])(?![\w.])", re.IGNORECASE)
ASSIGNMENT = re.compile(r"\s*([A-Za-z_][\w.]*)\s*=(?!=)\s*")
SWITCH = re.compile(r"^mc_\w+_switch$", re.IGNORECASE)

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}
SIGNS = {ast.USub: operator.neg, ast.UAdd: operator.pos}


class CardError(ValueError):
    pass


@dataclass(frozen=True)
class Card:
    """Temperature coefficients of one R model card, as ngspice 45 applies them."""
    name: str
    subcircuit: str   # None for a card outside any subcircuit
    tc1: float
    tc2: float
    tnom: float       # the card's tnom, else NGSPICE_TNOM
    tnom_given: bool
    tref: float       # written on the card but not applied by ngspice 45; None when absent

    def drift_pct(self, temperature, reference=27.0):
        return drift_pct(self.tc1, self.tc2, self.tnom, temperature, reference)


@dataclass
class Scope:
    """Parameters and model cards of the top level or of one subcircuit, as raw text."""
    name: str
    parameters: dict
    models: dict


def drift_pct(tc1, tc2, tnom, temperature, reference=27.0):
    """Percent change of R from reference to temperature, with R(T) = R0 (1 + tc1 (T - tnom) + tc2 (T - tnom)^2)."""
    for label, value in (("tc1", tc1), ("tc2", tc2), ("tnom", tnom), ("temperature", temperature),
                         ("reference", reference)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CardError(f"{label} {value!r} is not a finite number")

    # Form the factor at both temperatures
    def factor(t):
        return 1.0 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2

    base = factor(reference)
    if base <= 0.0:
        raise CardError(f"the card gives no positive resistance at the reference {reference:g} C")
    return (factor(temperature) / base - 1.0) * 100.0


def logical_lines(text, source):
    """SPICE lines with their + continuations joined, comments dropped, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        # Drop comments and blanks
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$\s|//", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        # Join continuations
        if stripped.startswith("+"):
            if not lines:
                raise CardError(f"{source}:{number}: a continuation line with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def balanced(text, start, where):
    """The index just past the brace that closes the one at start."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise CardError(f"{where}: unbalanced braces in {text[start:]!r}")


def assignments(text, where):
    """Pairs of name and raw value text from 'name = value ...'; anything else fails."""
    pairs = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = ASSIGNMENT.match(text, position)
        if not match:
            raise CardError(f"{where}: unparsed text {text[position:]!r}")
        name, position = match.group(1), match.end()
        if position >= len(text):
            raise CardError(f"{where}: {name} has no value")
        # Take a braced, quoted or bare value
        if text[position] == "{":
            end = balanced(text, position, where)
        elif text[position] in "'\"":
            end = text.find(text[position], position + 1) + 1
            if end == 0:
                raise CardError(f"{where}: unclosed quote in {text[position:]!r}")
        else:
            end = position
            while end < len(text) and not text[end].isspace():
                end += 1
        # Keep a tail up to the next assignment, such as a Monte Carlo term
        following = ASSIGNMENT.search(text, end)
        stop = following.start() if following else len(text)
        pairs.append((name, text[position:stop].strip()))
        position = stop
    return pairs


def parse_deck(text, source, into=None):
    """Parameters and model cards of a model file, at the top level and per subcircuit."""
    top, subcircuits = into or (Scope(None, {}, {}), {})
    scope = top
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if scope is not top:
                raise CardError(f"{where}: .subckt inside {scope.name}")
            if len(words) < 2:
                raise CardError(f"{where}: .subckt without a name")
            name = words[1].lower()
            if name in subcircuits:
                raise CardError(f"{where}: subcircuit {words[1]} is defined twice")
            scope = subcircuits[name] = Scope(words[1], {}, {})
            # Keep the header's defaults, which follow the nodes
            rest = line.split(None, 2)[2] if len(words) > 2 else ""
            first = ASSIGNMENT.search(rest)
            if first:
                define(scope.parameters, assignments(rest[first.start():], where), where)
        elif keyword == ".ends":
            if scope is top:
                raise CardError(f"{where}: .ends with no open subcircuit")
            scope = top
        elif keyword == ".param":
            define(scope.parameters, assignments(line[len(words[0]):], where), where)
        elif keyword == ".model":
            if len(words) < 3:
                raise CardError(f"{where}: .model needs a name and a type")
            name = words[1].lower()
            if name in scope.models:
                raise CardError(f"{where}: model {words[1]} is defined twice")
            body = line.split(None, 3)[3] if len(words) > 3 else ""
            body = body.strip()
            if body.startswith("(") and body.endswith(")"):
                body = body[1:-1]
            scope.models[name] = (words[1], words[2].lower(), dict(
                (key.lower(), value) for key, value in assignments(body, where)), where)
    if scope is not top:
        raise CardError(f"{source}: subcircuit {scope.name} has no .ends")
    return top, subcircuits


def define(parameters, pairs, where):
    for name, value in pairs:
        key = name.lower()
        if key in parameters and parameters[key][0] != value:
            raise CardError(f"{where}: parameter {name} is defined twice, as {parameters[key][0]!r} "
                            f"and {value!r}")
        parameters[key] = (value, where)


class Evaluator:
    """Numbers, names, + - * / ** and parentheses over the .param values of a deck."""

    def __init__(self, top, local=None):
        self.top = top
        self.local = local
        self.values = {}
        self.busy = set()

    def name(self, name, where):
        key = name.lower()
        for scope in (self.local, self.top):
            if scope is not None and key in scope.parameters:
                cache = (scope.name, key)
                if cache not in self.values:
                    if cache in self.busy:
                        raise CardError(f"{where}: parameter {name} depends on itself")
                    self.busy.add(cache)
                    text, origin = scope.parameters[key]
                    self.values[cache] = self.value(text, f"{origin} ({name})")
                    self.busy.discard(cache)
                return self.values[cache]
        raise CardError(f"{where}: unknown parameter {name!r}")

    def value(self, text, where):
        """A raw value: a braced or quoted expression, a bare one, and a Monte Carlo tail that must be off."""
        text = text.strip()
        tail = ""
        if text.startswith("{"):
            end = balanced(text, 0, where)
            body, tail = text[1:end - 1].strip(), text[end:].strip()
            if len(body) >= 2 and body[0] == body[-1] and body[0] in "'\"":
                body = body[1:-1]
        elif text[:1] in "'\"":
            body = text[1:-1]
        else:
            body = text
        result = self.expression(body, where)
        if tail:
            self.check_tail(tail, where)
        return result

    def check_tail(self, tail, where):
        # Drop a term such as '+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)' only while its switch is 0
        if not tail.startswith("+"):
            raise CardError(f"{where}: unparsed text after the value: {tail!r}")
        factors = [factor.strip() for factor in tail[1:].split("*")]
        switches = [factor for factor in factors if SWITCH.match(factor)]
        if not switches:
            raise CardError(f"{where}: a term after the braces with no Monte Carlo switch: {tail!r}")
        if all(self.name(switch, where) != 0.0 for switch in switches):
            raise CardError(f"{where}: the Monte Carlo term {tail!r} is switched on")

    def expression(self, text, where):
        if not text.strip():
            raise CardError(f"{where}: empty expression")
        # Turn SPICE suffixes into exponents
        plain = SUFFIXED.sub(lambda match: repr(float(match.group(1)) * SUFFIXES[match.group(2).lower()]), text)
        try:
            tree = ast.parse(plain.strip(), mode="eval")
        except SyntaxError:
            raise CardError(f"{where}: unparsed expression {text!r}") from None
        try:
            result = self.node(tree.body, text, where)
        except (ZeroDivisionError, OverflowError) as error:
            raise CardError(f"{where}: {text!r} cannot be evaluated: {error}") from None
        if isinstance(result, complex) or not math.isfinite(result):
            raise CardError(f"{where}: {text!r} gives {result!r}")
        return float(result)

    def node(self, node, text, where):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.Name):
            return self.name(node.id, where)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node(node.left, text, where), self.node(node.right, text, where))
        if isinstance(node, ast.UnaryOp) and type(node.op) in SIGNS:
            return SIGNS[type(node.op)](self.node(node.operand, text, where))
        raise CardError(f"{where}: {text!r} holds {ast.unparse(node)!r}, which the card reader does not evaluate")


def kit_files():
    folder = kit.combined_dir() / "continuous"
    files = [folder / PARAMETER_FILE, folder / MODEL_FILE]
    for path in files:
        if not path.is_file():
            raise CardError(f"model file {path} is missing")
    return files


def read_files(files):
    # Parse each set of files once, keyed on their paths and modification times
    paths = [Path(path) for path in files]
    for path in paths:
        if not path.is_file():
            raise CardError(f"model file {path} is missing")
    return _parsed(tuple((str(path), path.stat().st_mtime_ns) for path in paths))


@functools.lru_cache(maxsize=8)
def _parsed(stamped):
    # Read Toric's header switches first, then the files in order
    deck = parse_deck("\n".join(SWITCHES), "toric header switches")
    for path, _ in stamped:
        deck = parse_deck(Path(path).read_text(errors="replace"), path, into=deck)
    return deck


def resistor_card(model_name, subcircuit=None, files=None):
    """tc1, tc2, tnom and tref of a '.model NAME r' card, at the top level or inside a named subcircuit."""
    top, subcircuits = read_files(files or kit_files())
    local = None
    if subcircuit is not None:
        local = subcircuits.get(subcircuit.lower())
        if local is None:
            raise CardError(f"no subcircuit {subcircuit!r} in the model files")
    scope = local or top
    entry = scope.models.get(model_name.lower())
    if entry is None:
        holders = [each.name for each in subcircuits.values() if model_name.lower() in each.models]
        inside = f"; it is inside subcircuit {', '.join(holders)}, so name the subcircuit" if holders else ""
        place = f"subcircuit {subcircuit}" if subcircuit else "the top level of the model files"
        raise CardError(f"no model {model_name!r} in {place}{inside}")
    name, kind, values, where = entry
    if kind != "r":
        raise CardError(f"{where}: model {name} is of type {kind}, not r")

    # Evaluate the coefficients; ngspice takes 0 for an absent tc1 or tc2
    evaluator = Evaluator(top, local)
    number = {key: evaluator.value(values[key], f"{where} ({name} {key})")
              for key in ("tc1", "tc2", "tnom", "tref") if key in values}
    return Card(name, local.name if local else None, number.get("tc1", 0.0), number.get("tc2", 0.0),
                number.get("tnom", NGSPICE_TNOM), "tnom" in number, number.get("tref"))
