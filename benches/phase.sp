* tatsi_phase bench: a short pulse that ends before its strobe, a pulse that ends in the period of its
* strobe, then reset during the first half of a third pulse.
* CLK 5 MHz, TRIG and RST_N each come from a kit inverter fed through 1 kOhm with 1 ns edges.
* RST_N is released at 0.2 us. TRIG 0.43-0.83 us: half 1 starts at 1.2 us, the run ends at 1.6 us.
* TRIG 2.03-6.63 us: DRST falls at 2.4 us, IDLE at 2.6 us, half 1 starts at 2.8 us, the strobe is due at
* 6.9 us, the run ends at 7.2 us, EOP at 7.6 us. TRIG rises at 7.83 us; RST_N falls at 8.73 us, during half 1.
* Loads: ST1, DS1, ST2, DS2 each drive a tatsi_ls (VCC 5 V); IDLE 0.2 pF (gates of the ELEC ground
* switch), STRB 0.3 pF (seven comparators and the wire), SMP 0.1 pF (seven comparators' hold switches),
* DRST 20 fF, EOP a kit inverter (a flop input). vddp feeds tatsi_phase alone.
* Times at VDD/2, edges 10-90 %.

* sources and loads
vddp vddp 0 {vdd}
vdrv vdrv 0 {vdd}
vvcc vcc 0 5.0
vclk sc0 0 pulse({vdd} 0 0 1n 1n 99n 200n)
rclk sc0 sc 1k
xdclk sc 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_1
vtrg st0 0 pwl(0 {vdd} 0.4295u {vdd} 0.4305u 0 0.8295u 0 0.8305u {vdd} 2.0295u {vdd} 2.0305u 0
+ 6.6295u 0 6.6305u {vdd} 7.8295u {vdd} 7.8305u 0)
rtrg st0 st 1k
xdtrg st 0 0 vdrv vdrv trig sky130_fd_sc_hd__inv_1
vrst sr0 0 pwl(0 {vdd} 0.1995u {vdd} 0.2005u 0 8.7295u 0 8.7305u {vdd})
rrst sr0 sr 1k
xdrst sr 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__inv_1
xdut vddp 0 clk trig rst_n st1 ds1 st2 ds2 idle strb drst eop smp tatsi_phase
xl1 vdrv vcc 0 st1 l1 l1b tatsi_ls
xl2 vdrv vcc 0 ds1 l2 l2b tatsi_ls
xl3 vdrv vcc 0 st2 l3 l3b tatsi_ls
xl4 vdrv vcc 0 ds2 l4 l4b tatsi_ls
xl5 eop 0 0 vdrv vdrv l5 sky130_fd_sc_hd__inv_1
cidle idle 0 200f
cstrb strb 0 300f
csmp smp 0 100f
cdrst drst 0 20f
.save v(vddp) v(clk) v(trig) v(rst_n) v(st1) v(ds1) v(st2) v(ds2) v(idle) v(strb) v(drst) v(eop) v(smp) i(vddp)
* Two runs, each with time steps of at most 5 ns: the first with ngspice's defaults (chgtol 1e-14 C,
* trtol 7), as the whole-macro decks run, for the sequence and the strobe; the second with trtol 1, which
* cuts the step at every logic edge, for edge times, lead, lag and SMP-to-STRB (suffix _fine). With the
* defaults a gate's transition can fall inside one step of a nanosecond or more, and then reads as wide
* as the step.
.tran 1n 8.9u 0 5n

.control
foreach ct 1e-14 1e-16
if $ct eq 1e-14
  option chgtol=1e-14 trtol=7
  set sfx = ""
else
  option chgtol=1e-14 trtol=1
  set sfx = "_fine"
end
tran 1n 8.9u 0 5n
let hd = vecmax(v(vddp))/2
let lo = 0.2*hd
let hi = 1.8*hd
let e10 = 0.2*hd
let e90 = 1.8*hd

