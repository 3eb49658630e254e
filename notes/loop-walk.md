# The loop's long walk (make loop-walk): record

`make loop-walk` on commit 0346a29 (sweeps/loop_walk.toml, tt, the whole macro with tatsi_vccsel
synthesised by Yosys into kit cells and run in Icarus through d_cosim; tatsi_out extracted, the
rest schematic): 31 pulses, 29 at 20 kOhm from reset, then 2 at 100 kOhm. 28.8 minutes wall,
one ngspice, beside other runs.

- Rows: loop_walk_vsel 0 wrong values, loop_walk_current 0 misses (both met).
- VSEL after each pulse: 7 for three pulses, then one step down every fourth pulse (pulses 4, 8,
  12, 16, 20, 24, 28) to 0, as the rule says; VCC followed at 2.9 + 0.3 VSEL from the next pulse.
- Current at 20 kOhm: 30.86-30.98 uA at every VCC from 5.0 V down to 2.9 V.
- Pulse 30, the load increase to 100 kOhm at VSEL 0 (VCC 2.9 V): 24.39 uA, out of compliance,
  and the code read 6 where the load alone would give 7: ELEC clipped at about 2.44 V, so the
  code is the compliance limit (F10). 6 >= 0 + 3, so VSEL went to 7 at once, and pulse 31 at
  VCC 5.0 V gave 30.90 uA and code 7. The walk's figure code_errors = 1 is that pulse; the
  pulse that meets a load increase is left out of the current misses by design and is the one
  pulse a load increase costs (datasheet, Known limits).
