"""The production tester's stand-in on ngspice: `python3 -m tatsi.tester trim|adaptor|production`.

Command benches of signoff: one corner and mismatch sample a call, in $SIGNOFF_DIR, with the
corner's $SIGNOFF_HEADER (models, seed, parameters) and $SIGNOFF_NETLIST (the leaves).

Every production trim runs at 1.8 V and 27 C into 50 kOhm, whatever the corner; the code is then
frozen and the corner's own VDD and temperature applied in a second process, so that drift after
trim stays in the figures.
"""
import os
import sys

import numpy as np

from tatsi import measure, trim
from tatsi.ngspice import SKY130_INIT, Session

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_TRIG = 1.03e-6
TARGET_UA = 30.0
TRIM_RLOAD = 50e3
PERIOD = 400e-9                                  # both halves, one turn each
TRIM_WINDOW = (T_TRIG + 2.4e-6, T_TRIG + 4.4e-6) # 2 us a search step, settled (settling row)
MEAS_WINDOW = (T_TRIG + 4e-6, T_TRIG + 24e-6)    # 20 us, as every transistor row
ADAPTOR_LOADS = [25e3 + 10e3 * k for k in range(8)]   # 25, 35, ..., 95 kOhm
ADAPTOR_TSTOP = T_TRIG + 5.2e-6                  # the strobe comes about 4.9 us after TRIG
PULSE_MEAN_FROM = 2.4e-6                         # after TRIG: settled (settling row)


def env(name):
    v = os.environ.get(name)
    if v is None:
        raise SystemExit(f"tester: ${name} is not set (run it as a signoff command bench)")
    return v


def corner_params():
    return {
        "vdd": float(env("SIGNOFF_VDD")),
        "vcc_min": float(env("SIGNOFF_VCC_MIN")),
        "vcc_max": float(env("SIGNOFF_VCC_MAX")),
        "headroom": float(env("SIGNOFF_HEADROOM")),
    }


def bench_vcc(rload, p):
    """The benches' VCC rule: min(vcc_max, 30 uA * rload + headroom), never below vcc_min."""
    return max(p["vcc_min"], min(p["vcc_max"], 30e-6 * rload + p["headroom"]))


