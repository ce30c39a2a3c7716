quadrature: ring phase spacing at fixed codes near 600 MHz
.option method=trap

* supply, bias and regulator
vdd vdd 0 {vdd}
xbias vdd 0 vref ibldo ib bias
xldo vdd 0 vref ibldo vreg ldo

* preset from the DC solution, then the start edge, through 300 ohm with 80 ps edges
vpreset presets 0 {vdd}
rpreset presets preset 300
vpre pres 0 1.5
rpre pres pre 300
vpreb prebs 0 0
rpreb prebs preb 300
vrun runs 0 pwl(0 0 1n 0 1.08n 1.5)
rrun runs run 300
vrunb runbs 0 pwl(0 1.5 1n 1.5 1.08n 0)
rrunb runbs runb 300

* replica path with the window closed
vrepa repas 0 0
rrepa repas repa 300
vrepb repbs 0 1.5
rrepb repbs repb 300

* coarse 40 and fine 256, near 600 MHz at tt
rc0 0 c0 300
rc1 0 c1 300
rc2 0 c2 300
rc3 vdd c3 300
rc4 0 c4 300
rc5 vdd c5 300
rc6 0 c6 300
rf0 0 f0 300
rf1 0 f1 300
rf2 0 f2 300
rf3 0 f3 300
rf4 0 f4 300
rf5 0 f5 300
rf6 0 f6 300
rf7 0 f7 300
rf8 vdd f8 300

xdac vreg 0 ib preset c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 idac dac
xring vreg 0 idac pre preb run runb vn vp p0 p1 p2 p3 p4 p5 p6 p7 repa repb repy ring

* phase loads
* Every phase drives an equal copy of p0's counter load, because a spacing taken on unequal loads would measure the loads.
xl0 p0 vreg 0 phase_load
xl1 p1 vreg 0 phase_load
xl2 p2 vreg 0 phase_load
xl3 p3 vreg 0 phase_load
xl4 p4 vreg 0 phase_load
xl5 p5 vreg 0 phase_load
xl6 p6 vreg 0 phase_load
xl7 p7 vreg 0 phase_load
xlr repy vreg 0 phase_load

* counter's input gates and arm gate on one phase
.subckt phase_load y vreg vss
xcp vreg y vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 nf=1
xcn vss y vss vss sky130_fd_pr__nfet_01v8_lvt w=2.12 l=0.15 ad=0.615 as=0.615 pd=4.82 ps=4.82 nf=1
xap vreg y vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xan vss y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 nf=1
cw y vss 3f
.ends phase_load

.control
set num_threads=1
option klu
save v(p0) v(p2) v(p4) v(p6) v(vreg)
tran 2p 28n 0 20p
let phase0 = v(p0)
let phase2 = v(p2)
let phase4 = v(p4)
let phase6 = v(p6)
let rail = v(vreg)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata quadrature.txt phase0 phase2 phase4 phase6 rail
rusage everything
.endc
.end
