"""Tests of the model's equations (tatsi/model.py) and of the bench's parsing (tatsi/modelbench.py)."""
import math

import numpy as np
import pytest

from tatsi import model, modelbench
from tatsi.model import ModelError

TAPS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def linear_die(unit=0.03e-6, ratio=10.0):
    return model.Die([unit * (84 + c) for c in range(32)], ratio)


def flat_out(q=0.0):
    hr = model.Headroom([1.0, 2.0], [29e-6, 30e-6], 2.0)
    return model.Output(0.0, {27.0: {20e3: q, 100e3: q}}, hr)


# trim steps

def test_code_16_is_100_units_and_3_ua():
    assert model.trim_units(16) == 100
    assert model.reference_ideal(16, 0.03e-6) == pytest.approx(3.0e-6)
    assert model.reference_ideal(0, 0.03e-6) == pytest.approx(2.52e-6)


@pytest.mark.parametrize("code", [-1, 32, 2.5, None, True])
def test_code_outside_0_31_fails(code):
    with pytest.raises((ModelError, TypeError)):
        model.trim_units(code)


def test_reference_from_legs_adds_the_set_bits_only():
    legs = [1.0, 2.0, 4.0, 8.0, 16.0]
    assert model.reference_from_legs(5, 84.0, legs) == pytest.approx(89.0)    # bits 0 and 2
    assert model.reference_from_legs(10, 84.0, legs) == pytest.approx(94.0)   # bits 1 and 3


def test_legs_from_codes_inverts_the_sum():
    legs = [1.1, 1.9, 4.2, 7.8, 16.3]
    i = {0: 84.0, **{1 << k: 84.0 + l for k, l in enumerate(legs)}}
    i0, got = model.legs_from_codes(i)
    assert i0 == 84.0 and got == pytest.approx(legs)


def test_legs_from_codes_fails_on_a_missing_code():
    with pytest.raises(ModelError):
        model.legs_from_codes({0: 84.0, 1: 85.0, 2: 86.0, 4: 88.0, 8: 92.0})


def test_steps_are_one_percent_on_the_ideal_curve():
    i = {c: 0.03 * (84 + c) for c in range(32)}
    assert model.steps_pct(i) == pytest.approx(np.ones(31))


# drift

def test_fit_drift_recovers_known_coefficients():
    a1, a2, b = 100e-6, -2e-6, 0.01
    pts = {(t, v): 3e-5 * (1 + a1 * (t - 27) + a2 * (t - 27) ** 2 + b * (v - 1.8))
           for t in (0.0, 27.0, 70.0) for v in (1.62, 1.8, 1.98)}
    d = model.fit_drift(pts)
    assert (d.a1, d.a2, d.b) == pytest.approx((a1, a2, b), rel=1e-6)
    assert d.factor(70, 1.8) == pytest.approx(1 + a1 * 43 + a2 * 43 ** 2)
    assert d.factor(27, 1.62) == pytest.approx(1 - 0.0018)


def test_fit_drift_fails_without_the_reference_point():
    with pytest.raises(ModelError):
        model.fit_drift({(0.0, 1.8): 1.0, (70.0, 1.8): 1.0, (50.0, 1.62): 1.0})


def test_fit_drift_fails_on_a_garbled_current():
    pts = {(t, v): 3e-5 for t in (0.0, 27.0, 70.0) for v in (1.62, 1.8)}
    pts[(0.0, 1.62)] = float("nan")
    with pytest.raises(ModelError):
        model.fit_drift(pts)


# headroom, droop, handover

def test_headroom_output_resistance_and_factor():
    hr = model.Headroom([1.0, 1.5, 2.0], [20e-6, 29.5e-6, 30e-6], 2.0)
    assert hr.r_o == pytest.approx(0.5 / 0.5e-6)
    assert hr.factor(2.0) == pytest.approx(1.0)
    assert hr.factor(2.5) == pytest.approx(30.5 / 30)        # above: along r_o
    assert hr.factor(1.25) == pytest.approx(24.75 / 30)      # knee: between points
    assert hr.compliant(1.0) and not hr.compliant(0.99)


