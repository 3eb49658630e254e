# tatsi_ls, first cut

Cross-coupled g5v0d10v5 level shifter, `xschem/tatsi_ls.sch`, bench `benches/ls.sp` (bench `ls`).
Figures below are from `signoff sim signoff/tatsi.toml ls --corner C`, on the schematic, with the
product load on OUT and on OUTB (50 fF and the gate of a 10/0.5 um g5v0d10v5 switch).

## Figures

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| delay_rise_ns (worst of OUT, OUTB, 2.5 and 5 V) | 1.19 | 1.40 | 1.07 | <= 5 |
| delay_fall_ns | 1.44 | 1.63 | 1.36 | <= 5 |
| delay OUT rise / fall at 2.5 V (ns) | 0.97 / 1.44 | 1.15 / 1.63 | 0.87 / 1.36 | equal |
| delay OUT rise / fall at 5.0 V (ns) | 0.74 / 0.88 | 1.01 / 1.08 | 0.64 / 0.82 | equal |
| delay OUTB fall / rise at 2.5 V (ns) | 1.19 / 0.93 | 1.40 / 1.10 | 1.07 / 0.84 | equal |
| delay OUTB fall / rise at 5.0 V (ns) | 0.87 / 0.66 | 1.16 / 0.89 | 0.76 / 0.58 | equal |
| skew_max_ns (abs of IN-fall minus IN-rise delay) | 0.47 | 0.48 | 0.49 | |
| rise_ns / fall_ns (10-90 %, worst) | 1.47 / 0.82 | 1.57 / 0.84 | 1.40 / 0.85 | <= 2 |
| istat_low_na / istat_high_na (VCC + VDD) | 0.04 / 0.05 | 0.02 / 0.03 | 0.49 / 0.70 | none |
| energy_edge_pj at 5 V (mean of both edges, switch gate apart) | 1.84 | 1.92 | 1.83 | <= 2 |
| energy_gate_pj (the switch gate's share) | 0.41 | 0.40 | 0.42 | |
| energy_total_pj (worst edge, everything) | 2.27 | 2.37 | 2.26 | |
| wake_out_v / wake_outb_v (VDD = 0, VCC 0 -> 5 V in 10 us) | 0 / 5.0 | 0 / 5.0 | 0 / 5.0 | 0 / VCC |
| wake_out_max_v (OUT during the ramp) | 0.014 | 0.019 | 0.009 | |

Mismatch (`--samples 8` at ss_cold and at ff_hot): every sample woke with OUT = 0, OUTB = 5 V
(OUT at most 19 mV during the ramp); skew_max_ns 0.45-0.52; energy_edge_pj at most 1.94.
The crossings (slow and cold at 5 V, fast and hot at low VDD) were not run separately.

## What failed on the way

- **Both nodes high with VDD = 0.** The plain pair (two pull-downs, two cross-coupled PMOS) has
  no pull-down at all when VDD is absent: at the end of the VCC ramp XB sat at VCC and Y at a
  partial level, OUTB at 0.63 V at 5 V (a PMOS switch on that gate conducts). Fix: MK2, a
  0.42/0.5 um NMOS on Y with its gate on XB. It is off in every flip where it could fight
  (XB falls first when Y must rise).
- **Random wake state.** With keepers on both nodes and no skew, the wake state followed the
  mismatch draw (2 of 6 samples woke "on" at ff_hot). Fix: C1, the minimum MIM (1 x 1 um), from
  XB to VCC, and no keeper on XB, so only MN1 can pull XB down. 10 of 10 samples at tt, ss_cold
  and ff_hot (scratch runs of a sizing one step earlier: MP L = 0.8 um) and 8 of 8 at ss_cold and
  ff_hot in signoff's mismatch runs of this sizing woke "off".
- **Static current 836 nA at 5 V** was trapezoidal ringing on the supply current, not current:
  the bench uses gear. The real leakage at ff_hot was 30 nA, from the pfet_01v8 of the VDD
  inverters; pfet_01v8_hvt brought it to 0.7 nA.
- **Energy.** Charging 50 fF of wiring and the switch gate at 5 V already takes 1.66 pJ a
  charging edge, so no sizing reached 2 pJ with the switch gate included (2.26-2.37 pJ worst
  edge). The architecture's power budget counts switch gates apart (15 uW) from the level
  shifters (40 uW = 4 shifters x 5 M edges/s x 2 pJ), so energy_edge_pj is the mean over both
  edges with the switch-gate share taken out; that figure is 1.83-1.92 pJ. Widening the output
  NMOS for equal delays costs energy (1.2 to 2.0 um moved it from 1.92 to 2.13 pJ at ss_cold).

## Rise and fall are not equal

Each output rises on the first event of a flip (its own core node pulled down by an NMOS) and
falls on the second (the far node charged through a 0.42/0.7 um PMOS), so for both outputs the
falling edge is the late one: OUT is later for IN falling (up to 0.49 ns at 2.5 V), OUTB is later
for IN rising (up to 0.30 ns). Skewing the VDD-side inverters moves OUT and OUTB in opposite
directions and cannot fix both; the strong output NMOS is what is left, and buys equality at the
cost of energy. For the handover (ST1 falling and ST2 rising through two shifters) this means:
on OUT the new source turns on up to 0.49 ns before the old one turns off (overlap); on OUTB the
old one turns off up to 0.30 ns before the new one turns on (gap).
