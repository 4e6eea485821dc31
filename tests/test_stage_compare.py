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
                                              (1e-10, 0.0), (1e-10, -1e-10)])
def test_garbled_times_fail(value, reference):
    with pytest.raises(NetError):
        compare.error(value, reference, "garbled")


def test_median_of_even_and_odd_counts():
    assert compare.median([3.0, 1.0, 2.0]) == 2.0
    assert compare.median([4.0, 1.0, 2.0, 3.0]) == 2.5
    with pytest.raises(NetError):
        compare.median([])
