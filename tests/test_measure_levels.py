# ==============================================================================
# test_measure_levels.py  Tests of the code-pin level reader
# ==============================================================================

import pytest

from measure.errors import MeasureError
from measure.levels import code, level, read_measures

LOG = """\
Measurements for Transient Analysis

loaded_b0           =  1.199998e+00
loaded_b1           =  2.318061e-07
held_b0             =  1.200000e+00
"""


def test_read_known_answer():
    values = read_measures(LOG, ["loaded_b0", "loaded_b1"])
    assert values == {"loaded_b0": pytest.approx(1.199998), "loaded_b1": pytest.approx(2.318061e-7)}


def test_read_missing_measure():
    with pytest.raises(MeasureError):
        read_measures(LOG, ["loaded_b0", "loaded_b2"])


@pytest.mark.parametrize("value", ["failed", "nan", "inf", "1.2e+0x"])
def test_read_garbled_measure(value):
    with pytest.raises(MeasureError):
        read_measures(LOG.replace("1.199998e+00", value), ["loaded_b0"])


def test_levels_at_the_rails():
    assert level(0.0, 1.2) == 0
    assert level(0.119, 1.2) == 0
    assert level(1.081, 1.2) == 1
    assert level(1.2, 1.2) == 1


@pytest.mark.parametrize("volts", [0.13, 0.6, 1.07, float("nan")])
def test_no_level_between_rails(volts):
    with pytest.raises(MeasureError):
        level(volts, 1.2)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_supply(vdd):
    with pytest.raises(MeasureError):
        level(0.0, vdd)


def test_code_is_lsb_first():
    assert code([0.0, 1.2, 1.2, 0.0], 1.2) == 6
    assert code([1.2, 0.0, 0.0, 1.2], 1.2) == 9
    assert code([1.2, 1.2, 0.0, 0.0], 1.2) == 3
    assert code([0.0, 0.0, 1.2, 1.2], 1.2) == 12


def test_code_without_pins():
    with pytest.raises(MeasureError):
        code([], 1.2)
