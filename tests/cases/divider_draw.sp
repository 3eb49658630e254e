* divider with a random resistor: one draw per parse, from the seed (kept across alter and reset)
.option seed=7
.param rdraw={1k*(1+0.1*agauss(0,1,1))}
.param rtop=1k
v1 in 0 1
r1 in out {rtop}
r2 out 0 {rdraw}
.op
.end
