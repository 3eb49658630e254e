"""Measurements on a simulated load current i(t): pulse mean, half-period deviation, settling.

Every function takes the time points t (s, strictly increasing) and the current i (any unit;
the result is in that unit, or in %), and raises ValueError on a missing, empty, unequal,
non-finite or non-monotonic input, or on a window that the data do not cover.
"""

from __future__ import annotations

import math

import numpy as np

__all__ = ["pulse_mean", "half_period_dev_pct", "halves_at_edges", "settle_err_pct"]


def _series(t, i) -> tuple[np.ndarray, np.ndarray]:
    if t is None or i is None:
        raise ValueError("missing input: t or i is None")
    try:
        t = np.asarray(t, dtype=float)
        i = np.asarray(i, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"t and i must be numbers: {exc}") from None
    if t.ndim != 1 or i.ndim != 1:
        raise ValueError("t and i must be one-dimensional")
    if t.size < 2 or i.size != t.size:
        raise ValueError(f"need at least two points and equal lengths (t {t.size}, i {i.size})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise ValueError("t or i holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    return t, i


def _number(x, name: str) -> float:
    if x is None or isinstance(x, bool):
        raise ValueError(f"{name} is missing")
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {x!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"{name} is not finite")
    return x


def _window_mean(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    # mean = (1 / (t1 - t0)) * integral from t0 to t1 of i dt, trapezoids, i interpolated at t0, t1
    if not t1 > t0:
        raise ValueError(f"empty window: t0 = {t0}, t1 = {t1}")
    span = t[-1] - t[0]
    tol = 1e-9 * span
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise ValueError(f"window {t0}..{t1} s is outside the data {t[0]}..{t[-1]} s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    iw = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.sum((iw[1:] + iw[:-1]) * np.diff(tw)) / 2.0 / (t1 - t0))


def pulse_mean(t, i, t0, t1) -> float:
    """Mean current over [t0, t1]: the trapezoidal integral of i over the window / (t1 - t0)."""
    # I_mean = (1 / (t1 - t0)) * sum_k (i_k + i_k+1) / 2 * (t_k+1 - t_k), over the window
    t, i = _series(t, i)
    return _window_mean(t, i, _number(t0, "t0"), _number(t1, "t1"))


def half_period_dev_pct(t, i, t0, t1, period=200e-9) -> float:
    """Worst |mean over one half-period - pulse mean| / |pulse mean|, in %.

    The window [t0, t1] is cut into whole half-periods of `period` from t0 (a remainder shorter
    than one half-period is left out of both the means and the pulse mean).
    """
    # n = floor((t1 - t0) / period); I_k = mean over [t0 + k period, t0 + (k + 1) period]
    # I_p = mean over [t0, t0 + n period]; dev = 100 * max_k |I_k - I_p| / |I_p|
    t, i = _series(t, i)
    t0, t1, period = _number(t0, "t0"), _number(t1, "t1"), _number(period, "period")
    if period <= 0:
        raise ValueError("period must be positive")
    n = int(math.floor((t1 - t0) / period + 1e-6))
    if n < 1:
        raise ValueError(f"window {t0}..{t1} s is shorter than one half-period")
    ip = _window_mean(t, i, t0, t0 + n * period)
    if ip == 0:
        raise ValueError("pulse mean is zero")
    means = [_window_mean(t, i, t0 + k * period, t0 + (k + 1) * period) for k in range(n)]
    return float(100.0 * max(abs(m - ip) for m in means) / abs(ip))


def halves_at_edges(t, i, edges, spread=0.25) -> tuple[float, list[float]]:
    """Pulse mean over whole turns, and the mean of each turn, cut at the sources' own edges.

    edges: the times at which a source's turn starts (ST1 and ST2 rising, merged), increasing.
    Turn k runs from edges[k] to edges[k + 1]. Raises ValueError with fewer than two edges, edges
    that do not increase, or a turn more than `spread` off the median turn (a missing or extra
    edge).
    """
    # I_k = mean over [e_k, e_k+1];  I_p = mean over [e_0, e_n]
    t, i = _series(t, i)
    try:
        e = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("edges must be numbers") from None
    if e.ndim != 1 or e.size < 2 or not np.all(np.isfinite(e)):
        raise ValueError(f"need at least two finite edges, got {e.size}")
    d = np.diff(e)
    if np.any(d <= 0):
        raise ValueError("edges do not increase")
    med = float(np.median(d))
    if np.any(np.abs(d - med) > spread * med):
        raise ValueError(f"a turn of {d[np.argmax(np.abs(d - med))]:.4g} s against "
                         f"{med:.4g} s: an edge is missing or extra")
    ip = _window_mean(t, i, e[0], e[-1])
    return ip, [_window_mean(t, i, a, b) for a, b in zip(e[:-1], e[1:])]


def settle_err_pct(t, i, t_trig, imean, delay=2e-6, period=400e-9) -> float:
    """|mean over [t_trig + delay, t_trig + delay + period] - imean| / |imean|, in %.

    With the defaults: the 400 ns period that starts 2 us after the trigger, against the final
    pulse mean imean.
    """
    # I_s = mean over [t_trig + 2 us, t_trig + 2.4 us]; err = 100 * |I_s - imean| / |imean|
    t, i = _series(t, i)
    t_trig, imean = _number(t_trig, "t_trig"), _number(imean, "imean")
    delay, period = _number(delay, "delay"), _number(period, "period")
    if imean == 0:
        raise ValueError("imean is zero")
    if period <= 0 or delay < 0:
        raise ValueError("period must be positive and delay not negative")
    start = t_trig + delay
    return float(100.0 * abs(_window_mean(t, i, start, start + period) - imean) / abs(imean))
