Design review: findings and what shows each
============================================

Findings R1-R10 come from the review of the plan, S1-S2 from a second review of the plan,
F1-F11 from the review of the first cut, and F12-F13 from later runs of the macro's power-up.
Each row names the test or run of this project that shows the fix and its result in the run
named. "CI" is the clean-clone ``.ci/run`` of the commit named in the README's results table (``signoff run signoff/tatsi.toml`` and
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
     - met, extracted tatsi_out, CI of 99aa060: bias_mv 7.9-9.0 / 7.8-8.8 / 8.3-9.7 mV (tt / ss_cold / ff_hot); half_period 0.42-0.71 / 0.50-0.65 / 0.50-0.65 %
   * - R2
     - ELEC floats between pulses (series C, open electrode)
     - ELEC ground switch MGND (8/0.5 um g5v0d10v5, gate IDLE); SO1 closes while ELEC is still
       grounded
     - rows ``open_vfb_high``, ``open_vfb_low``, ``open_code``, ``series_idle``, ``series_code``;
       the model's 0.5 s burst (model bench, burst.csv; doc/burst_model.png)
     - open electrode: code 7 and VFB at most 1.695 V at every corner; VFB dips to -37.5..-48.9 mV for under a nanosecond as SO1 first closes (open_vfb_low missed, pending; notes/open-vfb-below-vss.md); series, preset to a burst's build-up: ELEC 9.0-11.2 mV before the next pulse, code right at every corner; burst in the model (model bench, CI of 3138372): with 1 uF in series the capacitor builds to 0.40 V at 20 kOhm (current in compliance throughout) and 1.66 V at 100 kOhm, where the source leaves compliance after about 105 pulses (tt; about 103 and 107 at ss_cold and ff_hot), the known limit of a monophasic driver
   * - R3
     - the VCC select has no pulse timing; the loop is never simulated
     - EOP from tatsi_phase, only after a pulse whose strobe fired; one decision a pulse;
       tatsi_vccsel (rtl/) takes EOP and T[7:1] at the falling CLK edge; the loop bench runs the
       whole macro with the synthesised tatsi_vccsel (Yosys, kit cells, in Icarus through
       ngspice's d_cosim) and a host that sets VCC = 2.9 + 0.3 VSEL between pulses
     - phase rows ``phase_eop_after_strobe``, ``phase_eop_short_pulse``; ``logic_bench``,
       ``logic_reset``; loop rows ``loop_vsel``, ``loop_code``, ``loop_current`` (tt);
       ``make loop-walk``
     - CI of 3138372: EOP one after a pulse with its strobe, none after a short pulse, at every corner; logic_bench 0 failures, logic_reset 0 unknown outputs (RTL), 0 and 0 on the routed gates; loop at tt: 8 pulses, codes and VSEL as the rule (VSEL 7, 7, 7, 6, 6, 7, 7 after pulses 2-8), 30.81-30.97 uA every pulse; ``make loop-walk`` (notes/loop-walk.md): VSEL from 7 to 0 one step every fourth pulse at 20 kOhm, 0 wrong VSEL
   * - R4
     - power-up in either order makes a DC path around Ck
     - bias needs VDD; SO and SD from one shifter's pair; shifters wake with OUT low; RST_N low
       forces every source off
     - row ``startup_charge`` (one case a run), ``phase_reset``
     - startup_charge missed (CI of 99aa060, pending): case 1 (VCC first) 1.50 / 1.51 pC at tt / ss_cold against 1 pC; cases 2 and 3 0.05-0.88 pC; ff_hot cases 1 and 3 give no value (ngspice stops). Earlier runs' case 1 values were not read (notes/startup-ff-hot-timestep.md); phase_reset 0 at every corner
   * - R5
     - kickback and VFB droop
     - hold capacitors behind transmission gates in each comparator (the kick lands on two equal
       holds); one decision at 4.1 us
     - rows ``adaptor_margin`` (held inputs, strobe to decision), ``comp_kickback``
     - adaptor_margin met, CI of 99aa060 (chgtol 1e-16): at least 39.6 / 30.9 / 36.6 mV (tt / ss_cold / ff_hot, 6 samples each), 0 wrong codes at every corner; comp_kickback 0.75-0.91 mV
   * - R6
     - headroom bench set VCC from the nominal current
     - VCC from the measured ELEC of a first run
     - headroom bench prints headroom_v
     - headroom met at ss_cold: di_pct 0.05-0.22 % (35 and 100 kOhm, CI of 99aa060)
   * - R7
     - comparator gates dominate Cbot
     - Cbot is the seven VFB-side hold MIMs plus a 0.22 pF trim; about 30 fF of gates and
       switch a comparator
     - rows ``divider_ratio`` (whole macro, MIM corners), ``divider_ratio_block``,
       ``comp_gates_on_vfb``
     - divider_ratio met at tt (0.14-0.15 %) and ff_hot (0.19-0.21 %), missed at ss_cold (2.1-2.3 % at 95 kOhm, CI of 99aa060; pending; wider hold switches tried, notes/adaptor-hold-front-end.md); the divider bench alone -0.35..+0.24 %; gates on VFB 28-32 fF a comparator
   * - R8
     - trimmed-current budget too small for the adaptor
     - +/-2.1 % budget
     - row ``trimmed_error``; ``adaptor_margin``
     - trimmed_error met, CI of 99aa060 (chgtol 1e-16, trim in three measurements): at most 0.45 % over 10 samples, imean_trimmed 29.87-30.08 uA
   * - R9
     - CI too long
     - see the README: runs, options and the speed of the whole macro
     - CI's wall and CPU time, seconds a simulated microsecond (README)
     - missed: 470.6 CPU minutes, 74.1 minutes wall on 8 cores (CI of a089b21); chgtol 1e-16, which the latches need; device bypass where no latch's decision is read took 25 % less CPU, eight runs sharing the machine (notes/macro-speed-options.md)
   * - R10
     - trim step and code-16 budget
     - 84-unit fixed leg, 1 % units; nearer of two codes; equal Vds for every mirror device
     - tests/test_trim.py (synthetic curves, DNL step at 15-16); row ``imean_typical_code`` at
       every corner, extracted
     - imean_typical_code met at every corner with tatsi_out extracted: 30.87-30.89 / 30.77-30.80 / 30.97-31.07 uA (tt / ss_cold / ff_hot, CI of 99aa060); trim tests pass
   * - S1
     - at VCC 5.0 V a 20 kOhm load gets the charge of the series switch's node each turn
     - the series switch at the cascode's source
     - rows ``imean_vcc5_typical_code`` (drive), ``imean_trimmed_vcc5`` (trim)
     - imean_vcc5_typical_code met: 30.93 / 30.81 / 31.12 uA; imean_trimmed_vcc5 met, 29.92-30.12 uA over 10 samples (CI of 99aa060)
   * - S2
     - a trim at the corner's VDD hides supply drift after trim
     - the tester trims at 1.8 V and 27 C, then applies the corner's VDD and temperature
     - rows ``imean_trimmed``, ``trimmed_error``, ``adaptor``, ``trimmed_corners``
     - trim at 1.8 V and 27 C then the corner: trimmed_corners met at every corner (at most 0.62 / 1.01 / 0.85 % off 30 uA); adaptor 0 wrong codes at every corner (CI of 99aa060, 6 samples each)
   * - F1
     - the strobe kicks VFB by 158 mV; the margin was read before the kick
     - holds behind transmission gates (SMP); the margin is the worst signed held VFB - held
       tap from STRB to each comparator's decision; the comparator bench loads ELEC with 0.2 pF
     - rows ``adaptor_margin``, ``comp_kickback``, ``comp_elec_strobe``
     - adaptor_margin as in R5, taken from STRB to each decision on the held inputs; comp_elec_strobe 3.7-4.5 mV (ELEC 0.2 pF)
   * - F2
     - the strobe's kick moves the electrode current; half-period windows were 29 ns off the
       source edges
     - no kick on ELEC (F1); turns cut at the ST1 and ST2 rising edges; the strobe's turn printed
     - row ``half_period`` (drive.halfdev_pct, extracted), drive.strobe_halfdev_pct
     - half_period 0.42-0.71 % at every corner, extracted (CI of 99aa060); the strobe's turn at most 1.04 % (drive.strobe_halfdev_pct)
   * - F3
     - the mirror's 10/2 um unit gives sigma of about 3 % before trim
     - 20/4 um units, 1:10:10, separate instances; dummies at the array's ends
     - stretch row ``untrimmed_3sigma``; ``bias_excursion``; out bench with 10 samples
     - untrimmed_3sigma (stretch) met: 28.88-32.65 uA over 20 samples (CI of 99aa060; 26.97 uA with 10/2 um units); out bench 10 samples: sigma 1.4 % (3.4 % with 10/2 um units)
   * - F4
     - the series bench could not fail
     - the 1 uF starts at a burst's build-up (0.41 V by hand: 15 mV a pulse, 3.7 % of it lost
       an idle through 20 kOhm); the code is judged against the group of ELEC at the strobe
     - rows ``series_idle``, ``series_code``
     - series_idle 9.0-11.2 mV (at most 50), series_code right at every corner with 0.41 V on the 1 uF
   * - F5
     - the trimmed current was a figure at tt only
     - the adaptor bench (trim at 1.8 V, 27 C, then the corner) prints the pulse mean of each of
       its eight pulses
     - row ``trimmed_corners`` (6 samples a corner)
     - trimmed_corners at most 0.62 / 0.96 / 0.94 % (tt / ss_cold / ff_hot), 6 samples a corner
   * - F6
     - dynamic synchroniser latches; counter hold margin on a small skew
     - static synchroniser flops with regeneration; TSPC counter stages, one clock wire each
     - phase rows at every corner and the crossings (notes/crossings.md); drive and startup rows
     - every phase row met at the three corners and at the crossings but phase_ds_lead_max at ss_rc_high (5.46 ns, listed in notes/crossings.md); the whole macro with mismatch still needs chgtol 1e-16 (notes/phase-race-through.md, notes/comparator-charge-tolerance.md)
   * - F7
     - overhead_uw left out the host's IREF and VREFL
     - every supply of the macro counted, at the host's own rails
     - row ``overhead_power``; tests/test_drive.py (known supplies)
     - overhead_power 127.1 uW at 100 kOhm, VCC 5.0 V, tt (at most 220, CI of 99aa060), with IREF and VREFL counted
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
     - SMP falls at least 81.6 ns from any tatsi_out control edge; DS lead 2.9-4.2 ns, lag 9.3-13.5 ns at the three corners; adaptor margin as in R5
   * - F10
     - the VSEL rule cannot follow a load step
     - tatsi_vccsel: to 7 where CODE >= VSEL + 3, else up to CODE; down one step after four
       pulses below
     - ``logic_bench`` (directed: the jump to 7 from VSEL 0, 1 and 3; 6000 random pulses against
       the bench's own model of the rule); the planted fault ``vccsel_jump_compare`` (> for >=);
       ``loop_current``; ``make loop-walk`` (VSEL 0 at 20 kOhm, then 100 kOhm)
     - CI of 3138372: logic_bench 0 failures (6120 pulses), the fault caught by logic_bench; loop_current 0 misses: VSEL back to 7 in the pulse after the step to 100 kOhm, 30.81 uA in that pulse at VCC 4.7 V; ``make loop-walk``: at VSEL 0 (2.9 V) the step to 100 kOhm read code 6 (ELEC clipped at 2.44 V, 24.4 uA), VSEL went to 7 at once and the next pulse gave 30.90 uA: one pulse lost, as the datasheet says
   * - F11
     - EOP after a pulse with no strobe; EOP's capture races the synthesised clock tree
     - EOP = Fs NOT U2: only after a pulse whose strobe fired; tatsi_vccsel takes EOP at the
       falling CLK edge, about 100 ns from its edges; the flow's SDC gives EOP and T the
       measured 0.29-0.91 ns after CLK rises (phase bench, ``clk_eop_rise_ns_fine``,
       ``clk_eop_fall_ns_fine``, three corners)
     - rows ``phase_eop_after_strobe``, ``phase_eop_short_pulse``; ``flow_hold``,
       ``flow_setup`` (stock OpenROAD flow, slow and fast corners, 5 % derate)
     - CI of 3138372: EOP as in R3; flow_setup 56.58 ns, flow_hold 0.134 ns (register to register on the falling edge), flow_violations 0; input EOP's hold 99.66 ns by OpenSTA on the routed block (notes/vccsel-first-cut.md)
   * - F12
     - first TRIG soon after power-up: no current, then 45 % over
     - none in the circuit; the datasheet asks for 20 us after the later supply
     - ``first_pulse``, ``first_pulse_turns``, ``early_pulse*``
     - CI of e95a64e: 30.80-31.11 uA, turns within 1.2 %; ff_hot VCC first: ngspice stops (pending)
   * - F13
     - datasheet: no SO closes before VDD; with VCC first both do
     - the Power-up paragraph gives the 1.5 pC and its path
     - ``startup_charge`` case 1; a rerun with the DS outputs saved
     - CI of e95a64e: 1.50 / 1.51 pC (tt / ss_cold), pending
