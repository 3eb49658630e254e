# tatsi_phase: STRB every 100 ns (two labels, one net)

**Seen.** In the same first run STRB and SMP toggled at every CLK edge from 0.3 us, in reset too.

**Cause.** The flag latch's storage node was labelled `fm` and its output `FM`. SPICE folds case, so
the two were one net: the latch's input TG drove its own output, and FM followed the clock.

**Fix.** The node is `fmn` (and the slave's `fsn`); xschem/gen_tatsi_phase.py now stops with an error
when two of its nets differ only in case.
