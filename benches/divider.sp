* divider: the adaptor as in the macro: tatsi_cdiv, tatsi_ladder and seven tatsi_sacomp (INP = VFB,
* INN = TAPk, Q = Tk), ELEC a light node (0.2 pF) behind the load resistance.
* Six pulses of 4 us, each with the agreed phase timing: DRST high (RST closed) with ELEC at 0;
* DRST falls at 0.4 us, the ELEC ground switch opens at 0.45 us; ELEC steps at 0.5 us (50 ns edges,
* through 50 kOhm) to 0.6, 1.0, 1.65, 2.55, 3.0 and 5.0 V; SMP falls at 3.0 us (the sample), STRB
* rises 5 ns later for 100 ns; SMP rises at 3.3 us, before ELEC is grounded at 3.4 us; DRST rises at
* 3.7 us. SMP, STRB, DRST and IDLE come from kit inverters fed with 1 ns edges.
* Figures: the divider ratio at the sample (VFB/ELEC, worst of 0.6..3.0 V) and as held (HP of comparator 1 just before
* STRB, against ELEC at the sample), VFB at ELEC 5.0 V, codes and wrong codes, the decision
* margin (smallest signed HPk - HNk from STRB to 20 ns after it), the differential kickback at the
* decision, ELEC's move from the sample to the end of STRB, the tap errors, the ladder current, and the RST leakage
* of a second divider held at VFB 1.67 V.

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrefl vrefl 0 1.0

* controls: kit inverters (VDD level), inputs with 1 ns edges; each inverts its input
vsmp smpin 0 pwl(0 0
+ 2999n 0 3000n {vdd} 3299n {vdd} 3300n 0
+ 6999n 0 7000n {vdd} 7299n {vdd} 7300n 0
+ 10999n 0 11000n {vdd} 11299n {vdd} 11300n 0
+ 14999n 0 15000n {vdd} 15299n {vdd} 15300n 0
+ 18999n 0 19000n {vdd} 19299n {vdd} 19300n 0
+ 22999n 0 23000n {vdd} 23299n {vdd} 23300n 0)
xsmp smpin 0 0 vdrv vdrv smp sky130_fd_sc_hd__inv_1
vstb stbin 0 pwl(0 {vdd}
+ 3004n {vdd} 3005n 0 3104n 0 3105n {vdd}
+ 7004n {vdd} 7005n 0 7104n 0 7105n {vdd}
+ 11004n {vdd} 11005n 0 11104n 0 11105n {vdd}
+ 15004n {vdd} 15005n 0 15104n 0 15105n {vdd}
+ 19004n {vdd} 19005n 0 19104n 0 19105n {vdd}
+ 23004n {vdd} 23005n 0 23104n 0 23105n {vdd})
xstb stbin 0 0 vdrv vdrv strb sky130_fd_sc_hd__inv_2
vdrs drsin 0 pwl(0 0
+ 399n 0 400n {vdd} 3699n {vdd} 3700n 0
+ 4399n 0 4400n {vdd} 7699n {vdd} 7700n 0
+ 8399n 0 8400n {vdd} 11699n {vdd} 11700n 0
+ 12399n 0 12400n {vdd} 15699n {vdd} 15700n 0
+ 16399n 0 16400n {vdd} 19699n {vdd} 19700n 0
+ 20399n 0 20400n {vdd} 23699n {vdd} 23700n 0)
xdrs drsin 0 0 vdrv vdrv drst sky130_fd_sc_hd__inv_1

* ELEC: steps through 50 kOhm onto the macro's light electrode node
vel el0 0 pwl(0 0 500n 0 550n 0.6 3400n 0.6 3450n 0
+ 4500n 0 4550n 1.0 7400n 1.0 7450n 0
+ 8500n 0 8550n 1.65 11400n 1.65 11450n 0
+ 12500n 0 12550n 2.55 15400n 2.55 15450n 0
+ 16500n 0 16550n 3.0 19400n 3.0 19450n 0
+ 20500n 0 20550n 5.0 23400n 5.0 23450n 0)
rel el0 elec 50k
celec elec 0 0.2p
* the macro's ELEC ground switch (tatsi_out's g5v0d10v5 NMOS 4/0.5), closed while IDLE is high:
* it opens 50 ns after RST, and closes as the ELEC source returns to 0, 300 ns before RST
vidl idlin 0 pwl(0 0
+ 449n 0 450n {vdd} 3399n {vdd} 3400n 0
+ 4449n 0 4450n {vdd} 7399n {vdd} 7400n 0
+ 8449n 0 8450n {vdd} 11399n {vdd} 11400n 0
+ 12449n 0 12450n {vdd} 15399n {vdd} 15400n 0
+ 16449n 0 16450n {vdd} 19399n {vdd} 19400n 0
+ 20449n 0 20450n {vdd} 23399n {vdd} 23400n 0)
xidl idlin 0 0 vdrv vdrv idle sky130_fd_sc_hd__inv_1
xgnd elec idle 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdiv elec vfb drst 0 tatsi_cdiv
xlad vrefl 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tatsi_ladder
xc1 vdd 0 vfb tap1 smp strb t1 tatsi_sacomp
xc2 vdd 0 vfb tap2 smp strb t2 tatsi_sacomp
xc3 vdd 0 vfb tap3 smp strb t3 tatsi_sacomp
xc4 vdd 0 vfb tap4 smp strb t4 tatsi_sacomp
xc5 vdd 0 vfb tap5 smp strb t5 tatsi_sacomp
xc6 vdd 0 vfb tap6 smp strb t6 tatsi_sacomp
xc7 vdd 0 vfb tap7 smp strb t7 tatsi_sacomp
* T outputs: the next stage's input (tatsi_vccsel flops)
ct1 t1 0 3f
ct2 t2 0 3f
ct3 t3 0 3f
ct4 t4 0 3f
ct5 t5 0 3f
ct6 t6 0 3f
ct7 t7 0 3f

