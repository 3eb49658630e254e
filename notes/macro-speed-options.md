# Whole macro: ngspice options tried against CPU time, chgtol 1e-16 kept

**Why.** The whole-macro decks cost CI about 310 CPU minutes against 180 (notes/macro-speed.md),
and the sample counts and 20 us windows stay, so only the cost of a simulated microsecond can
move. Default chgtol, 1e-15 and bypass=1 gave wrong codes at ff_hot
(notes/comparator-charge-tolerance.md); gear was slower; KLU changed nothing. Here chgtol=1e-16
stays and one step-control option is added at a time in `[spice] options` of signoff/tatsi.toml
(ngspice-45, trapezoidal, trtol 7, reltol 1e-3, 10 ns maximum step).

**How.** Drive deck first (tt, 20 kOhm; signoff runs it at the bench's VCC and at VCC 5 V, two
ngspice runs side by side):

    /usr/bin/time signoff sim signoff/tatsi.toml drive --corner tt --samples 0 \
        --at rload=20e3 --at cseries_uf=0 --out build/speed/drive_TAG

A set went on to the adaptor only if the drive run was at least 20 % cheaper, with both pulse
means within 0.05 % and both half-period deviations within 0.1 % (absolute) of the baseline:

    /usr/bin/time signoff sim signoff/tatsi.toml adaptor --corner ff_hot --samples 6 -j 2 \
        --out build/speed/adaptor_TAG

