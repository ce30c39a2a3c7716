* kapwake ring: four pseudo-differential current-starved stages with preset bias
.subckt ring vreg vss iin pre preb run runb vn vp p0 p1 p2 p3 p4 p5 p6 p7 repa repb repy

* bias diodes
* Each diode is a stack of segments at the stage devices' own length, so the mirror keeps
* its ratio. A single long device has a lower threshold here and cut the stage current by half.
xnd1 iin iin nd1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; the four act as w 4 l 0.3, 1/4 of a stage sink, for the gm that settles Cn in the 16 ns before a start at N = 2, with 16x its gate area against flicker
xnd2 nd1 iin nd2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnd3 nd2 iin nd3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnd4 nd3 iin vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnm1 pd iin nm1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; copies iin into the PMOS diode, stacked as xnd; gate on iin so it turns off with the DAC
xnm2 nm1 iin nm2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnm3 nm2 iin nm3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnm4 nm3 iin vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xpd pd pd vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; 1/4 of a stage source, matching the NMOS side

* preset switches and hold capacitors
* vn sits at 0.7 to 1.1 V, where a plain pair from a 1.5 V rail is nearly off (about 40 kohm
* at tt, a 60 ns time constant on Cn). Low-Vt devices, and a PMOS in its own well on vn,
* keep the gate near a kilohm over that range.
xprn1 iin pre vn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; carries vn when it sits low
xprp1 iin preb vn vn sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; carries vn when it sits high, in its own well on vn to avoid body effect
xprn2 pd pre vp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; vp sits near 0.2 to 0.7 V, so the NMOS half carries it
xprp2 pd preb vp vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; PMOS half of the vp gate
xcn vn vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; Cn 0.65 pF, as 0.8 pF less the 150 fF that the stacked gates add, so the node settles as before at N = 2
xcp vp vreg sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; Cp 0.8 pF, small enough to settle at N = 2 while the diode takes up the kick
* Cp returns to vreg so that vp follows the rail and the source current stays put.
* The sources' gates give up charge onto vp as top falls at the start, which ran the first
* periods 3.6 % fast. xcc returns it from the rising run edge.
xcc vp run sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, tuned on ring_start at tt

* start switches: run closes the loop, runb low holds stage 1 so that out is low
xstn1 ina1 run yb4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; transmission gate, about 1 kohm, small next to a stage delay
xstp1 ina1 runb yb4 vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; PMOS half
xstn2 inb1 run ya4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; as stn1
xstp2 inb1 runb ya4 vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; as stp1
xhdp ina1 run vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; holds ina1 high while stopped
xhdn inb1 runb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; holds inb1 low while stopped

* stage 1
xsp1 top1 vp vreg vreg sky130_fd_pr__pfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1 ; twice minimum length for flicker; wide because |Vt| is near 1 V at this length, and doubled for the drawn ring's wiring
xsn1 bot1 vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; twice minimum length for flicker; doubled with sp, as the extracted ring topped out near 620 MHz at ss_hot
xpa1 ya1 ina1 top1 vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.16 pd=16.58 ps=8.29 nf=1 ; minimum length and twice the first cut's width: the drawn ring carries about 12 fF of wiring on each phase
xna1 ya1 ina1 bot1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1 ; half the PMOS, sized with it against the wiring
xpb1 yb1 inb1 top1 vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.16 pd=16.58 ps=8.29 nf=1
xnb1 yb1 inb1 bot1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1
xpla1 ya1 yb1 top1 vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 nf=1 ; cross-coupling at 1/5 of the main pair keeps the halves complementary; at 1/10 both halves fell low together at ss_hot
xnla1 ya1 yb1 bot1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nf=1
xplb1 yb1 ya1 top1 vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 nf=1
xnlb1 yb1 ya1 bot1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nf=1
xdn1a ya1 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; dummy start switch, off, its drain alone on the phase as the real switch's on yb4
xdp1a ya1 vreg vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdn1b yb1 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdp1b yb1 vreg vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* stage 2
xsp2 top2 vp vreg vreg sky130_fd_pr__pfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
xsn2 bot2 vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xpa2 ya2 ya1 top2 vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.16 pd=16.58 ps=8.29 nf=1
xna2 ya2 ya1 bot2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1
xpb2 yb2 yb1 top2 vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.16 pd=16.58 ps=8.29 nf=1
xnb2 yb2 yb1 bot2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1
xpla2 ya2 yb2 top2 vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 nf=1
xnla2 ya2 yb2 bot2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nf=1
xplb2 yb2 ya2 top2 vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 nf=1
xnlb2 yb2 ya2 bot2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nf=1
xdn2a ya2 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdp2a ya2 vreg vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdn2b yb2 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdp2b yb2 vreg vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* stage 3
xsp3 top3 vp vreg vreg sky130_fd_pr__pfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
xsn3 bot3 vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xpa3 ya3 ya2 top3 vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.16 pd=16.58 ps=8.29 nf=1
xna3 ya3 ya2 bot3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1
xpb3 yb3 yb2 top3 vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.16 pd=16.58 ps=8.29 nf=1
xnb3 yb3 yb2 bot3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1
xpla3 ya3 yb3 top3 vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 nf=1
xnla3 ya3 yb3 bot3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nf=1
xplb3 yb3 ya3 top3 vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 nf=1
xnlb3 yb3 ya3 bot3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nf=1
xdn3a ya3 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdp3a ya3 vreg vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdn3b yb3 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdp3b yb3 vreg vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* stage 4
xsp4 top4 vp vreg vreg sky130_fd_pr__pfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
xsn4 bot4 vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xpa4 ya4 ya3 top4 vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.16 pd=16.58 ps=8.29 nf=1
xna4 ya4 ya3 bot4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1
xpb4 yb4 yb3 top4 vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.16 pd=16.58 ps=8.29 nf=1
xnb4 yb4 yb3 bot4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1
xpla4 ya4 yb4 top4 vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 nf=1
xnla4 ya4 yb4 bot4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nf=1
xplb4 yb4 ya4 top4 vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 nf=1
xnlb4 yb4 ya4 bot4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nf=1

