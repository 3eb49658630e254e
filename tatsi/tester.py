"""The production tester's stand-in: trim, then measure, on ngspice (command benches of signoff).

    python3 -m tatsi.tester trim      the `trim` bench
    python3 -m tatsi.tester adaptor   the `adaptor` bench

Both run once for each corner and mismatch sample, in $SIGNOFF_DIR, with the corner's
$SIGNOFF_HEADER (models, seed, parameters) and $SIGNOFF_NETLIST (the leaves).

Production trim (tatsi.trim.search), in one ngspice process a sample: the whole macro at 27 C
and VDD 1.8 V into 50 kOhm (VCC = 30 uA * 50 kOhm + 2 V = 3.5 V), the code found by successive
approximation against the pulse-mean current over 5 us from 4 us after TRIG. Every production
trim runs at 1.8 V and 27 C, whatever the corner; the code is then frozen and the corner's own
VDD and temperature are applied (second process) before anything is measured, so that drift
with supply and temperature after trim stays in the figures.

trim prints:     code; imean_ua at 20 and at 100 kOhm (VCC by the bench rule, 20 us window);
                 imean_vcc5_ua at 20 kOhm with VCC 5.0 V; err_pct, the worst |I - 30 uA| / 30 uA
                 of those three.
adaptor prints:  code_errors (loads 25..95 kOhm in 10 kOhm steps whose code T7+..+T1, read after
                 the product's own strobe, differs from the group of 30 uA * R); margin_mv, the
                 smallest |VFB - TAPk| at the strobe over loads and taps; ratio_err_pct, the worst
                 |3 VFB / ELEC - 1| at the strobe.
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
TRIM_WINDOW = (T_TRIG + 2.4e-6, T_TRIG + 4.4e-6) # 2 us a search step, settled (settling row)
MEAS_WINDOW = (T_TRIG + 4e-6, T_TRIG + 24e-6)    # 20 us, as every transistor row
ADAPTOR_LOADS = [25e3 + 10e3 * k for k in range(8)]   # 25, 35, ..., 95 kOhm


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


def deck(title, vdd, vcc, rload, tstop, temp=None, code=16, save="i(vsense)"):
    """A whole-macro deck: the corner's header and leaves, the top, the host, a resistive load."""
    with open(os.path.join(ROOT, "spice", "tatsi_top.spice")) as f:
        top = f.read()
    with open(os.path.join(ROOT, "benches", "host.inc")) as f:
        host = f.read()
    lines = [
        f"* {title}",
        f".include {env('SIGNOFF_HEADER')}",
    ]
    if temp is not None:
        lines.append(f".temp {temp}")    # the production trim's own temperature, after the header
    lines += [
        f".include {env('SIGNOFF_NETLIST')}",
        top,
        f".param trimcode = {code}",
        f".param vhost = {vdd}",
        f".param rload = {rload}",
        f"vdd vdd 0 {vdd}",
        f"vcc vcc 0 {vcc}",
        "vtrig trigs 0 pwl(0 0 1.03u 0 1.031u {vhost})",
        host,
        "vsense elec el 0",
        "rload el 0 {rload}",
        ".options chgtol=1e-16",
        ".control",
        f"save {save}",
        ".endc",
        f".tran 1n {tstop} 0 2n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mean_current(s, window):
    t = s.vector("time")
    i = s.vector("i(vsense)")
    return measure.pulse_mean(t, i, *window) * 1e6


def production_trim(p):
    """Successive approximation at 27 C, VDD 1.8 V, 50 kOhm; returns the code and the log."""
    vcc = bench_vcc(TRIM_RLOAD, p)
    text = deck("production trim: 27 C, VDD 1.8 V, 50 kOhm", 1.8, vcc, TRIM_RLOAD,
                f"{TRIM_WINDOW[1]:.4g}", temp=27)
    with Session(text, init=SKY130_INIT, workdir=env("SIGNOFF_DIR")) as s:
        def measure_code(code):
            s.cmd(f"alterparam trimcode = {code}")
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
                f"{MEAS_WINDOW[1]:.4g}", code=code)
    with Session(text, init=SKY130_INIT, workdir=env("SIGNOFF_DIR")) as s:
        for name, r, vcc in loads:
            s.cmd(f"alterparam rload = {r}")
            s.cmd("reset")                       # reset undoes an alter: alter after it
            s.cmd(f"alter vcc dc = {vcc}")
            s.run()
            out.append((name, mean_current(s, MEAS_WINDOW)))
    return out


def expected_code(rload):
    """The group of 30 uA * R: Tk = 1 when ELEC > 0.6 + 0.3 k V."""
    elec = TARGET_UA * 1e-6 * rload
    return sum(1 for k in range(1, 8) if elec > 0.6 + 0.3 * k)


def figures_adaptor(p, code):
    taps = [f"v(xtop.tap{k})" for k in range(1, 8)]
    ts = [f"v(t{k})" for k in range(1, 8)]
    save = " ".join(["v(xtop.strb)", "v(xtop.vfb)", "v(elec)"] + taps + ts)
    tstop = T_TRIG + 5.9e-6
    r0 = ADAPTOR_LOADS[0]
    text = deck(f"adaptor at code {code}", p["vdd"], bench_vcc(r0, p), r0, f"{tstop:.4g}",
                code=code, save=save)
    errors, margin, ratio_err = 0, np.inf, 0.0
    with Session(text, init=SKY130_INIT, workdir=env("SIGNOFF_DIR")) as s:
        for r in ADAPTOR_LOADS:
            s.cmd(f"alterparam rload = {r}")
            s.cmd("reset")
            s.cmd(f"alter vcc dc = {bench_vcc(r, p)}")
            s.run()
            t = s.vector("time")
            strb = s.vector("v(xtop.strb)")
            t_s = first_rise(t, strb, 0.5 * p["vdd"])
            vfb = float(np.interp(t_s, t, s.vector("v(xtop.vfb)")))
            elec = float(np.interp(t_s, t, s.vector("v(elec)")))
            tapv = [float(np.interp(t_s, t, s.vector(n))) for n in taps]
            got = sum(1 for n in ts if s.vector(n)[-1] > 0.5 * p["vdd"])
            errors += int(got != expected_code(r))
            margin = min(margin, min(abs(vfb - v) for v in tapv))
            ratio_err = max(ratio_err, abs(3 * vfb / elec - 1) * 100)
            print(f"load {r / 1e3:g} kOhm: code {got}, expected {expected_code(r)}, "
                  f"VFB {vfb:.4f} V, ELEC {elec:.4f} V", file=sys.stderr)
    return errors, margin * 1e3, ratio_err


def first_rise(t, v, level):
    """Time of the first upward crossing of `level`, interpolated between samples.

    Raises ValueError where v never crosses upward (a strobe that did not come).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise ValueError("first_rise: no usable samples")
    up = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if up.size == 0:
        raise ValueError(f"first_rise: never rises through {level}")
    k = up[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("trim", "adaptor"):
        print("usage: python3 -m tatsi.tester trim|adaptor", file=sys.stderr)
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
    else:
        errors, margin, ratio_err = figures_adaptor(p, code)
        print(f"code_errors = {errors}")
        print(f"margin_mv = {margin:.6g}")
        print(f"ratio_err_pct = {ratio_err:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