It then had to give 0 code errors and every sample's margin within 2 mV of the baseline. CPU is
user + sys of the whole `signoff sim` call (signoff's run folders record no times). The machine
ran other simulations at the same time: three runs that gave identical figures and identical
time points (the baseline twice, and itl4=30, which changed nothing) took 421.5, 407.2 and
350.8 s, so one CPU figure is good to about 10 %. The time points (the "No. of Data Rows" of
each run.log, both decks added) do not depend on the load and are given beside it. The
percentages are against the mean of the three, 393.2 s, and 45,606 points.

**Drive deck** (tt, 20 kOhm; "VCC 5" is the second deck; halfdev and settle in %):

| options added | CPU s | points | imean uA | halfdev | settle | imean uA, VCC 5 | halfdev, VCC 5 | settle, VCC 5 |
|---|---|---|---|---|---|---|---|---|
| none (baseline) | 421.5, 407.2 | 45,606 | 30.8693 | 0.424 | 0.496 | 30.9250 | 0.704 | 0.285 |
| itl4=30 | 350.8 | 45,606 | the same | the same | the same | the same | the same | the same |
| trtol=10 | 338.1, 270.1 (-23 %) | 35,824 (-21 %) | 30.8767 (+0.024 %) | 0.448 (+0.024) | 0.582 | 30.9193 (-0.018 %) | 0.676 (-0.028) | 0.744 |
| trtol=12 | 237.7 (-40 %) | 32,201 (-29 %) | 30.8830 (+0.044 %) | 0.569 (+0.145) | 0.423 | 30.9281 (+0.010 %) | 0.733 (+0.029) | 0.176 |
| trtol=15 | 229.3 (-42 %) | 28,807 (-37 %) | 30.8495 (-0.064 %) | 0.704 (+0.281) | 0.444 | 30.9262 (+0.004 %) | 0.795 (+0.091) | 0.481 |
| reltol=1.5e-3 | 284.5 (-28 %) | 33,672 (-26 %) | 30.8812 (+0.039 %) | 0.731 (+0.307) | 0.546 | 30.9254 (+0.001 %) | 0.770 (+0.066) | 0.434 |
| reltol=2e-3 | 218.6 (-44 %) | 29,302 (-36 %) | 30.8442 (-0.081 %) | 0.381 (-0.043) | 0.449 | 30.9350 (+0.032 %) | 0.631 (-0.073) | 0.459 |
| xmu=0.3 | 405.0 (+3 %) | 47,282 (+4 %) | 30.8912 (+0.071 %) | 0.505 (+0.081) | 0.458 | 30.9424 (+0.056 %) | 0.468 (-0.236) | 0.479 |

Only trtol=10 kept both pulse means and both deviations inside the bounds while saving 20 % or
more. trtol=12 and 15 and reltol=1.5e-3 moved the deviation at the bench's VCC by 0.15 to 0.31
points; reltol=2e-3 moved the mean by 0.08 %; xmu=0.3 (damped trapezoidal) took more points and
moved both. maxord=1 took seven times the points of the default on a small RC and MOS deck of
one transistor and was not run on the macro.

**Adaptor at ff_hot**, six mismatch samples, seed 1 (code, code errors, margin mV, imean_err %):

| sample | baseline | trtol=10 |
|---|---|---|
| 1 | 15, 0, 43.26, 0.440 | 15, 0, 36.10, 0.602 |
| 2 | 12, 0, 36.61, 0.521 | 12, 0, 37.41, 0.744 |
| 3 | 13, 0, 42.69, 0.244 | 13, 1, 42.45, 0.391 |
| 4 | 11, 0, 42.83, 0.236 | 11, 0, 42.84, 0.320 |
| 5 | 14, 0, 41.12, 0.848 | 14, 2, 36.88, 1.000 |
| 6 | 16, 0, 42.69, 0.336 | 16, 0, 43.63, 0.576 |
| CPU s (user + sys) | 1,969.2 (988 s wall) | 1,574.9 (-20.0 %; 796 s wall) |

trtol=10 fails: three wrong codes in two samples (sample 3 read 5 at 85 kOhm for 6; sample 5 read 4
at 55 kOhm and 3 at 65 kOhm, for 3 and 4), and two samples' margins moved by 7.2 and 4.2 mV. The
trim took the same codes, and the held VFB moved by under 3 mV and stood 46 mV or more from the
nearest tap, so the inputs were right and the decision went wrong after them, as in
notes/comparator-charge-tolerance.md; the margin figure is taken on the held inputs and does not
show it. The wrong runs were not rerun with nodes saved. The likely cause is that note's: trtol
scales the step that the truncation error allows as chgtol does, so at trtol 10 the comparators'
regenerating nodes may again move too far in one step.

**Not available.** ngspice-45 here showed no voltage-based truncation control: `.option newtrunc`
and `ltereltol=` changed no time point on a small deck, as did a made-up option name; ngspice
ignores option names it does not know, with no warning, so an option that is accepted has not
shown that it acts.

**Conclusion.** No option set tried passes the drive and adaptor checks with 20 % saved;
`[spice] options` stays `chgtol=1e-16`. The comp, phase and trim benches were not rerun,
because no set reached that stage. With chgtol at 1e-16, loosening the step control by
trtol or reltol (the only options that cut the time points by 20 % or more) either moves the
pulse figures or gives wrong comparator decisions at ff_hot. What is left to cut CPU time is
the circuit's own cost (transistors, and the time points at the clock handovers), not the
options.

## Device bypass (chgtol 1e-16 kept)

**Why.** The clean-clone CI of e95a64e took 477.6 CPU minutes, and the CI machine cut it at
7200 s in its faults stage (notes/macro-speed.md). ngspice's `bypass=1` reuses a transistor's last
evaluation while its terminal voltages and current move by less than reltol; it was last tried
with the default charge tolerance (notes/comparator-charge-tolerance.md).

**Seen.** A 6.03 us slice of the tt drive deck at 20 kOhm (`ngspice -b` with signoff's
.spiceinit, the two runs side by side): 114.5 s of analysis without bypass and 68.7 s with it
(-40 %), 6,435 and 6,370 time points, pulse mean from 1 to 5 us after TRIG 31.0555 and 31.0607 uA.
Most of the time is spent evaluating transistors (load time 86.5 of 112.8 s of the transient
without bypass, 50.0 of 68.1 s with it).

With `bypass=1` in `[spice] options` (every simulation):

- drive, tt, 20 kOhm: 30.889 uA (30.8693 without), half-period 0.533 % (0.424), settling
  0.406 % (0.496); at VCC 5.0 V 30.929 uA (30.925), 0.676 % (0.704), 0.580 % (0.285).
- adaptor at ff_hot, six samples: the trim took the same codes (15, 12, 13, 11, 14, 16), but
  samples 2 and 6 each read one wrong code, and the margins were 42.93, 41.54, 43.03, 43.71,
  41.11 and 37.39 mV against 43.26, 36.61, 42.69, 42.83, 41.12 and 42.69. The likely cause: a
  comparator's regeneration starts from changes below the bypass test's reltol, which the bypass
  passes over.

With `.option bypass=1` in single decks:

- startup at ff_hot, cases 1 and 5 (VCC first): ngspice stops with "timestep too small" at
  0.36 ns (node xtop.xiref.st4), where without bypass they ran to 346 and 94 ns; cases 4 and 6
  were not run so.
- drive at ss_cold, 20 and 100 kOhm: 30.783 and 30.748 uA (30.7973 and 30.7688 in the CI of
  e95a64e), half-period 0.342 and 0.786 % (0.499, 0.647), settling 0.525 and 0.386 % (0.336,
  0.077), bias excursion 7.95 and 8.84 mV (7.79, 8.75), residual 6.27 and 8.60 mV (6.29, 8.56).
- trim at tt, samples 1-4: the same codes (15, 12, 13, 11); the trimmed currents at 20 and
  100 kOhm and at 20 kOhm with VCC 5.0 V within 0.15 % of the CI of e95a64e (29.8905-30.0648 uA
  against 29.8909-30.0688), the worst error 0.365 % (0.364).
- a tester deck (tatsi/tester.py, trim sample 1's header, code 16, 50 kOhm, 11.03 us, the two
  runs side by side in libngspice): 121.8 s of CPU without bypass and 77.8 s with it (-36 %),
  pulse mean from 4 to 10 us after TRIG 30.2032 and 30.1949 uA.
- the tt drive deck at 20 kOhm (25 us), eight at once, four with bypass and four without: 169-213
  s of CPU with it and 228-277 s without (-25 % on the means), 22,675 time points each without.

With bypass in the adaptor's runs per load up to 4 us after TRIG and off from there (`stop when`,
`option bypass=0`, `resume`), so that SMP, STRB and every decision ran without it: no wrong code
in the eight samples that finished (six at ff_hot, two at ss_cold), but the divider ratio error rose from 0.19-0.21 to
0.26-0.32 % at ff_hot and from 2.31 to 2.86 % at ss_cold sample 1, and ff_hot sample 2's margin
moved from 36.61 to 42.91 mV. The likely cause: the divider and the holds integrate picoampere
currents over the microseconds before SMP, below the bypass test's absolute current tolerance.
Not kept; the runs were stopped after eight of the twelve samples.

