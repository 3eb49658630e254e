# tatsi_phase in sized gates: what was tried on the way to 216 transistors

Superseded by the redesign in notes/phase-redesign.md (229 transistors, F9 timing, static synchroniser);
kept as the record of what was tried.

The kit-cell tatsi_phase (about 500 transistors) becomes 216 transistors here (108 nfet_01v8, 108
pfet_01v8_hvt): latches are a transmission gate into a static gate, with complex gates in front of
the latches. Results are in the report. Phase bench figures at tt, ss_cold and ff_hot come from signoff sim runs
(in their own run folders); during design the same deck ran with plain ngspice.

What failed or was dropped:
- Counter clock complement shared with the DS1 delay chain (ST1B also drove the slow 0.42/3 um
  inverter, about 20 fF): at ff_hot, with signoff's start-up file (ngbehavior=hsa), stage 1 took the
  new Q0 at the same ST1 edge (hold race between ST1 and the late ST1B). STRB came at 3.7 us, one ST1
  period early. A separate, lightly loaded inverter (ST1J) for the counter fixed it at all three
  corners. With plain ngspice defaults the same netlist had looked correct: use signoff's start-up
  file (set ngbehavior=hsa and the rest) when running decks by hand.
  The counter's hold margin still rests on a small skew between ST1 and ST1J, not on two
  non-overlapping phases. NOR(ST1, ST1D) and NAND(ST1, ST1D) clocks would remove the race for 12 more
  transistors.
- DS delay: one 0.42/1 um inverter pair gave 0.25-0.3 ns lag at tt (below 0.5 ns); L = 2 um gave
  0.38 ns at ff_hot; L = 3 um gives 0.55 (ff_hot) to 1.08 ns (ss_cold).
- IDLE NAND with 4 um pfets: 1.16 ns rise into 0.2 pF at ss_cold; 8 um pfets give 0.6 ns.
- Counter options that were counted but not built: 5-bit synchronous counter (half adders, about
  100 transistors); a ripple counter of static toggle flops (16-18 transistors a stage, 4-5 stages
  plus decoding); a 5-stage Johnson counter on ST2 (about 84 with its flag and edge detector).
  The 4-stage Johnson counter on ST1 with a set-once flag W and a freeze (D0 = NOT Q3 + W Q2) plus a
  NAND5 window (W Q2 NOT Q3 ST1 NOT CLK) costs 74 transistors, with no separate PN/PP flops.
- Not reached: 150 transistors. Where the 216 go: counter and strobe 74 (one third), state flops
  D1/G/X with their outputs 62, ST1/ST2/PRE path 34, DS with delays 22, synchroniser 20, clock and
  reset inverters 6 (and ST1J 2). Getting to about 150 needs a cheaper 4 us timer or dynamic
  (TSPC) flops in the state machine. The synchroniser's latches have no regenerative feedback
  (dynamic nodes refreshed every 100 ns), so a metastable TRIG sample resolves only by the gain of the
  following inverters.

Whole-macro run with this netlist copied over build/netlist/tatsi_phase.spice (then the previous
file put back with its time stamp): `signoff sim signoff/tatsi.toml drive --corner tt --samples 0
--at rload=20e3 --at cseries_uf=0` took 135.5 s wall for its two decks (25.03 us each, run side by
side), about 5.4 s per simulated us; imean_ua = 30.102 (30.237 at vccset 5.0). The 2 s/us target is
not met: the other 210 transistors of the macro and the 2 ns time-step limit now weigh more.