def test_headroom_fails_on_points_out_of_order():
    with pytest.raises(ModelError):
        model.Headroom([2.0, 1.0], [30e-6, 29e-6], 2.0)


def test_droop_is_t_over_2_c_r():
    assert model.droop(200e-9, 10e-12, 1e6) == pytest.approx(0.01)
    assert model.droop(200e-9, 5e-12, 1e6) == pytest.approx(0.02)


def test_cap_from_step():
    assert model.cap_from_step(30e-6, 200e-9, 0.6) == pytest.approx(10e-12)


def test_handover_sign_and_size():
    assert model.handover_current(2e-15) == pytest.approx(10e-9)
    assert model.handover_charge(31e-6, 30e-6) == pytest.approx(0.2e-12)
    assert model.handover_charge(29e-6, 30e-6) == pytest.approx(-0.2e-12)
    assert model.handover_from_run(31e-6, 30e-6, 0.0, 1.0) == pytest.approx(0.2e-12)


def test_pulse_mean_adds_handover_to_the_drooped_source():
    hr = model.Headroom([1.0, 2.0], [29e-6, 30e-6], 2.0)
    out = model.Output(0.01, {0.0: {20e3: 0.0, 100e3: 0.0},
                              70.0: {20e3: 2e-15, 100e3: 4e-15}}, hr)
    assert out.pulse_mean(30e-6, 20e3, 2.0, 70.0) == pytest.approx(29.7e-6 + 10e-9)
    assert out.q_at(60e3, 70.0) == pytest.approx(3e-15)
    assert out.q_at(60e3, 35.0) == pytest.approx(1.5e-15)
    assert out.pulse_mean(30e-6, 100e3, 1.0, 70.0) == pytest.approx(30e-6 * 0.99 * 29 / 30 + 20e-9)


def test_handover_fails_without_a_switching_run():
    hr = model.Headroom([1.0, 2.0], [29e-6, 30e-6], 2.0)
    with pytest.raises(ModelError):
        model.Output(0.0, {}, hr).q_at(20e3, 27.0)
    with pytest.raises(ModelError):
        model.Output(0.0, {27.0: {}}, hr).q_at(20e3, 27.0)


def test_die_fails_on_a_short_or_garbled_curve():
    with pytest.raises(ModelError):
        model.Die([3e-6] * 31, 10.0)
    with pytest.raises(ModelError):
        model.Die([3e-6] * 31 + [None], 10.0)


def test_trim_finds_the_code_nearest_30_ua():
    # 4 % low at code 16: 0.288 uA a unit, 10 x 104 units = 29.95 uA at code 20
    hr = model.Headroom([1.0, 2.0], [30e-6, 30e-6 + 1e-18], 2.0)      # no headroom effect
    m = model.Model(linear_die(unit=0.0288e-6), model.Drift(0, 0, 0),
                    model.Output(0.0, {27.0: {20e3: 0.0}}, hr))
    assert m.trim(lambda r: 3.5) == 20
    # 4 % high: 10 x 96 units at 0.3125 uA = 30.0 uA at code 12
    m = model.Model(linear_die(unit=0.03125e-6), model.Drift(0, 0, 0),
                    model.Output(0.0, {27.0: {20e3: 0.0}}, hr))
    assert m.trim(lambda r: 3.5) == 12


# adaptor

@pytest.mark.parametrize("elec,code", [(0.59, 0), (0.85, 0), (0.95, 1), (2.65, 6), (3.0, 7),
                                       (1.85, 4)])
def test_adaptor_code_is_the_group_of_elec(elec, code):
    assert model.adaptor_code(elec, 1 / 3, TAPS) == code


def test_adaptor_code_moves_with_the_ratio():
    assert model.adaptor_code(0.95, 0.30, TAPS) == 0     # a low ratio reads one group low


