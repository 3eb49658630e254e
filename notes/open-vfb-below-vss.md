# Open electrode: VFB dips below VSS

**Seen.** Row `open_vfb_low` (bench open: open electrode, VCC 5.0 V, two pulses) reads
-16.5 mV at tt, -17.4 mV at ss_cold and -15.8 mV at ff_hot in the clean-clone CI run, against
the review's "VFB within 0..1.98 V" (R2). The code (7) and the high side (1.685 V at most) are
right.

**Trace.** The open bench's deck at tt, first-cut blocks (`signoff sim signoff/tatsi.toml open
--corner tt`, then the same run.sp with VFB, ELEC, DRST, IDLE, STRB and a comparator's tail
saved, run by hand outside the repository). Minimum -16.48 mV at 2.0048 us, in the first pulse.
VFB and ELEC at each event of the pulse start:

| time (us) | event | VFB (mV) | ELEC (mV) |
|---|---|---|---|
| 1.601 | DRST falls: RST opens and injects its channel charge | -1.0 | 0 |
| 1.801 | IDLE falls: the ELEC ground switch opens and injects | -1.8 | -2.3 |
| 1.9014 | mid-phase CLK edge: DS1 falls, SO1 closes into the floating ELEC | +4.4, then -16.0 | +16, then -45 |
| 2.005 | ST1 rises 100 ns later, 30 uA charges ELEC | recovers | recovers |
| 6.10 | STRB (first-cut comparators, VFB at 1.66 V) | +0.7, -0.4 | +2.1, -2.2 |

**Cause.** Not the reset switch (-1.0 mV), not the ground switch (-0.8 mV more) and not the
strobe (about 1 mV): the first closing of an output switch in a pulse. SO1 is a transmission
gate (g5v0d10v5 NMOS 4/0.5 and PMOS 8/0.5) whose gates swing 0/VCC, 5 V here; the PMOS half,
twice as wide, pulls more charge out of ELEC through its overlap and channel than the NMOS puts
in, and B1 has just been released from its park switch. With an open electrode ELEC floats (about
2.5 pF with the divider), so it steps -45 mV and stays there until ST1 turns the source on; VFB
shows a third of it. The divider only reports a real ELEC excursion.

**Fix.** Not in the adaptor: either keep the ELEC ground switch (and the park switches) closed
until the arriving half's SO has closed at the pulse's first edge, so that IDLE falls between
DS1's fall and ST1's rise (tatsi_phase), or balance SO's charge in tatsi_out. The new phase timing
(DSk falls 2..5 ns before STk rises) leaves room for the first. What the adaptor adds itself was
made smaller: RST is now 0.42/1 (was 0.42/4), and injects -0.26 mV into VFB instead of -1.0 mV
(bench divider, tt). With the comparators' holds the comparator inputs no longer sit on VFB after
the sample, so the dip cannot reach a decision either. The row stays pending until the phase or
output-stage change lands and the open bench is rerun; its limit stays 0 V.

**Then (this round).** With the new phase timing the first SO1 closed 3 ns before ST1, into a
floating ELEC, and the dip grew to -62.6 mV (open bench, tt). Two changes: tatsi_phase now closes
SO1 one edge before half 1 (E1 = U1 NOT U2), while the ELEC ground switch and the parks are still
closed, and opens them (IDLE = NOT(U1 U2)) as half 1 starts; tatsi_out's SO NMOS is now as wide
as its PMOS (8 um), and the ground switch 8 um too. The open bench at tt then reads -47.4 mV and
-43.1 mV. A by-hand rerun of that deck puts the minimum at 1.6022 us, within a nanosecond of the
first DS1 fall (ELEC grounded, -8 mV at the next saved point 2 ns later): SD1 opens on the same
edge, and its turn-off charge lands on B1, which only the 1/0.5 park switch holds, while SO1
connects B1 to ELEC. The row stays pending at -43 mV; a park switch as strong as SO, or SD
opening one edge before SO closes, are the next things to try.
