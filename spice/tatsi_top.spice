* tatsi_top: the TATSI macro, a 30 uA neural stimulus driver (SKY130).
* Hand-written; the leaves are xschem schematics (xschem/*.sch), netlisted into build/netlist/.
*
* Ports (architecture, "Macro ports"):
*   VDD VSS      1.62-1.98 V core supply and ground (substrate)
*   VCC          2.5-5.0 V output supply, set per pulse by the host from VSEL
*   CLK          5 MHz clock (VDD level), divided by 2 inside: 200 ns halves
*   TRIG         high for each 500 us pulse; asynchronous, synchronised inside
*   RST_N        low: every source off, ELEC grounded
*   TRIM4..TRIM0 production trim code, static (typical 16)
*   IREF         1.0 uA sourced by the bench into a diode-connected nfet_01v8
*   VREFL        1.0 V ladder reference
*   ELEC         electrode node (VCC domain)
*   T7..T1       comparator decisions, latched once a pulse: Tk = 1 when ELEC > 0.6 + 0.3k V
*   EOP          one CLK period high after each pulse's last phase
*
* Signal flow: tatsi_phase makes ST1, DS1, ST2, DS2 (VDD level); four tatsi_ls carry them to
* 0/VCC pairs for tatsi_out; tatsi_iref gives the trimmed 3 uA (IOUT) and the 2 uA cascode
* bias (IBC); tatsi_cdiv divides ELEC by 3 into VFB; seven tatsi_sacomp compare VFB with the
* tatsi_ladder taps: SMP samples both onto hold capacitors, STRB decides.
.subckt tatsi_top VDD VSS VCC CLK TRIG RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VREFL ELEC
+ T7 T6 T5 T4 T3 T2 T1 EOP

* reference: 3 uA trimmed into the output mirror, 2 uA for its cascode bias
xiref VDD VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT IBC tatsi_iref

* timing, 1.8 V domain
xphase VDD VSS CLK TRIG RST_N ST1 DS1 ST2 DS2 IDLE STRB DRST EOP SMP tatsi_phase

* level shifters into the VCC domain (OUT follows IN; OUTB its complement)
xls_st1 VDD VCC VSS ST1 ST1H ST1HB tatsi_ls
xls_ds1 VDD VCC VSS DS1 DS1H DS1HB tatsi_ls
xls_st2 VDD VCC VSS ST2 ST2H ST2HB tatsi_ls
xls_ds2 VDD VCC VSS DS2 DS2H DS2HB tatsi_ls

* output stage: two switched, cascoded sources behind 10 pF MIM blocking capacitors
xout VCC VSS IOUT IBC ST1H ST1HB DS1H DS1HB ST2H ST2HB DS2H DS2HB IDLE ELEC tatsi_out

* adaptor: ELEC/3 against seven ladder taps, sampled onto each comparator's holds when SMP
* falls, decided once a pulse at STRB
xcdiv ELEC VFB DRST VSS tatsi_cdiv
xladder VREFL VSS TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 tatsi_ladder
xcmp1 VDD VSS VFB TAP1 SMP STRB T1 tatsi_sacomp
xcmp2 VDD VSS VFB TAP2 SMP STRB T2 tatsi_sacomp
xcmp3 VDD VSS VFB TAP3 SMP STRB T3 tatsi_sacomp
xcmp4 VDD VSS VFB TAP4 SMP STRB T4 tatsi_sacomp
xcmp5 VDD VSS VFB TAP5 SMP STRB T5 tatsi_sacomp
xcmp6 VDD VSS VFB TAP6 SMP STRB T6 tatsi_sacomp
xcmp7 VDD VSS VFB TAP7 SMP STRB T7 tatsi_sacomp

* estimated wire loads between blocks (long nets across the macro)
Cw_strb STRB VSS 100f
Cw_smp SMP VSS 100f
Cw_iout IOUT VSS 50f
Cw_ibc IBC VSS 50f
.ends tatsi_top