def test_vccsel_rises_at_once_and_falls_after_four():
    assert model.vccsel(2, 3, 0) == (3, 0)
    assert model.vccsel(2, 5, 0) == (7, 0)               # code >= vsel + 3: compliance limit
    v, b = 5, 0
    for k in range(3):
        v, b = model.vccsel(v, 4, b)
        assert v == 5
    assert model.vccsel(v, 4, b) == (4, 0)


def test_host_vcc():
    assert model.host_vcc(0) == pytest.approx(2.9)
    assert model.host_vcc(7) == pytest.approx(5.0)


def test_ktc_on_1_pf_at_27_c_is_64_uv():
    assert model.ktc(1e-12, 27.0) == pytest.approx(64.36e-6, rel=1e-3)
    assert model.ktc(4e-12, 27.0) == pytest.approx(32.18e-6, rel=1e-3)
    assert model.cap_from_noise(64.36e-6, 27.0) == pytest.approx(1e-12, rel=1e-3)


def test_root_sum():
    assert model.root_sum(3.0, 4.0) == pytest.approx(5.0)


# the burst

def test_series_capacitor_builds_to_its_fixed_point():
    # dV = 30 uA 500 us / 1 uF = 15 mV a pulse; a = exp(-750 us / 20 ms); v* = dV a / (1 - a)
    pulses = model.burst(lambda h: 30e-6, 20e3, 1e-6, 1e-9, 1 / 3, TAPS)
    a = math.exp(-750e-6 / (20e3 * 1e-6))
    assert len(pulses) == 400
    assert pulses[1].vcs == pytest.approx(0.015 * a, rel=1e-6)
    assert pulses[-1].vcs == pytest.approx(0.015 * a / (1 - a), rel=1e-3)
    assert pulses[-1].code == 1 and pulses[0].code == 0     # 0.99 V at the strobe, then 0.6 V


def test_burst_without_series_capacitor_keeps_elec():
    pulses = model.burst(lambda h: 30e-6, 100e3, None, 500.0, 1 / 3, TAPS)
    assert all(p.vcs == 0 for p in pulses)
    assert all(p.code == 7 for p in pulses)
    assert pulses[-1].vsel == 7 and pulses[-1].headroom == pytest.approx(2.0)


def test_burst_falls_to_the_load_s_vsel():
    pulses = model.burst(lambda h: 30e-6, 55e3, None, 500.0, 1 / 3, TAPS)
    # 1.65 V: code 3; VSEL falls from 7 one step each four pulses
    assert [p.code for p in pulses[:3]] == [3, 3, 3]
    assert pulses[4].vsel == 6 and pulses[16].vsel == 3 and pulses[-1].vsel == 3
    assert pulses[-1].headroom == pytest.approx(model.host_vcc(3) - 1.65)


def test_solve_headroom():
    assert model.solve_headroom(lambda h: 30e-6, 5.0, 100e3) == pytest.approx((2.0, 30e-6))
    # below a knee at 1 V the current falls with h: 0.5 - 100k * 30u * h = h  ->  h = 1/8
    h, i = model.solve_headroom(lambda h: 30e-6 * min(1.0, h), 5.0 - 4.5, 100e3)
    assert h == pytest.approx(0.125) and i == pytest.approx(30e-6 / 8)


def test_burst_flags_pulses_out_of_compliance():
    # 100 kOhm + 1 uF: the series capacitor climbs towards 2 V and eats the headroom
    pulses = model.burst(lambda h: 30e-6 * min(1.0, h), 100e3, 1e-6, 500.0, 1 / 3, TAPS,
                         compliant=lambda h: h >= 1.0)
    assert pulses[0].compliant and not pulses[-1].compliant
    first = next(p.n for p in pulses if not p.compliant)
    assert 40 < first < 200
    assert pulses[-1].current < 26e-6


