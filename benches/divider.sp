* divider: the adaptor as in the product: tatsi_cdiv, tatsi_ladder and seven tatsi_sacomp
* (INP = VFB, INN = TAPk, Q = Tk). Six pulses of 2.5 us: DRST high (RST closed) while ELEC = 0,
* DRST low, ELEC steps through 10 kOhm to 0.6, 1.0, 1.65, 2.55, 3.0 and 5.0 V, STRB (100 ns, from
* a kit inverter with 1 ns input edges) 1.1 us after the step, ELEC back to 0, DRST high.
* ELEC carries 2 pF: an estimate of the electrode node (output switches, ground switch, pad).
* Figures: ratio VFB/ELEC and its error, each tap's error, the ladder current, the decoded code
* (number of Tk high) of each pulse and the count of wrong codes, margin_mv (smallest |VFB - TAPk|
* just before a decision), VFB at ELEC = 5.0 V, and the RST leakage of a second divider held at
* VFB = 1.67 V.

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrefl vrefl 0 1.0

* control inputs from kit inverters (VDD level, 1 ns input edges)
vstb stbin 0 pwl(0 {vdd}
+ 1599n {vdd} 1600n 0 1699n 0 1700n {vdd}
+ 4099n {vdd} 4100n 0 4199n 0 4200n {vdd}
+ 6599n {vdd} 6600n 0 6699n 0 6700n {vdd}
+ 9099n {vdd} 9100n 0 9199n 0 9200n {vdd}
+ 11599n {vdd} 11600n 0 11699n 0 11700n {vdd}
+ 14099n {vdd} 14100n 0 14199n 0 14200n {vdd})
xstb stbin 0 0 vdrv vdrv strb sky130_fd_sc_hd__inv_2
vdrs drsin 0 pwl(0 0 399n 0 400n {vdd}
+ 2000n {vdd} 2001n 0 2899n 0 2900n {vdd}
+ 4500n {vdd} 4501n 0 5399n 0 5400n {vdd}
+ 7000n {vdd} 7001n 0 7899n 0 7900n {vdd}
+ 9500n {vdd} 9501n 0 10399n 0 10400n {vdd}
+ 12000n {vdd} 12001n 0 12899n 0 12900n {vdd}
+ 14500n {vdd} 14501n 0)
xdrs drsin 0 0 vdrv vdrv drst sky130_fd_sc_hd__inv_1

* ELEC: steps with 50 ns edges through 10 kOhm, 2 pF on the node
vel el0 0 pwl(0 0 500n 0 550n 0.6 1800n 0.6 1850n 0
+ 3000n 0 3050n 1.0 4300n 1.0 4350n 0
+ 5500n 0 5550n 1.65 6800n 1.65 6850n 0
+ 8000n 0 8050n 2.55 9300n 2.55 9350n 0
+ 10500n 0 10550n 3.0 11800n 3.0 11850n 0
+ 13000n 0 13050n 5.0 14300n 5.0 14350n 0)
rel el0 elec 10k
celec elec 0 2p

xdiv elec vfb drst 0 tatsi_cdiv
xlad vrefl 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tatsi_ladder
xc1 vdd 0 vfb tap1 strb t1 tatsi_sacomp
xc2 vdd 0 vfb tap2 strb t2 tatsi_sacomp
xc3 vdd 0 vfb tap3 strb t3 tatsi_sacomp
xc4 vdd 0 vfb tap4 strb t4 tatsi_sacomp
xc5 vdd 0 vfb tap5 strb t5 tatsi_sacomp
xc6 vdd 0 vfb tap6 strb t6 tatsi_sacomp
xc7 vdd 0 vfb tap7 strb t7 tatsi_sacomp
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

.tran 1n 14800n

