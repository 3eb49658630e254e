* startup (R4): one power-up case a run, IREF on, TRIG low except where said
* case 1: VCC rises first (0..5 us), VDD at 10..15 us, RST_N released at 17 us, 20 kOhm
* case 2: VDD rises first (0..5 us), VCC at 10..15 us, RST_N released at 17 us, 20 kOhm
* case 3: both supplies over the first 2 us, RST_N held low, TRIG high from 3 to 12 us, 20 kOhm
* cases 4-6, 50 kOhm: supplies together (4), VCC first (5), VDD first (6), each in 1 us and the
* later one 3 us after the first; RST_N released as VDD arrives, TRIG twait after the later supply
* figures: elec_charge_pc, the integral of |I(ELEC)| over the run (a 200 ns turn carries 6 pC),
* and where TRIG starts a pulse, that pulse's (tatsi.startup on startup.txt)

.param scase = 1
.param twait = 20u
.param trimcode = 16
.param tvcc0 = {scase == 2 ? 10u : (scase == 6 ? 3u : 1n)}
.param tvcc1 = {scase == 1 ? 5u : (scase == 2 ? 15u : (scase == 3 ? 2u : (scase == 6 ? 4u : 1u)))}
.param tvdd0 = {scase == 1 ? 10u : (scase == 5 ? 3u : 1n)}
.param tvdd1 = {scase == 1 ? 15u : (scase == 2 ? 5u : (scase == 3 ? 2u : (scase == 5 ? 4u : 1u)))}
.param trst = {scase == 3 ? 1 : (scase < 3 ? 17u : tvdd1)}
.param tfirst = {twait + max(tvcc1, tvdd1)}
.param ttrig = {scase == 3 ? 3u : (scase < 3 ? 1 : tfirst)}
.param ttrigoff = {scase == 3 ? 12u : 1.1}
.param rload = {scase < 4 ? 20k : 50k}
.param tstop = {scase < 4 ? 20u : ttrig + 24.2u}
.param tmax = {scase < 4 ? 5n : 10n}

* the clock starts once VDD is up; in cases 4-6 its rising edges fall 30 ns before TRIG, as in
* the drive bench, so that the synchroniser's pick does not hang on one edge
.param tclk = {scase == 3 ? 0 : (scase < 3 ? tvdd1 : tvdd1 + 170n)}

* supplies and host; the host's 1 uA reference lives on VDD: it rises with VDD and cannot push
* IREF more than a diode above it
vcc vcc 0 pwl(0 0 {tvcc0} 0 {tvcc1} {vcc_max})
vdd vdd 0 pwl(0 0 {tvdd0} 0 {tvdd1} {vdd})
vrst rst 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
vclk clks 0 pulse(0 {vdd} {tclk} 1n 1n 99n 200n)
rclk clks clk 1k
vtrg trgs 0 pwl(0 0 {ttrig} 0 {ttrig + 1n} {vdd} {ttrigoff} {vdd} {ttrigoff + 1n} 0)
rtrg trgs trg 1k
vt4 trim4 0 {vdd}
vtz trimz 0 0
biref vdd iref i = 1e-6*min(1, max(0, v(vdd)/1.5))
dcl iref vdd dclamp
.model dclamp d(is=1e-14 n=1)
vrefl vrefl 0 1.0
.include $ROOT/spice/tatsi_top.spice
xtop vdd 0 vcc clk trg rst trim4 trimz trimz trimz trimz iref vrefl elec
+ t7 t6 t5 t4 t3 t2 t1 eop tatsi_top

* electrode
vsense elec el 0
rload el 0 {rload}

.tran 2n {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(vdd) v(rst) v(trg) v(xtop.st1) v(xtop.st2) v(xtop.iout) v(xtop.ibc)
run
let q = integ(abs(i(vsense)))
let elec_charge_pc = vecmax(q)*1e12
echo "elec_charge_pc = $&elec_charge_pc"
let ielec = i(vsense)
let st1 = v(xtop.st1)
let st2 = v(xtop.st2)
let vbp = v(xtop.iout)
let vcasc = v(xtop.ibc)
wrdata startup.txt ielec v(vdd) v(rst) v(trg) st1 st2 vbp vcasc
.endc
.end
