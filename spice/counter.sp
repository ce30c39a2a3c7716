* kapwake edge counter, arm and output gate

.subckt counter vreg vss out win clr l0 l1 l2 l3 l4 l5 clkg fclk hold q0 q1 q2 q3 q4 q5

* inverter, plain NMOS
.subckt counter_inv a y vreg vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1 $ width set per instance
xp y a vreg vreg sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1 $ width set per instance
.ends counter_inv

* inverter, lvt NMOS
.subckt counter_invl a y vreg vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1 $ width set per instance
xp y a vreg vreg sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1 $ width set per instance
.ends counter_invl

* nand2, a nearest the output
.subckt counter_nand2 a b y vreg vss wn=0.64 wp=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.145*wn} pd={2*wn+0.58} ps={wn+0.29} nf=1 $ stacked pair, 1.5x the inverter NMOS by default
xnb mid b vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.145*wn} as={0.29*wn} pd={wn+0.29} ps={2*wn+0.58} nf=1 $ stacked pair
xpa y a vreg vreg sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.145*wp} as={0.29*wp} pd={wp+0.29} ps={2*wp+0.58} nf=1 $ width set per instance
xpb y b vreg vreg sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.145*wp} as={0.29*wp} pd={wp+0.29} ps={2*wp+0.58} nf=1 $ width set per instance
.ends counter_nand2

* nor2, a nearest the output
.subckt counter_nor2 a b y vreg vss wn=0.42 wp=1.26
xna y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.145*wn} as={0.29*wn} pd={wn+0.29} ps={2*wn+0.58} nf=1 $ width set per instance
xnb y b vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.145*wn} as={0.29*wn} pd={wn+0.29} ps={2*wn+0.58} nf=1 $ width set per instance
xpa y a mid vreg sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.145*wp} pd={2*wp+0.58} ps={wp+0.29} nf=1 $ stacked pair, 1.5x the inverter PMOS by default
xpb mid b vreg vreg sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.145*wp} as={0.29*wp} pd={wp+0.29} ps={2*wp+0.58} nf=1 $ stacked pair
.ends counter_nor2

* nand3 for the decode, a nearest the output
.subckt counter_nand3 a b c y vreg vss
xna y a m1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 nf=1 $ three in series, so 2x the inverter NMOS
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 nf=1 $ as xna
xnc m2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 nf=1 $ as xna
xpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.093 as=0.186 pd=0.93 ps=1.86 nf=1 $ only the falling output is timed
xpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.093 as=0.186 pd=0.93 ps=1.86 nf=1 $ as xpa
xpc y c vreg vreg sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.093 as=0.186 pd=0.93 ps=1.86 nf=1 $ as xpa
.ends counter_nand3

* transmission gate, n gate g, p gate gb
.subckt counter_tg a y g gb vreg vss wn=0.42 wp=0.84
xn a g y vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1 $ width set per instance
xp a gb y vreg sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1 $ width set per instance
.ends counter_tg

* clocked keeper: y = not a while g high (gb low)
.subckt counter_keep a y g gb vreg vss
xp1 k1 a vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1 $ minimum, it never fights a driver
xp2 y gb k1 vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1 $ minimum
xn2 y g k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 nf=1 $ minimum
xn1 k2 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1 $ minimum
.ends counter_keep

* static master-slave flop on the rising edge of c (cb its complement)
* Reset (clrb low) gives q = 0 in either clock phase.
.subckt counter_dff d c cb q qb clrb vreg vss wsn=0.84 wsp=1.26
xtm d m cb c vreg vss counter_tg $ minimum, the master has half a period to settle
xma m clrb ma vreg vss counter_nand2 wn=0.84 wp=1.26 $ drives the slave through its pass gate
xkm ma m c cb vreg vss counter_keep $ minimum, it never fights a driver
xts ma s c cb vreg vss counter_tg wn={wsn} wp={wsp} $ in the ripple path, so wide in the ripple stages
xrs s clrb vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ must beat the keeper NMOS pair at ff_cold, where the NMOS is strongest
xq s q vreg vss counter_invl wn=1.26 wp=1.68 $ drives the next stage's clock gates, falling edge first
xks q s cb c vreg vss counter_keep $ minimum
xqb q qb vreg vss counter_invl wn=0.64 wp=1.26 $ next stage's c, own D and the decode
.ends counter_dff

