# Stage errors against a reference

import pytest

from toric.kit import LIMITS
from toric.net.network import NetError
from toric.stage import compare

PS = 1e-12


def test_floor_comes_from_the_limits_file():
    assert compare.floor_seconds() == pytest.approx(2 * PS)


def test_floor_of_a_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[limits]\narc_error_pct = 5\n")
    with pytest.raises(NetError, match="arc_error_ps"):
        compare.floor_seconds(path)
    path.write_text("[limits\n")
    with pytest.raises(NetError):
        compare.floor_seconds(path)


def test_error_just_past_the_floor_is_judged():
    # 20 ps against 10 ps off by 2.001 ps is judged; by 1.999 ps it is not
    judged = compare.error(12.001 * PS, 10 * PS, "past")
    within = compare.error(11.999 * PS, 10 * PS, "within")
    figure, pick = compare.worst([judged], 2 * PS)
    assert figure == pytest.approx(20.01) and pick is judged
    assert compare.worst([within], 2 * PS) == (0.0, None)


def test_error_just_past_the_floor_below_the_reference():
    judged = compare.error(7.999 * PS, 10 * PS, "past")
    within = compare.error(8.001 * PS, 10 * PS, "within")
    assert compare.worst([judged], 2 * PS)[0] == pytest.approx(20.01)
    assert compare.worst([within], 2 * PS) == (0.0, None)


def test_worst_sink_in_both_orders():
    small = compare.error(104 * PS, 100 * PS, "small")
    large = compare.error(212 * PS, 200 * PS, "large")
    for errors in ([small, large], [large, small]):
        figure, pick = compare.worst(errors, 2 * PS)
        assert pick is large
        assert figure == pytest.approx(6.0)


def test_worst_of_nothing_fails():
    with pytest.raises(NetError, match="no sink"):
        compare.worst([], 2 * PS)


@pytest.mark.parametrize("value, reference", [(float("nan"), 1e-10), (1e-10, float("inf")), ("1e-10", 1e-10),
                                              (1e-10, 0.0), (1e-10, -1e-10), (True, 1e-10)])
def test_garbled_times_fail(value, reference):
    with pytest.raises(NetError):
        compare.error(value, reference, "garbled")


@pytest.mark.parametrize("value, reference", [(float("nan"), -1e-12), (1e-12, float("-inf")), ("1e-12", -1e-12)])
def test_garbled_delays_fail(value, reference):
    with pytest.raises(NetError):
        compare.error(value, reference, "garbled", signed=True)


def test_negative_delay_is_judged_against_its_magnitude():
    # 0.44 ps against -1.93 ps (a slow input edge) is off by 2.37 ps, 122.8 % of 1.93 ps; 0.06 ps against
    # -1.93 ps is off by 1.99 ps, within the floor
    judged = compare.error(0.44 * PS, -1.93 * PS, "past", signed=True)
    within = compare.error(0.06 * PS, -1.93 * PS, "within", signed=True)
    assert judged.absolute == pytest.approx(2.37 * PS)
    assert compare.worst([judged], 2 * PS)[0] == pytest.approx(100 * 2.37 / 1.93)
    assert compare.worst([within], 2 * PS) == (0.0, None)


def test_zero_delay_is_judged_by_the_floor_alone():
    assert compare.worst([compare.error(2.001 * PS, 0.0, "past", signed=True)], 2 * PS)[0] == float("inf")
    assert compare.worst([compare.error(1.999 * PS, 0.0, "within", signed=True)], 2 * PS) == (0.0, None)
    assert compare.error(0.0, 0.0, "same", signed=True).percent == 0.0


def test_median_of_even_and_odd_counts():
    assert compare.median([3.0, 1.0, 2.0]) == 2.0
    assert compare.median([4.0, 1.0, 2.0, 3.0]) == 2.5
    with pytest.raises(NetError):
        compare.median([])


def test_signed_percent_is_relative_to_the_magnitude():
    # above a negative delay prints as positive, below a positive one as negative
    assert compare.signed_percent(0.44 * PS, -1.93 * PS) == pytest.approx(100 * 2.37 / 1.93)
    assert compare.signed_percent(9.0 * PS, 10.0 * PS) == pytest.approx(-10.0)
    assert compare.signed_percent(1.0 * PS, 0.0) == float("inf")
    assert compare.signed_percent(-1.0 * PS, 0.0) == float("-inf")
    assert compare.signed_percent(0.0, 0.0) == 0.0
