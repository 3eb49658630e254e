# tatsi_phase: P1 raced through both latches at ff_hot

**Seen.** Adaptor bench at ff_hot (`signoff sim signoff/tatsi.toml adaptor --corner ff_hot
--samples 2`, whole macro with mismatch): in sample 2 no strobe came in the first pulse, and in
sample 1 the fourth pulse had none; in the clean-clone CI run of the same design four of the six
ff_hot samples stopped so, and one read 36 uA. A by-hand rerun of sample 2's first pulse showed
P1 rising at a falling CLK edge (2.5 us) instead of the next rising one, with P2 still high:
P1 and P2 then stayed high together, ST1 and ST2 both on, and the sequence never left that state.
The phase bench, which has no mismatch, had passed at ff_hot.

**Cause.** The state flops are a master TG, an inverter and a slave TG. CK is CKB through one more
inverter, so at each edge both TGs are on for one inverter delay; at ff_hot, with the sample's
mismatch, the path from D through the master TG, the 0.15 um inverter and the slave TG was
shorter than that overlap, and the next state reached Q half a period early.

**Fix.** The master's inverter in each state flop (U1, U2, P1, P2) is now 0.6 um long, about four
times slower than the overlap at ff_hot; it has the whole half period to settle, so nothing else
moves.
