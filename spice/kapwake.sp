* kapwake analog top

.subckt kapwake vdd vss ref preset arm c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8
+ l0 l1 l2 l3 l4 l5 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 early clk_out run

* references and regulator
xbias vdd vss vref ib_ldo ib_dac bias
xldo vdd vss vref ib_ldo vreg ldo

* oscillator
xdac vreg vss ib_dac preset c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 idac dac
xring vreg vss idac pre preb rn rnb vn vp out p1 p2 p3 outb p5 p6 p7 repa repb repy ring

* burst timing
xpgen vreg vss ref preset arm hold pre preb rn rnb win clr phasegen
xcount vreg vss out win clr l0 l1 l2 l3 l4 l5 clkg fclk hold q0 q1 q2 q3 q4 q5 counter
xsamp vreg vss fclk win clr repa repb repy el sampler

* count and early/late bit up to the logic
xls0 vdd vreg vss q0 cnt0 lsup
xls1 vdd vreg vss q1 cnt1 lsup
xls2 vdd vreg vss q2 cnt2 lsup
xls3 vdd vreg vss q3 cnt3 lsup
xls4 vdd vreg vss q4 cnt4 lsup
xls5 vdd vreg vss q5 cnt5 lsup
xls6 vdd vreg vss el early lsup

* burst clock and run to the link
xout vdd vreg vss clkg win clk_out run outbuf

.ends kapwake
