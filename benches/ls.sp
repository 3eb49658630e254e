* ls: tatsi_ls at vcc_min (xlsa) and vcc_max (xlsb), then a power-up with VDD = 0 while VCC ramps
* IN from a kit inverter through 1 kOhm, 1 ns edges; OUT and OUTB loaded as in tatsi_out (50 fF
* and a 10/0.5 um g5v0d10v5 switch gate); energy per edge at 5 V with the switch gate's part apart
.param vlo={vcc_min} vhi={vcc_max}
vdrv vdrv 0 {vdd}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vccl vccl 0 {vlo}
vcch vcch 0 {vhi}
vstim s0 0 pulse({vdd} 0 100n 1n 1n 200n 1)
rstim s0 s 1k
xdrva s 0 0 vdrv vdrv ina sky130_fd_sc_hd__inv_1
xdrvb s 0 0 vdrv vdrv inb sky130_fd_sc_hd__inv_1
xlsa vdda vccl 0 ina outa outba tatsi_ls
xlsb vddb vcch 0 inb outb outbb tatsi_ls
cwa1 outa 0 50f
cwa2 outba 0 50f
cwb1 outb 0 50f
cwb2 outbb 0 50f
xga1 0 outa 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xga2 0 outba 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
* at 5 V the switch gates hang on 0 V sources that sense their charge
vqb1 outb gb1 0
vqb2 outbb gb2 0
xgb1 0 gb1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xgb2 0 gb2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
* power-up: VDD = 0, IN = 0 through 1 kOhm, VCC 0 -> vcc_max in 10 us
vccw vccw 0 pwl(0 0 10u {vhi})
rinw inw 0 1k
xlsw 0 vccw 0 inw outw outbw tatsi_ls
cww1 outw 0 50f
cww2 outbw 0 50f
xgw1 0 outw 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xgw2 0 outbw 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
.save v(ina) v(inb) v(outa) v(outba) v(outb) v(outbb) v(outw) v(outbw) v(vdda) v(vccl) v(vcch)
+ i(vccl) i(vcch) i(vdda) i(vddb) i(vqb1) i(vqb2)
* gear: trapezoidal integration rings on the quiet supply currents and spoils the static figures;
* chgtol: the default (1e-14 C) is larger than the charge of a 1.8 V inverter node, so the time
* step would not be cut at its edges.
.option method=gear chgtol=1e-16
.tran 20p 12u 0 1n
.control
run
let hd = vecmax(v(vdda))/2
let vl = vecmax(v(vccl))
let vh = vecmax(v(vcch))
let hl = vl/2
let hh = vh/2
let l10 = 0.1*vl
let l90 = 0.9*vl
let h10 = 0.1*vh
let h90 = 0.9*vh
meas tran dra trig v(ina) val=$&hd rise=1 targ v(outa) val=$&hl rise=1
meas tran dfa trig v(ina) val=$&hd fall=1 targ v(outa) val=$&hl fall=1
meas tran drb trig v(inb) val=$&hd rise=1 targ v(outb) val=$&hh rise=1
meas tran dfb trig v(inb) val=$&hd fall=1 targ v(outb) val=$&hh fall=1
meas tran dbfa trig v(ina) val=$&hd rise=1 targ v(outba) val=$&hl fall=1
meas tran dbra trig v(ina) val=$&hd fall=1 targ v(outba) val=$&hl rise=1
meas tran dbfb trig v(inb) val=$&hd rise=1 targ v(outbb) val=$&hh fall=1
meas tran dbrb trig v(inb) val=$&hd fall=1 targ v(outbb) val=$&hh rise=1
meas tran tra trig v(outa) val=$&l10 rise=1 targ v(outa) val=$&l90 rise=1
meas tran tfa trig v(outa) val=$&l90 fall=1 targ v(outa) val=$&l10 fall=1
meas tran trb trig v(outb) val=$&h10 rise=1 targ v(outb) val=$&h90 rise=1
meas tran tfb trig v(outb) val=$&h90 fall=1 targ v(outb) val=$&h10 fall=1
meas tran tbra trig v(outba) val=$&l10 rise=1 targ v(outba) val=$&l90 rise=1
meas tran tbfa trig v(outba) val=$&l90 fall=1 targ v(outba) val=$&l10 fall=1
meas tran tbrb trig v(outbb) val=$&h10 rise=1 targ v(outbb) val=$&h90 rise=1
meas tran tbfb trig v(outbb) val=$&h90 fall=1 targ v(outbb) val=$&h10 fall=1
* static: IN low at 95 ns, IN high at 295 ns
meas tran icl0 find i(vccl) at=95n
meas tran icl1 find i(vccl) at=295n
meas tran ich0 find i(vcch) at=95n
meas tran ich1 find i(vcch) at=295n
meas tran idl0 find i(vdda) at=95n
meas tran idl1 find i(vdda) at=295n
meas tran idh0 find i(vddb) at=95n
meas tran idh1 find i(vddb) at=295n
* charge per edge at 5 V
meas tran qcr integ i(vcch) from=98n to=198n
meas tran qcf integ i(vcch) from=298n to=398n
meas tran qdr integ i(vddb) from=98n to=198n
meas tran qdf integ i(vddb) from=298n to=398n
meas tran qgr integ i(vqb1) from=98n to=198n
meas tran qgf integ i(vqb2) from=298n to=398n
* power-up
meas tran wout find v(outw) at=11.9u
meas tran woutb find v(outbw) at=11.9u
meas tran woutmax max v(outw) from=0 to=11.9u
let delay_rise_2v5_ns = dra*1e9
let delay_fall_2v5_ns = dfa*1e9
let delay_rise_5v0_ns = drb*1e9
let delay_fall_5v0_ns = dfb*1e9
let delayb_fall_2v5_ns = dbfa*1e9
let delayb_rise_2v5_ns = dbra*1e9
let delayb_fall_5v0_ns = dbfb*1e9
let delayb_rise_5v0_ns = dbrb*1e9
let skew_2v5_ns = (dfa-dra)*1e9
let skew_5v0_ns = (dfb-drb)*1e9
let skewb_2v5_ns = (dbra-dbfa)*1e9
let skewb_5v0_ns = (dbrb-dbfb)*1e9
let delay_rise_ns = max(max(dra, drb), max(dbfa, dbfb))*1e9
let delay_fall_ns = max(max(dfa, dfb), max(dbra, dbrb))*1e9
let skew_max_ns = max(max(abs(skew_2v5_ns), abs(skew_5v0_ns)), max(abs(skewb_2v5_ns), abs(skewb_5v0_ns)))
let rise_2v5_ns = max(tra, tbra)*1e9
let fall_2v5_ns = max(tfa, tbfa)*1e9
let rise_5v0_ns = max(trb, tbrb)*1e9
let fall_5v0_ns = max(tfb, tbfb)*1e9
let rise_ns = max(rise_2v5_ns, rise_5v0_ns)
let fall_ns = max(fall_2v5_ns, fall_5v0_ns)
let istat_low_na = max(-(icl0+idl0), -(ich0+idh0))*1e9
let istat_high_na = max(-(icl1+idl1), -(ich1+idh1))*1e9
let vddn = 2*hd
let energy_rise_pj = -(qcr*vh + qdr*vddn)*1e12
let energy_fall_pj = -(qcf*vh + qdf*vddn)*1e12
let energy_gate_pj = (qgr+qgf)/2*vh*1e12
let energy_edge_pj = (energy_rise_pj+energy_fall_pj)/2 - energy_gate_pj
let energy_total_pj = max(energy_rise_pj, energy_fall_pj)
let wake_out_v = wout
let wake_outb_v = woutb
let wake_out_max_v = woutmax
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_2v5_ns = $&delay_rise_2v5_ns"
echo "delay_fall_2v5_ns = $&delay_fall_2v5_ns"
echo "delay_rise_5v0_ns = $&delay_rise_5v0_ns"
echo "delay_fall_5v0_ns = $&delay_fall_5v0_ns"
echo "delayb_fall_2v5_ns = $&delayb_fall_2v5_ns"
echo "delayb_rise_2v5_ns = $&delayb_rise_2v5_ns"
echo "delayb_fall_5v0_ns = $&delayb_fall_5v0_ns"
echo "delayb_rise_5v0_ns = $&delayb_rise_5v0_ns"
echo "skew_2v5_ns = $&skew_2v5_ns"
echo "skew_5v0_ns = $&skew_5v0_ns"
echo "skewb_2v5_ns = $&skewb_2v5_ns"
echo "skewb_5v0_ns = $&skewb_5v0_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "rise_2v5_ns = $&rise_2v5_ns"
echo "fall_2v5_ns = $&fall_2v5_ns"
echo "rise_5v0_ns = $&rise_5v0_ns"
echo "fall_5v0_ns = $&fall_5v0_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "istat_low_na = $&istat_low_na"
echo "istat_high_na = $&istat_high_na"
echo "energy_rise_pj = $&energy_rise_pj"
echo "energy_fall_pj = $&energy_fall_pj"
echo "energy_gate_pj = $&energy_gate_pj"
echo "energy_edge_pj = $&energy_edge_pj"
echo "energy_total_pj = $&energy_total_pj"
echo "wake_out_v = $&wake_out_v"
echo "wake_outb_v = $&wake_outb_v"
echo "wake_out_max_v = $&wake_out_max_v"
.endc
.end
