# Crossings of the ranges (make crossings), once, outside CI

`make crossings` runs each block's shortest bench (iref, irefstep, ls, phase, comp, divider, out)
through crossings/crossings.toml, which adds four corners to the sign-off three: ss devices at
0 C with VDD 1.98 V (ss_cold_vddhi), ff at 70 C with VDD 1.62 V (ff_hot_vddlo), and the passives
against the transistors, ss with high res and cap (ss_rc_high, 1.62 V, 0 C) and ff with low
(ff_rc_low, 1.98 V, 70 C). Run of 2026-12-23 on commit "SO1 closes one edge before half 1"
(schematic leaves, tatsi_out extracted), logs in build/crossings/. The target ended with exit 2,
because two rows missed.

| bench | result at the four crossings |
|---|---|
| iref (32 codes, ranges, VDD off) | ran; no rows of its own; iref_overshoot (irefstep) 0 to 0.038 %, met |
| irefstep | settles in 2.9-3.4 us, no overshoot beyond 0.04 % |
| ls | ran at all four; delays 0.6-1.8 ns, static current below 0.7 nA |
| phase | every phase row met except **phase_ds_lead_max: 5.46 ns at ss_rc_high** (at most 5; 2.42-4.63 ns at the other three): the ST delay is an RC of res_high_po into MIM, both high there, and slow devices read it late. Listed, not mended: the lead's only job is that DS falls first (phase_ds_lead_min, 2.22 ns at ff_rc_low, met), and narrowing the spread needs a delay that tracks neither R, C nor the devices |
| comp | decide, kickback, ELEC at the strobe, gate load and static current met at three; **comp_decide has no value at ss_rc_high** (1e9 ns, the bench's "no decision" mark): the offset bisection at the 0.9 V tap ended 2.2 mV off (0.01-0.03 mV at the others), so the 1 mV step fell on the wrong side of the threshold. Not traced further; listed |
| divider | every row met: ratio -0.13..+0.14 %, VFB at ELEC 5 V at most 1.664 V, RST leakage at most 3.5 pA, 0 wrong codes |
| out | ran at all four (no rows in that configuration): 30.79-30.95 uA into 20 kOhm, bias lines at most 9.4 mV, Vsd of source 0.39-0.44 V and of cascode 0.90-1.08 V |

Both misses stay listed here; neither corner is a sign-off corner, and the rows hold at tt,
ss_cold and ff_hot.
