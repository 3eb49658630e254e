# Adaptor bench: eight loads in one transient handed each decision the last one's charge

**Seen.** To save the restarts, the adaptor bench was tried with its eight loads as eight pulses
of one transient (TRIG 5.4 us high every 6.6 us, then 7.4 us; loads and VCC altered in the idle
between). At tt it ran; at ff_hot, with mismatch, comparators decided against 50 mV of held
input, each time the opposite of their decision in the pulse before (by-hand rerun of sample 1,
`signoff sim signoff/tatsi.toml adaptor --corner ff_hot --samples 2`: comparator 2 read 1 at
-51 mV and 0 at +50 mV in pulses 2 and 3), and the first tries also caught the phase logic's
race (notes/phase-race-through.md).

**Cause.** Not separated. The StrongARM's tail node floats between decisions and is still
moving a few microseconds after one (the comparator bench had shown a second decision 1.1 us
after a first differing by more than 1 mV), and in the product decisions are 1.25 ms apart;
but these runs also had ngspice's default charge tolerance, with which latches in this macro
resolved the wrong way under mismatch (notes/phase-race-through.md). With one transient a load
and the default tolerance an ff_hot sample still had four wrong codes in CI; with chgtol 1e-16,
three ff_hot samples had none (margin 42.6-43.2 mV).

**Fix.** The bench is back to one transient a load from power-up, 6.93 us each, which is also
less simulated time than eight pulses with idles between (55 us against 59 us). The comparator
itself is not changed for it; a reset of its tail node in the idle would make a bench with close
decisions pass too, at a cost in decision time that the 20 ns budget at ss_cold cannot spare
today (19.9 ns).
