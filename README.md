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
 CLK 5MHz -->[tatsi_phase]--ST1,DS1,ST2,DS2-->[4x tatsi_ls]--0/VCC pairs-->[tatsi_out] (drawn)
 TRIG ------>|  /2, sync,  |--IDLE------------------------------------------>| 1:10:10 mirror, 2x10 pF,
 RST_N ----->|  sequence   |--SMP, STRB (once a pulse)--+                    | series, SO, SD, park,
             |             |--DRST--+                   |                    | ELEC ground switch
             |             |--EOP   |                   |                    +--ELEC--> electrode R [+C]
                                    v                   v                              |
                     [tatsi_cdiv: Ctop]-VFB-> [7x tatsi_sacomp: holds, StrongARM] <- [tatsi_ladder] <- VREFL
                                        --> T[7:1] --> [tatsi_vccsel.sv] --> VSEL[2:0] (host: VCC)
```

SMP opens each comparator's two hold switches at a mid-phase clock edge, where nothing in
tatsi_out moves; STRB decides 2-10 ns later on the held VFB and tap, so the StrongARM's kick
lands on two equal hold capacitors and not on VFB, the taps or ELEC.

## Results

**The last clean-clone CI run** (`bash .ci/run` on a fresh clone with ../shared beside it, empty
HOME, under `/usr/bin/time`) was of commit a089b21: 74 min 4 s wall and 470.6 CPU minutes (user
28,075 s + sys 158 s) on 8 cores; pytest 241 passed; `signoff run signoff/outstage.toml` ended
**SIGNOFF PASS**; `signoff run signoff/tatsi.toml` ended **SIGNOFF OPEN** (60 of 66 spec items
passed, every other on signoff/pending; the three planted faults caught). The commits after it
change documents only.

The table below was written by `python3 -m tatsi.results build/signoff/tatsi
build/signoff/outstage` from that CI run's own files. "layout" means tatsi_out extracted from its
drawn layout alone (signoff/outstage.toml); "schematic" is signoff's word for the whole-macro
rows, in which tatsi_out is its extracted layout (parasitics "c") and every other block is its
xschem schematic; "model" rows come from tatsi/model.py with its parameters from the model bench's
block runs at the corner; "RTL, gates" is tatsi_vccsel in Icarus (RTL, and the routed netlist of
kit cells) and in the stock OpenROAD flow. The model column gives the model's pulse mean at code
16 into 20 and 100 kOhm at each corner, beside the transistors' code-16 rows. Values are the least
and greatest over the row's loads and samples.

| row | limit | tt | ss_cold | ff_hot | on | model (tt; ss_cold; ff_hot) | status |
|---|---|---|---|---|---|---|---|
| function_typical | 28.5..31.5 uA | 30.86..30.89 | - | - | schematic | 30.82..31.03; 30.75..30.92; 30.94..31.22 | pass |
| function_corners | 28.5..31.5 uA | 30.86..30.89 | 30.75..30.79 | 31.02..31.06 | schematic | 30.82..31.03; 30.75..30.92; 30.94..31.22 | pass |
| imean_typical_code | 28.5..31.5 uA | 30.88..30.89 | 30.75..30.78 | 31.02..31.07 | schematic | 30.82..31.03; 30.75..30.92; 30.94..31.22 | pass |
| imean_trimmed | 28.5..31.5 uA | 29.87..30.1 | - | - | schematic | - | pass |
| half_period | <= 10 % | 0.5326..0.6278 | 0.3418..0.7859 | 0.391..0.7349 | schematic | - | pass |
| headroom | <= 5 % | - | 0.07627..0.1689 | - | schematic | - | pass |
| settling | <= 10 % | 0.2353..0.4063 | 0.3859..0.5248 | 0.3486..0.8546 | schematic | - | pass |
| adaptor | 0 | 0 | 0 | 0 | schematic | - | pass |
| offstate_leakage | <= 50 nA | - | - | 0.0001843..0.0009055 | schematic | - | pass |
| overhead_power | <= 220 uW | 127 | - | - | schematic | - | pass |
| untrimmed_3sigma | 27..33 uA | 28.87..32.69 | - | - | schematic | - | ? (stretch) |
| model_agreement | <= 2 % | 0.2357 | 0.1424 | 0.2149 | model | - | pass |
| model_trimmed_error | <= 5 % | 2.208 | 1.803 | 3.104 | model | - | pass |
| model_untrimmed_error | reported | 6.143 | 5.843 | 6.626 | model | - | ? (stretch) |
| model_trim_yield | reported | 100 | 100 | 100 | model | - | ? (stretch) |
| logic_bench | 0 | 0 | - | - | RTL, gates | - | pass |
| logic_reset | 0 | 0 | - | - | RTL, gates | - | pass |
| flow_setup | >= 0 ns | 56.58 | - | - | RTL, gates | - | pass |
| flow_hold | >= 0 ns | 0.1337 | - | - | RTL, gates | - | pass |
| flow_violations | 0 | 0 | - | - | RTL, gates | - | pass |
| bias_excursion | <= 10 mV | 8.121..9.255 | 7.954..8.836 | 8.295..9.605 | schematic | - | pass |
| cap_residual | <= 10 mV | 5.341..7.579 | 6.266..8.597 | 5.035..6.668 | schematic | - | pass |
| imean_vcc5_typical_code | 28.5..31.5 uA | 30.93 | 30.78 | 31.14 | schematic | - | pass |
| early_pulse | reported | 25.54 | - | - | schematic | - | ? (stretch) |
| early_pulse_turn_min | reported | -0.1762 | - | - | schematic | - | ? (stretch) |
| early_pulse_turn_max | reported | 44.59 | - | - | schematic | - | ? (stretch) |
| open_vfb_high | <= 1.98 V | 1.697..1.697 | 1.692..1.692 | 1.7..1.7 | schematic | - | pass |
| open_vfb_low | >= 0 V | -0.04326..-0.04326 | -0.05027..-0.05027 | -0.03718..-0.03718 | schematic | - | fail |
| open_code | 7 | 7 | 7 | 7 | schematic | - | pass |
| series_idle | <= 0.05 V | 0.009512 | 0.01122 | 0.00901 | schematic | - | pass |
| series_code | 0 | 0 | 0 | 0 | schematic | - | pass |
| iref_overshoot | <= 10 % | 0 | 0 | 0.03193 | schematic | - | pass |
| imean_trimmed_vcc5 | 28.5..31.5 uA | 29.91..30.11 | - | - | schematic | - | pass |
| trimmed_error | <= 2.1 % | 0.216..0.4417 | - | - | schematic | - | pass |
| adaptor_margin | >= 22.8 mV | 39.62..43.26 | 36.54..41.67 | 36.61..43.26 | schematic | - | pass |
| trimmed_corners | <= 5 % | 0.2028..0.6181 | 0.2248..0.7971 | 0.2361..0.8483 | schematic | - | pass |
| divider_ratio | <= 0.5 % | 0.1355..0.1525 | 2.118..2.313 | 0.1926..0.2146 | schematic | - | fail |
| phase_strobe_count | 1 | 1 | 1 | 1 | schematic | - | pass |
| phase_strobe_time | 4.05..4.15 us | 4.101 | 4.102 | 4.103 | schematic | - | pass |
| phase_smp_to_strobe | 2..10 ns | 4.837 | 4.488 | 6.245 | schematic | - | pass |
| phase_strobe_quiet | >= 20 ns | 86.15 | 86.63 | 81.59 | schematic | - | pass |
| phase_ds_lead_min | >= 2 ns | 2.982 | 2.876 | 3.764 | schematic | - | pass |
| phase_ds_lead_max | <= 5 ns | 3.44 | 3.356 | 4.209 | schematic | - | pass |
| phase_ds_lag_min | >= 5 ns | 10.35 | 9.325 | 13.3 | schematic | - | pass |
| phase_ds_lag_max | <= 20 ns | 10.52 | 9.45 | 13.46 | schematic | - | pass |
| phase_eop_after_strobe | 1 | 1 | 1 | 1 | schematic | - | pass |
| phase_eop_short_pulse | 0 | 0 | 0 | 0 | schematic | - | pass |
| phase_reset | 0 | 0 | 0 | 0 | schematic | - | pass |
| phase_edge | <= 1 ns | 0.5038 | 0.7966 | 0.5216 | schematic | - | pass |
| phase_vdd_power | <= 15 uW | 5.022 | 3.406 | 11.22 | schematic | - | pass |
| comp_offset_0p9 | -12..12 mV | - | - | - | schematic | - | pass |
| comp_offset_0p6 | -12..12 mV | - | - | - | schematic | - | pass |
| comp_offset_0p3 | -12..12 mV | - | - | - | schematic | - | fail |
| comp_decide | <= 20 ns | 6.704 | 19.89 | 5.004 | schematic | - | pass |
| comp_kickback | <= 2 mV | 0.8736 | 0.7502 | 0.9092 | schematic | - | pass |
| comp_elec_strobe | <= 10 mV | 4.278 | 3.661 | 4.499 | schematic | - | pass |
| comp_gates_on_vfb | <= 85 fF | 29.49 | 31.4 | 27.56 | schematic | - | pass |
| comp_static_current | <= 5 nA | 0.265 | 0.2769 | 0.3477 | schematic | - | pass |
| divider_ratio_block | -0.5..0.5 % | 0.07574 | -0.3466 | 0.2368 | schematic | - | pass |
| divider_vfb_5v | <= 1.67 V | 1.662 | 1.655 | 1.667 | schematic | - | pass |
| divider_rst_leakage | <= 100 pA | - | - | 3.494 | schematic | - | pass |
| ladder_tap_error | <= 0.3 % | 0.0001333 | 7.5e-05 | 0.0001667 | schematic | - | pass |
| ladder_current | <= 5 uA | 4.088 | 4.895 | 3.48 | schematic | - | pass |
| divider_codes | 0 | 0 | 0 | 0 | schematic | - | pass |
| loop_vsel | 0 | 0 | - | - | schematic | - | pass |
| loop_code | 0 | 0 | - | - | schematic | - | pass |
| loop_current | 0 | 0 | - | - | schematic | - | pass |
| logic_routed | 0 | 0 | - | - | RTL, gates | - | pass |
| logic_routed_reset | 0 | 0 | - | - | RTL, gates | - | pass |
| function_block | 28.5..31.5 uA | 30.85..30.93 | 30.79..30.87 | 30.95..31.03 | layout | - | pass |

Rows with a run that gave no value are left out. startup_charge has no value at ff_hot cases 1
and 3 (ngspice stops with "timestep too small" while VCC ramps with VDD at 0, pending); the other
seven runs gave case 1 (VCC first) 1.50 pC at tt and 1.51 pC at ss_cold against 1 pC, case 2
0.05 pC, case 3 0.71 and 0.88 pC. first_pulse and first_pulse_turns (the first pulse, TRIG 20 us
after the later supply, startup cases 4-6) have no value at ff_hot case 5 (VCC first, ngspice stops
at 94 ns, pending); the other eight runs gave pulse means of 30.91-30.92 uA at tt, 30.80 uA at
ss_cold and 31.10-31.11 uA at ff_hot, and turns from 2 us after TRIG within 0.68-1.17 % of them.
The stretch rows early_pulse* keep a pulse triggered 2 us after power-up (tt, supplies together)
on record: turns from -0.18 to 44.59 uA, pulse mean 25.54 uA. Stretch rows: untrimmed_3sigma 28.87-32.69 uA (3 sigma
about the mean of 20 samples, against 27-33 uA); the model's untrimmed error (3 sigma) 5.8-6.6 %
and trim yield 100 % of 24 dice. function_block comes from `signoff run signoff/outstage.toml`
(DRC clean in KLayout's deck and Magic's rules, LVS matched, the planted layout fault caught by
lvs). In signoff/tatsi.toml the planted faults were caught by phase_strobe_quiet (tatsi_phase),
logic_bench (tatsi_vccsel's jump to 7 compared with > for >=) and model_trimmed_error (tatsi_iref's
fixed leg entered as 48 units for 84). The loop bench (tatsi/loop.py) ran the whole macro with
tatsi_vccsel synthesised by Yosys into kit cells, in Icarus inside ngspice (d_cosim), and a host
setting VCC = 2.9 + 0.3 VSEL between pulses.

**CI's cost.** 470.6 CPU minutes for the whole of `.ci/run` against the 180 asked for, 74.1
minutes wall on 8 cores (the CI of a089b21; that of a955783, the same code, took 501.2 and 76.5 and
gave the same figures); on a 2-core machine that is some 235 minutes wall, past the 120 at which
CI is cut. From the run folders' file times (each run one ngspice on one core, so these are wall
times of runs that shared the machine): adaptor 124 (18 samples), trim 106 (10 samples), drive 91
(35 runs), startup 48 (19 runs, of which the first-pulse cases 4-6 and the 2 us case take about
43), headroom 20, comp 18, model 10 (three corners), series 9, loop 9, open 7, the rest 11, and the
three faults' reruns 9.2 minutes wall. The drive and headroom decks, the production trim's decks
and the model's whole-macro run use ngspice's device bypass: the tt drive deck took 25 % less CPU
with it than without, four of each sharing the machine, and 36-40 % less with two runs side by
side. This machine ran slower during these CIs than during the one before (the drive deck without
bypass took 228-314 s with eight side by side, against 170 s in the CI of e95a64e), so the totals
do not show the saving (notes/macro-speed.md). The cause of the total is the charge tolerance that
the latches need (chgtol 1e-16 nearly doubles the time points) over the locked sample counts and
20 us windows, which stay. Bypass in the adaptor's runs per load moved its codes and divider
figures, and in the startup deck it stopped ngspice at ff_hot; the comp, phase, divider, open,
series and offstate decks were not tried with it (notes/macro-speed-options.md).

`make` at typical into 50 kOhm (tatsi_out extracted, the rest schematic; `make typical` on commit
99aa060): pulse mean 30.84 uA, worst half-period 0.77 %, settling 0.57 %, overhead 103.5 uW. After
SMP falls (about 4.9 us after TRIG) the holds leave Cbot, ELEC is a lighter node, and each handover
reaches the load as a spike to about 36.5 uA for some 30 ns (32 uA before); the pulse mean and the
half-period figure include it.

![drive at typical](doc/drive_typical.png)

The drawn output stage (`make layout`; 218 x 234 um, mirror in one array with dummies, C1 and C2
in mirror image):

![tatsi_out layout](doc/tatsi_out_layout.png)


## Use

    make            # netlists, then the whole driver at typical into 50 kOhm: its figures,
                    # and doc/drive_typical.png (electrode current, both capacitor voltages)
    make layout     # tatsi_out drawn by Magic (build/layout/tatsi_out.gds) and doc/tatsi_out_layout.png
    make test       # pytest, then `signoff run` on each configuration in signoff/
    make crossings  # each block's bench at the crossings of the ranges (outside CI; notes/crossings.md)
    make logic      # tatsi_vccsel: Verilator's lint and the self-checking Icarus bench
    make flow       # tatsi_vccsel through the stock OpenROAD flow on sky130hd (slow and fast corners)
    make vccsel     # tatsi_vccsel synthesised by Yosys into kit cells, for the loop bench
    make trim       # the production trim for 50 mismatch samples (outside CI): doc/trim_production.csv
    make loop-walk  # the loop from reset at 20 kOhm, 31 pulses (outside CI): build/loop-walk.txt

The Makefile installs the Python packages the project imports (requirements.txt). The project
needs these tools on PATH and does not build them: **`signoff`** (the project's sign-off
command), xschem, ngspice (with its XSPICE code models and d_cosim for Icarus), Magic, netgen,
KLayout, Yosys, Icarus Verilog, Verilator, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (default /opt/orfs/flow), and the SKY130 kit under `$PDK_ROOT` (default /opt/pdk). `signoff run` ends with a verdict line; only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that every failure is on the pending list `signoff/pending`, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | the leaves, one block a file: tatsi_iref, tatsi_out, tatsi_ls, tatsi_phase (generated by `gen_tatsi_phase.py`, which it says), tatsi_cdiv, tatsi_ladder, tatsi_sacomp |
| `spice/tatsi_top.spice` | the macro, hand-written |
| `layout/` | `tatsi_out.tcl`, the drawn output stage (Magic, the kit's device generators); `tatsi_out_png.py` renders doc/tatsi_out_layout.png from the GDS |
| `benches/` | plain ngspice decks; `host.inc` is what the host gives the macro in every whole-macro deck |
| `tatsi/` | Python: the production trim (`trim.py`), the tester stand-in (`tester.py`), the model of errors and noise (`model.py`) and its bench (`modelbench.py`), the loop bench (`loop.py`), the one-process ngspice driver (`ngspice.py`), measurements (`measure.py`, `drive.py`, `startup.py`), plot, the production record (`production.py`), the README's results table (`results.py`) and the datasheet's (`datasheet.py`) |
| `tests/` | pytest; `cases/` inputs written here; `fixtures/` inputs from elsewhere; `faults/` planted bugs |
| `signoff/` | `tatsi.toml` (kind models: leaves, tatsi_out's layout, benches, the project's own rows, the phase fault), `outstage.toml` (kind analog: tatsi_out drawn, its row and the layout fault), their locked copies `*.limits.toml`, `pending` |
| `rtl/` | `tatsi_vccsel.sv`, the VCC select (synthesisable SystemVerilog) |
| `tb/` | its self-checking Icarus bench around a reference model of the rule, and `run.sh` (lint, compile, run) |
| `flow/` | `run.sh`, `config.mk`, `tatsi_vccsel.sdc`: the stock OpenROAD flow on sky130hd, and `flow_report.py`, which reads its reports |
| `crossings/` | `crossings.toml`: the four crossing corners, for `make crossings` |
| `sweeps/` | configurations of the make targets outside CI: `production.toml` (make trim), `loop_walk.toml` (make loop-walk) |
| `doc/` | `datasheet.md` (the reference manual; its table and adaptor plot by `tatsi/datasheet.py`), `design_review.rst` (each review finding and what shows it), `trim_production.csv` (make trim), plots |
| `notes/` | design failures met, each with its cause and fix |
