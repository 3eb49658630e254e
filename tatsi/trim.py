"""Production trim: TRIM[4:0] from the measured pulse-mean current, in three measurements as a rule.

search(measure, target_ua=30.0, bits=5, step_pct=1.0) calls measure(code) -> pulse-mean current in
uA, which must increase with the code. The design's steps are step_pct percent of the middle code's
current (tatsi_iref: 1 % of code 16 a unit). It

1. measures the middle code m = 2**(bits-1) and predicts the code c = m + round((target / I(m) - 1)
   * 100 / step_pct), clipped to 0 .. 2**bits - 1;
2. walks from c one code at a time to the bracket: lo, the highest code with I(lo) <= target, and
   hi = lo + 1 with I(hi) > target (upwards while the next code is still at or below the target,
   downwards while the code below is still above it);
3. returns the nearer of lo and hi to the target; on a tie, the lower code (the smaller current);
   at the ends, 0 when even code 0 is above the target, 2**bits - 1 when even that code is at or
   below it.

Where the prediction lands on lo or hi, that is three measurements (two where it is the middle
code); each code the prediction is off costs one more. On a current curve that is not monotonic
the walk still returns a code of a bracket it measured, the nearer of the two: it need not be the
code nearest to the target over all codes. Example (tested): I(15) = 30.0, I(16) = 29.9, I(17) =
30.3 uA, target 30: the prediction is 16, the walk measures 17 (above), and returns 16 (0.1 uA
off) where 15 would have been exact.

Any measurement that is missing (None), not a real number, not finite or not positive raises
TrimError, and so does an exception inside measure().
"""

from __future__ import annotations

import math
import numbers
from typing import Callable, NamedTuple

__all__ = ["TrimError", "TrimResult", "search"]


class TrimError(ValueError):
    """The trim cannot go on: a measurement is missing or garbled, or an argument is wrong."""


class TrimResult(NamedTuple):
    code: int                        # the chosen code
    measurements: dict[int, float]   # code -> measured uA, in the order measured


def _valid(code: int, value) -> float:
    if value is None:
        raise TrimError(f"code {code}: measurement missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"code {code}: measurement is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"code {code}: measurement is not finite: {value}")
    if value <= 0:
        raise TrimError(f"code {code}: measurement is not positive: {value}")
    return value


def search(measure: Callable[[int], float], target_ua: float = 30.0, bits: int = 5,
           step_pct: float = 1.0) -> TrimResult:
    """Trim code nearest to target_ua over codes 0 .. 2**bits - 1 (see the module's text)."""
    if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= 16:
        raise TrimError(f"bits must be an integer from 1 to 16, not {bits!r}")
    try:
        target = _valid(0, target_ua)
    except TrimError:
        raise TrimError(f"target_ua must be a positive number, not {target_ua!r}") from None
    try:
        step = _valid(0, step_pct)
    except TrimError:
        raise TrimError(f"step_pct must be a positive number, not {step_pct!r}") from None
    top = (1 << bits) - 1
    got: dict[int, float] = {}

    def meas(code: int) -> float:
        if code not in got:
            try:
                value = measure(code)
            except Exception as exc:  # a failed simulation is a missing measurement
                raise TrimError(f"code {code}: measurement failed: {exc}") from exc
            got[code] = _valid(code, value)
        return got[code]

    mid = 1 << (bits - 1)
    c = mid + round((target / meas(mid) - 1) * 100 / step)
    c = min(max(c, 0), top)
    if meas(c) <= target:
        while c < top and meas(c + 1) <= target:
            c += 1
        if c == top:
            return TrimResult(top, got)
        lo = c
    else:
        while c > 0 and meas(c - 1) > target:
            c -= 1
        if c == 0:
            return TrimResult(0, got)
        lo = c - 1
    hi = lo + 1
    err_lo, err_hi = abs(meas(lo) - target), abs(meas(hi) - target)
    return TrimResult(hi if err_hi < err_lo else lo, got)
