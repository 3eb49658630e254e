# Startup bench: ngspice gives up at ff_hot

**Seen.** Row `startup_charge` had no value at ff_hot: ngspice stopped with "timestep too small".
With the three power-up cases in one deck (three macros) it stopped at 68 ns (supplies stepped) or
140 ns (supplies ramped over 2 us), blaming case c's VCC source. tt (0.93 pC) and ss_cold
(0.97 pC) ran.

**Split.** The bench now runs one case a deck (`at = {scase = [1, 2, 3]}`): at ff_hot, case 2 (VDD
first, 0.086 pC) and case 3 (reset held low, 0.40 pC) run through; case 1 (VCC ramping, VDD still
0 V) still stops at 124-129 ns, VCC at about 0.13 V (`signoff sim signoff/tatsi.toml startup
--corner ff_hot`, schematic, before the phase and comparator rework).

**Tried on case 1** (2 us scratch copies of the generated deck, plain ngspice with signoff's
start-up file): the TRIM4 input tied to VDD through 1 kOhm instead of a fixed 1.98 V source (kept:
a host's trim pin cannot sit above its unpowered VDD); 1 or 100 Ohm and 1 nF on the supplies;
`gmin=1e-11`; `rshunt=1e12` (moves the stop to 504 ns); `abstol=1e-10`; the sparse solver instead
of KLU; the default chgtol: every one still stops between 124 and 504 ns. Gear integration and
`rshunt=1e10` ran for more than 200 s on 2 us without finishing. Leaving tatsi_out or tatsi_iref
out of the macro lets the run finish; leaving out the comparators, the level shifters, the divider
and ladder does not. So the trouble sits in the mirror path between the two (IOUT, VBP, VCASC)
while VCC is a fraction of a volt and VDD is 0: every device there is in deep subthreshold at
70 C.

**Fix.** Open: the row stays pending at ff_hot for case 1 until the mirror path converges there.

**Seen in the clean-clone CI of 99aa060.** The startup decks gave: case 1 (VCC first) 1.50 pC at
tt and 1.51 pC at ss_cold, against the 1 pC of R4; case 2 0.051-0.055 pC; case 3 0.71 pC (tt)
and 0.88 pC (ss_cold); at ff_hot case 2 0.051 pC, and cases 1 and 3 stopped with "timestep too
small" (case 3 at 1 ns, the first time it stopped there). The tt case 1 deck rerun by hand with
ngspice's default charge tolerance gave 1.503 pC, so the tight tolerance is not the cause. The
values of the earlier CI runs were not read at the time: signoff reported the row as not
measured (a run without a value), and the results table left the row out, so the 0.93 and
0.97 pC above, from before the phase and comparator rework, were the last case 1 values read.
Which path carries the 1.5 pC while VDD is still 0 (the level shifters' pairs at VCC, the
sources' nodes coupled through the 10 pF capacitors, or the ELEC ground switch, open with IDLE
at 0 V) is not traced; the row stays pending as missed and not measured.

**Trace of case 1 at tt** (the CI's deck rerun by hand with ELEC's current, the supplies, IDLE and
the level shifters' outputs saved): while VCC ramps from 1 to 5 V over 4 us with VDD at 0, the
electrode takes a steady 0.27-0.30 uA (ELEC 5.4-6.0 mV on 20 kOhm), which stops when the ramp
stops (21 pA at 6 us): 1.44 pC of the 1.50 pC come from the ramp, 0.05 pC from VDD's. A current
that follows dVCC/dt (1.25 V/us) is a capacitance of about 0.23 pF from nodes that follow VCC to
ELEC, with the ELEC ground switch off (IDLE at 0.3-0.41 V, VDD at 0). VBP and VCASC follow VCC.
The shifters wake with OUT low, which for DS is a driving half's state: from VCC at about 1.1 V,
DS1H and DS2H sit at 0 V and DS1HB and DS2HB at VCC, so both SO switches are closed and both SD
switches open onto B1 and B2, while ST1H is at 0 V and ST1HB at VCC, so the series switches are
open (a rerun of this deck with those nodes saved: 1.45 pC by the ramp's end, 1.50 pC in all, a
peak of 8.6 uA at VCC 1.06 V). The charge is then about 0.23 pF x 5 V whatever the ramp's speed.
Which capacitance behind the closed SO switches carries it (the capacitors' bottom plates, the SO
and SD drains in their wells, the extracted wiring) is not separated; a ground switch for ELEC
that is on while VDD is absent would take it. Not changed in this round.
