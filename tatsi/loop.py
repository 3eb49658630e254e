"""The loop (R3): the whole macro, the synthesised tatsi_vccsel and a host that sets VCC from VSEL.

    python3 -m tatsi.loop [walk]      a signoff command bench (one corner a call)

tatsi_vccsel runs as its synthesised netlist of kit cells (build/vccsel/tatsi_vccsel.v, made by
`make vccsel` with Yosys), compiled by Icarus with the kit's functional cell models and run
inside ngspice through d_cosim; CLK, RST_N, EOP and T[7:1] reach it through adc_bridges at VDD/2.
The host latches VSEL between pulses (XSPICE flops, 2.0 us after TRIG falls, after EOP) and
ramps VCC = 2.9 + 0.3 * VSEL V over 1 us; the load steps between pulses (a bench switch across
80 kOhm of a 100 kOhm load). Pulses are short (TRIG high 5.6 us, every 9 us): long enough for the
strobe at about 4.9 us, at code 16.

The default sequence: from reset into 100 kOhm (one pulse), five pulses at 20 kOhm (VSEL falls
one step after the fourth), two at 100 kOhm (VSEL back to 7 at once). `walk`: from reset at
20 kOhm for 29 pulses, VSEL from 7 down to 0, then two at 100 kOhm: at VSEL 0 the code reads the
compliance limit and VSEL jumps to 7 (make loop-walk; outside CI).
"""
import os
import subprocess
import sys

import numpy as np

from tatsi import measure
from tatsi.ngspice import SKY130_INIT, Session
from tatsi.tester import ROOT, env, expected_code

KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                           "sky130_fd_sc_hd", "verilog")
NETLIST_V = os.path.join(ROOT, "build", "vccsel", "tatsi_vccsel.v")
T0 = 1.03e-6            # first TRIG rise
PERIOD_P = 9e-6         # pulse to pulse
HIGH = 5.6e-6           # TRIG high: the strobe comes about 4.9 us after TRIG
LATCH = 2.0e-6          # host latches VSEL this long after TRIG falls (EOP is about 1 us after)
LOAD_AT = 2.4e-6        # the load steps this long after TRIG falls
MEAN_FROM, MEAN_TO = 2.4e-6, 5.2e-6   # pulse mean after TRIG: settled, whole 400 ns periods
I_MIN, I_MAX = 28.5, 31.5
SEQUENCES = {"step": [100e3] + [20e3] * 5 + [100e3] * 2, "walk": [20e3] * 29 + [100e3] * 2}


def vcc_of(vsel):
    return 2.9 + 0.3 * vsel


def next_vsel(vsel, below, code):
    """tatsi_vccsel's rule, for the expected sequence: returns (vsel, pulses below)."""
    if code >= vsel + 3:
        return 7, 0
    if code > vsel:
        return code, 0
    if code == vsel:
        return vsel, 0
    if below + 1 >= 4:
        return vsel - 1, 0
    return vsel, below + 1


def expected_vsel(codes):
    vsel, below, out = 7, 0, []
    for c in codes:
        vsel, below = next_vsel(vsel, below, c)
        out.append(vsel)
    return out


def compile_vccsel(workdir):
    """Icarus compile of the container and the synthesised netlist; raises on failure."""
    if not os.path.isfile(NETLIST_V):
        raise SystemExit(f"loop: {NETLIST_V} is missing (make vccsel)")
    out = os.path.join(workdir, "vccsel.vvp")
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", out,
           os.path.join(ROOT, "benches", "loop_vccsel.v"), NETLIST_V,
           os.path.join(KIT_VERILOG, "primitives.v"), os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(out):
        raise SystemExit(f"loop: iverilog failed:\n{r.stdout}{r.stderr}")
    return out


