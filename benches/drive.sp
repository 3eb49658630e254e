* drive: the whole macro at trim code 16, one pulse, into rload (+ cseries)
* figures: tatsi.drive on drive.txt (window 20 us from 4 us after TRIG)

.param rload = 50e3
.param cseries_uf = 0
.param trimcode = 16
.param vhost = {vdd}
.param vccset = 0
* vcc = min(vcc_max, 30 uA rload + headroom), or vccset where a row gives it
.param vccv = {vccset > 0 ? vccset : min(vcc_max, 30e-6*rload + headroom)}
.param cser = {max(cseries_uf, 1e-6)*1e-6}
.param rshort = {cseries_uf > 0 ? 1e15 : 1e-3}

* supplies, trigger off the clock grid, host
vdd vdd 0 {vdd}
vcc vcc 0 {vccv}
vtrig trigs 0 pwl(0 0 1.03u 0 1.031u {vhost})
.include $ROOT/spice/tatsi_top.spice
.include $ROOT/benches/host.inc

* electrode: sense, rload, cseries (shorted when cseries_uf = 0)
vsense elec el 0
rload el ser {rload}
cseries ser 0 {cser}
rseries ser 0 {rshort}

* bypass: no figure here is a latch's decision (notes/macro-speed-options.md)
.option bypass=1
.tran 1n 25.03u 0 10n
.control
set wr_singlescale
set wr_vecnames
save i(vsense) i(vcc) i(vdd) i(vrefsup) i(vvrefl) v(refsup) v(vreflsrc) v(elec) v(xtop.iout) v(xtop.ibc) v(vcc) v(vdd) v(xtop.xout.a1) v(xtop.xout.b1) v(xtop.xout.a2) v(xtop.xout.b2) v(xtop.st1) v(xtop.st2) v(xtop.strb)
run
let ielec = i(vsense)
let ivcc = -i(vcc)
let ivdd = -i(vdd)
* host-supplied reference current and ladder reference, at the host's own rails
let pref = -i(vrefsup) * v(refsup)
let prefl = -i(vvrefl) * v(vreflsrc)
let vbp = v(xtop.iout)
let vcasc = v(xtop.ibc)
let vc1 = v(xtop.xout.a1) - v(xtop.xout.b1)
let vc2 = v(xtop.xout.a2) - v(xtop.xout.b2)
let st1 = v(xtop.st1)
let st2 = v(xtop.st2)
let strb = v(xtop.strb)
wrdata drive.txt ielec ivcc ivdd v(elec) vbp vcasc v(vcc) v(vdd) vc1 vc2 st1 st2 strb pref prefl
.endc
.end
