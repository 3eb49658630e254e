"""Tests of the drive bench's own figures (tatsi/drive.py): known signals, both orders, bad input."""
import numpy as np
import pytest

from tatsi import drive


def test_excursion_of_a_square_wave_is_its_half_swing():
    t = np.linspace(0, 4e-6, 40001)
    v = 1.0 + 0.01 * np.sign(np.sin(2 * np.pi * t / 400e-9) + 1e-12)
    assert drive.excursion(t, v, 0, 4e-6) == pytest.approx(0.01, rel=0.02)


def test_excursion_finds_a_single_spike_up_or_down():
    t = np.linspace(0, 1e-6, 10001)
    for sign in (+1, -1):
        v = np.full_like(t, 2.0)
        v[5000] += sign * 0.02
        assert drive.excursion(t, v, 0, 1e-6) == pytest.approx(0.02, rel=0.01)


def _turns(r_first, r_second):
    # half k rests, its capacitor left at r_i, and its switch closes at 400 and 800 ns
    t = np.linspace(0, 1e-6, 10001)
    st = np.where(((t >= 400e-9) & (t < 600e-9)) | (t >= 800e-9), 1.8, 0.0)
    vc = np.where(t < 400e-9, r_first, np.where(t < 600e-9, 0.6 * (t - 400e-9) / 200e-9,
                  np.where(t < 800e-9, r_second, 0.6)))
    return t, vc, st


def test_residual_is_read_just_before_each_turn_in_either_order():
    for r in ((0.002, -0.008), (-0.008, 0.002)):
        t, vc, st = _turns(*r)
        assert drive.residual(t, vc, st, 0.9, 0, 1e-6) == pytest.approx(0.008, abs=1e-5)


def test_residual_ignores_the_charged_capacitor_during_a_turn():
    t, vc, st = _turns(0.001, 0.001)
    assert drive.residual(t, vc, st, 0.9, 0, 1e-6) == pytest.approx(0.001, abs=1e-5)


def test_residual_needs_a_turn_in_the_window():
    t, vc, st = _turns(0.001, 0.001)
    with pytest.raises(ValueError):
        drive.residual(t, vc, st, 0.9, 0, 300e-9)


def test_rises_finds_only_upward_crossings():
    t = np.arange(6.0)
    v = np.array([0, 1, 0, 0, 1, 1], dtype=float)
    assert list(drive.rises(t, v, 0.5)) == [0.5, 3.5]


def _write(tmp_path, text):
    p = tmp_path / "drive.txt"
    p.write_text(text)
    return str(p)


def test_read_wrdata_reads_named_columns(tmp_path):
    p = _write(tmp_path, " time a b\n 0 1 2\n 1e-9 3 4\n")
    cols = drive.read_wrdata(p, ["b", "a"])
    assert list(cols["time"]) == [0, 1e-9]
    assert list(cols["a"]) == [1, 3]
    assert list(cols["b"]) == [2, 4]


@pytest.mark.parametrize("text", [
    "",                                   # empty file
    " time a\n",                          # header only
    " time a\n 0 1\n 1e-9\n",            # short row
    " time a\n 0 1\n 1e-9 x\n",          # not a number
    " time a\n 0 nan\n",                 # not finite
    " time b\n 0 1\n",                   # the column asked for is missing
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    with pytest.raises(ValueError):
        drive.read_wrdata(_write(tmp_path, text), ["a"])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        drive.read_wrdata(str(tmp_path / "none.txt"), ["a"])
