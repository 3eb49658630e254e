* comp: one tatsi_sacomp between the adaptor's source impedances, scaled to one comparator's share
* of the product (seven comparators share VFB, so capacitances / 7 and resistances x 7):
* INP: divider share, Ctop 3 pF / 7 from ELEC, Cbot 6 pF / 7 less this comparator's input; ELEC
*   driven through 10 kOhm x 7 with 2 pF / 7 on ELEC (an estimate of the electrode node: output
*   switches, ground switch, pad). A bench switch (the product's RST and ELEC rise) sets INP from a
*   source and opens 100 ns before each decision, so INP floats during the decision as VFB does.
* INN: ladder tap, 50 kOhm (the middle tap's Thevenin resistance) and the ladder's 1.03 pF.
* STRB: 100 ns high every 800 ns (the tap settles to 1e-5 between decisions), from a kit inverter
*   with 1 ns input edges.
* For each input common mode (0.3, 0.6, 0.9 V) a bisection on the first decision finds the
*   input-referred offset (one mismatch sample a run), once from ideal sources and once from the
*   real ones: the difference is the kickback's effect on the decision. Then decisions at -20 mV,
*   +1 mV and -1 mV from the offset give the decision time, the held Q, the differential kickback
*   at the inputs and the static current.
* A second instance x2 takes a slow input ramp (1 mV/ns) for the input capacitance.

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* STRB driver: kit inverter fed with 1 ns edges
vstb stbin 0 pulse({vdd} 0 99n 1n 1n 99n 800n)
xdrv stbin 0 0 vdrv vdrv strb sky130_fd_sc_hd__inv_2

* INP: divider share; ELEC at 0 V (a DC level on ELEC only moves INP, which the switch sets)
vel elec0 0 0
rel elec0 elec 70k
celec elec 0 0.286p
ctop elec inp 0.4286p
cbot inp 0 0.81p
* INP source: vpdc (common mode plus offset, altered) in series with the overdrive steps
vpdc pdc 0 0.6
vpst pin pdc pwl(0 -0.020 250n -0.020 260n 0.001 1100n 0.001 1110n -0.001)
* bench switch: closed 0-50 ns, 250-800 ns, 1050-1600 ns; open around each decision
vsw swc 0 pwl(0 1 50n 1 51n 0 250n 0 251n 1 800n 1 801n 0 1050n 0 1051n 1 1600n 1 1601n 0)
ssw pin inp swc 0 swbench
.model swbench sw vt=0.5 vh=0.1 ron=1k roff=1e15
* ideal drive for the reference bisection: vid = 1 ties INP to its source (and rtap is set to 1 Ohm)
vid swi 0 0
sid pin inp swi 0 swideal
.model swideal sw vt=0.5 vh=0.1 ron=1 roff=1e15

* INN: ladder tap
vtap tap 0 0.6
rtap tap inn 50k
ctap inn 0 1.03p

x1 vdd 0 inp inn strb q tatsi_sacomp
cq q 0 5f

* input capacitance: x2 with a slow ramp on INP, reset (STRB low) then decided (STRB high)
vdd2 vdd2 0 {vdd}
vs2 s2in 0 pwl(0 {vdd} 750n {vdd} 751n 0)
xdrv2 s2in 0 0 vdd2 vdd2 strb2 sky130_fd_sc_hd__inv_2
vr2 r2 0 pwl(0 0.3 100n 0.3 700n 0.9 800n 0.9 1400n 0.3)
vam2 r2 inp2 0
x2 vdd2 0 inp2 inn2 strb2 q2 tatsi_sacomp
vn2 inn2 0 0.6

.tran 0.05n 220n

.control
set dmaxp = 0
set dmaxn = 0
set kavg = 0
set kpk = 0
set kos = 0
set kcm = 0
set ires = 0
set ieval = 0
set qhlo = 0
set qhhi = 10
set odmin = 1
set vosmax = 0
foreach cm 0.3 0.6 0.9
  alter vtap dc = $cm
  * bisections for the offset (Q = 1 when INP - INN > vos): ideal sources, then the real ones
  foreach mode 1 0
    alter vid dc = $mode
    if $mode = 1
      alter rtap r = 1
    else
      alter rtap r = 50k
    end
    set lo = -0.03
    set hi = 0.03
    repeat 12
      let vp = $cm + ($lo + $hi)/2 + 0.020
      alter vpdc dc = $&vp
      tran 0.05n 215n
      let mid = ($lo + $hi)/2
      let vh = v(vdd)[0]/2
      let qq = v(q)[length(v(q)) - 1]
      if qq > vh
        set hi = "$&mid"
      else
        set lo = "$&mid"
      end
      destroy all
    end
    if $mode = 1
      let vosi = ($lo + $hi)/2
      set vosid = "$&vosi"
    end
  end
  let vos = ($lo + $hi)/2
  let vosmv = vos*1000
  let kosmv = abs(vos - $vosid)*1000
  if $cm = 0.3
    echo "offset_lo_mv = $&vosmv"
  end
  if $cm = 0.6
    echo "offset_mv = $&vosmv"
  end
  if $cm = 0.9
    echo "offset_hi_mv = $&vosmv"
  end
  if kosmv > $kos
    set kos = "$&kosmv"
  end
  if abs(vosmv) > $vosmax
    let avos = abs(vosmv)
    set vosmax = "$&avos"
  end
  * decisions at -20 mV (a defined start), +1 mV, -1 mV about the offset (vpst)
  let vp = $cm + vos
  alter vpdc dc = $&vp
  tran 0.05n 1900n
  let vos = ($lo + $hi)/2
  let vh = v(vdd)[0]/2
  let vd = v(inp) - v(inn) - vos
  meas tran odp find vd at=895n
  meas tran odn find vd at=1695n
  meas tran tdp trig v(strb) val=$&vh rise=1 td=880n targ v(q) val=$&vh rise=1 td=880n
  meas tran tdn trig v(strb) val=$&vh rise=1 td=1680n targ v(q) val=$&vh fall=1 td=1680n
  meas tran qhi find v(q) at=1600n
  meas tran qlo find v(q) at=1890n
  meas tran ir avg i(vdd) from=500n to=890n
  * kickback: change of the differential input from STRB rising to the StrongARM's resolution
  * (O1 and O2 apart by VDD/2), the interval in which it can move the decision: its mean (what
  * the integrating input pair responds to) and its peak
  let o12 = abs(v(x1.o1) - v(x1.o2))
  meas tran tr1 when o12=$&vh rise=1 td=880n
  meas tran tr2 when o12=$&vh rise=1 td=1680n
  let dk1 = vd - odp
  let dk2 = vd - odn
  meas tran ka1 avg dk1 from=899n to=$&tr1
  meas tran ka2 avg dk2 from=1699n to=$&tr2
  let w1 = (time ge 899e-9) * (time le tr1)
  let w2 = (time ge 1699e-9) * (time le tr2)
  let kp1 = vecmax(abs(dk1) * w1)
  let kp2 = vecmax(abs(dk2) * w2)
  let vcmk = (v(inp) + v(inn))/2
  meas tran cm0 find vcmk at=895n
  let kc = vecmax(abs(vcmk - cm0) * w1)
  let ka = abs(ka1)
  if abs(ka2) > ka
    let ka = abs(ka2)
  end
  let kp = kp1
  if kp2 > kp
    let kp = kp2
  end
  let air = abs(ir)
  let aodp = abs(odp)
  let aodn = abs(odn)
  echo "  cm $cm: vos $&vos ideal $vosid tdp $&tdp tdn $&tdn kick avg $&ka peak $&kp cm $&kc od $&odp $&odn q $&qhi $&qlo i $&ir"
  if ka > $kavg
    set kavg = "$&ka"
  end
  if kp > $kpk
    set kpk = "$&kp"
  end
  if kc > $kcm
    set kcm = "$&kc"
  end
  if tdp > $dmaxp
    set dmaxp = "$&tdp"
  end
  if tdn > $dmaxn
    set dmaxn = "$&tdn"
  end
  if air > $ires
    set ires = "$&air"
  end
  if qhi < $qhhi
    set qhhi = "$&qhi"
  end
  if qlo > $qhlo
    set qhlo = "$&qlo"
  end
  if aodp < $odmin
    set odmin = "$&aodp"
  end
  if aodn < $odmin
    set odmin = "$&aodn"
  end
  if $cm = 0.6
    meas tran qr integ i(vam2) from=100n to=700n
    meas tran qe integ i(vam2) from=800n to=1400n
    let cin_reset_ff = qr/0.6*1e15
    let cin_eval_ff = -qe/0.6*1e15
    echo "cin_reset_ff = $&cin_reset_ff"
    echo "cin_eval_ff = $&cin_eval_ff"
    * x2 has held its decision for 850 ns by 1600 ns
    meas tran ie avg i(vdd2) from=1600n to=1890n
    let aie = abs(ie)
    set ieval = "$&aie"
  end
  destroy all
end
let decide_pos_ns = $dmaxp*1e9
let decide_neg_ns = $dmaxn*1e9
let kickback_mv = $kavg*1000
let kick_peak_mv = $kpk*1000
let kick_offset_mv = $kos
let kick_cm_mv = $kcm*1000
let istatic_reset_na = $ires*1e9
let istatic_eval_na = $ieval*1e9
let overdrive_min_mv = $odmin*1000
let q_held_high_v = $qhhi
let q_held_low_v = $qhlo
let offset_max_mv = $vosmax
echo "offset_max_mv = $&offset_max_mv"
echo "decide_pos_ns = $&decide_pos_ns"
echo "decide_neg_ns = $&decide_neg_ns"
echo "overdrive_min_mv = $&overdrive_min_mv"
echo "q_held_high_v = $&q_held_high_v"
echo "q_held_low_v = $&q_held_low_v"
echo "kickback_mv = $&kickback_mv"
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_offset_mv = $&kick_offset_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "istatic_reset_na = $&istatic_reset_na"
echo "istatic_eval_na = $&istatic_eval_na"
.endc
.end
