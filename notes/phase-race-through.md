# tatsi_phase: P1 raced through both latches at ff_hot

**Seen.** Adaptor bench at ff_hot (`signoff sim signoff/tatsi.toml adaptor --corner ff_hot
--samples 2`, whole macro with mismatch): in sample 2 no strobe came in the first pulse, and in
sample 1 the fourth pulse had none; in the clean-clone CI run of the same design four of the six
ff_hot samples stopped so, and one read 36 uA. A by-hand rerun of sample 2's first pulse showed
P1 rising at a falling CLK edge (2.5 us) instead of the next rising one, with P2 still high:
P1 and P2 then stayed high together, ST1 and ST2 both on, and the sequence never left that state.
The phase bench, which has no mismatch, had passed at ff_hot.

**Cause, first reading.** The state flops are a master TG, an inverter and a slave TG; CK is CKB
through one more inverter, so at each edge both TGs are on for one inverter delay, and a short
path from D to the slave node could race through. The master's inverter in each state flop (U1,
U2, P1, P2) was made 0.6 um long, four times slower, which costs nothing (it has half a period).

**It was not enough.** The next clean-clone CI run (commit 418a9e6) still had tt mismatch samples
whose trim steps read 25.5, 32.8, 31.7, 26.0 uA for codes 16, 24, 20, 18 and whose trimmed
current read 0.29 or 35 uA, and four wrong codes in an ff_hot sample. The same samples rerun with
`chgtol=1e-16` (`signoff sim ... trim --corner tt --samples 10`, `adaptor --corner ff_hot
--samples 3`) gave none of it. So the failures were at least partly numerical, as in
notes/phase-charge-tolerance.md: with the default charge tolerance the solver lets a latch's
small node move too far in one step when mismatch is drawn. The phase bench, with no mismatch,
had not shown it at any corner. Whether a physical race was there too was not separated.

**Fix.** `chgtol=1e-16` is back for every simulation ([spice] options in signoff/tatsi.toml); the
slower master inverters stay.
