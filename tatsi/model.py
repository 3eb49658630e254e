"""Equations of TATSI's errors and noise; their parameters come from tatsi/modelbench.py's block
runs. Currents in A, voltages in V, times in s, capacitances in F."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from tatsi import trim

K_B = 1.380649e-23          # J/K
T_TURN = 200e-9             # one source drives its capacitor for one half of the 2.5 MHz period
PULSE_ON = 500e-6           # 800 Hz, 40 % duty
PULSE_OFF = 750e-6
PULSES = 400                # 0.5 s burst
T_STROBE = 4e-6             # the adaptor decides 4 us into a pulse
UNITS_FIXED = 84            # tatsi_iref: fixed leg, then binary legs 1, 2, 4, 8, 16 units
LEGS = (1, 2, 4, 8, 16)
MIRROR = 10                 # tatsi_out: 1:10 into each source
TARGET = 30e-6
TRIM_TEMP, TRIM_VDD, TRIM_RLOAD = 27.0, 1.8, 50e3


class ModelError(ValueError):
    """A block result is missing or garbled: the model cannot be evaluated."""


def _num(x, name, positive=False):
    if x is None or isinstance(x, bool):
        raise ModelError(f"{name} is missing")
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {x!r}") from None
    if not math.isfinite(x):
        raise ModelError(f"{name} is not finite: {x}")
    if positive and x <= 0:
        raise ModelError(f"{name} must be positive: {x}")
    return x


def _code(code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= 31:
        raise ModelError(f"trim code must be an integer 0..31, not {code!r}")
    return int(code)


# trim steps

def trim_units(code):
    """Units of the trimmed reference: n = 84 + sum_k b_k 2^k = 84 + code."""
    return UNITS_FIXED + _code(code)


def reference_ideal(code, i_unit):
    """I_in = i_unit (84 + code): code 16 = 100 units, 1 % a unit."""
    return _num(i_unit, "i_unit", positive=True) * trim_units(code)


def reference_from_legs(code, i_fixed, i_legs):
    """I_in = I_fixed + sum_k b_k I_leg,k, with the legs as measured (mismatch and all)."""
    code = _code(code)
    if len(i_legs) != len(LEGS):
        raise ModelError(f"need {len(LEGS)} leg currents, got {len(i_legs)}")
    i = _num(i_fixed, "i_fixed", positive=True)
    for k, ik in enumerate(i_legs):
        if code >> k & 1:
            i += _num(ik, f"leg {k}")
    return i


def legs_from_codes(i_codes):
    """Fixed and leg currents from I_in measured at codes 0, 1, 2, 4, 8, 16:
    I_leg,k = I(2^k) - I(0)."""
    for c in (0, *LEGS):
        if c not in i_codes:
            raise ModelError(f"I_in at code {c} is missing")
    i0 = _num(i_codes[0], "I_in(0)", positive=True)
    return i0, [_num(i_codes[c], f"I_in({c})", positive=True) - i0 for c in LEGS]


def steps_pct(i_codes):
    """Trim steps 100 (I(c+1) - I(c)) / I(16), c = 0..30."""
    i = np.array([_num(i_codes[c], f"I_in({c})", positive=True) for c in range(32)])
    return 100 * np.diff(i) / i[16]


# drift with temperature and VDD

@dataclass
class Drift:
    """I(T, V) / I(27 C, 1.8 V) = 1 + a1 (T - 27) + a2 (T - 27)^2 + b (V - 1.8)."""
    a1: float
    a2: float
    b: float

    def factor(self, temp, vdd):
        dt = _num(temp, "temperature") - TRIM_TEMP
        dv = _num(vdd, "vdd") - TRIM_VDD
        return 1 + self.a1 * dt + self.a2 * dt * dt + self.b * dv


def fit_drift(points):
    """Least-squares Drift from {(T, V): I}; needs (27, 1.8) and three temperatures."""
    if (TRIM_TEMP, TRIM_VDD) not in points:
        raise ModelError("drift: the point at 27 C, 1.8 V is missing")
    i0 = _num(points[(TRIM_TEMP, TRIM_VDD)], "I(27 C, 1.8 V)", positive=True)
    if len({t for t, _ in points}) < 3 or len({v for _, v in points}) < 2:
        raise ModelError("drift: need three temperatures and two supplies")
    rows, rhs = [], []
    for (t, v), i in points.items():
        dt, dv = t - TRIM_TEMP, v - TRIM_VDD
        rows.append([dt, dt * dt, dv])
        rhs.append(_num(i, f"I({t} C, {v} V)", positive=True) / i0 - 1)
    (a1, a2, b), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    return Drift(float(a1), float(a2), float(b))


# headroom (output resistance) and compliance

@dataclass
class Headroom:
    """Source current against headroom h = VCC - ELEC, relative to h_ref:
    f(h) = 1 - (h_ref - h) / (r_o I_ref) down to the knee, then linear between the measured
    points; below the lowest measured point the source is out of compliance."""
    h: list                  # measured headrooms, ascending
    i: list                  # measured currents there
    h_ref: float

    def __post_init__(self):
        if len(self.h) < 2 or len(self.h) != len(self.i):
            raise ModelError("headroom: need two or more (h, I) points")
        if any(b <= a for a, b in zip(self.h, self.h[1:])):
            raise ModelError("headroom: points must be in rising order")
        for x in (*self.h, *self.i):
            _num(x, "headroom point", positive=True)

    @property
    def r_o(self):
        """r_o = dh / dI over the top two points (the source's output resistance)."""
        di = self.i[-1] - self.i[-2]
        return math.inf if di <= 0 else (self.h[-1] - self.h[-2]) / di

    def factor(self, h):
        h = _num(h, "headroom")
        i_ref = float(np.interp(self.h_ref, self.h, self.i)) if self.h_ref <= self.h[-1] \
            else self.i[-1] + (self.h_ref - self.h[-1]) / self.r_o
        if h >= self.h[-1]:
            i = self.i[-1] + (h - self.h[-1]) / self.r_o
        elif h >= self.h[0]:
            i = float(np.interp(h, self.h, self.i))
        else:
            i = max(0.0, self.i[0] * h / self.h[0])
        return i / i_ref

    def compliant(self, h):
        return _num(h, "headroom") >= self.h[0]


# capacitor droop and handover

def droop(t_turn, c_k, r_o):
    """Mean loss over a turn: Ck rises dV = I T / C, the source loses dV / r_o, on average
    half of it: dI / I = T / (2 C r_o)."""
    return _num(t_turn, "t_turn", True) / (2 * _num(c_k, "c_k", True) * _num(r_o, "r_o", True))


def cap_from_step(i, t_turn, dv):
    """C = I T / dV, from a turn's step on Ck."""
    return _num(i, "i", True) * _num(t_turn, "t_turn", True) / _num(dv, "dv", True)


def handover_current(q_turn, t_turn=T_TURN):
    """Charge gained (+) or lost (-) at a turn's switch edges, as a mean current: q / T."""
    return _num(q_turn, "q_turn") / _num(t_turn, "t_turn", True)


def handover_charge(i_mean, i_turn, t_turn=T_TURN):
    """q = (I_mean - I_turn) T: the pulse mean against the source's current inside the turns."""
    return (_num(i_mean, "i_mean") - _num(i_turn, "i_turn")) * _num(t_turn, "t_turn", True)


# pulse-mean current

@dataclass
class Output:
    """The switched sources at the corner: I_mean = I_dc (1 - droop) f(h) + q(R, T) / T_turn,
    where I_dc = N I_in is the mean DC current of the two sources."""
    droop: float
    q_turn: dict             # temperature (C) -> {load (Ohm) -> handover charge a turn (C)}
    headroom: Headroom

    def q_at(self, rload, temp):
        """q(R, T), linear between the loads and temperatures simulated."""
        if not self.q_turn or not all(self.q_turn.values()):
            raise ModelError("handover: no switching run")
        temps = sorted(self.q_turn)
        def at(t):
            loads = sorted(self.q_turn[t])
            return float(np.interp(rload, loads, [self.q_turn[t][r] for r in loads]))
        return float(np.interp(_num(temp, "temperature"), temps, [at(t) for t in temps]))

    def pulse_mean(self, i_dc, rload, h, temp):
        i_turn = _num(i_dc, "i_dc", True) * (1 - self.droop) * self.headroom.factor(h)
        return i_turn + handover_current(self.q_at(rload, temp))


def handover_from_run(i_mean, i_dc, d, f_h, t_turn=T_TURN):
    """q = (I_mean - I_dc (1 - droop) f(h)) T: what a switched run delivers beyond its sources'
    DC current, droop and headroom, a turn (the switch edges' charge)."""
    return handover_charge(i_mean, _num(i_dc, "i_dc", True) * (1 - d) * f_h, t_turn)


@dataclass
class Die:
    """One die at 27 C, 1.8 V: I_in over the 32 codes, and its mirror ratio N = I_dc / I_in."""
    i_in: list
    ratio: float

    def __post_init__(self):
        if len(self.i_in) != 32:
            raise ModelError(f"need I_in at 32 codes, got {len(self.i_in)}")
        for c, i in enumerate(self.i_in):
            _num(i, f"I_in({c})", positive=True)
        _num(self.ratio, "mirror ratio", positive=True)


@dataclass
class Model:
    die: Die
    drift: Drift             # of I_dc = N I_in, from block operating points
    out: Output

    def current(self, code, rload, h, temp, vdd):
        """Pulse mean: I_dc(code, T, V) = N I_in(code) D(T, V), through the output stage."""
        i_dc = self.die.ratio * self.die.i_in[_code(code)] * self.drift.factor(temp, vdd)
        return self.out.pulse_mean(i_dc, rload, h, temp)

    def at_bench_vcc(self, code, rload, temp, vdd, vcc):
        """Pulse mean where VCC is fixed: h = VCC - I R (solve_headroom)."""
        return solve_headroom(lambda h: self.current(code, rload, h, temp, vdd), vcc, rload)[1]

    def trim(self, vcc_rule):
        """The production trim (tatsi.trim.search) on this die's curve at 27 C, 1.8 V, 50 kOhm."""
        vcc = vcc_rule(TRIM_RLOAD)
        return trim.search(lambda c: self.at_bench_vcc(c, TRIM_RLOAD, TRIM_TEMP, TRIM_VDD, vcc)
                           * 1e6, target_ua=TARGET * 1e6, bits=5).code


# adaptor: code, VCC select, noise

def adaptor_code(elec, ratio, taps):
    """Thermometer count: T_k = 1 when ratio ELEC > tap_k (ideal: ELEC > 0.6 + 0.3 k V)."""
    vfb = _num(ratio, "ratio", True) * _num(elec, "elec")
    if len(taps) != 7:
        raise ModelError(f"need seven taps, got {len(taps)}")
    return sum(1 for t in taps if vfb > _num(t, "tap"))


def vccsel(vsel, code, below):
    """tatsi_vccsel on EOP: rise at once (to 7 where code >= vsel + 3, else to code); fall one
    step after four pulses in a row below. Returns (vsel, below)."""
    if code > vsel:
        return (7 if code >= vsel + 3 else code), 0
    if code < vsel:
        below += 1
        if below == 4:
            return vsel - 1, 0
        return vsel, below
    return vsel, 0


def host_vcc(vsel):
    """The host's rule: VCC = 2.9 + 0.3 VSEL."""
    return 2.9 + 0.3 * vsel


def ktc(c, temp_c):
    """sqrt(kT / C), the noise a switch leaves on a capacitor when it opens."""
    return math.sqrt(K_B * (_num(temp_c, "temperature") + 273.15) / _num(c, "capacitance", True))


def cap_from_noise(v_rms, temp_c):
    """C = kT / v^2, the capacitance that a .noise total implies."""
    return K_B * (_num(temp_c, "temperature") + 273.15) / _num(v_rms, "noise", True) ** 2


def root_sum(*v):
    """sqrt(sum v_i^2): independent noise sources."""
    return math.sqrt(sum(_num(x, "noise") ** 2 for x in v))


# the 0.5 s burst

@dataclass
class Pulse:
    n: int
    current: float
    headroom: float
    elec_strobe: float
    code: int
    vsel: float
    vcs: float               # series capacitor at the pulse's start
    compliant: bool


def series_step(i, t, c_s):
    """dV = I t / C_s on the series capacitor (none: 0)."""
    return 0.0 if c_s is None else i * t / c_s


def series_decay(vcs, rload, r_on, c_s, t=PULSE_OFF):
    """Between pulses the ELEC ground switch closes the loop: V_cs e^{-t / ((R + R_on) C_s)}."""
    if c_s is None:
        return 0.0
    return vcs * math.exp(-t / ((rload + _num(r_on, "r_on", True)) * c_s))


def solve_headroom(current_at, v_avail, r_eff):
    """h = v_avail - R_eff I(h): the headroom where the source's current and the load agree.
    I(h) rises with h, so the root is single; brentq between 0 and v_avail. Returns (h, I)."""
    from scipy.optimize import brentq
    v_avail = _num(v_avail, "available voltage")
    g = lambda h: v_avail - r_eff * current_at(h) - h
    if v_avail <= 0 or g(0.0) <= 0:
        return 0.0, current_at(0.0)
    h = brentq(g, 0.0, v_avail, xtol=1e-9)
    return h, current_at(h)


def burst(current_at, rload, c_s, r_on, ratio, taps, pulses=PULSES, vsel=7, compliant=None):
    """Pulse by pulse: VCC from the last VSEL; the headroom where I(h) and the load agree, with
    the mean ELEC = I R + V_cs + I t_on / (2 C_s); the code at the strobe (ELEC = I R + V_cs +
    I t_s / C_s); the series capacitor's build-up and its decay between pulses.
    current_at(h) gives the pulse mean at headroom h for this load and condition; compliant(h)
    whether the source is still inside its measured range there."""
    out, vcs, below = [], 0.0, 0
    r_eff = rload + (0.0 if c_s is None else PULSE_ON / (2 * c_s))
    for n in range(pulses):
        h, i = solve_headroom(current_at, host_vcc(vsel) - vcs, r_eff)
        elec_s = i * rload + vcs + series_step(i, T_STROBE, c_s)
        code = adaptor_code(elec_s, ratio, taps)
        ok = True if compliant is None else bool(compliant(h))
        out.append(Pulse(n, i, h, elec_s, code, vsel, vcs, ok))
        vcs = series_decay(vcs + series_step(i, PULSE_ON, c_s), rload, r_on, c_s)
        vsel, below = vccsel(vsel, code, below)
    return out


def error_pct(i, target=TARGET):
    """100 (I - I_target) / I_target."""
    return 100 * (_num(i, "current") - target) / target


# trim yield over mismatch

def trimmed_errors(model, conditions, vcc_rule):
    """The die's trimmed code and its worst |error| in % over (T, V, R), VCC by vcc_rule(R)."""
    code = model.trim(vcc_rule)
    worst = max(abs(error_pct(model.at_bench_vcc(code, r, t, v, vcc_rule(r))))
                for t, v, r in conditions)
    return code, worst


def trim_yield(models, conditions, vcc_rule, limit_pct=5.0):
    """Share of dice (%) whose trimmed error stays within limit_pct at every condition."""
    if not models:
        raise ModelError("trim yield: no dice")
    ok = sum(1 for m in models if trimmed_errors(m, conditions, vcc_rule)[1] <= limit_pct)
    return 100.0 * ok / len(models)


def untrimmed_3sigma_pct(currents, target=TARGET):
    """(|mean - target| + 3 sigma) / target, in %, over the dice at code 16."""
    x = np.array([_num(i, "current", True) for i in currents])
    if x.size < 3:
        raise ModelError("untrimmed error: need three or more dice")
    return 100 * (abs(x.mean() - target) + 3 * x.std(ddof=1)) / target
