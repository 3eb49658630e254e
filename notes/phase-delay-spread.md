# tatsi_phase: the ST delay spread too far over the corners (long-channel inverters)

**Seen.** With ST delayed by two inverters with slow pull-ups (hvt pfets 0.42/3.2 um), the lead from
DSk falling to ST moving (limit 2-5 ns) came out 2.8-4.3 ns at tt, 4.8-7.7 ns at ss_cold and 1.9-2.9 ns at
ff_hot (`signoff sim signoff/tatsi.toml phase --corner tt,ss_cold,ff_hot`, schematic, default charge
tolerance). Rising and falling ST differed by 1.3 ns, and the slow ramp made ST's own edge 1.4-2.0 ns
at ss_cold.

**Cause.** A long hvt pfet's current goes with (VDD - |Vt|)^1.5: 0.9 V at ss, 1.62 V, 0 C against 1.5 V
at ff, 1.98 V, 70 C, a ratio near 2.7 where the window allows 2.5. The two edges went through
different devices.

**Fix.** ST now follows P through res_high_po (0.35 x 66 um, about 62 kOhm) into a 5 x 5 um
cap_mim_m3_1 (50 fF), read by an inverter with its threshold near VDD/2, then the NOR output stage.
Both edges cross the same RC; R and C are low at ss_cold and high at ff_hot, against the
transistors, so the lead spreads 2.25-4.34 ns over the three corners and both crossings (second run of
the bench, `_fine` figures; notes/phase-redesign.md). The DS lag (30 kOhm, 25 fF) and the SMP-to-STRB delay (103 kOhm, 50 fF)
use the same structure.
