# Open electrode: VFB dips below VSS

**Seen.** Row `open_vfb_low` (bench open: open electrode, VCC 5.0 V, two pulses) reads
-16.5 mV at tt, -17.4 mV at ss_cold and -15.8 mV at ff_hot in the clean-clone CI run, against
the review's "VFB within 0..1.98 V" (R2). The code (7) and the high side (1.685 V at most) are
right.

**Cause.** Not traced yet. The minimum is taken over the whole run; candidates are the
comparators' common-mode kickback at STRB (73-145 mV at the inputs in the comparator bench) and
the charge that the reset switch injects into VFB when DRST falls. The drive plot at 50 kOhm
shows a 2 uA step on ELEC at the strobe, which the kickback through Ctop would explain.

**Fix.** Open: the row stays pending until the dip is located and removed (for example a
dummy switch against the reset switch's injection, or less kickback); the limit stays 0 V.
