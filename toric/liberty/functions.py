# Cell functions

import re
from dataclasses import dataclass

LIBRARIES = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")

BASE_FUNCTIONS = {
    "inv_2": ("Y", "!A"),
    "buf_8": ("X", "A"),
    "clkbuf_4": ("X", "A"),
    "nand3_1": ("Y", "!(A & B & C)"),
    "mux2_1": ("X", "(A0&!S) | (A1&S)"),
    "a21oi_1": ("Y", "!((A1&A2) | B1)"),
    "nand2_1": ("Y", "!(A & B)"),
}

TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()])|(\S)")
OR_OPERATORS = ("|", "+")
AND_OPERATORS = ("&", "*")


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Function:
    text: str
    pins: tuple[str, ...]
    tree: tuple

    def evaluate(self, values):
        return _evaluate(self.tree, values, self.text)


def _tokenize(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, operator, stray = match.groups()
        # Reject unknown characters
        if stray:
            raise FunctionError(f"unexpected character {stray!r} in function {text!r}")
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        else:
            tokens.append(("op", operator))
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokenize(text)
        self.index = 0
        self.pins = []

    def fail(self, problem):
        raise FunctionError(f"{problem} in function {self.text!r}")

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return (None, None)

    def take_operator(self, operators):
        kind, value = self.peek()
        if kind == "op" and value in operators:
            self.index += 1
            return True
        return False

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        tree = self.parse_or()
        if self.index < len(self.tokens):
            self.fail(f"unexpected {self.tokens[self.index][1]!r}")
        return tree

    # Descend from OR to XOR, AND, NOT
    def parse_or(self):
        tree = self.parse_xor()
        while self.take_operator(OR_OPERATORS):
            tree = ("or", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_and()
        while self.take_operator(("^",)):
            tree = ("xor", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_not()
        while self.take_operator(AND_OPERATORS):
            tree = ("and", tree, self.parse_not())
        return tree

    def parse_not(self):
        if self.take_operator(("!",)):
            return ("not", self.parse_not())
        tree = self.parse_operand()
        while self.take_operator(("'",)):
            tree = ("not", tree)
        return tree

    def parse_operand(self):
        kind, value = self.peek()
        if kind is None:
            self.fail("missing operand at end")
        if kind == "op" and value == "(":
            self.index += 1
            tree = self.parse_or()
            if not self.take_operator((")",)):
                self.fail("unbalanced parentheses")
            return tree
        if kind == "op":
            self.fail(f"unexpected {value!r}")
        self.index += 1
        # Record pins in order of appearance
        if kind == "pin" and value not in self.pins:
            self.pins.append(value)
        return (kind, value)


def _evaluate(tree, values, text):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]} in function {text!r}")
        return bool(values[tree[1]])
    if kind == "not":
        return not _evaluate(tree[1], values, text)
    left = _evaluate(tree[1], values, text)
    right = _evaluate(tree[2], values, text)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def parse(text):
    parser = _Parser(text)
    tree = parser.parse()
    return Function(text, tuple(parser.pins), tree)


def function_of(cell):
    # Split library from base name
    library, separator, base = cell.partition("__")
    if not separator:
        reason = "the name has no library prefix (a full name such as sky130_fd_sc_hd__inv_2)"
    elif library not in LIBRARIES:
        reason = f"library {library!r} is not one that Toric characterises ({', '.join(LIBRARIES)})"
    elif base not in BASE_FUNCTIONS:
        reason = f"{library} has no cell {base!r} that Toric characterises ({', '.join(BASE_FUNCTIONS)})"
    else:
        return BASE_FUNCTIONS[base]
    raise FunctionError(f"no function known for cell {cell!r}: {reason}")
