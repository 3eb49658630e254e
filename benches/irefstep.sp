* irefstep: stability of tatsi_iref's cascoded diode loop, from its step response
* IREF (tester source, 1 pF pad) steps 1.0 -> 1.1 uA at 2 us and back at 12 us, 10 ns edges;
* IOUT and IBC end in sources at their levels in tatsi_out; trim code 16
* figures: overshoot_pct, the larger of IOUT's overshoot after the rise and after the fall, in %
* of the step; settle_us, the time from the rise until IOUT stays within 1 % of its step

vdd vdd 0 {vdd}
vtst vtst 0 {vdd}
iref0 vtst iref 1u
istep vtst iref pwl(0 0 2u 0 2.01u 0.1u 12u 0.1u 12.01u 0)
cpad iref 0 1p
vt4 t4s 0 {vdd}
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k
vout iout 0 3.7
vbc ibc 0 3.0
x1 vdd 0 iref t4 t3 t2 t1 t0 iout ibc tatsi_iref

.tran 2n 22u 0 10n
.control
save i(vout)
run
let io = -i(vout)
meas tran i1 avg io from=1.5u to=2u
meas tran i2 avg io from=11u to=12u
meas tran i3 avg io from=21u to=22u
meas tran imax max io from=2u to=12u
meas tran imin min io from=12u to=22u
let up_pct = 100 * (imax - i2) / (i2 - i1)
let down_pct = 100 * (i3 - imin) / (i2 - i3)
let overshoot_pct = up_pct
if down_pct gt overshoot_pct
  let overshoot_pct = down_pct
end
* settling: the last time IOUT is 1 % of the step away from its new level
let err = abs(io - i2) / (i2 - i1)
meas tran tset when err=0.01 fall=last from=2u to=12u
let settle_us = 1e6 * (tset - 2u)
let step_ua = 1e6 * (i2 - i1)
echo "overshoot_pct = $&overshoot_pct"
echo "up_pct = $&up_pct"
echo "down_pct = $&down_pct"
echo "settle_us = $&settle_us"
echo "step_ua = $&step_ua"
.endc
.end
