# Output stage: the floating Ak/Bk pair rests high under the new phase timing

**Seen.** With the phase timing of that moment (DSj rising 0.5 to 2 ns after STj falls), the first `out`
bench loaded ELEC only with rload. Extracted, tt, 100 kOhm, the resting pair climbed to the
level of the cascode's source (about VCC - 0.64 V), and ELEC stepped +0.7 V each time the
arriving half's SO closed. With the next stage on ELEC (tatsi_cdiv's MIM, about 2 pF), the pair
rests at ELEC + 0.66 V. ELEC then steps +124 mV when SO closes, and 48 mV of that is left 100 ns
later, at the mid-phase edge where the comparators now decide. These figures come from hand
runs of the deck that `signoff sim signoff/outstage.toml out --corner tt --at rload=100e3` writes.

**Cause.** SO of the leaving half opens about 1 ns after its ST falls, while the source and the
charge on its cascode node Qk still flow. That charge lands on the small pair capacitance
(about 0.1 pF of wiring on each of Ak and Bk, and junctions) and not on ELEC. In the old timing,
DS rose 10 ns later and the pair rested near ELEC + 0.3 V. The charge is not lost: it reaches
ELEC when the next SO closes, so the pulse mean holds (function_block 30.78-31.02 uA, every
corner). But it steps ELEC close to the strobe (F9).

**Fix in this block.** The `out` bench now loads ELEC with the divider, as the macro does. A
bench without that load shows steps that the macro will not have. Ak and Bk are kept short:
88 fF and 109 fF of extracted wiring, and ELEC 21 fF.

**Not fixed here.** The step comes from the order of DSj and STj. A later DSj rise (about 10 ns
after STj falls) would put the tail on ELEC again. That is a change to tatsi_phase: it was made there
(DS now lags ST by about 10 ns, 9.3-13.4 ns over the corners; notes/phase-redesign.md).
