# tatsi_iref: first cut, what was tried and what failed

Schematic only (xschem/tatsi_iref.sch), bench benches/iref.sp, run with
`signoff sim signoff/tatsi.toml iref --corner C [--samples 10] [--at vdd=V]`.

## Topology as it stands

- Unit U: nfet_01v8 W=2 L=8 (16 um^2), 30 nA. Reference: 33 U in parallel plus one stack of three
  U in series (about U/3), so IREF = 33.33 U and code 16 lands on 3.00 uA with every device
  of one geometry. Fixed leg 84 U, trim legs 1, 2, 4, 8, 16 U, IBC 67 U (2.01 uA), all
  separate instances (since then one instance of mult = N a leg, for the macro's simulation
  speed: notes/macro-speed.md). Every leg and the reference has a source switch of 0.5 um per U.
- The reference is a cascoded diode: IREF enters the drain of the g5v0d10v5 cascode MCR, the U
  gates sit on IREF, the U drains on XR. The IOUT and IBC legs have g5v0d10v5 cascodes on the
  same gate VCAS at the same current per width (0.2 uA/um), so every U drain sits at the same X.
- VCAS = Vgs(MCX, g5 replica) + Vgs(MXX, nfet_01v8_lvt W=40 L=0.5), fed 0.24 uA from VDD by a
  PMOS mirror (MPD, MPB) of an 8-U leg. Without VDD, VCAS is 0 and the cascodes carry nothing.

## Attempts that did not work

1. Legs at Vds = Vgs of a plain diode (X = V(IREF) about 0.58 V), cascode gate from a VDD stack
   of a unit diode under a g5 diode: VCAS = 0.62 + 1.07 = 1.69 V at ss, 0 C (exploratory
   operating points, unit W=1 L=16 and g5 W=5..20 L=1), above VDD = 1.62 V. Dropped.
2. A drain-voltage reference below V(IREF) from a triode device or a stack of unit devices:
   in weak and moderate inversion these give only a few Ut (20-120 mV). Dropped for the
   low-threshold diode MXX: X = 0.33 V tt, 0.38 V ss_cold, 0.25 V ff_hot (hand netlist of the
   same circuit, operating point).
3. Bench: a PMOS clamp on the IREF node with its body on IREF forward-biased its drain junction
   and fed about 90 uA into IREF (IOUT 272 uA at code 16); with the body on the tester rail, the
   0.15 um PMOS leaked about 7 nA into IREF at ff_hot and raised IOUT by 0.7% at every code. The clamp is now a long nfet_01v8
   diode (W=1 L=8), which changed IOUT at code 16 at ff_hot from 3.0207 to 2.9962 uA.

## Figures (bench iref, schematic)

| corner | iout c0 / c16 / c31 uA | ibc uA | dnl % of LSB | smallest step % | iout range % | idd uA | iout, VDD off nA |
|---|---|---|---|---|---|---|---|
| tt | 2.5188 / 2.9968 / 3.4447 | 2.0079 | 0.08 | 0.996 | 0.43 | 0.49 | 0.004 |
| ss_cold | 2.5191 / 2.9973 / 3.4454 | 2.0082 | 0.15 | 0.996 | 0.37 | 0.48 | 0.003 |
| ff_hot | 2.5185 / 2.9962 / 3.4436 | 2.0075 | 0.09 | 0.995 | 0.53 | 0.50 | 0.033 |
| ff_hot, VDD 1.62 V | 2.5185 / 2.9961 / 3.4436 | 2.0075 | 0.09 | 0.995 | 0.53 | 0.49 | 0.033 |
| ss_cold, VDD 1.98 V | 2.5191 / 2.9973 / 3.4454 | 2.0082 | 0.10 | 0.996 | 0.37 | 0.50 | 0.003 |

Mismatch, 10 samples (seeds 1-10) at each corner: sigma(IOUT at code 16) / mean = 0.22% tt,
0.24% ss_cold, 0.20% ff_hot (budget 0.5%); worst DNL 33-36% of an LSB; smallest step 0.72% of
the code-16 current, so every sample is monotonic; IBC sigma 0.28-0.34%.

## Open

- IOUT rises 0.37-0.53% over IOUT = 1.2..3.8 V, almost all of it above 3.2 V; the leg drain
  node X moves less than 1 mV, so the rise is in the g5v0d10v5 cascode itself (it does not fall
  with W or L of the cascode, tried W x3 and L = 2). Against the plan's 0.3% load budget of the
  output current this needs the tatsi_out bias range or a model term.
- Stability of the cascoded-diode loop (IREF node, MCR, U gates) is not yet shown by an AC or
  step run; start-up needs none (IREF drives every branch).
