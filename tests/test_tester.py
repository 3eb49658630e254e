"""Tests of the tester's own measurements and rules (tatsi/tester.py)."""
import numpy as np
import pytest

from tatsi import tester


def test_first_rise_interpolates_the_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert tester.first_rise(t, v, 0.25) == pytest.approx(1.25)


def test_first_rise_takes_the_first_of_two_rises_not_a_fall():
    t = np.arange(8.0)
    v = np.array([1, 0, 0, 1, 1, 0, 1, 1], dtype=float)   # starts high, falls, rises at 2->3
    assert tester.first_rise(t, v, 0.5) == pytest.approx(2.5)


@pytest.mark.parametrize("v", [[0, 0, 0], [1, 1, 0], [0, np.nan, 1]])
def test_first_rise_fails_where_no_strobe_came(v):
    with pytest.raises(ValueError):
        tester.first_rise([0, 1, 2], v, 0.5)


@pytest.mark.parametrize("r,code", [(25e3, 0), (35e3, 1), (45e3, 2), (55e3, 3),
                                    (65e3, 4), (75e3, 5), (85e3, 6), (95e3, 7)])
def test_expected_code_is_the_group_of_30_ua_times_r(r, code):
    assert tester.expected_code(r) == code


def test_adaptor_loads_are_25_to_95_kohm_in_10_kohm_steps():
    assert tester.ADAPTOR_LOADS == [25e3, 35e3, 45e3, 55e3, 65e3, 75e3, 85e3, 95e3]


def test_bench_vcc_rule():
    p = {"vcc_min": 2.5, "vcc_max": 5.0, "headroom": 2.0}
    assert tester.bench_vcc(20e3, p) == pytest.approx(2.6)
    assert tester.bench_vcc(100e3, p) == pytest.approx(5.0)
    assert tester.bench_vcc(10e3, p) == pytest.approx(2.5)
