* phasegen: REF buffer, window flop, start, preset and clear phases
.subckt phasegen vreg vss ref preset arm hold pre preb run runb win clr

* REF buffer
* ckb comes from ref in one stage, not from ck. A ckb one stage late holds the slave's
* P gate shut and delays the start edge against the stop edge. Both latches are then open
* for about 50 ps at REF rising, which is harmless because arm settles ns before.
xmr1n refn ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast edge from the 100 ps pad ramp
xmr1p refn ref vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x N, ref at 1.8 V turns it hard off
xmr2n ck refn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ pass gates, clear gate and delay line
xmr2p ck refn vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x N
xmr3n ckb ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ one stage from ref, falls close to the rise of ck
xmr3p ckb ref vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 2x N

* arm input
xma1n armn arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, arm settles ns ahead
xma1p armn arm vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, off while arm sits at 1.8 V

* master latch, open while ck is low
xmm1n armn ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, arm is slow
xmm1p armn ck m1 vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, arm is slow
xmm2n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives the slave pass gate
xmm2p m2 m1 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 2x N
xmm3n mf m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
xmm3p mf m2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
xmm4n mf ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper gate
xmm4p mf ckb m1 vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper gate

* slave latch, open while ck is high
xms1n m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ equal to P, start and stop pass the same gate
xms1p m2 ckb s1 vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ equal to N, start and stop pass the same gate
xms2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives the win driver and the run gate
xms2p s2 s1 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 2x N
xms3n sf s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
xms3p sf s2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
xms4n sf ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper gate
xms4p sf ck s1 vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper gate

* win driver
xmw1n win s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ counter, sampler, output buffer and clear gate
xmw1p win s2 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x N, equal rise and fall delay

* run gate, x = win or hold
xmh1n holdn hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, hold is slow
xmh1p holdn hold vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, hold is slow
xmn1n x s2 nx vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.3625 pd=5.58 ps=2.79 nf=1 $ stacked, so about twice the inverter N
xmn2n nx holdn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.3625 as=0.725 pd=2.79 ps=5.58 nf=1 $ stacked, so about twice the inverter N
xmn1p x s2 vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ trimmed for equal run rise and fall delay
xmn2p x holdn vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ matches the other input

* run and runb drivers
* The drivers are strong N, so the falling phase leads by 9 to 28 ps and the start
* switches break before they make. The pre-driver has the same skew to keep the run
* rise and fall delays equal.
xmx1n xn x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ pre-driver, P/N below 3 like the driver
xmx1p xn x vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ pre-driver, P/N below 3 like the driver
xmx2n x vreg xd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ always on, delay equal to the pre-driver
xmx2p x vss xd vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ always on, delay equal to the pre-driver
xmx3n run xn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ four start-switch gates, strong N so the falling phase leads
xmx3p run xn vreg vreg sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 $ weaker than N, the slower rise gives the phase gap
xmx4n runb xd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as the run driver
xmx4p runb xd vreg vreg sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 $ same as the run driver

* preset phases, cross-coupled so that they never overlap
xmp1n pn preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, preset is slow
xmp1p pn preset vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, off while preset sits at 1.8 V
xmp2n pv pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, preset is slow
xmp2p pv pn vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, preset is slow
xmp3n pa pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, preset is slow
xmp4n pa preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, preset is slow
xmp3p pa pn pa1 vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 nf=1 $ stacked, preset is slow
xmp4p pa1 preb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 nf=1 $ stacked, preset is slow
xmp5n pb pv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, preset is slow
xmp6n pb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, preset is slow
xmp5p pb pv pb1 vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 nf=1 $ stacked, preset is slow
xmp6p pb1 pre vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 nf=1 $ stacked, preset is slow
xmp7n pai pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xmp7p pai pa vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum
xmp8n pre pai vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two preset-switch gates
xmp8p pre pai vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x N
xmp9n pbi pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xmp9p pbi pb vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum
xmp10n preb pbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two preset-switch gates
xmp10p preb pbi vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x N

* clear delay, about 0.5 ns on the REF falling edge
xmd1n d1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel for delay
xmd1p d1 ck vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel for delay
xmd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel for delay
xmd2p d2 d1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel for delay
xmd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel for delay
xmd3p d3 d2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel for delay
xmd4n ckd d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel for delay
xmd4p ckd d3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel for delay

* clr = arm and not ck and not ckd and not win
* The ckd term holds the clear off for about 1 ns after REF falls, so the logic's capture
* on that edge never sees a cleared count. ck ends the clear directly at the start edge.
xmc1n cn armn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x minimum
xmc2n cn ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x minimum, ends the clear at the start edge
xmc3n cn ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xmc4n cn win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xmc1p c1 armn vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 nf=1 $ four-high stack, its slow rise only adds to the delay
xmc2p c2 ck c1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 nf=1 $ four-high stack
xmc3p c3 ckd c2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 nf=1 $ four-high stack
xmc4p cn win c3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nf=1 $ four-high stack
xmc5n cb cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xmc5p cb cn vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum
xmc6n clr cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ counter and sampler clear gates
xmc6p clr cb vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x N

* wire
cw1 ck vss 3f
cw2 ckb vss 2f
cw3 run vss 4f
cw4 runb vss 4f
cw5 win vss 5f
cw6 clr vss 5f
.ends
