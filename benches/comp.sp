* comp: tatsi_sacomp between its real neighbours, one comparator's share of the macro (seven share VFB,
* so the divider's capacitances / 7 and resistances x 7), three at once on the ladder's taps 1, 4, 7
* (0.3, 0.6, 0.9 V):
* INP: Ctop / 7 (0.43 pF MIM) from its ELEC, the Cbot trim / 7 (31 fF MIM) and a reset switch as
*   tatsi_cdiv's RST to VSS; the comparator's own hold completes Cbot. ELEC is the macro's light node,
*   0.2 pF / 7, behind 7 x 50 kOhm, stepped from 0 by a source with 10 ns edges.
* INN: tatsi_ladder itself (VREFL 1.0 V through 10 Ohm), whose tap capacitor and resistance it sees.
* SMP, STRB, DRST: kit inverters, 1 ns input edges. A decision: DRST falls (RST opens) at 50 ns, ELEC
*   steps at 100 ns, SMP falls at 1200 ns (INP settled to 1e-4), STRB rises 5 ns later for 100 ns.
* Per comparator and mismatch sample: a bisection on the ELEC level finds the offset, INP - INN at the
* sample where Q changes (its kick, the gates' charge and the TG's injection included). Then two
* decisions each with two samples, -20 mV then +1 mV and +20 mV then -1 mV about the offset (ELEC moves
* between them, SMP closed): the decision time at 1 mV (STRB to Q at VDD/2), Q held 1.4 us after
* STRB, the differential kickback at the decision (largest change of HP - HN from STRB to the
* resolution, O1 and O2 0.18 V apart), ELEC's move from the sample to the end of STRB, and VDD's
* current 1.1..1.5 us after a decision (the tail node's decay is over by then). A fourth comparator
* stays reset (SMP high, STRB low) with a 0.9 V step on INP: its gates on VFB (charge drawn from INP,
* less a bare hold capacitor's) and its reset-state current.

vdrv vdrv 0 {vdd}
vrefl vreflsrc 0 1.0
rrefl vreflsrc vrefl 10
xlad vrefl 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tatsi_ladder

* controls; each inverter inverts its input (time axis in ns, one decision or two)
vsmp smpin 0 pwl(0 0 1199n 0 1200n {vdd} 1349n {vdd} 1350n 0 2399n 0 2400n {vdd})
xsmp smpin 0 0 vdrv vdrv smp sky130_fd_sc_hd__inv_1
vstb stbin 0 pwl(0 {vdd} 1204n {vdd} 1205n 0 1304n 0 1305n {vdd} 2404n {vdd} 2405n 0 2504n 0 2505n {vdd})
xstb stbin 0 0 vdrv vdrv strb sky130_fd_sc_hd__inv_2
vdrs drsin 0 pwl(0 0 49n 0 50n {vdd})
xdrs drsin 0 0 vdrv vdrv drst sky130_fd_sc_hd__inv_1

* one divider share a comparator: ELEC source (level ea, then eb), 7 x 50 kOhm, 0.2 pF / 7
.param ea1 = 0.9 eb1 = 0.9 ea2 = 1.8 eb2 = 1.8 ea3 = 2.7 eb3 = 2.7
vel1 e1s 0 pwl(0 0 100n 0 110n {ea1} 1400n {ea1} 1410n {eb1})
rel1 e1s el1 350k
cel1 el1 0 28.6f
xct1 el1 inp1 sky130_fd_pr__cap_mim_m3_1 w=14.45 l=14.45
xcb1 inp1 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xrs1 inp1 drst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdd1 vdd1 0 {vdd}
x1 vdd1 0 inp1 tap1 smp strb q1 tatsi_sacomp
vel2 e2s 0 pwl(0 0 100n 0 110n {ea2} 1400n {ea2} 1410n {eb2})
rel2 e2s el2 350k
cel2 el2 0 28.6f
xct2 el2 inp2 sky130_fd_pr__cap_mim_m3_1 w=14.45 l=14.45
xcb2 inp2 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xrs2 inp2 drst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdd2 vdd2 0 {vdd}
x2 vdd2 0 inp2 tap4 smp strb q2 tatsi_sacomp
vel3 e3s 0 pwl(0 0 100n 0 110n {ea3} 1400n {ea3} 1410n {eb3})
rel3 e3s el3 350k
cel3 el3 0 28.6f
xct3 el3 inp3 sky130_fd_pr__cap_mim_m3_1 w=14.45 l=14.45
xcb3 inp3 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xrs3 inp3 drst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdd3 vdd3 0 {vdd}
x3 vdd3 0 inp3 tap7 smp strb q3 tatsi_sacomp
* Q loads: a tatsi_vccsel flop input
cq1 q1 0 3f
cq2 q2 0 3f
cq3 q3 0 3f

* reset-state comparator: INP steps 0 -> 0.9 V at 100 ns (10 ns edge) through an ammeter; a bare
* hold capacitor of the same size on the same step
vdd4 vdd4 0 {vdd}
xsm4 0 0 0 vdd4 vdd4 smp4 sky130_fd_sc_hd__inv_1
xst4 vdd4 0 0 vdd4 vdd4 strb4 sky130_fd_sc_hd__inv_1
vr4 r4 0 pwl(0 0 100n 0 110n 0.9)
vam4 r4 inp4 0
x4 vdd4 0 inp4 tap4 smp4 strb4 q4 tatsi_sacomp
vam5 r4 inp5 0
xch5 inp5 0 sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8

.tran 0.1n 1300n

.control
* persistent figures live in the const plot; each run's values come over by string variables, raised
* so that no list holds a minus sign (compose reads "a -b" as a difference): Q by 10 V, INP - tap in
* mV by 100
compose cm values 0.3 0.6 0.9
let zz = cm*0
let lo = zz - 0.04
let hi = zz + 0.04
let dlo = zz
let dhi = zz
let tdmax = 0
let kbmax = 0
let emax = 0
let qhhi = 10
let qhlo = 0
let iheld = 0
* calibration: each share's ratio INP/ELEC at the sample, ELEC at 3 x its tap; x4's reset figures
tran 0.1n 1300n
meas tran i1 find v(inp1) at=1199n
meas tran i2 find v(inp2) at=1199n
meas tran i3 find v(inp3) at=1199n
meas tran qr4 integ i(vam4) from=50n to=1250n
meas tran qr5 integ i(vam5) from=50n to=1250n
meas tran ir4 avg i(vdd4) from=900n to=1250n
let vhh = v(vdd1)[0]/2
set vh = "$&vhh"
set rs = "$&i1 $&i2 $&i3"
let gg = abs(qr4 - qr5)/0.9*1e15
let iir = abs(ir4)*1e9
set gates = "$&gg"
set ires = "$&iir"
setplot const
compose rat values $rs
let rat = rat/(cm*3)
destroy all
* bisection on INP - tap, -40..+40 mV in 9 steps (0.16 mV), through each share's ratio: Q = 1 above the offset
repeat 9
  let mid = (lo + hi)/2
  let ev = (cm + mid)/rat
  let e1 = ev[0]
  let e2 = ev[1]
  let e3 = ev[2]
  alterparam ea1 = $&e1
  alterparam eb1 = $&e1
  alterparam ea2 = $&e2
  alterparam eb2 = $&e2
  alterparam ea3 = $&e3
  alterparam eb3 = $&e3
  reset
  tran 0.2n 1300n
  meas tran qq1 find v(q1) at=1299n
  meas tran qq2 find v(q2) at=1299n
  meas tran qq3 find v(q3) at=1299n
  meas tran d1 find v(inp1) at=1199n
  meas tran d2 find v(inp2) at=1199n
  meas tran d3 find v(inp3) at=1199n
  meas tran n1 find v(tap1) at=1199n
  meas tran n2 find v(tap4) at=1199n
  meas tran n3 find v(tap7) at=1199n
  let p1 = qq1 + 10
  let p2 = qq2 + 10
  let p3 = qq3 + 10
  let r1 = (d1 - n1)*1000 + 100
  let r2 = (d2 - n2)*1000 + 100
  let r3 = (d3 - n3)*1000 + 100
  set qs = "$&p1 $&p2 $&p3"
  set ds = "$&r1 $&r2 $&r3"
  setplot const
  compose qq values $qs
  compose dd values $ds
  let qq = qq - 10
  let dd = (dd - 100)/1000
  let up = qq gt $vh
  let hi = up*mid + (1 - up)*hi
  let lo = up*lo + (1 - up)*mid
  let dhi = up*dd + (1 - up)*dhi
  let dlo = up*dlo + (1 - up)*dd
  destroy all
end
* offset: INP - INN at the sample, midway between the last decisions on either side (1 V where the
* bisection never saw one side)
let vmid = (lo + hi)/2
let seen = (dlo ne 0)*(dhi ne 0)
let vos = seen*(dlo + dhi)/2 + (1 - seen)
let offset_lo_mv = vos[0]*1000
let offset_mv = vos[1]*1000
let offset_hi_mv = vos[2]*1000
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_mv = $&offset_mv"
echo "offset_hi_mv = $&offset_hi_mv"
* decisions at 1 mV about the offset, each after one at 20 mV the other way
foreach sg 1 -1
  let ea = (cm + vmid - $sg*0.020)/rat
  let eb = (cm + vmid + $sg*0.001)/rat
  let a1 = ea[0]
  let a2 = ea[1]
  let a3 = ea[2]
  let b1 = eb[0]
  let b2 = eb[1]
  let b3 = eb[2]
  alterparam ea1 = $&a1
  alterparam eb1 = $&b1
  alterparam ea2 = $&a2
  alterparam eb2 = $&b2
  alterparam ea3 = $&a3
  alterparam eb3 = $&b3
  reset
  tran 0.1n 4000n
  meas tran tsr when v(strb)=$vh rise=2
  let tpre = tsr - 1e-9
  let tend = tsr + 100e-9
  meas tran tsm when v(smp)=$vh fall=2
  let tsm0 = tsm - 1e-9
  let k = 1
  set line = ""
  while k le 3
    if k = 1
      let qv = v(q1)
      let dv = v(x1.hp) - v(x1.hn)
      let ov = abs(v(x1.o1) - v(x1.o2))
      let ev = v(el1)
      let iv = i(vdd1)
    end
    if k = 2
      let qv = v(q2)
      let dv = v(x2.hp) - v(x2.hn)
      let ov = abs(v(x2.o1) - v(x2.o2))
      let ev = v(el2)
      let iv = i(vdd2)
    end
    if k = 3
      let qv = v(q3)
      let dv = v(x3.hp) - v(x3.hn)
      let ov = abs(v(x3.o1) - v(x3.o2))
      let ev = v(el3)
      let iv = i(vdd3)
    end
    * a decision the wrong way (Q not where the 1 mV says) counts as 1 s
    meas tran qh find qv at=3900n
    let right = (qh gt $vh)*($sg gt 0) + (qh lt $vh)*($sg lt 0)
    let td = tsr + 1
    if right > 0.5
      if $sg = 1
        meas tran td when qv=$vh rise=1 td=$&tsr
      else
        meas tran td when qv=$vh fall=1 td=$&tsr
      end
    end
    let tdk = td - tsr
    meas tran tres when ov=0.18 rise=1 td=$&tsr
    meas tran dv0 find dv at=$&tpre
    let w = (time ge tsr)*(time le tres)
    let kb = vecmax(abs(dv - dv0)*w)
    meas tran e0 find ev at=$&tsm0
    let we = (time ge tsm0)*(time le tend)
    let em = vecmax(abs(ev - e0)*we)
    meas tran ih avg iv from=3600n to=3990n
    let aih = abs(ih)
    echo "  tap $&k sign $sg: decision $&tdk s, kick $&kb V, elec $&em V, q $&qh V, i $&ih A"
    let qp = qh + 10
    set line = "$line $&tdk $&kb $&em $&qp $&aih"
    let k = k + 1
  end
  setplot const
  compose r values $line
  let n = 0
  while n lt 3
    let r[5*n+3] = r[5*n+3] - 10
    let n = n + 1
  end
  let n = 0
  while n lt 3
    let tdmax = tdmax*(tdmax ge r[5*n]) + r[5*n]*(r[5*n] gt tdmax)
    let kbmax = kbmax*(kbmax ge r[5*n+1]) + r[5*n+1]*(r[5*n+1] gt kbmax)
    let emax = emax*(emax ge r[5*n+2]) + r[5*n+2]*(r[5*n+2] gt emax)
    if $sg = 1
      let qhhi = qhhi*(qhhi le r[5*n+3]) + r[5*n+3]*(r[5*n+3] lt qhhi)
    else
      let qhlo = qhlo*(qhlo ge r[5*n+3]) + r[5*n+3]*(r[5*n+3] gt qhlo)
    end
    let iheld = iheld*(iheld ge r[5*n+4]) + r[5*n+4]*(r[5*n+4] gt iheld)
    let n = n + 1
  end
  destroy all
end
let decide_ns = tdmax*1e9
let kickback_mv = kbmax*1000
let elec_strobe_mv = emax*1000
let q_held_high_v = qhhi
let q_held_low_v = qhlo
let istatic_held_na = iheld*1e9
let vosmax = vecmax(abs(vos))*1000
echo "offset_max_mv = $&vosmax"
echo "decide_ns = $&decide_ns"
echo "kickback_mv = $&kickback_mv"
echo "elec_strobe_mv = $&elec_strobe_mv"
echo "q_held_high_v = $&q_held_high_v"
echo "q_held_low_v = $&q_held_low_v"
echo "gates_on_vfb_ff = $gates"
echo "istatic_reset_na = $ires"
echo "istatic_held_na = $&istatic_held_na"
.endc
.end
