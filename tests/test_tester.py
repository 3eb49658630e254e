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


def _decision(d_before, d_kick, t_dec=30.0):
    """HP - HN of d_before until the strobe at 10, d_kick from 12 on; O1 - O2 opens at t_dec."""
    t = np.arange(0.0, 60.0, 0.5)
    diff = np.where(t < 12, d_before, d_kick)
    o1 = np.where(t < t_dec, 0.0, 1.8)
    return t, diff, np.zeros_like(t), o1, np.zeros_like(t)


def test_margin_is_the_worst_from_strobe_to_decision():
    # a +40 mV input kicked to +15 mV before the decision: the margin is 15, not 40
    t, hp, hn, o1, o2 = _decision(0.040, 0.015)
    assert tester.decision_margin(t, hp, hn, o1, o2, 10.0, True, 1.8) == pytest.approx(0.015)
    # and the other way round: kicked up, the value at the strobe is the worst
    t, hp, hn, o1, o2 = _decision(0.015, 0.040)
    assert tester.decision_margin(t, hp, hn, o1, o2, 10.0, True, 1.8) == pytest.approx(0.015)


def test_margin_is_signed_by_the_expected_decision():
    t, hp, hn, o1, o2 = _decision(-0.030, -0.030)
    assert tester.decision_margin(t, hp, hn, o1, o2, 10.0, False, 1.8) == pytest.approx(0.030)
    assert tester.decision_margin(t, hp, hn, o1, o2, 10.0, True, 1.8) == pytest.approx(-0.030)


def test_margin_ignores_what_comes_after_the_decision():
    t, hp, hn, o1, o2 = _decision(0.040, 0.040, t_dec=20.0)
    hp = np.where(t > 25, -0.5, hp)      # the reset's kick, after the decision
    assert tester.decision_margin(t, hp, hn, o1, o2, 10.0, True, 1.8) == pytest.approx(0.040)


def test_margin_fails_without_a_decision():
    t, hp, hn, o1, o2 = _decision(0.040, 0.040, t_dec=100.0)
    with pytest.raises(ValueError):
        tester.decision_margin(t, hp, hn, o1, o2, 10.0, True, 1.8)


def test_first_fall_after_a_time():
    t = np.arange(10.0)
    v = np.array([1, 0, 1, 1, 1, 0, 0, 1, 0, 0], dtype=float)
    assert tester.first_fall(t, v, 0.5) == pytest.approx(0.5)
    assert tester.first_fall(t, v, 0.5, after=2.0) == pytest.approx(4.5)
