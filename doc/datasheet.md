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
| CODE[2:0], VSEL[2:0] | VDD | out | of tatsi_vccsel, the synthesised block beside the analog macro (clk = CLK, rst_n = RST_N, eop = EOP, therm = T[7:1]): the last code (ones of T) and the VCC select |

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

**Power-up.** Either supply may come first. While VCC is up and VDD is not, the DS level
shifters hold both SO switches closed and the ELEC ground switch is off, so about 1.5 pC reaches
the electrode while VCC rises (startup bench, VCC first over 5 us: 1.50 pC at tt and 1.51 pC at
ss_cold, schematic, CI of e95a64e; the ff_hot case does not finish in ngspice). No source
conducts until VDD and RST_N are up.

The first TRIG must come at least 20 us after the later of VDD and VCC is up. The output stage's
bias lines IOUT and IBC rise with VCC on their 10 pF capacitors and settle on the reference only
once VDD and IREF are up, which takes some 15 to 20 us. With a 20 us wait the first pulse's mean
is 30.80 to 31.11 uA and every 200 ns turn from 2 us after TRIG is within 1.2 % of it, with the
supplies together, VCC first or VDD first, each ramped in 1 us (startup bench, rows first_pulse
and first_pulse_turns, schematic, CI of e95a64e; at ff_hot the VCC-first case does not finish in
ngspice). A pulse triggered sooner can deliver no current at first and then an overshoot of about
45 %. With TRIG 2 us after power-up at tt, the turns run from -0.18 to 44.6 uA (stretch rows
early_pulse_turn_min and early_pulse_turn_max).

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
Rows of the clean-clone CI of a955783 (`signoff run signoff/tatsi.toml` and `signoff run signoff/outstage.toml`); values are the least and greatest over the row's loads and samples. 3 sigma: mean +/- 3 standard deviations of the samples at tt, where the row draws samples. schematic: the whole macro, tatsi_out extracted and the rest on their schematics; extracted: tatsi_out alone from its layout; model: tatsi/model.py (for the code-16 rows, its pulse mean into 20 and 100 kOhm over the three corners). The logic's rows are on its RTL and routed gates. A row with no value in the run is left out.