**Kept** (commit a955783). `.option bypass=1` in the decks whose figures are currents, voltages
and power over whole periods, and where no comparator's decision is read: the drive and headroom
decks, the production trim's search and its figures (tatsi/tester.py), and the model bench's
whole-macro run. The adaptor's runs per load, the startup, open, series and offstate decks and the
block benches (comp, phase, divider) run without it. tatsi_phase's latches still decide in every
whole-macro deck; a wrong decision there stops the handovers and shows in every current row
(notes/phase-charge-tolerance.md), which the runs above and the CI did not show.

**Its clean-clone CI (a955783; a089b21 gave the same figures).** Every row passed or missed as in
the CI of e95a64e, with the
same six on signoff/pending. Compared as the README table gives them (least and greatest of a
row at a corner), the bypassed figures moved by up to 0.05 uA (0.16 %, ff_hot) in the pulse means,
0.16 points in half-period, 0.31 points in settling (ss_cold, 0.39-0.52 %), 0.22 mV in the bias
excursion, 0.19 mV in the residual, 0.02 uA in the trimmed currents (imean_trimmed 29.87-30.10 uA,
trimmed_error 0.22-0.44 %) and 0.13 points in model_agreement (0.14-0.24 %); headroom 0.08-0.17 %
(0.05-0.22); untrimmed_3sigma 28.87-32.69 uA (28.88-32.65). The adaptor's figures
at ss_cold moved (worst margin 30.92 to 36.54 mV, worst trimmed_corners 1.012 to 0.797 %) while
its runs per load had no bypass, which points to a trim code that changed; sample 6's search read
29.837 uA at code 16 and 30.138 uA at 17, 0.16 and 0.14 % from 30 uA, and took 17. The earlier
run's codes were not kept, so which sample moved was not confirmed. Its CPU time is in
notes/macro-speed.md: the machine was slower during that run, and the figure does not show the
saving.