.control
run
let vh = v(vdd)[0]/2
let vr = v(vrefl)[0]
* per pulse: time just before STRB, ELEC value, expected code
compose tdec values 1595e-9 4095e-9 6595e-9 9095e-9 11595e-9
compose ev values 0.6 1.0 1.65 2.55 3.0
compose cexp values 0 1 3 6 7
let tread = tdec + 250e-9
let nerr = 0
let marg = 10
let rmin = 10
let rmax = 0
let n = 0
let vt = vector(7)
while n < 5
  let tm0 = tdec[n]
  let tm1 = tread[n]
  meas tran vfbn find v(vfb) at=$&tm0
  meas tran eln find v(elec) at=$&tm0
  meas tran a1 find v(tap1) at=$&tm0
  meas tran a2 find v(tap2) at=$&tm0
  meas tran a3 find v(tap3) at=$&tm0
  meas tran a4 find v(tap4) at=$&tm0
  meas tran a5 find v(tap5) at=$&tm0
  meas tran a6 find v(tap6) at=$&tm0
  meas tran a7 find v(tap7) at=$&tm0
  meas tran q1 find v(t1) at=$&tm1
  meas tran q2 find v(t2) at=$&tm1
  meas tran q3 find v(t3) at=$&tm1
  meas tran q4 find v(t4) at=$&tm1
  meas tran q5 find v(t5) at=$&tm1
  meas tran q6 find v(t6) at=$&tm1
  meas tran q7 find v(t7) at=$&tm1
  let code = (q1 gt vh) + (q2 gt vh) + (q3 gt vh) + (q4 gt vh) + (q5 gt vh) + (q6 gt vh) + (q7 gt vh)
  if code ne cexp[n]
    let nerr = nerr + 1
  end
  let mg = abs(a1 - vfbn)
  let dd = abs(a2 - vfbn)
  let mg = mg*(mg le dd) + dd*(dd lt mg)
  let dd = abs(a3 - vfbn)
  let mg = mg*(mg le dd) + dd*(dd lt mg)
  let dd = abs(a4 - vfbn)
  let mg = mg*(mg le dd) + dd*(dd lt mg)
  let dd = abs(a5 - vfbn)
  let mg = mg*(mg le dd) + dd*(dd lt mg)
  let dd = abs(a6 - vfbn)
  let mg = mg*(mg le dd) + dd*(dd lt mg)
  let dd = abs(a7 - vfbn)
  let mg = mg*(mg le dd) + dd*(dd lt mg)
  if mg < marg
    let marg = mg
  end
  let ratio = vfbn/eln
  if ratio < rmin
    let rmin = ratio
  end
  if ratio > rmax
    let rmax = ratio
  end
  let ce = cexp[n]
  echo "  ELEC $&eln VFB $&vfbn ratio $&ratio code $&code (expected $&ce) margin $&mg"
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
* ratio: at ELEC = 3.0 V, and the spread over 0.6 .. 3.0 V
meas tran vfb3 find v(vfb) at=11595n
meas tran el3 find v(elec) at=11595n
let ratio = vfb3/el3
let ratio_err_pct = (3*ratio - 1)*100
let ratio_spread_pct = 3*(rmax - rmin)*100
let margin_mv = marg*1000
let code_errors = nerr
echo "ratio = $&ratio"
echo "ratio_err_pct = $&ratio_err_pct"
echo "ratio_spread_pct = $&ratio_spread_pct"
echo "margin_mv = $&margin_mv"
echo "code_errors = $&code_errors"
* VFB at ELEC = 5.0 V (before that pulse's STRB)
meas tran vfb5 find v(vfb) at=14095n
echo "vfb_at_5v_v = $&vfb5"
* taps before the first decision (comparators reset since the start), error in percent of the ideal tap
meas tran b1 find v(tap1) at=1590n
meas tran b2 find v(tap2) at=1590n
meas tran b3 find v(tap3) at=1590n
meas tran b4 find v(tap4) at=1590n
meas tran b5 find v(tap5) at=1590n
meas tran b6 find v(tap6) at=1590n
meas tran b7 find v(tap7) at=1590n
let e1 = (b1/(0.3*vr) - 1)*100
let e2 = (b2/(0.4*vr) - 1)*100
let e3 = (b3/(0.5*vr) - 1)*100
let e4 = (b4/(0.6*vr) - 1)*100
let e5 = (b5/(0.7*vr) - 1)*100
let e6 = (b6/(0.8*vr) - 1)*100
let e7 = (b7/(0.9*vr) - 1)*100
echo "tap1_err_pct = $&e1"
echo "tap2_err_pct = $&e2"
echo "tap3_err_pct = $&e3"
echo "tap4_err_pct = $&e4"
echo "tap5_err_pct = $&e5"
echo "tap6_err_pct = $&e6"
echo "tap7_err_pct = $&e7"
meas tran ilad avg i(vrefl) from=1000n to=1590n
let ladder_ua = abs(ilad)*1e6
echo "ladder_ua = $&ladder_ua"
* RST leakage (second divider, VFB held at 1.67 V, RST open), after 10 us
meas tran ileak avg i(vdla) from=12000n to=14000n
let rst_leak_pa = abs(ileak)*1e12
echo "rst_leak_pa = $&rst_leak_pa"
.endc
.end
