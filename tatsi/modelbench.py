"""The model's command bench: `python3 -m tatsi.modelbench` (signoff bench "model").

Block runs at the corner give every parameter of tatsi/model.py; a whole-macro run of its own
gives the transistors' pulse mean that the model must match. Decks include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and run in $SIGNOFF_DIR through tatsi/ngspice.py (one thread). Any failed
simulation or missing result ends the bench with a non-zero status.
"""

from __future__ import annotations

import os
import re
import sys

import numpy as np

from tatsi import measure, model, tester
from tatsi.ngspice import SKY130_INIT, NgspiceError, Session

TEMPS = (0.0, 27.0, 70.0)
VDDS = (1.62, 1.8, 1.98)
DICE = 24                            # copies of iref + out, each with its own draw of the kit's
                                     # mismatch (MC_MM_SWITCH=1, the header's seed)
MACRO_RLOAD = 50e3                   # the trim's load, between the block runs' 20 and 100 kOhm
T0 = 0.4e-6                          # first turn of the block transients
SETTLE = 2.0e-6                      # ELEC's RC (100 kOhm, a few pF) settles first
PERIODS = 4
HEADROOMS = (1.0, 1.5, 2.0)          # at 100 kOhm, for f(h) and r_o
C_SERIES = 1e-6
R_ON_TEST = 30e-6                    # current through the ELEC ground switch for its resistance
NOISE_BAND = "dec 10 1 1e11"


def bits(code, vdd):
    return [vdd * (code >> k & 1) for k in (4, 3, 2, 1, 0)]


def number(lines, name):
    """The value that ngspice printed as `name = value`; raise where it is not there."""
    pat = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)")
    for ln in lines:
        m = pat.match(ln)
        if m:
            return float(m.group(1))
    raise model.ModelError(f"ngspice printed no {name}")


def head(title, mismatch=False):
    lines = [f"* {title}", f".include {tester.env('SIGNOFF_HEADER')}"]
    if mismatch:
        # the dice: the kit's own mismatch, drawn once for each copy from the header's seed
        lines.append(".param MC_MM_SWITCH=1")
    lines.append(f".include {tester.env('SIGNOFF_NETLIST')}")
    return lines


# iref into tatsi_out: operating points (codes, temperatures, supplies, dice)

