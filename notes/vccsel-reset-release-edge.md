# tatsi_vccsel: reset released on the registers' own edge needed hold buffers

**Seen.** First flow run of tatsi_vccsel (`sh flow/run.sh`, ORFS sky130hd, slow and fast
corners, 5 % derate, 0.25 ns uncertainty, HOLD_SLACK_MARGIN 0.1): the worst path of the min
report (6_finish.rpt, fast corner) was the two-flop reset synchroniser's output into the
RESET_B pins of the code and vsel registers, a removal check against the same falling edge, met
at 0.16 ns only after the flow put a dlygate4sd3_1 hold buffer into the reset net.

**Cause.** The synchroniser and the registers it releases were all clocked on the falling edge,
so the release left one register at the very edge at which the next one checks removal: a
same-edge path, as short as the flop's clock-to-Q.

**Fix.** The synchroniser is clocked on the rising edge; its release reaches the registers half a
period (100 ns) before their next edge. Same flow, same settings: that removal check reads
99.52 ns (fast corner). The worst hold slack is now a reg-to-reg path on the falling edge
(below[1]/D, 0.13 ns after the flow's hold repair), as in any one-edge design; EOP's own hold
(input eop to eop_q at the falling edge) read 100.37 ns with a 1 ns minimum input delay (OpenSTA
on 6_final.odb, 6_final.sdc and 6_final.spef, both corners loaded); notes/vccsel-first-cut.md
has it at the measured 0.29 ns.
