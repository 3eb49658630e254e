# Comparator offset at the low taps

**Seen.** Bench comp, `signoff sim signoff/tatsi.toml comp --corner tt --samples 10`, the
track-and-hold tatsi_sacomp (pfet_01v8_lvt 10/2 pair, tail 1/0.5): offset mean and sigma over
10 samples 3.48 / 8.83 mV at the 0.3 V tap, 0.83 / 3.48 mV at 0.6 V, 0.99 / 3.58 mV at 0.9 V.
Rows: 3 sigma about the mean -23.0..+30.0 mV at 0.3 V (missed, budget 12 mV), -9.6..+11.3 mV at
0.6 V and -9.8..+11.7 mV at 0.9 V (met, narrowly). In the same samples the differential kickback
at the 1 mV decision reached 2.55 mV (mean 1.14 mV; budget 2 mV, met without mismatch).

**Cause.** At a low input the PMOS pair runs at a large overdrive (gate 0.3 V, source near
VDD), so the mismatch of its current factor and the latch's offset, divided by a small gm/Id,
add to the threshold mismatch. Scratch decks outside the repository (same comparator with ideal
input sources, 10 mismatch seeds at tt, offset by bisection) showed the levers:

| pair | tail | sigma at 0.3 / 0.6 / 0.9 V (mV) | decision at 0.9 V, ss_cold (ns) |
|---|---|---|---|
| LVT 10/3 (first cut) | 2/0.15 | 9.9 / 6.3 / 4.8 | 13.9 |
| LVT 10/3, latch 4/1 and 2/1 | 2/0.15 | 10.7 / 6.4 / 4.1 | 35 |
| LVT 10/3 | 0.5/1 | 6.4 / 3.6 / 2.7 | 30 |
| LVT 6/3 | 1/0.5 | 8.2 / 5.3 / 4.3 | 20.4 |
| LVT 9/2 | 1/0.5 | 8.4 / 4.5 / 3.2 | 14.4 |
| LVT 12/2 | 1/0.5 | 7.6 / 3.5 / 2.7 | 13.9 |
| pfet_01v8 4/2 | 2/0.15 | 6.8 / 3.5 / (no decision) | none |

A larger latch does nothing; limiting the tail helps most, but the decision time at 0.9 V, slow
and cold, sets how far. A larger pair costs divider capacitance that does not follow the MIM
corner (about 1.5 fF per um2 in reset), which the ratio budget (R7) cannot spare. The pair
chosen, LVT 10/2 with a 1/0.5 tail, decides in 14.9 ns at 0.9 V, ss_cold.

**Fix.** Open. The 12 mV budget was derived at the 0.8 and 0.9 V taps (85 and 95 kOhm); there
it is met. At the 0.3 V tap (25 and 35 kOhm, VFB 50 mV from the tap) the budget's other terms
scale with VFB (current 2.1%, ratio 0.5%, ladder 0.3% of 0.25..0.35 V, about 7 mV with the
2 mV kick), which leaves about 40 mV for the comparator; the adaptor row itself (codes at 25..95
kOhm with mismatch) is the judge. Ways to meet 12 mV at every tap: a tail current that does not
grow at low inputs (a bias from VDD, with its static current), or an offset correction during
DRST, whose capacitors would sit on the holds rather than on VFB. Also seen: a second decision
1.1 us after the first can differ from a first one by more than 1 mV (sample 4, 0.3 V tap);
the tail node is still decaying from the first decision. In the macro decisions are 1.25 ms
apart; a bench that strobes every few microseconds sees it. A reset of the tail node with CKB
(one NMOS) would make each decision start alike.
