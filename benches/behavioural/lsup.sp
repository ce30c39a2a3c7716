* lsup, behavioural: vreg to vdd level shift with a slow edge

.subckt lsup vdd vreg vss in out
bshift shift vss v = v(vdd,vss) * 0.5*(1 + tanh(30*(v(in,vss) - 0.75)))
rshift shift out 1k
cout out vss 50f
cin in vss 1f
.ends lsup
