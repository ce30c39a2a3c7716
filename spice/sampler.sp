* kapwake early/late flop with the ring start-path replica on its D pin

.subckt sampler vreg vss fclk win clr repa repb repy early

* replica of the phase generator's run drivers (xmx1, xmx3)
* run rises two gate delays after win in the phase generator, so the ring starts that much
* after win. The same two stages here put that delay on the stop edge too.
xrd1n wn win vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ phase generator pre-driver
xrd1p wn win vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ phase generator pre-driver
xrd2n repa wn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ phase generator run driver
xrd2p repa wn vreg vreg sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 $ phase generator run driver
xrdln vss repa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ the start switches' gates on run
xrdlp vreg repa vreg vreg sky130_fd_pr__pfet_01v8 w=3.84 l=0.15 ad=1.11 as=1.11 pd=8.32 ps=8.32 nf=1 $ the start switches' gates on run
cw_wr repa vss 4f $ wire, as run's
xcr repa vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ the ring's start compensation capacitor on run

* complement of the window for the replica's second half
xwbn repb repa vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ edge as sharp as a ring stage output
xwbp repb repa vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 nf=1 $ twice the NMOS
cw_win win vss 2f $ wire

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
