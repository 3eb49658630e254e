# Comparator hold switches: ELEC moved 10.6 mV at the sample

**Seen.** With both halves of the hold switches LVT (nfet_01v8_lvt 0.42/0.15, pfet_01v8_lvt
0.42/0.35, the fix of comp-hold-switch-dead-band.md), bench divider (`signoff sim
signoff/tatsi.toml divider --corner tt,ss_cold,ff_hot`): ELEC moved 10.57 mV at ff_hot and
9.79 mV at tt between the sample and the end of STRB, in the pulse with ELEC at 5.0 V; 1.5 to
4.9 mV at 0.6..3.0 V. Budget: 10 mV.

**Cause.** At VFB 1.67 V only the PMOS halves conduct, and when SMP falls each returns about half
its channel charge (0.42 x 0.35 um at about 1.3 V of overdrive, some 0.7 fC) to VFB. Once the
seven holds are off VFB, VFB is only the 0.22 pF trim and Ctop in series with ELEC's 0.2 pF, so
7 x 0.7 fC lifts VFB by about 11 mV, and ELEC, light, follows through Ctop almost one for one.
The strobe itself moves ELEC far less: the holds take the kick.

**Fix.** The PMOS half back to pfet_01v8 0.42/0.15, less than half the gate area; the NMOS half
stays LVT, which carries the switch up to about 1.1 V at 1.62 V and 0 C, where the standard PMOS
already conducts. Same bench afterwards: ELEC moved 3.77 / 3.42 / 4.34 mV (tt / ss_cold /
ff_hot), worst over all six pulses; bench comp at ss_cold keeps every decision right (decision
14.9 ns at 0.9 V).
