# Adaptor leaves, first cut: tatsi_cdiv, tatsi_ladder, tatsi_sacomp

Schematics in `xschem/`, benches `benches/comp.sp` (bench "comp") and `benches/divider.sp`
(bench "divider"). Every figure below was printed by `signoff sim signoff/tatsi.toml BENCH
--corner C` on the schematic netlists; the offsets with mismatch come from `--samples 10` at tt.

## What was built

- **tatsi_cdiv**: Ctop = two 1.5 pF MIM units (27.24 x 27.24 um; the Magic generator stops at
  30 um) with their top plates on ELEC; Cbot = three equal units plus one trimmed unit
  (27.24 x 21.74 um, 1.20 pF) to VSS, so that the trimmed unit plus the seven comparator inputs
  (7 x 43 fF in reset) make one unit. RST = nfet_01v8 W 0.42 L 4 from VFB to VSS, gate DRST.
- **tatsi_ladder**: ten res_high_po segments W 1.41 L 105 (24.5 kOhm each, 245 kOhm in all,
  not 200: at the low resistance corner, -15%, and 0 C the plan's 200 kOhm would draw 5.9 uA);
  TAPk = 0.3..0.9 V; each tap has a 1.03 pF MIM (22.5 x 22.5 um) to VSS.
- **tatsi_sacomp**: PMOS-input StrongARM. Tail pfet_01v8 2/0.15 driven by CKB (STRB through a
  kit inv_2), input pair pfet_01v8_lvt W 10 L 3 (30 um2 a device), latch pfet_01v8 2/0.3 and
  nfet_01v8 1/0.3, four nfet_01v8 0.5/0.15 resets to VSS, then kit inv_1 on each output and a
  NAND2 SR latch (kit nand2_1) for Q. STRB low resets the StrongARM and the latch holds Q.

## Figures

comp (one comparator at its share of the product's source impedances, see the deck's header):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decide_pos_ns / decide_neg_ns (1 mV, worst of 0.3, 0.6, 0.9 V) | 3.19 / 3.22 | 13.9 / 13.8 | 1.94 / 1.97 |
| q_held_high_v / q_held_low_v (600 ns after STRB fell) | 1.8 / 1.7e-7 | 1.62 / 1.7e-7 | 1.98 / 3.0e-7 |
| offset_mv at 0.6 V, no mismatch (from the source impedances only) | -1.60 | -0.90 | -2.29 |
| kick_offset_mv (offset from the real sources less that from ideal ones) | 1.61 | 1.10 | 2.29 |
| kickback_mv (mean differential input change from STRB to resolution) | 3.51 | 3.01 | 3.81 |
| kick_peak_mv (its peak) | 10.5 | 7.98 | 10.5 |
| kick_cm_mv (common-mode kick) | 110 | 73 | 145 |
| istatic_reset_na / istatic_eval_na | 0.79 / 0.034 | 0.82 / 0.024 | 13.2 / 0.21 |
| cin_reset_ff / cin_eval_ff (0.3..0.9 V ramp) | 43.3 / 225 | 46.8 / 202 | 40.8 / 229 |

Mismatch, tt, 10 samples (each the same deck): offset sigma 5.85 mV at 0.3 V (3 sigma 17.6),
3.16 mV at 0.6 V (9.5), 2.86 mV at 0.9 V (8.6); means -3.7, -2.6, -2.0 mV. kick_offset_mv
ranged 1.2..4.1 mV over the samples.

divider (cdiv + ladder + seven comparators, ELEC through 10 kOhm with 2 pF):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ratio_err_pct (ELEC 3.0 V) | -0.08 | -0.77 | +0.44 |
| ratio_spread_pct (0.6..3.0 V) | 0.21 | 0.15 | 0.23 |
| vfb_at_5v_v | 1.661 | 1.646 | 1.671 |
| code_1p0 / code_1p65 / code_2p55 | 1 / 3 / 6 | 1 / 3 / 6 | 1 / 3 / 6 |
| code_errors (0.6, 1.0, 1.65, 2.55, 3.0 V) | 0 | 0 | 0 |
| margin_mv | 33.2 | 31.2 | 34.8 |
| tap errors, worst (%) | 0.0003 | 0 | 0.0009 |
| ladder_ua | 4.09 | 4.90 | 3.48 |
| rst_leak_pa (VFB 1.67 V) | 1.7 | 1.7 | 2.4 |

## Not met yet, and why

1. **Ratio at the MIM corners** (budget 0.5%): -0.77% at ss_cold, +0.44% at ff_hot. The kit's MIM
   corners move the capacitance per area by -11% / +11.5% and the edge by 0.095 um, not the
   few percent the plan assumed; the comparator inputs (about 0.30 pF, and 8% more at ss_cold) do
   not follow. The same spread makes VFB 1.671 V at ELEC 5.0 V at ff_hot (budget 1.67 V).
   Ways out: half of the gate capacitance again as a non-MIM capacitor in parallel with Ctop (a
   metal-finger cap stands 5 V), so that the parts that do not follow the MIM are in the same
   1:2 ratio; or smaller input devices with an offset correction.
2. **Comparator offset at 0.3 V** (budget 12 mV at 3 sigma): 17.6 mV; 9.5 mV at 0.6 V and 8.6 mV
   at 0.9 V meet it. The kit's pfet_01v8_lvt has about three times the mismatch of pfet_01v8
   (input pair 7.5/2: sigma 5.2 mV against 1.5 mV with pfet_01v8, 20 and 12 samples of a
   bisection deck from ideal sources), so the plan's 15 um2 gives 15.6 mV at 3 sigma even at
   0.6 V; pfet_01v8 does not decide at 0.9 V at ss_cold (1.62 V, 0 C). At 0.3 V the pair runs
   at a higher overdrive, so the latch's share grows. Larger or longer input devices cost kickback
   and divider capacitance (item 1); an offset correction during DRST avoids both.
3. **Differential kickback** (budget 2 mV): the decision moves by 1.1..2.3 mV without mismatch
   (kick_offset_mv) and up to 4.1 mV in the mismatch samples; the mean differential input change
   up to the resolution is 3.0..3.8 mV. Cause: the common-mode kick is 73..145 mV (the input
   channels form at VDD), and the two sides differ in how they hold it: the tap leaks it back
   through the ladder (22..60 kOhm) within the 2..14 ns decision, VFB does not, and VFB's share
   depends on the electrode node's capacitance through Ctop. The taps are sized for ELEC at an
   estimated 2 pF (1.03 pF a tap); with ELEC as a stiff node they would need 1.29 pF, and the
   differential would grow by about a fifth of the common-mode kick.
4. Reset-state current at ff_hot is 13 nA a comparator (leakage of the tail and the kit cells);
   it is no bias current, but it is not zero.

## Found while doing it

- The plan sizes the tap capacitors as "VFB's capacitance per comparator (about 1.3 pF)": that is
  right only when ELEC is a stiff node within a decision. The architecture gives ELEC <= 2.5 pF,
  which makes VFB show (Cbot + Ctop Celec/(Ctop + Celec))/7, about 1.03 pF, to each comparator.
  The whole-macro adaptor bench should settle which, with tatsi_out's real ELEC node.
- After each decision the tail node of every comparator falls slowly (subthreshold) and draws a
  decaying current through the input gates: the taps read 0.3 mV low 1 us after a STRB. It is
  gone long before the next pulse's decision (1.25 ms later), and matters only to benches that
  strobe every few microseconds.
- signoff prints every `meas` result of the decks as a figure (odp, tdp, ka1, ...); they are
  working values, not figures for rows.
