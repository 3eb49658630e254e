"""tatsi.measure on signals with known answers."""

import numpy as np
import pytest

from tatsi.measure import half_period_dev_pct, halves_at_edges, pulse_mean, settle_err_pct

HP = 200e-9


def halves(values, edge=1e-15):
    """A current that holds values[k] over half-period k, with 1 fs edges at the bounds."""
    t, i = [], []
    for k, v in enumerate(values):
        t += [k * HP + (edge if k else 0.0), (k + 0.5) * HP, (k + 1) * HP]
        i += [v, v, v]
    return np.array(t), np.array(i, dtype=float)


# pulse_mean

def test_pulse_mean_constant_and_ramp():
    t = np.linspace(0, 10e-6, 1001)
    assert pulse_mean(t, np.full_like(t, 30e-6), 2e-6, 6e-6) == pytest.approx(30e-6, rel=1e-12)
    # i = t: mean over [t0, t1] is (t0 + t1) / 2; a window read backwards or shifted misses
    assert pulse_mean(t, t, 1e-6, 4e-6) == pytest.approx(2.5e-6, rel=1e-9)
    assert pulse_mean(t, t, 3e-6, 10e-6) == pytest.approx(6.5e-6, rel=1e-9)


def test_pulse_mean_window_between_samples_and_duty():
    # 0 for t < 1 us, then 30: the mean over [0.5, 2.5] us is 30 * 1.5 / 2 = 22.5 (edge at a sample)
    t = np.array([0, 1e-6, 1e-6 + 1e-12, 3e-6])
    i = np.array([0, 0, 30, 30.0])
    assert pulse_mean(t, i, 0.5e-6, 2.5e-6) == pytest.approx(22.5, rel=1e-5)
    # uneven time steps are weighted by time, not by sample count
    t = np.array([0, 1e-9, 2e-9, 3e-9, 1e-6])
    i = np.array([50, 50, 50, 50, 10.0])
    m = pulse_mean(t, i, 0, 1e-6)
    assert m == pytest.approx((3e-9 * 50 + (1e-6 - 3e-9) * 30) / 1e-6, rel=1e-9)


@pytest.mark.parametrize("t,i", [
    (None, [1, 2]), ([0, 1], None), ([], []), ([0.0], [1.0]), ([0, 1, 2], [1, 2]),
    ([0, 2, 1], [1, 1, 1]), ([0, 1, 1], [1, 1, 1]), ([0, 1, 2], [1, np.nan, 1]),
    ([0, np.nan, 2], [1, 1, 1]), (["a", "b"], [1, 1]),
])
def test_pulse_mean_bad_input_raises(t, i):
    with pytest.raises(ValueError):
        pulse_mean(t, i, 0, 1)


@pytest.mark.parametrize("t0,t1", [(1, 1), (2, 1), (-1, 1), (0, 3), (None, 1), (0, np.nan)])
def test_pulse_mean_bad_window_raises(t0, t1):
    with pytest.raises(ValueError):
        pulse_mean([0, 1, 2], [1, 1, 1], t0, t1)


# half_period_dev_pct

def test_half_period_alternating():
    t, i = halves([31, 29] * 5)
    assert half_period_dev_pct(t, i, 0, 10 * HP) == pytest.approx(100 / 30, rel=1e-6)


@pytest.mark.parametrize("values,expect", [
    # mean 30.25: high side 2.75 is the worst
    ([30, 33, 30, 28], 100 * 2.75 / 30.25),
    ([28, 30, 33, 30], 100 * 2.75 / 30.25),
    # mean 29.5: low side 2.5 is the worst (a signed max would take +1.5)
    ([30, 31, 30, 27], 100 * 2.5 / 29.5),
    ([27, 30, 31, 30], 100 * 2.5 / 29.5),
])
def test_half_period_worst_of_either_sign_and_order(values, expect):
    t, i = halves(values)
    assert half_period_dev_pct(t, i, 0, len(values) * HP) == pytest.approx(expect, rel=1e-6)


def test_half_period_window_offset_and_period():
    # the window starts one half-period in: [40, 30, 30] are the halves counted, mean 33.33
    t, i = halves([100, 40, 30, 30])
    assert half_period_dev_pct(t, i, HP, 4 * HP) == pytest.approx(100 * (40 - 100 / 3) / (100 / 3), rel=1e-6)
    # 400 ns periods: [100+40, 30+30] / 2 = 70 and 30, mean 50 -> 40%
    assert half_period_dev_pct(t, i, 0, 4 * HP, period=2 * HP) == pytest.approx(40.0, rel=1e-6)