def deck(title, vdd, vcc, rload, tstop, temp=None, code=16, save="i(vsense)", bypass=False):
    """A whole-macro deck: the corner's header and leaves, the top, the host, a resistive load.

    bypass: ngspice's device bypass, for decks whose figures are mean currents; never where a
    comparator's decision is read (notes/macro-speed-options.md)."""
    with open(os.path.join(ROOT, "spice", "tatsi_top.spice")) as f:
        top = f.read()
    with open(os.path.join(ROOT, "benches", "host.inc")) as f:
        host = f.read()
    lines = [f"* {title}", f".include {env('SIGNOFF_HEADER')}"]
    if temp is not None:
        lines.append(f".temp {temp}")    # the production trim's own temperature, after the header
    if bypass:
        lines.append(".option bypass=1")
    lines += [
        f".include {env('SIGNOFF_NETLIST')}",
        top,
        f".param trimcode = {code}",
        f".param vhost = {vdd}",
        f"vdd vdd 0 {vdd}",
        f"vcc vcc 0 {vcc}",
        f"vtrig trigs 0 pwl(0 0 {T_TRIG:.6g} 0 {T_TRIG + 1e-9:.6g} {{vhost}})",
        host,
        "vsense elec el 0",
        f"rload el 0 {rload}",
        ".control",
        f"save {save}",
        ".endc",
        f".tran 1n {tstop:.6g} 0 10n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mean_current(s, window):
    t = s.vector("time")
    i = s.vector("i(vsense)")
    return measure.pulse_mean(t, i, *window) * 1e6


def production_trim(p):
    """Trim at 27 C, VDD 1.8 V, 50 kOhm (code 16, the predicted code, then a walk to the nearest:
    tatsi.trim); returns the code and the log.

    One ngspice process for the search, one transient a step from power-up: the mirror's bias
    line settles with a time constant near 1 us, so a step taken inside a running pulse would
    carry the last code's history (notes/trim-steps-in-one-transient.md)."""
    vcc = bench_vcc(TRIM_RLOAD, p)
    text = deck("production trim: 27 C, VDD 1.8 V, 50 kOhm", 1.8, vcc, TRIM_RLOAD,
                TRIM_WINDOW[1], temp=27, bypass=True)
    with Session(text, init=SKY130_INIT, workdir=env("SIGNOFF_DIR")) as s:
        def measure_code(code):
            s.cmd(f"alterparam trimcode = {int(code)}")
            s.cmd("reset")
            s.run()
            return mean_current(s, TRIM_WINDOW)
        result = trim.search(measure_code, target_ua=TARGET_UA, bits=5)
    return result.code, list(result.measurements.items())


def figures_trim(p, code):
    loads = [("imean_ua", 20e3, bench_vcc(20e3, p)),
             ("imean_ua", 100e3, bench_vcc(100e3, p)),
             ("imean_vcc5_ua", 20e3, 5.0)]
    out = []
    text = deck(f"trimmed code {code} at the corner", p["vdd"], loads[0][2], loads[0][1],
                MEAS_WINDOW[1], code=code, bypass=True)
    with Session(text, init=SKY130_INIT, workdir=env("SIGNOFF_DIR")) as s:
        for name, r, vcc in loads:
            s.cmd("reset")
            s.cmd(f"alter rload = {r}")
            s.cmd(f"alter vcc dc = {vcc}")
            s.run()
            out.append((name, mean_current(s, MEAS_WINDOW)))
    return out


def figures_production(code):
    """The tester's final reading: the pulse mean at the found code, still at 27 C, VDD 1.8 V and
    50 kOhm, over the 20 us window (`make trim`, one mismatch sample a call)."""
    p = corner_params()
    text = deck(f"production reading at code {code}: 27 C, VDD 1.8 V, 50 kOhm", 1.8,
                bench_vcc(TRIM_RLOAD, p), TRIM_RLOAD, MEAS_WINDOW[1], temp=27, code=code,
                bypass=True)
    with Session(text, init=SKY130_INIT, workdir=env("SIGNOFF_DIR")) as s:
        s.run()
        return mean_current(s, MEAS_WINDOW)


def expected_code(rload):
    """The group of 30 uA * R: Tk = 1 when ELEC > 0.6 + 0.3 k V."""
    elec = TARGET_UA * 1e-6 * rload
    return sum(1 for k in range(1, 8) if elec > 0.6 + 0.3 * k)


def first_rise(t, v, level, after=-np.inf):
    """Time of the first upward crossing of `level` after `after`, interpolated.

    Raises ValueError where v never crosses upward there (a strobe that did not come).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise ValueError("first_rise: no usable samples")
    up = np.nonzero((v[:-1] < level) & (v[1:] >= level) & (t[1:] > after))[0]
    if up.size == 0:
        raise ValueError(f"first_rise: never rises through {level}")
    k = up[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def decision_margin(t, hp, hn, o1, o2, t_strobe, expect, vdd):
    """Worst signed input margin of one comparator from its strobe to its decision.

    margin = min over [t_strobe, t_dec] of s (HP - HN), s = +1 where the comparator must decide
    1 (INP > INN) and -1 where it must decide 0; t_dec is the first time after t_strobe at which
    |O1 - O2| reaches VDD / 2. Negative means the inputs stood the wrong way. Raises ValueError
    where the comparator does not decide.
    """
    t = np.asarray(t, dtype=float)
    d = np.abs(np.asarray(o1, dtype=float) - np.asarray(o2, dtype=float))
    t_dec = first_rise(t, d, 0.5 * vdd, after=t_strobe)
    s = 1.0 if expect else -1.0
    diff = s * (np.asarray(hp, dtype=float) - np.asarray(hn, dtype=float))
    m = (t >= t_strobe) & (t <= t_dec)
    ends = np.interp([t_strobe, t_dec], t, diff)
    return float(min(np.min(diff[m]) if m.any() else np.inf, *ends))


def figures_adaptor(p, code):
    """One transient a load, each from power-up, at the corner; returns the figures.

    In the product the decisions are 1.25 ms apart; pulses a few microseconds apart in one
    transient would hand each comparator the last decision's tail-node charge
    (notes/adaptor-loads-one-transient.md)."""
    vdd = p["vdd"]
    cmp_nodes = [f"v(xtop.xcmp{k}.{n})" for k in range(1, 8) for n in ("hp", "hn", "o1", "o2")]
    save = " ".join(["i(vsense)", "v(xtop.strb)", "v(xtop.smp)", "v(xtop.vfb)", "v(elec)"]
                    + cmp_nodes + [f"v(t{k})" for k in range(1, 8)])
    r0 = ADAPTOR_LOADS[0]
    text = deck(f"adaptor at code {code}", vdd, bench_vcc(r0, p), r0, ADAPTOR_TSTOP, code=code,
                save=save)
    errors, margin, ratio_err, currents = 0, np.inf, 0.0, []
    with Session(text, init=SKY130_INIT, workdir=env("SIGNOFF_DIR")) as s:
        for r in ADAPTOR_LOADS:
            s.cmd("reset")
            s.cmd(f"alter rload = {r}")
            s.cmd(f"alter vcc dc = {bench_vcc(r, p)}")
            s.run()
            t = s.vector("time")
            t_smp = first_fall(t, s.vector("v(xtop.smp)"), 0.5 * vdd, after=T_TRIG)
            t_s = first_rise(t, s.vector("v(xtop.strb)"), 0.5 * vdd, after=T_TRIG)
            # the divider just before the holds open (the switches' own charge comes after)
            t_r = t_smp - 5e-9
            vfb = float(np.interp(t_r, t, s.vector("v(xtop.vfb)")))
            elec = float(np.interp(t_r, t, s.vector("v(elec)")))
            exp = expected_code(r)
            for j in range(1, 8):
                v = {n: s.vector(f"v(xtop.xcmp{j}.{n})") for n in ("hp", "hn", "o1", "o2")}
                margin = min(margin, decision_margin(t, v["hp"], v["hn"], v["o1"], v["o2"],
                                                     t_s, j <= exp, vdd))
            got = sum(1 for j in range(1, 8) if s.vector(f"v(t{j})")[-1] > 0.5 * vdd)
            errors += int(got != exp)
            ratio_err = max(ratio_err, abs(3 * vfb / elec - 1) * 100)
            # pulse mean of the trimmed current over whole periods, settled, up to the end
            a = T_TRIG + PULSE_MEAN_FROM
            n = int((ADAPTOR_TSTOP - a) / PERIOD)
            currents.append(measure.pulse_mean(t, s.vector("i(vsense)"), a, a + n * PERIOD) * 1e6)
            print(f"load {r / 1e3:g} kOhm: code {got}, expected {exp}, VFB {vfb:.4f} V, "
                  f"ELEC {elec:.4f} V, {currents[-1]:.4f} uA", file=sys.stderr)
    err = max(abs(i - TARGET_UA) / TARGET_UA * 100 for i in currents)
    return {"code_errors": errors, "margin_mv": margin * 1e3, "ratio_err_pct": ratio_err,
            "imean_min_ua": min(currents), "imean_max_ua": max(currents), "imean_err_pct": err}


def first_fall(t, v, level, after=-np.inf):
    """Time of the first downward crossing of `level` after `after` (see first_rise)."""
    return first_rise(t, -np.asarray(v, dtype=float), -level, after)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("trim", "adaptor", "production"):
        print("usage: python3 -m tatsi.tester trim|adaptor|production", file=sys.stderr)
        return 2
    p = corner_params()
    code, log = production_trim(p)
    for c, i in log:
        print(f"trim step: code {c} -> {i:.4f} uA", file=sys.stderr)
    print(f"code = {code}")
    if argv[1] == "trim":
        figs = figures_trim(p, code)
        for name, i in figs:
            print(f"{name} = {i:.6g}")
        err = max(abs(i - TARGET_UA) / TARGET_UA * 100 for _, i in figs)
        print(f"err_pct = {err:.6g}")
    elif argv[1] == "production":
        i = figures_production(code)
        print(f"imean_ua = {i:.6g}")
        print(f"err_pct = {(i - TARGET_UA) / TARGET_UA * 100:.6g}")
        print(f"code16_search_ua = {dict(log)[16]:.6g}")   # the search's first step (2 us window)
    else:
        for name, v in figures_adaptor(p, code).items():
            print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
