"""tatsi.ngspice: one libngspice for many runs, on small decks with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from tatsi.ngspice import NgspiceError, Session

CASES = Path(__file__).parent / "cases"
TAU = 1e3 * 1e-9  # 1 kOhm * 1 nF


def v_at(s, t):
    return float(np.interp(t, s.vector("time"), s.vector("v(out)")))


def test_rc_step_known_answer():
    with Session(CASES / "rc_step.sp") as s:
        s.run()
        # the 1 ns edge delays the step by about 0.5 ns
        for t in (0.5e-6, 1e-6, 3e-6):
            assert v_at(s, t) == pytest.approx(1 - math.exp(-(t - 0.5e-9) / TAU), abs=2e-3)
        # a swapped R or a factor of 2 in tau would miss by far more than that
        assert abs(v_at(s, 1e-6) - (1 - math.exp(-0.5))) > 0.2


def test_alter_then_run_and_alterparam_then_reset():
    with Session(CASES / "rc_step.sp") as s:
        s.run()
        first = s.plot()
        s.cmd("alter r1 r=2k")  # tau = 2 us
        s.run()
        assert s.plot() != first
        assert v_at(s, 2e-6) == pytest.approx(1 - math.exp(-1), abs=2e-3)
        s.cmd("alterparam rval=500")  # tau = 0.5 us
        s.cmd("reset")
        s.run()
        assert v_at(s, 0.5e-6) == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_deck_as_text_and_operating_point():
    deck = "* divider\nv1 in 0 3\nr1 in out 2k\nr2 out 0 1k\n.op\n"
    with Session(deck) as s:
        s.run()
        assert s.vector("v(out)")[0] == pytest.approx(1.0, rel=1e-9)


def test_random_draw_kept_across_reset_and_alterparam():
    with Session(CASES / "divider_draw.sp") as s:
        s.run()
        v1 = s.vector("v(out)")[0]
        r2 = 1e3 * v1 / (1 - v1)  # the drawn resistor
        assert r2 != pytest.approx(1e3, rel=1e-6)  # a real draw, not the nominal
        s.cmd("reset")
        s.run()
        assert s.vector("v(out)")[0] == v1
        s.cmd("alterparam rtop=2k")
        s.cmd("reset")
        s.run()
        assert s.vector("v(out)")[0] == pytest.approx(r2 / (2e3 + r2), rel=1e-9)


def test_second_session_after_first():
    for _ in range(2):
        with Session(CASES / "rc_step.sp") as s:
            s.run()
            assert v_at(s, 1e-6) == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_unknown_model_raises_on_load():
    with pytest.raises(NgspiceError, match="model"):
        Session(CASES / "rc_bad_model.sp")


def test_failed_measure_raises_on_run():
    with Session(CASES / "rc_bad_meas.sp") as s:
        with pytest.raises(NgspiceError, match="failed"):
            s.run()


@pytest.mark.parametrize("command", ["no_such_command", "alter rnone r=1", "print v(nowhere)",
                                     "let x = 1/0"])
def test_bad_command_raises(command):
    with Session(CASES / "rc_step.sp") as s:
        s.run()
        with pytest.raises(NgspiceError):
            s.cmd(command)


def test_missing_vector_raises():
    with Session(CASES / "rc_step.sp") as s:
        s.run()
        with pytest.raises(NgspiceError, match="no such vector"):
            s.vector("v(nowhere)")


def test_empty_deck_and_closed_session_raise():
    with pytest.raises(NgspiceError):
        Session("\n\n")
    s = Session(CASES / "rc_step.sp")
    s.close()
    with pytest.raises(NgspiceError, match="closed"):
        s.run()


def test_reset_undoes_alter():
    # documented: alterparam needs reset, and reset restores the deck's own values
    with Session(CASES / "rc_step.sp") as s:
        s.cmd("alter r1 r=2k")
        s.cmd("reset")
        s.run()
        assert v_at(s, 1e-6) == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_workdir_receives_relative_output(tmp_path):
    import os
    here = os.getcwd()
    try:
        with Session(CASES / "rc_step.sp", workdir=tmp_path) as s:
            s.run()
            s.cmd("wrdata out.txt v(out)")
        assert (tmp_path / "out.txt").is_file()
    finally:
        os.chdir(here)
    with pytest.raises(NgspiceError, match="no such folder"):
        Session(CASES / "rc_step.sp", workdir=tmp_path / "none")

