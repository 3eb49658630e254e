* series (R2): three short pulses into 20 kOhm + 1 uF (TRIG 1.03..8.03, 10.03..17.03 and
* 19.03..26.03 us). Between pulses the ELEC ground switch must return ELEC near 0.
* Figures: elec_idle_v, the largest |ELEC| 80 ns before the second and third pulses;
* code, T7+..+T1 after the third pulse's strobe (0 expected: ELEC about 0.6 V).

.param trimcode = 16
.param vhost = {vdd}
vdd vdd 0 {vdd}
vcc vcc 0 {min(vcc_max, 30e-6*20e3 + headroom)}
vtrig trigs 0 pwl(0 0 1.03u 0 1.031u {vhost} 8.03u {vhost} 8.031u 0 10.03u 0 10.031u {vhost} 17.03u {vhost} 17.031u 0 19.03u 0 19.031u {vhost} 26.03u {vhost} 26.031u 0)
.include $ROOT/spice/tatsi_top.spice
.include $ROOT/benches/host.inc
vsense elec el 0
rload el ser 20k
cseries ser 0 1u

.tran 2n 26.5u 0 5n
.control
save v(elec) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
run
meas tran e2 find v(elec) at=9.95u
meas tran e3 find v(elec) at=18.95u
let elec_idle_v = abs(e2)
if abs(e3) gt elec_idle_v
  let elec_idle_v = abs(e3)
end
meas tran q1 find v(t1) at=26.0u
meas tran q2 find v(t2) at=26.0u
meas tran q3 find v(t3) at=26.0u
meas tran q4 find v(t4) at=26.0u
meas tran q5 find v(t5) at=26.0u
meas tran q6 find v(t6) at=26.0u
meas tran q7 find v(t7) at=26.0u
let code = (q1 gt 0.9) + (q2 gt 0.9) + (q3 gt 0.9) + (q4 gt 0.9) + (q5 gt 0.9) + (q6 gt 0.9) + (q7 gt 0.9)
echo "elec_idle_v = $&elec_idle_v"
echo "code = $&code"
.endc
.end
