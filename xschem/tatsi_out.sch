v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tatsi_out: the output stage of TATSI (current-switching blocking-capacitor driver)

Two equal halves take turns every 200 ns. Half k: source MPk (10 units) -> series switch MSk ->
cascode MCk (10 units) -> Ak -> Ck (10 pF MIM, top plate on Ak) -> Bk -> SOk -> ELEC.
While half k rests, SOk is open and SDk shorts Ck, so Ck starts every turn empty and
rises I*T/C = 30 uA * 200 ns / 10 pF = 0.6 V. Charge left on the parasitics of Ak and Bk is kept
(SD shorts the plates together rather than grounding them), so the mean does not depend on ELEC.

Mirror: MP0 : MP1 : MP2 = 1 : 10 : 10 units (W/L = 20/4 each, 80 um^2, 3 uA a unit; W and L
doubled from 10/2 at the same current density halve sigma(Vt), F3). The reference and each source
are one instance each (mult = 10 for a source), so each draws its own mismatch; the layout draws
them as 21 units in one array, D ABABABABAB R BABABABABA D, and MPD / MCD are its end dummies.
Each branch has the same series switch (MS0 is always on, 1/10 of MSk) and the same cascode
unit, so all units see equal Vds: Vds(MP) = VCC - VCASC - Vsg(MC) - Vds(MS).
IIN is the gate line VBP (3 uA sunk by tatsi_iref); IBC is the cascode gate line VCASC
(2 uA sunk by tatsi_iref into diode MB). Without VDD neither current flows and no source conducts.

The series switch sits between the source and its cascode: while it is open the cascode's
source falls only until MCk turns off (about 0.2 V), whatever VCC is, so each turn-on moves
little charge; a switch at the cascode's drain would swing from VCC to ELEC + 0.7 V and add
C * (VCC - ELEC - 0.7 V) to each turn (about 4% at 20 kOhm and VCC 5.0 V with 100 fF).

