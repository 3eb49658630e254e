v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tatsi_cdiv: capacitive divider VFB = ELEC/3 for the adaptor flash, with the seven comparators' INP-side holds
VFB/ELEC = Ctop / (Ctop + 7 Ch + Ct + Cnt),  Ctop = 2 Cu,  Cu = 2 fF/um2 (27.24 + 0.15 um)^2 = 1.50 pF
Ch = 0.80 pF inside each tatsi_sacomp (on VFB while SMP is high); Cnt = 7 x (input gate in reset + transmission gate) + RST drain,
about 0.21 pF, does not follow the MIM corner (2.0 fF/um2 -11% / +11.5%, edge 0.15 um -/+ 0.095 um): -0.35% at ss_cold, +0.24% at ff_hot
Ct = 0.218 pF trims the sum to 6.0 pF at typical; VFB <= 1.67 V at ELEC 5.0 V needs the ratio at most 0.2% high at ff
RST closed while DRST is high (between pulses, ELEC grounded); its release injects about -0.3 mV into VFB (9 pF)} -40 -620 0 0 0.28 0.28 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 150 0 0 {name=C3 model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 120 0 1 {name=l5 lab=VFB}
C {lab_pin.sym} 100 180 0 1 {name=l6 lab=VSS}
T {Cbot trim (218 fF): with the seven 0.80 pF holds and Cnt, 6.0 pF} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -100 0 0 {name=M1
L=1.0
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 580 -130 0 1 {name=l7 lab=VFB}
C {lab_pin.sym} 540 -100 0 0 {name=l8 lab=DRST}
C {lab_pin.sym} 580 -70 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 580 -100 0 1 {name=l10 lab=VSS}
T {RST: narrow, L 1.0: off leakage about 10 pA at ff 70 C; channel charge 4 fC; Ron x 9 pF about 0.1 us} 500 -50 0 0 0.2 0.2 {}
