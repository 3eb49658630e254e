# tatsi_phase: synchroniser latch stuck at 1 (ratioed keepers)

**Seen.** First run of the static synchroniser (`signoff sim signoff/tatsi.toml phase --corner tt`, since
replaced): S1 sat at 1 from time 0 while TRIG was 0, so T rose at the first edge after reset and the
sequence ran with no trigger. The slave node read 0.71 V with CLK high, its inverter's output 1.46 V.

**Cause.** Each latch was a TG into an inverter with an always-on keeper of 0.42/1 um. Passing a 1, the
TG's hvt pfet (0.42/0.15) and the weak top of its nfet fought the keeper's nfet, which is about three
times stronger per square than an hvt pfet: the ratio was near 2, not the 5 or more a jam latch needs,
and the node stopped mid-rail. Longer keepers would fix tt but load every latch output and still rest
on a ratio at ss_cold and ff_hot.

**Fix.** A closed latch is now a loop through a second TG on the opposite phase (TG, inverter,
inverter, TG: 8 transistors): nothing fights the writing TG, and a node left mid-rail at the sampling
edge regenerates in the cross-coupled pair. Same structure for the strobe flag F.
