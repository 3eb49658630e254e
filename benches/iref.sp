* iref: tatsi_iref over its 32 codes, its output ranges, and with VDD off
* IREF from the tester's 1 uA source and its own 1.8 V rail (1 pF pad, a long NMOS as its
* compliance); TRIM bits through 1 kOhm; IOUT and IBC into sources at tatsi_out's levels

vdd vdd 0 {vdd}
vtst vtst 0 1.8
iref vtst iref 1u
cpad iref 0 1p
xclamp iref iref vtst 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

vout iout 0 2.5
vbc ibc 0 2.2

x1 vdd 0 iref t4 t3 t2 t1 t0 iout ibc tatsi_iref

.control
set num_threads=1
save all
op
let vtmp = v(vdd)
set vddv = "$&vtmp"
setplot const
let icode = vector(32) * 0
setplot previous

* all 32 codes, one operating point each
let c = 0
while c < 32
  let b4 = floor(c / 16)
  let b3 = floor((c - 16 * b4) / 8)
  let b2 = floor((c - 16 * b4 - 8 * b3) / 4)
  let b1 = floor((c - 16 * b4 - 8 * b3 - 4 * b2) / 2)
  let b0 = c - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
  alter vt4 dc = $vddv * b4
  alter vt3 dc = $vddv * b3
  alter vt2 dc = $vddv * b2
  alter vt1 dc = $vddv * b1
  alter vt0 dc = $vddv * b0
  op
  let ival = -i(vout) * 1e6
  let icode[c] = ival
  echo "iout_c{$&c}_ua = $&ival"
  let c = c + 1
end

* steps
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = icode[k + 1] - icode[k]
  let k = k + 1
end
let lsb = (icode[31] - icode[0]) / 31
let dnl_pct = 100 * vecmax(abs(steps / lsb - 1))
let step_min_pct = 100 * vecmin(steps) / icode[16]
echo "dnl_pct = $&dnl_pct"
echo "step_min_pct = $&step_min_pct"

* code 16: IBC, VDD current, IOUT and IBC over their ranges
alter vt4 dc = $vddv
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let ibc_ua = -i(vbc) * 1e6
let idd_ua = -i(vdd) * 1e6
let i16 = -i(vout)
set i16 = "$&i16"
set ibc = "$&ibc_ua"
echo "ibc_ua = $&ibc_ua"
echo "idd_ua = $&idd_ua"
dc vout 1.2 3.8 0.1
let io = -i(vout)
let iout_range_pct = 100 * (vecmax(io) - vecmin(io)) / $i16
echo "iout_range_pct = $&iout_range_pct"
dc vbc 1.0 3.5 0.1
let ib = -i(vbc)
let ibc_range_pct = 100 * (vecmax(ib) - vecmin(ib)) / ($ibc * 1e-6)
echo "ibc_range_pct = $&ibc_range_pct"

* VDD off, IREF on: no current may flow into IOUT or IBC
alter vdd dc = 0
alter vt4 dc = 0
op
let iout_novdd_na = abs(i(vout)) * 1e9
let ibc_novdd_na = abs(i(vbc)) * 1e9
echo "iout_novdd_na = $&iout_novdd_na"
echo "ibc_novdd_na = $&ibc_novdd_na"
.endc
.end