def chain_ops_deck(copies, mismatch, vdd, vcc):
    """copies x (tatsi_iref -> ammeters -> tatsi_out), both sources on into their park
    switches, ELEC held by its ground switch: operating points only."""
    lines = head("model: iref into out, operating points", mismatch) + [
        f"vdd vdd 0 {vdd}", f"vcc vcc 0 {vcc}", "vtst vtst 0 1.8",
        f"vidl idl 0 {vdd}", f"vhi hi 0 {vcc}", "vlo lo 0 0"]
    for n, v in zip("43210", bits(16, vdd)):
        lines.append(f"vt{n} ts{n} 0 {v}")
        lines.append(f"rt{n} ts{n} t{n} 1k")
    for k in range(copies):
        lines += [
            f"iref{k} vtst iref{k} 1u",
            f"xi{k} vdd 0 iref{k} t4 t3 t2 t1 t0 io{k} ib{k} tatsi_iref",
            f"vmi{k} iin{k} io{k} 0",            # I_in, into the iref
            f"vmb{k} ibc{k} ib{k} 0",
            f"vmc{k} vcc vcc{k} 0",              # all of this copy's VCC current
            # ST on (series switches closed), DS high (SD closed), IDLE high (park, ground)
            f"xo{k} vcc{k} 0 iin{k} ibc{k} hi lo hi lo hi lo hi lo idl el{k} tatsi_out",
            f"iel{k} 0 el{k} 0"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def chain_op(s, copies, code, vdd, temp):
    """One operating point: I_in and I_dc (mean of the two sources) of each copy."""
    s.cmd(f"option temp={temp}")        # the trim's 27 C and the drift's 0 to 70 C, not the corner's
    s.cmd(f"alter vdd dc={vdd}")
    s.cmd(f"alter vidl dc={vdd}")
    for n, v in zip("43210", bits(code, vdd)):
        s.cmd(f"alter vt{n} dc={v}")
    s.cmd("op")
    i_in, i_dc = [], []
    for k in range(copies):
        a = float(s.vector(f"vmi{k}#branch")[0])
        b = float(s.vector(f"vmb{k}#branch")[0])
        c = float(s.vector(f"vmc{k}#branch")[0])
        if not (a > 0 and b > 0 and c > a + b):
            raise model.ModelError(f"copy {k}: currents of the wrong sign (I_in {a}, I_bc {b}, "
                                   f"I_vcc {c}): a source is off")
        i_in.append(a)
        i_dc.append((c - a - b) / 2)
    return np.array(i_in), np.array(i_dc)


def chain_nominal(p):
    """Code curve at 27 C, 1.8 V; drift over temperature and VDD at code 16; the ground switch's
    on-resistance at the corner."""
    vcc = tester.bench_vcc(model.TRIM_RLOAD, p)
    text = chain_ops_deck(1, False, p["vdd"], vcc)
    with Session(text, init=SKY130_INIT, workdir=tester.env("SIGNOFF_DIR")) as s:
        curve = [chain_op(s, 1, c, model.TRIM_VDD, model.TRIM_TEMP) for c in range(32)]
        i_in = [float(a[0]) for a, _ in curve]
        ratio = float(curve[16][1][0] / curve[16][0][0])
        points = {}
        for t in TEMPS:
            for v in VDDS:
                a, b = chain_op(s, 1, 16, v, t)
                points[(t, v)] = float(b[0])
        # ground switch: a test current into ELEC at the corner's supply and temperature
        s.cmd(f"alter iel0 dc={R_ON_TEST}")
        chain_op(s, 1, 16, p["vdd"], p["temp"])
        r_on = float(s.vector("v(el0)")[0]) / R_ON_TEST
    return i_in, ratio, points, r_on


def chain_dice(p):
    """DICE copies with mismatch at 27 C, 1.8 V: each one's fixed and binary legs (codes 0, 1, 2,
    4, 8, 16), its curve as their sums, and its mirror ratio at code 16."""
    vcc = tester.bench_vcc(model.TRIM_RLOAD, p)
    text = chain_ops_deck(DICE, True, model.TRIM_VDD, vcc)
    codes = (0, *model.LEGS)
    with Session(text, init=SKY130_INIT, workdir=tester.env("SIGNOFF_DIR")) as s:
        runs = {c: chain_op(s, DICE, c, model.TRIM_VDD, model.TRIM_TEMP) for c in codes}
    dice = []
    for k in range(DICE):
        i0, legs = model.legs_from_codes({c: runs[c][0][k] for c in codes})
        curve = [model.reference_from_legs(c, i0, legs) for c in range(32)]
        dice.append(model.Die(curve, float(runs[16][1][k] / runs[16][0][k])))
    return dice


# tatsi_out switching, fed by tatsi_iref at code 16

def chain_tran_deck(p):
    vdd = p["vdd"]
    t0 = T0
    lines = head("model: iref into out, switching") + [
        ".param vccv = 5.0", ".param rl = 100e3",
        f"vdd vdd 0 {vdd}", "vcc vcc 0 {vccv}", "vtst vtst 0 1.8", "iref vtst iref 1u"]
    for n, v in zip("43210", bits(16, vdd)):
        lines.append(f"vt{n} t{n} 0 {v}")
    # control pairs 0/VCC with 2 ns edges through 100 Ohm, as four tatsi_ls give them: at each
    # period's start the arriving half's DS falls, 3 ns later its ST rises; the leaving half's
    # DS rises 1 ns after its ST falls
    def pair(name, a, b, delay, width):
        return [f"v{name} {name}s 0 pulse({a} {b} {delay:.6g} 2n 2n {width} 400n)",
                f"r{name} {name}s {name} 100"]
    lines += pair("ds1", "{vccv}", "0", t0, "202n") + pair("ds1b", "0", "{vccv}", t0, "202n")
    lines += pair("st1", "0", "{vccv}", t0 + 3e-9, "198n") + pair("st1b", "{vccv}", "0", t0 + 3e-9, "198n")
    lines += pair("ds2", "{vccv}", "0", t0 + 200e-9, "202n") + pair("ds2b", "0", "{vccv}", t0 + 200e-9, "202n")
    lines += pair("st2", "0", "{vccv}", t0 + 203e-9, "198n") + pair("st2b", "{vccv}", "0", t0 + 203e-9, "198n")
    lines += [
        f"vidle idles 0 pwl(0 {vdd} {t0 - 300e-9:.6g} {vdd} {t0 - 298e-9:.6g} 0)", "ridle idles idle 100",
        f"vdrst drsts 0 pwl(0 {vdd} {t0 - 350e-9:.6g} {vdd} {t0 - 348e-9:.6g} 0)", "rdrst drsts drst 100",
        "xi vdd 0 iref t4 t3 t2 t1 t0 io ib tatsi_iref",
        "vmi iin io 0",
        "xout vcc 0 iin ib st1 st1b ds1 ds1b st2 st2b ds2 ds2b idle elec tatsi_out",
        # ELEC loaded by the divider as in the macro
        "xdiv elec vfb drst 0 tatsi_cdiv",
        "vsense elec el 0", "rload el 0 {rl}",
        ".control", "save i(vsense) v(elec) i(vmi) v(xout.a1) v(xout.b1)", ".endc",
        f".tran 1n {t0 + SETTLE + PERIODS * 400e-9:.6g} 0 2n", ".end"]
    return "\n".join(lines) + "\n"


def temps(p):
    """TEMPS and the corner's own temperature."""
    return sorted({*TEMPS, p["temp"]})


def chain_switching(p):
    """Pulse mean, ELEC and Ck's step at 20 and 100 kOhm (headroom 2 V) at each of TEMPS, and at
    100 kOhm at the other HEADROOMS at the corner's temperature; the corner's VDD throughout."""
    w0 = T0 + SETTLE
    w1 = w0 + PERIODS * 400e-9
    runs = [(r, p["headroom"], t) for t in temps(p) for r in (20e3, 100e3)]
    runs += [(100e3, h, p["temp"]) for h in HEADROOMS if h != p["headroom"]]
    out = {}
    with Session(chain_tran_deck(p), init=SKY130_INIT, workdir=tester.env("SIGNOFF_DIR")) as s:
        for r, h, temp in runs:
            vcc = max(p["vcc_min"], min(p["vcc_max"], model.TARGET * r + h))
            s.cmd(f"alterparam vccv = {vcc}")
            s.cmd(f"alterparam rl = {r}")
            s.cmd("reset")
            s.cmd(f"option temp={temp}")     # the drift of the switching charge: 0 to 70 C
            s.run()
            t = s.vector("time")
            i = measure.pulse_mean(t, s.vector("i(vsense)"), w0, w1)
            elec = measure.pulse_mean(t, s.vector("v(elec)"), w0, w1)
            i_in = measure.pulse_mean(t, s.vector("i(vmi)"), w0, w1)
            vck = s.vector("v(xout.a1)") - s.vector("v(xout.b1)")
            # Ck1 just before its turn ends (ST1 falls at t0 + 201 ns of each period)
            te = w0 + 3e-9 + 198e-9
            dv = float(np.interp(te, t, vck)) - float(np.interp(w0 + 2e-9, t, vck))
            out[(r, h, temp)] = {"i": i, "elec": elec, "vcc": vcc, "i_in": i_in, "dv": dv}
            print(f"block: out at {r / 1e3:g} kOhm, {temp:g} C, VCC {vcc:.3f} V: {i * 1e6:.4f} uA, "
                  f"ELEC {elec:.4f} V, I_in {i_in * 1e6:.4f} uA, Ck step {dv:.4f} V",
                  file=sys.stderr)
    return out


# adaptor front end: ratio, taps, noise

def adaptor_deck(p):
    # no g5v0d10v5 device in this deck: the kit's fully-on one makes negative noise, and the ELEC
    # ground switch is open while the divider and the holds sample
    vdd = p["vdd"]
    lines = head("model: divider, ladder, comparators") + [
        f"vdd vdd 0 {vdd}", "vrefl vrefl 0 1.0",
        "vel els 0 pwl(0 0 100n 0 150n 0.6 400n 0.6 450n 1.8 700n 1.8 750n 3.0) ac 1",
        "rel els elec 1k",
        f"vdrst drst 0 pwl(0 {vdd} 50n {vdd} 52n 0)",
        f"vsmp smp 0 {vdd}", "vstrb strb 0 0",
        "iac 0 vfb dc 0 ac 0",
        "xdiv elec vfb drst 0 tatsi_cdiv",
        "xlad vrefl 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tatsi_ladder"]
    lines += [f"xc{k} vdd 0 vfb tap{k} smp strb q{k} tatsi_sacomp" for k in range(1, 8)]
    lines += [f"cq{k} q{k} 0 3f" for k in range(1, 8)]
    lines += [".tran 0.5n 1000n", ".end"]
    return "\n".join(lines) + "\n"


def noise_total(s, out, src, summary=False):
    """Integrated output noise (V rms) of one .noise run, and the plot's vector names."""
    s.cmd(f"noise {out} {src} {NOISE_BAND}" + (" 1" if summary else ""))
    v = float(s.vector("onoise_total")[0])
    names = []
    if summary:
        names = [ln.split(":")[0].strip() for ln in s.cmd("display") if ":" in ln]
    return v, names


def adaptor(p):
    """Taps, divider capacitance, noise totals and the ratio at ELEC 0.6, 1.8, 3.0 V."""
    r = {}
    with Session(adaptor_deck(p), init=SKY130_INIT, workdir=tester.env("SIGNOFF_DIR")) as s:
        s.cmd("op")
        r["taps"] = [float(s.vector(f"v(tap{k})")[0]) for k in range(1, 8)]
        # VFB's capacitance with RST closed, from its admittance at 10 MHz
        s.cmd("alter vel ac=0")
        s.cmd("alter iac ac=1")
        s.cmd("ac lin 1 10meg 10meg")
        s.cmd("let yv = 1 / v(vfb)")
        s.cmd("let cim = imag(yv) / (2 * pi * 1e7)")
        r["c_vfb"] = number(s.cmd("print cim"), "cim")
        s.cmd("alter iac ac=0")
        s.cmd("alter vel ac=1")
        r["n_tap"], _ = noise_total(s, "v(tap4)", "vel")
        r["n_hold"], names = noise_total(s, "v(xc4.hp, xc4.hn)", "vel", summary=True)
        lad = [n for n in names if "xlad" in n and n.startswith("onoise_total")
               and n.endswith("_thermal")]
        if not lad:
            raise model.ModelError("the ladder's resistors are not in the noise summary")
        r["n_ladder"] = model.root_sum(*[float(s.vector(n)[0]) for n in lad])
        if not r["n_ladder"] > 0:
            raise model.ModelError("the ladder's res_high_po resistors make no noise in .noise")
        s.run()
        t = s.vector("time")
        ratios = []
        for tm in (390e-9, 690e-9, 990e-9):
            e = float(np.interp(tm, t, s.vector("v(elec)")))
            f = float(np.interp(tm, t, s.vector("v(vfb)")))
            ratios.append(f / e)
        r["ratio"] = float(np.mean(ratios))
        r["ratios"] = ratios
    return r


# the whole macro

def macro(p):
    vcc = tester.bench_vcc(MACRO_RLOAD, p)
    text = tester.deck("model: the whole macro at code 16", p["vdd"], vcc, MACRO_RLOAD,
                       tester.MEAS_WINDOW[1], code=16, bypass=True)
    with Session(text, init=SKY130_INIT, workdir=tester.env("SIGNOFF_DIR")) as s:
        s.run()
        return tester.mean_current(s, tester.MEAS_WINDOW) * 1e-6


def main():
    p = tester.corner_params()
    p["temp"] = float(tester.env("SIGNOFF_TEMP"))
    vcc_rule = lambda r: tester.bench_vcc(r, p)

    i_in, ratio, points, r_on = chain_nominal(p)
    drift = model.fit_drift(points)
    sw = chain_switching(p)
    ad = adaptor(p)

    # output stage from the switching runs
    tc = p["temp"]
    hs = sorted((sw[(100e3, h, tc)]["vcc"] - sw[(100e3, h, tc)]["elec"], sw[(100e3, h, tc)]["i"])
                for h in HEADROOMS)
    ref = sw[(100e3, p["headroom"], tc)]
    h_ref = ref["vcc"] - ref["elec"]
    hr = model.Headroom([h for h, _ in hs], [i for _, i in hs], h_ref)
    i_dc = ratio * i_in[16] * drift.factor(tc, p["vdd"])
    c_k = model.cap_from_step(i_dc, model.T_TURN, abs(ref["dv"]))
    d = model.droop(model.T_TURN, c_k, hr.r_o)
    q = {}
    for t in temps(p):
        q[t] = {}
        for r in (20e3, 100e3):
            run = sw[(r, p["headroom"], t)]
            q[t][r] = model.handover_from_run(run["i"], ratio * i_in[16] * drift.factor(t, p["vdd"]),
                                              d, hr.factor(run["vcc"] - run["elec"]))
    out = model.Output(d, q, hr)
    nominal = model.Model(model.Die(i_in, ratio), drift, out)

    # the model against the transistors
    i_macro = macro(p)
    i_model = nominal.at_bench_vcc(16, MACRO_RLOAD, p["temp"], p["vdd"], vcc_rule(MACRO_RLOAD))
    agree = 100 * abs(i_model - i_macro) / i_macro
    # the model at the code-16 rows' loads (function_corners, imean_typical_code), for the record
    i_20k, i_100k = (nominal.at_bench_vcc(16, r, p["temp"], p["vdd"], vcc_rule(r))
                     for r in (20e3, 100e3))

    # trimmed error over the burst: resistive 20 and 100 kOhm, and 20 kOhm + 1 uF
    code = nominal.trim(vcc_rule)
    worst = 0.0
    for t in TEMPS:
        for v in VDDS:
            for r, cs in ((20e3, None), (100e3, None), (20e3, C_SERIES)):
                pulses = model.burst(lambda h: nominal.current(code, r, h, t, v), r, cs, r_on,
                                     ad["ratio"], ad["taps"], compliant=hr.compliant)
                worst = max(worst, max(abs(model.error_pct(x.current)) for x in pulses))
    # the known limit: 100 kOhm + 1 uF at 27 C, 1.8 V
    lim = model.burst(lambda h: nominal.current(code, 100e3, h, 27.0, 1.8), 100e3, C_SERIES, r_on,
                      ad["ratio"], ad["taps"], compliant=hr.compliant)
    short = [x.n for x in lim if not x.compliant]
    s20 = model.burst(lambda h: nominal.current(code, 20e3, h, 27.0, 1.8), 20e3, C_SERIES, r_on,
                      ad["ratio"], ad["taps"], compliant=hr.compliant)

    # the bursts at 27 C, 1.8 V with 1 uF in series, pulse by pulse, for the datasheet's plot
    with open(os.path.join(tester.env("SIGNOFF_DIR"), "burst.csv"), "w") as f:
        f.write("rload,pulse,vcs_v,current_ua,code,vsel,compliant\n")
        for r, pulses in ((20e3, s20), (100e3, lim)):
            for x in pulses:
                f.write(f"{r:g},{x.n},{x.vcs:.6g},{x.current * 1e6:.6g},{x.code},{x.vsel:g},"
                        f"{int(x.compliant)}\n")

    # dice: untrimmed spread and trim yield
    dice = [model.Model(d_, drift, out) for d_ in chain_dice(p)]
    conds = [(t, v, r) for t in TEMPS for v in VDDS for r in (20e3, 100e3)]
    i16 = [m.at_bench_vcc(16, MACRO_RLOAD, p["temp"], p["vdd"], vcc_rule(MACRO_RLOAD)) for m in dice]
    untrimmed = model.untrimmed_3sigma_pct(i16)
    sigma = 100 * float(np.std(i16, ddof=1) / np.mean(i16))
    yield_pct = model.trim_yield(dice, conds, vcc_rule)

    # comparator noise, an estimate (ngspice has no periodic noise): the divider's kT/C when RST
    # opens and the differential noise that .noise gives on the two hold capacitors as they
    # track; the StrongARM's own noise while it decides is not in it (notes/model-first-cut.md)
    ktc_div = model.ktc(ad["c_vfb"], p["temp"])
    comp = model.root_sum(ktc_div, ad["n_hold"])

    for name, val in [
            ("agree_pct", agree), ("trimmed_err_pct", worst), ("untrimmed_err_pct", untrimmed),
            ("trim_yield_pct", yield_pct), ("dice_sigma_pct", sigma), ("imean_model_ua", i_model * 1e6),
            ("imean_model_20k_ua", i_20k * 1e6), ("imean_model_100k_ua", i_100k * 1e6),
            ("imean_macro_ua", i_macro * 1e6), ("trim_code", code),
            ("step_max_pct", max(model.steps_pct(dict(enumerate(i_in))))),
            ("step_min_pct", min(model.steps_pct(dict(enumerate(i_in))))),
            ("drift_tc_ppm", drift.a1 * 1e6), ("drift_vdd_pct_per_v", drift.b * 100),
            ("r_o_mohm", hr.r_o / 1e6), ("droop_pct", d * 100),
            ("handover_20k_fc", q[tc][20e3] * 1e15), ("handover_100k_fc", q[tc][100e3] * 1e15),
            ("handover_span_fc", (max(max(x.values()) for x in q.values())
                                  - min(min(x.values()) for x in q.values())) * 1e15),
            ("c_k_pf", c_k * 1e12), ("r_on_ground_ohm", r_on),
            ("divider_ratio", ad["ratio"]), ("c_vfb_pf", ad["c_vfb"] * 1e12),
            ("divider_ktc_uv", ktc_div * 1e6),
            ("tap_noise_uv", ad["n_tap"] * 1e6), ("ladder_noise_uv", ad["n_ladder"] * 1e6),
            ("hold_noise_uv", ad["n_hold"] * 1e6), ("comp_noise_uv_est", comp * 1e6),
            ("burst_20k_1uf_vcs_v", s20[-1].vcs), ("burst_100k_1uf_vcs_v", lim[-1].vcs),
            ("burst_100k_1uf_first_short", short[0] if short else -1)]:
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:          # a failed run or a missing result: no figure, status 1
        print(f"modelbench: {exc}", file=sys.stderr)
        sys.exit(1)
