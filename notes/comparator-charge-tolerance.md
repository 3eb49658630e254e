# Default charge tolerance tried again: the comparators' latches flip between time points

**Why it was tried.** chgtol 1e-16 costs CI most of its time. On a 4 us slice of the tt drive deck
(20 kOhm) ngspice took 14,034 transient iterations with chgtol 1e-16 and 7,681 with the default
(1e-14 C); on an 8 us slice, seven runs side by side, 39.0 s against 23.7 s (chgtol 1e-15: 26.3 s),
with the pulse mean 30.887 against 30.903 uA. With a 10 ns maximum step instead of 5 ns the default
took 21.9 s (30.903 uA); with `bypass=1` 12.8 s against 16.5 s (three runs side by side), the pulse
mean 30.930 uA.

**Tried** (each: `signoff sim signoff/tatsi.toml adaptor --corner ff_hot --samples 6`, extracted
output stage, 10 ns maximum step):

1. tatsi_phase's four TG flops made static (a clocked keeper on master and slave, as the
   synchroniser has), the default charge tolerance and `bypass=1`: wrong codes in every sample
   (up to 5), and in samples 5 and 6 the trim read 22.6 uA at code 16 (about 31 uA elsewhere).
2. The same without bypass: the same two samples read 22.6 uA at code 16; wrong codes in four
   samples.
3. The same with chgtol 1e-15: the trim right in every sample, but 1 to 4 wrong codes in four of
   the six samples, while every comparator's held input stood 35 mV or more the right way at its
   decision (adaptor_margin 35.0-41.1 mV).

**Trace of one wrong code** (sample 2, 25 kOhm, comparator 1, attempt 3, the tester's deck rerun
by hand with the comparator's nodes saved): held VFB 0.247 V against the 0.300 V tap, so T1 must
be 0. 1.1 ns after STRB O1 led (0.71 V against 0.37 V), as it should; at the next time point,
0.7 ns later, O2 led (0.97 V against 0.18 V) and went on to VDD, and O1 then alternated
+/-2 mV from one time point to the next: trapezoidal ringing. The latch flipped between two time
points. The same deck with the default tolerance, with chgtol 1e-16 and with gear integration
(default tolerance) each resolved it the right way: which decision goes wrong depends on where the
steps fall, so a few runs passing show nothing.

**Cause.** Numerical: the StrongARM's and the flops' regenerating nodes are a few femtofarads, and
with chgtol at 1e-14 or 1e-15 C the time-step control lets them move further in one step than the
regeneration allows. The static flops did not help (the comparators are the same kind of node).

**Fix.** chgtol 1e-16 stays for every simulation; tatsi_phase keeps its TG flops (the keepers added
32 transistors and did not help); bypass is not used. What was kept from this round: the 10 ns
maximum step for the drive, headroom and tester decks (the pulse mean moved under 0.001 % on the
slice), the trim in three measurements (tatsi/trim.py), and the adaptor's run per load cut to
5.2 us after TRIG.

**A static counter that counted twice.** In attempt 1 the TSPC strobe counter was first replaced by
static TG toggle stages (ripple, each stage clocked by the one before through a local inverter).
The phase bench then gave the strobe 2.9 us (tt) and 3.3 us (ff_hot) after the run's start instead
of 4.1 us: with the clock phases made by one small inverter from a slow edge, master and slave were
both open long enough for the new count to pass through both, and a stage toggled twice on one
edge (seen in a by-hand run at ff_hot: c1 fell and rose within 0.5 ns of c0's fall). With strong
local two-inverter clocks the sequence did not start at ff_hot. The TSPC counter, with its one
clock wire, stays.
