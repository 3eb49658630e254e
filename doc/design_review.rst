Design review: findings and what shows each
============================================

Findings R1-R10 come from the review of the plan, S1-S2 from a second review of the plan, and
F1-F11 from the review of the first cut. Each row names the test or run of this project that
shows the fix and its result in the run named. "CI" is the clean-clone ``.ci/run`` of the commit
named in the README's results table (``signoff run signoff/tatsi.toml`` and
``signoff run signoff/outstage.toml``); "sim" is a ``signoff sim`` run named in the row.
"Extracted" means tatsi_out from its layout (``make layout``, parasitics "c"), the other blocks
on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 22 25 20 28

   * - id
     - finding (short)
     - fix in this design
     - shown by
     - result now
   * - R1
     - switching a source by its cascode gate kicks VCASC
     - series PMOS switch at each source's drain (between source and cascode); VBP and VCASC
       fixed, 10 pF MIM each; IBC 2 uA
     - row ``bias_excursion`` (drive.bias_mv <= 10 mV) beside ``half_period``
     - @R1@
   * - R2
     - ELEC floats between pulses (series C, open electrode)
     - ELEC ground switch MGND (8/0.5 um g5v0d10v5, gate IDLE); SO1 closes while ELEC is still
       grounded
     - rows ``open_vfb_high``, ``open_vfb_low``, ``open_code``, ``series_idle``, ``series_code``
     - @R2@
   * - R3
     - the VCC select has no pulse timing; the loop is never simulated
     - EOP from tatsi_phase, only after a pulse whose strobe fired; one decision a pulse
     - phase rows ``phase_eop_after_strobe``, ``phase_eop_short_pulse``; the logic and loop
       benches
     - EOP: @R3@; tatsi_vccsel and the loop bench are not built yet (signoff/pending)
   * - R4
     - power-up in either order makes a DC path around Ck
     - bias needs VDD; SO and SD from one shifter's pair; shifters wake with OUT low; RST_N low
       forces every source off
     - row ``startup_charge`` (one case a run), ``phase_reset``
     - @R4@
   * - R5
     - kickback and VFB droop
     - hold capacitors behind transmission gates in each comparator (the kick lands on two equal
       holds); one decision at 4.1 us
     - rows ``adaptor_margin`` (held inputs, strobe to decision), ``comp_kickback``
     - @R5@
   * - R6
     - headroom bench set VCC from the nominal current
     - VCC from the measured ELEC of a first run
     - headroom bench prints headroom_v
     - @R6@
   * - R7
     - comparator gates dominate Cbot
     - Cbot is the seven VFB-side hold MIMs plus a 0.22 pF trim; about 30 fF of gates and
       switch a comparator
     - rows ``divider_ratio`` (whole macro, MIM corners), ``divider_ratio_block``,
       ``comp_gates_on_vfb``
     - @R7@
   * - R8
     - trimmed-current budget too small for the adaptor
     - +/-2.1 % budget
     - row ``trimmed_error``; ``adaptor_margin``
     - @R8@
   * - R9
     - CI too long
     - see the README: runs, options and the speed of the whole macro
     - CI's wall and CPU time, seconds a simulated microsecond (README)
     - @R9@
   * - R10
     - trim step and code-16 budget
     - 84-unit fixed leg, 1 % units; nearer of two codes; equal Vds for every mirror device
     - tests/test_trim.py (synthetic curves, DNL step at 15-16); row ``imean_typical_code`` at
       every corner, extracted
     - @R10@
   * - S1
     - at VCC 5.0 V a 20 kOhm load gets the charge of the series switch's node each turn
     - the series switch at the cascode's source
     - rows ``imean_vcc5_typical_code`` (drive), ``imean_trimmed_vcc5`` (trim)
     - @S1@
   * - S2
     - a trim at the corner's VDD hides supply drift after trim
     - the tester trims at 1.8 V and 27 C, then applies the corner's VDD and temperature
     - rows ``imean_trimmed``, ``trimmed_error``, ``adaptor``, ``trimmed_corners``
     - @S2@
   * - F1
     - the strobe kicks VFB by 158 mV; the margin was read before the kick
     - holds behind transmission gates (SMP); the margin is the worst signed held VFB - held
       tap from STRB to each comparator's decision; the comparator bench loads ELEC with 0.2 pF
     - rows ``adaptor_margin``, ``comp_kickback``, ``comp_elec_strobe``
     - @F1@
   * - F2
     - the strobe's kick moves the electrode current; half-period windows were 29 ns off the
       source edges
     - no kick on ELEC (F1); turns cut at the ST1 and ST2 rising edges; the strobe's turn printed
     - row ``half_period`` (drive.halfdev_pct, extracted), drive.strobe_halfdev_pct
     - @F2@
   * - F3
     - the mirror's 10/2 um unit gives sigma of about 3 % before trim
     - 20/4 um units, 1:10:10, separate instances; dummies at the array's ends
     - stretch row ``untrimmed_3sigma``; ``bias_excursion``; out bench with 10 samples
     - @F3@
   * - F4
     - the series bench could not fail
     - the 1 uF starts at a burst's build-up (0.41 V by hand: 15 mV a pulse, 3.7 % of it lost
       an idle through 20 kOhm); the code is judged against the group of ELEC at the strobe
     - rows ``series_idle``, ``series_code``
     - @F4@
   * - F5
     - the trimmed current was a figure at tt only
     - the adaptor bench (trim at 1.8 V, 27 C, then the corner) prints the pulse mean of each of
       its eight pulses
     - row ``trimmed_corners`` (6 samples a corner)
     - @F5@
   * - F6
     - dynamic synchroniser latches; counter hold margin on a small skew
     - static synchroniser flops with regeneration; TSPC counter stages, one clock wire each
     - phase rows at every corner and the crossings (notes/crossings.md); drive and startup rows
     - @F6@
   * - F7
     - overhead_uw left out the host's IREF and VREFL
     - every supply of the macro counted, at the host's own rails
     - row ``overhead_power``; tests/test_drive.py (known supplies)
     - @F7@
   * - F8
     - the review table gave R1's result in R10's row
     - this table, in doc/design_review.rst, R10 with its own result
     - the table itself
     - corrected here
   * - F9
     - the arriving SO closed on the strobe's edge and stepped ELEC by about 40 mV
     - DS of the arriving half falls at the rising edge, ST 2-5 ns later; DS of the leaving half
       rises about 10 ns after its ST falls, so the source's tail reaches ELEC; nothing that
       reaches tatsi_out moves at the mid-phase edge where SMP falls
     - rows ``phase_strobe_quiet``, ``phase_ds_lead_*``, ``phase_ds_lag_*``, ``adaptor_margin``
     - @F9@
   * - F10
     - the VSEL rule cannot follow a load step
     - (the logic)
     - logic bench and loop bench
     - not built yet (tatsi_vccsel, signoff/pending)
   * - F11
     - EOP after a pulse with no strobe; EOP's capture races the synthesised clock tree
     - EOP = Fs NOT U2: only after a pulse whose strobe fired
     - rows ``phase_eop_after_strobe``, ``phase_eop_short_pulse``; the capture side comes with the
       logic and its flow
     - @F11@
