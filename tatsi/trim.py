"""Production trim: successive approximation of TRIM[4:0] against the measured pulse-mean current.

search(measure, target_ua=30.0, bits=5) calls measure(code) -> pulse-mean current in uA, which
must increase with the code. It

1. sets the bits MSB first: a trial code keeps its new bit when measure(trial) <= target, so it
   ends on lo, the highest code whose current is at or below the target (5 measurements);
2. takes the two codes that bracket the target, lo and hi = lo + 1, and returns the nearer to
   the target; on a tie, the lower code (the smaller current). hi is always a trial of step 1
   (rejected), and lo is one too (kept) unless lo = 0, so only code 0 can need a sixth
   measurement;
3. at the ends: when even code 0 is above the target it returns 0 (after measuring it), when
   even code 2**bits - 1 is at or below it returns that code.

Five measurements, six when code 0 is measured. On a current curve that is not monotonic the search still returns a
code of a bracket it measured (lo with I(lo) <= target and I(lo + 1) > target), the nearer of the
two: it need not be the code nearest to the target over all codes. Example (tested): I(15) =
30.0, I(16) = 29.9, I(17) = 30.3 uA, target 30: the search keeps bit 4 (29.9 <= 30), rejects
every lower bit, and returns 16 (0.1 uA off) where 15 would have been exact.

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


def search(measure: Callable[[int], float], target_ua: float = 30.0, bits: int = 5) -> TrimResult:
    """Trim code nearest to target_ua over codes 0 .. 2**bits - 1 (see the module's text)."""
    if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= 16:
        raise TrimError(f"bits must be an integer from 1 to 16, not {bits!r}")
    try:
        target = _valid(0, target_ua)
    except TrimError:
        raise TrimError(f"target_ua must be a positive number, not {target_ua!r}") from None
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

    lo = 0
    for bit in reversed(range(bits)):
        trial = lo | (1 << bit)
        if meas(trial) <= target:
            lo = trial
    # lo: highest code with I <= target, or 0 with I(0) not known yet
    if lo == top:
        return TrimResult(top, got)
    if lo == 0 and meas(0) > target:
        return TrimResult(0, got)
    hi = lo + 1
    err_lo, err_hi = abs(meas(lo) - target), abs(meas(hi) - target)
    return TrimResult(hi if err_hi < err_lo else lo, got)
