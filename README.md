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

RESULTS_TABLE

## Use

    make          # netlists, then the whole driver at typical into 50 kOhm: its figures,
                  # and docs/drive_typical.png (electrode current, both capacitor voltages)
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
