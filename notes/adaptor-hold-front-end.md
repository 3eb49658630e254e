# Adaptor front end with hold capacitors: tatsi_sacomp, tatsi_cdiv, tatsi_ladder

Second cut, after the first-cut review (F1, R5, R7). Schematics in `xschem/`, benches
`benches/comp.sp` (bench comp) and `benches/divider.sp` (bench divider). Every figure below
was printed by `signoff sim signoff/tatsi.toml BENCH --corner C` on the schematic netlists; the
mismatch figures by `signoff sim signoff/tatsi.toml comp --corner tt --samples 10`.

## What changed

- **tatsi_sacomp** (`VDD VSS INP INN SMP STRB Q`, 27 transistors, two MIM): INP and INN each pass
  a transmission gate (nfet_01v8_lvt 0.42/0.15 and pfet_01v8 0.42/0.15, SMPB from a kit inv_1)
  onto a 0.80 pF MIM hold (HP, HN, 19.8 x 19.8 um); the StrongARM decides on HP and HN, so the
  pair's kick at STRB lands on two equal holds and not on VFB or the tap. Input pair
  pfet_01v8_lvt 10/2 (was 10/3), tail pfet_01v8 1/0.5 (was 2/0.15): the tail limits the pair's
  overdrive at low inputs. The NAND latch and its two inverters became a NOR SR latch on O1 and
  O2 (four transistors fewer, spent on the switches). CKB from a kit inv_1.
- **tatsi_cdiv**: Ctop two 1.5 pF units as before; Cbot is the seven INP-side holds (5.57 pF)
  plus a 0.22 pF trim (10.3 x 10.3 um) and what does not follow the MIM: seven times about 30 fF
  (input gate in reset and switch) and RST. RST nfet_01v8 0.42/1 (was 0.42/4): a quarter of the
  channel charge, -0.26 mV into VFB at its release, 3.5 pA off at ff_hot.
- **tatsi_ladder**: taps now 0.80 pF each, the hold's unit (was 1.03 pF): the tap no longer
  has to match VFB's share of a kick, since the kick stays on the holds.

## Figures

comp (three comparators on taps 1, 4, 7 of the real ladder, each with its divider share, ELEC
0.2 pF / 7 behind 7 x 50 kOhm), no mismatch:

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| decide_ns (1 mV about the offset, worst tap) | 5.68 | 14.94 | 4.19 | 20 |
| kickback_mv (HP - HN, STRB to the resolution) | 0.55 | 0.54 | 0.64 | 2 |
| elec_strobe_mv (sample to the end of STRB) | 4.28 | 3.66 | 4.50 | 10 |
| offset at 0.3 / 0.6 / 0.9 V (mV) | 0.09 / 0.04 / 0.03 | 0.04 / 0.01 / 0.53 | -0.11 / -0.05 / -0.02 | |
| q_held_high_v / q_held_low_v (1.4 us after STRB) | 1.8 / 0 | 1.62 / 0 | 1.98 / 0 | |
| gates_on_vfb_ff (one comparator besides its hold) | 29.5 | 31.4 | 27.6 | 85 (0.6 pF / 7) |
| istatic_reset_na / istatic_held_na | 0.04 / 0.25 | 0.13 / 0.26 | 0.16 / 0.32 | leakage |