* clear buffer
xclr0 clr clrb vreg vss counter_inv wn=1.26 wp=2.52 $ nine flops, released before the first falling edge
xclr1 clrb clri vreg vss counter_inv $ gate latch only
cw_clrb clrb vss 4f $ wire

* last count down to vreg
xlb0 l0 lb0 vreg vss counter_inv $ minimum, static input
xlb1 l1 lb1 vreg vss counter_inv $ minimum, static input
xlb2 l2 lb2 vreg vss counter_inv $ minimum, static input
xlb3 l3 lb3 vreg vss counter_inv $ minimum, static input
xlb4 l4 lb4 vreg vss counter_inv $ minimum, static input
xlb5 l5 lb5 vreg vss counter_inv $ minimum, static input
xlt0 lb0 lt0 vreg vss counter_inv $ minimum, static
xlt1 lb1 lt1 vreg vss counter_inv $ minimum, static
xlt2 lb2 lt2 vreg vss counter_inv $ minimum, static
xlt3 lb3 lt3 vreg vss counter_inv $ minimum, static
xlt4 lb4 lt4 vreg vss counter_inv $ minimum, static
xlt5 lb5 lt5 vreg vss counter_inv $ minimum, static

* retiming clock, rising on the falling edge of out
xob out outb vreg vss counter_invl wn=0.84 wp=1.68 $ clocks three flops, kept small to spare the ring
xod outb outd vreg vss counter_invl wn=0.84 wp=1.68 $ clocks three flops
cw_out out vss 3f $ wire
cw_outb outb vss 2f $ wire
cw_outd outd vss 2f $ wire

* counting clock, out and en
xck out en ckb vreg vss counter_nand2 $ default gate, out on the fast input
xcki ckb ck vreg vss counter_invl wn=0.84 wp=1.68 $ drives the first stage's four clock gates

* ripple stages
* Stage n+1 takes cb = q and c = qb of stage n, so it toggles as q falls and the count goes up.
* The pair replaces a local clock inverter, which would add a gate to every ripple step.
xs0 qb0 ck ckb r0 qb0 clrb vreg vss counter_dff $ ripple stage, see the flop
xs1 qb1 qb0 r0 r1 qb1 clrb vreg vss counter_dff $ ripple stage, see the flop
xs2 qb2 qb1 r1 r2 qb2 clrb vreg vss counter_dff $ ripple stage, see the flop
xs3 qb3 qb2 r2 r3 qb3 clrb vreg vss counter_dff $ ripple stage, see the flop
xs4 qb4 qb3 r3 r4 qb4 clrb vreg vss counter_dff $ ripple stage, see the flop
xs5 qb5 qb4 r4 r5 qb5 clrb vreg vss counter_dff $ ripple stage, see the flop

* last - 1, borrow chain
xb2n lb0 lb1 b2b vreg vss counter_nand2 wn=0.42 wp=0.42 $ minimum, static
xb2 b2b b2 vreg vss counter_inv $ minimum, static
xb3n b2 lb2 b3b vreg vss counter_nand2 wn=0.42 wp=0.42 $ minimum, static
xb3 b3b b3 vreg vss counter_inv $ minimum, static
xb4n b3 lb3 b4b vreg vss counter_nand2 wn=0.42 wp=0.42 $ minimum, static
xb4 b4b b4 vreg vss counter_inv $ minimum, static
xb5n b4 lb4 b5b vreg vss counter_nand2 wn=0.42 wp=0.42 $ minimum, static
xb5 b5b b5 vreg vss counter_inv $ minimum, static
xd1a lb1 d1 lb0 lt0 vreg vss counter_tg $ minimum, static
xd1b lt1 d1 lt0 lb0 vreg vss counter_tg $ minimum, static
xd2a lb2 d2 b2 b2b vreg vss counter_tg $ minimum, static
xd2b lt2 d2 b2b b2 vreg vss counter_tg $ minimum, static
xd3a lb3 d3 b3 b3b vreg vss counter_tg $ minimum, static
xd3b lt3 d3 b3b b3 vreg vss counter_tg $ minimum, static
xd4a lb4 d4 b4 b4b vreg vss counter_tg $ minimum, static
xd4b lt4 d4 b4b b4 vreg vss counter_tg $ minimum, static
xd5a lb5 d5 b5 b5b vreg vss counter_tg $ minimum, static
xd5b lt5 d5 b5b b5 vreg vss counter_tg $ minimum, static
xdb1 d1 db1 vreg vss counter_inv $ minimum, static
xdb2 d2 db2 vreg vss counter_inv $ minimum, static
xdb3 d3 db3 vreg vss counter_inv $ minimum, static
xdb4 d4 db4 vreg vss counter_inv $ minimum, static
xdb5 d5 db5 vreg vss counter_inv $ minimum, static

