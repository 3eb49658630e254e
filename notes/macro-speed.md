# Whole macro: ngspice far slower than the 2 s a simulated microsecond budgeted (R9)

**Seen.** The first whole-macro drive run (typical corner, 20 kOhm, 25 us simulated) took over
10 minutes, about 25 s a simulated microsecond with two runs side by side: the locked rows'
runs would need several hours of CI. A 3 us slice of the same deck, run alone with ngspice
(`tran` to 3 us, 10 ns maximum step), took 40 s; with tatsi_phase replaced by ideal sources
(a measurement only, never a product netlist) it took 3 s. Iteration counts were 2,965 against
4,294 for the same 920 time points: the cost is the evaluation of each transistor at each
iteration, and tatsi_phase held most of the transistors (about 1,100, with two chains of 22 to
26 delay cells for the discharge lag), the vector-instanced mirror units of tatsi_iref and
tatsi_out about 250 more. KLU instead of Sparse, gear, and looser tolerances changed nothing
worth having (38-40 s, 25 s, 18 s with reltol 2e-3, which would cost accuracy).

**Cause.** Transistor count, not time steps: a standard-cell flip-flop is 24-32 transistors, and
each leg of a binary-weighted mirror drawn as N separate units is N transistors.

**Fix so far.**
- Mirror legs and source arrays are one instance each with mult = N (tatsi_iref, tatsi_out). The
  kit draws mismatch with sigma / sqrt(W L mult), which is the spread of N units in parallel, so
  the legs' statistics stay; what is lost is unit-to-unit placement, which a schematic does not
  model anyway.
- The discharge lag in tatsi_phase is two delay cells (about 1 ns with the NOR and the buffer)
  instead of 22.
- With both, a 25 us drive run took 6 minutes beside a second run: about 14 s a microsecond.
- tatsi_phase redrawn in sized CMOS gates, 216 transistors instead of about 500 (notes/phase-lean.md;
  the schematic is written by xschem/gen_tatsi_phase.py). The same drive run pair then took 135 s:
  about 5.4 s a simulated microsecond with two decks side by side.

**Still open.** 2 s a microsecond is not reached (R9): the other 210 transistors and the 2 ns
maximum step now weigh as much as tatsi_phase. CI's time for the locked rows is in the README.

## This round (CPU time of CI)

The first clean-clone CI of this design took 459 CPU minutes (59 min wall). Changes: the drive,
headroom and tester decks at a 5 ns maximum step (was 2 ns); the series, startup, open and
offstate decks already had it; the trim search stays one transient a step (notes/trim-steps-in-
one-transient.md); the adaptor's eight loads stay one transient a load (notes/adaptor-loads-one-
transient.md), with the strobe's run cut to 6.93 us; the comparator bench's offset bisection in 9
steps of at most 0.2 ns. The transistor count grew (tatsi_phase 239, the comparators about 25
each with their hold switches), so the speed came from the options alone.

Clean-clone CI of commit 418a9e6 (default charge tolerance): 235.7 CPU minutes and 30.6 minutes
wall on 8 cores; adaptor 78, drive 58, trim 53, comp 17, the rest 28 CPU minutes; the drive decks
at 4.0 s a simulated microsecond, eight side by side. With chgtol 1e-16 back (notes/phase-race-
through.md) it will be slower. The 180 minutes are not reached; the locked sample counts and the
20 us windows stay. What is left: fewer transistors in tatsi_phase (149 of its 239 hold state)
and in the comparators, and the trim search's five fresh transients (27 us a sample).

## Next round (CPU time of CI, chgtol 1e-16 kept)

The CI after the last round ran with chgtol 1e-16 back: 51 minutes wall on the CI machine. Where the
time goes, from a 4 us slice of the tt drive deck at 20 kOhm: 4,043 time points, 875 of them
rejected, and about 100 of the points of each 200 ns period fall in the 10 ns after the rising CLK
edge (DS, ST, the level shifters and the switches of tatsi_out move there), against 2 a 10 ns
stretch elsewhere. chgtol 1e-16 nearly doubles the iterations (14,034 against 7,681); the default
tolerance could not be kept (notes/comparator-charge-tolerance.md). Changes:

- The production trim predicts the code from code 16 and the design's 1 % steps and walks to the
  nearest: three measurements as a rule, two where the prediction is the middle code (was five).
- The adaptor's run per load stops 5.2 us after TRIG (was 5.9): the strobe comes about 4.9 us
  after TRIG and the comparators decide within 20 ns.
- The drive, headroom and tester decks take a 10 ns maximum step (was 5 ns): on an 8 us slice the
  pulse mean moved from 30.90330 to 30.90325 uA and the run took 8 % less.

