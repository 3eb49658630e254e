* RC step: 1 kOhm, 1 nF (tau = 1 us), 1 V step at 0 with a 1 ns edge; v(out) = 1 - exp(-t / tau)
.param rval=1k
v1 in 0 pulse(0 1 0 1n 1n 20u 40u)
r1 in out {rval}
c1 out 0 1n
.tran 5n 5u
.end