* phase taps
* Every stage output drives one equal buffer, so the counter's input load on p0 stays off
* the ring. p0 is the counted output and p4 its complement.
xb0 yb1 p0 vreg vss ring_buffer
xb1 ya2 p1 vreg vss ring_buffer
xb2 yb3 p2 vreg vss ring_buffer
xb3 ya4 p3 vreg vss ring_buffer
xb4 ya1 p4 vreg vss ring_buffer
xb5 yb2 p5 vreg vss ring_buffer
xb6 ya3 p6 vreg vss ring_buffer
xb7 yb4 p7 vreg vss ring_buffer

* replica of the start path for the early/late flop
* The sampler drives repa with its copy of the run driver and repb with its complement. The
* replica's start switches, stage and buffer copy stage 1 and the p0 buffer device for device,
* and are drawn beside stage 4 with the same wiring, so that extraction slows the replica as it
* slows the ring (P1). repy goes to the copy of the counter's input in the sampler.
xsan rina vreg repa vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; as stn1, held closed
xsap rina vss repa vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; as stp1, held closed
xsbn rinb vreg repb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; as stn2, held closed
xsbp rinb vss repb vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; as stp2, held closed
xhap rina vreg vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; as hdp, held off for its junction
xhbn rinb vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; as hdn, held off for its junction
xspr rtop vp vreg vreg sky130_fd_pr__pfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1 ; as sp1, on the same vp
xsnr rbot vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; as sn1, on the same vn
xpar rya rina rtop vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.16 pd=16.58 ps=8.29 nf=1 ; as pa1
xnar rya rina rbot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1 ; as na1
xpbr ryb rinb rtop vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.16 pd=16.58 ps=8.29 nf=1 ; as pb1
xnbr ryb rinb rbot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1 ; as nb1
xplar rya ryb rtop vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 nf=1 ; as pla1
xnlar rya ryb rbot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nf=1 ; as nla1
xplbr ryb rya rtop vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 nf=1 ; as plb1
xnlbr ryb rya rbot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nf=1 ; as nlb1
xdnra rya vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; as dn1a
xdpra rya vreg vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; as dp1a
xdnrb ryb vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; as dn1b
xdprb ryb vreg vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; as dp1b
* the loads that stage 1's outputs carry: the next stage's inputs and the p4 buffer on rya
xlpa vreg rya vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; as pa2's gate
xlna vss rya vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; as na2's gate
xlpb vreg ryb vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; as pb2's gate
xlnb vss ryb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; as nb2's gate
xbr4 rya rp4 vreg vss ring_buffer ; as the p4 buffer, its output left open as p4 is in the top
xbr0 ryb repy vreg vss ring_buffer ; as the p0 buffer
.ends ring

* phase buffer: drives the counter's input (about 14 fF) on p0
.subckt ring_buffer a y vreg vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; lvt for a sharp edge into the counter
xp y a vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; twice the NMOS
.ends ring_buffer
