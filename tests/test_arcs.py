# Cell functions and arcs

import itertools
import re

import numpy as np
import pytest

from toric import kit
from toric.liberty.arcs import enumerate_arcs, slowest
from toric.liberty.characterize import CellResult
from toric.liberty.functions import BASE_FUNCTIONS, FunctionError, function_of, parse
from toric.liberty.writer import liberty_text

EXPECTED = {
    "inv_2": lambda v: not v["A"],
    "buf_8": lambda v: v["A"],
    "clkbuf_4": lambda v: v["A"],
    "nand3_1": lambda v: not (v["A"] and v["B"] and v["C"]),
    "mux2_1": lambda v: v["A1"] if v["S"] else v["A0"],
    "a21oi_1": lambda v: not ((v["A1"] and v["A2"]) or v["B1"]),
    "nand2_1": lambda v: not (v["A"] and v["B"]),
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


# Conditional groups as the writer prints them, checked against the function

WRITTEN_GROUPS = {
    "mux2_1": [
        ("A0", "positive_unate", "!S&!A1", "S==1'b0&&A1==1'b0"),
        ("A0", "positive_unate", "!S&A1", "S==1'b0&&A1==1'b1"),
        ("S", "positive_unate", "!A0&A1", "A0==1'b0&&A1==1'b1"),
        ("S", "negative_unate", "A0&!A1", "A0==1'b1&&A1==1'b0"),
        ("A1", "positive_unate", "!A0&S", "A0==1'b0&&S==1'b1"),
        ("A1", "positive_unate", "A0&S", "A0==1'b1&&S==1'b1"),
    ],
    "a21oi_1": [
        ("A1", "negative_unate", "A2&!B1", "A2==1'b1&&B1==1'b0"),
        ("A2", "negative_unate", "A1&!B1", "A1==1'b1&&B1==1'b0"),
        ("B1", "negative_unate", "!A1&!A2", "A1==1'b0&&A2==1'b0"),
        ("B1", "negative_unate", "!A1&A2", "A1==1'b0&&A2==1'b1"),
        ("B1", "negative_unate", "A1&!A2", "A1==1'b1&&A2==1'b0"),
    ],
}
PINS = {"mux2_1": ("A0", "A1", "S"), "a21oi_1": ("A1", "A2", "B1")}
UNCONDITIONAL_SENSE = {
    "mux2_1": {"A0": "positive_unate", "S": "non_unate", "A1": "positive_unate"},
    "a21oi_1": {"A1": "negative_unate", "A2": "negative_unate", "B1": "negative_unate"},
}
WHEN_TERM = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)")
SDF_TERM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)==1'b([01])")


def parse_when(text):
    values = {}
    for term in text.split("&"):
        match = WHEN_TERM.fullmatch(term)
        if not match or match.group(2) in values:
            raise ValueError(f"garbled when {text!r} at {term!r}")
        values[match.group(2)] = not match.group(1)
    return values


def parse_sdf_cond(text):
    values = {}
    for term in text.split("&&"):
        match = SDF_TERM.fullmatch(term)
        if not match or match.group(1) in values:
            raise ValueError(f"garbled sdf_cond {text!r} at {term!r}")
        values[match.group(1)] = match.group(2) == "1"
    return values


@pytest.mark.parametrize("text", ["", "A&", "A&&B", "!!A", "A|B", "A&!A", "A & B"])
def test_parse_when_rejects_garbled(text):
    with pytest.raises(ValueError, match="garbled when"):
        parse_when(text)


@pytest.mark.parametrize("text", ["", "A==1'b1&", "A==1'b2", "A==1&&B==0", "A==1'b1&B==1'b0", "A==1'b0&&A==1'b1"])
def test_parse_sdf_cond_rejects_garbled(text):
    with pytest.raises(ValueError, match="garbled sdf_cond"):
        parse_sdf_cond(text)


