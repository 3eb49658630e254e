"""Figures of the first pulse after power-up in the startup bench (benches/startup.sp).

Reads startup.txt in $SIGNOFF_DIR. A run whose TRIG never rises while RST_N is high has no pulse,
and only the deck's own charge figure is printed for it.
"""
import sys

import numpy as np

from tatsi import measure
from tatsi.drive import post, read_wrdata, rises

WINDOW = (4e-6, 24e-6)   # pulse mean, from TRIG, as the drive bench
TURNS_FROM = 2e-6        # turns judged from here after TRIG


def trigger(t, trig, rst, level):
    """Time of the first rise of TRIG through `level` with RST_N above it, or None."""
    for x in rises(t, trig, level):
        if np.interp(x, t, rst) > level:
            return float(x)
    return None


def first_pulse(t, i, st1, st2, t_trig, level):
    """Pulse mean over WINDOW after t_trig, and the mean of every turn from TURNS_FROM to its end.

    Turns are cut at the sources' own edges (ST1 and ST2 rising through `level`). Returns
    (pulse mean, [turn means]).
    """
    t0, t1 = t_trig + WINDOW[0], t_trig + WINDOW[1]
    imean = measure.pulse_mean(t, i, t0, t1)
    edges = sorted(x for st in (st1, st2) for x in rises(t, st, level)
                   if t_trig + TURNS_FROM <= x <= t1)
    _, turns = measure.halves_at_edges(t, i, edges)
    return imean, turns


def figures(path):
    cols = read_wrdata(path, ["ielec", "v(vdd)", "v(rst)", "v(trg)", "st1", "st2"])
    t = cols["time"]
    level = 0.5 * float(cols["v(vdd)"][-1])
    t_trig = trigger(t, cols["v(trg)"], cols["v(rst)"], level)
    if t_trig is None:
        return {}
    imean, turns = first_pulse(t, cols["ielec"], cols["st1"], cols["st2"], t_trig, level)
    if imean == 0:
        raise ValueError("pulse mean is zero")
    return {
        "pulse_ua": imean * 1e6,
        "turn_dev_pct": 100.0 * max(abs(m - imean) for m in turns) / abs(imean),
        "turn_min_ua": min(turns) * 1e6,
        "turn_max_ua": max(turns) * 1e6,
    }


def main():
    return post("startup", "startup.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
