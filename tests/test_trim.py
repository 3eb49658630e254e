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
    return code, got


# 25.2 + 0.3 code: code 16 is exactly 30.0, and 0.3 uA is 1 % of it
def test_exact_code():
    code, got = run(linear(25.2, 0.3))
    assert code == 16 and list(got) == [16, 17]


@pytest.mark.parametrize("i0,expect", [
    (25.0, 17),    # I(16) 29.8, I(17) 30.1: nearer the upper code
    (25.1, 16),    # I(16) 29.9, I(17) 30.2: nearer the lower code
    (25.38, 15),   # I(15) 29.88, I(16) 30.18
    (25.32, 16),   # I(15) 29.82, I(16) 30.12
    (24.7, 18),    # I(17) 29.8, I(18) 30.1
    (24.8, 17),    # I(17) 29.9, I(18) 30.2
])
def test_between_codes(i0, expect):
    code, got = run(linear(i0, 0.3))
    assert code == expect
    assert expect in got and len(got) <= 3  # the returned code was measured


def test_prediction_from_the_middle_code():
    # I(16) 27.0, steps 1 % of it (0.27 uA): predicted 16 + round(11.1) = 27; I(27) 29.97, I(28) 30.24
    code, got = run(linear(22.68, 0.27))
    assert list(got) == [16, 27, 28] and code == 27
    # the same from above: I(16) 33.0, steps 0.33: predicted 16 - round(9.09) = 7; I(7) 30.03, I(6) 29.7
    code, got = run(linear(27.72, 0.33))
    assert list(got) == [16, 7, 6] and code == 7


def test_walk_when_the_prediction_is_off():
    # steps half the nominal (0.15 uA, 0.5 %): from I(16) 29.4 the prediction is 18, the walk goes on up
    code, got = run(linear(27.0, 0.15))   # I(20) 30.0 exactly
    assert list(got) == [16, 18, 19, 20, 21] and code == 20
    # steps twice the nominal (0.6 uA): from I(16) 28.8 the prediction is 20, the walk comes down
    code, got = run(linear(19.2, 0.6))    # I(17) 29.4, I(18) 30.0
    assert list(got) == [16, 20, 19, 18] and code == 18


def test_ends():
    # target below code 0: code 0 is measured and returned
    code, got = run(linear(31.0, 0.3))
    assert code == 0 and got[0] > 30.0
    assert run(linear(29.95, 0.3))[0] == 0   # I(0) 29.95, I(1) 30.25
    assert run(linear(29.8, 0.3))[0] == 1    # I(0) 29.8, I(1) 30.1
    # target above code 31: returns 31
    code, got = run(linear(20.0, 0.3))
    assert code == 31 and got[31] <= 30.0
    assert run(linear(20.8, 0.3))[0] == 31   # I(30) 29.8, I(31) 30.1
    assert run(linear(20.95, 0.3))[0] == 30  # I(30) 29.95, I(31) 30.25


def test_three_measurements_on_nominal_steps():
    # tatsi_iref: I(code) = I(16) (84 + code) / 100, one unit 1 % of code 16; from -13 % to +18 %
    # at code 16 (inside the trim range) the prediction lands on the bracket: three measurements at most
    for i16 in np.arange(26.2, 35.6, 0.037):
        code, got = run(lambda c: float(i16) * (84 + c) / 100)
        assert len(got) <= 3, (i16, got)
        assert abs(float(i16) * (84 + code) / 100 - 30.0) <= 0.5 * float(i16) / 100 + 1e-9


def test_tie_goes_to_lower_code():
    code, _ = run(linear(25.875, 0.25))  # I(16) 29.875, I(17) 30.125, exact in binary
    assert code == 16


def test_non_monotonic_step_at_16():
    # I = 24 + 0.4 code, with codes 16 and up 0.5 lower: I(15) 30.0, I(16) 29.9, I(17) 30.3.
    # The prediction is 16, the walk measures 17 and returns 16 (0.1 off), although code 15 is
    # exact: documented in tatsi.trim.
    curve = lambda c: 24 + 0.4 * c - (0.5 if c >= 16 else 0.0)
    code, got = run(curve)
    assert code == 16
    assert list(got) == [16, 17]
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


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -30.0, 0.0, "30.1", True,
                                 [30.0], object()])
def test_garbled_measurement_raises(bad):
    with pytest.raises(TrimError):
        search(lambda c: bad, 30.0)


@pytest.mark.parametrize("where", [16, 17])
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
                                dict(bits=0), dict(bits=2.5), dict(bits=True),
                                dict(step_pct=0), dict(step_pct=None)])
def test_bad_arguments_raise(kw):
    with pytest.raises(TrimError):
        search(linear(25.2, 0.3), **kw)


def test_numpy_measurement_accepted():
    assert search(lambda c: np.float64(25.2 + 0.3 * c), 30.0).code == 16