def written_result(cell):
    """A result for one cell with made-up tables, enough for the writer to print every group."""
    output, function = function_of(cell)
    cell_arcs = enumerate_arcs(output, function)
    slews, loads = [0.01, 0.1, 1.5], [0.0, 0.01, 0.2]
    grid = np.add.outer(np.array(slews), np.array(loads)) + 0.01
    states = {(arc.pin, index): {kind: grid * (index + 1) for kind in KINDS}
              for arc in cell_arcs for index in range(len(arc.states))}
    unconditional = {arc.pin: slowest([states[(arc.pin, index)] for index in range(len(arc.states))])
                     for arc in cell_arcs}
    capacitance = {arc.pin: {"rise": 0.002, "fall": 0.0021} for arc in cell_arcs}
    return CellResult(cell=cell, corner=kit.corner("tt_025C_1v80"), output=output, function=function,
                      arcs=cell_arcs, slews=slews, loads=loads, tables=states, unconditional=unconditional,
                      capacitance=capacitance, between={"any": 0.5}, area=1.0)


def written_groups(text):
    """Each timing group's related pin, sense, when and sdf_cond, read from the Liberty text."""
    groups = []
    for body in text.split("timing () {")[1:]:
        fields = dict(re.findall(r'^\s*(related_pin|timing_sense|when|sdf_cond) : "([^"]*)";', body, re.M))
        groups.append((fields["related_pin"], fields["timing_sense"], fields.get("when"), fields.get("sdf_cond")))
    return groups


def sensitises(base, pin, sides):
    """The output at the input's 0 and 1 with the side pins held."""
    expected = EXPECTED[base]
    return expected({**sides, pin: False}), expected({**sides, pin: True})


CONDITIONAL_CELLS = [f"{library}__{base}" for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
                     for base in WRITTEN_GROUPS]


@pytest.mark.parametrize("cell", CONDITIONAL_CELLS)
def test_written_conditions_match_the_list(cell):
    base = cell.partition("__")[2]
    groups = written_groups(liberty_text(written_result(cell), "test"))
    print(f"{cell}: {len(groups)} timing groups written")

    # Conditional groups exactly as listed, in order
    assert [group for group in groups if group[2] is not None] == WRITTEN_GROUPS[base]

    # One unconditional group per arc, ahead of its states
    expected = []
    for pin, sense in UNCONDITIONAL_SENSE[base].items():
        expected.append((pin, sense, None, None))
        expected += [group for group in WRITTEN_GROUPS[base] if group[0] == pin]
    assert groups == expected


@pytest.mark.parametrize("base", sorted(WRITTEN_GROUPS))
def test_listed_conditions_sensitise_the_function(base):
    for pin, sense, when, sdf_cond in WRITTEN_GROUPS[base]:
        sides = parse_when(when)
        assert parse_sdf_cond(sdf_cond) == sides, f"{pin}: {when!r} and {sdf_cond!r} disagree"

        # Every side pin held, the input itself free
        assert set(sides) == set(PINS[base]) - {pin}

        # Output moves with the input, in the group's sense
        low, high = sensitises(base, pin, sides)
        assert low != high, f"{base} {pin} under {when!r} does not switch"
        if sense == "positive_unate":
            assert (low, high) == (False, True), f"{base} {pin} under {when!r} is not positive"
        else:
            assert sense == "negative_unate"
            assert (low, high) == (True, False), f"{base} {pin} under {when!r} is not negative"

        # Both polarities agree with the parsed text function too
        function = parse(BASE_FUNCTIONS[base][1])
        assert (function.evaluate({**sides, pin: False}), function.evaluate({**sides, pin: True})) == (low, high)


@pytest.mark.parametrize("base", sorted(WRITTEN_GROUPS))
def test_unlisted_states_do_not_sensitise(base):
    unlisted = 0
    for pin in PINS[base]:
        listed = [parse_when(when) for group_pin, _, when, _ in WRITTEN_GROUPS[base] if group_pin == pin]
        others = [name for name in PINS[base] if name != pin]

        # Every other side state holds the output
        for sides in truth_table(others):
            if sides in listed:
                continue
            low, high = sensitises(base, pin, sides)
            assert low == high, f"{base} {pin} switches under unlisted state {sides}"
            unlisted += 1
    print(f"{base}: {unlisted} unlisted side states hold the output")
    assert unlisted == {"mux2_1": 6, "a21oi_1": 7}[base]


def test_mux2_select_groups_one_per_state():
    select = [group for group in WRITTEN_GROUPS["mux2_1"] if group[0] == "S"]
    assert [sense for _, sense, _, _ in select] == ["positive_unate", "negative_unate"]
    assert UNCONDITIONAL_SENSE["mux2_1"]["S"] == "non_unate"


def test_a21oi_b1_has_three_states():
    assert len([group for group in WRITTEN_GROUPS["a21oi_1"] if group[0] == "B1"]) == 3


