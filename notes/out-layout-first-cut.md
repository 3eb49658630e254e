# Output stage layout: slips met while drawing layout/tatsi_out.tcl

Each was found by `signoff run signoff/outstage.toml --only drc,lvs` and mended in the script.

- **No instances in the GDS.** The generated cells were saved with `pushstack`/`save`/`popstack`
  so that their geometry could be read back, and `getcell` then placed nothing. Fix: `writeall
  force CELL` from inside build/layout.
- **Arrays drawn backwards.** The ring's side-strip offset was read with its sign (negative), so
  the unit pitch was negative. The end positions of the cascode array swapped, and MS1 and MS2 landed
  inside it: 408 licon and 324 spacing errors. Fix: take the magnitude.
- **VBP and VCASC shorted to VCC.** The one gate line of each array ran over the m1 ties of the
  shared guard-ring strips. Fix: the ring ties stop 0.4 um below the gate pads.
- **Floating drains.** m2 tracks that ended short of the outer mirror units left their vias in
  the air (an A unit, a dummy and the reference). Fix: the mirror's tracks span the whole array.
- **Dummies not dropped.** The end dummies (source = drain = VCC) stay in Magic's extraction, and
  netgen kept them as devices. Fix: the schematic has them, MPD (20/4, m = 2) and MCD (10/1,
  m = 2), which also puts their gate load on VBP and VCASC in simulation.
- **VCC shorted to IIN and IBC; capm.11 and capm.2b.** The m3 lines of VBP and VCASC ran up into
  the bottom plates of their own MIM (VCC). Fix: the m3 stops at the plate bar, which sits
  1.9 um below the array.
