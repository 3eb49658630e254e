* out: tatsi_out alone, its control pairs from ideal-edged 0/VCC sources through 100 Ohm
* (stand-ins for four tatsi_ls), IIN and IBC from the bench (stand-ins for tatsi_iref).
* Load: rload to VSS through a 0 V sense source. Figures over 4..12 us.

* ---- sources
.param vccv = {min(vcc_max, 30e-6*rload + headroom)}
.param rload = 20e3
vcc vcc 0 {vccv}
vdd vdd 0 {vdd}
iin iin 0 3u
ibc ibc 0 2u
* ST1 high 0-200 ns of each 400 ns; DS1 low from 100 ns before ST1 rises to 10 ns after it falls
vst1 st1s 0 pulse(0 {vccv} 1000n 1n 1n 199n 400n)
vst1b st1bs 0 pulse({vccv} 0 1000n 1n 1n 199n 400n)
vds1 ds1s 0 pulse({vccv} 0 900n 1n 1n 309n 400n)
vds1b ds1bs 0 pulse(0 {vccv} 900n 1n 1n 309n 400n)
vst2 st2s 0 pulse(0 {vccv} 1200n 1n 1n 199n 400n)
vst2b st2bs 0 pulse({vccv} 0 1200n 1n 1n 199n 400n)
vds2 ds2s 0 pulse({vccv} 0 1100n 1n 1n 309n 400n)
vds2b ds2bs 0 pulse(0 {vccv} 1100n 1n 1n 309n 400n)
vidle idles 0 pwl(0 {vdd} 700n {vdd} 701n 0)
rst1 st1s st1 100
rst1b st1bs st1b 100
rds1 ds1s ds1 100
rds1b ds1bs ds1b 100
rst2 st2s st2 100
rst2b st2bs st2b 100
rds2 ds2s ds2 100
rds2b ds2bs ds2b 100
ridle idles idle 100

* ---- device
xout vcc 0 iin ibc st1 st1b ds1 ds1b st2 st2b ds2 ds2b idle elec tatsi_out
vsense elec el 0
rload el 0 {rload}

.tran 1n 12u 0 2n
.control
save i(vsense) v(iin) v(ibc) v(xout.a1) v(xout.b1) v(elec)
run
* ---- figures
meas tran imean avg i(vsense) from=4u to=12u
meas tran vbp_pp pp v(iin) from=4u to=12u
meas tran vcs_pp pp v(ibc) from=4u to=12u
let vc1 = v(xout.a1) - v(xout.b1)
meas tran vc1_end find vc1 at=3.99u
meas tran vc1_res find vc1 at=4.19u
let imean_ua = imean*1e6
let bias_pp_mv = 1000*max(vbp_pp, vcs_pp)
let step_v = vc1_end
let residual_mv = 1000*abs(vc1_res)
echo "imean_ua = $&imean_ua"
echo "bias_pp_mv = $&bias_pp_mv"
echo "step_v = $&step_v"
echo "residual_mv = $&residual_mv"
.endc
.end
