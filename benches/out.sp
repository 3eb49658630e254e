* out: tatsi_out alone at the typical-code reference, into rload
* IIN and IBC from bench sinks (tatsi_iref's 3.0 uA and 2.0 uA at code 16; iin_ua moves the
* first for the headroom check). Control pairs 0/VCC as four tatsi_ls give them: 2 ns edges
* through 100 Ohm. Phase timing: at each rising CLK edge the arriving half's DS falls first,
* ST of the leaving half falls and ST of the arriving half rises 3 ns later, DS of the leaving
* half rises 1 ns after that; nothing moves at the mid-phase edges. Half 1 starts at 1 us.
* Figures over the 20 us window 4..24 us; ELEC loaded by the divider as in the macro.

.param rload = 20e3
.param iin_ua = 3.0
.param hr = {headroom}
.param vccv = {min(vcc_max, 30e-6*rload + hr)}

* supplies and reference
vcc vcc 0 {vccv}
iin iin 0 {iin_ua*1e-6}
ibc ibc 0 2u

* control pairs: half 1 drives 1003..1203 ns, half 2 1203..1403 ns, period 400 ns
vds1 ds1s 0 pulse({vccv} 0 1000n 2n 2n 202n 400n)
vds1b ds1bs 0 pulse(0 {vccv} 1000n 2n 2n 202n 400n)
vst1 st1s 0 pulse(0 {vccv} 1003n 2n 2n 198n 400n)
vst1b st1bs 0 pulse({vccv} 0 1003n 2n 2n 198n 400n)
vds2 ds2s 0 pulse({vccv} 0 1200n 2n 2n 202n 400n)
vds2b ds2bs 0 pulse(0 {vccv} 1200n 2n 2n 202n 400n)
vst2 st2s 0 pulse(0 {vccv} 1203n 2n 2n 198n 400n)
vst2b st2bs 0 pulse({vccv} 0 1203n 2n 2n 198n 400n)
vidle idles 0 pwl(0 {vdd} 700n {vdd} 702n 0)
vdrst drsts 0 pwl(0 {vdd} 600n {vdd} 602n 0)
rst1 st1s st1 100
rst1b st1bs st1b 100
rds1 ds1s ds1 100
rds1b ds1bs ds1b 100
rst2 st2s st2 100
rst2b st2bs st2b 100
rds2 ds2s ds2 100
rds2b ds2bs ds2b 100
ridle idles idle 100
rdrst drsts drst 100

* device, electrode, and the next stage on ELEC: tatsi_cdiv's MIM (Ctop 3 pF to VFB, Cbot about
* 6 pF to VSS, its last unit standing for the comparator gates) and its RST switch, closed until
* IDLE falls, open during the pulse
xout vcc 0 iin ibc st1 st1b ds1 ds1b st2 st2b ds2 ds2b idle elec tatsi_out
vsense elec el 0
rload el 0 {rload}
xct1 elec vfb sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xct2 elec vfb sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xcb1 vfb 0 sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xcb2 vfb 0 sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xcb3 vfb 0 sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xcb4 vfb 0 sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xrst vfb drst 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

.tran 1n 24u 0 2n
.control
save i(vsense) v(iin) v(ibc) v(vcc) v(elec) v(xout.a1) v(xout.b1) v(xout.p1) v(xout.q1) v(xout.p2) v(xout.q2) v(xout.a2)
run
* pulse mean over the 20 us window; bias lines: largest excursion from their own window mean
meas tran imean avg i(vsense) from=4u to=24u
meas tran vbp_avg avg v(iin) from=4u to=24u
meas tran vbp_max max v(iin) from=4u to=24u
meas tran vbp_min min v(iin) from=4u to=24u
meas tran vcs_avg avg v(ibc) from=4u to=24u
meas tran vcs_max max v(ibc) from=4u to=24u
meas tran vcs_min min v(ibc) from=4u to=24u
* C1 at the end of a turn (ST1 falls at 4.003 us) and at the end of its discharge (DS1 falls at 4.2 us)
let vc1 = v(xout.a1) - v(xout.b1)
meas tran vc1_end find vc1 at=4.0u
meas tran vc1_res find vc1 at=4.199u
* headroom: Vsd of source and cascode at the end of a turn of each half (ELEC and Ak highest)
let vsd_p1 = v(vcc) - v(xout.p1)
let vsd_c1 = v(xout.q1) - v(xout.a1)
let vsd_p2 = v(vcc) - v(xout.p2)
let vsd_c2 = v(xout.q2) - v(xout.a2)
meas tran vsdp1 find vsd_p1 at=12.0u
meas tran vsdc1 find vsd_c1 at=12.0u
meas tran vsdp2 find vsd_p2 at=11.8u
meas tran vsdc2 find vsd_c2 at=11.8u
let imean_ua = imean*1e6
let bias_mv = 1000*max(max(vbp_max - vbp_avg, vbp_avg - vbp_min), max(vcs_max - vcs_avg, vcs_avg - vcs_min))
let step_v = vc1_end
let residual_mv = 1000*abs(vc1_res)
let vsd_src_v = min(vsdp1, vsdp2)
let vsd_cas_v = min(vsdc1, vsdc2)
echo "imean_ua = $&imean_ua"
echo "bias_mv = $&bias_mv"
echo "step_v = $&step_v"
echo "residual_mv = $&residual_mv"
echo "vsd_src_v = $&vsd_src_v"
echo "vsd_cas_v = $&vsd_cas_v"
.endc
.end
