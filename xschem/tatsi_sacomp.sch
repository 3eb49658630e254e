v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tatsi_sacomp: track-and-hold inputs, a PMOS-input StrongARM, high-threshold inverters, a NAND SR latch
SMP high: the transmission gates are closed, HP follows INP (VFB) and HN follows INN (a ladder tap); STRB is low, the StrongARM is reset
SMP falls: HP and HN hold; STRB rises 2..10 ns later and the pair's kick lands on two equal hold capacitors (common-mode), not on VFB or the tap
INP > INN: M2 carries more, X2 and O2 rise first, O2 sets Q = 1; STRB low resets O1 and O2, and the latch holds Q until the next STRB
hold: Ch = 2 fF/um2 (W + 0.15 um)^2 = 0.796 pF a side; the seven INP-side holds are most of the divider's Cbot
what does not follow the MIM corner (counts in Cbot while SMP is high): input gate in reset about 30 fF, transmission gate 3 fF
offset: pfet_01v8_lvt (inputs 0.3..0.9 V at 1.62 V), 20 um2 a device; the tail (1/0.5) limits the pair's overdrive at low inputs, where beta mismatch dominates
no static current: tail off in reset, every other path is a leakage} -40 -620 0 0 0.28 0.28 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=SMP}
C {ipin.sym} -300 0 0 0 {name=p6 lab=STRB}
C {opin.sym} -300 40 0 0 {name=p7 lab=Q}
C {sky130_stdcells/inv_1.sym} 0 -420 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -420 0 0 {name=l1 lab=SMP}
C {lab_pin.sym} 40 -420 0 1 {name=l2 lab=SMPB}
T {SMPB for the PMOS halves} -60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -420 0 0 {name=M11
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l3 lab=HP}
C {lab_pin.sym} 180 -420 0 0 {name=l4 lab=SMP}
C {lab_pin.sym} 220 -390 0 1 {name=l5 lab=INP}
C {lab_pin.sym} 220 -420 0 1 {name=l6 lab=VSS}
T {TG INP: NMOS half, LVT: passes 0..1.1 V at 1.62 V, 0 C} 140 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=M12
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -450 0 1 {name=l7 lab=HP}
C {lab_pin.sym} 380 -420 0 0 {name=l8 lab=SMPB}
C {lab_pin.sym} 420 -390 0 1 {name=l9 lab=INP}
C {lab_pin.sym} 420 -420 0 1 {name=l10 lab=VDD}
T {TG INP: PMOS half, minimum: passes 0.9..1.67 V (open electrode) at 1.62 V, 0 C; its charge moves ELEC at the sample} 340 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -420 0 0 {name=M13
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=l11 lab=HN}
C {lab_pin.sym} 680 -420 0 0 {name=l12 lab=SMP}
C {lab_pin.sym} 720 -390 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 720 -420 0 1 {name=l14 lab=VSS}
T {TG INN: same as INP's} 640 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -420 0 0 {name=M14
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 -450 0 1 {name=l15 lab=HN}
C {lab_pin.sym} 880 -420 0 0 {name=l16 lab=SMPB}
C {lab_pin.sym} 920 -390 0 1 {name=l17 lab=INN}
C {lab_pin.sym} 920 -420 0 1 {name=l18 lab=VDD}
T {TG INN: same as INP's} 840 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -420 0 0 {name=C1 model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 -450 0 1 {name=l19 lab=HP}
C {lab_pin.sym} 1150 -390 0 1 {name=l20 lab=VSS}
T {hold HP; Ron 10..30 kOhm x Ch: settles in 0.2 us} 1090 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -420 0 0 {name=C2 model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -450 0 1 {name=l21 lab=HN}
C {lab_pin.sym} 1400 -390 0 1 {name=l22 lab=VSS}
T {hold HN: equal to HP's, so the kick is common-mode} 1340 -370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 -250 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -250 0 0 {name=l23 lab=STRB}
C {lab_pin.sym} 40 -250 0 1 {name=l24 lab=CKB}
T {CKB: tail and the four resets} -60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M0
L=0.5
W=1
nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 380 -250 0 0 {name=l26 lab=CKB}
C {lab_pin.sym} 420 -220 0 1 {name=l27 lab=TL}
C {lab_pin.sym} 420 -250 0 1 {name=l28 lab=VDD}
T {tail: limits the pair's current, 1/0.5 decides in 15 ns at 0.9 V, ss, 0 C} 340 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M1
L=2
W=10
nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l29 lab=TL}
C {lab_pin.sym} 180 -100 0 0 {name=l30 lab=HP}
C {lab_pin.sym} 220 -70 0 1 {name=l31 lab=X1}
C {lab_pin.sym} 220 -100 0 1 {name=l32 lab=VDD}
T {input: LVT for 0.9 V at 1.62 V; 20 um2} 140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M2
L=2
W=10
nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l33 lab=TL}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=HN}
C {lab_pin.sym} 620 -70 0 1 {name=l35 lab=X2}
C {lab_pin.sym} 620 -100 0 1 {name=l36 lab=VDD}
T {input: same as M1, separate instance} 540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 50 0 0 {name=M3
L=0.3
W=2
nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l37 lab=X1}
C {lab_pin.sym} 180 50 0 0 {name=l38 lab=O2}
C {lab_pin.sym} 220 80 0 1 {name=l39 lab=O1}
C {lab_pin.sym} 220 50 0 1 {name=l40 lab=VDD}
T {latch PMOS} 140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 50 0 0 {name=M4
L=0.3
W=2
nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l41 lab=X2}
C {lab_pin.sym} 580 50 0 0 {name=l42 lab=O1}
C {lab_pin.sym} 620 80 0 1 {name=l43 lab=O2}
C {lab_pin.sym} 620 50 0 1 {name=l44 lab=VDD}
T {latch PMOS} 540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5
L=0.3
W=1
nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l45 lab=O1}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=O2}
C {lab_pin.sym} 220 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l48 lab=VSS}
T {latch NMOS} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6
L=0.3
W=1
nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l49 lab=O2}
C {lab_pin.sym} 580 200 0 0 {name=l50 lab=O1}
C {lab_pin.sym} 620 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l52 lab=VSS}
T {latch NMOS} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M7
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l53 lab=X1}
C {lab_pin.sym} -20 -100 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 20 -70 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l56 lab=VSS}
T {reset X1} -60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M8
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l57 lab=X2}
C {lab_pin.sym} 780 -100 0 0 {name=l58 lab=CKB}
C {lab_pin.sym} 820 -70 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l60 lab=VSS}
T {reset X2} 740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M9
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l61 lab=O1}
C {lab_pin.sym} -20 200 0 0 {name=l62 lab=CKB}
C {lab_pin.sym} 20 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l64 lab=VSS}
T {reset O1} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M10
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l65 lab=O2}
C {lab_pin.sym} 780 200 0 0 {name=l66 lab=CKB}
C {lab_pin.sym} 820 230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l68 lab=VSS}
T {reset O2} 740 250 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1100 50 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 30 0 0 {name=l69 lab=O2B}
C {lab_pin.sym} 1040 70 0 0 {name=l70 lab=QB}
C {lab_pin.sym} 1160 50 0 1 {name=l71 lab=Q}
T {Q = NAND(O2B, QB): O2 high sets Q} 1040 100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1100 200 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 180 0 0 {name=l72 lab=O1B}
C {lab_pin.sym} 1040 220 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 1160 200 0 1 {name=l74 lab=QB}
T {QB = NAND(O1B, Q): O1 high clears Q} 1040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 350 0 0 {name=MI1P
L=0.15
W=2
nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 320 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1080 350 0 0 {name=l81 lab=O1}
C {lab_pin.sym} 1120 380 0 1 {name=l82 lab=O1B}
C {lab_pin.sym} 1120 350 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MI1N
L=2
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l84 lab=O1B}
C {lab_pin.sym} 1080 450 0 0 {name=l85 lab=O1}
C {lab_pin.sym} 1120 480 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1120 450 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 350 0 0 {name=MI2P
L=0.15
W=2
nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1280 350 0 0 {name=l91 lab=O2}
C {lab_pin.sym} 1320 380 0 1 {name=l92 lab=O2B}
C {lab_pin.sym} 1320 350 0 1 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MI2N
L=2
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l94 lab=O2B}
C {lab_pin.sym} 1280 450 0 0 {name=l95 lab=O2}
C {lab_pin.sym} 1320 480 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1320 450 0 1 {name=l97 lab=VSS}
T {O1 and O2 each see one inverter whose threshold sits near VDD (2/0.15 PMOS, 0.42/2 NMOS): it stays still while the
pair decides around 0.3-0.8 V, so the latch's state cannot load the decision (notes/comp-latch-memory.md)} 1040 500 0 0 0.2 0.2 {}
