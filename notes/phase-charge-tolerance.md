# Whole macro at ff_hot: the discharge switches stopped after the first period

Now: tatsi_phase is a different circuit (notes/phase-redesign.md). Its own bench runs right with the
default charge tolerance at every corner (notes/phase-edges-default-tolerance.md), but the whole macro
with mismatch does not (the end of this note), so the [spice] chgtol line stays.

**Seen.** The drive bench at ff_hot gave 15.6 uA at 20 kOhm, a half-period deviation of 280%
and 1.07 V left on a blocking capacitor; at 100 kOhm the mean was right (30.08 uA) but the
deviation was 38% and 2.4 V was left. A 3.2 us rerun of the same deck with the phase and
level-shifter nodes saved showed DS1 high in the first period only: the negative-edge flip-flops
that make PRE1 and PRE2 stopped toggling, so SO stayed closed and SD open, and C1 charged turn
after turn. tatsi_phase's own bench, with a shorter step, did not show it.

**Cause.** Numerical, not the circuit: with ngspice's default charge tolerance (chgtol 1e-14 C)
the time-step control lets the flip-flops' small internal nodes move too far in one step, and a
standard-cell latch can resolve the wrong way. tatsi_phase's bench found edge times up to 0.7 ns
off with the default, and flips between clock edges when the step was allowed to reach 20 ns.

**Fix.** `chgtol=1e-16` for every simulation (`[spice] options` in signoff/tatsi.toml, and in the
decks that tatsi/tester.py writes); the 3.2 us rerun then showed DS1 and DS2 pulsing every
period and C1 emptied to 0.00 V. The maximum time step of whole-macro decks stays at 2 ns. It
costs time: the same 3.2 us took 45 s instead of 29 s.

The first run of the trim bench (typical corner, before the option was in its decks) measured
6.83 uA at 100 kOhm where the drive bench gives 30.20 uA; the same bench with the option gave
29.88-30.23 uA over ten samples in the clean-clone CI run. That one was not rerun without the
option to confirm the same mechanism.

**Again, after the redesign.** The redesigned tatsi_phase passed its own bench at every corner
and the crossings with the default tolerance, and the option was dropped; with mismatch drawn in
the whole macro, trim and adaptor runs then went wrong again (notes/phase-race-through.md), and
the option is back.
