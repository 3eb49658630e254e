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


def _drive_file(tmp_path, strobe_at=9.15e-6, low_turn=15.1e-6, strobe_ua=33.0):
    """A drive.txt with known answers: turns of 200 ns from 5.1 us (ST1, ST2, ST1, ...), 30 uA
    but 33 uA in the strobe's turn and 28.5 uA in the turn from low_turn; supplies with known
    currents and ELEC at 0 V, so that the load takes no power."""
    t = np.arange(0, 25.03e-6 + 1e-13, 1e-9)
    k = np.floor((t - 5.1e-6 + 1e-13) / 200e-9)
    on = t >= 5.1e-6 - 1e-13
    st1 = np.where(on & (k % 2 == 0), 1.8, 0.0)
    st2 = np.where(on & (k % 2 == 1), 1.8, 0.0)
    i = np.full_like(t, 30e-6)
    ks = np.floor((strobe_at - 5.1e-6) / 200e-9)
    kl = np.floor((low_turn - 5.1e-6 + 1e-13) / 200e-9)
    i[on & (k == ks)] = strobe_ua * 1e-6
    i[on & (k == kl)] = 28.5e-6
    strb = np.where((t >= strobe_at) & (t < strobe_at + 100e-9), 1.8, 0.0)
    cols = {"ielec": i, "ivcc": np.full_like(t, 10e-6), "ivdd": np.full_like(t, 5e-6),
            "v(elec)": np.zeros_like(t), "vbp": np.full_like(t, 3.7), "vcasc": np.full_like(t, 3.0),
            "v(vcc)": np.full_like(t, 5.0), "v(vdd)": np.full_like(t, 1.8),
            "vc1": np.zeros_like(t), "vc2": np.zeros_like(t), "st1": st1, "st2": st2,
            "strb": strb, "pref": np.full_like(t, 1.8e-6), "prefl": np.full_like(t, 4e-6)}
    names = list(cols)
    data = np.column_stack([t] + [cols[n] for n in names])
    p = tmp_path / "drive.txt"
    np.savetxt(p, data, header=" ".join(["time"] + names), comments="")
    return str(p)


def test_figures_known_drive(tmp_path):
    f = drive.figures(_drive_file(tmp_path))
    # turns from 5.1 to 24.9 us (99 turns, the last edge at 24.9 us): one at 33, one at 28.5
    ip = (97 * 30 + 33 + 28.5) / 99
    assert f["halfdev_pct"] == pytest.approx(100 * (33 - ip) / ip, abs=0.02)
    assert f["strobe_halfdev_pct"] == pytest.approx(100 * (33 - ip) / ip, abs=0.02)
    # VCC 50 uW + VDD 9 uW + IREF 1.8 uW + VREFL 4 uW, no load power
    assert f["overhead_uw"] == pytest.approx(64.8, rel=1e-6)


def test_figures_strobe_half_is_the_strobes_own(tmp_path):
    # strobe's turn 31 uA, a 28.5 uA turn elsewhere is the worst; then the two swapped in time
    ip = (97 * 30 + 31 + 28.5) / 99
    for strobe_at, low in ((9.15e-6, 15.1e-6), (15.15e-6, 9.1e-6)):
        f = drive.figures(_drive_file(tmp_path, strobe_at, low, strobe_ua=31.0))
        assert f["strobe_halfdev_pct"] == pytest.approx(100 * (31 - ip) / ip, abs=0.02)
        assert f["halfdev_pct"] == pytest.approx(100 * (ip - 28.5) / ip, abs=0.02)


def test_figures_need_one_strobe(tmp_path):
    with pytest.raises(ValueError):
        drive.figures(_drive_file(tmp_path, strobe_at=30e-6))