* the long pulse: start, the first two handovers, a handover next to the strobe, the end
meas tran t_drf when v(drst)=$&hd fall=1 td=2.2u
meas tran t_idf when v(idle)=$&hd fall=1 td=2.2u
meas tran t_a1f when v(ds1)=$&hd fall=1 td=2.5u
meas tran t_a1r when v(st1)=$&hd rise=1 td=2.5u
meas tran t_b2f when v(ds2)=$&hd fall=1 td=2.9u
meas tran t_b1f when v(st1)=$&hd fall=1 td=2.9u
meas tran t_b2r when v(st2)=$&hd rise=1 td=2.9u
meas tran t_b1r when v(ds1)=$&hd rise=1 td=2.9u
meas tran t_c1f when v(ds1)=$&hd fall=1 td=3.1u
meas tran t_c2f when v(st2)=$&hd fall=1 td=3.1u
meas tran t_c1r when v(st1)=$&hd rise=1 td=3.1u
meas tran t_c2r when v(ds2)=$&hd rise=1 td=3.1u
meas tran t_d1f when v(ds1)=$&hd fall=1 td=6.75u
meas tran t_d2f when v(st2)=$&hd fall=1 td=6.75u
meas tran t_d1r when v(st1)=$&hd rise=1 td=6.75u
meas tran t_d2r when v(ds2)=$&hd rise=1 td=6.75u
meas tran t_e2f when v(st2)=$&hd fall=1 td=7.15u
meas tran t_e2r when v(ds2)=$&hd rise=1 td=7.15u
meas tran t_idr when v(idle)=$&hd rise=1 td=2.2u
meas tran t_drr when v(drst)=$&hd rise=1 td=2.2u
meas tran t_smf when v(smp)=$&hd fall=1 td=2.2u
meas tran t_smr when v(smp)=$&hd rise=1 td=2.2u
meas tran t_sbr when v(strb)=$&hd rise=1 td=2.2u
meas tran t_sbf when v(strb)=$&hd fall=1 td=2.2u
meas tran t_eor when v(eop)=$&hd rise=1 td=2.2u
meas tran t_eof when v(eop)=$&hd fall=1 td=2.2u

* reset held until 0.2 us, and reset during the third pulse's first half
meas tran r0_st1 find v(st1) at=0.15u
meas tran r0_st2 find v(st2) at=0.15u
meas tran r0_ds1 find v(ds1) at=0.15u
meas tran r0_ds2 find v(ds2) at=0.15u
meas tran r0_idle find v(idle) at=0.15u
meas tran r0_drst find v(drst) at=0.15u
meas tran r0_smp find v(smp) at=0.15u
meas tran r0_strb find v(strb) at=0.15u
meas tran r0_eop find v(eop) at=0.15u
meas tran t_rstf when v(rst_n)=$&hd fall=1 td=8.6u
meas tran t_rs1f when v(st1)=$&hd fall=1 td=8.6u
meas tran t_rd1r when v(ds1)=$&hd rise=1 td=8.6u
meas tran r1_st1 find v(st1) at=8.76u
meas tran r1_st2 find v(st2) at=8.76u
meas tran r1_ds1 find v(ds1) at=8.76u
meas tran r1_ds2 find v(ds2) at=8.76u
meas tran r1_idle find v(idle) at=8.76u
meas tran r1_drst find v(drst) at=8.76u
meas tran r1_smp find v(smp) at=8.76u
meas tran r1_strb find v(strb) at=8.76u
meas tran r1_eop find v(eop) at=8.76u

* edges, 10-90 %, in the long pulse
meas tran e_s1r trig v(st1) val=$&e10 rise=1 td=2.5u targ v(st1) val=$&e90 rise=1 td=2.5u
meas tran e_s1f trig v(st1) val=$&e90 fall=1 td=2.5u targ v(st1) val=$&e10 fall=1 td=2.5u
meas tran e_s2r trig v(st2) val=$&e10 rise=1 td=2.5u targ v(st2) val=$&e90 rise=1 td=2.5u
meas tran e_s2f trig v(st2) val=$&e90 fall=1 td=2.5u targ v(st2) val=$&e10 fall=1 td=2.5u
meas tran e_d1r trig v(ds1) val=$&e10 rise=1 td=2.9u targ v(ds1) val=$&e90 rise=1 td=2.9u
meas tran e_d1f trig v(ds1) val=$&e90 fall=1 td=2.5u targ v(ds1) val=$&e10 fall=1 td=2.5u
meas tran e_d2r trig v(ds2) val=$&e10 rise=1 td=3.1u targ v(ds2) val=$&e90 rise=1 td=3.1u
meas tran e_d2f trig v(ds2) val=$&e90 fall=1 td=2.5u targ v(ds2) val=$&e10 fall=1 td=2.5u
meas tran e_idr trig v(idle) val=$&e10 rise=1 td=2.2u targ v(idle) val=$&e90 rise=1 td=2.2u
meas tran e_idf trig v(idle) val=$&e90 fall=1 td=2.2u targ v(idle) val=$&e10 fall=1 td=2.2u
meas tran e_sbr trig v(strb) val=$&e10 rise=1 td=2.2u targ v(strb) val=$&e90 rise=1 td=2.2u
meas tran e_sbf trig v(strb) val=$&e90 fall=1 td=2.2u targ v(strb) val=$&e10 fall=1 td=2.2u
meas tran e_smr trig v(smp) val=$&e10 rise=1 td=2.2u targ v(smp) val=$&e90 rise=1 td=2.2u
meas tran e_smf trig v(smp) val=$&e90 fall=1 td=2.2u targ v(smp) val=$&e10 fall=1 td=2.2u
meas tran e_drr trig v(drst) val=$&e10 rise=1 td=2.2u targ v(drst) val=$&e90 rise=1 td=2.2u
meas tran e_drf trig v(drst) val=$&e90 fall=1 td=2.2u targ v(drst) val=$&e10 fall=1 td=2.2u
meas tran e_eor trig v(eop) val=$&e10 rise=1 td=2.2u targ v(eop) val=$&e90 rise=1 td=2.2u
meas tran e_eof trig v(eop) val=$&e90 fall=1 td=2.2u targ v(eop) val=$&e10 fall=1 td=2.2u

