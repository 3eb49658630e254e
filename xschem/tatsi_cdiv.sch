v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tatsi_cdiv: capacitive divider VFB = ELEC/3 for the adaptor flash
VFB/ELEC = Ctop / (Ctop + Cbot + Cg + Cj),  Ctop = 2 Cu, Cbot = 3 Cu + Ct
Cu = 2 fF/um2 (W+0.15)(L+0.15) = 1500 fF (W = L = 27.24 um, 30 um generator limit)
Ct trimmed so that Ct + Cg + Cj = Cu: Cg = seven comparator inputs (reset state), Cj = RST drain
MIM corner +/-11.5% moves Ctop and Cbot alike; only Cg + Cj (about 0.30 pF of 9 pF) does not follow
VFB <= 1.67 V at ELEC = 5.0 V; RST closed while DRST is high (between pulses, ELEC = 0)} -40 -520 0 0 0.28 0.28 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ELEC}
C {opin.sym} -300 -160 0 0 {name=p2 lab=VFB}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=DRST}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=C1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=l1 lab=ELEC}
C {lab_pin.sym} 100 -70 0 1 {name=l2 lab=VFB}
T {Ctop half: 1.5 pF unit, top plate on ELEC} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -100 0 0 {name=C2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l3 lab=ELEC}
C {lab_pin.sym} 320 -70 0 1 {name=l4 lab=VFB}
T {Ctop half: 1.5 pF unit, top plate on ELEC} 260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 150 0 0 {name=C3 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 120 0 1 {name=l5 lab=VFB}
C {lab_pin.sym} 100 180 0 1 {name=l6 lab=VSS}
T {Cbot: same 1.5 pF unit as Ctop} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 150 0 0 {name=C4 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l7 lab=VFB}
C {lab_pin.sym} 320 180 0 1 {name=l8 lab=VSS}
T {Cbot: same 1.5 pF unit as Ctop} 260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 150 0 0 {name=C5 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 120 0 1 {name=l9 lab=VFB}
C {lab_pin.sym} 540 180 0 1 {name=l10 lab=VSS}
T {Cbot: same 1.5 pF unit as Ctop} 480 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 150 0 0 {name=C6 model=cap_mim_m3_1 W=27.24 L=21.74 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 120 0 1 {name=l11 lab=VFB}
C {lab_pin.sym} 760 180 0 1 {name=l12 lab=VSS}
T {Cbot trim: one unit less the comparator gates and RST drain (1199 fF)} 700 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -100 0 0 {name=M1
L=4
W=0.42
nf=1 mult=1
ad=0.122 as=0.122 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 780 -130 0 1 {name=l13 lab=VFB}
C {lab_pin.sym} 740 -100 0 0 {name=l14 lab=DRST}
C {lab_pin.sym} 780 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 780 -100 0 1 {name=l16 lab=VSS}
T {RST: long and narrow, off leakage well under 100 pA at ff 70 C; Ron x 9 pF < 1 us} 700 -50 0 0 0.2 0.2 {}