Seen: the adaptor at ff_hot, six mismatch samples side by side with the trim bench's ten, took 2,298
CPU seconds (383 s a sample, 66 simulated us each: about 5.8 s a simulated microsecond with 16 runs
on 8 cores).

Clean-clone CI of commit 99aa060 (chgtol 1e-16, the changes above): 308.7 CPU minutes (user 18,442 s +
sys 78 s) and 40.4 minutes wall on 8 cores; from the run folders' times drive 93, adaptor 90, trim
77, comp 17, headroom 12, the rest 22 CPU minutes. The 180 minutes are not reached: the whole macro
runs at 4.5-6.4 s a simulated microsecond with the tolerance its latches need, over about 2,980
simulated microseconds that the locked sample counts and 20 us windows ask for. What is left:
fewer transistors (tatsi_phase 249, the seven comparators 25 each) and fewer time points at the
handovers.

## With the model, the logic and the loop (clean-clone CI of 3138372)

68.4 minutes wall and 443.1 CPU minutes (user 26,443 s + sys 144 s) on 8 cores. From the run
folders' file times: adaptor 128, drive 114, trim 98, comp 20, headroom 16, model 12, series 9,
loop 8, the rest 22, faults 9 CPU minutes. The simulations that the CI of 99aa060 also ran took
about 30 % longer each (adaptor 90, drive 93, trim 77 then); the cause was not looked into. The
new benches add about 35 CPU minutes. Option trials on the tt drive deck and the adaptor at
ff_hot (notes/macro-speed-options.md): trtol 10 saves 20-23 % and gave three wrong codes at
ff_hot; trtol 12 and 15, reltol 1.5e-3 and 2e-3 moved the half-period or the pulse mean; xmu 0.3
was slower. No option was changed. What is left is the circuit: transistors (tatsi_phase 249, the
comparators about 175) and the time points at each rising CLK edge.

## With the first pulse after power-up (clean-clone CI of e95a64e)

72.8 minutes wall and 477.6 CPU minutes (user 28,507 s + sys 146 s) on 8 cores. From the run
folders' file times (runs sharing the machine): drive 131, adaptor 123, trim 89, startup 38 (the
first-pulse cases 4-6 at three corners, about 46 simulated us each, and the 2 us case at tt
take 33 of it), comp 17, model 15, headroom 15, series 8, loop 6, the rest 17, faults 9.7 minutes
wall. Every other figure of the run equals the CI of 3138372's.

## Cut at 7200 s, and device bypass (clean-clone CI of a955783)

**Seen.** The CI machine stopped the run of e95a64e at 7200 s in its faults stage, after the
spec stage had printed every row; that of 3138372 (443.1 CPU minutes here) had finished there.

**Fix.** Device bypass in the decks that read no latch's decision (notes/macro-speed-options.md):
a 6 us slice of the drive deck and an 11 us tester deck took 40 % and 36 % less CPU, each run
side by side with its twin without bypass. The other decks are as before.

**Its CI.** 76 min 32 s wall and 501.2 CPU minutes (user 29,906 s + sys 164 s) on 8 cores; from
the run folders' file times adaptor 126, trim 115, drive 114, startup 40, headroom 22, comp 20,
series 11, model 10, loop 8, open 7, the rest 11 minutes, and the faults' reruns 7.8 minutes wall
(9.7 before). This machine was slower during that run than during e95a64e's: runs that did not
change took 0.92 to 1.43 times as long (comp 1.19, series 1.43, open 1.40, loop 1.42, startup
1.05, offstate 0.92), and the same drive deck (tt, 20 kOhm, 25 us) took 354 s alone at 17:00 UTC
against 170 s with eight runs side by side in e95a64e's CI. So the CPU figure of one run does not
show the saving; runs of the same deck with and without bypass at the same time do (below). The
180 are not reached.

**Again (clean-clone CI of a089b21, the same code with documents changed).** 74 min 4 s wall and
470.6 CPU minutes (user 28,075 s + sys 158 s), every figure equal to the CI of a955783's; adaptor
124, trim 106, drive 91, startup 48, headroom 20, comp 18, model 10, series 9, loop 9, open 7, the
rest 11 minutes, the faults' reruns 9.2 minutes wall. Right after it, the tt drive deck at 20 kOhm
(25 us) ran eight at once, four with bypass and four without: 169-213 s of CPU with it (mean 191)
and 228-277 s without (mean 256), 25 % less; the same deck without bypass had taken 170 s in
e95a64e's CI, and 245-311 s when eight copies of it ran alone just before. With every run sharing
the machine, bypass saves less than with two side by side (36-40 %). Scaled from e95a64e's run
folders with 25 % off the bypassed decks (the drive, headroom and trim benches, the model's
whole-macro run and the adaptor's trim, about 373 of its 477.6 CPU minutes), that CI would have
taken some 385: an estimate, not a run.

