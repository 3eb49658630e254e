* tatsi_phase bench: the start, run and end sequence of one shortened pulse, then a reset during a run.
* CLK 5 MHz, TRIG and RST_N each come from a kit inverter fed through 1 kOhm with 1 ns edges.
* RST_N is released at 0.2 us; TRIG rises at 1.03 us and falls at 8.97 us; TRIG rises again at
* 10.23 us and RST_N falls at 11.33 us, during the first ST1 half of that second run.
* Loads: ST1, DS1, ST2, DS2 and EOP each drive a kit inverter (a tatsi_ls input, a flop input);
* IDLE 0.2 pF (g5v0d10v5 gates of the ELEC ground switch), STRB 0.3 pF (seven comparator clocks),
* DRST 20 fF (one switch gate). Drivers and loads have their own supply; vddp feeds tatsi_phase alone.
* Times are measured at VDD/2, edges 10-90 %.
vddp vddp 0 {vdd}
vdrv vdrv 0 {vdd}
vclk sc0 0 pulse({vdd} 0 0 1n 1n 99n 200n)
rclk sc0 sc 1k
xdclk sc 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_1
vtrg st0 0 pwl(0 {vdd} 1.0295u {vdd} 1.0305u 0 8.9695u 0 8.9705u {vdd} 10.2295u {vdd} 10.2305u 0)
rtrg st0 st 1k
xdtrg st 0 0 vdrv vdrv trig sky130_fd_sc_hd__inv_1
vrst sr0 0 pwl(0 {vdd} 0.1995u {vdd} 0.2005u 0 11.3295u 0 11.3305u {vdd})
rrst sr0 sr 1k
xdrst sr 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__inv_1
xdut vddp 0 clk trig rst_n st1 ds1 st2 ds2 idle strb drst eop tatsi_phase
xl1 st1 0 0 vdrv vdrv l1 sky130_fd_sc_hd__inv_1
xl2 ds1 0 0 vdrv vdrv l2 sky130_fd_sc_hd__inv_1
xl3 st2 0 0 vdrv vdrv l3 sky130_fd_sc_hd__inv_1
xl4 ds2 0 0 vdrv vdrv l4 sky130_fd_sc_hd__inv_1
xl5 eop 0 0 vdrv vdrv l5 sky130_fd_sc_hd__inv_1
cidle idle 0 200f
cstrb strb 0 300f
cdrst drst 0 20f
.save v(vddp) v(clk) v(trig) v(rst_n) v(st1) v(ds1) v(st2) v(ds2) v(idle) v(strb) v(drst) v(eop) i(vddp)
* chgtol: the default (1e-14 C) is larger than the charge of a standard-cell node, so the time step
* is not cut at logic edges and edge times come out up to 0.7 ns off; 1e-16 C resolves them.
* Time step at most 2 ns: with 20 ns steps between clock edges, Newton at the next breakpoint
* sometimes lands a flop's latch in its other state (seen at ss_cold and ff_hot, and with gear too).
.option chgtol=1e-16 klu
.tran 1n 11.6u 0 2n
.control
run
let hd = vecmax(v(vddp))/2
let lo = 0.2*hd
let hi = 1.8*hd
* ---- start of the first run
meas tran t_drf when v(drst)=$&hd fall=1
meas tran t_idf when v(idle)=$&hd fall=1
meas tran t_d1f when v(ds1)=$&hd fall=1
meas tran t_s1r when v(st1)=$&hd rise=1
meas tran t_s1f when v(st1)=$&hd fall=1
meas tran t_s2r when v(st2)=$&hd rise=1
meas tran t_s2f when v(st2)=$&hd fall=1
meas tran t_s1r2 when v(st1)=$&hd rise=2
meas tran t_d2f when v(ds2)=$&hd fall=1
meas tran t_d1r when v(ds1)=$&hd rise=1
meas tran t_d2r when v(ds2)=$&hd rise=1
* a pulse later in the run (the tenth)
meas tran t_s1r10 when v(st1)=$&hd rise=10
meas tran t_s1f10 when v(st1)=$&hd fall=10
meas tran t_s2r10 when v(st2)=$&hd rise=10
meas tran t_s2f10 when v(st2)=$&hd fall=10
meas tran t_d1r10 when v(ds1)=$&hd rise=10
meas tran t_d1f11 when v(ds1)=$&hd fall=11
meas tran t_s1r11 when v(st1)=$&hd rise=11
* strobe and the end of the first run
meas tran t_sbr when v(strb)=$&hd rise=1
meas tran t_sbf when v(strb)=$&hd fall=1
meas tran t_idr when v(idle)=$&hd rise=1
meas tran t_drr when v(drst)=$&hd rise=1
meas tran t_eor when v(eop)=$&hd rise=1
meas tran t_eof when v(eop)=$&hd fall=1
let tdl = t_idr - 300n
meas tran t_s2fl when v(st2)=$&hd fall=1 td=$&tdl
meas tran t_d2rl when v(ds2)=$&hd rise=1 td=$&tdl
let tdl1 = t_s2fl - 300n
meas tran t_s1fl when v(st1)=$&hd fall=1 td=$&tdl1
* reset held until 0.2 us, and reset in the middle of the second run
meas tran r0_st find v(st1) at=0.15u
meas tran r0_st2 find v(st2) at=0.15u
meas tran r0_ds1 find v(ds1) at=0.15u
meas tran r0_ds2 find v(ds2) at=0.15u
meas tran r0_idle find v(idle) at=0.15u
meas tran r0_drst find v(drst) at=0.15u
meas tran r0_strb find v(strb) at=0.15u
meas tran r0_eop find v(eop) at=0.15u
meas tran t_rstf when v(rst_n)=$&hd fall=1 td=11.2u
meas tran t_s1rs when v(st1)=$&hd fall=1 td=11.2u
meas tran t_d1rs when v(ds1)=$&hd rise=1 td=11.2u
meas tran r1_st find v(st1) at=11.5u
meas tran r1_st2 find v(st2) at=11.5u
meas tran r1_ds1 find v(ds1) at=11.5u
meas tran r1_ds2 find v(ds2) at=11.5u
meas tran r1_idle find v(idle) at=11.5u
meas tran r1_drst find v(drst) at=11.5u
meas tran r1_strb find v(strb) at=11.5u
meas tran r1_eop find v(eop) at=11.5u
* edges, 10-90 %
let e10 = 0.2*hd
let e90 = 1.8*hd
meas tran e_s1r trig v(st1) val=$&e10 rise=1 targ v(st1) val=$&e90 rise=1
meas tran e_s1f trig v(st1) val=$&e90 fall=1 targ v(st1) val=$&e10 fall=1
meas tran e_s2r trig v(st2) val=$&e10 rise=1 targ v(st2) val=$&e90 rise=1
meas tran e_s2f trig v(st2) val=$&e90 fall=1 targ v(st2) val=$&e10 fall=1
meas tran e_d1r trig v(ds1) val=$&e10 rise=1 targ v(ds1) val=$&e90 rise=1
meas tran e_d1f trig v(ds1) val=$&e90 fall=1 targ v(ds1) val=$&e10 fall=1
meas tran e_d2r trig v(ds2) val=$&e10 rise=1 targ v(ds2) val=$&e90 rise=1
meas tran e_d2f trig v(ds2) val=$&e90 fall=1 targ v(ds2) val=$&e10 fall=1
meas tran e_idr trig v(idle) val=$&e10 rise=1 targ v(idle) val=$&e90 rise=1
meas tran e_idf trig v(idle) val=$&e90 fall=1 targ v(idle) val=$&e10 fall=1
meas tran e_sbr trig v(strb) val=$&e10 rise=1 targ v(strb) val=$&e90 rise=1
meas tran e_sbf trig v(strb) val=$&e90 fall=1 targ v(strb) val=$&e10 fall=1
meas tran e_drr trig v(drst) val=$&e10 rise=1 targ v(drst) val=$&e90 rise=1
meas tran e_drf trig v(drst) val=$&e90 fall=1 targ v(drst) val=$&e10 fall=1
meas tran e_eor trig v(eop) val=$&e10 rise=1 targ v(eop) val=$&e90 rise=1
meas tran e_eof trig v(eop) val=$&e90 fall=1 targ v(eop) val=$&e10 fall=1
* VDD power of tatsi_phase from TRIG rising to the end of EOP
meas tran ivdd avg i(vddp) from=1.03u to=$&t_eof
meas tran ivddr avg i(vddp) from=5u to=8.8u
* strobe count over the whole run (both runs)
let sv = v(strb)
let n = length(sv)
let a0 = sv[0,n-2]
let a1 = sv[1,n-1]
let up = (a1 gt hd) * (a0 le hd)
let strb_count = mean(up)*(n-1)
* ---- figures
let st1_high_ns = (t_s1f - t_s1r)*1e9
let st2_high_ns = (t_s2f - t_s2r)*1e9
let st1_high10_ns = (t_s1f10 - t_s1r10)*1e9
let st2_high10_ns = (t_s2f10 - t_s2r10)*1e9
let st_gap_ns = (t_s2r - t_s1f)*1e9
let st_gap21_ns = (t_s1r2 - t_s2f)*1e9
let st_gap10_ns = (t_s2r10 - t_s1f10)*1e9
let ds1_lead_ns = (t_s1r - t_d1f)*1e9
let ds2_lead_ns = (t_s2r - t_d2f)*1e9
let ds1_lead11_ns = (t_s1r11 - t_d1f11)*1e9
let ds_lead_ns = min(min(ds1_lead_ns, ds2_lead_ns), ds1_lead11_ns)
let ds1_lag_ns = (t_d1r - t_s1f)*1e9
let ds2_lag_ns = (t_d2r - t_s2f)*1e9
let ds1_lag10_ns = (t_d1r10 - t_s1f10)*1e9
let ds2_lag_end_ns = (t_d2rl - t_s2fl)*1e9
let ds1_lag_rst_ns = (t_d1rs - t_s1rs)*1e9
let ds_lag_min_ns = min(min(min(ds1_lag_ns, ds2_lag_ns), ds1_lag10_ns), min(ds2_lag_end_ns, ds1_lag_rst_ns))
let ds_lag_max_ns = max(max(max(ds1_lag_ns, ds2_lag_ns), ds1_lag10_ns), max(ds2_lag_end_ns, ds1_lag_rst_ns))
let ds1_high_ns = (t_d1f11 - t_d1r10)*1e9
let run_start_us = t_s1r*1e6
let drst_fall_us = t_drf*1e6
let idle_fall_us = t_idf*1e6
let idle_rise_us = t_idr*1e6
let drst_rise_us = t_drr*1e6
let idle_after_drst_ns = (t_idf - t_drf)*1e9
let st1_after_idle_ns = (t_s1r - t_idf)*1e9
let ds1_after_idle_ns = (t_d1f - t_idf)*1e9
let last_st1_fall_us = t_s1fl*1e6
let last_st2_fall_us = t_s2fl*1e6
let idle_after_st_ns = (t_idr - t_s2fl)*1e9
let drst_after_idle_ns = (t_drr - t_idr)*1e9
let eop_after_drst_ns = (t_eor - t_drr)*1e9
let eop_width_ns = (t_eof - t_eor)*1e9
let strb_at_us = (t_sbr - t_s1r)*1e6
let strb_width_ns = (t_sbf - t_sbr)*1e9
let r0_wrong = (r0_st gt lo) + (r0_st2 gt lo) + (r0_ds1 lt hi) + (r0_ds2 lt hi) + (r0_idle lt hi) + (r0_drst lt hi) + (r0_strb gt lo) + (r0_eop gt lo)
let r1_wrong = (r1_st gt lo) + (r1_st2 gt lo) + (r1_ds1 lt hi) + (r1_ds2 lt hi) + (r1_idle lt hi) + (r1_drst lt hi) + (r1_strb gt lo) + (r1_eop gt lo)
let reset_wrong = r0_wrong + r1_wrong
let rst_st_delay_ns = (t_s1rs - t_rstf)*1e9
let edge_rise_ns = max(max(max(e_s1r, e_s2r), max(e_d1r, e_d2r)), max(max(e_idr, e_sbr), max(e_drr, e_eor)))*1e9
let edge_fall_ns = max(max(max(e_s1f, e_s2f), max(e_d1f, e_d2f)), max(max(e_idf, e_sbf), max(e_drf, e_eof)))*1e9
let edge_ns = max(edge_rise_ns, edge_fall_ns)
let vdd_power_uw = -ivdd*2*hd*1e6
let vdd_power_run_uw = -ivddr*2*hd*1e6
echo "st1_high_ns = $&st1_high_ns"
echo "st2_high_ns = $&st2_high_ns"
echo "st1_high10_ns = $&st1_high10_ns"
echo "st2_high10_ns = $&st2_high10_ns"
echo "st_gap_ns = $&st_gap_ns"
echo "st_gap21_ns = $&st_gap21_ns"
echo "st_gap10_ns = $&st_gap10_ns"
echo "ds1_lead_ns = $&ds1_lead_ns"
echo "ds2_lead_ns = $&ds2_lead_ns"
echo "ds_lead_ns = $&ds_lead_ns"
echo "ds1_lag_ns = $&ds1_lag_ns"
echo "ds2_lag_ns = $&ds2_lag_ns"
echo "ds1_lag10_ns = $&ds1_lag10_ns"
echo "ds2_lag_end_ns = $&ds2_lag_end_ns"
echo "ds1_lag_rst_ns = $&ds1_lag_rst_ns"
echo "ds_lag_min_ns = $&ds_lag_min_ns"
echo "ds_lag_max_ns = $&ds_lag_max_ns"
echo "ds1_high_ns = $&ds1_high_ns"
echo "run_start_us = $&run_start_us"
echo "drst_fall_us = $&drst_fall_us"
echo "idle_fall_us = $&idle_fall_us"
echo "idle_after_drst_ns = $&idle_after_drst_ns"
echo "ds1_after_idle_ns = $&ds1_after_idle_ns"
echo "st1_after_idle_ns = $&st1_after_idle_ns"
echo "last_st1_fall_us = $&last_st1_fall_us"
echo "last_st2_fall_us = $&last_st2_fall_us"
echo "idle_rise_us = $&idle_rise_us"
echo "drst_rise_us = $&drst_rise_us"
echo "idle_after_st_ns = $&idle_after_st_ns"
echo "drst_after_idle_ns = $&drst_after_idle_ns"
echo "eop_after_drst_ns = $&eop_after_drst_ns"
echo "eop_width_ns = $&eop_width_ns"
echo "strb_count = $&strb_count"
echo "strb_at_us = $&strb_at_us"
echo "strb_width_ns = $&strb_width_ns"
echo "reset_wrong = $&reset_wrong"
echo "rst_st_delay_ns = $&rst_st_delay_ns"
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"
echo "edge_ns = $&edge_ns"
echo "vdd_power_uw = $&vdd_power_uw"
echo "vdd_power_run_uw = $&vdd_power_run_uw"
.endc
.end
