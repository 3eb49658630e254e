* series: three short pulses into 20 kOhm + 1 uF, the capacitor preset to a burst's build-up
* figures: elec_idle_v (largest |ELEC| 80 ns before the second and third pulses); code and
* code_err (T7+..+T1 after the third strobe, against the group of ELEC at that strobe)

* build-up by hand: a pulse leaves 30 uA * 500 us / 1 uF = 15 mV; an idle of 750 us through
* 20 kOhm takes 1 - exp(-0.75 ms / 20 ms) = 3.7 % of it away: steady at 15 mV / 0.037 = 0.41 V
.param vburst = 0.41
.param trimcode = 16
.param vhost = {vdd}

vdd vdd 0 {vdd}
vcc vcc 0 {min(vcc_max, 30e-6*20e3 + vburst + headroom)}
vtrig trigs 0 pwl(0 0 1.03u 0 1.031u {vhost} 8.03u {vhost} 8.031u 0 10.03u 0 10.031u {vhost} 17.03u {vhost} 17.031u 0 19.03u 0 19.031u {vhost} 26.03u {vhost} 26.031u 0)
.include $ROOT/spice/tatsi_top.spice
.include $ROOT/benches/host.inc

* electrode: 20 kOhm and 1 uF, preset
vsense elec el 0
rload el ser 20k
cseries ser 0 1u
.ic v(ser) = 0.41

.tran 2n 26.5u 0 5n
.control
save v(elec) v(xtop.strb) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
run
meas tran e2 find v(elec) at=9.95u
meas tran e3 find v(elec) at=18.95u
let elec_idle_v = abs(e2)
if abs(e3) gt elec_idle_v
  let elec_idle_v = abs(e3)
end
* ELEC at the third pulse's strobe, and its group: Tk = 1 when ELEC > 0.6 + 0.3 k
meas tran ts when v(xtop.strb)=0.9 rise=3
meas tran es find v(elec) when v(xtop.strb)=0.9 rise=3
let group = floor((es - 0.6) / 0.3)
if group lt 0
  let group = 0
end
if group gt 7
  let group = 7
end
meas tran q1 find v(t1) at=26.0u
meas tran q2 find v(t2) at=26.0u
meas tran q3 find v(t3) at=26.0u
meas tran q4 find v(t4) at=26.0u
meas tran q5 find v(t5) at=26.0u
meas tran q6 find v(t6) at=26.0u
meas tran q7 find v(t7) at=26.0u
let code = (q1 gt 0.9) + (q2 gt 0.9) + (q3 gt 0.9) + (q4 gt 0.9) + (q5 gt 0.9) + (q6 gt 0.9) + (q7 gt 0.9)
let code_err = abs(code - group)
echo "elec_idle_v = $&elec_idle_v"
echo "elec_strobe_v = $&es"
echo "code = $&code"
echo "code_err = $&code_err"
.endc
.end
