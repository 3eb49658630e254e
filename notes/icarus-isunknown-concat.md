# Logic bench: $isunknown of a concatenation reads 1 in Icarus 13

**Seen.** The first run of tb/tatsi_vccsel_tb.sv printed unknown_outputs = 62789 with code 000
and vsel 111 displayed at each count: known values counted as unknown.

**Cause.** Icarus Verilog 13.0 returns 1 from `$isunknown({a, b})` on two known vectors
(`$isunknown(a)` alone is right); a three-line module run here showed it.

**Fix.** The bench tests for x or z with the XOR reduction, `(^{code, vsel}) === 1'bx`, which
is x when any bit is x or z. tests/test_logic.py runs the RTL with its code register left out of reset,
whose outputs must count as unknown, and the product RTL, whose outputs must not.
