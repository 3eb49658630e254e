# First pulse after power-up: no current, then a 45 % overshoot

**Seen.** The drive benches start from an operating point with the bias settled, and no case of
the startup bench fired a pulse with both supplies up, so no row saw the first pulse after
power-up. Startup bench cases 4-6 (supplies together, VCC first, VDD first, each ramped in 1 us,
the later one 3 us after the first, 50 kOhm, code 16, RST_N released as VDD arrives) with TRIG
2 us after the later supply (`signoff sim signoff/tatsi.toml startup --corner tt,ss_cold,ff_hot
--at scase=4,5,6`, schematic, tatsi_out extracted): the 200 ns turns from 2 us after TRIG run
from -0.18 to 44.7 uA at tt, -0.03 to 45.7 uA at ss_cold and -0.16 to 42.1 uA at ff_hot, and the
pulse mean over 4-24 us after TRIG is 25.2-26.2 uA with the supplies together or VCC first, and
29.8-30.7 uA with VDD first, where the reference is already flowing when VCC rises.

**Cause.** The bias lines start from nothing. IOUT and IBC rise with VCC on their 10 pF MIM
capacitors, and come down by a source-gate voltage only on the 3 and 2 uA that tatsi_iref draws
once VDD and the 1 uA reference are up. With the supplies together at tt, IOUT is 1.16 V and IBC
1.59 V above their final values 3 us after the supplies are up, 0.57 and 1.14 V at 7 us, IOUT
undershoots by about 0.1 V at 11 us, and IBC is within 76 mV at 15 us and 12 mV at 19 us. While
IBC is high the cascodes are off (no current); as IOUT undershoots the sources overshoot.

**Fix.** No circuit change. The datasheet states a wait of 20 us from the later of VDD and VCC to
the first TRIG, and rows `first_pulse` and `first_pulse_turns` (startup bench, cases 4-6 at every
corner) hold the first pulse to 28.5-31.5 uA and every turn from 2 us after TRIG to 10 % of its
mean. With that wait, in the run above and again in the clean-clone CI of e95a64e: pulse mean
30.80-31.11 uA, worst turn 0.68-1.17 % off. The stretch rows `early_pulse*` keep the 2 us case at
tt on record. At ff_hot the VCC-first case stops in ngspice at 94 ns ("timestep too small", as
startup_charge case 1, notes/startup-ff-hot-timestep.md), so both rows stay pending there.
