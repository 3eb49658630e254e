"""tatsi.trim.search on synthetic current curves with known codes."""

import math

import numpy as np
import pytest

from tatsi.trim import TrimError, search


def linear(i0, step):
    """I(code) = i0 + step * code, in uA."""
    return lambda code: i0 + step * code


class Counted:
    """Wraps a curve and records the codes asked for."""

    def __init__(self, curve):
        self.curve, self.asked = curve, []

    def __call__(self, code):
        assert 0 <= code <= 31
        self.asked.append(code)
        return self.curve(code)


def run(curve, target=30.0):
    m = Counted(curve)
    code, got = search(m, target)
    assert len(m.asked) == len(set(m.asked)), "a code was measured twice"
    assert list(got) == m.asked
    assert len(got) <= 6
    return code, got


# 25.2 + 0.3 code: code 16 is exactly 30.0
def test_exact_code():
    assert run(linear(25.2, 0.3))[0] == 16


@pytest.mark.parametrize("i0,expect", [
    (25.0, 17),    # I(16) 29.8, I(17) 30.1: nearer the upper code
    (25.1, 16),    # I(16) 29.9, I(17) 30.2: nearer the lower code
    (25.38, 15),   # I(15) 29.88, I(16) 30.18: last trial (15) kept, from below
    (25.32, 16),   # I(15) 29.82, I(16) 30.12: from below, the neighbour 16 is nearer
    (24.7, 18),    # I(17) 29.8, I(18) 30.1
    (24.8, 17),    # I(17) 29.9, I(18) 30.2
])
def test_between_codes(i0, expect):
    code, got = run(linear(i0, 0.3))
    assert code == expect
    assert expect in got  # the returned code was measured


def test_approached_from_above():
    # the last search step is rejected: lo was kept earlier, hi = the last trial
    code, got = run(linear(25.1, 0.3))   # I(16) 29.9, I(17) 30.2
    assert list(got) == [16, 24, 20, 18, 17] and code == 16
    code, got = run(linear(24.35, 0.3))  # I(18) 29.75, I(19) 30.05: the upper code is nearer
    assert list(got) == [16, 24, 20, 18, 19] and code == 19


def test_approached_from_below():
    # the last search step is kept: its upper neighbour was an earlier, rejected trial
    code, got = run(linear(25.38, 0.3))  # I(15) 29.88, I(16) 30.18
    assert list(got) == [16, 8, 12, 14, 15] and code == 15
    code, got = run(linear(23.5, 0.3))   # I(21) 29.8, I(22) 30.1: the upper code is nearer
    assert list(got) == [16, 24, 20, 22, 21] and code == 22


def test_ends():
    # target below code 0: code 0 is measured (the one extra measurement) and returned
    code, got = run(linear(31.0, 0.3))
    assert code == 0 and list(got) == [16, 8, 4, 2, 1, 0]
    # target between codes 0 and 1
    assert run(linear(29.95, 0.3))[0] == 0   # I(0) 29.95, I(1) 30.25
    assert run(linear(29.8, 0.3))[0] == 1    # I(0) 29.8, I(1) 30.1
    # target above code 31: returns 31 after five measurements
    code, got = run(linear(20.0, 0.3))
    assert code == 31 and list(got) == [16, 24, 28, 30, 31]
    # target between codes 30 and 31
    assert run(linear(20.8, 0.3))[0] == 31   # I(30) 29.8, I(31) 30.1
    assert run(linear(20.95, 0.3))[0] == 30  # I(30) 29.95, I(31) 30.25


def test_five_measurements_except_at_code_0():
    # lo + 1 is always an earlier trial (or the last one), so only lo = 0 costs a sixth
    for i0 in np.arange(20.0, 31.0, 0.07):
        code, got = run(linear(float(i0), 0.3))
        assert len(got) == (6 if 0 in got else 5)


def test_tie_goes_to_lower_code():
    code, _ = run(linear(25.875, 0.25))  # I(16) 29.875, I(17) 30.125, exact in binary
    assert code == 16


def test_non_monotonic_step_at_16():
    # I = 24 + 0.4 code, with codes 16 and up 0.5 lower: I(15) 30.0, I(16) 29.9, I(17) 30.3.
    # The search keeps bit 4 (29.9 <= 30), rejects 24, 20, 18, 17 and returns 16 (0.1 off),
    # although code 15 is exact: documented in tatsi.trim.
    curve = lambda c: 24 + 0.4 * c - (0.5 if c >= 16 else 0.0)
    code, got = run(curve)
    assert code == 16
    assert list(got) == [16, 24, 20, 18, 17]
    assert 15 not in got


def test_matches_brute_force_on_random_monotonic_curves():
    rng = np.random.default_rng(1)
    for _ in range(300):
        steps = rng.uniform(0.1, 0.5, 31)
        levels = np.concatenate(([rng.uniform(22, 31)], steps)).cumsum()
        target = rng.uniform(20, 40)
        code, got = run(lambda c: float(levels[c]), target)
        err = np.abs(levels - target)
        best = int(np.flatnonzero(err == err.min())[0])  # ties to the lower code
        assert code == best
        assert len(got) <= 6


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -30.0, 0.0, "30.1", True,
                                 [30.0], object()])
def test_garbled_measurement_raises(bad):
    with pytest.raises(TrimError):
        search(lambda c: bad, 30.0)


@pytest.mark.parametrize("where", [16, 24, 20, 18, 17])
def test_garbled_measurement_mid_search_raises(where):
    curve = linear(25.1, 0.3)
    with pytest.raises(TrimError, match=f"code {where}"):
        search(lambda c: None if c == where else curve(c), 30.0)


def test_failing_measure_raises():
    def boom(code):
        raise RuntimeError("simulation failed")
    with pytest.raises(TrimError, match="failed"):
        search(boom, 30.0)


@pytest.mark.parametrize("kw", [dict(target_ua=None), dict(target_ua=-1), dict(target_ua=math.nan),
                                dict(bits=0), dict(bits=2.5), dict(bits=True)])
def test_bad_arguments_raise(kw):
    with pytest.raises(TrimError):
        search(linear(25.2, 0.3), **kw)


def test_numpy_measurement_accepted():
    assert search(lambda c: np.float64(25.2 + 0.3 * c), 30.0).code == 16
