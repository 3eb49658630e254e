* startup (R4): one power-up case a run, into 20 kOhm, IREF on, TRIG low except where said
* case 1: VCC rises first (0..5 us), VDD at 10..15 us, RST_N released at 17 us
* case 2: VDD rises first (0..5 us), VCC at 10..15 us, RST_N released at 17 us
* case 3: both supplies over the first 2 us, RST_N held low, TRIG high from 3 to 12 us
* figure: elec_charge_pc, the integral of |I(ELEC)| over 0..20 us (a 200 ns turn carries 6 pC)

.param scase = 1
.param trimcode = 16
.param tvcc0 = {scase == 2 ? 10u : 1n}
.param tvcc1 = {scase == 1 ? 5u : (scase == 2 ? 15u : 2u)}
.param tvdd0 = {scase == 1 ? 10u : 1n}
.param tvdd1 = {scase == 1 ? 15u : (scase == 2 ? 5u : 2u)}
.param trst = {scase == 3 ? 1 : 17u}
.param tclk = {scase == 1 ? 15u : (scase == 2 ? 5u : 0)}
.param ttrig = {scase == 3 ? 3u : 1}
.param ttrigoff = {scase == 3 ? 12u : 1.1}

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
rload el 0 20k

.tran 2n 20u 0 5n
.control
save i(vsense)
run
let q = integ(abs(i(vsense)))
let elec_charge_pc = vecmax(q)*1e12
echo "elec_charge_pc = $&elec_charge_pc"
.endc
.end