* VDD power of tatsi_phase from the long pulse's TRIG rise to the end of its EOP
meas tran ivdd avg i(vddp) from=2.03u to=$&t_eof

* rising crossings of STRB (whole run) and of EOP (after the short pulse, after the long one)
let tt = time
let n = length(tt)
let t1 = tt[1,n-1]
let sv = v(strb)
let up = (sv[1,n-1] gt hd) * (sv[0,n-2] le hd)
let strb_count = mean(up)*(n-1)
let ev = v(eop)
let eup = (ev[1,n-1] gt hd) * (ev[0,n-2] le hd)
let eop_short_count = mean(eup * (t1 lt 2.2e-6))*(n-1)
let eop_strobe_count = mean(eup * (t1 gt 2.2e-6) * (t1 lt 7.9e-6))*(n-1)

* quiet time: distance from SMP's fall and STRB's rise to the nearest edge of ST1, DS1, ST2, DS2, IDLE
let big = 1
let quiet = big
let x = v(st1)
let cr = ((x[1,n-1] - hd)*(x[0,n-2] - hd)) lt 0
let quiet = min(quiet, vecmin(abs(t1 - t_smf) + (1 - cr)*big))
let quiet = min(quiet, vecmin(abs(t1 - t_sbr) + (1 - cr)*big))
let x = v(ds1)
let cr = ((x[1,n-1] - hd)*(x[0,n-2] - hd)) lt 0
let quiet = min(quiet, vecmin(abs(t1 - t_smf) + (1 - cr)*big))
let quiet = min(quiet, vecmin(abs(t1 - t_sbr) + (1 - cr)*big))
let x = v(st2)
let cr = ((x[1,n-1] - hd)*(x[0,n-2] - hd)) lt 0
let quiet = min(quiet, vecmin(abs(t1 - t_smf) + (1 - cr)*big))
let quiet = min(quiet, vecmin(abs(t1 - t_sbr) + (1 - cr)*big))
let x = v(ds2)
let cr = ((x[1,n-1] - hd)*(x[0,n-2] - hd)) lt 0
let quiet = min(quiet, vecmin(abs(t1 - t_smf) + (1 - cr)*big))
let quiet = min(quiet, vecmin(abs(t1 - t_sbr) + (1 - cr)*big))
let x = v(idle)
let cr = ((x[1,n-1] - hd)*(x[0,n-2] - hd)) lt 0
let quiet = min(quiet, vecmin(abs(t1 - t_smf) + (1 - cr)*big))
let quiet = min(quiet, vecmin(abs(t1 - t_sbr) + (1 - cr)*big))