tt from the mismatch run's nominal deck; ss_cold and ff_hot from `signoff sim signoff/tatsi.toml
comp --corner ss_cold,ff_hot --samples 0`.

divider (cdiv, ladder and seven comparators, ELEC 0.2 pF behind 50 kOhm, the macro's ELEC
ground switch, the agreed order of DRST, IDLE, SMP and STRB):

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| ratio_err_pct (worst of ELEC 0.6..3.0 V) | +0.076 | -0.347 | +0.237 | 0.5 |
| vfb_at_5v_v | 1.6625 | 1.6553 | 1.6671 | 1.67 |
| code_errors (0.6, 1.0, 1.65, 2.55, 3.0, 5.0 V) | 0 | 0 | 0 | 0 |
| margin_mv (smallest signed HPk - HNk to the resolution) | 29.8 | 29.4 | 30.4 | |
| elec_strobe_mv | 3.77 | 3.42 | 4.34 | 10 |
| tap_err_pct | 0.0001 | 0.0001 | 0.0002 | 0.3 |
| ladder_ua | 4.09 | 4.90 | 3.48 | 5 |
| rst_leak_pa (VFB 1.67 V) | 1.77 | 1.68 | 3.49 | 100 |
| vfb_min_mv (the ground switch's release, light ELEC) | -5.1 | -4.8 | -5.3 | |

The divider's margin is the bench's own: its ELEC levels sit 30 mV or more from a tap. Its
kick_diff_mv (32..56 mV) is the differential change of HP - HN up to the resolution when the
inputs are 30 mV or more apart: it grows with the input difference (the faster side's drain
couples back sooner), so it narrows a large margin by about a tenth and never turns its sign;
near the threshold, where it counts, comp reads 0.5 mV.

Mismatch, tt, 10 samples (`signoff sim signoff/tatsi.toml comp --corner tt --samples 10`):
offset mean / sigma 3.48 / 8.83 mV at the 0.3 V tap, 0.83 / 3.48 mV at 0.6 V, 0.99 / 3.58 mV at
0.9 V; 3 sigma about the mean -23.0..+30.0, -9.6..+11.3 and -9.8..+11.7 mV. Differential
kickback at 1 mV 0.65..2.55 mV (mean 1.14); ELEC's move 4.05..4.32 mV; decision 5.5..6.0 ns.

## Not met yet, and why

1. **Offset at the 0.3 V tap** (budget 12 mV at 3 sigma): 30 mV. The 0.6 and 0.9 V taps meet it
   with little room. Cause and levers in comp-offset-low-taps.md; the 12 mV was derived at the
   0.8..0.9 V taps, and the adaptor row with mismatch decides.
2. **Differential kickback with mismatch** (budget 2 mV): 0.52..0.62 mV without mismatch at every
   corner, up to 2.55 mV in one of ten samples (the one with a 22 mV offset at 0.3 V).
3. **Back-to-back decisions**: a decision 1.1 us after another can differ from a first one by
   more than 1 mV in a mismatch sample (the tail node still decays); comp's 1 mV decisions count
   that as a wrong decision (1 s), which the sample runs show once in ten (they do not gate).
4. **The whole macro** was not run with these blocks: tatsi_phase in this branch has no SMP yet
   (see the report); the adaptor command bench must read HP and HN for its margin.

## Found while doing it

- VFB's dip below VSS with an open electrode is the first SO closing into the floating ELEC, not
  the adaptor: open-vfb-below-vss.md.
- SMP must rise before the ELEC ground switch closes, or VFB is driven to -0.78 V:
  adaptor-smp-before-ground.md.
- The hold switches had a dead band at ss_cold (comp-hold-switch-dead-band.md), and their PMOS
  half moved ELEC too much at 5 V once LVT (comp-hold-switch-charge.md).
- What does not follow the MIM corner in Cbot is now mostly the input pair's gate in reset,
  about 30 fF a comparator (a PMOS in depletion under a well at VDD), which rises 8% at ss_cold
  and falls 7% at ff_hot. The kit's MIM edge term (dw 0.15 um, -0.095 / +0.095 um at the
  corners) moves the smaller holds a little more than the Ctop units, the other way, and takes
  back a part of it.
- In ngspice, `compose v values $list` reads "a -b" as a - b when the list comes from a string;
  the comp bench raises every value it carries between plots so that no minus sign appears.

## In the whole macro (divider_ratio)

With the holds, the ratio 3 VFB / ELEC - 1 read just before SMP falls is 0.14-0.16 % at tt and
0.19-0.21 % at ff_hot (clean-clone CI of 418a9e6, 6 samples a corner), but at ss_cold it grows
with ELEC: 0.25 % at 25 kOhm, 0.6 % at 75, 1.6 % at 85 and 2.3 % at 95 kOhm (VFB 0.92 V, VDD
1.62 V, 0 C; the same with chgtol 1e-16). The divider bench, with ELEC from a source, reads
-0.35 % at ss_cold over 0.6..3.0 V. Not traced: the hold switches at 0.9 V and 1.62 V, 0 C (the
LVT NMOS half near its threshold, the PMOS half weak) are the first suspects, as a capacitance on
VFB that does not divide alike at every level. The codes stay right (margin at least 30.8 mV at
ss_cold); the row stays pending.

**Tried (next round).** The hold switches' NMOS halves (nfet_01v8_lvt) 1.26 um wide instead of 0.42,
so that they follow VFB near 0.9 V at 1.62 V and 0 C (a worktree, not kept): `signoff sim
signoff/tatsi.toml adaptor --corner ss_cold --samples 2` read divider_ratio 1.69-1.72 % (was
2.16-2.35 %), VFB low against ELEC / 3 by 0.4 % at 25 kOhm and 1.7 % at 95 kOhm, codes right;
but the divider bench then read divider_ratio_block -0.53 % at ss_cold (limit 0.5 %, was
-0.35 %): the wider gates add capacitance on VFB that does not follow the MIM corner. So the
switch is a part of it, not the whole: VFB reads low, as if Cbot grew with VFB at low VDD and
cold, which would also fit the input pairs' gates on the holds (PMOS whose channel forms once VFB
is far enough below their floating tail node). That is not traced; the row stays pending.
