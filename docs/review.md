# TATSI: design-review findings and where each is shown

Findings R1-R10 come from the review of the plan (`design-review.md` of the specification's
documents); cases S1-S2 from a second review of the plan (reading only). Each row names the
test or run of this project that shows the fix, and its result in the run named in the README's
results table. "Not built yet" means the part that would show it does not exist yet and the row
stands in `signoff/pending`.

| id | finding (short) | fix in this design | shown by | result now |
|---|---|---|---|---|
| R1 | switching a source by its cascode gate kicks VCASC | series PMOS switch per source; VBP and VCASC fixed, 4 pF MIM each; IBC 2 uA | row `bias_excursion` (drive.bias_mv <= 10 mV) beside `half_period` | met on the schematic at every corner: bias_mv 8.66 / 8.78 / 8.71 mV (tt / ss_cold / ff_hot), half_period 3.0 / 2.0 / 4.2 % |
| R2 | ELEC floats between pulses (series C, open electrode) | ELEC ground switch MGND (g5v0d10v5, gate IDLE) | rows `open_vfb_high`, `open_vfb_low`, `open_code`, `series_idle`, `series_code` | open electrode: code 7 and VFB at most 1.685 V at every corner, but VFB dips to -16 to -17 mV (open_vfb_low missed, pending); series: ELEC within 21 uV of 0 before each pulse, code 0 |
| R3 | vccsel has no pulse timing; loop never simulated | EOP from tatsi_phase; one strobe a pulse | logic bench and loop bench | not built yet (tatsi_vccsel) |
| R4 | power-up in either order makes a DC path around Ck | bias needs VDD; SO and SD from one shifter's complementary pair; shifters wake with OUT low | row `startup_charge` (startup bench) | met at tt (0.93 pC) and ss_cold (0.97 pC) against 1 pC; no value at ff_hot (ngspice time step, notes/startup-ff-hot-timestep.md), pending |
| R5 | kickback and VFB droop | taps decoupled like VFB; one decision at STRB 4 us into the pulse | row `adaptor_margin` (adaptor bench, product strobe) | met: smallest VFB - tap 34.6 mV (ss_cold) over 18 mismatch samples; 0 wrong codes |
| R6 | headroom bench set VCC from nominal current | VCC from the measured ELEC of a first run | headroom bench prints headroom_v | met: headroom_v 1.501 V at 35 kOhm, ss_cold; di_pct 0.08 and 0.24 % |
| R7 | comparator gates dominate Cbot | 9 pF divider, gates within 0.6 pF | row `divider_ratio` (adaptor bench, each corner) | missed: ratio error 0.74 % at ss_cold and up to 0.52 % at ff_hot (limit 0.5 %); the gates do not follow the MIM corner (notes/adaptor-first-cut.md); pending |
| R8 | trimmed-current budget too small for the adaptor | +/-2.1% budget | row `trimmed_error` (trim.err_pct <= 2.1%); `adaptor_margin` | met: trimmed error at most 0.87 % (tt, 10 samples); adaptor margin above |
| R9 | CI too long | runs budgeted; whole macro speed recorded | README: seconds per simulated us, CI time | missed: about 5.7-7 s a simulated microsecond with eight decks side by side (budget 2); CI 37.9 min on 8 cores (notes/macro-speed.md) |
| R10 | trim step and code-16 budget | 84-unit fixed leg, 1% units; nearer of two codes; equal Vds | tests/test_trim.py (synthetic curves, DNL step at 15-16); row `imean_typical_code` | met on the schematic at every corner: bias_mv 8.66 / 8.78 / 8.71 mV (tt / ss_cold / ff_hot), half_period 3.0 / 2.0 / 4.2 %0 |

## Second review of the plan

| id | case | what was run | verdict | where it stands |
|---|---|---|---|---|
| S1 | after reset (VSEL = 7, VCC 5.0 V) a 20 kOhm load gets the charge of the series switch's node each turn | output stage alone, tt, switch at the cascode's drain against switch at the cascode's source (notes/out-series-switch.md) | held for the plan (+2.1 % at 20 kOhm from VCC 2.6 to 5.0 V with the drain-side switch, output stage alone); fixed: +0.2 % with the switch at the cascode source; rows met: 30.19-30.34 uA at code 16, 30.01-30.26 uA trimmed | rows `imean_vcc5_typical_code` (drive) and `imean_trimmed_vcc5` (trim) |
| S2 | a trim at the corner's VDD hides supply drift after trim | the tester trims at 1.8 V and 27 C in one process, then applies the corner's VDD and temperature in another (tatsi/tester.py) | held for the plan (a bench trimming at the corner VDD would hide drift); fixed by the tester; the adaptor bench trims at 1.8 V, 27 C and then decides at ss_cold and ff_hot: 0 wrong codes in 12 samples; the trimmed-current rows run at the typical corner only (rows with samples and no corners), so the current drift at ss_cold and ff_hot after a 1.8 V trim is not yet a figure | rows `imean_trimmed`, `imean_trimmed_vcc5`, `trimmed_error`, `adaptor` |
