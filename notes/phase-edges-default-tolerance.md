# tatsi_phase: edges read 1.3-2.7 ns wide with ngspice's default tolerances

**Seen.** With chgtol 1e-14 C and trtol 7 (ngspice's defaults; every deck has chgtol 1e-16 again, notes/phase-race-through.md) and a 5 ns
maximum step, the phase bench gave STRB's rise as 1.5 ns at tt and ST's as up to 2.7 ns at ff_hot. The
time points showed the whole transition of STRB (0 to 1.55 V), of its driver and of the inverters in
front of it inside one 1.3 ns step. chgtol 1e-16 alone did not cut that step.

**Cause.** The step is chosen from the truncation error of the node charges; a transition set off by a
slow ramp (an RC or a long-channel gate) a few ns after the clock breakpoint, when the step has grown,
passes the error test within one step. Interpolated crossings then read the step, not the edge. The
sequence itself came out right at every corner (strobe count, EOP counts, reset levels).

**Fix.** benches/phase.sp runs twice: first with the defaults (the sequence, strobe and EOP figures,
as the whole macro runs), then with trtol 1 (edge times, lead, lag, SMP-to-STRB; suffix `_fine`).
With trtol 1 STRB's rise is 0.35 ns at tt, resolved over about 15 points. Adding chgtol 1e-16
moved the tt figures by under 0.02 ns (lead 3.00-3.41 against 3.00-3.42 ns, slowest edge 0.52 against
0.51 ns, SMP to STRB 4.84 against 4.86 ns) and made the bench take 66 s instead of 36 s, so the second
run keeps the default chgtol.
