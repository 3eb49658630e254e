* startup (R4): three macros, each into 20 kOhm, with the 1 uA reference on throughout and TRIG
* low except where said; trim code 16.
*   a: VCC rises first (0..5 us to vcc_max), VDD only at 10..15 us, RST_N released at 17 us
*   b: VDD rises first (0..5 us), VCC at 10..15 us, RST_N released at 17 us
*   c: both supplies up (ramped over the first 2 us), RST_N held low, TRIG high from 3 to 12 us
* The host's 1 uA reference is powered from VDD: it rises with VDD (a B-source in the bench)
* and cannot push IREF more than a diode above VDD.
* elec_charge_pc: the largest of the three integrals of |I(ELEC)| over 0..20 us, in pC
* (a 200 ns turn carries 6 pC).

.param trimcode = 16
.include $ROOT/spice/tatsi_top.spice
vt4 trim4 0 {vdd}
vtz trimz 0 0

* ---- a: VCC first
vccA vccA 0 pwl(0 0 5u {vcc_max})
vddA vddA 0 pwl(0 0 10u 0 15u {vdd})
vrstA rstA 0 pwl(0 0 17u 0 17.001u {vdd})
vclkA clkAs 0 pulse(0 {vdd} 15u 1n 1n 99n 200n)
rclkA clkAs clkA 1k
vtrgA trgA 0 0
birefA vddA irefA i = 1e-6*min(1, max(0, v(vddA)/1.5))
dclA irefA vddA dclamp
vreflA vreflA 0 1.0
xa vddA 0 vccA clkA trgA rstA trim4 trimz trimz trimz trimz irefA vreflA elecA
+ a7 a6 a5 a4 a3 a2 a1 eopA tatsi_top
vsA elecA elA 0
rlA elA 0 20k

* ---- b: VDD first
vccB vccB 0 pwl(0 0 10u 0 15u {vcc_max})
vddB vddB 0 pwl(0 0 5u {vdd})
vrstB rstB 0 pwl(0 0 17u 0 17.001u {vdd})
vclkB clkBs 0 pulse(0 {vdd} 5u 1n 1n 99n 200n)
rclkB clkBs clkB 1k
vtrgB trgB 0 0
birefB vddB irefB i = 1e-6*min(1, max(0, v(vddB)/1.5))
dclB irefB vddB dclamp
vreflB vreflB 0 1.0
xb vddB 0 vccB clkB trgB rstB trim4 trimz trimz trimz trimz irefB vreflB elecB
+ b7 b6 b5 b4 b3 b2 b1 eopB tatsi_top
vsB elecB elB 0
rlB elB 0 20k

* ---- c: reset held low, a trigger arrives
vccC vccC 0 pwl(0 0 2u {vcc_max})
vddC vddC 0 pwl(0 0 2u {vdd})
vrstC rstC 0 0
vclkC clkCs 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclkC clkCs clkC 1k
vtrgC trgCs 0 pwl(0 0 3u 0 3.001u {vdd} 12u {vdd} 12.001u 0)
rtrgC trgCs trgC 1k
birefC vddC irefC i = 1e-6*min(1, max(0, v(vddC)/1.5))
dclC irefC vddC dclamp
vreflC vreflC 0 1.0
xc vddC 0 vccC clkC trgC rstC trim4 trimz trimz trimz trimz irefC vreflC elecC
+ c7 c6 c5 c4 c3 c2 c1 eopC tatsi_top
vsC elecC elC 0
rlC elC 0 20k

.model dclamp d(is=1e-14 n=1)
.tran 2n 20u 0 5n
.control
save i(vsA) i(vsB) i(vsC)
run
let qa = integ(abs(i(vsA)))
let qb = integ(abs(i(vsB)))
let qc = integ(abs(i(vsC)))
let qmax = vecmax(qa)
if vecmax(qb) gt qmax
  let qmax = vecmax(qb)
end
if vecmax(qc) gt qmax
  let qmax = vecmax(qc)
end
let elec_charge_pc = qmax*1e12
let qa_pc = vecmax(qa)*1e12
let qb_pc = vecmax(qb)*1e12
let qc_pc = vecmax(qc)*1e12
echo "elec_charge_pc = $&elec_charge_pc"
echo "qa_pc = $&qa_pc"
echo "qb_pc = $&qb_pc"
echo "qc_pc = $&qc_pc"
.endc
.end
