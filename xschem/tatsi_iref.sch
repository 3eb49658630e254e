v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tatsi_iref: 5-bit trimmed reference mirror. IREF 1.0 uA in; IOUT = 3.0 uA at code 16; IBC = 2.0 uA fixed.
Unit U = nfet_01v8 W=2 L=8. Reference = 33 U + one stack of 3 U in series (= U/3): 33.33 U, so I_U = IREF/33.33 = 30 nA = 1% of code 16.
IOUT = I_U * (84 + code), code = TRIM[4:0] = 0..31: 2.52 .. 3.45 uA, -16% .. +15% of 3.0 uA, one step = 30 nA.
IBC = 67 U = 2.01 uA.  Each leg is one instance of mult = N units: the kit draws its mismatch with sigma / sqrt(W L mult), the spread of N units in parallel; legs are switched at their sources, so an off leg
leaves the drain node X alone. Switch W = 0.5 um per U in every leg and in the reference: equal drop, about 20 uV.
Equal Vds: the reference is a cascoded diode (gate of MR on IREF, above the cascode MCR) and every leg drain sits at
X = VCAS - Vgs(g5 cascode); all g5 cascodes run at 0.2 uA per um of W, so X is the same in the reference and the legs.
VCAS = Vgs(MCX) + Vgs(MXX) is made from VDD (MPB, 0.24 uA): without VDD, VCAS = 0 and no cascode conducts.
Mismatch: sigma(Vt) = 3.36 mV um / sqrt(W L) = 0.84 mV per U; sigma(I)/I = (gm/I) * 0.84 mV * sqrt(1/100 + 1/33.3) = 0.37% at gm/I = 22/V.
VDD current: MPD + MPB, 2 x 0.24 uA.} -400 -1350 0 0 0.3 0.3 {}
C {iopin.sym} -350 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -350 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -350 -520 0 0 {name=p3 lab=IREF}
C {ipin.sym} -350 -480 0 0 {name=p4 lab=TRIM4}
C {ipin.sym} -350 -440 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -350 -400 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -350 -360 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -350 -320 0 0 {name=p8 lab=TRIM0}
C {iopin.sym} -350 -280 0 0 {name=p9 lab=IOUT}
C {iopin.sym} -350 -240 0 0 {name=p10 lab=IBC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -700 0 0 {name=MCR
L=1
W=5
nf=1 mult=1
ad=1.45 pd=10.58
as=1.45 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=VCAS}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=XR}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=VSS}
T {reference cascode, 1 uA: W=5 gives the 0.2 uA/um of every g5 cascode} 90 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MR
L=8
W=2
nf=1 mult=33
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l5 lab=XR}
C {lab_pin.sym} -20 -560 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 20 -530 0 1 {name=l7 lab=SR}
C {lab_pin.sym} 20 -560 0 1 {name=l8 lab=VSS}
T {33 reference units, diode via MCR; W*L = 16 um^2 for matching} 90 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MRT0
L=8
W=2
nf=1 mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l9 lab=XR}
C {lab_pin.sym} -20 -420 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 20 -390 0 1 {name=l11 lab=NR1}
C {lab_pin.sym} 20 -420 0 1 {name=l12 lab=VSS}
T {MRT0..2: three units in series = one unit of\n3x length, 10 nA: makes the reference 33.33 U} 90 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MRT1
L=8
W=2
nf=1 mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l13 lab=NR1}
C {lab_pin.sym} -20 -320 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 20 -290 0 1 {name=l15 lab=NR2}
C {lab_pin.sym} 20 -320 0 1 {name=l16 lab=VSS}
T {} 90 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MRT2
L=8
W=2
nf=1 mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l17 lab=NR2}
C {lab_pin.sym} -20 -220 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 20 -190 0 1 {name=l19 lab=SR}
C {lab_pin.sym} 20 -220 0 1 {name=l20 lab=VSS}
T {} 90 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=SWR
L=0.15
W=16.67
nf=1 mult=1
ad=4.8343 pd=33.92
as=4.8343 ps=33.92
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l21 lab=SR}
C {lab_pin.sym} -20 -80 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l24 lab=VSS}
T {always-on switch, 0.5 um per U (33.33 U):\nsame drop as the trim switches} 90 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -700 0 0 {name=MCO
L=1
W=15
nf=1 mult=1
ad=4.35 pd=30.58
as=4.35 ps=30.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l25 lab=IOUT}
C {lab_pin.sym} 680 -700 0 0 {name=l26 lab=VCAS}
C {lab_pin.sym} 720 -670 0 1 {name=l27 lab=XO}
C {lab_pin.sym} 720 -700 0 1 {name=l28 lab=VSS}
T {IOUT cascode, 3 uA: W=15 (0.2 uA/um); g5 for IOUT up to 3.8 V} 790 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -560 0 0 {name=MF
L=8
W=2
nf=1 mult=84
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 -590 0 1 {name=l29 lab=XO}
C {lab_pin.sym} 680 -560 0 0 {name=l30 lab=IREF}
C {lab_pin.sym} 720 -530 0 1 {name=l31 lab=SF}
C {lab_pin.sym} 720 -560 0 1 {name=l32 lab=VSS}
T {fixed leg, 84 units} 790 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -460 0 0 {name=SWF
L=0.15
W=42
nf=1 mult=1
ad=12.18 pd=84.58
as=12.18 ps=84.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 -490 0 1 {name=l33 lab=SF}
C {lab_pin.sym} 680 -460 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 720 -430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 -460 0 1 {name=l36 lab=VSS}
T {always-on switch, 84 x 0.5 um} 790 -485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -340 0 0 {name=MT4
L=8
W=2
nf=1 mult=16
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l37 lab=XO}
C {lab_pin.sym} 680 -340 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 720 -310 0 1 {name=l39 lab=ST4}
C {lab_pin.sym} 720 -340 0 1 {name=l40 lab=VSS}
T {trim leg 4: 16 units (16% of code 16)} 790 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -240 0 0 {name=SWT4
L=0.15
W=8
nf=1 mult=1
ad=2.32 pd=16.58
as=2.32 ps=16.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l41 lab=ST4}
C {lab_pin.sym} 680 -240 0 0 {name=l42 lab=TRIM4}
C {lab_pin.sym} 720 -210 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 720 -240 0 1 {name=l44 lab=VSS}
T {switch, 16 x 0.5 um, gate TRIM4 at VDD level} 790 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MT3
L=8
W=2
nf=1 mult=8
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l45 lab=XO}
C {lab_pin.sym} 680 -120 0 0 {name=l46 lab=IREF}
C {lab_pin.sym} 720 -90 0 1 {name=l47 lab=ST3}
C {lab_pin.sym} 720 -120 0 1 {name=l48 lab=VSS}
T {trim leg 3: 8 units (8% of code 16)} 790 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -20 0 0 {name=SWT3
L=0.15
W=4
nf=1 mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 -50 0 1 {name=l49 lab=ST3}
C {lab_pin.sym} 680 -20 0 0 {name=l50 lab=TRIM3}
C {lab_pin.sym} 720 10 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 720 -20 0 1 {name=l52 lab=VSS}
T {switch, 8 x 0.5 um, gate TRIM3 at VDD level} 790 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MT2
L=8
W=2
nf=1 mult=4
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l53 lab=XO}
C {lab_pin.sym} 680 100 0 0 {name=l54 lab=IREF}
C {lab_pin.sym} 720 130 0 1 {name=l55 lab=ST2}
C {lab_pin.sym} 720 100 0 1 {name=l56 lab=VSS}
T {trim leg 2: 4 units (4% of code 16)} 790 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=SWT2
L=0.15
W=2
nf=1 mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l57 lab=ST2}
C {lab_pin.sym} 680 200 0 0 {name=l58 lab=TRIM2}
C {lab_pin.sym} 720 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l60 lab=VSS}
T {switch, 4 x 0.5 um, gate TRIM2 at VDD level} 790 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MT1
L=8
W=2
nf=1 mult=2
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l61 lab=XO}
C {lab_pin.sym} 680 320 0 0 {name=l62 lab=IREF}
C {lab_pin.sym} 720 350 0 1 {name=l63 lab=ST1}
C {lab_pin.sym} 720 320 0 1 {name=l64 lab=VSS}
T {trim leg 1: 2 units (2% of code 16)} 790 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=SWT1
L=0.15
W=1
nf=1 mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l65 lab=ST1}
C {lab_pin.sym} 680 420 0 0 {name=l66 lab=TRIM1}
C {lab_pin.sym} 720 450 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 720 420 0 1 {name=l68 lab=VSS}
T {switch, 2 x 0.5 um, gate TRIM1 at VDD level} 790 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 540 0 0 {name=MT0
L=8
W=2
nf=1 mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l69 lab=XO}
C {lab_pin.sym} 680 540 0 0 {name=l70 lab=IREF}
C {lab_pin.sym} 720 570 0 1 {name=l71 lab=ST0}
C {lab_pin.sym} 720 540 0 1 {name=l72 lab=VSS}
T {trim leg 0: 1 unit (1% of code 16)} 790 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=SWT0
L=0.15
W=0.5
nf=1 mult=1
ad=0.145 pd=1.58
as=0.145 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l73 lab=ST0}
C {lab_pin.sym} 680 640 0 0 {name=l74 lab=TRIM0}
C {lab_pin.sym} 720 670 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 720 640 0 1 {name=l76 lab=VSS}
T {switch, 1 x 0.5 um, gate TRIM0 at VDD level} 790 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -700 0 0 {name=MCB
L=1
W=10
nf=1 mult=1
ad=2.9 pd=20.58
as=2.9 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=l77 lab=IBC}
C {lab_pin.sym} 1380 -700 0 0 {name=l78 lab=VCAS}
C {lab_pin.sym} 1420 -670 0 1 {name=l79 lab=XB}
C {lab_pin.sym} 1420 -700 0 1 {name=l80 lab=VSS}
T {IBC cascode, 2 uA: W=10 (0.2 uA/um)} 1490 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -560 0 0 {name=MB
L=8
W=2
nf=1 mult=67
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 -590 0 1 {name=l81 lab=XB}
C {lab_pin.sym} 1380 -560 0 0 {name=l82 lab=IREF}
C {lab_pin.sym} 1420 -530 0 1 {name=l83 lab=SB}
C {lab_pin.sym} 1420 -560 0 1 {name=l84 lab=VSS}
T {IBC leg, 67 units = 2.01 uA} 1490 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -460 0 0 {name=SWB
L=0.15
W=33.5
nf=1 mult=1
ad=9.715 pd=67.58
as=9.715 ps=67.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 -490 0 1 {name=l85 lab=SB}
C {lab_pin.sym} 1380 -460 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1420 -430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 -460 0 1 {name=l88 lab=VSS}
T {always-on switch, 67 x 0.5 um} 1490 -485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MFB
L=8
W=2
nf=1 mult=8
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l89 lab=PD}
C {lab_pin.sym} 1380 -300 0 0 {name=l90 lab=IREF}
C {lab_pin.sym} 1420 -270 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1420 -300 0 1 {name=l92 lab=VSS}
T {bias feed: 8 units = 0.24 uA into MPD;\nits mismatch moves only VCAS} 1490 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -120 0 0 {name=MPD
L=4
W=2
nf=1 mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1380 -120 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 1420 -90 0 1 {name=l95 lab=PD}
C {lab_pin.sym} 1420 -120 0 1 {name=l96 lab=VDD}
T {PMOS diode, 0.24 uA; L=4 for a low Vsg spread} 1490 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 20 0 0 {name=MPB
L=4
W=2
nf=1 mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 -10 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1380 20 0 0 {name=l98 lab=PD}
C {lab_pin.sym} 1420 50 0 1 {name=l99 lab=VCAS}
C {lab_pin.sym} 1420 20 0 1 {name=l100 lab=VDD}
T {sources 0.24 uA into the VCAS stack from VDD;\nVds >= 0.18 V at 1.62 V, ss, 0 C} 1490 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 160 0 0 {name=MCX
L=1
W=1.2
nf=1 mult=1
ad=0.348 pd=2.98
as=0.348 ps=2.98
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l101 lab=VCAS}
C {lab_pin.sym} 1380 160 0 0 {name=l102 lab=VCAS}
C {lab_pin.sym} 1420 190 0 1 {name=l103 lab=XX}
C {lab_pin.sym} 1420 160 0 1 {name=l104 lab=VSS}
T {replica cascode at 0.2 uA/um (0.24 uA / 1.2 um): VCAS - X = Vgs(MCX)} 1490 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MXX
L=0.5
W=40
nf=1 mult=1
ad=11.6 pd=80.58
as=11.6 ps=80.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l105 lab=XX}
C {lab_pin.sym} 1380 300 0 0 {name=l106 lab=XX}
C {lab_pin.sym} 1420 330 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l108 lab=VSS}
T {sets X: about 0.33 V at tt (0.25 ff, 0.38 ss); keeps Vds(U) >= 0.25 V\nand Vds(MCR) = V(IREF) - X >= 0.15 V at every corner} 1490 275 0 0 0.2 0.2 {}
