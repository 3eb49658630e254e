v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tatsi_phase: timing of the output stage, kit standard cells (sky130_fd_sc_hd), VDD domain.
CLK 5 MHz (rising edges n*200 ns); every flop is reset by RST_N (the counter and strobe by G).
Synchroniser: S1, S2 (T), S3 (C = T one period later). State, posedge flops:
 D1 (DRST = NOT D1)   D1+ = NOT X AND (D1 OR T) OR D1 AND G
 G  (IDLE = NOT G)    G+  = D1 AND (NOT X OR ST1 OR ST2)
 X  (has run)         X+  = ST1 OR X AND D1
 SB (start, comb.)    SB  = G AND NOT X AND NOT ST1
 ST1+ = SB OR ST2 AND C;  ST2+ = ST1;  E (EOP)+ = D1 AND NOT G AND X
 sequence: T rises -> D1 (DRST falls) -> G (IDLE falls) -> SB: ST1 -> ST2 -> ST1 ... while C;
 the run always ends after an ST2 half; then G falls (IDLE rises), then D1 falls (DRST rises)
 together with E (EOP high for one CLK period).
Discharge: PREk (negedge flops) = STk+ sampled at the CLK falling edge 100 ns before STk rises.
 DSk = NOR(PREk, STk, STk delayed); the delay is a chain of 2 dlygate4sd3_1,
 0.27-0.38 ns each over the corners: with the NOR and the buffer DSk rises 0.7-1.0 ns after STk falls
 (two level shifters follow, whose rise and fall differ by up to 0.49 ns: notes/ls-first-cut.md),
 and STk is never high with DSk. A longer chain cost more simulation
 time than the lag is worth (notes/macro-speed.md).
Strobe: 5-bit counter (half adders), cleared while G = 0, counts rising edges after ST1 first rises
 and stops at 21; N = 20 is caught by Pn at the next falling edge (20 CLK periods after the first
 mid-phase edge, 4.1 us after RUN rises); Pp one half period later ends it: STRB = Pn AND NOT Pp, 100 ns.
ST1 and ST2 come from equal flops through equal buffers (buf_2), so ST1 falls and ST2 rises at the
 same CLK edge within the difference of clock-to-Q of a rising and a falling output.} -1000 -1500 0 0 0.25 0.25 {}