def test_half_period_bad_input_raises():
    t, i = halves([30, 30])
    with pytest.raises(ValueError):
        half_period_dev_pct(t, i, 0, HP / 2)  # shorter than a half-period
    with pytest.raises(ValueError):
        half_period_dev_pct(t, i, 0, 2 * HP, period=0)
    with pytest.raises(ValueError):
        half_period_dev_pct(t, np.zeros_like(i), 0, 2 * HP)  # zero mean
    with pytest.raises(ValueError):
        half_period_dev_pct(t[::-1], i, 0, 2 * HP)
    with pytest.raises(ValueError):
        half_period_dev_pct(None, i, 0, 2 * HP)


# settle_err_pct

def test_settle_known_error():
    # trigger at 1 us; 27 until 3.2 us, then 30: the window [3.0, 3.4] us averages 28.5 -> 5%
    t = np.array([0, 3.2e-6, 3.2e-6 + 1e-12, 10e-6])
    i = np.array([27, 27, 30, 30.0])
    assert settle_err_pct(t, i, 1e-6, 30.0) == pytest.approx(5.0, rel=1e-4)
    # error of either sign counts as its size
    assert settle_err_pct(t, i, 1e-6, 27.0) == pytest.approx(100 * 1.5 / 27, rel=1e-4)
    # the window follows the trigger: 1.3 us later it sees only the final 30
    assert settle_err_pct(t, i, 2.3e-6, 30.0) == pytest.approx(0.0, abs=1e-9)


def test_settle_window_is_400ns_after_2us():
    # a 1 uA pulse inside [2.0, 2.1] us after the trigger only: 0.1 / 0.4 of it in the window
    t = np.array([0, 2.0e-6, 2.0e-6 + 1e-12, 2.1e-6, 2.1e-6 + 1e-12, 5e-6])
    i = np.array([10, 10, 11, 11, 10, 10.0])
    assert settle_err_pct(t, i, 0, 10.0) == pytest.approx(100 * 0.25 / 10, rel=1e-4)


def test_settle_bad_input_raises():
    t = np.linspace(0, 5e-6, 101)
    i = np.full_like(t, 30.0)
    for args in [(t, i, 0, 0.0), (t, i, 0, None), (t, i, 3e-6, 30.0), (t, i, 0, np.nan),
                 (t, np.where(t > 1e-6, np.nan, 30.0), 0, 30.0), (t[:0], i[:0], 0, 30.0)]:
        with pytest.raises(ValueError):
            settle_err_pct(*args)


# halves_at_edges

def turns_at(edges, values):
    """A current that holds values[k] from edges[k] to edges[k + 1], with 1 fs steps."""
    t, i = [], []
    for k, v in enumerate(values):
        a, b = edges[k], edges[k + 1]
        t += [a + (1e-15 if k else 0.0), 0.5 * (a + b), b]
        i += [v, v, v]
    return np.array(t), np.array(i, dtype=float)


def test_halves_at_edges_known_turns_of_unequal_length():
    e = [0, 190e-9, 400e-9, 610e-9]
    t, i = turns_at(e, [33, 27, 30])
    ip, means = halves_at_edges(t, i, e)
    assert means == pytest.approx([33, 27, 30], rel=1e-9)
    assert ip == pytest.approx((33 * 190 + 27 * 210 + 30 * 210) / 610, rel=1e-9)


def test_halves_at_edges_cut_at_other_times_mix_two_sources():
    # the sources alternate 33 / 27; windows 50 ns late see 3/4 + 1/4 of two turns
    e = [k * HP for k in range(7)]
    t, i = turns_at(e, [33, 27] * 3)
    _, good = halves_at_edges(t, i, e[:-1])
    _, late = halves_at_edges(t, i, [x + 50e-9 for x in e[:-2]])
    assert max(good) == pytest.approx(33, rel=1e-9)
    assert max(late) == pytest.approx(31.5, rel=1e-6)


@pytest.mark.parametrize("edges", [
    [0.0],                                  # one edge, no turn
    [0, 200e-9, 150e-9, 400e-9],            # not increasing
    [0, 200e-9, 600e-9, 800e-9],            # a missing edge: one turn twice as long
    [0, 200e-9, 260e-9, 400e-9, 600e-9],    # an extra edge
    [0, np.nan, 400e-9],
    None,
])
def test_halves_at_edges_refuses_bad_edges(edges):
    t, i = halves([30] * 4)
    with pytest.raises(ValueError):
        halves_at_edges(t, i, edges)
