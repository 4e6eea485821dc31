# Timing arcs

import itertools
from dataclasses import dataclass

import numpy as np

from toric.liberty.functions import parse

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"


@dataclass(frozen=True)
class SideState:
    pin: str
    output: str
    values: dict[str, bool]
    sense: str

    # Side pins keep the function's pin order
    @property
    def when(self):
        return "&".join(name if value else f"!{name}" for name, value in self.values.items())

    @property
    def sdf_cond(self):
        return "&&".join(f"{name}==1'b{int(value)}" for name, value in self.values.items())


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    states: list[SideState]

    @property
    def timing_sense(self):
        senses = {state.sense for state in self.states}
        if len(senses) == 1:
            return senses.pop()
        return NON_UNATE


def enumerate_arcs(output, function_text):
    function = parse(function_text)
    arcs = []
    for pin in function.pins:
        others = [name for name in function.pins if name != pin]
        states = []
        # Count in binary, first side pin most significant
        for bits in itertools.product((False, True), repeat=len(others)):
            values = dict(zip(others, bits))
            low = function.evaluate({**values, pin: False})
            high = function.evaluate({**values, pin: True})
            if low == high:
                continue
            sense = POSITIVE if high else NEGATIVE
            states.append(SideState(pin, output, values, sense))
        if states:
            arcs.append(Arc(pin, output, states))
    return arcs


def slowest(tables_by_state):
    if not tables_by_state:
        raise ValueError("no side states to combine")

    # Check every state has the same kinds
    kinds = list(tables_by_state[0])
    for tables in tables_by_state[1:]:
        if set(tables) != set(kinds):
            missing = sorted(set(kinds) ^ set(tables))
            raise ValueError(f"table kinds {missing} missing from some side states")

    # Check shapes and values
    arrays = [np.asarray(tables[kind], dtype=float) for tables in tables_by_state for kind in kinds]
    shapes = sorted({array.shape for array in arrays})
    if len(shapes) != 1 or len(shapes[0]) != 2:
        raise ValueError(f"tables must be 2-D and share one shape, got {shapes}")
    if not all(np.isfinite(array).all() for array in arrays):
        raise ValueError("NaN or infinity in side-state tables")

    # Take the worst state at each point
    return {
        kind: np.maximum.reduce([np.asarray(tables[kind], dtype=float) for tables in tables_by_state])
        for kind in kinds
    }
