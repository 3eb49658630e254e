* tatsi_top: the TATSI macro, hand-written above the xschem leaves (build/netlist/)
.subckt tatsi_top VDD VSS VCC CLK TRIG RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VREFL ELEC
+ T7 T6 T5 T4 T3 T2 T1 EOP

* trimmed 3 uA into the output mirror, 2 uA for its cascode bias
xiref VDD VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT IBC tatsi_iref

* timing, 1.8 V domain
xphase VDD VSS CLK TRIG RST_N ST1 DS1 ST2 DS2 IDLE STRB DRST EOP SMP tatsi_phase

* into the VCC domain: OUT follows IN, OUTB its complement
xls_st1 VDD VCC VSS ST1 ST1H ST1HB tatsi_ls
xls_ds1 VDD VCC VSS DS1 DS1H DS1HB tatsi_ls
xls_st2 VDD VCC VSS ST2 ST2H ST2HB tatsi_ls
xls_ds2 VDD VCC VSS DS2 DS2H DS2HB tatsi_ls

* two switched, cascoded sources behind 10 pF MIM blocking capacitors
xout VCC VSS IOUT IBC ST1H ST1HB DS1H DS1HB ST2H ST2HB DS2H DS2HB IDLE ELEC tatsi_out

* adaptor: ELEC/3 sampled at SMP's fall, against seven ladder taps, decided at STRB
xcdiv ELEC VFB DRST VSS tatsi_cdiv
xladder VREFL VSS TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 tatsi_ladder
xcmp1 VDD VSS VFB TAP1 SMP STRB T1 tatsi_sacomp
xcmp2 VDD VSS VFB TAP2 SMP STRB T2 tatsi_sacomp
xcmp3 VDD VSS VFB TAP3 SMP STRB T3 tatsi_sacomp
xcmp4 VDD VSS VFB TAP4 SMP STRB T4 tatsi_sacomp
xcmp5 VDD VSS VFB TAP5 SMP STRB T5 tatsi_sacomp
xcmp6 VDD VSS VFB TAP6 SMP STRB T6 tatsi_sacomp
xcmp7 VDD VSS VFB TAP7 SMP STRB T7 tatsi_sacomp

* estimated wire loads of the long nets between blocks
Cw_strb STRB VSS 100f
Cw_smp SMP VSS 100f
Cw_iout IOUT VSS 50f
Cw_ibc IBC VSS 50f
.ends tatsi_top
