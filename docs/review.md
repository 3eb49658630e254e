# TATSI: design-review findings and where each is shown

Findings R1-R10 come from the review of the plan (`design-review.md` of the specification's
documents); cases S1-S2 from a second review of the plan (reading only). Each row names the
test or run of this project that shows the fix, and its result in the run named in the README's
results table. "Not built yet" means the part that would show it does not exist yet and the row
stands in `signoff/pending`.

| id | finding (short) | fix in this design | shown by | result now |
|---|---|---|---|---|
| R1 | switching a source by its cascode gate kicks VCASC | series PMOS switch per source; VBP and VCASC fixed, 4 pF MIM each; IBC 2 uA | row `bias_excursion` (drive.bias_mv <= 10 mV) beside `half_period` | RESULT_R1 |
| R2 | ELEC floats between pulses (series C, open electrode) | ELEC ground switch MGND (g5v0d10v5, gate IDLE) | rows `open_vfb_high`, `open_vfb_low`, `open_code`, `series_idle`, `series_code` | RESULT_R2 |
| R3 | vccsel has no pulse timing; loop never simulated | EOP from tatsi_phase; one strobe a pulse | logic bench and loop bench | not built yet (tatsi_vccsel) |
| R4 | power-up in either order makes a DC path around Ck | bias needs VDD; SO and SD from one shifter's complementary pair; shifters wake with OUT low | row `startup_charge` (startup bench) | RESULT_R4 |
| R5 | kickback and VFB droop | taps decoupled like VFB; one decision at STRB 4 us into the pulse | row `adaptor_margin` (adaptor bench, product strobe) | RESULT_R5 |
| R6 | headroom bench set VCC from nominal current | VCC from the measured ELEC of a first run | headroom bench prints headroom_v | RESULT_R6 |
| R7 | comparator gates dominate Cbot | 9 pF divider, gates within 0.6 pF | row `divider_ratio` (adaptor bench, each corner) | RESULT_R7 |
| R8 | trimmed-current budget too small for the adaptor | +/-2.1% budget | row `trimmed_error` (trim.err_pct <= 2.1%); `adaptor_margin` | RESULT_R8 |
| R9 | CI too long | runs budgeted; whole macro speed recorded | README: seconds per simulated us, CI time | RESULT_R9 |
| R10 | trim step and code-16 budget | 84-unit fixed leg, 1% units; nearer of two codes; equal Vds | tests/test_trim.py (synthetic curves, DNL step at 15-16); row `imean_typical_code` | RESULT_R10 |

## Second review of the plan

| id | case | what was run | verdict | where it stands |
|---|---|---|---|---|
| S1 | after reset (VSEL = 7, VCC 5.0 V) a 20 kOhm load gets the charge of the series switch's node each turn | output stage alone, tt, switch at the cascode's drain against switch at the cascode's source (notes/out-series-switch.md) | RESULT_S1 | rows `imean_vcc5_typical_code` (drive) and `imean_trimmed_vcc5` (trim) |
| S2 | a trim at the corner's VDD hides supply drift after trim | the tester trims at 1.8 V and 27 C in one process, then applies the corner's VDD and temperature in another (tatsi/tester.py) | RESULT_S2 | rows `imean_trimmed`, `imean_trimmed_vcc5`, `trimmed_error`, `adaptor` |
