* drive: the whole TATSI macro at the typical trim code (16), one pulse's first 25 us.
* TRIG rises at 1.03 us (off the CLK grid); the figures come from the 20 us window that starts
* 4 us after TRIG, and the settling figure from the 400 ns period 2 us after TRIG.
* Load: ELEC -> sense source -> rload -> cseries (none when cseries_uf = 0) -> VSS.
* VCC = min(vcc_max, 30 uA * rload + headroom): 2.6 V at 20 kOhm, 5.0 V at 100 kOhm; a row may
* set it instead with vccset (V).
* The post-processor tatsi.drive reads drive.txt and prints the figures.

* ---- parameters (rload and cseries_uf come from the row)
.param rload = 50e3
.param cseries_uf = 0
.param trimcode = 16
.param vhost = {vdd}
.param vccset = 0
.param vccv = {vccset > 0 ? vccset : min(vcc_max, 30e-6*rload + headroom)}
.param cser = {max(cseries_uf, 1e-6)*1e-6}
.param rshort = {cseries_uf > 0 ? 1e15 : 1e-3}

* ---- supplies, trigger, and the host's references, clock, reset and trim code 16
vdd vdd 0 {vdd}
vcc vcc 0 {vccv}
vtrig trigs 0 pwl(0 0 1.03u 0 1.031u {vhost})
.include $ROOT/spice/tatsi_top.spice
.include $ROOT/benches/host.inc

* ---- electrode load
vsense elec el 0
rload el ser {rload}
cseries ser 0 {cser}
rseries ser 0 {rshort}

.tran 1n 25.03u 0 2n
.control
set wr_singlescale
set wr_vecnames
save i(vsense) i(vcc) i(vdd) v(elec) v(xtop.iout) v(xtop.ibc) v(vcc) v(vdd) v(xtop.xout.a1) v(xtop.xout.b1) v(xtop.xout.a2) v(xtop.xout.b2) v(xtop.st1) v(xtop.st2)
run
let ielec = i(vsense)
let ivcc = -i(vcc)
let ivdd = -i(vdd)
let vbp = v(xtop.iout)
let vcasc = v(xtop.ibc)
let vc1 = v(xtop.xout.a1) - v(xtop.xout.b1)
let vc2 = v(xtop.xout.a2) - v(xtop.xout.b2)
let st1 = v(xtop.st1)
let st2 = v(xtop.st2)
wrdata drive.txt ielec ivcc ivdd v(elec) vbp vcasc v(vcc) v(vdd) vc1 vc2 st1 st2
.endc
.end