| row | limit | typical (tt) | ss_cold | ff_hot | 3 sigma (tt) | schematic | extracted | model | status |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | 28.5..31.5 uA | 30.86..30.89 | - | - | - | 30.86..30.89 | - | 30.75..31.22 | pass |
| function_corners | 28.5..31.5 uA | 30.86..30.89 | 30.75..30.79 | 31.02..31.06 | - | 30.75..31.06 | - | 30.75..31.22 | pass |
| imean_typical_code | 28.5..31.5 uA | 30.88..30.89 | 30.75..30.78 | 31.02..31.07 | - | 30.75..31.07 | - | 30.75..31.22 | pass |
| imean_trimmed | 28.5..31.5 uA | 29.87..30.1 | - | - | 29.73..30.17 | 29.87..30.1 | - | - | pass |
| half_period | <= 10 % | 0.5326..0.6278 | 0.3418..0.7859 | 0.391..0.7349 | - | 0.3418..0.7859 | - | - | pass |
| headroom | <= 5 % | - | 0.07627..0.1689 | - | - | 0.07627..0.1689 | - | - | pass |
| settling | <= 10 % | 0.2353..0.4063 | 0.3859..0.5248 | 0.3486..0.8546 | - | 0.2353..0.8546 | - | - | pass |
| adaptor | 0 | 0 | 0 | 0 | 0..0 | 0 | - | - | pass |
| offstate_leakage | <= 50 nA | - | - | 0.0001843..0.0009055 | - | 0.0001843..0.0009055 | - | - | pass |
| overhead_power | <= 220 uW | 127 | - | - | - | 127 | - | - | pass |
| untrimmed_3sigma | 27..33 uA | 28.87..32.69 | - | - | - | 28.87..32.69 | - | - | ? (stretch) |
| model_agreement | <= 2 % | 0.2357 | 0.1424 | 0.2149 | - | - | - | 0.1424..0.2357 | pass |
| model_trimmed_error | <= 5 % | 2.208 | 1.803 | 3.104 | - | - | - | 1.803..3.104 | pass |
| model_untrimmed_error | reported | 6.143 | 5.843 | 6.626 | - | - | - | 5.843..6.626 | ? (stretch) |
| model_trim_yield | reported | 100 | 100 | 100 | - | - | - | 100 | ? (stretch) |
| logic_bench | 0 | 0 | - | - | - | - | - | - | pass |
| logic_reset | 0 | 0 | - | - | - | - | - | - | pass |
| flow_setup | >= 0 ns | 56.58 | - | - | - | - | - | - | pass |
| flow_hold | >= 0 ns | 0.1337 | - | - | - | - | - | - | pass |
| flow_violations | 0 | 0 | - | - | - | - | - | - | pass |
| bias_excursion | <= 10 mV | 8.121..9.255 | 7.954..8.836 | 8.295..9.605 | - | 7.954..9.605 | - | - | pass |
| cap_residual | <= 10 mV | 5.341..7.579 | 6.266..8.597 | 5.035..6.668 | - | 5.035..8.597 | - | - | pass |
| imean_vcc5_typical_code | 28.5..31.5 uA | 30.93 | 30.78 | 31.14 | - | 30.78..31.14 | - | - | pass |
| early_pulse | reported | 25.54 | - | - | - | 25.54 | - | - | ? (stretch) |
| early_pulse_turn_min | reported | -0.1762 | - | - | - | -0.1762 | - | - | ? (stretch) |
| early_pulse_turn_max | reported | 44.59 | - | - | - | 44.59 | - | - | ? (stretch) |
| open_vfb_high | <= 1.98 V | 1.697..1.697 | 1.692..1.692 | 1.7..1.7 | - | 1.692..1.7 | - | - | pass |
| open_vfb_low | >= 0 V | -0.04326..-0.04326 | -0.05027..-0.05027 | -0.03718..-0.03718 | - | -0.05027..-0.03718 | - | - | fail |
| open_code | 7 | 7 | 7 | 7 | - | 7 | - | - | pass |
| series_idle | <= 0.05 V | 0.009512 | 0.01122 | 0.00901 | - | 0.00901..0.01122 | - | - | pass |
| series_code | 0 | 0 | 0 | 0 | - | 0 | - | - | pass |
| iref_overshoot | <= 10 % | 0 | 0 | 0.03193 | - | 0..0.03193 | - | - | pass |
| imean_trimmed_vcc5 | 28.5..31.5 uA | 29.91..30.11 | - | - | 29.76..30.21 | 29.91..30.11 | - | - | pass |
| trimmed_error | <= 2.1 % | 0.216..0.4417 | - | - | 0.1074..0.5415 | 0.216..0.4417 | - | - | pass |
| adaptor_margin | >= 22.8 mV | 39.62..43.26 | 36.54..41.67 | 36.61..43.26 | 37.39..44.85 | 36.54..43.26 | - | - | pass |
| trimmed_corners | <= 5 % | 0.2028..0.6181 | 0.2248..0.7971 | 0.2361..0.8483 | -0.0202..0.854 | 0.2028..0.8483 | - | - | pass |
| divider_ratio | <= 0.5 % | 0.1355..0.1525 | 2.118..2.313 | 0.1926..0.2146 | 0.1242..0.165 | 0.1355..2.313 | - | - | fail |
| phase_strobe_count | 1 | 1 | 1 | 1 | - | 1 | - | - | pass |
| phase_strobe_time | 4.05..4.15 us | 4.101 | 4.102 | 4.103 | - | 4.101..4.103 | - | - | pass |
| phase_smp_to_strobe | 2..10 ns | 4.837 | 4.488 | 6.245 | - | 4.488..6.245 | - | - | pass |
| phase_strobe_quiet | >= 20 ns | 86.15 | 86.63 | 81.59 | - | 81.59..86.63 | - | - | pass |
| phase_ds_lead_min | >= 2 ns | 2.982 | 2.876 | 3.764 | - | 2.876..3.764 | - | - | pass |
| phase_ds_lead_max | <= 5 ns | 3.44 | 3.356 | 4.209 | - | 3.356..4.209 | - | - | pass |
| phase_ds_lag_min | >= 5 ns | 10.35 | 9.325 | 13.3 | - | 9.325..13.3 | - | - | pass |
| phase_ds_lag_max | <= 20 ns | 10.52 | 9.45 | 13.46 | - | 9.45..13.46 | - | - | pass |
| phase_eop_after_strobe | 1 | 1 | 1 | 1 | - | 1 | - | - | pass |
| phase_eop_short_pulse | 0 | 0 | 0 | 0 | - | 0 | - | - | pass |
| phase_reset | 0 | 0 | 0 | 0 | - | 0 | - | - | pass |
| phase_edge | <= 1 ns | 0.5038 | 0.7966 | 0.5216 | - | 0.5038..0.7966 | - | - | pass |
| phase_vdd_power | <= 15 uW | 5.022 | 3.406 | 11.22 | - | 3.406..11.22 | - | - | pass |
| comp_offset_0p9 | -12..12 mV | - | - | - | - | -9.037..8.33 | - | - | pass |
| comp_offset_0p6 | -12..12 mV | - | - | - | - | -11.82..9.522 | - | - | pass |
| comp_offset_0p3 | -12..12 mV | - | - | - | - | -9.391..18.23 | - | - | fail |
| comp_decide | <= 20 ns | 6.704 | 19.89 | 5.004 | - | 5.004..19.89 | - | - | pass |
| comp_kickback | <= 2 mV | 0.8736 | 0.7502 | 0.9092 | - | 0.7502..0.9092 | - | - | pass |
| comp_elec_strobe | <= 10 mV | 4.278 | 3.661 | 4.499 | - | 3.661..4.499 | - | - | pass |
| comp_gates_on_vfb | <= 85 fF | 29.49 | 31.4 | 27.56 | - | 27.56..31.4 | - | - | pass |
| comp_static_current | <= 5 nA | 0.265 | 0.2769 | 0.3477 | - | 0.265..0.3477 | - | - | pass |
| divider_ratio_block | -0.5..0.5 % | 0.07574 | -0.3466 | 0.2368 | - | -0.3466..0.2368 | - | - | pass |
| divider_vfb_5v | <= 1.67 V | 1.662 | 1.655 | 1.667 | - | 1.655..1.667 | - | - | pass |
| divider_rst_leakage | <= 100 pA | - | - | 3.494 | - | 3.494 | - | - | pass |
| ladder_tap_error | <= 0.3 % | 0.0001333 | 7.5e-05 | 0.0001667 | - | 7.5e-05..0.0001667 | - | - | pass |
| ladder_current | <= 5 uA | 4.088 | 4.895 | 3.48 | - | 3.48..4.895 | - | - | pass |
| divider_codes | 0 | 0 | 0 | 0 | - | 0 | - | - | pass |
| loop_vsel | 0 | 0 | - | - | - | 0 | - | - | pass |
| loop_code | 0 | 0 | - | - | - | 0 | - | - | pass |
| loop_current | 0 | 0 | - | - | - | 0 | - | - | pass |
| logic_routed | 0 | 0 | - | - | - | - | - | - | pass |
| logic_routed_reset | 0 | 0 | - | - | - | - | - | - | pass |
| function_block | 28.5..31.5 uA | 30.85..30.93 | 30.79..30.87 | 30.95..31.03 | - | - | 30.79..31.03 | - | pass |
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
