# Comparator: the latch on the StrongARM's outputs made each decision lean to the last

**Seen.** Adaptor bench at tt, mismatch sample 1 (`signoff sim signoff/tatsi.toml adaptor --corner
tt --samples 2`, whole macro, extracted output stage): at 35 kOhm the comparator on the 0.3 V tap
decided 0 with its held inputs 47 mV the right way (HP 0.347 V, HN 0.300 V at the strobe). A
scratch run of the same sample with the 35 kOhm pulse first decided 1; after a 25 kOhm pulse
(decision 0) it decided 0 again.

**Cause, as read then.** The SR latch's two NOR gates sat directly on O1 and O2. A NOR2's input capacitance
depends on its other input and its output (the series PMOS node is charged or floating), so
the regenerating pair saw unequal loads set by the last decision, and at the 0.3 V tap, where
the pair's gain is low, that outweighed 47 mV.

**Fix.** O1 and O2 each drive one inverter, whatever Q holds, and the inverters drive a NAND SR
latch (four transistors more a comparator).

**Then.** With kit inverters the decisions at ff_hot still leaned, now away from the last one,
while O1 and O2 both hovered near 0.6 V, close to a kit inverter's threshold at 1.98 V. The
inverters are now sized with their threshold near VDD (pfet_01v8 2/0.15 up, nfet_01v8 0.42/2
down), so they do not move until the pair has decided; the decision time at 1 mV at ss_cold grew
from 14.9 to 19.9 ns (comp bench, limit 20 ns). What remained at ff_hot came from the adaptor
bench's close decisions (notes/adaptor-loads-one-transient.md).

These runs had ngspice's default charge tolerance, which later proved to flip latches in this
macro under mismatch (notes/phase-race-through.md); how much of the lean was that was not
separated. The inverters stay: they make the O1/O2 load independent of Q in any case.
