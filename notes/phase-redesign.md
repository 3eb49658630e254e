# tatsi_phase redesign: F9 timing, SMP, static synchroniser, strobe-gated EOP

xschem/gen_tatsi_phase.py writes xschem/tatsi_phase.sch (229 transistors, 5 res_high_po, 5
cap_mim_m3_1); the schematic's header has the state equations. Ports:
`VDD VSS CLK TRIG RST_N ST1 DS1 ST2 DS2 IDLE STRB DRST EOP SMP`.

What changed against the 216-transistor cut (notes/phase-lean.md):
- All state moves at the rising CLK edge; nothing that reaches tatsi_out (ST1, DS1, ST2, DS2, IDLE)
  moves at a falling edge. A trigger seen by T at edge n: DRST falls at n (one edge earlier than
  before: T itself starts the sequence), IDLE at n+1, half 1 at n+2. The end is as before: IDLE rises
  one edge after the last ST2 falls, DRST one edge later, EOP for the period after.
- At a handover DSk falls with Pk; STk and STj move through an RC (notes/phase-delay-spread.md); DSj
  rises after STj, through a second RC. In reset ST falls at once and DS rises after it.
- Synchroniser S1, T: static flops, each closed latch a cross-coupled pair (notes/phase-keeper-ratio.md).
- Strobe counter: four TSPC toggle stages, ripple on P1, each clocked by one wire from the stage
  before, so no pair of clock phases can overlap; cleared while IDLE is high. It runs through the
  pulse; count 11 only sets the flag.
- Flag flop F (static): its master sets at the falling edge 4.1 us into the run (SMP falls), its
  slave at the next rising edge ends STRB and holds EOP's permission; F clears half a period after U2
  falls. STRB = FM through an RC AND NOT Fs: once a pulse. EOP = Fs NOT U2: only after a strobe.

Figures: `signoff sim signoff/tatsi.toml phase --corner tt,ss_cold,ff_hot -j 2`, and
`--corner ss_cold --at vdd=1.98`, `--corner ff_hot --at vdd=1.62`, schematic, netlist of commit
ed505ed. Function from the first run (ngspice defaults, 5 ns steps); `_fine` from the second (trtol 1).

| figure | limit | tt | ss_cold | ff_hot | ss, 0 C, 1.98 V | ff, 70 C, 1.62 V |
|---|---|---|---|---|---|---|
| strb_count | 1 | 1 | 1 | 1 | 1 | 1 |
| strb_at_us (after the first ST1 rise) | about 4.1 | 4.102 | 4.102 | 4.102 | 4.101 | 4.104 |
| smp_strb_ns_fine | 2-10 | 4.84 | 4.50 | 6.28 | 3.61 | 6.65 |
| strb_width_ns_fine | to the next edge | 95.2 | 95.1 | 93.8 | 96.4 | 93.3 |
| strb_quiet_ns | >= 20 | 95.2 | 95.2 | 94.4 | 96.1 | 92.6 |
| ds_lead_min_ns_fine / max | 2-5 | 3.00 / 3.41 | 2.91 / 3.28 | 3.77 / 4.21 | 2.25 / 2.55 | 4.08 / 4.34 |
| ds_lag_min_ns_fine / max | 0.5-2 | 1.04 / 1.05 | 1.11 / 1.12 | 1.21 / 1.22 | 0.81 / 0.82 | 1.30 / 1.31 |
| eop_strobe_count / eop_short_count | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| reset_wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| rst_st_delay_ns_fine | at once | 0.40 | 0.63 | 0.29 | 0.44 | 0.39 |
| edge_ns_fine | <= 1 | 0.52 | 0.80 | 0.45 | 0.50 | 0.60 |
| vdd_power_uw | <= 15 | 2.66 | 1.92 | 5.19 | 2.95 | 2.51 |

The bench takes about 36 s a corner (both runs). The planted fault
tests/faults/phase-flag-latch-phases.patch gives strb_quiet_ns 0.98 / 0.99 / 0.66 ns and strb_at_us
4.80 us at tt / ss_cold / ff_hot.

Whole macro, `signoff sim signoff/tatsi.toml drive --corner tt --samples 0 --at rload=20e3 --at
cseries_uf=0 -j 2` (two 25.03 us decks side by side, no chgtol in [spice]): imean_ua 30.154 and
30.297 (vccset 5.0), halfdev_pct 3.16 and 3.25; 116.5 s and 122.2 s wall in two runs, 4.7-4.9 s a
simulated us, with drive.sp's 2 ns step. The same with its step at 5 ns (drive.sp changed for that run
only): 30.152 / 30.332 uA, 3.04 / 3.16 %, 97.0 s, 3.9 s a us. Before: 135.5 s, 5.4 s a us, with
chgtol 1e-16. The gain is the options', not this block's: the 20 kOhm deck of that run, by ngspice
alone with the 216-transistor block (commit ee1878e, chgtol dropped) and with this one, side by side
with 2 ns steps: 87.6 s and 92.5 s of CPU, 71,508 and 74,307 iterations, 19,625 and 19,198 time points.
Wall times of runs started apart moved by up to 20 % with the machine's load (four designers).
At the other corners, `signoff sim signoff/tatsi.toml drive --corner ff_hot,ss_cold --samples 0 --at
rload=20e3 --at cseries_uf=0 -j 2` (default chgtol, 2 ns): imean_ua 30.078 / 30.341 (ff_hot, vccset 5.0)
and 30.160 / 30.300 (ss_cold), halfdev_pct 4.35 / 4.44 and 2.05 / 2.04, every drive row met; the
discharge failure of notes/phase-charge-tolerance.md does not come back.

Not reached: 150 transistors. Storage takes 149: synchroniser 34 (two static flops, T with its
reset), the flops U1, U2, P1, P2 40, the flag flop F 20, the four counter stages with their clears and
clock inverters 49, CK, CKB and RST 6. Logic and drivers take 80: U and the U1 inverter 10, the P1 gate
10, DRST, SMP and EOP 12, F's set gate 10, the STRB path 10, the two ST/DS paths 28. A dynamic F would
save 8, counter stages of negative- and positive-edge TSPC in turn 6 (their clock inverters); below
about 200 needs fewer storage elements, not smaller gates.
