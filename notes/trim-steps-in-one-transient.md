# Production trim: the search's steps in one running pulse carried the last code

**Seen.** To save simulated time the trim search was tried as one transient: each step altered the
trim sources, waited 0.8 us and took the mean over three whole periods (1.2 us). In the adaptor
bench at tt (`signoff sim signoff/tatsi.toml adaptor --corner tt --samples 2`, extracted output
stage) sample 1 read code 16 at 31.54 uA, code 8 at 30.01 uA, code 4 at 28.68 uA and then code 6
at 28.52 uA, below code 4; the search chose code 8, and the same code then gave 29.0-29.1 uA in
the eight pulses that followed, 3 % low.

**Cause.** After a code change the mirror's bias line (VBP, about 10 pF of MIM and the gates of
21 units of 20/4 um) settles through the diode's gm with a time constant near 0.8 us: 0.8 us of
settling left about a third of the step from code 16 to code 8 in the reading.

**Fix.** The search is back to one transient a step from power-up (window 2.4 to 4.4 us after
TRIG, one ngspice process for all steps). Settling in place for five time constants would cost
as much simulated time as a fresh start. The adaptor's eight loads stay in one transient (one
pulse a load, each from an idle ELEC and a reset divider), where no bias line changes.
