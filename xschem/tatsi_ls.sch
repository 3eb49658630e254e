v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tatsi_ls: cross-coupled level shifter, VDD (1.62-1.98 V) to VCC (2.5-5.0 V), g5v0d10v5 core.
IN (0/VDD) -> OUT follows IN, OUTB its complement, both 0/VCC. No static current: in each state one
 pull-down is off and the other holds its node low; only leakage flows.
Core: XB = NOT IN, Y = IN. MN1 pulls XB down against MP1, MN2 pulls Y down against MP2.
 ratio: Id(MN, 2/0.5 um, Vgs = 1.62 V, ss, 0 C) = 2 x 70 uA > Id(MP, 0.42/0.7 um, Vgs = -5 V)
 flip: t(XB fall) = C_XB * VCC/2 / (Id(MN) - Id(MP)); then MP2 charges Y: t = C_Y * VCC/2 / Id(MP2)
Outputs: OUT = NOT XB, OUTB = NOT Y, each into 50 fF of wiring plus the gate of a g5v0d10v5 switch
 up to W/L = 10/0.5 um (about 16 fF): t(10-90) = C_load * 0.8 VCC / Id(MO), Id(MO1P) = 1.5 x 66 uA
 at Vgs = -2.5 V, ss: about 1.5 ns < 2 ns.
 Each output rises on the first event of a flip (its own node pulled down by an NMOS) and falls on
 the second (the far node charged by a PMOS), so falling edges come late; the output NMOS (1.2 um)
 is strong against the PMOS (1.5 um): the trip point sits below VCC/2 and pulls the late edge in.
Energy per edge at 5 V: E = (C_load + C_node) * VCC^2 + contention; budget 2 pJ, switch gates apart.
Power-up with VDD = 0 and IN = 0 (both pull-downs off): C1 couples XB to VCC, MK2 (gate XB) pulls
 Y down, and nothing but MN1 can pull XB down; the cell wakes with XB = VCC, Y = 0, that is
 OUT = 0, OUTB = VCC ("off"), and MK2 keeps Y low for as long as VDD is absent.} -600 -1150 0 0 0.25 0.25 {}
C {iopin.sym} -600 -450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -410 0 0 {name=p2 lab=VCC}
C {iopin.sym} -600 -370 0 0 {name=p3 lab=VSS}
C {ipin.sym} -600 -330 0 0 {name=p4 lab=IN}
C {opin.sym} -600 -290 0 0 {name=p5 lab=OUT}
C {opin.sym} -600 -250 0 0 {name=p6 lab=OUTB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -450 0 0 {name=MI1P
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} -180 -420 0 1 {name=l1 lab=INB}
C {lab_pin.sym} -220 -450 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -180 -480 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -450 0 1 {name=l4 lab=VDD}
T {input inverter: IN sees about 3 fF, like a kit inv_1} -160 -410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MI1N
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l5 lab=INB}
C {lab_pin.sym} -220 -300 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -180 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -180 -300 0 1 {name=l8 lab=VSS}
T {drives MN2 and MI2 (about 6 fF)} -160 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 -450 0 0 {name=MI2P
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 170 -420 0 1 {name=l9 lab=INBB}
C {lab_pin.sym} 130 -450 0 0 {name=l10 lab=INB}
C {lab_pin.sym} 170 -480 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 170 -450 0 1 {name=l12 lab=VDD}
T {second inverter: gate of MN1, same as MI1} 190 -410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -300 0 0 {name=MI2N
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 170 -330 0 1 {name=l13 lab=INBB}
C {lab_pin.sym} 130 -300 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 170 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 170 -300 0 1 {name=l16 lab=VSS}
T {one stage later than INB (about 50 ps)} 190 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 0 0 0 {name=MN1
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l17 lab=XB}
C {lab_pin.sym} -220 0 0 0 {name=l18 lab=INBB}
C {lab_pin.sym} -180 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l20 lab=VSS}
T {pull-down of XB: 2x MP at ss, Vgs = 1.62 V} -160 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 0 0 0 {name=MN2
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 130 0 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 170 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 170 0 0 1 {name=l24 lab=VSS}
T {pull-down of Y: matched to MN1} 190 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -150 0 0 {name=MP1
L=0.7
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -180 -120 0 1 {name=l25 lab=XB}
C {lab_pin.sym} -220 -150 0 0 {name=l26 lab=Y}
C {lab_pin.sym} -180 -180 0 1 {name=l27 lab=VCC}
C {lab_pin.sym} -180 -150 0 1 {name=l28 lab=VCC}
T {cross-coupled load, narrow and 0.7 um long: loses to MN1 at 5 V} -160 -110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 -150 0 0 {name=MP2
L=0.7
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 170 -120 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 130 -150 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 170 -180 0 1 {name=l31 lab=VCC}
C {lab_pin.sym} 170 -150 0 1 {name=l32 lab=VCC}
T {matched to MP1} 190 -110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=MK2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 480 0 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 520 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l36 lab=VSS}
T {keeper: holds Y low while XB is high and VDD is absent; off in every flip it would fight} 540 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=C1
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l37 lab=XB}
C {lab_pin.sym} 500 -170 0 0 {name=l38 lab=VCC}
T {about 3 fF, minimum MIM: XB follows VCC at power-up} 520 -160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 850 -150 0 0 {name=MO1P
L=0.5
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 870 -120 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 830 -150 0 0 {name=l40 lab=XB}
C {lab_pin.sym} 870 -180 0 1 {name=l41 lab=VCC}
C {lab_pin.sym} 870 -150 0 1 {name=l42 lab=VCC}
T {OUT rise: 70 fF in < 2 ns at 2.5 V, ss} 890 -110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 850 0 0 0 {name=MO1N
L=0.5
W=1.2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 830 0 0 0 {name=l44 lab=XB}
C {lab_pin.sym} 870 30 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 870 0 0 1 {name=l46 lab=VSS}
T {OUT fall: strong, trip point low to pull in the late edge} 890 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -150 0 0 {name=MO2P
L=0.5
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=l47 lab=OUTB}
C {lab_pin.sym} 1180 -150 0 0 {name=l48 lab=Y}
C {lab_pin.sym} 1220 -180 0 1 {name=l49 lab=VCC}
C {lab_pin.sym} 1220 -150 0 1 {name=l50 lab=VCC}
T {as MO1P} 1240 -110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MO2N
L=0.5
W=1.2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l51 lab=OUTB}
C {lab_pin.sym} 1180 0 0 0 {name=l52 lab=Y}
C {lab_pin.sym} 1220 30 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l54 lab=VSS}
T {as MO1N} 1240 40 0 0 0.18 0.18 {}
