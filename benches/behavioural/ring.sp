* ring, behavioural: held bias sets the frequency, phase integrated while run is high

* The phase node counts cycles. While run is low it is held 0.03 cycle behind zero,
* so out is low and edge 0 comes that long after run rises, about one stage.
.subckt ring vreg vss iin pre preb run runb vn vp p0 p1 p2 p3 p4 p5 p6 p7 repa repb repy
* NMOS bias diode stand-in, 1 V per GHz
rdiode iin vss 10k

* hold capacitors joined to the diode while pre is high
bhold vss vn i = 0.5*(1 + tanh(20*(v(pre,vss) - 0.75))) * (v(iin,vss) - v(vn,vss)) / 1k
cn vn vss 1p
bvp vp vss v = v(vreg,vss) - v(vn,vss)
rvp vp vss 1meg

* phase in cycles
bphase vss phase i = 1p * (0.5*(1 + tanh(20*(v(run,vss) - 0.75))) * 1e9 * v(vn,vss)
+ + 0.5*(1 - tanh(20*(v(run,vss) - 0.75))) * (-0.03 - v(phase,vss)) / 100p)
cphase phase vss 1p

* taps
bp0 p0 vss v = v(vreg,vss) * 0.5*(1 + tanh(20*sin(6.2831853*v(phase,vss))))
bp1 p1 vss v = v(vreg,vss) * 0.5*(1 + tanh(20*sin(6.2831853*(v(phase,vss) - 0.125))))
bp2 p2 vss v = v(vreg,vss) * 0.5*(1 + tanh(20*sin(6.2831853*(v(phase,vss) - 0.25))))
bp3 p3 vss v = v(vreg,vss) * 0.5*(1 + tanh(20*sin(6.2831853*(v(phase,vss) - 0.375))))
bp4 p4 vss v = v(vreg,vss) - v(p0,vss)
bp5 p5 vss v = v(vreg,vss) - v(p1,vss)
bp6 p6 vss v = v(vreg,vss) - v(p2,vss)
bp7 p7 vss v = v(vreg,vss) - v(p3,vss)

* start switch gate loads
cpre pre vss 2f
cpreb preb vss 2f
crun run vss 2f
crunb runb vss 2f

* replica: repy follows repb through a stage and a buffer, about 50 ps here
rrepa repa vss 1meg
brepy repyi vss v = v(repb,vss)
rrepy repyi repy 1k
crepy repy vss 50f
.ends ring
