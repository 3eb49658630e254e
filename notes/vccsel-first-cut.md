# tatsi_vccsel, first cut

rtl/tatsi_vccsel.sv, all registers on the falling CLK edge, a two-flop reset synchroniser on the
rising edge. EOP and therm come from tatsi_phase and the comparators 0.29-0.91 ns after a rising
edge (phase bench, schematic, tt, ss_cold, ff_hot), so the falling edge takes them with about
100 ns on each side (F11). The figures below are of the commit that adds this note.

## Logic bench

`signoff sim signoff/tatsi.toml logic --corner tt` (tb/run.sh: Verilator -Wall lint, then Icarus):
6120 pulses (directed: rise, jump to 7 at code = vsel + 3 from vsel 0, 1 and 3, fall after four,
a pulse at vsel and a rise that restart the run, a code with a bubble, EOP three periods high,
reset during a run of lows and during EOP; then 6000 random pulses at seed 20261223) and 48
resets: failures = 0, unknown_outputs = 0. The planted fault vccsel_jump_compare (> for >=)
reads failures = 156 on a patched copy.

## Flow

`signoff sim signoff/tatsi.toml flow --corner tt` (flow/run.sh: ORFS sky130hd, slow
ss_100C_1v60 and fast ff_n40C_1v95, 5 % derate, 0.25 ns uncertainty, HOLD_SLACK_MARGIN 0.1,
50 x 50 um die): 131 instances with taps and fill, 11 flops, 23 timing repair buffers.

| figure | value |
|---|---|
| setup_slack_ns (worst of both corners: vsel and code to the outputs, 40 ns kept for the host) | 56.58 |
| hold_slack_ns (worst of both corners: below[1], reg to reg on the falling edge) | 0.134 |
| violations (KLayout DRC of 6_final.gds, route DRC, antenna nets, slew, capacitance, fanout) | 0 |
| gate_failures, gate_unknown_outputs (the logic bench on 6_final.v, 1 ns a cell) | 0, 0 |
| input eop: setup, hold (OpenSTA on 6_final.odb/.sdc/.spef, both corners) | 96.78, 99.66 ns |
| input therm: setup, hold (same) | 90.70, 100.00 ns |
| run time of `signoff sim ... flow` (ORFS to finish, its drc, the bench on 6_final.v) | 2 min 28 s wall, 2 min 29 s CPU (user + sys) |

The netlists of kit cells are build/flow/results/sky130hd/tatsi_vccsel/base/1_2_yosys.v
(synthesised) and 6_final.v (routed, with the hold and port buffers).
