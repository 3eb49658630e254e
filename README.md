# TATSI: a 30 uA neural stimulus driver (SKY130 hard macro)

TATSI drives an implanted electrode of 20 to 100 kOhm with 30 uA pulses (800 Hz, 40% duty) for a
seizure-control chip. Two cascoded PMOS current sources take turns every 200 ns (2.5 MHz), each
behind its own 10 pF MIM blocking capacitor, so that a capacitor carries the stimulus for one
turn (rising 0.6 V) and is emptied while the other drives: the high-frequency current-switching
blocking-capacitor technique of "Implantable stimulus driver with adaptive loading for epileptic
seizure control" (section 2.2). A capacitive divider and a 3-bit flash of StrongARM comparators
sort the electrode voltage into eight 300 mV groups once a pulse, for the host's VCC select. The
amplitude is trimmed once in production (5-bit, 1% steps). Core supply VDD 1.8 V +/-10%, output
supply VCC 2.5 to 5.0 V, 0 to 70 C.

```
 IREF 1uA ->[tatsi_iref: 5-bit trim]--IOUT 3uA, IBC 2uA-----------------------------+
 TRIM[4:0] ->|                                                                     |  VCC 2.5..5.0 V
 CLK 5MHz -->[tatsi_phase]--ST1,DS1,ST2,DS2-->[4x tatsi_ls]--0/VCC pairs-->[tatsi_out]
 TRIG ------>|  /2, sync,  |--IDLE------------------------------------------>| 1:10:10 mirror, 2x10 pF,
 RST_N ----->|  sequence   |--STRB (once a pulse)--+                         | series, SO, SD, park,
             |             |--DRST--+              |                         | ELEC ground switch
             |             |--EOP   |              |                         +--ELEC--> electrode R [+C]
                                    v              v                                   |
                     [tatsi_cdiv 1/3]<---------------------------------------------ELEC
                          VFB --> [7x tatsi_sacomp] <-- [tatsi_ladder] <-- VREFL 1.0 V
                                        --> T[7:1] (VCC select logic: not built yet)
```

## Results

Figures from the clean-clone `.ci/run` of 2026-12-23 (commit 25c46cd; the run of 59895bb gave the same
figures and ended SIGNOFF OPEN in 39 min 37 s) (signoff 1.6c, `signoff run
signoff/tatsi.toml`, 37 min 52 s for the whole of `.ci/run` on 8 cores), all on the **schematic**
(xschem leaves, estimated wire loads, no layout yet). Corners: tt 1.8 V 27 C; ss_cold 1.62 V 0 C,
low MIM; ff_hot 1.98 V 70 C, high MIM. Mismatch rows: fixed seeds at tt (trim 10 samples,
untrimmed 20) or at each corner (adaptor 6 a corner). Worst value over the row's loads and samples.
The startup row's tt and ss_cold values are from a later `signoff sim signoff/tatsi.toml startup` run
with the bench's case c ramped (the CI run had the supplies stepped; it stopped at ff_hot too).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical: pulse mean, 20/100 kOhm, 0/1 uF | 28.5..31.5 uA | 30.10..30.20 | - | - | met |
| function_corners: pulse mean, 1 uF, code 16 | 28.5..31.5 uA | 30.10..30.20 | 30.09..30.15 | 30.12..30.30 | met |
| imean_typical_code: pulse mean, code 16 | 28.5..31.5 uA | 30.10..30.20 | 30.09..30.15 | 30.12..30.30 | met |
| imean_trimmed: after the production trim (10 samples) | 28.5..31.5 uA | 29.88..30.23 | - | - | met |
| half_period: worst 200 ns mean against the pulse mean | <= 10 % | 3.01 | 1.98 | 4.19 | met |
| headroom: 2.0 V to 1.5 V headroom, 35/100 kOhm | <= 5 % | - | 0.235 | - | met |
| settling: 2 us after TRIG | <= 10 % | 1.07 | 0.74 | 1.50 | met |
| adaptor: wrong codes, 25..95 kOhm (6 samples a corner) | 0 | 0 | 0 | 0 | met |
| offstate_leakage | <= 50 nA | - | - | 0.0017 | met |
| overhead_power: 100 kOhm, VCC 5.0 V | <= 220 uW | 110.3 | - | - | met |
| untrimmed_3sigma (stretch): mean +/- 3 sigma, 20 samples | 27..33 uA | 26.97..32.55 | - | - | missed (stretch) |
| model_agreement, model_trimmed_error (and stretch rows) | 2 %, 5 % | not built | | | pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | | not built | | | pending |
| *own:* bias_excursion (R1): VBP or VCASC | <= 10 mV | 8.66 | 8.78 | 8.71 | met |
| *own:* cap_residual: V(Ck) before its next turn | <= 10 mV | 6.96 | 7.77 | 6.67 | met |
| *own:* imean_vcc5_typical_code (S1): 20 kOhm at VCC 5.0 V | 28.5..31.5 uA | 30.24 | 30.19 | 30.34 | met |
| *own:* imean_trimmed_vcc5 (S1, S2): trimmed, 20 kOhm, VCC 5.0 V | 28.5..31.5 uA | 30.01..30.26 | - | - | met |
| *own:* trimmed_error (R8) | <= 2.1 % | 0.87 | - | - | met |
| *own:* adaptor_margin (R5, R7, R8): min VFB - tap | >= 22.8 mV | 40.6 | 34.6 | 43.9 | met |
| *own:* divider_ratio (R7) | <= 0.5 % | 0.12 | 0.74 | 0.52 | missed, pending |
| *own:* startup_charge (R4) | <= 1 pC | 0.93 | 0.97 | no value | ff_hot pending |
| *own:* open_vfb_high / open_vfb_low (R2) | <= 1.98 V / >= 0 V | 1.677 / -0.0165 | 1.665 / -0.0174 | 1.685 / -0.0158 | high met, low missed, pending |
| *own:* open_code (R2) | 7 | 7 | 7 | 7 | met |
| *own:* series_idle / series_code (R2) | <= 0.05 V / 0 | 1.8e-5 / 0 | 2.1e-5 / 0 | 1.7e-5 / 0 | met |