C {iopin.sym} -1000 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -820 0 0 {name=p3 lab=CLK}
C {ipin.sym} -1000 -780 0 0 {name=p4 lab=TRIG}
C {ipin.sym} -1000 -740 0 0 {name=p5 lab=RST_N}
C {opin.sym} -1000 -700 0 0 {name=p6 lab=ST1}
C {opin.sym} -1000 -660 0 0 {name=p7 lab=DS1}
C {opin.sym} -1000 -620 0 0 {name=p8 lab=ST2}
C {opin.sym} -1000 -580 0 0 {name=p9 lab=DS2}
C {opin.sym} -1000 -540 0 0 {name=p10 lab=IDLE}
C {opin.sym} -1000 -500 0 0 {name=p11 lab=STRB}
C {opin.sym} -1000 -460 0 0 {name=p12 lab=DRST}
C {opin.sym} -1000 -420 0 0 {name=p13 lab=EOP}
C {sky130_stdcells/clkbuf_4.sym} -600 -800 0 0 {name=xckb
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -640 -800 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -560 -800 0 1 {name=l2 lab=CK}
T {one clock net for every flop; CLK sees one input} -660 -730 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrtp_1.sym} -200 -800 0 0 {name=xs1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -290 -820 0 0 {name=l3 lab=CK}
C {lab_pin.sym} -290 -800 0 0 {name=l4 lab=TRIG}
C {lab_pin.sym} -290 -780 0 0 {name=l5 lab=RST_N}
C {lab_pin.sym} -110 -820 0 1 {name=l6 lab=S1}
T {synchroniser, first stage} -260 -730 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrtp_1.sym} 200 -800 0 0 {name=xs2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 -820 0 0 {name=l7 lab=CK}
C {lab_pin.sym} 110 -800 0 0 {name=l8 lab=S1}
C {lab_pin.sym} 110 -780 0 0 {name=l9 lab=RST_N}
C {lab_pin.sym} 290 -820 0 1 {name=l10 lab=T}
T {synchroniser, second stage: T} 140 -730 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrtp_1.sym} 600 -800 0 0 {name=xs3
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 -820 0 0 {name=l11 lab=CK}
C {lab_pin.sym} 510 -800 0 0 {name=l12 lab=T}
C {lab_pin.sym} 510 -780 0 0 {name=l13 lab=RST_N}
C {lab_pin.sym} 690 -820 0 1 {name=l14 lab=C}
T {C: T one period later, steady in every ST2 half} 540 -730 0 0 0.18 0.18 {}
C {sky130_stdcells/or2_1.sym} 1000 -800 0 0 {name=xdt
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 -820 0 0 {name=l15 lab=D1}
C {lab_pin.sym} 940 -780 0 0 {name=l16 lab=T}
C {lab_pin.sym} 1060 -800 0 1 {name=l17 lab=DT}
T {D1 OR T} 940 -730 0 0 0.18 0.18 {}
C {sky130_stdcells/a22o_1.sym} 1400 -800 0 0 {name=xd1n
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1320 -860 0 0 {name=l18 lab=XN}
C {lab_pin.sym} 1320 -820 0 0 {name=l19 lab=DT}
C {lab_pin.sym} 1320 -780 0 0 {name=l20 lab=D1}
C {lab_pin.sym} 1320 -740 0 0 {name=l21 lab=G}
C {lab_pin.sym} 1480 -800 0 1 {name=l22 lab=D1N}
T {next D1} 1340 -730 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrbp_1.sym} -600 -600 0 0 {name=xd1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -690 -620 0 0 {name=l23 lab=CK}
C {lab_pin.sym} -690 -600 0 0 {name=l24 lab=D1N}
C {lab_pin.sym} -690 -580 0 0 {name=l25 lab=RST_N}
C {lab_pin.sym} -510 -620 0 1 {name=l26 lab=D1}
C {lab_pin.sym} -510 -600 0 1 {name=l27 lab=D1B}
T {D1: active; Q_N is DRST} -660 -530 0 0 0.18 0.18 {}
C {sky130_stdcells/o31a_1.sym} -200 -600 0 0 {name=xgn
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -280 -660 0 0 {name=l28 lab=XN}
C {lab_pin.sym} -280 -620 0 0 {name=l29 lab=ST1Q}
C {lab_pin.sym} -280 -580 0 0 {name=l30 lab=ST2Q}
C {lab_pin.sym} -280 -540 0 0 {name=l31 lab=D1}
C {lab_pin.sym} -120 -600 0 1 {name=l32 lab=GN}
T {next G} -260 -530 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrbp_1.sym} 200 -600 0 0 {name=xg
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 -620 0 0 {name=l33 lab=CK}
C {lab_pin.sym} 110 -600 0 0 {name=l34 lab=GN}
C {lab_pin.sym} 110 -580 0 0 {name=l35 lab=RST_N}
C {lab_pin.sym} 290 -620 0 1 {name=l36 lab=G}
C {lab_pin.sym} 290 -600 0 1 {name=l37 lab=GB}
T {G: running; Q_N is IDLE} 140 -530 0 0 0.18 0.18 {}
C {sky130_stdcells/a21o_1.sym} 600 -600 0 0 {name=xxn
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 -640 0 0 {name=l38 lab=X}
C {lab_pin.sym} 520 -600 0 0 {name=l39 lab=D1}
C {lab_pin.sym} 520 -560 0 0 {name=l40 lab=ST1Q}
C {lab_pin.sym} 680 -600 0 1 {name=l41 lab=XNX}
T {next X} 540 -530 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrbp_1.sym} 1000 -600 0 0 {name=xx
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 -620 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 910 -600 0 0 {name=l43 lab=XNX}
C {lab_pin.sym} 910 -580 0 0 {name=l44 lab=RST_N}
C {lab_pin.sym} 1090 -620 0 1 {name=l45 lab=X}
C {lab_pin.sym} 1090 -600 0 1 {name=l46 lab=XN}
T {X: ST1 has run this pulse} 940 -530 0 0 0.18 0.18 {}
C {sky130_stdcells/and3b_1.sym} 1400 -600 0 0 {name=xen
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 -640 0 0 {name=l47 lab=G}
C {lab_pin.sym} 1340 -600 0 0 {name=l48 lab=D1}
C {lab_pin.sym} 1340 -560 0 0 {name=l49 lab=X}
C {lab_pin.sym} 1460 -600 0 1 {name=l50 lab=EN_E}
T {next E} 1340 -530 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrtp_1.sym} -600 -400 0 0 {name=xe
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -690 -420 0 0 {name=l51 lab=CK}
C {lab_pin.sym} -690 -400 0 0 {name=l52 lab=EN_E}
C {lab_pin.sym} -690 -380 0 0 {name=l53 lab=RST_N}
C {lab_pin.sym} -510 -420 0 1 {name=l54 lab=EQ}
T {E: EOP, one period} -660 -330 0 0 0.18 0.18 {}
C {sky130_stdcells/and3b_1.sym} -200 -400 0 0 {name=xsb
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -260 -440 0 0 {name=l55 lab=ST1Q}
C {lab_pin.sym} -260 -400 0 0 {name=l56 lab=G}
C {lab_pin.sym} -260 -360 0 0 {name=l57 lab=XN}
C {lab_pin.sym} -140 -400 0 1 {name=l58 lab=SB}
T {SB: the period before the first ST1} -260 -330 0 0 0.18 0.18 {}
C {sky130_stdcells/a21o_1.sym} 200 -400 0 0 {name=xst1n
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 -440 0 0 {name=l59 lab=ST2Q}
C {lab_pin.sym} 120 -400 0 0 {name=l60 lab=C}
C {lab_pin.sym} 120 -360 0 0 {name=l61 lab=SB}
C {lab_pin.sym} 280 -400 0 1 {name=l62 lab=ST1N}
T {next ST1: start, or again after ST2 while C} 140 -330 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrtp_1.sym} 600 -400 0 0 {name=xst1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 -420 0 0 {name=l63 lab=CK}
C {lab_pin.sym} 510 -400 0 0 {name=l64 lab=ST1N}
C {lab_pin.sym} 510 -380 0 0 {name=l65 lab=RST_N}
C {lab_pin.sym} 690 -420 0 1 {name=l66 lab=ST1Q}
T {ST1 flop; equal to the ST2 flop} 540 -330 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrtp_1.sym} 1000 -400 0 0 {name=xst2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 -420 0 0 {name=l67 lab=CK}
C {lab_pin.sym} 910 -400 0 0 {name=l68 lab=ST1Q}
C {lab_pin.sym} 910 -380 0 0 {name=l69 lab=RST_N}
C {lab_pin.sym} 1090 -420 0 1 {name=l70 lab=ST2Q}
T {ST2 flop: ST1 one period later} 940 -330 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrtn_1.sym} 1400 -400 0 0 {name=xpre1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1310 -420 0 0 {name=l71 lab=CK}
C {lab_pin.sym} 1310 -400 0 0 {name=l72 lab=ST1N}
C {lab_pin.sym} 1310 -380 0 0 {name=l73 lab=RST_N}
C {lab_pin.sym} 1490 -420 0 1 {name=l74 lab=PRE1}
T {falling edge 100 ns before ST1 rises} 1340 -330 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrtn_1.sym} -600 -200 0 0 {name=xpre2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -690 -220 0 0 {name=l75 lab=CK}
C {lab_pin.sym} -690 -200 0 0 {name=l76 lab=ST1Q}
C {lab_pin.sym} -690 -180 0 0 {name=l77 lab=RST_N}
C {lab_pin.sym} -510 -220 0 1 {name=l78 lab=PRE2}
T {falling edge 100 ns before ST2 rises} -660 -130 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_2.sym} -200 -200 0 0 {name=xbst1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -240 -200 0 0 {name=l79 lab=ST1Q}
C {lab_pin.sym} -160 -200 0 1 {name=l80 lab=ST1}
T {matched output buffers for the handover} -260 -130 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_2.sym} 200 -200 0 0 {name=xbst2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -200 0 0 {name=l81 lab=ST2Q}
C {lab_pin.sym} 240 -200 0 1 {name=l82 lab=ST2}
T {equal to xbst1} 140 -130 0 0 0.18 0.18 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 600 -200 0 0 {name=xd1_1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -200 0 0 {name=l83 lab=ST1}
C {lab_pin.sym} 640 -200 0 1 {name=l84 lab=ST1D1}
T {DS1 rise delay, stage 1 of 2} 540 -130 0 0 0.18 0.18 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1000 -200 0 0 {name=xd1_2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 -200 0 0 {name=l85 lab=ST1D1}
C {lab_pin.sym} 1040 -200 0 1 {name=l86 lab=ST1D}
C {sky130_stdcells/nor3_1.sym} -200 600 0 0 {name=xdsn1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -260 560 0 0 {name=l127 lab=PRE1}
C {lab_pin.sym} -260 600 0 0 {name=l128 lab=ST1}
C {lab_pin.sym} -260 640 0 0 {name=l129 lab=ST1D}
C {lab_pin.sym} -140 600 0 1 {name=l130 lab=DS1N}
T {DS1 low from PRE1 until ST1 has been low for the chain delay} -260 670 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_2.sym} 200 600 0 0 {name=xbds1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 600 0 0 {name=l131 lab=DS1N}
C {lab_pin.sym} 240 600 0 1 {name=l132 lab=DS1}
T {DS1 output buffer} 140 670 0 0 0.18 0.18 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 600 600 0 0 {name=xd2_1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 600 0 0 {name=l133 lab=ST2}
C {lab_pin.sym} 640 600 0 1 {name=l134 lab=ST2D1}
T {DS2 rise delay, stage 1 of 2} 540 670 0 0 0.18 0.18 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1000 600 0 0 {name=xd2_2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 600 0 0 {name=l135 lab=ST2D1}
C {lab_pin.sym} 1040 600 0 1 {name=l136 lab=ST2D}
C {sky130_stdcells/nor3_1.sym} -200 1400 0 0 {name=xdsn2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -260 1360 0 0 {name=l177 lab=PRE2}
C {lab_pin.sym} -260 1400 0 0 {name=l178 lab=ST2}
C {lab_pin.sym} -260 1440 0 0 {name=l179 lab=ST2D}
C {lab_pin.sym} -140 1400 0 1 {name=l180 lab=DS2N}
T {DS2 low from PRE2 until ST2 has been low for the chain delay} -260 1470 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_2.sym} 200 1400 0 0 {name=xbds2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1400 0 0 {name=l181 lab=DS2N}
C {lab_pin.sym} 240 1400 0 1 {name=l182 lab=DS2}
T {DS2 output buffer} 140 1470 0 0 0.18 0.18 {}
C {sky130_stdcells/nor3_1.sym} 600 1400 0 0 {name=xen_c
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1360 0 0 {name=l183 lab=GB}
C {lab_pin.sym} 540 1400 0 0 {name=l184 lab=SB}
C {lab_pin.sym} 540 1440 0 0 {name=l185 lab=SAT}
C {lab_pin.sym} 660 1400 0 1 {name=l186 lab=CEN}
T {count while running, from the edge after ST1 first rises, up to 21} 540 1470 0 0 0.18 0.18 {}
C {sky130_stdcells/and3_1.sym} 1000 1400 0 0 {name=xsat
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 1360 0 0 {name=l187 lab=Q4}
C {lab_pin.sym} 940 1400 0 0 {name=l188 lab=Q2}
C {lab_pin.sym} 940 1440 0 0 {name=l189 lab=Q0}
C {lab_pin.sym} 1060 1400 0 1 {name=l190 lab=SAT}
T {N = 21: stop} 940 1470 0 0 0.18 0.18 {}
C {sky130_stdcells/ha_1.sym} 1400 1400 0 0 {name=xha0
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 1360 0 0 {name=l191 lab=Q0}
C {lab_pin.sym} 1340 1440 0 0 {name=l192 lab=CEN}
C {lab_pin.sym} 1460 1360 0 1 {name=l193 lab=CY1}
C {lab_pin.sym} 1460 1440 0 1 {name=l194 lab=N0}
T {counter bit 0} 1340 1470 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrtp_1.sym} -600 1600 0 0 {name=xq0
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -690 1580 0 0 {name=l195 lab=CK}
C {lab_pin.sym} -690 1600 0 0 {name=l196 lab=N0}
C {lab_pin.sym} -690 1620 0 0 {name=l197 lab=G}
C {lab_pin.sym} -510 1580 0 1 {name=l198 lab=Q0}
T {cleared while not running} -660 1670 0 0 0.18 0.18 {}
C {sky130_stdcells/ha_1.sym} -200 1600 0 0 {name=xha1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -260 1560 0 0 {name=l199 lab=Q1}
C {lab_pin.sym} -260 1640 0 0 {name=l200 lab=CY1}
C {lab_pin.sym} -140 1560 0 1 {name=l201 lab=CY2}
C {lab_pin.sym} -140 1640 0 1 {name=l202 lab=N1}
C {sky130_stdcells/dfrtp_1.sym} 200 1600 0 0 {name=xq1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 1580 0 0 {name=l203 lab=CK}
C {lab_pin.sym} 110 1600 0 0 {name=l204 lab=N1}
C {lab_pin.sym} 110 1620 0 0 {name=l205 lab=G}
C {lab_pin.sym} 290 1580 0 1 {name=l206 lab=Q1}
C {sky130_stdcells/ha_1.sym} 600 1600 0 0 {name=xha2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1560 0 0 {name=l207 lab=Q2}
C {lab_pin.sym} 540 1640 0 0 {name=l208 lab=CY2}
C {lab_pin.sym} 660 1560 0 1 {name=l209 lab=CY3}
C {lab_pin.sym} 660 1640 0 1 {name=l210 lab=N2}
C {sky130_stdcells/dfrtp_1.sym} 1000 1600 0 0 {name=xq2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 1580 0 0 {name=l211 lab=CK}
C {lab_pin.sym} 910 1600 0 0 {name=l212 lab=N2}
C {lab_pin.sym} 910 1620 0 0 {name=l213 lab=G}
C {lab_pin.sym} 1090 1580 0 1 {name=l214 lab=Q2}
C {sky130_stdcells/ha_1.sym} 1400 1600 0 0 {name=xha3
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 1560 0 0 {name=l215 lab=Q3}
C {lab_pin.sym} 1340 1640 0 0 {name=l216 lab=CY3}
C {lab_pin.sym} 1460 1560 0 1 {name=l217 lab=CY4}
C {lab_pin.sym} 1460 1640 0 1 {name=l218 lab=N3}
C {sky130_stdcells/dfrtp_1.sym} -600 1800 0 0 {name=xq3
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -690 1780 0 0 {name=l219 lab=CK}
C {lab_pin.sym} -690 1800 0 0 {name=l220 lab=N3}
C {lab_pin.sym} -690 1820 0 0 {name=l221 lab=G}
C {lab_pin.sym} -510 1780 0 1 {name=l222 lab=Q3}
C {sky130_stdcells/ha_1.sym} -200 1800 0 0 {name=xha4
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -260 1760 0 0 {name=l223 lab=Q4}
C {lab_pin.sym} -260 1840 0 0 {name=l224 lab=CY4}
C {lab_pin.sym} -140 1760 0 1 {name=l225 lab=CY5}
C {lab_pin.sym} -140 1840 0 1 {name=l226 lab=N4}
C {sky130_stdcells/dfrtp_1.sym} 200 1800 0 0 {name=xq4
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 1780 0 0 {name=l227 lab=CK}
C {lab_pin.sym} 110 1800 0 0 {name=l228 lab=N4}
C {lab_pin.sym} 110 1820 0 0 {name=l229 lab=G}
C {lab_pin.sym} 290 1780 0 1 {name=l230 lab=Q4}
C {sky130_stdcells/and3b_1.sym} 600 1800 0 0 {name=xhit
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1760 0 0 {name=l231 lab=Q0}
C {lab_pin.sym} 540 1800 0 0 {name=l232 lab=Q4}
C {lab_pin.sym} 540 1840 0 0 {name=l233 lab=Q2}
C {lab_pin.sym} 660 1800 0 1 {name=l234 lab=HIT}
T {N = 20 (only 20 and 21 have Q4 and Q2 set)} 540 1870 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrtn_1.sym} 1000 1800 0 0 {name=xpn
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 1780 0 0 {name=l235 lab=CK}
C {lab_pin.sym} 910 1800 0 0 {name=l236 lab=HIT}
C {lab_pin.sym} 910 1820 0 0 {name=l237 lab=G}
C {lab_pin.sym} 1090 1780 0 1 {name=l238 lab=PN}
T {strobe starts at the falling edge} 940 1870 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrtp_1.sym} 1400 1800 0 0 {name=xpp
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1310 1780 0 0 {name=l239 lab=CK}
C {lab_pin.sym} 1310 1800 0 0 {name=l240 lab=PN}
C {lab_pin.sym} 1310 1820 0 0 {name=l241 lab=G}
C {lab_pin.sym} 1490 1780 0 1 {name=l242 lab=PP}
T {and ends at the next rising edge} 1340 1870 0 0 0.18 0.18 {}
C {sky130_stdcells/and2b_1.sym} -600 2000 0 0 {name=xstr
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -660 1980 0 0 {name=l243 lab=PP}
C {lab_pin.sym} -660 2020 0 0 {name=l244 lab=PN}
C {lab_pin.sym} -540 2000 0 1 {name=l245 lab=STRBI}
T {PN AND NOT PP: 100 ns} -660 2070 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_12.sym} -200 2000 0 0 {name=xbstrb
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -240 2000 0 0 {name=l246 lab=STRBI}
C {lab_pin.sym} -160 2000 0 1 {name=l247 lab=STRB}
T {0.3 pF of comparator clocks: buf_8 rose in 0.98 ns at ss_cold, buf_12 for margin} -260 2070 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_8.sym} 200 2000 0 0 {name=xbidle
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 2000 0 0 {name=l248 lab=GB}
C {lab_pin.sym} 240 2000 0 1 {name=l249 lab=IDLE}
T {0.2 pF of g5v0d10v5 gates: buf_4 rose in 1.24 ns at ss_cold, buf_8 < 1 ns} 140 2070 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_2.sym} 600 2000 0 0 {name=xbdrst
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2000 0 0 {name=l250 lab=D1B}
C {lab_pin.sym} 640 2000 0 1 {name=l251 lab=DRST}
T {one switch gate} 540 2070 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_2.sym} 1000 2000 0 0 {name=xbeop
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 2000 0 0 {name=l252 lab=EQ}
C {lab_pin.sym} 1040 2000 0 1 {name=l253 lab=EOP}
T {one flop input} 940 2070 0 0 0.18 0.18 {}