def test_error_pct_sign():
    assert model.error_pct(31.5e-6) == pytest.approx(5.0)
    assert model.error_pct(28.5e-6) == pytest.approx(-5.0)


# dice

def test_untrimmed_three_sigma():
    x = [30e-6, 31e-6, 29e-6]               # mean 30, sigma 1 uA
    assert model.untrimmed_3sigma_pct(x) == pytest.approx(10.0)
    assert model.untrimmed_3sigma_pct([31e-6, 32e-6, 30e-6]) == pytest.approx(100 * 4 / 30)


def test_untrimmed_fails_on_too_few_or_garbled():
    with pytest.raises(ModelError):
        model.untrimmed_3sigma_pct([30e-6, 31e-6])
    with pytest.raises(ModelError):
        model.untrimmed_3sigma_pct([30e-6, float("nan"), 31e-6])


def test_trim_yield_counts_dice_within_5_pct():
    good = model.Model(linear_die(), model.Drift(0, 0, 0), flat_out())
    # 30 % low at every code: even code 31 (115 units) gives 23.7 uA
    bad = model.Model(linear_die(unit=0.0206e-6), model.Drift(0, 0, 0), flat_out())
    conds = [(27.0, 1.8, 20e3), (70.0, 1.98, 100e3)]
    rule = lambda r: 30e-6 * r + 2.0
    assert model.trim_yield([good, bad], conds, rule) == pytest.approx(50.0)
    assert model.trim_yield([bad, good, good, good], conds, rule) == pytest.approx(75.0)


def test_trim_yield_fails_without_dice():
    with pytest.raises(ModelError):
        model.trim_yield([], [(27.0, 1.8, 20e3)], lambda r: 4.0)


# the bench's parsing

def test_number_reads_a_printed_value():
    assert modelbench.number(["junk", "cim = 8.84e-12", "x = 1"], "cim") == pytest.approx(8.84e-12)


@pytest.mark.parametrize("lines", [[], ["cimx = 1"], ["cim = abc"]])
def test_number_fails_where_ngspice_printed_none(lines):
    with pytest.raises(ModelError):
        modelbench.number(lines, "cim")


class FakeSession:
    """Stands in for tatsi.ngspice.Session: fixed branch currents, commands recorded."""

    def __init__(self, vectors):
        self.vectors, self.sent = vectors, []

    def cmd(self, c):
        self.sent.append(c)
        return []

    def vector(self, name):
        if name not in self.vectors:
            raise modelbench.NgspiceError(f"no such vector: {name}")
        return np.array([self.vectors[name]])


def test_chain_op_takes_i_in_and_the_sources_mean():
    s = FakeSession({"vmi0#branch": 3e-6, "vmb0#branch": 2e-6, "vmc0#branch": 65e-6})
    i_in, i_dc = modelbench.chain_op(s, 1, 16, 1.8, 27.0)
    assert i_in[0] == pytest.approx(3e-6) and i_dc[0] == pytest.approx(30e-6)
    assert "alter vt4 dc=1.8" in s.sent and "alter vt0 dc=0.0" in s.sent and "option temp=27.0" in s.sent
    s.sent.clear()
    modelbench.chain_op(s, 1, 5, 1.8, 70.0)                # bits 0 and 2
    assert [c for c in s.sent if c.startswith("alter vt")] == [
        "alter vt4 dc=0.0", "alter vt3 dc=0.0", "alter vt2 dc=1.8", "alter vt1 dc=0.0",
        "alter vt0 dc=1.8"]


def test_chain_op_fails_on_a_source_that_is_off_or_a_missing_vector():
    with pytest.raises(ModelError):
        modelbench.chain_op(FakeSession({"vmi0#branch": -3e-6, "vmb0#branch": 2e-6,
                                         "vmc0#branch": 65e-6}), 1, 16, 1.8, 27.0)
    with pytest.raises(modelbench.NgspiceError):
        modelbench.chain_op(FakeSession({"vmi0#branch": 3e-6}), 1, 16, 1.8, 27.0)
