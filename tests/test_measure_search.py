# ==============================================================================
# test_measure_search.py  Tests of the tuning code search
# ==============================================================================

import math

import pytest

from measure.errors import MeasureError
from measure.search import bisect_code, nearest_code

TARGET = 2.0e6


def test_nearest_below_target():
    code, error = nearest_code({5: 1.95e6, 6: 2.08e6, 7: 2.2e6}, TARGET)
    assert code == 5
    assert error == pytest.approx(-2.5)


def test_nearest_above_target():
    code, error = nearest_code({5: 1.90e6, 6: 2.03e6, 7: 2.2e6}, TARGET)
    assert code == 6
    assert error == pytest.approx(1.5)


def test_order_of_dict_does_not_matter():
    assert nearest_code({7: 2.2e6, 6: 2.03e6, 5: 1.90e6}, TARGET) == nearest_code(
        {5: 1.90e6, 6: 2.03e6, 7: 2.2e6}, TARGET
    )


def test_tie_goes_to_lower_code():
    assert nearest_code({8: 2.1e6, 9: 2.3e6, 7: 1.9e6}, TARGET) == (7, pytest.approx(-5.0))
    assert nearest_code({3: 2.1e6, 4: 1.9e6}, TARGET) == (3, pytest.approx(5.0))


def test_single_code():
    assert nearest_code({6: 2.0e6}, TARGET) == (6, 0.0)


@pytest.mark.parametrize(
    "table",
    [{}, {6: math.nan}, {6: math.inf}, {6: 0.0}, {6: -2e6}, {6: 2e6, 7: None}, {"6": 2e6}, {6.0: 2e6}],
)
def test_bad_table(table):
    with pytest.raises(MeasureError):
        nearest_code(table, TARGET)


@pytest.mark.parametrize("target", [0.0, -2e6, math.nan, math.inf])
def test_bad_target(target):
    with pytest.raises(MeasureError):
        nearest_code({6: 2e6}, target)


# ---- bisection ---------------------------------------------------------------

def table_measure(table, calls):
    def measure(code):
        calls.append(code)
        return table[code]
    return measure


LINEAR = {code: 1.5e6 + code * 0.08e6 for code in range(16)}


@pytest.mark.parametrize("target, expected", [(2.0e6, 6), (2.03e6, 7), (1.3e6, 0), (3.0e6, 15), (1.62e6, 1)])
def test_bisect_matches_full_sweep(target, expected):
    calls = []
    code, error, measured = bisect_code(table_measure(LINEAR, calls), target)
    assert code == expected == nearest_code(LINEAR, target)[0]
    assert error == pytest.approx(nearest_code(LINEAR, target)[1])
    assert len(calls) <= 6
    assert set(measured) == set(calls)


def test_bisect_falling_f0_fails():
    falling = {code: 3.0e6 - code * 0.08e6 for code in range(16)}
    with pytest.raises(MeasureError):
        bisect_code(table_measure(falling, []), 2.0e6)


def test_bisect_bad_measure():
    with pytest.raises(MeasureError):
        bisect_code(lambda code: math.nan, 2.0e6)
    with pytest.raises(MeasureError):
        bisect_code(lambda code: 2e6, 2.0e6, lowest=5, highest=5)
