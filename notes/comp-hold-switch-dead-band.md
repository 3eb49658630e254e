# Comparator hold switches: dead band at ss_cold

**Seen.** First draw of the track-and-hold tatsi_sacomp, bench comp at ss_cold (1.62 V, 0 C),
no mismatch (`signoff sim signoff/tatsi.toml comp --corner ss_cold`): offset -26.7 mV at the
0.6 V tap where tt and ff_hot read below 0.3 mV; Q wrong after the +1 mV decision at 0.6 V
and after the -1 mV decision at 0.9 V; the reset-state "gate" capacitance read 157 fF against
30 fF at tt.

**Cause.** The transmission gates were nfet_01v8 and pfet_01v8 0.42/0.15. At 1.62 V and 0 C,
with the slow process, the NMOS half stops conducting near 0.8 V (threshold plus body effect)
and the PMOS half only starts near 0.7 V (its well at VDD raises its threshold too): between
about 0.6 and 1.0 V the switch is in subthreshold, and HP and HN do not follow INP and INN in
the microsecond the bench gives them. The hold then keeps an older input.

**Fix.** Both halves LVT: nfet_01v8_lvt 0.42/0.15 and pfet_01v8_lvt 0.42/0.35 (its least
length). Same bench and corner afterwards: offsets 0.013, -0.024, 0.002 mV at 0.3, 0.6,
0.9 V, every Q right, decision 14.2 ns, differential kickback 0.52 mV. The switches' off
leakage only has to hold HP and HN for the 20 ns of a decision.
