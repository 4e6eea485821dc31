# Ceff by a bracketing root search

import math
from pathlib import Path

import pytest

from toric.kit import ROOT, load_corners
from toric.net.network import NetError, Network
from toric.net.stagefile import read_stage
from toric.stage import integrate as integrate_module
from toric.stage.ceff import (HALVING_STEPS, ITERATION_STEPS, MAX_EVALUATIONS, TOLERANCE, Unmet, balance_root,
                              effective_capacitance)
from toric.stage.delay import compute
from toric.stage.driver import OutOfTable, driver_arc
from toric.stage.moments import moments
from toric.stage.pimodel import pi_model

FEMTOFARAD = 1e-15
KILOHM = 1e3
NANOSECOND = 1e-9
LIBS = ROOT / "libs" / "tt_025C_1v80"
FIXTURES = Path(__file__).parent / "fixtures"
REVIEW_CASE = FIXTURES / "review" / "hd_buf_8_nwell_pull.toml"
ABOVE_MAX_CASE = FIXTURES / "solver" / "hd_inv_2_30k_500f.toml"
SLEW = 0.1 * NANOSECOND

# Root of the synthetic balances
ROOT_LOAD = 2 * FEMTOFARAD


def approx(expected, rel):
    # Give no absolute tolerance, because pytest's default of 1e-12 would pass any two values in F
    return pytest.approx(expected, rel=rel, abs=0)


def arc(cell="sky130_fd_sc_hd__inv_2", edge="rise"):
    return driver_arc(LIBS / f"{cell}.lib", cell, "A", edge)


def section(resistance, far):
    """The driver node, a resistor, and a far capacitor."""
    return Network("section", ["drive", "far"], [(0, 1, resistance)], [(1, None, far)], {"far": 1})


def pi_of(network):
    found = moments(network)
    return pi_model(found.y1, found.y2, found.y3)


def recorded(charged):
    """A balance that keeps every load it is asked for."""
    loads = []

    def balance(load):
        loads.append(load)
        return charged(load)
    return balance, loads


def check_bracket(charged, high, loads):
    """Hold every point strictly inside the bracket of the points before it, and the bracket to half its
    width within every HALVING_STEPS + 1 evaluations."""
    assert loads[0] == high
    low, widths = 0.0, [high]
    for load in loads[1:]:
        assert low < load < high, f"{load!r} F outside the bracket {low!r} to {high!r} F"
        if charged(load) > load:
            low = load
        else:
            high = load
        widths.append(high - low)
    for later in range(HALVING_STEPS + 1, len(widths)):
        assert widths[later] <= 0.5 * widths[later - HALVING_STEPS - 1]


def cycling(load):
    return 2 * ROOT_LOAD - load


def flat(load):
    return ROOT_LOAD


def steep(load):
    return ROOT_LOAD + 10 * (ROOT_LOAD - load)


def curved(load):
    return ROOT_LOAD ** 2 / load


def jump(load):
    # Step across the root by 5 % of it, so that the balance never holds to the tolerance at any point
    return load + 0.05 * ROOT_LOAD * (1 if load < ROOT_LOAD else -1)


# Synthetic balances

@pytest.mark.parametrize("start", [1.5, 1.99])
def test_substitution_cycles_where_the_search_converges(start):
    # Run plain substitution first: it alternates between two loads for ever
    load, taken = start * ROOT_LOAD, []
    for _ in range(6):
        load = cycling(load)
        taken.append(load / ROOT_LOAD)
    print(f"\nsubstitution from {start} a: {', '.join(f'{value:.4g}' for value in taken)} a")
    assert taken[0::2] == approx([2 - start] * 3, rel=1e-12)
    assert taken[1::2] == approx([start] * 3, rel=1e-12)

    # Search the same balance
    balance, loads = recorded(cycling)
    root = balance_root(balance, start * ROOT_LOAD, "cycling")
    print(f"search: {root.load / ROOT_LOAD!r} a after {root.evaluations} evaluations")
    assert root.load == approx(ROOT_LOAD, rel=TOLERANCE)
    assert root.charged == cycling(root.load)
    assert root.evaluations == len(loads)
    check_bracket(cycling, start * ROOT_LOAD, loads)


