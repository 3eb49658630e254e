# Logic bench on the routed netlist: outputs read 1 ns after the edge

**Seen.** tb/tatsi_vccsel_tb.sv on the flow's 6_final.v with the kit's functional cell models
(`-DFUNCTIONAL -DUNIT_DELAY=#1`): failures = 4413, unknown_outputs = 1, where the RTL read 0
and 0. Each mismatch was at the check of the falling edge that takes an EOP.

**Cause.** The bench read code and vsel 1 ns after the edge that moves them. With one time unit
(1 ns) a cell, the routed netlist's outputs arrive a few ns later: flop, hold buffer, output
buffer.

**Fix.** Every check reads the outputs 10 ns (SETTLE) after the edge, for the RTL too; EOP and
therm still change 0.5-90 ns after a rising edge, so no check falls on an input change. Both
read failures = 0 and unknown_outputs = 0 since; the flow bench runs the routed netlist through
the same bench (gate_failures, gate_unknown_outputs).
