# Cell functions and arcs

import itertools
import re

import numpy as np
import pytest

from toric.liberty.arcs import enumerate_arcs, slowest
from toric.liberty.functions import BASE_FUNCTIONS, FunctionError, function_of, parse

EXPECTED = {
    "inv_2": lambda v: not v["A"],
    "buf_8": lambda v: v["A"],
    "clkbuf_4": lambda v: v["A"],
    "nand3_1": lambda v: not (v["A"] and v["B"] and v["C"]),
    "mux2_1": lambda v: v["A1"] if v["S"] else v["A0"],
    "a21oi_1": lambda v: not ((v["A1"] and v["A2"]) or v["B1"]),
}


def truth_table(pins):
    for bits in itertools.product((False, True), repeat=len(pins)):
        yield dict(zip(pins, bits))


def same_function(text, expected):
    function = parse(text)
    return all(function.evaluate(values) == expected(values) for values in truth_table(function.pins))


@pytest.mark.parametrize("base", sorted(BASE_FUNCTIONS))
def test_base_function_truth_table(base):
    assert same_function(BASE_FUNCTIONS[base][1], EXPECTED[base])


def test_pins_in_order_of_appearance():
    assert parse("(A0&!S) | (A1&S)").pins == ("A0", "S", "A1")


@pytest.mark.parametrize(
    "text, expected",
    [
        ("A'", lambda v: not v["A"]),
        ("(A&B)'", lambda v: not (v["A"] and v["B"])),
        ("A + B", lambda v: v["A"] or v["B"]),
        ("A * B", lambda v: v["A"] and v["B"]),
        ("A ^ B", lambda v: v["A"] != v["B"]),
        ("A | B ^ C & D", lambda v: v["A"] or (v["B"] != (v["C"] and v["D"]))),
        ("!A & B", lambda v: (not v["A"]) and v["B"]),
        ("A & 1 | 0", lambda v: v["A"]),
    ],
)
def test_operator_forms(text, expected):
    assert same_function(text, expected)


@pytest.mark.parametrize("text", ["A &", "(A", "", "A $ B", "A)", "A B", "!"])
def test_garbled_function_raises(text):
    with pytest.raises(FunctionError, match=re.escape(repr(text))):
        parse(text)


def test_missing_pin_value_raises():
    with pytest.raises(FunctionError, match="B"):
        parse("A & B").evaluate({"A": True})


def test_function_of_both_libraries():
    assert function_of("sky130_fd_sc_hd__inv_2") == ("Y", "!A")
    assert function_of("sky130_fd_sc_hdll__mux2_1") == ("X", "(A0&!S) | (A1&S)")


@pytest.mark.parametrize("cell", ["nokit__inv_2", "sky130_fd_sc_hd__nokit", "inv_2"])
def test_function_of_unknown_cell_raises(cell):
    with pytest.raises(FunctionError, match=cell):
        function_of(cell)


def arcs_of(base):
    return {arc.pin: arc for arc in enumerate_arcs(*BASE_FUNCTIONS[base])}


def test_a21oi_arcs():
    arcs = enumerate_arcs(*BASE_FUNCTIONS["a21oi_1"])
    assert [arc.pin for arc in arcs] == ["A1", "A2", "B1"]
    assert all(arc.output == "Y" and arc.timing_sense == "negative_unate" for arc in arcs)
    a1, a2, b1 = arcs
    assert [state.values for state in a1.states] == [{"A2": True, "B1": False}]
    assert [state.values for state in a2.states] == [{"A1": True, "B1": False}]
    assert [state.when for state in b1.states] == ["!A1&!A2", "!A1&A2", "A1&!A2"]


def test_a21oi_conditions():
    a1 = arcs_of("a21oi_1")["A1"].states[0]
    assert a1.when == "A2&!B1"
    assert a1.sdf_cond == "A2==1'b1&&B1==1'b0"
    b1 = arcs_of("a21oi_1")["B1"].states[1]
    assert b1.sdf_cond == "A1==1'b0&&A2==1'b1"


def test_mux2_data_arcs():
    arcs = arcs_of("mux2_1")
    assert [state.values for state in arcs["A0"].states] == [
        {"S": False, "A1": False},
        {"S": False, "A1": True},
    ]
    assert [state.values for state in arcs["A1"].states] == [
        {"A0": False, "S": True},
        {"A0": True, "S": True},
    ]
    assert arcs["A0"].timing_sense == arcs["A1"].timing_sense == "positive_unate"


def test_mux2_select_arc_is_non_unate():
    select = arcs_of("mux2_1")["S"]
    assert [(state.values, state.sense) for state in select.states] == [
        ({"A0": False, "A1": True}, "positive_unate"),
        ({"A0": True, "A1": False}, "negative_unate"),
    ]
    assert [state.when for state in select.states] == ["!A0&A1", "A0&!A1"]
    assert select.states[1].sdf_cond == "A0==1'b1&&A1==1'b0"
    assert select.timing_sense == "non_unate"


def test_inv_arc_has_no_side_inputs():
    [arc] = enumerate_arcs(*BASE_FUNCTIONS["inv_2"])
    [state] = arc.states
    assert (arc.pin, arc.output, arc.timing_sense) == ("A", "Y", "negative_unate")
    assert state.values == {} and state.when == "" and state.sdf_cond == ""


def test_nand3_arcs():
    arcs = enumerate_arcs(*BASE_FUNCTIONS["nand3_1"])
    assert [arc.pin for arc in arcs] == ["A", "B", "C"]
    assert [len(arc.states) for arc in arcs] == [1, 1, 1]
    assert [arc.states[0].when for arc in arcs] == ["B&C", "A&C", "A&B"]
    assert all(arc.timing_sense == "negative_unate" for arc in arcs)


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def tables(offset):
    grid = np.arange(6.0).reshape(2, 3)
    return {kind: grid * (i + 1) + offset for i, kind in enumerate(KINDS)}


def crossing_states():
    # Mirror columns so the states cross
    first = tables(0.0)
    second = {kind: table[:, ::-1] + 0.5 for kind, table in first.items()}
    return first, second


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_takes_elementwise_maximum(order):
    states = [crossing_states()[i] for i in order]
    result = slowest(states)
    for kind in KINDS:
        first, second = states[0][kind], states[1][kind]
        assert (first != second).all()
        assert (first > second).any() and (second > first).any()
        assert np.array_equal(result[kind], np.maximum(first, second))


def test_slowest_crossing_values():
    result = slowest(list(crossing_states()))
    assert np.array_equal(result["cell_rise"], [[2.5, 1.5, 2.0], [5.5, 4.5, 5.0]])


def test_slowest_rejects_missing_kind():
    first, second = crossing_states()
    del second["fall_transition"]
    with pytest.raises(ValueError, match="fall_transition"):
        slowest([first, second])


def test_slowest_rejects_shape_mismatch():
    first, second = crossing_states()
    second["cell_rise"] = np.zeros((3, 2))
    with pytest.raises(ValueError, match="shape"):
        slowest([first, second])


def test_slowest_rejects_empty():
    with pytest.raises(ValueError):
        slowest([])


def test_slowest_rejects_nan():
    first, second = crossing_states()
    second["cell_fall"][1, 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        slowest([first, second])