@pytest.mark.parametrize("charged, start", [(cycling, 1.7), (flat, 60.0), (steep, 1.05), (curved, 50.0), (jump, 5.0)],
                         ids=["cycling", "flat", "steep", "curved", "jump"])
def test_search_keeps_inside_a_halving_bracket(charged, start):
    balance, loads = recorded(charged)
    root = balance_root(balance, start * ROOT_LOAD, charged.__name__)
    print(f"\n{charged.__name__}: {root.load / ROOT_LOAD!r} a after {root.evaluations} evaluations at "
          f"{', '.join(f'{load / ROOT_LOAD:.6g}' for load in loads)} a")
    check_bracket(charged, start * ROOT_LOAD, loads)
    assert root.load == approx(ROOT_LOAD, rel=TOLERANCE)
    assert root.evaluations == len(loads)


def test_jump_closes_the_bracket_on_the_root():
    # No point meets the balance, so the search ends on a bracket of 0.1 % around the root
    balance, loads = recorded(jump)
    root = balance_root(balance, 5 * ROOT_LOAD, "jump")
    below = max(load for load in loads if load < ROOT_LOAD)
    above = min(load for load in loads if load >= ROOT_LOAD)
    print(f"\nbracket {below / ROOT_LOAD!r} to {above / ROOT_LOAD!r} a, Ceff {root.load / ROOT_LOAD!r} a")
    assert above - below <= TOLERANCE * below
    assert root.load in (below, above)
    assert all(abs(jump(load) - load) > TOLERANCE * load for load in loads)


def test_root_at_zero_ends_at_the_count():
    # A net that takes half its load has its root at zero, below every bracket that the search can close
    balance, loads = recorded(lambda load: 0.5 * load)
    with pytest.raises(NetError, match=f"half: Ceff of the whole net has not settled within 0.1 % after "
                                       f"{MAX_EVALUATIONS} evaluations") as failure:
        balance_root(balance, 10 * ROOT_LOAD, "half")
    print(f"\n{failure.value}")
    assert len(loads) == MAX_EVALUATIONS
    check_bracket(lambda load: 0.5 * load, 10 * ROOT_LOAD, loads)


@pytest.mark.parametrize("charged", [lambda load: 1.01 * load, lambda load: load + ROOT_LOAD],
                         ids=["above in proportion", "above by a constant"])
def test_balance_unmet_at_the_upper_end_raises(charged):
    balance, loads = recorded(charged)
    with pytest.raises(Unmet, match="unmet: the net takes") as failure:
        balance_root(balance, ROOT_LOAD, "unmet")
    print(f"\n{failure.value}")
    assert loads == [ROOT_LOAD]
    assert failure.value.load == ROOT_LOAD
    assert failure.value.charged == charged(ROOT_LOAD)
    assert isinstance(failure.value, NetError)


# Tolerance on either side of the root

def linear(slope):
    """charged(C) = a + slope (C - a), whose balance falls through a with a slope of slope - 1."""
    return lambda load: ROOT_LOAD + slope * (load - ROOT_LOAD)


@pytest.mark.parametrize("step, accepted", [(1 - 1e-6, True), (1 + 1e-6, False)], ids=["inside", "past"])
@pytest.mark.parametrize("side", ["above", "below"])
def test_tolerance_at_the_upper_end(side, step, accepted):
    # Start on the load whose balance is exactly the tolerance away, on either side of a flat charge
    edge = ROOT_LOAD / (1 - TOLERANCE) if side == "above" else ROOT_LOAD / (1 + TOLERANCE)
    high = ROOT_LOAD + (edge - ROOT_LOAD) * step
    balance, loads = recorded(flat)
    print(f"\nupper end {high / ROOT_LOAD!r} a, balance {(ROOT_LOAD - high) / high * 100:+.7f} % of it")
    if accepted:
        assert balance_root(balance, high, "edge").load == high
    elif side == "above":
        root = balance_root(balance, high, "edge")
        assert (root.load, root.evaluations) == (ROOT_LOAD, 2)
    else:
        with pytest.raises(Unmet):
            balance_root(balance, high, "edge")
    assert len(loads) == (1 if accepted or side == "below" else 2)


