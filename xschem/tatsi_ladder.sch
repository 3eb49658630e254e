v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tatsi_ladder: ten equal res_high_po segments from VREFL (1.0 V) to VSS
TAPk = VREFL (2 + k)/10 = 0.3 .. 0.9 V; equal segments, so the taps do not depend on sheet resistance or temperature
Rseg = 325 (L + 0.25)/W + 346/(W + 0.16) = 24.5 kOhm (W = 1.41, L = 105.0 um); total 245 kOhm: 4.1 uA at tt,
under 5 uA at the low resistance corner (-15%) and 0 C (-1.5%)
mismatch 2.06%/sqrt(WL) a segment = 0.17%: tap sigma under 0.1%
Ctap = 0.80 pF, the unit of the comparators' hold capacitors: the kick now lands on the hold (HN), not on the tap;
at SMP's fall the INN gate's charge splits about evenly between tap and hold; HN's reconnection at the pulse's end settles
with 22..60 kOhm x (Ctap + Ch) = 0.1 us, long before the next sample} -40 -520 0 0 0.28 0.28 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=VREFL}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -120 0 0 {name=p3 lab=TAP1}
C {opin.sym} -300 -80 0 0 {name=p4 lab=TAP2}
C {opin.sym} -300 -40 0 0 {name=p5 lab=TAP3}
C {opin.sym} -300 0 0 0 {name=p6 lab=TAP4}
C {opin.sym} -300 40 0 0 {name=p7 lab=TAP5}
C {opin.sym} -300 80 0 0 {name=p8 lab=TAP6}
C {opin.sym} -300 120 0 0 {name=p9 lab=TAP7}
C {sky130_fd_pr/res_high_po.sym} 100 -100 0 0 {name=R1
W=1.41
L=105
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -130 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 100 -70 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 80 -100 0 0 {name=l3 lab=VSS}
T {segment 1: W 1.41 for matching} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 -100 0 0 {name=R2
W=1.41
L=105
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 260 -130 0 1 {name=l4 lab=N2}
C {lab_pin.sym} 260 -70 0 1 {name=l5 lab=N1}
C {lab_pin.sym} 240 -100 0 0 {name=l6 lab=VSS}
T {segment 2: W 1.41 for matching} 200 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -100 0 0 {name=R3
W=1.41
L=105
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -130 0 1 {name=l7 lab=TAP1}
C {lab_pin.sym} 420 -70 0 1 {name=l8 lab=N2}
C {lab_pin.sym} 400 -100 0 0 {name=l9 lab=VSS}
T {segment 3: W 1.41 for matching} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 580 -100 0 0 {name=R4
W=1.41
L=105
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 -130 0 1 {name=l10 lab=TAP2}
C {lab_pin.sym} 580 -70 0 1 {name=l11 lab=TAP1}
C {lab_pin.sym} 560 -100 0 0 {name=l12 lab=VSS}
T {segment 4: W 1.41 for matching} 520 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 -100 0 0 {name=R5
W=1.41
L=105
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 -130 0 1 {name=l13 lab=TAP3}
C {lab_pin.sym} 740 -70 0 1 {name=l14 lab=TAP2}
C {lab_pin.sym} 720 -100 0 0 {name=l15 lab=VSS}
T {segment 5: W 1.41 for matching} 680 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=R6
W=1.41
L=105
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -130 0 1 {name=l16 lab=TAP4}
C {lab_pin.sym} 900 -70 0 1 {name=l17 lab=TAP3}
C {lab_pin.sym} 880 -100 0 0 {name=l18 lab=VSS}
T {segment 6: W 1.41 for matching} 840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 -100 0 0 {name=R7
W=1.41
L=105
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1060 -130 0 1 {name=l19 lab=TAP5}
C {lab_pin.sym} 1060 -70 0 1 {name=l20 lab=TAP4}
C {lab_pin.sym} 1040 -100 0 0 {name=l21 lab=VSS}
T {segment 7: W 1.41 for matching} 1000 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -100 0 0 {name=R8
W=1.41
L=105
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 -130 0 1 {name=l22 lab=TAP6}
C {lab_pin.sym} 1220 -70 0 1 {name=l23 lab=TAP5}
C {lab_pin.sym} 1200 -100 0 0 {name=l24 lab=VSS}
T {segment 8: W 1.41 for matching} 1160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 -100 0 0 {name=R9
W=1.41
L=105
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1380 -130 0 1 {name=l25 lab=TAP7}
C {lab_pin.sym} 1380 -70 0 1 {name=l26 lab=TAP6}
C {lab_pin.sym} 1360 -100 0 0 {name=l27 lab=VSS}
T {segment 9: W 1.41 for matching} 1320 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1540 -100 0 0 {name=R10
W=1.41
L=105
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1540 -130 0 1 {name=l28 lab=VREFL}
C {lab_pin.sym} 1540 -70 0 1 {name=l29 lab=TAP7}
C {lab_pin.sym} 1520 -100 0 0 {name=l30 lab=VSS}
T {segment 10: W 1.41 for matching} 1480 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C1 model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l31 lab=TAP1}
C {lab_pin.sym} 100 230 0 1 {name=l32 lab=VSS}
T {TAP1 decoupling 797 fF, the same unit as the hold} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=C2 model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l33 lab=TAP2}
C {lab_pin.sym} 320 230 0 1 {name=l34 lab=VSS}
T {TAP2 decoupling 797 fF, the same unit as the hold} 260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 200 0 0 {name=C3 model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l35 lab=TAP3}
C {lab_pin.sym} 540 230 0 1 {name=l36 lab=VSS}
T {TAP3 decoupling 797 fF, the same unit as the hold} 480 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 200 0 0 {name=C4 model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l37 lab=TAP4}
C {lab_pin.sym} 760 230 0 1 {name=l38 lab=VSS}
T {TAP4 decoupling 797 fF, the same unit as the hold} 700 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 200 0 0 {name=C5 model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l39 lab=TAP5}
C {lab_pin.sym} 980 230 0 1 {name=l40 lab=VSS}
T {TAP5 decoupling 797 fF, the same unit as the hold} 920 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C6 model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l41 lab=TAP6}
C {lab_pin.sym} 1200 230 0 1 {name=l42 lab=VSS}
T {TAP6 decoupling 797 fF, the same unit as the hold} 1140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 200 0 0 {name=C7 model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l43 lab=TAP7}
C {lab_pin.sym} 1420 230 0 1 {name=l44 lab=VSS}
T {TAP7 decoupling 797 fF, the same unit as the hold} 1360 250 0 0 0.2 0.2 {}
