* RC step with a transistor of a model that does not exist: loading must fail
v1 in 0 pulse(0 1 0 1n 1n 20u 40u)
r1 in out 1k
c1 out 0 1n
m1 out in 0 0 no_such_model w=1u l=1u
.tran 5n 5u
.end