* figures
let drst_fall_us = t_drf*1e6
let idle_fall_us = t_idf*1e6
let run_start_us = t_a1r*1e6
let run_end_us = t_e2f*1e6
let idle_rise_us = t_idr*1e6
let drst_rise_us = t_drr*1e6
let strb_at_us = (t_sbr - t_a1r)*1e6
let smp_strb_ns = (t_sbr - t_smf)*1e9
let strb_width_ns = (t_sbf - t_sbr)*1e9
let smp_rise_after_drst_ns = (t_smr - t_drr)*1e9
let strb_quiet_ns = quiet*1e9
* lead: DS of the arriving half falls, then ST of either half moves; lag: DS of the leaving half rises after its ST falls
let lead_a = (t_a1r - t_a1f)*1e9
let lead_b1 = (t_b1f - t_b2f)*1e9
let lead_b2 = (t_b2r - t_b2f)*1e9
let lead_c1 = (t_c2f - t_c1f)*1e9
let lead_c2 = (t_c1r - t_c1f)*1e9
let lead_d1 = (t_d2f - t_d1f)*1e9
let lead_d2 = (t_d1r - t_d1f)*1e9
let lag_b = (t_b1r - t_b1f)*1e9
let lag_c = (t_c2r - t_c2f)*1e9
let lag_d = (t_d2r - t_d2f)*1e9
let lag_e = (t_e2r - t_e2f)*1e9
let lag_r = (t_rd1r - t_rs1f)*1e9
* the first SO1 closes one period before half 1, while ELEC is still grounded (lead_a, apart)
let first_so_lead_ns = lead_a
let so_before_ground_ns = (t_idf - t_a1f)*1e9
let ds_lead_min_ns = min(min(lead_b1, lead_b2), min(min(lead_c1, lead_c2), min(lead_d1, lead_d2)))
let ds_lead_max_ns = max(max(lead_b1, lead_b2), max(max(lead_c1, lead_c2), max(lead_d1, lead_d2)))
let ds_lag_min_ns = min(min(min(lag_b, lag_c), min(lag_d, lag_e)), lag_r)
let ds_lag_max_ns = max(max(max(lag_b, lag_c), max(lag_d, lag_e)), lag_r)
let r0_wrong = (r0_st1 gt lo) + (r0_st2 gt lo) + (r0_ds1 lt hi) + (r0_ds2 lt hi) + (r0_idle lt hi) + (r0_drst lt hi) + (r0_smp lt hi) + (r0_strb gt lo) + (r0_eop gt lo)
let r1_wrong = (r1_st1 gt lo) + (r1_st2 gt lo) + (r1_ds1 lt hi) + (r1_ds2 lt hi) + (r1_idle lt hi) + (r1_drst lt hi) + (r1_smp lt hi) + (r1_strb gt lo) + (r1_eop gt lo)
let reset_wrong = r0_wrong + r1_wrong
let rst_st_delay_ns = (t_rs1f - t_rstf)*1e9
let edge_a = max(max(max(e_s1r, e_s1f), max(e_s2r, e_s2f)), max(max(e_d1r, e_d1f), max(e_d2r, e_d2f)))
let edge_b = max(max(max(e_idr, e_idf), max(e_sbr, e_sbf)), max(max(e_smr, e_smf), max(e_drr, e_drf)))
let edge_ns = max(max(edge_a, edge_b), max(e_eor, e_eof))*1e9
* EOP's delay from the CLK edge that launches it, rise and fall (the VCC select's input delay)
let tdr = t_eor - 150e-9
let tdf = t_eof - 150e-9
meas tran t_ckr when v(clk)=$&hd rise=1 td=$&tdr
meas tran t_ckf when v(clk)=$&hd rise=1 td=$&tdf
let clk_eop_rise_ns = (t_eor - t_ckr)*1e9
let clk_eop_fall_ns = (t_eof - t_ckf)*1e9
let vdd_power_uw = -ivdd*2*hd*1e6
echo "drst_fall_us$sfx = $&drst_fall_us"
echo "idle_fall_us$sfx = $&idle_fall_us"
echo "run_start_us$sfx = $&run_start_us"
echo "run_end_us$sfx = $&run_end_us"
echo "idle_rise_us$sfx = $&idle_rise_us"
echo "drst_rise_us$sfx = $&drst_rise_us"
echo "strb_count$sfx = $&strb_count"
echo "strb_at_us$sfx = $&strb_at_us"
echo "smp_strb_ns$sfx = $&smp_strb_ns"
echo "strb_width_ns$sfx = $&strb_width_ns"
echo "strb_quiet_ns$sfx = $&strb_quiet_ns"
echo "smp_rise_after_drst_ns$sfx = $&smp_rise_after_drst_ns"
echo "first_so_lead_ns$sfx = $&first_so_lead_ns"
echo "so_before_ground_ns$sfx = $&so_before_ground_ns"
echo "ds_lead_min_ns$sfx = $&ds_lead_min_ns"
echo "ds_lead_max_ns$sfx = $&ds_lead_max_ns"
echo "ds_lag_min_ns$sfx = $&ds_lag_min_ns"
echo "ds_lag_max_ns$sfx = $&ds_lag_max_ns"
echo "eop_strobe_count$sfx = $&eop_strobe_count"
echo "eop_short_count$sfx = $&eop_short_count"
echo "reset_wrong$sfx = $&reset_wrong"
echo "rst_st_delay_ns$sfx = $&rst_st_delay_ns"
echo "edge_ns$sfx = $&edge_ns"
echo "clk_eop_rise_ns$sfx = $&clk_eop_rise_ns"
echo "clk_eop_fall_ns$sfx = $&clk_eop_fall_ns"
echo "vdd_power_uw$sfx = $&vdd_power_uw"
end
.endc
.end
