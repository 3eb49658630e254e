import numpy as np
import pytest

from tatsi import loop


def test_rule_falls_after_four_and_rises_at_once():
    assert loop.expected_vsel([0, 0, 0, 0]) == [7, 7, 7, 6]
    assert loop.expected_vsel([0] * 8) == [7, 7, 7, 6, 6, 6, 6, 5]
    # a pulse at VSEL breaks the run of lows
    assert loop.expected_vsel([0, 0, 0, 7, 0, 0, 0, 0]) == [7, 7, 7, 7, 7, 7, 7, 6]


def test_rule_jump_to_seven_at_compliance_limit():
    v, below = loop.next_vsel(0, 0, 3)      # code 3 at VSEL 0: the limit, not the load
    assert (v, below) == (7, 0)
    v, below = loop.next_vsel(1, 2, 3)      # code 3 at VSEL 1: rise to the code
    assert (v, below) == (3, 0)
    v, below = loop.next_vsel(4, 0, 7)
    assert (v, below) == (7, 0)


def test_bits_msb_first_and_mid_level_fails():
    t = np.array([0.0, 1.0, 2.0])
    hi, lo = np.ones(3), np.zeros(3)
    assert loop.bits([hi, lo, lo], t, 1.0) == 4
    assert loop.bits([lo, lo, hi], t, 1.0) == 1
    with pytest.raises(ValueError):
        loop.bits([np.full(3, 0.5), lo, lo], t, 1.0)


def test_judge_leaves_out_only_the_pulse_that_meets_a_load_increase():
    loads = [100e3, 20e3, 20e3, 100e3]
    codes = [7, 0, 0, 7]
    vsels = [7, 7, 7, 7]
    figs, _, _ = loop.judge(loads, codes, vsels, [30.0, 30.0, 30.0, 20.0])
    assert figs["current_misses"] == 0
    figs, _, _ = loop.judge(loads, codes, vsels, [30.0, 20.0, 30.0, 30.0])   # a step down
    assert figs["current_misses"] == 1
    figs, _, _ = loop.judge(loads, codes, vsels, [33.0, 30.0, 30.0, 30.0])
    assert figs["current_misses"] == 1


def test_judge_counts_wrong_codes_and_vsel():
    loads = [20e3] * 4
    figs, exp_c, exp_v = loop.judge(loads, [0, 1, 0, 0], [7, 7, 7, 7], [30.0] * 4)
    assert exp_c == [0, 0, 0, 0] and exp_v == [7, 7, 7, 6]
    assert figs["code_errors"] == 1
    assert figs["vsel_errors"] == 1


def test_vcc_of_vsel():
    assert loop.vcc_of(0) == pytest.approx(2.9)
    assert loop.vcc_of(7) == pytest.approx(5.0)
