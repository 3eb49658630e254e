* offstate: one short pulse, then idle at vcc_max
* figure: ileak_na, |mean load current| over 20 us from 20 us after the pulse

* parameters (rload from the row)
.param rload = 50e3
.param trimcode = 16
.param vhost = {vdd}

* supplies, trigger, and the host's references, clock, reset and trim
vdd vdd 0 {vdd}
vcc vcc 0 {vcc_max}
vtrig trigs 0 pwl(0 0 1.03u 0 1.031u {vhost} 5.03u {vhost} 5.031u 0)
.include $ROOT/spice/tatsi_top.spice
.include $ROOT/benches/host.inc

* electrode load
vsense elec el 0
rload el 0 {rload}

.tran 1n 45.03u 0 5n
.control
save i(vsense)
run
meas tran ileak avg i(vsense) from=25.03u to=45.03u
let ileak_na = abs(ileak)*1e9
echo "ileak_na = $&ileak_na"
.endc
.end
