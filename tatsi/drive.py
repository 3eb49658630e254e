"""Figures of the drive bench (benches/drive.sp), printed as `name = number` for signoff.

The deck writes drive.txt (ngspice wrdata, one time column, a header of vector names) in its run
folder ($SIGNOFF_DIR); this reads it and prints:

  imean_ua            pulse-mean electrode current over the 20 us window from 4 us after TRIG
  halfdev_pct         worst |mean over one turn - mean over those turns| / that mean, the turns
                      cut at the sources' own edges (ST1 and ST2 rising) inside the window
  strobe_halfdev_pct  the same for the turn in which STRB rises
  settle_err_pct      (mean over the 400 ns period from 2 us after TRIG - imean) / imean, absolute
  overhead_uw         mean power of every supply of the macro (VCC, VDD, the host's IREF and
                      VREFL) less the load's, over the window
  bias_mv             largest excursion of VBP or VCASC from its own window mean
  residual_mv         largest |V(Ck)| just before its source turns on again, both capacitors
"""
import os
import sys

import numpy as np

from tatsi import measure

T_TRIG = 1.03e-6          # TRIG edge in benches/drive.sp
T_WIN0 = T_TRIG + 4e-6    # window: 20 us from 4 us after TRIG
T_WIN1 = T_WIN0 + 20e-6


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} with 'time' and each of `names`; raises ValueError on a missing file,
    a missing column, a row of another length, a value that is not a number, or no rows.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as f:
        header = f.readline().split()
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise ValueError(f"{path}:{n}: {len(parts)} fields, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise ValueError(f"{path}:{n}: not a number: {line.strip()}") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    cols = {h.lower(): data[:, k] for k, h in enumerate(header)}
    out = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in cols:
            raise ValueError(f"{path}: no column {name}")
        out[name] = cols[name.lower()]
    return out


def excursion(t, v, t0, t1):
    """Largest |v - mean(v)| over [t0, t1], the mean taken by time (trapezoid)."""
    mean = measure.pulse_mean(t, v, t0, t1)
    m = (t >= t0) & (t <= t1)
    return float(np.max(np.abs(v[m] - mean)))


def rises(t, v, level):
    """Times of every upward crossing of `level`, interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def residual(t, vc, st, level, t0, t1, before=1e-9):
    """Largest |V(Ck)| just before its source turns on, over the turns that start in [t0, t1].

    A blocking capacitor is emptied while its half rests; what is left shows when its series
    switch closes again (STk rises through `level`). vc is read `before` that edge.
    Raises ValueError where no turn starts in the window.
    """
    starts = [x for x in rises(t, st, level) if t0 <= x <= t1]
    if not starts:
        raise ValueError("no turn starts in the window")
    return float(np.max(np.abs(np.interp(np.array(starts) - before, t, vc))))


def figures(path):
    cols = read_wrdata(path, ["ielec", "ivcc", "ivdd", "v(elec)", "vbp", "vcasc", "v(vcc)",
                              "v(vdd)", "vc1", "vc2", "st1", "st2", "strb", "pref", "prefl"])
    t = cols["time"]
    i = cols["ielec"]
    imean = measure.pulse_mean(t, i, T_WIN0, T_WIN1)
    half_vdd = 0.5 * float(np.median(cols["v(vdd)"]))
    edges = sorted(x for st in ("st1", "st2") for x in rises(t, cols[st], half_vdd)
                   if T_WIN0 <= x <= T_WIN1)
    ip, turns = measure.halves_at_edges(t, i, edges)
    devs = [100.0 * abs(m - ip) / abs(ip) for m in turns]
    strobes = [x for x in rises(t, cols["strb"], half_vdd) if edges[0] <= x < edges[-1]]
    if len(strobes) != 1:
        raise ValueError(f"{len(strobes)} strobes inside the window, one expected")
    k_strobe = int(np.searchsorted(edges, strobes[0], side="right")) - 1
    settle = measure.settle_err_pct(t, i, T_TRIG, imean)
    # p_sup = V_CC I_CC + V_DD I_DD + P(IREF) + P(VREFL);  overhead = mean(p_sup - V_ELEC I_ELEC)
    p_sup = (cols["v(vcc)"] * cols["ivcc"] + cols["v(vdd)"] * cols["ivdd"]
             + cols["pref"] + cols["prefl"])
    p_load = cols["v(elec)"] * i
    overhead = measure.pulse_mean(t, p_sup - p_load, T_WIN0, T_WIN1)
    bias = max(excursion(t, cols["vbp"], T_WIN0, T_WIN1),
               excursion(t, cols["vcasc"], T_WIN0, T_WIN1))
    resid = max(residual(t, cols["vc1"], cols["st1"], half_vdd, T_WIN0, T_WIN1),
                residual(t, cols["vc2"], cols["st2"], half_vdd, T_WIN0, T_WIN1))
    return {
        "imean_ua": imean * 1e6,
        "halfdev_pct": max(devs),
        "strobe_halfdev_pct": devs[k_strobe],
        "settle_err_pct": settle,
        "overhead_uw": overhead * 1e6,
        "bias_mv": bias * 1e3,
        "residual_mv": resid * 1e3,
    }


def post(bench, filename, read):
    """Print `read`'s figures of $SIGNOFF_DIR/filename as `name = number`; 1 on a ValueError."""
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figs = read(os.path.join(d, filename))
    except ValueError as e:
        print(f"{bench}: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


def main():
    return post("drive", "drive.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