* RST leakage: a second divider, RST open, VFB held at 1.67 V through an ammeter
xdl dlel dlvfb 0 0 tatsi_cdiv
vdlel dlel 0 0
vdlv dlsrc 0 1.67
vdla dlsrc dlvfb 0

.tran 0.5n 24000n

.control
save v(vdd) v(vrefl) v(vfb) v(elec) v(strb) v(smp) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) i(vdla) i(vrefl) v(xc1.hp) v(xc1.hn) v(xc2.hp) v(xc2.hn)
+ v(xc3.hp) v(xc3.hn) v(xc4.hp) v(xc4.hn) v(xc5.hp) v(xc5.hn) v(xc6.hp) v(xc6.hn) v(xc7.hp) v(xc7.hn)
+ v(xc1.o1) v(xc1.o2) v(xc2.o1) v(xc2.o2) v(xc3.o1) v(xc3.o2) v(xc4.o1) v(xc4.o2) v(xc5.o1) v(xc5.o2)
+ v(xc6.o1) v(xc6.o2) v(xc7.o1) v(xc7.o2)
run
let vh = v(vdd)[0]/2
let vr = v(vrefl)[0]
* sample instants (just before SMP falls), strobe instants, and the expected codes
compose tsam values 2995e-9 6995e-9 10995e-9 14995e-9 18995e-9 22995e-9
compose cexp values 0 1 3 6 7 7
let dd1 = v(xc1.hp) - v(xc1.hn)
let oo1 = abs(v(xc1.o1) - v(xc1.o2))
let dd2 = v(xc2.hp) - v(xc2.hn)
let oo2 = abs(v(xc2.o1) - v(xc2.o2))
let dd3 = v(xc3.hp) - v(xc3.hn)
let oo3 = abs(v(xc3.o1) - v(xc3.o2))
let dd4 = v(xc4.hp) - v(xc4.hn)
let oo4 = abs(v(xc4.o1) - v(xc4.o2))
let dd5 = v(xc5.hp) - v(xc5.hn)
let oo5 = abs(v(xc5.o1) - v(xc5.o2))
let dd6 = v(xc6.hp) - v(xc6.hn)
let oo6 = abs(v(xc6.o1) - v(xc6.o2))
let dd7 = v(xc7.hp) - v(xc7.hn)
let oo7 = abs(v(xc7.o1) - v(xc7.o2))
let nerr = 0
let marg = 10
let kmax = 0
let emax = 0
let rmin = 10
let rmax = 0
let rerr = 0
let n = 0
while n < 6
  let ts = tsam[n]
  let tst = ts + 10e-9
  let tq = ts + 200e-9
  meas tran vfbn find v(vfb) at=$&ts
  meas tran eln find v(elec) at=$&ts
  meas tran tsr when v(strb)=$&vh rise=1 td=$&ts
  let tpre = tsr - 1e-9
  meas tran q1 find v(t1) at=$&tq
  meas tran q2 find v(t2) at=$&tq
  meas tran q3 find v(t3) at=$&tq
  meas tran q4 find v(t4) at=$&tq
  meas tran q5 find v(t5) at=$&tq
  meas tran q6 find v(t6) at=$&tq
  meas tran q7 find v(t7) at=$&tq
  let code = (q1 gt vh) + (q2 gt vh) + (q3 gt vh) + (q4 gt vh) + (q5 gt vh) + (q6 gt vh) + (q7 gt vh)
  if code ne cexp[n]
    let nerr = nerr + 1
  end
  * decision margin: smallest signed HPk - HNk (sign of the right answer) from STRB to the resolution
  * (O1 and O2 of that comparator 0.18 V apart: the latch regenerates from there on), and the
  * differential kickback: the largest change of
  * HPk - HNk over that window
  let mg = 10
  let kb = 0
  let k = 1
  while k le 7
    if k = 1
      let dk = dd1
      let ok = oo1
    end
    if k = 2
      let dk = dd2
      let ok = oo2
    end
    if k = 3
      let dk = dd3
      let ok = oo3
    end
    if k = 4
      let dk = dd4
      let ok = oo4
    end
    if k = 5
      let dk = dd5
      let ok = oo5
    end
    if k = 6
      let dk = dd6
      let ok = oo6
    end
    if k = 7
      let dk = dd7
      let ok = oo7
    end
    meas tran dk0 find dk at=$&tpre
    meas tran tres when ok=0.18 rise=1 td=$&tsr
    let w = (time ge tsr) * (time le tres)
    let sg = 2*(dk0 gt 0) - 1
    let m1 = vecmin(sg*dk*w + 10*(1 - w))
    let k1 = vecmax(abs(dk - dk0)*w)
    let mg = mg*(mg le m1) + m1*(m1 lt mg)
    let kb = kb*(kb ge k1) + k1*(k1 gt kb)
    let k = k + 1
  end
  if mg < marg
    let marg = mg
  end
  if kb > kmax
    let kmax = kb
  end
  * ELEC's move from the sample to the end of STRB (SMP's fall and the strobe), against ELEC at the sample
  let tend = tsr + 100e-9
  let we = (time ge ts) * (time le tend)
  let el0 = eln
  let em = vecmax(abs(v(elec) - el0)*we)
  if em > emax
    let emax = em
  end
  let ratio = vfbn/eln
  let re = (3*ratio - 1)*100
  if n lt 5
    if abs(re) > abs(rerr)
      let rerr = re
    end
    if ratio < rmin
      let rmin = ratio
    end
    if ratio > rmax
      let rmax = ratio
    end
  end
  let ce = cexp[n]
  echo "  ELEC $&eln VFB $&vfbn ratio $&ratio code $&code (expected $&ce) margin $&mg kick $&kb elec $&em"
  if n = 1
    echo "code_1p0 = $&code"
  end
  if n = 2
    echo "code_1p65 = $&code"
  end
  if n = 3
    echo "code_2p55 = $&code"
  end
  let n = n + 1