SOk and SDk are driven by the two outputs of one level shifter (DSk, DSkB, 0/VCC), so they
can never be closed together (no path VCC-MP-Ak-SD-Bk-SO-ELEC around Ck).
Park MPKk grounds Bk and MGND grounds ELEC while IDLE (VDD level) is high.
ST1 and ST2 (true outputs of the shifters) are not used here; MSk is driven by STkB.} -60 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -700 0 0 {name=p1 lab=VCC}
C {iopin.sym} -200 -660 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -620 0 0 {name=p3 lab=IIN}
C {iopin.sym} -200 -580 0 0 {name=p4 lab=IBC}
C {ipin.sym} -200 -540 0 0 {name=p5 lab=ST1}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=ST1B}
C {ipin.sym} -200 -460 0 0 {name=p7 lab=DS1}
C {ipin.sym} -200 -420 0 0 {name=p8 lab=DS1B}
C {ipin.sym} -200 -380 0 0 {name=p9 lab=ST2}
C {ipin.sym} -200 -340 0 0 {name=p10 lab=ST2B}
C {ipin.sym} -200 -300 0 0 {name=p11 lab=DS2}
C {ipin.sym} -200 -260 0 0 {name=p12 lab=DS2B}
C {ipin.sym} -200 -220 0 0 {name=p13 lab=IDLE}
C {iopin.sym} -200 -180 0 0 {name=p14 lab=ELEC}
T {Bias branch (3 uA) and cascode bias (2 uA)} 0 -780 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -600 0 0 {name=MP0
L=4
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 -630 0 1 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 80 -570 0 1 {name=l16 sig_type=std_logic lab=P0}
C {lab_pin.sym} 40 -600 0 0 {name=l17 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 80 -600 0 1 {name=l18 sig_type=std_logic lab=VCC}
T {one source unit: W*L = 80 um^2, 3 uA at Vov ~0.2 V} 130 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -450 0 0 {name=MS0
L=0.5
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 -480 0 1 {name=l19 sig_type=std_logic lab=P0}
C {lab_pin.sym} 80 -420 0 1 {name=l20 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 40 -450 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -450 0 1 {name=l22 sig_type=std_logic lab=VCC}
T {always on: 1/10 of MSk, so the unit sees MSk's drop} 130 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -300 0 0 {name=MC0
L=1
W=10
nf=1
mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 -330 0 1 {name=l23 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 80 -270 0 1 {name=l24 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 40 -300 0 0 {name=l25 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 80 -300 0 1 {name=l26 sig_type=std_logic lab=VCC}
T {one cascode unit (10/1: its Cgd carries Ak's swing into VCASC); its drain is VBP} 130 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -100 0 0 {name=MB
L=4
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 -130 0 1 {name=l27 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 80 -70 0 1 {name=l28 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 40 -100 0 0 {name=l29 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 80 -100 0 1 {name=l30 sig_type=std_logic lab=VCC}
T {VCASC diode at 2 uA: Vsg(MB) = Vsg(MC) + ~0.3 V, so Vds(MP) ~0.3 V} 130 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 100 0 0 {name=CBP model=cap_mim_m3_1 W=28.7 L=28.7 MF=6 spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l31 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 60 130 0 1 {name=l32 sig_type=std_logic lab=VCC}
T {10 pF MIM on VBP (6 units): the 20/4 units' overlap kicks it at each handover} 100 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 250 0 0 {name=CCS model=cap_mim_m3_1 W=28.7 L=28.7 MF=6 spiceprefix=X}
C {lab_pin.sym} 60 220 0 1 {name=l33 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 60 280 0 1 {name=l34 sig_type=std_logic lab=VCC}
T {10 pF MIM on VCASC (6 units): a smaller kick a turn outweighs the slower settling through MB} 100 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -600 0 0 {name=MPD
L=4
W=20
nf=1
mult=2
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 380 -630 0 1 {name=l117 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 380 -570 0 1 {name=l118 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 340 -600 0 0 {name=l119 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 380 -600 0 1 {name=l120 sig_type=std_logic lab=VCC}
T {dummies at both ends of the mirror array (off); they load VBP as the units do} 360 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -300 0 0 {name=MCD
L=1
W=10
nf=1
mult=2
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 380 -330 0 1 {name=l121 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 380 -270 0 1 {name=l122 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 340 -300 0 0 {name=l123 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 380 -300 0 1 {name=l124 sig_type=std_logic lab=VCC}
T {dummies at both ends of the cascode array (off)} 360 -380 0 0 0.25 0.25 {}
T {Half 1} 640 -780 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -600 0 0 {name=MP1
L=4
W=20
nf=1
mult=10
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -630 0 1 {name=l35 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 -570 0 1 {name=l36 sig_type=std_logic lab=P1}
C {lab_pin.sym} 680 -600 0 0 {name=l37 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 720 -600 0 1 {name=l38 sig_type=std_logic lab=VCC}
T {source: 10 units of MP0 (mult=10), 30 uA; W*L = 800 um^2 a source} 770 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -450 0 0 {name=MS1
L=0.5
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -480 0 1 {name=l39 sig_type=std_logic lab=P1}
C {lab_pin.sym} 720 -420 0 1 {name=l40 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 680 -450 0 0 {name=l41 sig_type=std_logic lab=ST1B}
C {lab_pin.sym} 720 -450 0 1 {name=l42 sig_type=std_logic lab=VCC}
T {series switch: Vsg >= 2.2 V, drop ~20 mV at 30 uA} 770 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -300 0 0 {name=MC1
L=1
W=10
nf=1
mult=10
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 1 {name=l43 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 720 -270 0 1 {name=l44 sig_type=std_logic lab=A1}
C {lab_pin.sym} 680 -300 0 0 {name=l45 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 720 -300 0 1 {name=l46 sig_type=std_logic lab=VCC}
T {cascode: 10 units of MC0 (mult=10); Vds(MPk) = Vds(MP0)} 770 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C1 model=cap_mim_m3_1 W=28.7 L=28.7 MF=6 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l47 sig_type=std_logic lab=A1}
C {lab_pin.sym} 700 -70 0 1 {name=l48 sig_type=std_logic lab=B1}
T {10 pF blocking capacitor (6 units of 28.7 um), top plate on Ak: 0.6 V a turn} 740 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=MSD1N
L=0.5
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l49 sig_type=std_logic lab=A1}
C {lab_pin.sym} 720 130 0 1 {name=l50 sig_type=std_logic lab=B1}
C {lab_pin.sym} 680 100 0 0 {name=l51 sig_type=std_logic lab=DS1}
C {lab_pin.sym} 720 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {discharge (SD): Ck to < 10 mV in the ~90 ns it is closed} 770 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 100 0 0 {name=MSD1P
L=0.5
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 70 0 1 {name=l53 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1120 130 0 1 {name=l54 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1080 100 0 0 {name=l55 sig_type=std_logic lab=DS1B}
C {lab_pin.sym} 1120 100 0 1 {name=l56 sig_type=std_logic lab=VCC}
T {SD, PMOS side for high Ak/Bk (up to 3.7 V)} 1170 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=MSO1N
L=0.5
W=8
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 270 0 1 {name=l57 sig_type=std_logic lab=B1}
C {lab_pin.sym} 720 330 0 1 {name=l58 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 680 300 0 0 {name=l59 sig_type=std_logic lab=DS1B}
C {lab_pin.sym} 720 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {output switch (SO), NMOS side for low ELEC; as wide as the PMOS side, so their channel charges cancel as SO closes} 770 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 300 0 0 {name=MSO1P
L=0.5
W=8
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 270 0 1 {name=l61 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1120 330 0 1 {name=l62 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1080 300 0 0 {name=l63 sig_type=std_logic lab=DS1}
C {lab_pin.sym} 1120 300 0 1 {name=l64 sig_type=std_logic lab=VCC}
T {SO, PMOS side for high ELEC; drop <= 0.1 V at 30 uA} 1170 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 500 0 0 {name=MPK1
L=0.5
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 470 0 1 {name=l65 sig_type=std_logic lab=B1}
C {lab_pin.sym} 720 530 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 500 0 0 {name=l67 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 720 500 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {park: Bk to VSS while idle (tiny: only holds Bk)} 770 480 0 0 0.25 0.25 {}
T {Half 2} 1440 -780 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -600 0 0 {name=MP2
L=4
W=20
nf=1
mult=10
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 -630 0 1 {name=l73 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1520 -570 0 1 {name=l74 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1480 -600 0 0 {name=l75 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 1520 -600 0 1 {name=l76 sig_type=std_logic lab=VCC}
T {source: 10 units of MP0 (mult=10), 30 uA; W*L = 800 um^2 a source} 1570 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -450 0 0 {name=MS2
L=0.5
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 -480 0 1 {name=l77 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 -420 0 1 {name=l78 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1480 -450 0 0 {name=l79 sig_type=std_logic lab=ST2B}
C {lab_pin.sym} 1520 -450 0 1 {name=l80 sig_type=std_logic lab=VCC}
T {series switch: Vsg >= 2.2 V, drop ~20 mV at 30 uA} 1570 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -300 0 0 {name=MC2
L=1
W=10
nf=1
mult=10
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 -330 0 1 {name=l81 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1520 -270 0 1 {name=l82 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1480 -300 0 0 {name=l83 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 1520 -300 0 1 {name=l84 sig_type=std_logic lab=VCC}
T {cascode: 10 units of MC0 (mult=10); Vds(MPk) = Vds(MP0)} 1570 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=C2 model=cap_mim_m3_1 W=28.7 L=28.7 MF=6 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l85 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1500 -70 0 1 {name=l86 sig_type=std_logic lab=B2}
T {10 pF blocking capacitor (6 units of 28.7 um), top plate on Ak: 0.6 V a turn} 1540 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 100 0 0 {name=MSD2N
L=0.5
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 70 0 1 {name=l87 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1520 130 0 1 {name=l88 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1480 100 0 0 {name=l89 sig_type=std_logic lab=DS2}
C {lab_pin.sym} 1520 100 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {discharge (SD): Ck to < 10 mV in the ~90 ns it is closed} 1570 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 100 0 0 {name=MSD2P
L=0.5
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 70 0 1 {name=l91 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1920 130 0 1 {name=l92 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1880 100 0 0 {name=l93 sig_type=std_logic lab=DS2B}
C {lab_pin.sym} 1920 100 0 1 {name=l94 sig_type=std_logic lab=VCC}
T {SD, PMOS side for high Ak/Bk (up to 3.7 V)} 1970 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=MSO2N
L=0.5
W=8
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 1 {name=l95 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1520 330 0 1 {name=l96 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1480 300 0 0 {name=l97 sig_type=std_logic lab=DS2B}
C {lab_pin.sym} 1520 300 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {output switch (SO), NMOS side for low ELEC; as wide as the PMOS side, so their channel charges cancel as SO closes} 1570 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 300 0 0 {name=MSO2P
L=0.5
W=8
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 270 0 1 {name=l99 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1920 330 0 1 {name=l100 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1880 300 0 0 {name=l101 sig_type=std_logic lab=DS2}
C {lab_pin.sym} 1920 300 0 1 {name=l102 sig_type=std_logic lab=VCC}
T {SO, PMOS side for high ELEC; drop <= 0.1 V at 30 uA} 1970 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 500 0 0 {name=MPK2
L=0.5
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 470 0 1 {name=l103 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1520 530 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 500 0 0 {name=l105 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1520 500 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {park: Bk to VSS while idle (tiny: only holds Bk)} 1570 480 0 0 0.25 0.25 {}
T {Electrode node} 2300 -780 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 -600 0 0 {name=MGND
L=0.5
W=8
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2380 -630 0 1 {name=l111 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 2380 -570 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 -600 0 0 {name=l113 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 2380 -600 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {ELEC ground switch: holds ELEC at VSS between pulses (R2); 8 um, the SO NMOS cell} 2430 -620 0 0 0.25 0.25 {}
