# Startup bench: ngspice gives up at ff_hot

**Seen.** Row `startup_charge` (bench startup, three macros: VCC first, VDD first, RST_N held
low with a trigger) has no value at ff_hot: ngspice stops with "timestep too small" in case c,
at 68 ns with both supplies stepped at time 0 (trouble at the sense source of ELEC), and at 140 ns
after the supplies were given a 2 us ramp (trouble at the VCC source). tt and ss_cold run:
0.93 pC and 0.97 pC, the VCC-first case being the largest, against 1 pC.

Before that, case b (VDD first) stopped at 3 us at tt: the bench's ideal 1 uA reference drove the
IREF node while the cascode above the reference diode was still off. The bench's reference now
rises with VDD and is clamped a diode above it, as a host's bias generator would be.

**Cause.** Not found yet for ff_hot; the failure is in the solver during the supply ramp, not a
figure of the circuit.

**Fix.** Open; the row stays pending. Candidates: start case c from a converged operating point
with the supplies up (no ramp in that case), or give the ramp a rounded start.