end
* ratio error 3 VFB/ELEC - 1 at the sample: the worst of the five pulses 0.6..3.0 V (signed), and at
* 3.0 V also HP as held 2 ns before STRB
meas tran vfb3 find v(vfb) at=18995n
meas tran el3 find v(elec) at=18995n
meas tran hp3 find v(xc1.hp) at=19003n
let ratio = vfb3/el3
let ratio_err_pct = rerr
let hold_err_pct = (3*hp3/el3 - 1)*100
let ratio_spread_pct = 3*(rmax - rmin)*100
let margin_mv = marg*1000
let kick_diff_mv = kmax*1000
let elec_strobe_mv = emax*1000
let code_errors = nerr
echo "ratio = $&ratio"
echo "ratio_err_pct = $&ratio_err_pct"
echo "hold_err_pct = $&hold_err_pct"
echo "ratio_spread_pct = $&ratio_spread_pct"
echo "margin_mv = $&margin_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "elec_strobe_mv = $&elec_strobe_mv"
echo "code_errors = $&code_errors"
* VFB at ELEC = 5.0 V (at that pulse's sample)
meas tran vfb5 find v(vfb) at=22995n
echo "vfb_at_5v_v = $&vfb5"
* lowest VFB over the run (RST release, SMP edges, strobes)
meas tran vfbmin min v(vfb) from=300n to=24000n
let vfb_min_mv = vfbmin*1000
echo "vfb_min_mv = $&vfb_min_mv"
* taps at the first sample, error in percent of the ideal tap
meas tran b1 find v(tap1) at=2995n
meas tran b2 find v(tap2) at=2995n
meas tran b3 find v(tap3) at=2995n
meas tran b4 find v(tap4) at=2995n
meas tran b5 find v(tap5) at=2995n
meas tran b6 find v(tap6) at=2995n
meas tran b7 find v(tap7) at=2995n
let e1 = (b1/(0.3*vr) - 1)*100
let e2 = (b2/(0.4*vr) - 1)*100
let e3 = (b3/(0.5*vr) - 1)*100
let e4 = (b4/(0.6*vr) - 1)*100
let e5 = (b5/(0.7*vr) - 1)*100
let e6 = (b6/(0.8*vr) - 1)*100
let e7 = (b7/(0.9*vr) - 1)*100
let te = abs(e1)
let te = te*(te ge abs(e2)) + abs(e2)*(abs(e2) gt te)
let te = te*(te ge abs(e3)) + abs(e3)*(abs(e3) gt te)
let te = te*(te ge abs(e4)) + abs(e4)*(abs(e4) gt te)
let te = te*(te ge abs(e5)) + abs(e5)*(abs(e5) gt te)
let te = te*(te ge abs(e6)) + abs(e6)*(abs(e6) gt te)
let te = te*(te ge abs(e7)) + abs(e7)*(abs(e7) gt te)
echo "tap_err_pct = $&te"
meas tran ilad avg i(vrefl) from=1000n to=2990n
let ladder_ua = abs(ilad)*1e6
echo "ladder_ua = $&ladder_ua"
* RST leakage (second divider, VFB held at 1.67 V, RST open), after 10 us
meas tran ileak avg i(vdla) from=12000n to=22000n
let rst_leak_pa = abs(ileak)*1e12
echo "rst_leak_pa = $&rst_leak_pa"
.endc
.end
