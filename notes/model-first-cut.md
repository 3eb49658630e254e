# Model bench, first cut: a diverging headroom loop, slow dice, a comparator without a noise point

**Seen.** First whole run of `python3 -m tatsi.modelbench` at tt (the corner's header and
netlist, outside signoff): 6 min 42 s of CPU, of which 3 min 34 s went to the 24 mismatch copies
of tatsi_iref into tatsi_out at all 32 codes (one operating point of 24 extracted output stages
takes about 6.6 s). The burst at 100 kOhm + 1 uF ended with the series capacitor at 1.35 V and no
pulse out of compliance, where the capacitor's build-up (2 V at the fixed point, about 1.9 V after
400 pulses) leaves ELEC above 4.8 V and the source below its measured headroom range.

**Cause.** The pulse's headroom was found by repeating h = VCC - R I(h). Below the knee I(h)
falls with h, and at 100 kOhm R dI/dh is about 3: the repetition oscillates and stops anywhere.
The dice spent 26 of their 32 operating points on codes that are sums of the legs already
simulated.

**Fix.** The headroom is the root of h = VCC - V_cs - R_eff I(h) (scipy's brentq between 0 and
VCC; I(h) rises with h, so the root is single), in the burst and at the bench's fixed VCC. The
dice take codes 0, 1, 2, 4, 8 and 16 and build the other codes as the fixed leg plus the set
legs (tatsi_iref's legs sit at one Vds, so they add).

**Comparator noise.** tatsi_sacomp's StrongARM has no DC point of its decision: with STRB high
and equal inputs the operating point is the latch's metastable point, where the input pair sits
in triode (X1 and X2 within 15 mV of the tail) and the gain from the inputs to O1 - O2 is 0.016;
with the tail held half on the gain is 0.02. A .noise there refers the noise through that gain
and gives 18-32 mV. The bench's figure `comp_noise_uv_est` is therefore an estimate from what
.noise can see: the differential noise on the comparator's two hold capacitors while they track
(.noise of v(HP, HN) in the adaptor, with the ladder's res_high_po resistors and the hold
switches making noise), root-summed with sqrt(kT/C) of the divider node when RST opens. The
StrongARM's own noise during its decision is not in it.