def pwl(points):
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def deck(loads, vdd, vvp):
    """The whole macro at code 16 with the vccsel in d_cosim, the host and the stepped load."""
    with open(os.path.join(ROOT, "spice", "tatsi_top.spice")) as f:
        top = f.read()
    with open(os.path.join(ROOT, "benches", "host.inc")) as f:
        host = f.read()
    n = len(loads)
    trig, latch, short = [(0, 0)], [(0, 0)], []
    for k in range(n):
        a = T0 + k * PERIOD_P
        trig += [(a, 0), (a + 1e-9, vdd), (a + HIGH, vdd), (a + HIGH + 1e-9, 0)]
        b = a + HIGH + LATCH
        latch += [(b, 0), (b + 1e-9, 1), (b + 200e-9, 1), (b + 201e-9, 0)]
    # the load before pulse k: 20 kOhm where the switch across 80 kOhm is closed
    state = [(0, 1.0 if loads[0] == 20e3 else 0.0)]
    for k in range(1, n):
        c = T0 + (k - 1) * PERIOD_P + HIGH + LOAD_AT
        v = 1.0 if loads[k] == 20e3 else 0.0
        state += [(c, state[-1][1]), (c + 10e-9, v)]
    tstop = T0 + (n - 1) * PERIOD_P + HIGH + LATCH + 0.4e-6
    lines = [
        "* loop: whole macro, synthesised tatsi_vccsel in d_cosim, host VCC from VSEL",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        top,
        ".param trimcode = 16",
        f".param vhost = {vdd}",
        f"vdd vdd 0 {vdd}",
        f"vtrig trigs 0 pwl({pwl(trig)})",
        host,
        "* the electrode: 100 kOhm, or 20 kOhm with the bench switch closed (steps between pulses)",
        "vsense elec el 0",
        "rl1 el ml 20k",
        "rl2 ml 0 80k",
        f"vstep stp 0 pwl({pwl(state)})",
        "sload ml 0 stp 0 swload",
        ".model swload sw vt=0.5 vh=0.1 ron=0.1 roff=1e12",
        "* tatsi_vccsel, synthesised, in Icarus: CLK, RST_N, EOP, T7..T1 in; CODE, VSEL out",
        f"abin [clk rst_n eop t7 t6 t5 t4 t3 t2 t1] [dclk drst deop d7 d6 d5 d4 d3 d2 d1] tovd",
        f".model tovd adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
        "avsel [dclk drst deop d7 d6 d5 d4 d3 d2 d1] [c2 c1 c0 s2 s1 s0] vccsel",
        f'.model vccsel d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        "* the host: latch VSEL between pulses, ramp VCC to 2.9 + 0.3 VSEL over 1 us",
        f"vlat lats 0 pwl({pwl(latch)})",
        "ablat [lats] [dlat] tovh",
        ".model tovh adc_bridge in_low=0.5 in_high=0.5",
        "ah2 s2 dlat null null h2 nh2 hff",
        "ah1 s1 dlat null null h1 nh1 hff",
        "ah0 s0 dlat null null h0 nh0 hff",
        ".model hff d_dff ic=1",
        "aout [h2 h1 h0] [vh2 vh1 vh0] toa",
        ".model toa dac_bridge out_low=0 out_high=1 t_rise=1u t_fall=1u",
        "* the logic's outputs, for the record",
        "aobs [c2 c1 c0 s2 s1 s0] [vc2 vc1 vc0 vs2 vs1 vs0] tob",
        ".model tob dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n",
        "bvcc vccs 0 v = 2.9 + 0.3*(4*v(vh2) + 2*v(vh1) + v(vh0))",
        "rvcc vccs vcc 1",
        ".control",
        "save i(vsense) v(vcc) v(vh2) v(vh1) v(vh0) v(vc2) v(vc1) v(vc0) v(vs2) v(vs1) v(vs0) v(eop) v(trig) "
        + " ".join(f"v(t{k})" for k in range(1, 8)),
        ".endc",
        f".tran 1n {tstop:.9g} 0 10n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bits(vectors, t, at):
    """The 3-bit value of three 0/1 V vectors (MSB first) at time `at`; raises on a mid level."""
    out = 0
    for v in vectors:
        x = float(np.interp(at, t, v))
        if 0.2 < x < 0.8:
            raise ValueError(f"loop: a bit reads {x:.3f} V at {at * 1e6:.3f} us")
        out = 2 * out + int(x > 0.5)
    return out


def judge(loads, codes, vsels, currents):
    """Figures of one run: VSEL and code against the rule and the loads, the current per pulse.

    The pulse that meets a load increase (VSEL still at the last load's value) is printed and not
    counted among the current misses."""
    exp_codes = [expected_code(r) for r in loads]
    exp_vsel = expected_vsel(exp_codes)
    code_err = sum(int(c != e) for c, e in zip(codes, exp_codes))
    vsel_err = sum(int(v != e) for v, e in zip(vsels, exp_vsel))
    step_up = {k for k in range(1, len(loads)) if loads[k] > loads[k - 1]}
    misses = sum(int(not I_MIN <= i <= I_MAX) for k, i in enumerate(currents) if k not in step_up)
    return {"vsel_errors": vsel_err, "code_errors": code_err, "current_misses": misses,
            "imean_min_ua": min(currents), "imean_max_ua": max(currents)}, exp_codes, exp_vsel


def main(argv):
    which = argv[1] if len(argv) > 1 else "step"
    if which not in SEQUENCES:
        print("usage: python3 -m tatsi.loop [step|walk]", file=sys.stderr)
        return 2
    loads = SEQUENCES[which]
    vdd = float(env("SIGNOFF_VDD"))
    work = env("SIGNOFF_DIR")
    vvp = compile_vccsel(work)
    with Session(deck(loads, vdd, vvp), init=SKY130_INIT, workdir=work) as s:
        # with XSPICE devices ngspice lowers trtol from 7 to 1 for the whole circuit unless xtrtol
        # is set; the other whole-macro decks run at 7 (notes/loop-xspice-trtol.md)
        s.cmd("set xtrtol=7")
        s.run()
        t = s.vector("time")
        i = s.vector("i(vsense)")
        hv = [s.vector(f"v(vh{k})") for k in (2, 1, 0)]
        cv = [s.vector(f"v(vc{k})") for k in (2, 1, 0)]
        codes, vsels, currents = [], [], []
        for k in range(len(loads)):
            a = T0 + k * PERIOD_P
            codes.append(bits(cv, t, a + HIGH + LATCH))            # at the host's latch
            vsels.append(bits(hv, t, a + HIGH + LATCH + 1.2e-6))   # latched, VCC ramped
            currents.append(measure.pulse_mean(t, i, a + MEAN_FROM, a + MEAN_TO) * 1e6)
    figs, exp_codes, exp_vsel = judge(loads, codes, vsels, currents)
    vsel_before = 7
    for k, r in enumerate(loads):
        print(f"pulse {k + 1}: {r / 1e3:g} kOhm at VCC {vcc_of(vsel_before):.1f} V: "
              f"{currents[k]:.3f} uA, code {codes[k]} (expected {exp_codes[k]}), VSEL after "
              f"{vsels[k]} (expected {exp_vsel[k]})", file=sys.stderr)
        vsel_before = vsels[k]
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
