# tatsi_phase, first cut (kit standard cells; since replaced)

This first cut was replaced by the sized-gate tatsi_phase of 216 transistors for simulation speed
(notes/macro-speed.md, notes/phase-lean.md); its figures below are those of the standard-cell
version, kept as the record of what was tried.

Kit standard cells (sky130_fd_sc_hd), `xschem/tatsi_phase.sch`, bench `benches/phase.sp`
(bench `phase`). The state equations are in the schematic's header. Figures are from
`signoff sim signoff/tatsi.toml phase --corner C` on the schematic as it stands, with a
2-stage dlygate4sd3_1 chain in each DS path.

## Figures

Bench: CLK, TRIG and RST_N from kit inverters (1 kOhm, 1 ns edges); RST_N released at 0.2 us,
TRIG 1.03-8.97 us, a second TRIG at 10.23 us and RST_N low at 11.33 us in that second run.
Loads: a kit inverter on ST1, DS1, ST2, DS2 and EOP; 0.2 pF on IDLE, 0.3 pF on STRB, 20 fF on DRST.

| figure | tt | ss_cold | ff_hot | wanted |
|---|---|---|---|---|
| st1_high_ns / st2_high_ns (first pulses) | 199.96 / 200.08 | 200.06 / 200.02 | 199.84 / 200.02 | 200 |
| st_gap_ns / st_gap21_ns / st_gap10_ns | 0.016 / 0.013 / -0.018 | -0.083 / 0.006 / -0.080 | 0.153 / 0.020 / 0.281 | within about 1 ns |
| ds_lead_ns (DS falls before ST rises, worst) | 100.05 | 100.08 | 100.06 | 100 |
| ds_lag_min_ns / ds_lag_max_ns | 0.94 / 0.95 | 0.98 / 0.99 | 0.67 / 0.73 | 5-20 |
| drst_fall_us / idle_fall_us / run_start_us | 1.601 / 1.801 / 2.001 | 1.602 / 1.802 / 2.002 | 1.601 / 1.801 / 2.001 | edges n, n+1, n+2 |
| last_st2_fall_us / idle_rise_us / drst_rise_us | 9.601 / 9.801 / 10.001 | 9.602 / 9.802 / 10.002 | 9.601 / 9.801 / 10.001 | m, m+1, m+2 |
| eop_after_drst_ns / eop_width_ns | -0.15 / 199.95 | -0.28 / 200.12 | -0.08 / 199.96 | 0 / 200 |
| strb_count / strb_at_us / strb_width_ns | 1 / 4.100 / 100.0 | 1 / 4.100 / 100.0 | 1 / 4.100 / 99.8 | 1 / 4 / 100 |
| reset_wrong (outputs off their reset level, before 0.2 us and after the reset in the run) | 0 | 0 | 0 | 0 |
| rst_st_delay_ns (RST_N falls to ST1 falls) | 0.22 | 0.53 | 0.25 | at once |
| edge_ns (slowest 10-90 % edge of all outputs) | 0.40 | 0.67 | 0.35 | <= 1 |
| vdd_power_uw (TRIG rise to the end of EOP) | 3.96 | 3.41 | 5.80 | <= 15 |

The run in the bench starts at CLK edge 6 (TRIG sampled at 1.2 us, T at 1.4 us): DRST falls at
1.6 us, IDLE at 1.8 us, DS1 at 1.9 us, ST1 rises at 2.0 us. TRIG falls at 8.97 us; the period
running then completes (ST1 9.2-9.4 us, ST2 9.4-9.6 us), IDLE rises at 9.8 us, DRST and EOP at 10.0 us.

STRB rises at the falling edge 20 CLK periods after the first mid-phase edge, that is 4.1 us
after RUN rises (there is no falling edge exactly 4.0 us after a rising one). Decoding N = 19
instead of 20 (one and3b input) would put it at 3.9 us.

## Not met

- **DS lag.** With 2 dlygate4sd3_1 a chain, DS rises 0.67-0.99 ns after ST falls, not 5-20 ns.
  With 22 stages (an earlier state of the same schematic) the lag was 8.6 ns at tt, 7.9 ns at
  ss_cold and 6.1 ns at ff_hot, and VDD power 7.1 uW at tt (those runs allowed 20 ns time
  steps, see below; the ss_cold and ff_hot lags come from the periods before their failures). dlygate4sd3_1 is 0.27-0.38 ns a stage over the corners (0.34 ns at ss_cold,
  less than the 0.38 ns at tt). The level shifters behind ST and DS are not equal
  in rise and fall (notes/ls-first-cut.md): at 2.5 V, ff_hot, the OUT of a shifter whose input
  falls comes 0.49 ns after the OUT of one whose input rises, which leaves 0.18 ns of the
  0.67 ns lag between ST going off and DS going on at the shifter outputs.

## What failed on the way

- **Edge times off by up to 0.7 ns.** With ngspice's default chgtol (1e-14 C, more than the
  charge on a standard-cell node) the time step was not cut at logic edges: a clock edge, the
  flops and the output buffers all switched inside one 0.4 ns step, every edge time came out as
  the same interpolation, and ST1 seemed to fall 0.5 ns after the clock source started to move.
  chgtol = 1e-16 resolves them (trtol = 1 and gear agree within 50 ps).
- **Flops flipping between clock edges.** With the time step allowed to grow to 20 ns between
  clock edges, runs at ss_cold and ff_hot lost state at a clock breakpoint: ST1Q, ST2Q and
  counter bits fell before CK moved, and the run ended early or a DS pulse went missing. The same
  happened with gear and with the sparse solver instead of KLU, and it came and went with the
  stop time alone, so it is numerical. With the step limited to 2 ns no run showed it.
- **Slow IDLE and STRB edges.** buf_4 into 0.2 pF rose in 1.24 ns and buf_8 into 0.3 pF in
  0.98 ns at ss_cold; buf_8 and buf_12 give 0.61 and 0.67 ns.
- **Run time.** With 26-stage chains and 0.1 ns steps the bench was stopped (ngspice exit -15)
  before it finished;
  with 2-stage chains, chgtol = 1e-16, KLU and 2 ns steps it takes 1.5-1.8 minutes a corner.
