# TATSI: 30 uA neural stimulus driver, SKY130 hard macro

Reference manual. Every figure below names the run that made it and what it was simulated on:
**schematic** (the whole macro with every block on its xschem schematic and tatsi_out from its
drawn layout, parasitic capacitance extracted; signoff's word for these rows is "schematic"),
**extracted** (tatsi_out alone from its layout, `signoff/outstage.toml`), or **model**
(`tatsi/model.py`, parameters from block simulations at the corner). Nothing here was measured on
silicon.

## What it is

TATSI drives one implanted electrode of 20 to 100 kOhm with monophasic current pulses of 30 uA
(500 us pulses at 800 Hz, 40 % duty, in bursts of 0.5 s) for a seizure-control chip. Two cascoded
PMOS current sources take turns every 200 ns (2.5 MHz), each behind its own 10 pF MIM blocking
capacitor: while one source charges its capacitor into the electrode, the other capacitor is
shorted empty, so that no DC path reaches the tissue through a failed switch and the capacitor
never needs to hold a whole pulse (the high-frequency current-switching blocking-capacitor
technique of "Implantable stimulus driver with adaptive loading for epileptic seizure control",
section 2.2). Once a pulse a capacitive divider (1/3) and seven StrongARM comparators against a
resistor ladder sort the electrode voltage into eight 300 mV groups; a synthesised logic block,
tatsi_vccsel, turns the code into a 3-bit VCC select for the host's power unit, with
hysteresis. The amplitude is trimmed once in production (5 bits, 1 % steps).

| | |
|---|---|
| stimulus current | 30 uA pulse mean after trim, +/-5 % |
| electrode | 20 to 100 kOhm, with or without 1 uF in series |
| supplies | VDD 1.62 to 1.98 V (core); VCC 2.5 to 5.0 V (output, set per pulse by the host) |
| temperature | 0 to 70 C |
| process | SKY130 (sky130_fd_pr: g5v0d10v5 devices in the output stage, 1.8 V core devices, cap_mim_m3_1, res_high_po); tatsi_vccsel on sky130_fd_sc_hd |
| drawn core | tatsi_out, 218 x 234 um (Magic Tcl, `make layout`) |

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| VDD, VSS | 1.8 V | supply | core supply and ground (substrate) |
| VCC | 2.5-5.0 V | supply | output supply; the host sets 2.9 + 0.3 * VSEL V between pulses |
| CLK | VDD | in | 5 MHz clock; divided by 2 inside, so both half-periods are 200 ns |
| TRIG | VDD | in | high for each pulse; asynchronous, synchronised inside |
| RST_N | VDD | in | low: every source off, ELEC grounded, the logic reset (VSEL = 7) |
| TRIM[4:0] | VDD | in | production trim code, static; 16 is typical, one code is 1 % (-16 % to +15 %) |
| IREF | VDD | in | 1.0 uA from the host into a diode-connected nfet_01v8 |
| VREFL | VDD | in | 1.0 V ladder reference from the host |
| ELEC | VCC | out | electrode; 0.6 V (20 kOhm) to 3.0 V (100 kOhm) during a pulse, held at VSS between pulses |
| T[7:1] | VDD | out | comparator decisions, latched once a pulse: Tk = 1 where ELEC > 0.6 + 0.3 k V |
| EOP | VDD | out | one CLK period high after each pulse whose strobe fired |
| CODE[2:0], VSEL[2:0] | VDD | out | tatsi_vccsel: the last code (ones of T) and the VCC select |

## Operation

**Idle.** Sources off, output switches SO open, each capacitor shorted by its SD switch and its
bottom plate parked at VSS, the ELEC ground switch and the divider's reset switch closed.

**Pulse.** TRIG is synchronised by two flops (at most 400 ns). The divider's reset opens (DRST
falls), then the ELEC ground switch (IDLE falls), then half 1 starts on a whole period: the
driving half's SO closes before its series switch turns on, the leaving half's series switch
opens before its SO opens and its SD closes. The halves take turns at each rising CLK edge of
the divided clock (every 200 ns).

**Decision.** About 4.9 us after TRIG (4.1 us after the run starts) SMP opens the comparators'
hold switches at a mid-phase CLK edge, where no switch of tatsi_out moves; STRB follows 4 to 7 ns
later and the seven StrongARMs decide on the held divider output against the held ladder taps,
so their kick lands on equal hold capacitors and not on VFB, the taps or ELEC. T[7:1] is latched
until the next pulse's strobe. One strobe a pulse, never another.

**End.** TRIG falls: the running period completes; the series switches open, SO opens, ELEC is
grounded, then the divider's reset, SD and park close, then EOP rises for one CLK period (only
after a pulse whose STRB fired; a pulse shorter than its strobe gives no EOP).

