* headroom (R6): the whole macro at code 16 into rload, VCC from the measured ELEC
* first run: where ELEC sits; then VCC = ELEC + 2.0 V and ELEC + 1.5 V, never below vcc_min
* figures: di_pct, |I(1.5 V) - I(2.0 V)| / I(2.0 V) over 20 us from 4 us after TRIG; headroom_v

* parameters (rload from the row)
.param rload = 50e3
.param trimcode = 16
.param vhost = {vdd}

* supplies, trigger, and the host's references, clock, reset and trim
vdd vdd 0 {vdd}
vcc vcc 0 {min(vcc_max, 30e-6*rload + headroom)}
vtrig trigs 0 pwl(0 0 1.03u 0 1.031u {vhost})
.include $ROOT/spice/tatsi_top.spice
.include $ROOT/benches/host.inc

* electrode load
vsense elec el 0
rload el 0 {rload}

* bypass: no figure here is a latch's decision (notes/macro-speed-options.md)
.option bypass=1

.control
save i(vsense) v(elec)
* first run: where ELEC sits
tran 1n 8u 0 10n
meas tran elec0 avg v(elec) from=5.03u to=8u
let vmin = 2.5
let v20 = elec0 + 2.0
if v20 lt vmin
  let v20 = vmin
end
let v15 = elec0 + 1.5
if v15 lt vmin
  let v15 = vmin
end
* vectors live in their own plot: carry the numbers to the next run as variables
set v20s = "$&v20"
set v15s = "$&v15"
alter vcc dc = $v20s
tran 1n 25.03u 0 10n
meas tran i20 avg i(vsense) from=5.03u to=25.03u
set i20s = "$&i20"
alter vcc dc = $v15s
tran 1n 25.03u 0 10n
meas tran i15 avg i(vsense) from=5.03u to=25.03u
meas tran elec15 avg v(elec) from=5.03u to=25.03u
let di_pct = 100*abs(i15 - $i20s)/$i20s
let headroom_v = $v15s - elec15
let i20_ua = $i20s*1e6
let i15_ua = i15*1e6
echo "di_pct = $&di_pct"
echo "headroom_v = $&headroom_v"
echo "i20_ua = $&i20_ua"
echo "i15_ua = $&i15_ua"
.endc
.end
