* RC step whose measurement can never succeed (v(out) stays below 1 V): running must fail
v1 in 0 pulse(0 1 0 1n 1n 20u 40u)
r1 in out 1k
c1 out 0 1n
.tran 5n 5u
.meas tran t_never when v(out)=2 rise=1
.end