@pytest.mark.parametrize("step, accepted", [(1 - 1e-6, True), (1 + 1e-6, False)], ids=["inside", "past"])
@pytest.mark.parametrize("side, slope", [("above", 0.5), ("below", -0.5)])
def test_tolerance_inside_the_bracket(side, slope, step, accepted):
    # Put the substitution point from the upper end where its balance is exactly the tolerance away:
    # there |charged - C| = |slope - 1| |slope| d against the tolerance of C = a + slope d
    distance = TOLERANCE * ROOT_LOAD / (abs(slope - 1) * abs(slope) - TOLERANCE * slope)
    high = ROOT_LOAD + distance * step
    charged = linear(slope)
    balance, loads = recorded(charged)
    root = balance_root(balance, high, "inside")
    second = loads[1]
    print(f"\nsecond point {second / ROOT_LOAD!r} a ({side} the root), balance "
          f"{(charged(second) - second) / second * 100:+.7f} % of it; Ceff {root.load / ROOT_LOAD!r} a after "
          f"{root.evaluations} evaluations")
    assert (second > ROOT_LOAD) == (side == "above")
    if accepted:
        assert (root.load, root.evaluations) == (second, 2)
    else:
        assert root.evaluations == 3
        assert root.load == approx(ROOT_LOAD, rel=1e-12)


# Count of evaluations

@pytest.mark.parametrize("charged, start", [(cycling, 1.5), (jump, 5.0)], ids=["cycling", "jump"])
def test_search_fails_one_evaluation_short(charged, start):
    settled = balance_root(charged, start * ROOT_LOAD, "count")
    print(f"\n{charged.__name__}: settled after {settled.evaluations} evaluations")
    assert settled.evaluations >= 3
    assert balance_root(charged, start * ROOT_LOAD, "count", max_evaluations=settled.evaluations) == settled
    with pytest.raises(NetError, match=f"count: Ceff of the whole net has not settled within 0.1 % after "
                                       f"{settled.evaluations - 1} evaluations"):
        balance_root(charged, start * ROOT_LOAD, "count", max_evaluations=settled.evaluations - 1)


# Garbled inputs

@pytest.mark.parametrize("high", [math.nan, math.inf, 0.0, -ROOT_LOAD, None, "2e-15", True],
                         ids=["NaN", "infinite", "zero", "negative", "None", "text", "bool"])
def test_bracket_that_is_not_one_raises(high):
    with pytest.raises(NetError, match="bad: the bracket from zero to .* is not one") as failure:
        balance_root(flat, high, "bad")
    print(f"\n{failure.value}")


@pytest.mark.parametrize("tolerance", [math.nan, 0.0, 1.0, -TOLERANCE, None],
                         ids=["NaN", "zero", "one", "negative", "None"])
def test_bad_tolerance_raises(tolerance):
    with pytest.raises(NetError, match="bad: tolerance .* is not a fraction") as failure:
        balance_root(flat, 3 * ROOT_LOAD, "bad", tolerance=tolerance)
    print(f"\n{failure.value}")


@pytest.mark.parametrize("count", [0, -1, 2.5, None, True], ids=["zero", "negative", "fraction", "None", "bool"])
def test_bad_evaluation_count_raises(count):
    with pytest.raises(NetError, match="bad: max_evaluations .* is not a positive count") as failure:
        balance_root(flat, 3 * ROOT_LOAD, "bad", max_evaluations=count)
    print(f"\n{failure.value}")


@pytest.mark.parametrize("value", [math.nan, math.inf, -ROOT_LOAD, 0.0, None],
                         ids=["NaN", "infinite", "negative", "zero", "None"])
