# Output stage: VBP and VCASC kicked past 10 mV after the mirror units grew to 20/4

**Seen.** With W and L of every mirror and cascode unit doubled (20/4 and 20/2 um) and the
first-cut MIM (2 units of 28.7 um, 3.3 pF, on each line), the extracted tatsi_out on the `out`
bench (`signoff run signoff/outstage.toml`, ELEC loaded only by rload) printed bias_mv 22-35 mV at
tt, ss_cold and ff_hot (limit 10 mV, R1). VCASC rose about 20 mV at each handover, VBP fell
about 15 mV. Runs of the same extracted deck by hand at tt, 100 kOhm, with ELEC loaded by the
divider's MIM:

| change | VCASC, 12-24 us | VBP, 12-24 us |
|---|---|---|
| cascode 20/2, 3.3 pF each | +20.1 / -9.7 mV | +2.8 / -15.2 mV |
| cascode 20/2, +3.3 pF each | +12.0 / -5.7 mV | +1.9 / -10.3 mV |
| cascode 10/1, 3.3 pF each | +10.9 / -4.6 mV | +2.8 / -14.9 mV |
| cascode 10/1, +3.3 pF each | +6.2 / -2.5 mV | +1.9 / -10.1 mV |

Narrowing the series switches to 5 um (20/2 cascode, 3.3 pF) lowered VCASC's figure only from
24.9 to 22.3 mV (4-24 us window).

**Cause.** VCASC sees the jump of Ak when SOk closes and the rise of Qk when the series
switch closes, through the cascode's Cgd and Cgs. The 20/2 cascode doubled both, and the
cascode is not a matching device. VBP sees the source drains P1 and P2 through Cgd. These do not
cancel at a handover, because P of the arriving half falls faster than P of the leaving half rises.

**Fix.** Cascode units back to 10/1 (same Vds for every mirror unit, as before). MIM is now 10 pF
on VBP (3 x 2 units) and 6.7 pF on VCASC (2 x 2 units), in a row above the mirror. Extracted,
`out` bench with the divider load (`signoff run signoff/outstage.toml`): VBP moves at most 8.8 mV
at every corner. VCASC moves 5.9-6.8 mV at 20 kOhm but 10.3-11.8 mV at 100 kOhm (tt 10.9, ss_cold
10.3, ff_hot 11.8).

**Still open at 100 kOhm.** The first pulses push charge into VCASC: its mean rises about 19 mV
above the idle value, then falls back through the 2 uA diode MB with a time constant of about
1.4 us. At the window start (3 us after the first turn) about 4 mV of that is left, on top of a
steady kick of about 6.3 mV. Adding MIM slows that recovery, and taking MIM away raises the
kick. What is left: a stiffer VCASC, meaning more than 2 uA in IBC (tatsi_iref, not this
block), or a shorter ramp of VCASC at pulse start. In the whole macro, with the extracted stage and
tatsi_phase still on the old timing, one run at each load read bias_excursion 7.61 mV at 20 kOhm
and 9.92 mV at 100 kOhm (`signoff sim signoff/tatsi.toml drive --corner tt --samples 0 --at
rload=20e3 --at cseries_uf=0`, and the same with rload=100e3). The slow and fast corners were not run.
