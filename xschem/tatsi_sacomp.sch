v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tatsi_sacomp: StrongARM with a PMOS input pair, then a NAND SR latch
STRB low: CKB high, tail off, X1 X2 O1 O2 reset to VSS, latch holds Q.  STRB high: tail on, decide.
INP > INN: M2 carries more, X2 and O2 rise, O2B low sets Q = 1.  No static current in either state.
offset: sigma(Vt) = Avt/sqrt(WL) a device; the kit gives pfet_01v8_lvt about three times the mismatch of pfet_01v8,
so WL = 30 um2 (pfet_01v8 does not decide at 0.9 V, 1.62 V, 0 C); input pair in weak to moderate inversion at 0.3..0.9 V
input capacitance in reset: the pair is off (X at VSS), so Cg is depletion and overlap, about Cox WL / 6;
in a decision the channel forms at VDD and pulls charge from both inputs alike (common-mode kickback)} -40 -520 0 0 0.28 0.28 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=STRB}
C {opin.sym} -300 0 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 400 -350 0 0 {name=M0
L=0.15
W=2
nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 380 -350 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} 420 -320 0 1 {name=l3 lab=TL}
C {lab_pin.sym} 420 -350 0 1 {name=l4 lab=VDD}
T {tail: fast, so the channel charge of all seven comparators forms before any decides} 340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
L=3
W=10
nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=TL}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=X1}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=VDD}
T {input: LVT for 0.3..0.9 V at 1.62 V; 30 um2 for offset} 140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M2
L=3
W=10
nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=TL}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=X2}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=VDD}
T {input: same as XM1, separate instance} 540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M3
L=0.3
W=2
nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l13 lab=X1}
C {lab_pin.sym} 180 -50 0 0 {name=l14 lab=O2}
C {lab_pin.sym} 220 -20 0 1 {name=l15 lab=O1}
C {lab_pin.sym} 220 -50 0 1 {name=l16 lab=VDD}
T {latch PMOS: L above minimum for matching} 140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=M4
L=0.3
W=2
nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l17 lab=X2}
C {lab_pin.sym} 580 -50 0 0 {name=l18 lab=O1}
C {lab_pin.sym} 620 -20 0 1 {name=l19 lab=O2}
C {lab_pin.sym} 620 -50 0 1 {name=l20 lab=VDD}
T {latch PMOS} 540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M5
L=0.3
W=1
nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l21 lab=O1}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=O2}
C {lab_pin.sym} 220 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=VSS}
T {latch NMOS} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6
L=0.3
W=1
nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l25 lab=O2}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=O1}
C {lab_pin.sym} 620 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l28 lab=VSS}
T {latch NMOS} 540 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M7
L=0.15
W=0.5
nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l29 lab=X1}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=CKB}
C {lab_pin.sym} 20 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=VSS}
T {reset X1: small, only clears the node} -60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M8
L=0.15
W=0.5
nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=X2}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=CKB}
C {lab_pin.sym} 820 -170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l36 lab=VSS}
T {reset X2} 740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M9
L=0.15
W=0.5
nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l37 lab=O1}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=CKB}
C {lab_pin.sym} 20 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l40 lab=VSS}
T {reset O1} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M10
L=0.15
W=0.5
nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l41 lab=O2}
C {lab_pin.sym} 780 100 0 0 {name=l42 lab=CKB}
C {lab_pin.sym} 820 130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l44 lab=VSS}
T {reset O2} 740 150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 -400 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -400 0 0 {name=l45 lab=STRB}
C {lab_pin.sym} 40 -400 0 1 {name=l46 lab=CKB}
T {CKB: drives the tail and four resets} -60 -350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 -50 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 -50 0 0 {name=l47 lab=O1}
C {lab_pin.sym} 1040 -50 0 1 {name=l48 lab=O1B}
T {equal loads on O1 and O2} 940 0 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 100 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 100 0 0 {name=l49 lab=O2}
C {lab_pin.sym} 1040 100 0 1 {name=l50 lab=O2B}
T {threshold near VDD/2 ignores the common-mode rise} 940 150 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1250 -50 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1190 -70 0 0 {name=l51 lab=O2B}
C {lab_pin.sym} 1190 -30 0 0 {name=l52 lab=QB}
C {lab_pin.sym} 1310 -50 0 1 {name=l53 lab=Q}
T {SR latch: O2B low sets Q} 1190 0 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1250 150 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1190 130 0 0 {name=l54 lab=O1B}
C {lab_pin.sym} 1190 170 0 0 {name=l55 lab=Q}
C {lab_pin.sym} 1310 150 0 1 {name=l56 lab=QB}
T {SR latch: O1B low clears Q; holds while STRB is low} 1190 200 0 0 0.2 0.2 {}