@pytest.mark.parametrize("at", ["upper end", "inside"])
def test_garbled_charge_raises(value, at):
    # Give a good charge at the upper end where the garbled one comes inside the bracket
    def charged(load):
        return flat(load) if at == "inside" and load == 3 * ROOT_LOAD else value
    with pytest.raises(NetError, match="bad: the net takes .* which is not a positive charge") as failure:
        balance_root(charged, 3 * ROOT_LOAD, "bad")
    print(f"\n{failure.value}")


# Errors of a stage, on a synthetic charge behind the real source fits

def charge_above_load(network, source, *arguments, **options):
    """Half of 1.01 times the load at which the source was fitted, as charge_at_half returns it."""
    return 0.5 * 1.01 * source.load


def test_unmet_at_the_last_load_names_the_stage(monkeypatch):
    driver = arc()
    _, last = driver.load_range
    network = section(30 * KILOHM, 2 * driver.max_capacitance)
    total = network.total_capacitance
    monkeypatch.setattr(integrate_module, "charge_at_half", charge_above_load)
    with pytest.raises(OutOfTable) as failure:
        effective_capacitance(driver, SLEW, pi_of(network), network, "unmet")
    message = str(failure.value)
    print(f"\n{message}")
    assert message.startswith("unmet: Ceff lies past the table of sky130_fd_sc_hd__inv_2")
    for figure in (f"last load {last / FEMTOFARAD:.6g} fF", f"takes {1.01 * last / FEMTOFARAD:.6g} fF",
                   f"max_capacitance {driver.max_capacitance / FEMTOFARAD:.6g} fF",
                   f"total capacitance {total / FEMTOFARAD:.6g} fF"):
        assert figure in message


def test_no_root_below_the_total_names_the_stage(monkeypatch):
    driver = arc()
    network = section(30 * KILOHM, 50 * FEMTOFARAD)
    assert network.total_capacitance < driver.load_range[1]
    monkeypatch.setattr(integrate_module, "charge_at_half", charge_above_load)
    with pytest.raises(NetError) as failure:
        effective_capacitance(driver, SLEW, pi_of(network), network, "none")
    print(f"\n{failure.value}")
    assert not isinstance(failure.value, OutOfTable)
    assert str(failure.value) == ("none: the charge balance has no root between zero and the total capacitance "
                                  "50 fF, where the net takes 50.5 fF per unit swing")


# Stages

@pytest.mark.parametrize("corner", list(load_corners()))
def test_review_case_computes_at_every_corner(corner):
    # The same net cycled under plain substitution at tt_025C_1v80
    result = compute(read_stage(REVIEW_CASE), load_corners()[corner])
    high = min(result.total_capacitance, result.arc.load_range[1])
    charged = integrate_module.charge_at_half(result.network, result.source, ITERATION_STEPS) / 0.5
    print(f"\n{corner}: Ceff {result.ceff / FEMTOFARAD:.5f} fF after {result.ceff_steps} evaluations, balance "
          f"{(charged - result.ceff) / result.ceff * 100:+.4f} % of it; sink delay "
          f"{result.rows[0].toric.delay / 1e-12:.2f} ps")
    assert 0 < result.ceff <= high
    assert result.source.load == result.ceff
    assert 1 <= result.ceff_steps <= MAX_EVALUATIONS
    assert result.flags == []


def test_net_above_max_capacitance_is_computed_and_flagged():
    result = compute(read_stage(ABOVE_MAX_CASE), load_corners()["tt_025C_1v80"])
    last = result.arc.load_range[1]
    print(f"\ntotal {result.total_capacitance / FEMTOFARAD:.3f} fF against max_capacitance "
          f"{result.arc.max_capacitance / FEMTOFARAD:g} fF and a last load of {last / FEMTOFARAD:g} fF; Ceff "
          f"{result.ceff / FEMTOFARAD:.5f} fF after {result.ceff_steps} evaluations; flags {result.flags}")
    assert result.total_capacitance > result.arc.max_capacitance
    assert result.flags == [f"max_capacitance {result.total_capacitance / 1e-12:.5g} > "
                            f"{result.arc.max_capacitance / 1e-12:.5g} pF"]
    assert 0 < result.ceff < 1 * FEMTOFARAD < last