* decode count == last - 1
xm0a r0 m0 lb0 lt0 vreg vss counter_tg $ minimum, one pass gate in the decode path
xm0b qb0 m0 lt0 lb0 vreg vss counter_tg $ minimum, one pass gate in the decode path
xm1a r1 m1 d1 db1 vreg vss counter_tg $ minimum, one pass gate in the decode path
xm1b qb1 m1 db1 d1 vreg vss counter_tg $ minimum, one pass gate in the decode path
xm2a r2 m2 d2 db2 vreg vss counter_tg $ minimum, one pass gate in the decode path
xm2b qb2 m2 db2 d2 vreg vss counter_tg $ minimum, one pass gate in the decode path
xm3a r3 m3 d3 db3 vreg vss counter_tg $ minimum, one pass gate in the decode path
xm3b qb3 m3 db3 d3 vreg vss counter_tg $ minimum, one pass gate in the decode path
xm4a r4 m4 d4 db4 vreg vss counter_tg $ minimum, one pass gate in the decode path
xm4b qb4 m4 db4 d4 vreg vss counter_tg $ minimum, one pass gate in the decode path
xm5a r5 m5 d5 db5 vreg vss counter_tg $ minimum, one pass gate in the decode path
xm5b qb5 m5 db5 d5 vreg vss counter_tg $ minimum, one pass gate in the decode path
xdl m2 m1 m0 eqlo vreg vss counter_nand3 $ see the cell
xdh m4 m5 m3 eqhi vreg vss counter_nand3 $ see the cell
xeq eqhi eqlo eq vreg vss counter_nor2 $ default NOR, a full period to settle

* We compare with last - 1 and sample on the rising edge that makes count == last, before that
* edge's own ripple arrives, so ripple and decode get a whole ring period instead of half. At
* ss_hot the five-stage ripple alone takes 0.84 ns of the 1.14 ns half period. The arm is then
* retimed on the falling edge as usual, so armq behaves as (count == last) sampled there.
xpre eq outd outb pre preb clrb vreg vss counter_dff wsn=0.42 wsp=0.84 $ small slave switch, light load

* enable and arm, retimed on the falling edge of out
xen win outb outd en enb clrb vreg vss counter_dff wsn=0.42 wsp=0.84 $ small slave switch, light load
xarm pre outb outd armq armqb clrb vreg vss counter_dff wsn=0.42 wsp=0.84 $ small slave switch, light load

* output gate, cleared by arm and set by clear
xgb gate clri gateb vreg vss counter_nor2 $ default NOR, settles while out is low
xg armq gateb gate vreg vss counter_nor2 $ default NOR, settles while out is low

* gated outputs
xcg out gate clkgb vreg vss counter_nand2 $ default gate, out on the fast input
xcgi clkgb clkg vreg vss counter_inv wn=0.84 wp=1.68 $ drives the output buffer's shifter
xfg out armq fclkb vreg vss counter_nand2 $ default gate, out on the fast input
xfgi fclkb fclk vreg vss counter_invl wn=0.64 wp=1.26 $ the sampler carries a replica of this pair

* hold and count outputs
xh enb hold vreg vss counter_inv wn=0.84 wp=1.68 $ drives the start-switch logic
xq0 qb0 q0 vreg vss counter_inv $ minimum, drives one level shifter
xq1 qb1 q1 vreg vss counter_inv $ minimum, drives one level shifter
xq2 qb2 q2 vreg vss counter_inv $ minimum, drives one level shifter
xq3 qb3 q3 vreg vss counter_inv $ minimum, drives one level shifter
xq4 qb4 q4 vreg vss counter_inv $ minimum, drives one level shifter
xq5 qb5 q5 vreg vss counter_inv $ minimum, drives one level shifter

.ends counter
