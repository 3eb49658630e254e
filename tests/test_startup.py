"""Tests of the startup bench's first-pulse figures (tatsi/startup.py)."""
import numpy as np
import pytest

from tatsi import startup

T_TRIG = 21e-6


def _run(i_of_t, t_trig=T_TRIG, rst_at=1e-6, t_end=T_TRIG + 24.2e-6):
    # ST1 high in the first half of each 400 ns period from 1.17 us, ST2 in the second
    t = np.arange(0, t_end, 1e-9)
    phase = ((t - 1.17e-6) % 400e-9) < 200e-9
    run = t >= 1.17e-6
    st1 = np.where(run & phase, 1.8, 0.0)
    st2 = np.where(run & ~phase, 1.8, 0.0)
    trg = np.where(t >= t_trig, 1.8, 0.0)
    rst = np.where(t >= rst_at, 1.8, 0.0)
    return t, i_of_t(t), st1, st2, trg, rst


def test_trigger_is_the_first_rise_with_reset_released():
    t, _, _, _, trg, rst = _run(lambda t: 0 * t)
    assert startup.trigger(t, trg, rst, 0.9) == pytest.approx(T_TRIG, abs=2e-9)


def test_trigger_while_reset_is_held_is_no_pulse():
    t, _, _, _, trg, rst = _run(lambda t: 0 * t, rst_at=30e-6)
    assert startup.trigger(t, trg, rst, 0.9) is None


def test_pulse_mean_takes_the_window_from_4_us():
    # 60 uA up to 4 us after TRIG, 30 uA after: a window from TRIG would read about 34 uA
    t, i, st1, st2, _, _ = _run(lambda t: np.where(t < T_TRIG + 4e-6, 60e-6, 30e-6))
    imean, _ = startup.first_pulse(t, i, st1, st2, T_TRIG, 0.9)
    assert imean == pytest.approx(30e-6, rel=1e-3)


@pytest.mark.parametrize("first, second", [(45e-6, 15e-6), (15e-6, 45e-6)])
def test_turns_from_2_us_catch_a_high_or_low_turn_in_either_order(first, second):
    def i_of_t(t):
        i = np.full_like(t, 30e-6)
        early = (t >= T_TRIG + 2.37e-6) & (t < T_TRIG + 2.57e-6)
        later = (t >= T_TRIG + 2.57e-6) & (t < T_TRIG + 2.77e-6)
        return np.where(early, first, np.where(later, second, i))
    t, i, st1, st2, _, _ = _run(i_of_t)
    imean, turns = startup.first_pulse(t, i, st1, st2, T_TRIG, 0.9)
    assert max(turns) == pytest.approx(45e-6, rel=0.01)
    assert min(turns) == pytest.approx(15e-6, rel=0.01)
    assert imean == pytest.approx(30e-6, rel=1e-3)


def test_turns_before_2_us_are_not_judged():
    t, i, st1, st2, _, _ = _run(lambda t: np.where(t < T_TRIG + 1.9e-6, 90e-6, 30e-6))
    _, turns = startup.first_pulse(t, i, st1, st2, T_TRIG, 0.9)
    assert max(turns) == pytest.approx(30e-6, rel=1e-3)


def _write(tmp_path, run):
    # every tenth point of a run from _run, as the deck's wrdata columns, VDD at 1.8 V
    t, i, st1, st2, trg, rst = (x[::10] for x in run)
    names = ["time", "ielec", "v(vdd)", "v(rst)", "v(trg)", "st1", "st2"]
    rows = np.column_stack([t, i, np.full_like(t, 1.8), rst, trg, st1, st2])
    p = tmp_path / "startup.txt"
    p.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9g}" for x in r) for r in rows))
    return str(p)


def test_figures_from_a_file(tmp_path):
    path = _write(tmp_path, _run(lambda t: np.where(t < T_TRIG + 2.17e-6, 0.0, 30e-6),
                                 t_end=T_TRIG + 24.4e-6))
    figs = startup.figures(path)
    assert figs["pulse_ua"] == pytest.approx(30.0, rel=1e-3)
    assert figs["turn_dev_pct"] < 1
    assert figs["turn_min_ua"] == pytest.approx(30.0, rel=0.01)


def test_no_pulse_gives_no_figures(tmp_path):
    path = _write(tmp_path, _run(lambda t: 0 * t, rst_at=50e-6))
    assert startup.figures(path) == {}


def test_a_run_that_ends_inside_the_window_fails(tmp_path):
    path = _write(tmp_path, _run(lambda t: 30e-6 + 0 * t, t_end=T_TRIG + 10e-6))
    with pytest.raises(ValueError):
        startup.figures(path)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        startup.figures(str(tmp_path / "startup.txt"))
    p = tmp_path / "startup.txt"
    p.write_text(" time ielec v(vdd)\n 0 1 x\n")
    with pytest.raises(ValueError):
        startup.figures(str(p))
