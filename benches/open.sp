* open (R2): open electrode (100 MOhm to VSS) at vcc_max, two pulses
* figures: vfb_min_v, vfb_max_v over the run (VFB within 0..1.98 V); code after the second strobe (7)

.param trimcode = 16
.param vhost = {vdd}
vdd vdd 0 {vdd}
vcc vcc 0 {vcc_max}
vtrig trigs 0 pwl(0 0 1.03u 0 1.031u {vhost} 7.03u {vhost} 7.031u 0 10.03u 0 10.031u {vhost} 17.03u {vhost} 17.031u 0)
.include $ROOT/spice/tatsi_top.spice
.include $ROOT/benches/host.inc
rleak elec 0 100Meg

.tran 2n 17u 0 5n
.control
save v(xtop.vfb) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
run
meas tran vfb_min_v min v(xtop.vfb) from=0.5u to=17u
meas tran vfb_max_v max v(xtop.vfb) from=0.5u to=17u
meas tran q1 find v(t1) at=16.9u
meas tran q2 find v(t2) at=16.9u
meas tran q3 find v(t3) at=16.9u
meas tran q4 find v(t4) at=16.9u
meas tran q5 find v(t5) at=16.9u
meas tran q6 find v(t6) at=16.9u
meas tran q7 find v(t7) at=16.9u
let code = (q1 gt 0.9) + (q2 gt 0.9) + (q3 gt 0.9) + (q4 gt 0.9) + (q5 gt 0.9) + (q6 gt 0.9) + (q7 gt 0.9)
echo "vfb_min_v = $&vfb_min_v"
echo "vfb_max_v = $&vfb_max_v"
echo "code = $&code"
.endc
.end
