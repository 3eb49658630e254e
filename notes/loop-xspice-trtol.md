# Loop bench: XSPICE devices lowered the truncation-error tolerance of the whole macro

**Seen.** The first run of the loop bench (`signoff sim signoff/tatsi.toml loop --corner tt
--samples 0`: the whole macro with tatsi_vccsel in d_cosim, 71 us) had used 17.5 CPU minutes
without finishing, where the other whole-macro decks run at 4.5 to 6.4 s a simulated
microsecond. ngspice's log of a small d_cosim deck says "Reducing trtol to 1 for xspice 'A'
devices".

**Cause.** With any XSPICE 'A' device in the circuit ngspice lowers trtol from 7 to 1 for the
whole circuit, which cuts the step at every edge of every analog node.

**Fix.** tatsi/loop.py sets the control variable `xtrtol=7` before the run, so the macro runs
with the same time-step control as every other whole-macro deck; the run then took 8.9 CPU
minutes (user) for 71 us with the same codes and VSEL. The digital side keeps its own event
times through the bridges.