Speed (R9): a whole-macro drive deck (25.03 us simulated) took 142-180 s in that run with eight
decks side by side: about 5.7 to 7 s a simulated microsecond, against the 2 s budgeted
(notes/macro-speed.md). The spec check took 2,269 s of the 37.9 min.

`make` at typical into 50 kOhm (schematic, `signoff sim ... drive --corner tt`): 30.11 uA,
half-period deviation 1.7%, settling 0.006%, overhead 89.5 uW, bias excursion 4.8 mV, residual
6.4 mV:

![drive at typical](doc/drive_typical.png)

## Use

    make          # netlists, then the whole driver at typical into 50 kOhm: its figures,
                  # and doc/drive_typical.png (electrode current, both capacitor voltages)
    make test     # pytest, then `signoff run` on each configuration in signoff/

Both install the Python packages they use (requirements.txt). The project needs these tools
on PATH and does not build them: **`signoff`** (the project's sign-off command), xschem,
ngspice, and the SKY130 kit under `$PDK_ROOT` (default /opt/pdk). `signoff run` ends with a
verdict line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is on
the pending list `signoff/pending`, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | the leaves, one block a file: tatsi_iref, tatsi_out, tatsi_ls, tatsi_phase, tatsi_cdiv, tatsi_ladder, tatsi_sacomp |
| `spice/tatsi_top.spice` | the macro, hand-written, with its ports |
| `benches/` | plain ngspice decks; `host.inc` is what the host gives the macro in every whole-macro deck |
| `tatsi/` | Python: the production trim (`trim.py`), the tester stand-in (`tester.py`), the one-process ngspice driver (`ngspice.py`), measurements (`measure.py`, `drive.py`), plot |
| `tests/` | pytest; `cases/` inputs written here; `fixtures/` inputs from elsewhere; `faults/` planted bugs |
| `signoff/` | `tatsi.toml` (cells, benches, the project's own rows), `tatsi.limits.toml` (locked copy), `pending` |
| `docs/` | `review.md` (design-review findings and what shows each), plots |
| `notes/` | design failures met, each with its cause and fix |
