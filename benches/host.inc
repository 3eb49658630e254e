* host: the 1 uA reference, the 1.0 V ladder reference, the 5 MHz clock, reset released at
* 0.2 us and the static trim code, each through a real source impedance with 1 ns edges
* the deck gives .param trimcode and vhost, VDD (vdd), VCC (vcc), TRIG (trigs) and the load
* bit k of the code: floor(code/2^k) - 2*floor(code/2^(k+1))
vrefsup refsup 0 {vhost}
iref refsup iref 1u
vvrefl vreflsrc 0 1.0
rvrefl vreflsrc vrefl 10
vclk clks 0 pulse(0 {vhost} 0 1n 1n 99n 200n)
rclk clks clk 1k
rtrig trigs trig 1k
vrst rsts 0 pwl(0 0 0.2u 0 0.201u {vhost})
rrst rsts rst_n 1k
vt4 t4s 0 {vhost*(floor(trimcode/16) - 2*floor(trimcode/32))}
vt3 t3s 0 {vhost*(floor(trimcode/8) - 2*floor(trimcode/16))}
vt2 t2s 0 {vhost*(floor(trimcode/4) - 2*floor(trimcode/8))}
vt1 t1s 0 {vhost*(floor(trimcode/2) - 2*floor(trimcode/4))}
vt0 t0s 0 {vhost*(trimcode - 2*floor(trimcode/2))}
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
xtop vdd 0 vcc clk trig rst_n trim4 trim3 trim2 trim1 trim0 iref vrefl elec
+ t7 t6 t5 t4 t3 t2 t1 eop tatsi_top
