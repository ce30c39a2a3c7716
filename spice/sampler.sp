* kapwake early/late flop with the ring start-path replica on its D pin

.subckt sampler vreg vss fclk win clr repa repb repy early

* replica drivers
* At the start both inputs of stage 1 move together, so repa and repb must switch together
* too. When repb followed repa through an inverter, the replica's first half switched 110 ps
* early and its crowbar current through the latch raised the shared source node, which
* slowed the second half by a share of the stage delay (a lock point 45 ps late at 375 MHz).
xrd1n wn win vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ slow enough to line the replica's edge up with the flop's sampling instant
xrd1p wn win vreg vreg sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ as the NMOS
xrd2n wa wn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ repb rises 10 ps before repa falls, as inb1 leads ina1 at the start
xrd2p wa wn vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ twice the NMOS
xrd3n wn vreg wb vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 nf=1 $ always on, a delay just over the inverter's
xrd3p wn vss wb vreg sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 nf=1 $ always on, as the NMOS
xwan repa wb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ edge as slow as stage 1's inputs at the start
xwap repa wb vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 nf=1 $ twice the NMOS
xwbn repb wa vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ as xwan
xwbp repb wa vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 nf=1 $ as xwap
cw_win win vss 2f $ wire
cw_wa wa vss 2f $ wire
cw_wb wb vss 2f $ wire

* The replica's start switches, ring stage and p0 buffer sit in the ring cell (ports repa,
* repb and repy), drawn beside the real stages so that extraction slows both alike.

* the counter's gates on the replica's p0 buffer output
xcp vreg repy vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 nf=1 $ counter gates on out, less the arm gate
xcn vss repy vss vss sky130_fd_pr__nfet_01v8_lvt w=2.12 l=0.15 ad=0.615 as=0.615 pd=4.82 ps=4.82 nf=1 $ counter gates on out, less the arm gate
cw_out repy vss 3f $ wire, as the counter's out

* replica of the counter's arm gate (xfg, xfgi), other input held high
xgna ga repy gm vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.093 pd=1.86 ps=0.93 nf=1 $ arm gate NAND
xgnb gm vreg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.093 as=0.186 pd=0.93 ps=1.86 nf=1 $ arm gate NAND
xgpa ga repy vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 nf=1 $ arm gate NAND
xgpb ga vreg vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 nf=1 $ arm gate NAND
xgin d ga vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 nf=1 $ arm gate inverter
xgip d ga vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ arm gate inverter

* fclk's load, so that d sees the same edge as the clock pin
xfln vss d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ the clock buffer's input
xflp vreg d vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ the clock buffer's input
cw_d d vss 2f $ wire, as fclk
cw_fclk fclk vss 2f $ wire

* clock delay
* The master needs d about 100 ps ahead of its clock edge. Four gate delays on the clock
* move the sampling instant back toward the clock pin's edge.
xc1n ck1 fclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum load on fclk
xc1p ck1 fclk vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ twice the NMOS
xc2n ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ delay
xc2p ck2 ck1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ delay
xc3n ck3 ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ delay
xc3p ck3 ck2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ delay
xc4n fclki ck3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 nf=1 $ drives four clock gates
xc4p fclki ck3 vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ drives four clock gates

* local clock complement
xcbn fclkb fclki vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ drives three gates
xcbp fclkb fclki vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ twice the NMOS

* master, transparent while fclk is low
xmtn d fclkb m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ small D load
xmtp d fclki m vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ small D load
xman ma m vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1 $ strong latch loop for fast resolution
xmanc ma clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ clear only
xmap1 mp clr vreg vreg sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.365 pd=5.62 ps=2.81 nf=1 $ series pair, so twice the inverter PMOS
xmap2 ma m mp vreg sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.365 as=0.731 pd=2.81 ps=5.62 nf=1 $ series pair
xmkp1 mk1 ma vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1 ps=1.55 nf=1 $ feedback as strong as the forward path
xmkp2 m fclkb mk1 vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1 nf=1 $ feedback, clocked
xmkn2 m fclki mk2 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.093 pd=1.86 ps=0.93 nf=1 $ feedback, clocked
xmkn1 mk2 ma vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.093 as=0.186 pd=0.93 ps=1.86 nf=1 $ feedback
cw_m m vss 1f $ wire

* slave, transparent while fclk is high
xstn ma fclki s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ light output load
xstp ma fclkb s vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ light output load
xsc s clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ clear, overrides the weak feedback
xqn q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ light load
xqp q s vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ twice the NMOS
xskp1 sk1 q vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1 $ minimum feedback
xskp2 s fclki sk1 vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1 $ minimum feedback
xskn2 s fclkb sk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1 $ minimum feedback
xskn1 sk2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1 $ minimum feedback

* early = not q
xen early q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ drives one level shifter
xep early q vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ twice the NMOS

.ends sampler