# Slowest of three side states (a21oi_1 B1)

def three_states():
    """Three states whose tables differ everywhere, each the slowest somewhere in every kind."""
    base = np.array([[1.0, 2.0, 3.0, 4.0], [5.0, 6.0, 7.0, 8.0], [9.0, 10.0, 11.0, 12.0]])
    bumps = [
        np.array([[0.9, 0.0, 0.3, 0.6], [0.0, 0.6, 0.9, 0.3], [0.3, 0.9, 0.0, 0.6]]),
        np.array([[0.3, 0.9, 0.0, 0.3], [0.6, 0.0, 0.3, 0.9], [0.9, 0.3, 0.6, 0.0]]),
        np.array([[0.6, 0.3, 0.9, 0.0], [0.9, 0.3, 0.6, 0.0], [0.0, 0.6, 0.3, 0.9]]),
    ]
    return [{kind: base * (position + 1) + bump * (position + 1) for position, kind in enumerate(KINDS)}
            for bump in bumps]


B1_SLOWEST_CELL_RISE = [[1.9, 2.9, 3.9, 4.6], [5.9, 6.6, 7.9, 8.9], [9.9, 10.9, 11.6, 12.9]]


def test_three_states_cross():
    states = three_states()
    for kind in KINDS:
        stack = np.stack([state[kind] for state in states])
        # Three different values at every point
        assert all(len(set(stack[:, i, j])) == 3 for i in range(3) for j in range(4))
        # Each state the slowest somewhere
        assert set(np.argmax(stack, axis=0).ravel()) == {0, 1, 2}


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_slowest_of_three_in_every_order(order):
    states = [three_states()[index] for index in order]
    result = slowest(states)
    assert set(result) == set(KINDS)
    np.testing.assert_allclose(result["cell_rise"], B1_SLOWEST_CELL_RISE, rtol=0, atol=1e-12)
    for position, kind in enumerate(KINDS):
        expected = np.maximum(np.maximum(states[0][kind], states[1][kind]), states[2][kind])
        assert np.array_equal(result[kind], expected)
        np.testing.assert_allclose(result[kind], np.array(B1_SLOWEST_CELL_RISE) * (position + 1), atol=1e-12)


def test_slowest_leaves_its_input_alone():
    states = three_states()
    before = [{kind: table.copy() for kind, table in state.items()} for state in states]
    slowest(states)
    for state, kept in zip(states, before):
        assert all(np.array_equal(state[kind], kept[kind]) for kind in KINDS)


@pytest.mark.parametrize("index", range(3))
def test_slowest_of_three_rejects_nan(index):
    states = three_states()
    states[index]["rise_transition"][2, 3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        slowest(states)


@pytest.mark.parametrize("index", range(3))
def test_slowest_of_three_rejects_shape_mismatch(index):
    states = three_states()
    states[index]["cell_fall"] = states[index]["cell_fall"][:, :3]
    with pytest.raises(ValueError, match="shape"):
        slowest(states)


def test_slowest_of_three_rejects_one_dimensional_tables():
    states = [{kind: table[0] for kind, table in state.items()} for state in three_states()]
    with pytest.raises(ValueError, match="2-D"):
        slowest(states)


@pytest.mark.parametrize("index", range(3))
def test_slowest_of_three_rejects_missing_kind(index):
    states = three_states()
    del states[index]["cell_rise"]
    with pytest.raises(ValueError, match="cell_rise"):
        slowest(states)


def test_slowest_of_three_rejects_extra_kind():
    states = three_states()
    states[1]["rise_power"] = states[1]["cell_rise"]
    with pytest.raises(ValueError, match="rise_power"):
        slowest(states)


def test_slowest_of_three_rejects_empty_state_and_list():
    states = three_states()
    states[2] = {}
    with pytest.raises(ValueError, match="missing"):
        slowest(states)
    with pytest.raises(ValueError, match="no side states"):
        slowest([])


def test_slowest_refuses_infinity_in_any_state():
    good = {"cell_rise": np.ones((2, 2)), "rise_transition": np.ones((2, 2))}
    for position in range(3):
        states = [dict(good) for _ in range(3)]
        states[position] = {**good, "cell_rise": np.array([[1.0, np.inf], [1.0, 1.0]])}
        with pytest.raises(ValueError, match="infinity"):
            slowest(states)