**VCC select.** tatsi_vccsel takes EOP and T[7:1] at the falling CLK edge, 100 ns from either of
their edges (EOP moves 0.29 to 0.91 ns after the rising CLK edge, phase bench), counts the ones of
T into CODE and sets VSEL: up at once, to 7 where CODE >= VSEL + 3 (at VSEL v the electrode cannot
read above about v + 3 groups, so such a code is the compliance limit, not the load), else to
CODE; down one step after four pulses in a row with CODE below VSEL. A load increase therefore
costs one pulse at the old VCC, and a load decrease saves power after four pulses a step. Reset
sets VSEL = 7 (most compliance first).

**Power-up.** Either supply may come first; the level shifters wake "off" and the sources need
VDD for their bias, so no source conducts and no SO closes until VDD and RST_N are up.

### Timing (CLK 5 MHz, from TRIG's rise; schematic, `signoff sim signoff/tatsi.toml phase`, tt unless named)

| event | time |
|---|---|
| DRST falls (divider released) | 0.37 us |
| IDLE falls (ELEC ground switch opens), then half 1 starts | 0.77 us, on a whole period |
| SMP falls (holds open), STRB rises | 4.87 us (4.10 us after the run starts); STRB 4.5-6.2 ns after SMP (three corners) |
| handovers | every 200 ns; DS leads ST by 3.0-4.2 ns and lags it by 9.3-13.5 ns (three corners) |
| EOP | one CLK period high, 0.97 us after TRIG falls |
| CLK rise to EOP | 0.29 to 0.91 ns (three corners) |

## Characteristics

<!-- generated by python3 -m tatsi.datasheet: from here -->
(not generated yet)
<!-- generated by python3 -m tatsi.datasheet: to here -->

## Production trim

At 27 C, VDD 1.8 V, into 50 kOhm, the tester measures the pulse-mean current at code 16, predicts
the code from the design's 1 % steps, and walks to the nearer code of the two that bracket 30 uA
(tatsi/trim.py; two or three measurements). `make trim` ran it on ngspice for 50 mismatch samples
(tt, seeds 1-50, commit 4c7273a; schematic, tatsi_out extracted): code 16 gave 29.49 to 32.35 uA
(mean 30.89, sigma 0.56 uA, 2 us window of the search), the codes found were 8 to 18, and the
trimmed current over the 20 us window was 29.83 to 30.12 uA (mean 29.97, sigma 0.084 uA); no
sample failed and none was outside +/-5 %. Each sample is in doc/trim_production.csv.

## Model

tatsi/model.py carries the pulse-mean current from the trim code (84 fixed units and binary legs
of 1 to 16), its drift with temperature and VDD, the source's output resistance and knee
(headroom), the droop of a blocking capacitor over a turn (T / (2 Ck r_o)), the charge of a
handover, the divider's and the hold capacitors' kT/C, the comparator noise (an estimate: .noise
of the held inputs while they track, with the ladder's resistors, root-summed with kT/C; ngspice
has no periodic noise analysis, and the StrongARM's own noise while it decides is not in it), the
0.5 s burst pulse by pulse with the series capacitor's build-up and its decay through the ELEC
ground switch, the adaptor code at each strobe, and the trim yield over mismatch dice. Its
bench (`python3 -m tatsi.modelbench`) takes every parameter from block simulations at the corner
and compares the model with a whole-macro run of its own at code 16 into 50 kOhm; its figures are
the rows model_agreement, model_trimmed_error, model_untrimmed_error and model_trim_yield in the
table above.

## Plots

The electrode current and both capacitor voltages, at typical into 50 kOhm (`make`, tatsi_out
extracted, the rest schematic):

![drive at typical](drive_typical.png)

The adaptor's code against load at each corner and mismatch sample, after the production trim
(adaptor bench of the CI run named above the table; schematic, tatsi_out extracted):

![adaptor codes](adaptor_codes.png)

The production trim on 50 mismatch samples (`make trim`, tt, 27 C, 1.8 V, 50 kOhm; schematic,
tatsi_out extracted; each sample's code and current in [trim_production.csv](trim_production.csv)):

![trim histogram](trim_histogram.png)

The 0.5 s burst (400 pulses) into 20 and 100 kOhm with 1 uF in series, from the model with its
parameters from the block runs of the model bench at tt (CI run named above the table): the
series capacitor's voltage at each pulse's start and the pulse-mean current. At 100 kOhm the
build-up takes the source out of compliance within the burst (Known limits).

![burst from the model](burst_model.png)

The drawn output stage (`make layout`):

![tatsi_out layout](tatsi_out_layout.png)

## Known limits

- Monophasic pulses into a series capacitance leave charge that only the ELEC ground switch and
  the electrode's own resistance remove between pulses; the model's burst shows the build-up.
  The biphasic mode (later work) removes it.
- A load increase costs one pulse at the old VCC (F10 in doc/design_review.rst).
- Comparator noise is an estimate from a .noise run (ngspice has no periodic noise analysis).
